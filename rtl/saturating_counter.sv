module saturating_counter #(
    parameter int STEP_WIDTH = 5
) (
    input  logic                  clk,
    input  logic                  rst,
    input  logic                  word_load,
    input  logic                  clear,
    input  logic [STEP_WIDTH-1:0] amount,
    output logic [15:0]           count
);

    logic [16:0] sum;

    assign sum = {1'b0, count} + 17'(amount);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) count <= 16'd0;
        else if (word_load) count <= clear ? 16'd0 : sum[16] ? 16'hFFFF : sum[15:0];
    end

endmodule
