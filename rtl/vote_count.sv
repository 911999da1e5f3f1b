module vote_count (
    input  logic [5:0] partial,
    output logic [3:0] count
);

    logic sum;
    logic carry;

    // second carry-save layer, then one short add
    assign sum = partial[0] ^ partial[1] ^ partial[2];
    assign carry = (partial[0] & partial[1]) | (partial[2] & (partial[0] ^ partial[1]));
    assign count = {3'd0, sum} + {3'd0, partial[3]} + {2'd0, carry, 1'b0} + {2'd0, partial[4], 1'b0}
                 + {2'd0, partial[5], 1'b0};

endmodule
