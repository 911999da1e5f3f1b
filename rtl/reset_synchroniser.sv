module reset_synchroniser (
    input  logic clk,
    input  logic rst_in,
    output logic rst_out
);

    logic first;

    // asserted at once, even with the clock stopped, and released on the second edge
    always_ff @(posedge clk or posedge rst_in) begin
        if (rst_in) begin
            first <= 1'b1;
            rst_out <= 1'b1;
        end else begin
            first <= 1'b0;
            rst_out <= first;
        end
    end

endmodule
