module regs #(
    parameter int SLICES = 8,
    parameter int COUNTER_BITS = 93
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [7:0]            addr,
    input  logic [15:0]           wdata,
    input  logic                  we,
    output logic [15:0]           rdata,
    output logic                  slice_reset,
    output logic                  train,
    output logic                  idle,
    output logic [7:0]            kp,
    output logic [7:0]            ki,
    output logic [5:0]            offset,
    output logic [5:0]            initial_code,
    input  logic [SLICES*3-1:0]   state,
    input  logic [SLICES*3-1:0]   cause,
    output logic [SLICES-1:0]     snapshot_request,
    input  logic [SLICES-1:0]     snapshot_acknowledge,
    input  logic [SLICES*COUNTER_BITS-1:0] snapshot
);

    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] GAINS = 8'h01;
    localparam logic [7:0] OFFSET = 8'h02;
    localparam logic [7:0] INITIAL = 8'h03;
    localparam logic [7:0] CAPTURE = 8'h04;
    localparam logic [7:0] SLICE_BASE = 8'h10;

    logic rst;
    logic [2:0] control;
    logic [SLICES*6-1:0] status_synchronised;
    logic [SLICES*6-1:0] status_previous;
    logic [SLICES*6-1:0] status;
    logic [SLICES-1:0] acknowledge_synchronised;
    logic [SLICES-1:0] captured;
    logic [15:0] slice_read;

    assign rst = ~rst_n;
    assign slice_reset = rst | control[0];
    assign train = control[1];

    // idle leaves unsynchronised for the pi blocks, because ck_word stops during idle and could not carry the wake
    assign idle = control[2];

    // control and settings
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            control <= 3'd0;
            kp <= 8'd128;
            ki <= 8'd64;
            offset <= 6'd0;
            initial_code <= 6'd0;
        end else if (we) begin
            case (addr)
                CONTROL: control <= wdata[2:0];
                GAINS: {ki, kp} <= wdata;
                OFFSET: offset <= wdata[5:0];
                INITIAL: initial_code <= wdata[5:0];
                default: ;
            endcase
        end
    end

    // state and cause from each slice
    synchroniser #(.WIDTH(SLICES * 6)) status_sync (
        .clk(clk), .rst(rst), .in({cause, state}), .out(status_synchronised)
    );

    // bits of one change can cross on different edges, so a value is taken only when two samples agree
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            status_previous <= '0;
            status <= '0;
        end else begin
            status_previous <= status_synchronised;
            for (int s = 0; s < SLICES * 2; s++) begin
                if (status_synchronised[s*3 +: 3] == status_previous[s*3 +: 3])
                    status[s*3 +: 3] <= status_previous[s*3 +: 3];
            end
        end
    end

    // capture
    // A written capture bit toggles the slice's request, and the slice copies its counters once and toggles its
    // acknowledge. A bit written while that slice's capture is pending is ignored, so a request never overtakes
    // its acknowledge. The slice's reset clears its acknowledge, so the request is cleared with it.
    synchroniser #(.WIDTH(SLICES)) acknowledge_sync (
        .clk(clk), .rst(rst), .in(snapshot_acknowledge), .out(acknowledge_synchronised)
    );
    assign captured = ~(snapshot_request ^ acknowledge_synchronised);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            snapshot_request <= '0;
        end else if (control[0]) begin
            snapshot_request <= '0;
        end else if (we && addr == CAPTURE) begin
            snapshot_request <= snapshot_request ^ (wdata[SLICES-1:0] & captured);
        end
    end

    // read
    // each slice's window is decoded from addr[7:3] on its own, so no subtract of the base comes before the selects
    // The slices' copies are read on the register clock with no shadow. That is safe only because a copy changes
    // on a capture alone, and software reads it after the capture's done bit.
    function automatic logic [15:0] slice_field(input logic [COUNTER_BITS-1:0] copy, input logic [2:0] state,
                                                input logic [2:0] cause, input logic [2:0] field);
        case (field)
            3'd0: return {9'd0, cause, 1'b0, state};
            3'd1: return {2'd0, copy[11:6], 2'd0, copy[5:0]};
            3'd2: return copy[27:12];
            3'd3: return copy[44:29];
            3'd4: return copy[60:45];
            3'd5: return copy[76:61];
            3'd6: return copy[92:77];
            3'd7: return {16{copy[28]}};
        endcase
    endfunction

    always_comb begin
        slice_read = 16'd0;
        for (int s = 0; s < SLICES; s++) begin
            if (addr[7:3] == 5'(SLICE_BASE[7:3] + s))
                slice_read |= slice_field(snapshot[s*COUNTER_BITS +: COUNTER_BITS], status[s*3 +: 3],
                                          status[SLICES*3 + s*3 +: 3], addr[2:0]);
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            rdata <= 16'd0;
        end else begin
            case (addr)
                CONTROL: rdata <= {13'd0, control};
                GAINS: rdata <= {ki, kp};
                OFFSET: rdata <= {10'd0, offset};
                INITIAL: rdata <= {10'd0, initial_code};
                CAPTURE: rdata <= 16'(captured);
                default: rdata <= slice_read;
            endcase
        end
    end

endmodule
