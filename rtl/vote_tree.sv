module vote_tree (
    input  logic [7:0]  early_marks,
    input  logic [7:0]  late_marks,
    output logic [15:0] halves
);

    logic [15:0] pairs;

    function automatic logic pair_at_least(input logic [3:0] thermometer, input int level);
        if (level <= -2) return 1'b1;
        if (level >= 3) return 1'b0;
        return thermometer[level + 1];
    endfunction

    // Each half of the cycle votes from -4 to +4 (early minus late), held as a thermometer: bit k says the vote is
    // at least k - 3. A pair of positions, from -2 to +2, has bit k set when its vote is at least k - 1.
    always_comb begin
        for (int pair = 0; pair < 4; pair++) begin
            logic signed [2:0] vote;
            vote = $signed({2'd0, early_marks[2*pair]}) + $signed({2'd0, early_marks[2*pair+1]})
                 - $signed({2'd0, late_marks[2*pair]}) - $signed({2'd0, late_marks[2*pair+1]});
            for (int level = 0; level < 4; level++) pairs[pair*4 + level] = vote >= 3'(level - 1);
        end
        for (int half = 0; half < 2; half++) begin
            for (int level = -3; level <= 4; level++) begin
                halves[half*8 + level + 3] = 1'b0;
                for (int split = -2; split <= 2; split++)
                    halves[half*8 + level + 3] |= pair_at_least(pairs[half*8 +: 4], split)
                                                  & pair_at_least(pairs[half*8 + 4 +: 4], level - split);
            end
        end
    end

endmodule
