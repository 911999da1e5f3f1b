module prbs_checker (
    input  logic        clk,
    input  logic        rst,
    input  logic [15:0] word,
    input  logic        word_valid,
    input  logic        tracking,
    output logic        counts_valid,
    output logic [4:0]  word_errors,
    output logic [4:0]  word_transitions,
    output logic        any_errors,
    output logic        any_transitions,
    output logic [15:0] errors
);

    logic [6:0] history;
    logic [22:0] stream;
    logic [15:0] error_marks;
    logic [15:0] transition_marks;
    logic [11:0] error_nibbles;
    logic [11:0] transition_nibbles;
    logic [7:0] error_halves;
    logic [7:0] transition_halves;
    logic [2:0] valid;

    // stream[0] is the oldest bit, the 7th before word[0]
    always_comb begin
        for (int k = 0; k < 7; k++) stream[k] = history[6 - k];
        stream[22:7] = word;
    end

    // marks, nibble counts, half counts and word counts take a cycle each,
    // so a word's counts appear four cycles after the word
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            history <= 7'd0;
            error_marks <= 16'd0;
            transition_marks <= 16'd0;
            error_nibbles <= 12'd0;
            transition_nibbles <= 12'd0;
            error_halves <= 8'd0;
            transition_halves <= 8'd0;
            word_errors <= 5'd0;
            word_transitions <= 5'd0;
            any_errors <= 1'b0;
            any_transitions <= 1'b0;
            valid <= 3'd0;
            counts_valid <= 1'b0;
        end else begin
            if (word_valid) begin
                for (int k = 0; k < 7; k++) history[k] <= stream[22 - k];
                for (int p = 7; p < 23; p++) begin
                    error_marks[p - 7] <= stream[p] ^ stream[p - 6] ^ stream[p - 7];
                    transition_marks[p - 7] <= stream[p] ^ stream[p - 1];
                end
            end
            for (int n = 0; n < 4; n++) begin
                error_nibbles[n*3 +: 3] <= ones(error_marks[n*4 +: 4]);
                transition_nibbles[n*3 +: 3] <= ones(transition_marks[n*4 +: 4]);
            end
            for (int h = 0; h < 2; h++) begin
                error_halves[h*4 +: 4] <= {1'b0, error_nibbles[h*6 +: 3]} + {1'b0, error_nibbles[h*6 + 3 +: 3]};
                transition_halves[h*4 +: 4] <= {1'b0, transition_nibbles[h*6 +: 3]}
                                               + {1'b0, transition_nibbles[h*6 + 3 +: 3]};
            end
            word_errors <= {1'b0, error_halves[3:0]} + {1'b0, error_halves[7:4]};
            word_transitions <= {1'b0, transition_halves[3:0]} + {1'b0, transition_halves[7:4]};
            // whether a word's count is zero, beside the count, so that the sequencer compares nothing
            any_errors <= error_halves != 8'd0;
            any_transitions <= transition_halves != 8'd0;
            valid <= {valid[1:0], word_valid};
            counts_valid <= valid[2];
        end
    end

    saturating_counter #(.STEP_WIDTH(5)) error_count (
        .clk(clk), .rst(rst), .clear(!tracking), .enable(counts_valid), .amount(word_errors), .count(errors)
    );

    function automatic logic [2:0] ones(input logic [3:0] bits);
        return {2'd0, bits[0]} + {2'd0, bits[1]} + {2'd0, bits[2]} + {2'd0, bits[3]};
    endfunction

endmodule
