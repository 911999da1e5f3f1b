module vote_select (
    input  logic [1:0]  up,
    input  logic [1:0]  down,
    input  logic [26:0] if_up,
    input  logic [26:0] if_down,
    input  logic [26:0] if_tie,
    output logic [26:0] chosen
);

    // each copy of the vote steers half of the candidates
    always_comb begin
        for (int bit_index = 0; bit_index < 27; bit_index++) begin
            if (up[bit_index >= 10]) chosen[bit_index] = if_up[bit_index];
            else if (down[bit_index >= 10]) chosen[bit_index] = if_down[bit_index];
            else chosen[bit_index] = if_tie[bit_index];
        end
    end

endmodule
