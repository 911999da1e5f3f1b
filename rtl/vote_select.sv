module vote_select (
    input  logic        up,
    input  logic        down,
    input  logic [26:0] if_up,
    input  logic [26:0] if_down,
    input  logic [26:0] if_tie,
    output logic [26:0] chosen
);

    assign chosen = up ? if_up : down ? if_down : if_tie;

endmodule
