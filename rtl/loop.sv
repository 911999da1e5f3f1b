module loop (
    input  logic               clk,
    input  logic               rst,
    input  logic               word_load,
    input  logic signed [4:0]  vote_low,
    input  logic signed [4:0]  vote_high,
    input  logic               run,
    input  logic               restart,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic [5:0]         edge_start,
    input  logic [5:0]         initial_code,
    output logic [5:0]         code,
    output logic [5:0]         edge_position,
    output logic [5:0]         data_gray,
    output logic [5:0]         edge_gray,
    output logic [21:0]        phase,
    output logic signed [16:0] integrator
);

    localparam logic signed [16:0] LIMIT = 17'sd33554;

    logic signed [5:0] vote_sum;
    logic signed [1:0] vote;
    logic moving;

    // narrow phase: the code and the three fraction bits that kp[7:5] reaches
    logic [2:0] narrow_fraction;
    logic signed [4:0] step_up;
    logic signed [4:0] step_down;
    logic [8:0] narrow_up;
    logic [8:0] narrow_down;
    logic [8:0] narrow_tie;
    logic [5:0] edge_up;
    logic [5:0] edge_down;
    logic [5:0] edge_tie;
    logic [26:0] held;
    logic [26:0] if_up;
    logic [26:0] if_down;
    logic [26:0] if_tie;
    logic [26:0] chosen;
    logic [5:0] data_gray_next;
    logic [5:0] edge_gray_next;
    logic [5:0] code_next;
    logic [2:0] narrow_fraction_next;
    logic [5:0] edge_next;

    // wide fraction in units of 2^-16 code, and its carry into the narrow phase a word later
    logic [12:0] fraction;
    logic signed [3:0] carry;
    logic signed [5:0] proportional_low;
    logic signed [17:0] fraction_sum;

    // integrator, with flags that say whether one more step of ki would pass the limit
    // Synthesis would take the held vote for a state machine and recode it with word_load folded into its next
    // state, which hides its enable from the timing constraints' check of the word-rate registers.
    (* fsm_encoding = "none" *) logic signed [1:0] vote_held;
    logic signed [16:0] ceiling_after_step;
    logic signed [16:0] floor_after_step;
    logic at_ceiling;
    logic at_floor;
    logic signed [16:0] integrator_next;
    logic at_ceiling_next;
    logic at_floor_next;

    function automatic logic [5:0] gray(input logic [5:0] value);
        return value ^ (value >> 1);
    endfunction

    // vote sign of the word, from the two halves' early less late
    assign vote_sum = 6'(vote_low) + 6'(vote_high);
    assign vote = vote_sum > 6'sd0 ? 2'sd1 : vote_sum < 6'sd0 ? -2'sd1 : 2'sd0;
    assign moving = run && !restart;

    // Narrow phase, data and edge each in their own short adds. The next codes for both vote signs and a tie
    // are formed beside one another, each with its Gray code and the hold or restart folded in, and the vote
    // selects last in a module of its own, which synthesis keeps, so that it cannot move the vote ahead of the
    // adds.
    assign step_up = $signed({2'd0, kp[7:5]}) + 5'(carry);
    assign step_down = 5'(carry) - $signed({2'd0, kp[7:5]});
    assign narrow_up = {code, narrow_fraction} + 9'(step_up);
    assign narrow_down = {code, narrow_fraction} + 9'(step_down);
    assign narrow_tie = {code, narrow_fraction} + 9'(carry);
    assign edge_up = 6'(({edge_position, narrow_fraction} + 9'(step_up)) >> 3);
    assign edge_down = 6'(({edge_position, narrow_fraction} + 9'(step_down)) >> 3);
    assign edge_tie = 6'(({edge_position, narrow_fraction} + 9'(carry)) >> 3);
    assign held = restart ? {gray(initial_code), gray(edge_start), initial_code, 3'd0, edge_start}
                          : {gray(code), gray(edge_position), code, narrow_fraction, edge_position};
    assign if_up = moving ? {gray(narrow_up[8:3]), gray(edge_up), narrow_up, edge_up} : held;
    assign if_down = moving ? {gray(narrow_down[8:3]), gray(edge_down), narrow_down, edge_down} : held;
    assign if_tie = moving ? {gray(narrow_tie[8:3]), gray(edge_tie), narrow_tie, edge_tie} : held;
    vote_select select (.vote(vote), .if_up(if_up), .if_down(if_down), .if_tie(if_tie), .chosen(chosen));
    assign {data_gray_next, edge_gray_next, code_next, narrow_fraction_next, edge_next} = chosen;

    // wide fraction
    assign fraction_sum = $signed({5'd0, fraction}) + 18'(integrator) + 18'($signed({proportional_low, 8'd0}));

    // integrator
    always_comb begin
        integrator_next = integrator;
        at_ceiling_next = at_ceiling;
        at_floor_next = at_floor;
        if (vote_held == 2'sd1) begin
            integrator_next = at_ceiling ? LIMIT : integrator + $signed({9'd0, ki});
            at_ceiling_next = at_ceiling ? ki != 8'd0 : integrator > ceiling_after_step;
            at_floor_next = 1'b0;
        end else if (vote_held == -2'sd1) begin
            integrator_next = at_floor ? -LIMIT : integrator - $signed({9'd0, ki});
            at_floor_next = at_floor ? ki != 8'd0 : integrator < floor_after_step;
            at_ceiling_next = 1'b0;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            code <= 6'd0;
            edge_position <= 6'd16;
            data_gray <= gray(6'd0);
            edge_gray <= gray(6'd16);
            narrow_fraction <= 3'd0;
            fraction <= 13'd0;
            carry <= 4'sd0;
            proportional_low <= 6'sd0;
            vote_held <= 2'sd0;
            integrator <= 17'sd0;
            at_ceiling <= 1'b0;
            at_floor <= 1'b0;
            ceiling_after_step <= LIMIT;
            floor_after_step <= -LIMIT;
        end else if (word_load) begin
            // the pins load from the next codes, so they always show the codes' gray values
            code <= code_next;
            edge_position <= edge_next;
            data_gray <= data_gray_next;
            edge_gray <= edge_gray_next;
            narrow_fraction <= narrow_fraction_next;
            ceiling_after_step <= LIMIT - $signed({8'd0, ki, 1'b0});
            floor_after_step <= -LIMIT + $signed({8'd0, ki, 1'b0});
            if (restart) begin
                fraction <= 13'd0;
                carry <= 4'sd0;
                proportional_low <= 6'sd0;
                vote_held <= 2'sd0;
                integrator <= 17'sd0;
                at_ceiling <= 1'b0;
                at_floor <= 1'b0;
            end else if (moving) begin
                {carry, fraction} <= 17'(fraction_sum);
                proportional_low <= vote == 2'sd1 ? $signed({1'b0, kp[4:0]})
                                  : vote == -2'sd1 ? -$signed({1'b0, kp[4:0]}) : 6'sd0;
                vote_held <= vote;
                integrator <= integrator_next;
                at_ceiling <= at_ceiling_next;
                at_floor <= at_floor_next;
            end
        end
    end

    assign phase = {code, narrow_fraction, fraction};

endmodule
