module prbs_checker (
    input  logic        clk,
    input  logic        rst,
    input  logic        word_load,
    input  logic [15:0] word,
    input  logic        tracking,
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

    // stream[0] is the oldest bit, the 7th before word[0]
    always_comb begin
        for (int k = 0; k < 7; k++) stream[k] = history[6 - k];
        stream[22:7] = word;
    end

    // marks, then counts, so a word's counts reach the sequencer two words after the word register
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            history <= 7'd0;
            error_marks <= 16'd0;
            transition_marks <= 16'd0;
            word_errors <= 5'd0;
            word_transitions <= 5'd0;
            any_errors <= 1'b0;
            any_transitions <= 1'b0;
        end else if (word_load) begin
            for (int k = 0; k < 7; k++) history[k] <= stream[22 - k];
            for (int p = 7; p < 23; p++) begin
                error_marks[p - 7] <= stream[p] ^ stream[p - 6] ^ stream[p - 7];
                transition_marks[p - 7] <= stream[p] ^ stream[p - 1];
            end
            word_errors <= ones(error_marks);
            word_transitions <= ones(transition_marks);
            any_errors <= error_marks != 16'd0;
            any_transitions <= transition_marks != 16'd0;
        end
    end

    saturating_counter #(.STEP_WIDTH(5)) error_count (
        .clk(clk), .rst(rst), .word_load(word_load), .clear(!tracking), .amount(word_errors), .count(errors)
    );

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] total;
        total = 5'd0;
        for (int i = 0; i < 16; i++) total = total + {4'd0, bits[i]};
        return total;
    endfunction

endmodule
