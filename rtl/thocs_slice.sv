module thocs_slice #(
    parameter int COUNTER_BITS = 92
) (
    input  logic               ck_word,
    input  logic               rst_in,
    input  logic               train,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic [5:0]         offset,
    input  logic [5:0]         initial_code,
    input  logic [7:0]         data,
    input  logic [7:0]         edges,
    output logic [5:0]         data_code,
    output logic [5:0]         edge_code,
    output logic [7:0]         tx_data,
    output logic [15:0]        word,
    output logic [15:0]        edge_word,
    output logic               word_valid,
    output logic [2:0]         state,
    output logic [2:0]         cause,
    input  logic               snapshot_request,
    output logic               snapshot_acknowledge,
    output logic [COUNTER_BITS-1:0] snapshot
);

    logic rst;
    logic train_synchronised;
    logic train_previous;
    logic start;
    logic [15:0] settings;
    logic [7:0] kp_synchronised;
    logic [7:0] ki_synchronised;
    logic [5:0] offset_first;
    logic [5:0] offset_synchronised;
    logic [5:0] initial_first;
    logic [5:0] initial_synchronised;
    logic [5:0] edge_start;

    logic [7:0] early_marks;
    logic [7:0] late_marks;
    logic any_early;
    logic any_late;
    logic [15:0] early_total;
    logic [15:0] late_total;
    logic run;
    logic restart;
    logic tracking;
    logic [21:0] phase;
    logic [5:0] data_binary;
    logic [5:0] edge_position;
    logic [5:0] data_gray_next;
    logic [5:0] edge_gray_next;
    logic signed [15:0] integrator;
    logic counts_valid;
    logic [4:0] word_errors;
    logic [4:0] word_transitions;
    logic any_errors;
    logic any_transitions;
    logic [15:0] errors;
    logic [15:0] words;
    logic request_synchronised;

    // control crossing from the register clock
    reset_synchroniser reset_sync (.clk(ck_word), .rst_in(rst_in), .rst_out(rst));
    synchroniser #(.WIDTH(1)) train_sync (.clk(ck_word), .rst(rst), .in(train), .out(train_synchronised));

    // settings are static while the slice trains, so each bit crosses alone
    synchroniser #(.WIDTH(16)) settings_sync (
        .clk(ck_word), .rst(rst),
        .in({kp, ki}),
        .out(settings)
    );
    assign {kp_synchronised, ki_synchronised} = settings;

    // The offset and the initial code cross in flops of their own. edge_start adds their first flops' inputs, so
    // it always equals initial_synchronised + 16 + offset_first and the loop's restart path has no add.
    // that is safe only because the settings are written while the slice is held in reset, where all these
    // flops are cleared, so none of them takes a changing input
    always_ff @(posedge ck_word or posedge rst) begin
        if (rst) begin
            offset_first <= 6'd0;
            offset_synchronised <= 6'd0;
            initial_first <= 6'd0;
            initial_synchronised <= 6'd0;
            edge_start <= 6'd16;
        end else begin
            offset_first <= offset;
            offset_synchronised <= offset_first;
            initial_first <= initial_code;
            initial_synchronised <= initial_first;
            edge_start <= initial_first + 6'd16 + offset;
        end
    end

    always_ff @(posedge ck_word or posedge rst) begin
        if (rst) train_previous <= 1'b0;
        else train_previous <= train_synchronised;
    end
    assign start = train_synchronised & ~train_previous;

    // data path
    bbpd detector (
        .clk(ck_word), .rst(rst), .data(data), .edges(edges),
        .early_marks(early_marks), .late_marks(late_marks), .any_early(any_early), .any_late(any_late),
        .early_total(early_total), .late_total(late_total)
    );

    loop phase_loop (
        .clk(ck_word), .rst(rst), .early_marks(early_marks), .late_marks(late_marks),
        .run(run & ~start), .restart(restart | start),
        .kp(kp_synchronised), .ki(ki_synchronised),
        .offset(offset_synchronised), .edge_start(edge_start), .initial_code(initial_synchronised),
        .data_code(data_binary), .edge_code(), .edge_position(edge_position),
        .data_gray_next(data_gray_next), .edge_gray_next(edge_gray_next), .phase(phase),
        .integrator(integrator)
    );

    // gray codes for the interpolator pins, so that a step moves one pin
    // they load from the next phases, so they match the binary codes on every cycle and never glitch
    always_ff @(posedge ck_word or posedge rst) begin
        if (rst) begin
            data_code <= 6'd0;
            edge_code <= 6'b011000;  // code 16
        end else begin
            data_code <= data_gray_next;
            edge_code <= edge_gray_next;
        end
    end

    deser pairing (
        .clk(ck_word), .rst(rst), .data(data), .edges(edges),
        .word(word), .edge_word(edge_word), .word_valid(word_valid)
    );

    prbs_checker error_checker (
        .clk(ck_word), .rst(rst), .word(word), .word_valid(word_valid), .tracking(tracking),
        .counts_valid(counts_valid), .word_errors(word_errors), .word_transitions(word_transitions),
        .any_errors(any_errors), .any_transitions(any_transitions), .errors(errors)
    );

    training sequencer (
        .clk(ck_word), .rst(rst), .start(start), .any_early(any_early), .any_late(any_late),
        .counts_valid(counts_valid), .word_transitions(word_transitions), .any_errors(any_errors),
        .any_transitions(any_transitions), .state(state), .cause(cause), .words(words), .run(run),
        .restart(restart), .tracking(tracking)
    );

    prbs_generator generator (.clk(ck_word), .rst(rst), .bits(tx_data));

    // Counters cross by a toggle handshake and are copied whole, only when software captures, and held until
    // the next capture, since regs reads the copy on its own clock. During idle ck_word is stopped and a capture
    // waits for the wake. The edge code is copied from the edge phase, which equals the data code plus 16 and
    // the offset from the first restart on, so no add comes before the copy.
    synchroniser #(.WIDTH(1)) request_sync (
        .clk(ck_word), .rst(rst), .in(snapshot_request), .out(request_synchronised)
    );

    always_ff @(posedge ck_word or posedge rst) begin
        if (rst) begin
            snapshot_acknowledge <= 1'b0;
            snapshot <= '0;
        end else if (request_synchronised != snapshot_acknowledge) begin
            snapshot_acknowledge <= request_synchronised;
            snapshot <= {late_total, early_total, words, errors, integrator, edge_position, data_binary};
        end
    end

endmodule
