module thocs_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   addr,
    input  logic [15:0]  wdata,
    input  logic         we,
    output logic [15:0]  rdata,
    output logic         idle,
    input  logic [7:0]   ck_word,
    input  logic [63:0]  data,
    input  logic [63:0]  edges,
    output logic [47:0]  data_code,
    output logic [47:0]  edge_code,
    output logic [63:0]  tx_data,
    output logic [127:0] word,
    output logic [127:0] edge_word,
    output logic [7:0]   word_valid
);

    localparam int SLICES = 8;
    localparam int COUNTER_BITS = 93;

    logic slice_reset;
    logic train;
    logic [7:0] kp;
    logic [7:0] ki;
    logic [5:0] offset;
    logic [5:0] initial_code;
    logic [SLICES*3-1:0] state;
    logic [SLICES*3-1:0] cause;
    logic [SLICES-1:0] snapshot_request;
    logic [SLICES-1:0] snapshot_acknowledge;
    logic [SLICES*COUNTER_BITS-1:0] snapshot;

    regs #(.SLICES(SLICES), .COUNTER_BITS(COUNTER_BITS)) registers (
        .clk(clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .slice_reset(slice_reset), .train(train), .idle(idle),
        .kp(kp), .ki(ki), .offset(offset), .initial_code(initial_code),
        .state(state), .cause(cause),
        .snapshot_request(snapshot_request), .snapshot_acknowledge(snapshot_acknowledge),
        .snapshot(snapshot)
    );

    for (genvar s = 0; s < SLICES; s++) begin : slices
        thocs_slice #(.COUNTER_BITS(COUNTER_BITS)) bit_slice (
            .ck_word(ck_word[s]), .rst_in(slice_reset), .train(train),
            .kp(kp), .ki(ki), .offset(offset), .initial_code(initial_code),
            .data(data[s*8 +: 8]), .edges(edges[s*8 +: 8]),
            .data_code(data_code[s*6 +: 6]), .edge_code(edge_code[s*6 +: 6]),
            .tx_data(tx_data[s*8 +: 8]),
            .word(word[s*16 +: 16]), .edge_word(edge_word[s*16 +: 16]), .word_valid(word_valid[s]),
            .state(state[s*3 +: 3]), .cause(cause[s*3 +: 3]),
            .snapshot_request(snapshot_request[s]), .snapshot_acknowledge(snapshot_acknowledge[s]),
            .snapshot(snapshot[s*COUNTER_BITS +: COUNTER_BITS])
        );
    end

endmodule
