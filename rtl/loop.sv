module loop (
    input  logic               clk,
    input  logic               rst,
    input  logic [3:0]         early,
    input  logic [3:0]         late,
    input  logic               run,
    input  logic               restart,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic signed [5:0]  offset,
    input  logic signed [5:0]  edge_offset,
    input  logic [5:0]         initial_code,
    output logic [5:0]         data_code,
    output logic [5:0]         edge_code,
    output logic [21:0]        phase,
    output logic [21:0]        phase_next,
    output logic [5:0]         edge_next,
    output logic signed [15:0] integrator
);

    localparam logic signed [16:0] LIMIT = 17'sd16777;

    logic [3:0] early_held;
    logic [3:0] late_held;
    logic run_held;
    logic restart_held;

    logic up;
    logic down;
    logic [21:0] step;
    logic signed [16:0] integrator_wide;
    logic signed [16:0] integrator_sum;
    logic [21:0] integrator_step;
    logic signed [15:0] integrator_next;
    logic [21:0] edge_phase;
    logic [21:0] edge_phase_next;

    // vote sign and proportional step
    assign up = early_held > late_held;
    assign down = late_held > early_held;
    assign step = up ? {6'd0, kp, 8'd0} : down ? -{6'd0, kp, 8'd0} : 22'd0;

    // integrator clamped at 1000 ppm
    assign integrator_wide = {integrator[15], integrator};
    assign integrator_sum = up ? integrator_wide + $signed({9'd0, ki})
                          : down ? integrator_wide - $signed({9'd0, ki}) : integrator_wide;
    assign integrator_next = (integrator_sum > LIMIT) ? LIMIT[15:0]
                           : (integrator_sum < -LIMIT) ? -LIMIT[15:0] : integrator_sum[15:0];
    assign integrator_step = {{6{integrator[15]}}, integrator};

    assign phase_next = restart_held ? {initial_code, 16'd0} : run_held ? phase + step + integrator_step : phase;

    // The edge phase runs the same adds from the phase plus the edge spacing, which the restart loads, so
    // the edge code is ready as early as the data code. The spacing is static outside reset.
    assign edge_phase_next = restart_held ? {initial_code + 6'd16 + edge_offset, 16'd0}
                           : run_held ? edge_phase + step + integrator_step : edge_phase;
    assign edge_next = edge_phase_next[21:16];

    // votes are held one cycle, so a vote reaches the code two cycles after its sample
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            early_held <= 4'd0;
            late_held <= 4'd0;
            run_held <= 1'b0;
            restart_held <= 1'b0;
            phase <= 22'd0;
            edge_phase <= {6'd16, 16'd0};
            integrator <= 16'sd0;
        end else begin
            early_held <= early;
            late_held <= late;
            run_held <= run;
            restart_held <= restart;
            phase <= phase_next;
            edge_phase <= edge_phase_next;
            if (restart_held) integrator <= 16'sd0;
            else if (run_held) integrator <= integrator_next;
        end
    end

    assign data_code = phase[21:16];
    assign edge_code = phase[21:16] + 6'd16 + offset;

endmodule
