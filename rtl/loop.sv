module loop (
    input  logic               clk,
    input  logic               rst,
    input  logic [7:0]         early_marks,
    input  logic [7:0]         late_marks,
    input  logic               run,
    input  logic               restart,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic signed [5:0]  offset,
    input  logic [5:0]         edge_start,
    input  logic [5:0]         initial_code,
    output logic [5:0]         data_code,
    output logic [5:0]         edge_code,
    output logic [5:0]         edge_position,
    output logic [5:0]         data_gray_next,
    output logic [5:0]         edge_gray_next,
    output logic [21:0]        phase,
    output logic signed [15:0] integrator
);

    localparam logic signed [16:0] LIMIT = 17'sd16777;

    logic [15:0] halves;
    logic [15:0] halves_held;
    logic [15:0] halves_held_inverted;
    logic up_copy;
    logic down_copy;
    logic up;
    logic down;
    logic run_held;
    logic restart_held;
    logic moving;
    logic up_held;
    logic down_held;

    // narrow phase: the code and the three fraction bits that kp[7:5] reaches
    logic [5:0] code;
    logic [2:0] narrow_fraction;

    // integral path: kp[4:0] and the integrator enter the 13-bit fraction below the narrow phase
    logic signed [5:0] proportional_low;
    logic signed [8:0] contribution_high;
    logic [7:0] contribution_low;
    logic [7:0] fraction_low;
    logic [4:0] fraction_high;
    logic nibble_carry;
    logic fraction_carry;
    logic signed [3:0] carry_high;
    logic carry_low;
    logic signed [3:0] carry;
    logic signed [4:0] step_tie;
    logic signed [4:0] step_up;
    logic signed [4:0] step_down;

    logic [4:0] low_nibble_sum;
    logic [4:0] high_nibble_sum;
    logic [5:0] high_sum;
    logic signed [3:0] carry_source;
    logic signed [4:0] step_source;

    // integrator and its clamp
    logic signed [16:0] ceiling_after_step;
    logic signed [16:0] floor_after_step;
    logic [7:0] ki_held;
    logic at_ceiling;
    logic at_floor;
    logic [8:0] raised_low;
    logic [8:0] lowered_low;
    logic [7:0] high_plus;
    logic [7:0] high_minus;
    logic signed [15:0] integrator_up;
    logic signed [15:0] integrator_down;
    logic signed [15:0] integrator_next;
    logic at_ceiling_next;
    logic at_floor_next;

    logic [5:0] code_held;
    logic [5:0] edge_held;
    logic [2:0] narrow_fraction_held;
    logic [29:0] code_moved;
    logic [29:0] code_moved_gray;
    logic [29:0] edge_moved;
    logic [29:0] edge_moved_gray;
    logic [26:0] if_up;
    logic [26:0] if_down;
    logic [26:0] if_tie;
    logic [26:0] chosen;
    logic [5:0] code_next;
    logic [2:0] narrow_fraction_next;
    logic [5:0] edge_next;

    function automatic logic [5:0] gray(input logic [5:0] value);
        return value ^ (value >> 1);
    endfunction

    // One candidate step of the narrow phase. A step moves the code by -2 to +2, so the code is picked from
    // five neighbours that are ready early: the step's high bits choose two of them, and the carry of the three
    // fraction bits chooses between those.
    function automatic logic [26:0] stepped(input logic [29:0] codes, input logic [29:0] codes_gray,
                                            input logic [29:0] edges, input logic [29:0] edges_gray,
                                            input logic [2:0] fraction, input logic signed [4:0] step);
        logic [3:0] low;
        logic [2:0] plain;
        logic [2:0] carried;
        logic [23:0] plain_codes;
        logic [23:0] carried_codes;
        low = {1'b0, fraction} + {1'b0, step[2:0]};
        plain = {1'b0, ~step[4], step[3]};
        carried = plain + 3'd1;
        plain_codes = {codes_gray[plain*6 +: 6], edges_gray[plain*6 +: 6], edges[plain*6 +: 6],
                       codes[plain*6 +: 6]};
        carried_codes = {codes_gray[carried*6 +: 6], edges_gray[carried*6 +: 6], edges[carried*6 +: 6],
                         codes[carried*6 +: 6]};
        return {low[3] ? carried_codes : plain_codes, low[2:0]};
    endfunction

    // vote sign, split at the hold register
    vote_tree half_votes (.early_marks(early_marks), .late_marks(late_marks), .halves(halves));
    vote_count sign (.halves(halves_held), .up(up), .down(down));

    // The select's fanout is split between two copies of the held votes. The second copy is held inverted,
    // because synthesis merges flops that hold the same value.
    vote_count sign_copy (.halves(~halves_held_inverted), .up(up_copy), .down(down_copy));
    assign moving = run_held && !restart_held;

    // integral path
    // Each running cycle moves every stage one step on and a held loop holds them all, so each contribution
    // reaches the narrow phase exactly once. The low byte adds in two nibbles, and each carry enters the part
    // above it a cycle later. The carry into the narrow phase is kept as the contribution's top bits and the
    // carry of its low five bits, and summed where it is used.
    assign low_nibble_sum = {1'b0, fraction_low[3:0]} + {1'b0, contribution_low[3:0]};
    assign high_nibble_sum = {1'b0, fraction_low[7:4]} + {1'b0, contribution_low[7:4]} + {4'd0, nibble_carry};
    assign high_sum = {1'b0, fraction_high} + {1'b0, contribution_high[4:0]} + {5'd0, fraction_carry};
    assign carry = carry_high + $signed({3'd0, carry_low});
    assign carry_source = restart_held ? 4'sd0 : moving ? carry : step_tie[3:0];
    assign step_source = 5'(carry_source);

    // integrator
    // It takes each vote a cycle after the phase, and ki from a register of its own beside it. Its clamp flags
    // are registered: each says whether one more step of ki would pass the limit, and is updated from compares
    // with limits that hold ki twice.
    assign raised_low = {1'b0, integrator[7:0]} + {1'b0, ki_held};
    assign lowered_low = {1'b0, integrator[7:0]} - {1'b0, ki_held};
    assign high_plus = integrator[15:8] + 8'd1;
    assign high_minus = integrator[15:8] - 8'd1;
    assign integrator_up = at_ceiling ? LIMIT[15:0] : {raised_low[8] ? high_plus : integrator[15:8], raised_low[7:0]};
    assign integrator_down = at_floor ? -LIMIT[15:0]
                           : {lowered_low[8] ? high_minus : integrator[15:8], lowered_low[7:0]};
    assign integrator_next = up_held ? integrator_up : down_held ? integrator_down : integrator;
    assign at_ceiling_next = up_held ? (at_ceiling ? ki_held != 8'd0 : 17'(integrator) > ceiling_after_step)
                           : !down_held && at_ceiling;
    assign at_floor_next = down_held ? (at_floor ? ki_held != 8'd0 : 17'(integrator) < floor_after_step)
                         : !up_held && at_floor;

    // narrow phase candidates beside the vote compare
    assign code_held = restart_held ? initial_code : code;
    assign edge_held = restart_held ? edge_start : edge_position;
    assign narrow_fraction_held = restart_held ? 3'd0 : narrow_fraction;
    code_neighbours code_steps (.code(code), .binary(code_moved), .gray(code_moved_gray));
    code_neighbours edge_steps (.code(edge_position), .binary(edge_moved), .gray(edge_moved_gray));
    assign if_up = moving ? stepped(code_moved, code_moved_gray, edge_moved, edge_moved_gray, narrow_fraction,
                                    step_up)
                          : {gray(code_held), gray(edge_held), edge_held, code_held, narrow_fraction_held};
    assign if_down = moving ? stepped(code_moved, code_moved_gray, edge_moved, edge_moved_gray, narrow_fraction,
                                      step_down)
                            : {gray(code_held), gray(edge_held), edge_held, code_held, narrow_fraction_held};
    assign if_tie = moving ? stepped(code_moved, code_moved_gray, edge_moved, edge_moved_gray, narrow_fraction,
                                     step_tie)
                           : {gray(code_held), gray(edge_held), edge_held, code_held, narrow_fraction_held};

    // the vote picks last, in a module of its own so that synthesis cannot move it ahead of the adds
    vote_select select (.up({up_copy, up}), .down({down_copy, down}), .if_up(if_up), .if_down(if_down),
                        .if_tie(if_tie), .chosen(chosen));
    assign {data_gray_next, edge_gray_next, edge_next, code_next, narrow_fraction_next} = chosen;

    // votes are held one cycle, so a vote reaches the code two cycles after its sample
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            halves_held <= 16'h0F0F;
            halves_held_inverted <= 16'hF0F0;
            run_held <= 1'b0;
            restart_held <= 1'b0;
            up_held <= 1'b0;
            down_held <= 1'b0;
            code <= 6'd0;
            narrow_fraction <= 3'd0;
            edge_position <= 6'd16;
            proportional_low <= 6'sd0;
        end else begin
            halves_held <= halves;
            halves_held_inverted <= ~halves;
            run_held <= run;
            restart_held <= restart;
            up_held <= up && moving;
            down_held <= down && moving;
            code <= code_next;
            narrow_fraction <= narrow_fraction_next;
            edge_position <= edge_next;
            if (moving) proportional_low <= up ? $signed({1'b0, kp[4:0]}) : down ? -$signed({1'b0, kp[4:0]}) : 6'sd0;
            else if (restart_held) proportional_low <= 6'sd0;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            contribution_high <= 9'sd0;
            contribution_low <= 8'd0;
            fraction_low <= 8'd0;
            fraction_high <= 5'd0;
            nibble_carry <= 1'b0;
            fraction_carry <= 1'b0;
            carry_high <= 4'sd0;
            carry_low <= 1'b0;
            step_tie <= 5'sd0;
            step_up <= 5'sd0;
            step_down <= 5'sd0;
            integrator <= 16'sd0;
            at_ceiling <= 1'b0;
            at_floor <= 1'b0;
            ki_held <= 8'd0;
            ceiling_after_step <= LIMIT;
            floor_after_step <= -LIMIT;
        end else begin
            if (restart_held) begin
                contribution_high <= 9'sd0;
                contribution_low <= 8'd0;
                fraction_low <= 8'd0;
                fraction_high <= 5'd0;
                nibble_carry <= 1'b0;
                fraction_carry <= 1'b0;
                carry_high <= 4'sd0;
                carry_low <= 1'b0;
                integrator <= 16'sd0;
                at_ceiling <= 1'b0;
                at_floor <= 1'b0;
            end else begin
                if (moving) begin
                    contribution_high <= 9'($signed(integrator[15:8])) + 9'(proportional_low);
                    contribution_low <= integrator[7:0];
                    fraction_low <= {high_nibble_sum[3:0], low_nibble_sum[3:0]};
                    nibble_carry <= low_nibble_sum[4];
                    fraction_carry <= high_nibble_sum[4];
                    fraction_high <= high_sum[4:0];
                    carry_high <= contribution_high[8:5];
                    carry_low <= high_sum[5];
                end
                integrator <= integrator_next;
                at_ceiling <= at_ceiling_next;
                at_floor <= at_floor_next;
            end
            step_tie <= step_source;
            step_up <= step_source + $signed({2'd0, kp[7:5]});
            step_down <= step_source - $signed({2'd0, kp[7:5]});
            ki_held <= ki;
            ceiling_after_step <= LIMIT - $signed({8'd0, ki, 1'b0});
            floor_after_step <= -LIMIT + $signed({8'd0, ki, 1'b0});
        end
    end

    assign phase = {code, narrow_fraction, fraction_high, fraction_low};
    assign data_code = code;
    assign edge_code = code + 6'd16 + offset;

endmodule
