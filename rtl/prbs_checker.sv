module prbs_checker (
    input  logic        clk,
    input  logic        rst,
    input  logic [15:0] word,
    input  logic        word_valid,
    input  logic        tracking,
    output logic [4:0]  word_errors,
    output logic [4:0]  word_transitions,
    output logic [15:0] errors
);

    logic [6:0] history;
    logic [22:0] stream;

    // stream[0] is the oldest bit, the 7th before word[0]
    always_comb begin
        for (int k = 0; k < 7; k++) stream[k] = history[6 - k];
        stream[22:7] = word;
        word_errors = 5'd0;
        word_transitions = 5'd0;
        for (int p = 7; p < 23; p++) begin
            word_errors = word_errors + {4'd0, stream[p] ^ stream[p - 6] ^ stream[p - 7]};
            word_transitions = word_transitions + {4'd0, stream[p] ^ stream[p - 1]};
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            history <= 7'd0;
            errors <= 16'd0;
        end else begin
            if (word_valid) begin
                for (int k = 0; k < 7; k++) history[k] <= stream[22 - k];
            end
            if (!tracking) errors <= 16'd0;
            else if (word_valid) errors <= (errors > 16'hFFFF - {11'd0, word_errors}) ? 16'hFFFF : errors + {11'd0, word_errors};
        end
    end

endmodule
