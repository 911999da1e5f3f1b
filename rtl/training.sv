module training (
    input  logic        clk,
    input  logic        rst,
    input  logic        word_load,
    input  logic        start,
    input  logic        any_early,
    input  logic        any_late,
    input  logic [4:0]  word_transitions,
    input  logic        any_errors,
    input  logic        any_transitions,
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

    // a window passes with a quarter of its bits toggling
    localparam logic [11:0] WINDOW_TRANSITIONS = 12'(CHECK_WINDOW * 16 / 4);

    // one flag a state beside the encoded state, so that no decode comes ahead of the counters' enables
    logic [4:0] in_state;

    logic [10:0] state_words;
    logic seen_early;
    logic seen_late;
    logic seen_early_next;
    logic seen_late_next;
    logic [6:0] window_words;
    logic [3:0] windows;
    logic window_errors;
    logic [11:0] window_transitions;
    logic window_errors_next;
    logic [11:0] window_transitions_next;
    logic [5:0] quiet_words;
    logic training_done;

    assign seen_early_next = seen_early | any_early;
    assign seen_late_next = seen_late | any_late;
    assign window_errors_next = window_errors | any_errors;
    assign window_transitions_next = window_transitions + {7'd0, word_transitions};

    assign run = in_state[ACQUIRE] || in_state[CHECK] || in_state[TRACK];
    assign restart = in_state[SETTLE];
    assign tracking = in_state[TRACK];

    // words stop counting when training ends, so they read the training time or the time-out
    assign training_done = in_state[TRACK] || in_state[FAIL];

    saturating_counter #(.STEP_WIDTH(1)) word_counter (
        .clk(clk), .rst(rst), .word_load(word_load), .clear(start), .amount(!training_done), .count(words)
    );

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state <= SETTLE;
            in_state <= 5'(1) << SETTLE;
            cause <= CAUSE_NONE;
            state_words <= 11'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            window_words <= 7'd0;
            windows <= 4'd0;
            window_errors <= 1'b0;
            window_transitions <= 12'd0;
            quiet_words <= 6'd0;
        end else if (word_load && start) begin
            state <= SETTLE;
            in_state <= 5'(1) << SETTLE;
            cause <= CAUSE_NONE;
            state_words <= 11'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            window_words <= 7'd0;
            windows <= 4'd0;
            window_errors <= 1'b0;
            window_transitions <= 12'd0;
            quiet_words <= 6'd0;
        end else if (word_load) begin
            unique case (1'b1)
                in_state[SETTLE]: begin
                    if (state_words == 11'(SETTLE_WORDS - 1)) begin
                        state <= ACQUIRE;
                        in_state <= 5'(1) << ACQUIRE;
                        state_words <= 11'd0;
                    end else begin
                        state_words <= state_words + 11'd1;
                    end
                end

                in_state[ACQUIRE]: begin
                    seen_early <= seen_early_next;
                    seen_late <= seen_late_next;
                    if (seen_early_next && seen_late_next) begin
                        state <= CHECK;
                        in_state <= 5'(1) << CHECK;
                        state_words <= 11'd0;
                    end else if (state_words == 11'(ACQUIRE_WORDS - 1)) begin
                        state <= FAIL;
                        in_state <= 5'(1) << FAIL;
                        cause <= (seen_early_next || seen_late_next) ? CAUSE_ONE_SIDED : CAUSE_NO_VOTES;
                        state_words <= 11'd0;
                    end else begin
                        state_words <= state_words + 11'd1;
                    end
                end

                // each window is judged on its last word, and CHECK times out after its 16th window
                in_state[CHECK]: begin
                    if (window_words == 7'(CHECK_WINDOW - 1)) begin
                        window_words <= 7'd0;
                        window_errors <= 1'b0;
                        window_transitions <= 12'd0;
                        if (!window_errors_next && window_transitions_next >= WINDOW_TRANSITIONS) begin
                            state <= TRACK;
                            in_state <= 5'(1) << TRACK;
                            quiet_words <= 6'd0;
                        end else if (windows == 4'(CHECK_WORDS / CHECK_WINDOW - 1)) begin
                            state <= FAIL;
                            in_state <= 5'(1) << FAIL;
                            cause <= window_errors_next ? CAUSE_ERRORS : CAUSE_FEW_TRANSITIONS;
                        end else begin
                            windows <= windows + 4'd1;
                        end
                    end else begin
                        window_words <= window_words + 7'd1;
                        window_errors <= window_errors_next;
                        window_transitions <= window_transitions_next;
                    end
                end

                in_state[TRACK]: begin
                    if (any_transitions) begin
                        quiet_words <= 6'd0;
                    end else if (quiet_words == 6'(LOS_WORDS - 1)) begin
                        state <= FAIL;
                        in_state <= 5'(1) << FAIL;
                        cause <= CAUSE_LOSS_OF_SIGNAL;
                        quiet_words <= 6'd0;
                    end else begin
                        quiet_words <= quiet_words + 6'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
