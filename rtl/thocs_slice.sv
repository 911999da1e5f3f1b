module thocs_slice #(
    parameter int COUNTER_BITS = 93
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
    logic start;
    logic [15:0] settings;
    logic [7:0] kp_synchronised;
    logic [7:0] ki_synchronised;
    logic [5:0] initial_first;
    logic [5:0] initial_synchronised;
    logic [5:0] edge_start;
    logic [4:0] word_load;

    logic [5:0] data_binary;
    logic [5:0] edge_position;
    logic signed [16:0] integrator;
    logic [15:0] errors;
    logic [15:0] words;
    logic [15:0] early_total;
    logic [15:0] late_total;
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

    // The initial code crosses in two flops, and edge_start adds the offset to the first flop's output, so
    // the loop's restart path has no add. That is safe only because the settings are written while the slice
    // is held in reset, where all these flops are cleared, so none of them takes a changing input.
    always_ff @(posedge ck_word or posedge rst) begin
        if (rst) begin
            initial_first <= 6'd0;
            initial_synchronised <= 6'd0;
            edge_start <= 6'd16;
        end else begin
            initial_first <= initial_code;
            initial_synchronised <= initial_first;
            edge_start <= initial_first + 6'd16 + offset;
        end
    end

    deser pairing (
        .clk(ck_word), .rst(rst), .data(data), .edges(edges),
        .word(word), .edge_word(edge_word), .word_valid(word_valid), .word_load(word_load)
    );

    // every flop under at_word loads only on word_load, so its paths have two ck_word cycles
    word_logic at_word (
        .clk(ck_word), .rst(rst), .word_load(word_load), .word(word), .edge_word(edge_word),
        .train(train_synchronised), .start(start),
        .kp(kp_synchronised), .ki(ki_synchronised), .edge_start(edge_start), .initial_code(initial_synchronised),
        .data_code(data_code), .edge_code(edge_code), .state(state), .cause(cause),
        .data_binary(data_binary), .edge_position(edge_position), .integrator(integrator),
        .errors(errors), .words(words), .early_total(early_total), .late_total(late_total)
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
