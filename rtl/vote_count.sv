module vote_count (
    input  logic [15:0] halves,
    output logic        up,
    output logic        down
);

    function automatic logic half_at_least(input logic [7:0] thermometer, input int level);
        if (level <= -4) return 1'b1;
        if (level >= 5) return 1'b0;
        return thermometer[level + 3];
    endfunction

    // the sign of the two halves' sum, without a carry
    always_comb begin
        up = 1'b0;
        down = 1'b1;
        for (int split = -4; split <= 4; split++) begin
            up |= half_at_least(halves[7:0], split) & half_at_least(halves[15:8], 1 - split);
            down &= !(half_at_least(halves[7:0], split) & half_at_least(halves[15:8], -split));
        end
    end

endmodule
