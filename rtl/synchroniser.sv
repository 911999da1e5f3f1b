module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            first <= '0;
            out <= '0;
        end else begin
            first <= in;
            out <= first;
        end
    end

endmodule
