module bbpd (
    input  logic        clk,
    input  logic        rst,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,
    output logic [7:0]  early_marks,
    output logic [7:0]  late_marks,
    output logic        any_early,
    output logic        any_late,
    output logic [15:0] early_total,
    output logic [15:0] late_total
);

    logic previous_valid;
    logic previous_data;
    logic previous_edge;

    logic [8:0] stream;
    logic [7:0] samples;
    logic [7:0] changed;
    logic [7:0] early_held;
    logic [7:0] late_held;
    logic [3:0] early_tally;
    logic [3:0] late_tally;
    logic [3:0] early_amount;
    logic [3:0] late_amount;

    // alexander votes, the first one across the cycle boundary
    assign stream = {data, previous_data};
    assign samples = {edges[6:0], previous_edge};
    assign changed = (stream[8:1] ^ stream[7:0]) & {7'h7F, previous_valid};
    assign early_marks = changed & ~(samples ^ stream[7:0]);
    assign late_marks = changed & (samples ^ stream[7:0]);

    // the totals count the held marks, so no add follows the input path
    always_comb begin
        early_tally = 4'd0;
        late_tally = 4'd0;
        for (int i = 0; i < 8; i++) begin
            early_tally = early_tally + {3'd0, early_held[i]};
            late_tally = late_tally + {3'd0, late_held[i]};
        end
    end

    // the sequencer takes its flags a cycle later and the totals their counts two cycles later, from registers
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            previous_valid <= 1'b0;
            previous_data <= 1'b0;
            previous_edge <= 1'b0;
            early_held <= 8'd0;
            late_held <= 8'd0;
            early_amount <= 4'd0;
            late_amount <= 4'd0;
            any_early <= 1'b0;
            any_late <= 1'b0;
        end else begin
            previous_valid <= 1'b1;
            previous_data <= data[7];
            previous_edge <= edges[7];
            early_held <= early_marks;
            late_held <= late_marks;
            early_amount <= early_tally;
            late_amount <= late_tally;
            any_early <= early_marks != 8'd0;
            any_late <= late_marks != 8'd0;
        end
    end

    saturating_counter #(.STEP_WIDTH(4)) early_count (
        .clk(clk), .rst(rst), .clear(1'b0), .enable(1'b1), .amount(early_amount), .count(early_total)
    );
    saturating_counter #(.STEP_WIDTH(4)) late_count (
        .clk(clk), .rst(rst), .clear(1'b0), .enable(1'b1), .amount(late_amount), .count(late_total)
    );

endmodule
