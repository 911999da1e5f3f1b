module vote_tree (
    input  logic [7:0] marks,
    output logic [5:0] partial
);

    logic sum_low;
    logic carry_low;
    logic sum_high;
    logic carry_high;

    // first carry-save layer of the popcount, the rest follows the hold register
    assign sum_low = marks[0] ^ marks[1] ^ marks[2];
    assign carry_low = (marks[0] & marks[1]) | (marks[2] & (marks[0] ^ marks[1]));
    assign sum_high = marks[3] ^ marks[4] ^ marks[5];
    assign carry_high = (marks[3] & marks[4]) | (marks[5] & (marks[3] ^ marks[4]));

    // ones in bits 3:0, twos in bits 5:4
    assign partial = {carry_high, carry_low, marks[7], marks[6], sum_high, sum_low};

endmodule
