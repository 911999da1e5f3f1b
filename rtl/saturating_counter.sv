module saturating_counter #(
    parameter int STEP_WIDTH = 5
) (
    input  logic                  clk,
    input  logic                  rst,
    input  logic                  word_load,
    input  logic                  clear,
    input  logic [STEP_WIDTH-1:0] amount,
    output logic [15:0]           count
);

    logic [5:0] low;
    logic carry;
    logic [9:0] high;
    logic [5:0] low_seen;
    logic full;

    // The upper ten bits take the lower six bits' carry a word later. Synthesis folds the word_load enable,
    // which has one ck_word cycle, into the adds, so no add behind it may be longer than six bits. count shows
    // the total of the word before, both parts of it.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            low <= 6'd0;
            carry <= 1'b0;
            high <= 10'd0;
            low_seen <= 6'd0;
            full <= 1'b0;
        end else if (word_load) begin
            if (clear) begin
                low <= 6'd0;
                carry <= 1'b0;
                high <= 10'd0;
                low_seen <= 6'd0;
                full <= 1'b0;
            end else begin
                {carry, low} <= {1'b0, low} + 7'(amount);
                high <= high + {9'd0, carry};
                low_seen <= low;
                full <= full | (carry && high == 10'h3FF);
            end
        end
    end

    assign count = full ? 16'hFFFF : {high, low_seen};

endmodule
