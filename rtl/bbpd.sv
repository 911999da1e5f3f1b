module bbpd (
    input  logic        clk,
    input  logic        rst,
    input  logic        word_load,
    input  logic [15:0] word,
    input  logic [15:0] edge_word,
    output logic [3:0]  early_low,
    output logic [3:0]  early_high,
    output logic [3:0]  late_low,
    output logic [3:0]  late_high,
    output logic signed [4:0] vote_low,
    output logic signed [4:0] vote_high,
    output logic        any_early,
    output logic        any_late,
    output logic [15:0] early_total,
    output logic [15:0] late_total
);

    logic word_seen;
    logic previous_valid;
    logic previous_data;
    logic previous_edge;

    logic [16:0] stream;
    logic [15:0] samples;
    logic [15:0] changed;
    logic [15:0] early_marks;
    logic [15:0] late_marks;
    logic [3:0] early_low_count;
    logic [3:0] early_high_count;
    logic [3:0] late_low_count;
    logic [3:0] late_high_count;

    // alexander votes, the first one across the boundary with the word before
    assign stream = {word, previous_data};
    assign samples = {edge_word[14:0], previous_edge};
    assign changed = (stream[16:1] ^ stream[15:0]) & {15'h7FFF, previous_valid};
    assign early_marks = changed & ~(samples ^ stream[15:0]);
    assign late_marks = changed & (samples ^ stream[15:0]);

    // half-word counts
    assign early_low_count = ones(early_marks[7:0]);
    assign early_high_count = ones(early_marks[15:8]);
    assign late_low_count = ones(late_marks[7:0]);
    assign late_high_count = ones(late_marks[15:8]);

    // The word register holds its reset value on the first load after reset, so the boundary vote waits for
    // the second word that it holds.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            word_seen <= 1'b0;
            previous_valid <= 1'b0;
            previous_data <= 1'b0;
            previous_edge <= 1'b0;
            early_low <= 4'd0;
            early_high <= 4'd0;
            late_low <= 4'd0;
            late_high <= 4'd0;
            vote_low <= 5'sd0;
            vote_high <= 5'sd0;
        end else if (word_load) begin
            word_seen <= 1'b1;
            previous_valid <= word_seen;
            previous_data <= word[15];
            previous_edge <= edge_word[15];
            early_low <= early_low_count;
            early_high <= early_high_count;
            late_low <= late_low_count;
            late_high <= late_high_count;
            vote_low <= $signed({1'b0, early_low_count}) - $signed({1'b0, late_low_count});
            vote_high <= $signed({1'b0, early_high_count}) - $signed({1'b0, late_high_count});
        end
    end

    assign any_early = (early_low | early_high) != 4'd0;
    assign any_late = (late_low | late_high) != 4'd0;

    saturating_counter #(.STEP_WIDTH(5)) early_count (
        .clk(clk), .rst(rst), .word_load(word_load), .clear(1'b0),
        .amount({1'b0, early_low} + {1'b0, early_high}), .count(early_total)
    );
    saturating_counter #(.STEP_WIDTH(5)) late_count (
        .clk(clk), .rst(rst), .word_load(word_load), .clear(1'b0),
        .amount({1'b0, late_low} + {1'b0, late_high}), .count(late_total)
    );

    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0] total;
        total = 4'd0;
        for (int i = 0; i < 8; i++) total = total + {3'd0, bits[i]};
        return total;
    endfunction

endmodule
