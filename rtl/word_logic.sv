module word_logic (
    input  logic               clk,
    input  logic               rst,
    input  logic [4:0]         word_load,
    input  logic [15:0]        word,
    input  logic [15:0]        edge_word,
    input  logic               train,
    output logic               start,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic [5:0]         edge_start,
    input  logic [5:0]         initial_code,
    output logic [5:0]         data_code,
    output logic [5:0]         edge_code,
    output logic [2:0]         state,
    output logic [2:0]         cause,
    output logic [5:0]         data_binary,
    output logic [5:0]         edge_position,
    output logic signed [16:0] integrator,
    output logic [15:0]        errors,
    output logic [15:0]        words,
    output logic [15:0]        early_total,
    output logic [15:0]        late_total
);

    logic [3:0] early_low;
    logic [3:0] early_high;
    logic [3:0] late_low;
    logic [3:0] late_high;
    logic signed [4:0] vote_low;
    logic signed [4:0] vote_high;
    logic any_early;
    logic any_late;
    logic run;
    logic restart;
    logic tracking;
    logic [21:0] phase;
    logic train_word;
    logic train_previous;
    logic [7:0] kp_held;
    logic [7:0] ki_held;
    logic [5:0] edge_start_held;
    logic [5:0] initial_held;
    logic [4:0] word_errors;
    logic [4:0] word_transitions;
    logic any_errors;
    logic any_transitions;

    // a train request starts the sequencer, held for one word
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            train_word <= 1'b0;
            train_previous <= 1'b0;
        end else if (word_load[0]) begin
            train_word <= train;
            train_previous <= train_word;
        end
    end
    assign start = train_word & ~train_previous;

    // The settings are copied on word_load, so that every path into the loop starts at a word-rate flop. They
    // are static while the slice runs, and the copy costs one word after reset.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            kp_held <= 8'd0;
            ki_held <= 8'd0;
            edge_start_held <= 6'd16;
            initial_held <= 6'd0;
        end else if (word_load[0]) begin
            kp_held <= kp;
            ki_held <= ki;
            edge_start_held <= edge_start;
            initial_held <= initial_code;
        end
    end

    bbpd detector (
        .clk(clk), .rst(rst), .word_load(word_load[1]), .word(word), .edge_word(edge_word),
        .early_low(early_low), .early_high(early_high), .late_low(late_low), .late_high(late_high),
        .vote_low(vote_low), .vote_high(vote_high), .any_early(any_early), .any_late(any_late), .early_total(early_total), .late_total(late_total)
    );

    loop phase_loop (
        .clk(clk), .rst(rst), .word_load(word_load[2]), .vote_low(vote_low), .vote_high(vote_high),
        .run(run && !start), .restart(restart || start), .kp(kp_held), .ki(ki_held),
        .edge_start(edge_start_held), .initial_code(initial_held),
        .code(data_binary), .edge_position(edge_position), .data_gray(data_code), .edge_gray(edge_code),
        .phase(phase), .integrator(integrator)
    );

    prbs_checker error_checker (
        .clk(clk), .rst(rst), .word_load(word_load[3]), .word(word), .tracking(tracking),
        .word_errors(word_errors), .word_transitions(word_transitions), .any_errors(any_errors),
        .any_transitions(any_transitions), .errors(errors)
    );

    training sequencer (
        .clk(clk), .rst(rst), .word_load(word_load[4]), .start(start), .any_early(any_early), .any_late(any_late),
        .word_transitions(word_transitions), .any_errors(any_errors), .any_transitions(any_transitions),
        .state(state), .cause(cause), .words(words), .run(run), .restart(restart), .tracking(tracking)
    );

endmodule
