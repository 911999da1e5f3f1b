module prbs_generator (
    input  logic       clk,
    input  logic       rst,
    output logic [7:0] bits
);

    logic [6:0] state;
    logic [14:0] sequence_bits;

    // x^7 + x^6 + 1 unrolled over eight bits, sequence_bits[0] the oldest
    for (genvar k = 0; k < 7; k++) begin : history
        assign sequence_bits[k] = state[6 - k];
    end
    for (genvar k = 7; k < 15; k++) begin : feedback
        assign sequence_bits[k] = sequence_bits[k - 7] ^ sequence_bits[k - 6];
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state <= 7'h7F;
            bits <= 8'd0;
        end else begin
            for (int k = 0; k < 7; k++) state[k] <= sequence_bits[14 - k];
            bits <= sequence_bits[14:7];
        end
    end

endmodule
