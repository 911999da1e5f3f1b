module bbpd (
    input  logic        clk,
    input  logic        rst,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,
    output logic [3:0]  early,
    output logic [3:0]  late,
    output logic [15:0] early_total,
    output logic [15:0] late_total
);

    logic previous_valid;
    logic previous_data;
    logic previous_edge;

    logic [8:0] stream;
    logic [7:0] samples;
    logic [7:0] changed;
    logic [7:0] early_marks;
    logic [7:0] late_marks;

    // alexander votes, the first one across the cycle boundary
    assign stream = {data, previous_data};
    assign samples = {edges[6:0], previous_edge};
    assign changed = (stream[8:1] ^ stream[7:0]) & {7'h7F, previous_valid};
    assign early_marks = changed & ~(samples ^ stream[7:0]);
    assign late_marks = changed & (samples ^ stream[7:0]);

    always_comb begin
        early = 4'd0;
        late = 4'd0;
        for (int i = 0; i < 8; i++) begin
            early = early + {3'd0, early_marks[i]};
            late = late + {3'd0, late_marks[i]};
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            previous_valid <= 1'b0;
            previous_data <= 1'b0;
            previous_edge <= 1'b0;
            early_total <= 16'd0;
            late_total <= 16'd0;
        end else begin
            previous_valid <= 1'b1;
            previous_data <= data[7];
            previous_edge <= edges[7];
            early_total <= (early_total > 16'hFFFF - early) ? 16'hFFFF : early_total + early;
            late_total <= (late_total > 16'hFFFF - late) ? 16'hFFFF : late_total + late;
        end
    end

endmodule
