module code_neighbours (
    input  logic [5:0]  code,
    output logic [29:0] binary,
    output logic [29:0] gray
);

    // code - 2 in the lowest field up to code + 2 in the highest
    always_comb begin
        for (int shift = 0; shift < 5; shift++) begin
            binary[shift*6 +: 6] = code + 6'(shift - 2);
            gray[shift*6 +: 6] = binary[shift*6 +: 6] ^ (binary[shift*6 +: 6] >> 1);
        end
    end

endmodule
