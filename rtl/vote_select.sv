module vote_select (
    input  logic signed [1:0] vote,
    input  logic [26:0]       if_up,
    input  logic [26:0]       if_down,
    input  logic [26:0]       if_tie,
    output logic [26:0]       chosen
);

    assign chosen = vote == 2'sd1 ? if_up : vote == -2'sd1 ? if_down : if_tie;

endmodule
