module training (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic [3:0]  early,
    input  logic [3:0]  late,
    input  logic        word_valid,
    input  logic [4:0]  word_errors,
    input  logic [4:0]  word_transitions,
    output logic [2:0]  state,
    output logic [2:0]  cause,
    output logic [15:0] words,
    output logic        run,
    output logic        restart,
    output logic        tracking
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] ACQUIRE = 3'd1;
    localparam logic [2:0] CHECK = 3'd2;
    localparam logic [2:0] TRACK = 3'd3;
    localparam logic [2:0] FAIL = 3'd4;

    localparam logic [2:0] CAUSE_NONE = 3'd0;
    localparam logic [2:0] CAUSE_NO_VOTES = 3'd1;
    localparam logic [2:0] CAUSE_ONE_SIDED = 3'd2;
    localparam logic [2:0] CAUSE_ERRORS = 3'd3;
    localparam logic [2:0] CAUSE_FEW_TRANSITIONS = 3'd4;
    localparam logic [2:0] CAUSE_LOSS_OF_SIGNAL = 3'd5;

    localparam int SETTLE_WORDS = 64;
    localparam int ACQUIRE_WORDS = 1024;
    localparam int CHECK_WORDS = 2048;
    localparam int CHECK_WINDOW = 128;
    localparam int LOS_WORDS = 64;

    // a window passes with a quarter of its 16-bit words' bits toggling
    localparam logic [11:0] WINDOW_TRANSITIONS = 12'(CHECK_WINDOW * 16 / 4);

    logic [10:0] state_words;
    logic seen_early;
    logic seen_late;
    logic [6:0] window_words;
    logic [15:0] window_errors;
    logic [11:0] window_transitions;
    logic [5:0] quiet_words;
    logic training_done;

    logic seen_early_next;
    logic seen_late_next;
    logic [15:0] window_errors_next;
    logic [11:0] window_transitions_next;

    assign seen_early_next = seen_early | (early != 4'd0);
    assign seen_late_next = seen_late | (late != 4'd0);
    assign window_errors_next = (window_errors > 16'hFFFF - {11'd0, word_errors}) ? 16'hFFFF
                                : window_errors + {11'd0, word_errors};
    assign window_transitions_next = window_transitions + {7'd0, word_transitions};

    assign run = (state == ACQUIRE) || (state == CHECK) || (state == TRACK);
    assign restart = state == SETTLE;
    assign tracking = state == TRACK;

    // words stop counting when training ends, so they read the training time or the time-out
    assign training_done = (state == TRACK) || (state == FAIL);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state <= SETTLE;
            cause <= CAUSE_NONE;
            words <= 16'd0;
            state_words <= 11'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            window_words <= 7'd0;
            window_errors <= 16'd0;
            window_transitions <= 12'd0;
            quiet_words <= 6'd0;
        end else if (start) begin
            state <= SETTLE;
            cause <= CAUSE_NONE;
            words <= 16'd0;
            state_words <= 11'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            window_words <= 7'd0;
            window_errors <= 16'd0;
            window_transitions <= 12'd0;
            quiet_words <= 6'd0;
        end else begin
            if (word_valid && !training_done && words != 16'hFFFF) words <= words + 16'd1;

            case (state)
                SETTLE: begin
                    if (word_valid) begin
                        if (state_words == 11'(SETTLE_WORDS - 1)) begin
                            state <= ACQUIRE;
                            state_words <= 11'd0;
                            seen_early <= 1'b0;
                            seen_late <= 1'b0;
                        end else begin
                            state_words <= state_words + 11'd1;
                        end
                    end
                end

                ACQUIRE: begin
                    seen_early <= seen_early_next;
                    seen_late <= seen_late_next;
                    if (seen_early_next && seen_late_next) begin
                        state <= CHECK;
                        state_words <= 11'd0;
                        window_words <= 7'd0;
                        window_errors <= 16'd0;
                        window_transitions <= 12'd0;
                    end else if (word_valid) begin
                        if (state_words == 11'(ACQUIRE_WORDS - 1)) begin
                            state <= FAIL;
                            cause <= (seen_early_next || seen_late_next) ? CAUSE_ONE_SIDED : CAUSE_NO_VOTES;
                            state_words <= 11'd0;
                        end else begin
                            state_words <= state_words + 11'd1;
                        end
                    end
                end

                CHECK: begin
                    if (word_valid) begin
                        if (window_words == 7'(CHECK_WINDOW - 1)) begin
                            window_words <= 7'd0;
                            window_errors <= 16'd0;
                            window_transitions <= 12'd0;
                            if (window_errors_next == 16'd0 && window_transitions_next >= WINDOW_TRANSITIONS) begin
                                state <= TRACK;
                                state_words <= 11'd0;
                                quiet_words <= 6'd0;
                            end else if (state_words == 11'(CHECK_WORDS - 1)) begin
                                state <= FAIL;
                                cause <= (window_errors_next != 16'd0) ? CAUSE_ERRORS : CAUSE_FEW_TRANSITIONS;
                                state_words <= 11'd0;
                            end else begin
                                state_words <= state_words + 11'd1;
                            end
                        end else begin
                            state_words <= state_words + 11'd1;
                            window_words <= window_words + 7'd1;
                            window_errors <= window_errors_next;
                            window_transitions <= window_transitions_next;
                        end
                    end
                end

                TRACK: begin
                    if (word_valid) begin
                        if (word_transitions != 5'd0) begin
                            quiet_words <= 6'd0;
                        end else if (quiet_words == 6'(LOS_WORDS - 1)) begin
                            state <= FAIL;
                            cause <= CAUSE_LOSS_OF_SIGNAL;
                            quiet_words <= 6'd0;
                        end else begin
                            quiet_words <= quiet_words + 6'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
