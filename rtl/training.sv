module training (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic        any_early,
    input  logic        any_late,
    input  logic        counts_valid,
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

    // a window passes with a quarter of its 16-bit words' bits toggling, 8 times 64
    localparam logic [5:0] WINDOW_SIXTY_FOURS = 6'(CHECK_WINDOW * 16 / 4 / 64);

    // one flag a state beside the encoded state, so that no decode comes ahead of the counters' enables
    logic [4:0] in_state;

    logic [10:0] state_words;
    logic seen_early;
    logic seen_late;
    logic [6:0] window_words;
    logic window_errors;
    logic [5:0] transitions_low;
    logic transitions_carry;
    logic [5:0] transitions_high;
    logic enough_transitions;
    logic window_full;
    logic [5:0] quiet_words;
    logic training_done;

    logic settle_last;
    logic acquire_last;
    logic check_last;
    logic window_last;
    logic quiet_last;

    logic seen_early_next;
    logic seen_late_next;

    assign seen_early_next = seen_early | any_early;
    assign seen_late_next = seen_late | any_late;

    assign run = in_state[ACQUIRE] || in_state[CHECK] || in_state[TRACK];
    assign restart = in_state[SETTLE];
    assign tracking = in_state[TRACK];

    // words stop counting when training ends, so they read the training time or the time-out
    assign training_done = in_state[TRACK] || in_state[FAIL];

    saturating_counter #(.STEP_WIDTH(1)) word_counter (
        .clk(clk), .rst(rst), .clear(start), .enable(counts_valid && !training_done), .amount(1'b1),
        .count(words)
    );

    // A window's transitions count in sixty-fours above a 6-bit remainder, whose carry is added with the
    // next word. The window is judged with the carry that its last word leaves pending.
    assign enough_transitions = transitions_high >= WINDOW_SIXTY_FOURS
                                || (transitions_high == WINDOW_SIXTY_FOURS - 6'd1 && transitions_carry);

    // The counters' last values are compared a cycle ahead into registers. A count moves only on a word
    // or as its state is entered, and words come every other cycle, so a flag is current by the next word.
    // The window count is also cleared in the cycle that judges a window, so that clear clears its flag.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            settle_last <= 1'b0;
            acquire_last <= 1'b0;
            check_last <= 1'b0;
            quiet_last <= 1'b0;
        end else if (start) begin
            settle_last <= 1'b0;
            acquire_last <= 1'b0;
            check_last <= 1'b0;
            quiet_last <= 1'b0;
        end else begin
            settle_last <= state_words == 11'(SETTLE_WORDS - 1);
            acquire_last <= state_words == 11'(ACQUIRE_WORDS - 1);
            check_last <= state_words == 11'(CHECK_WORDS - 1);
            quiet_last <= quiet_words == 6'(LOS_WORDS - 1);
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state <= SETTLE;
            in_state <= 5'(1) << SETTLE;
            cause <= CAUSE_NONE;
            state_words <= 11'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            window_words <= 7'd0;
            window_errors <= 1'b0;
            transitions_low <= 6'd0;
            transitions_carry <= 1'b0;
            transitions_high <= 6'd0;
            window_full <= 1'b0;
            window_last <= 1'b0;
            quiet_words <= 6'd0;
        end else if (start) begin
            state <= SETTLE;
            in_state <= 5'(1) << SETTLE;
            cause <= CAUSE_NONE;
            state_words <= 11'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            window_words <= 7'd0;
            window_errors <= 1'b0;
            transitions_low <= 6'd0;
            transitions_carry <= 1'b0;
            transitions_high <= 6'd0;
            window_full <= 1'b0;
            window_last <= 1'b0;
            quiet_words <= 6'd0;
        end else begin
            window_last <= window_words == 7'(CHECK_WINDOW - 1);

            unique case (1'b1)
                in_state[SETTLE]: begin
                    if (counts_valid) begin
                        if (settle_last) begin
                            state <= ACQUIRE;
                            in_state <= 5'(1) << ACQUIRE;
                            state_words <= 11'd0;
                            seen_early <= 1'b0;
                            seen_late <= 1'b0;
                        end else begin
                            state_words <= state_words + 11'd1;
                        end
                    end
                end

                in_state[ACQUIRE]: begin
                    seen_early <= seen_early_next;
                    seen_late <= seen_late_next;
                    if (seen_early_next && seen_late_next) begin
                        state <= CHECK;
                        in_state <= 5'(1) << CHECK;
                        state_words <= 11'd0;
                        window_words <= 7'd0;
                        window_errors <= 1'b0;
                        transitions_low <= 6'd0;
                        transitions_carry <= 1'b0;
                        transitions_high <= 6'd0;
                    end else if (counts_valid) begin
                        if (acquire_last) begin
                            state <= FAIL;
                            in_state <= 5'(1) << FAIL;
                            cause <= (seen_early_next || seen_late_next) ? CAUSE_ONE_SIDED : CAUSE_NO_VOTES;
                            state_words <= 11'd0;
                        end else begin
                            state_words <= state_words + 11'd1;
                        end
                    end
                end

                in_state[CHECK]: begin
                    // a window is judged in the cycle after its last word, which never carries a word
                    if (window_full) begin
                        window_full <= 1'b0;
                        window_last <= 1'b0;
                        window_words <= 7'd0;
                        window_errors <= 1'b0;
                        transitions_low <= 6'd0;
                        transitions_carry <= 1'b0;
                        transitions_high <= 6'd0;
                        if (!window_errors && enough_transitions) begin
                            state <= TRACK;
                            in_state <= 5'(1) << TRACK;
                            state_words <= 11'd0;
                            quiet_words <= 6'd0;
                        end else if (check_last) begin
                            state <= FAIL;
                            in_state <= 5'(1) << FAIL;
                            cause <= window_errors ? CAUSE_ERRORS : CAUSE_FEW_TRANSITIONS;
                            state_words <= 11'd0;
                        end else begin
                            state_words <= state_words + 11'd1;
                        end
                    end else if (counts_valid) begin
                        window_errors <= window_errors | any_errors;
                        {transitions_carry, transitions_low} <= {1'b0, transitions_low} + {2'd0, word_transitions};
                        transitions_high <= transitions_high + {5'd0, transitions_carry};
                        if (window_last) begin
                            window_full <= 1'b1;
                        end else begin
                            state_words <= state_words + 11'd1;
                            window_words <= window_words + 7'd1;
                        end
                    end
                end

                in_state[TRACK]: begin
                    if (counts_valid) begin
                        if (any_transitions) begin
                            quiet_words <= 6'd0;
                        end else if (quiet_last) begin
                            state <= FAIL;
                            in_state <= 5'(1) << FAIL;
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
