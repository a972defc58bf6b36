// Offset calibration of every pre-amplifier together, trim swept from 0 upward on cal_out.
module offset_calibration #(
    parameter int LANES   = 17,
    parameter int SETTLE  = 8,   // word cycles after a trim step before sampling
    parameter int SAMPLES = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [LANES-1:0]   lane_enable,
    input  logic [LANES-1:0]   cal_out,      // asynchronous
    output logic [5*LANES-1:0] trim,
    output logic               busy,
    output logic               done,         // one cycle at the end of the sweep
    output logic [LANES-1:0]   fail
);

    localparam int          STEP_CYCLES = SETTLE + SAMPLES;
    localparam int          COUNT_WIDTH = $clog2(SAMPLES + 1);
    localparam logic [4:0]  IDLE_TRIM   = 5'd16;

    logic [LANES-1:0]       cal_sync;
    logic [4:0]             code;
    logic [$clog2(STEP_CYCLES)-1:0] cycle;
    logic [COUNT_WIDTH-1:0] ones [LANES];
    logic [LANES-1:0]       seen_low;
    logic [LANES-1:0]       found;
    logic [4:0]             found_code [LANES];
    logic                   sampling;
    logic                   last_cycle;
    logic [LANES-1:0]       high;

    synchronizer #(.WIDTH(LANES)) cal_synchronizer (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (cal_out),
        .q     (cal_sync)
    );

    assign sampling   = busy && cycle >= SETTLE[$clog2(STEP_CYCLES)-1:0];
    assign last_cycle = busy && cycle == STEP_CYCLES[$clog2(STEP_CYCLES)-1:0] - 1'b1;

    // MAJORITY OF THE SAMPLES
    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            high[lane] = (ones[lane] + {{(COUNT_WIDTH-1){1'b0}}, cal_sync[lane]}) > COUNT_WIDTH'(SAMPLES / 2);
    end

    // SWEEP
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            done     <= 1'b0;
            code     <= '0;
            cycle    <= '0;
            seen_low <= '0;
            found    <= '0;
            fail     <= '0;
            for (int lane = 0; lane < LANES; lane++) begin
                ones[lane]       <= '0;
                found_code[lane] <= IDLE_TRIM;
            end
        end else begin
            done <= 1'b0;
            if (start) begin
                busy     <= 1'b1;
                code     <= '0;
                cycle    <= '0;
                seen_low <= '0;
                found    <= '0;
                fail     <= '0;
                for (int lane = 0; lane < LANES; lane++) begin
                    ones[lane]       <= '0;
                    found_code[lane] <= IDLE_TRIM;
                end
            end else if (busy) begin
                cycle <= last_cycle ? '0 : cycle + 1'b1;
                for (int lane = 0; lane < LANES; lane++) begin
                    if (last_cycle)
                        ones[lane] <= '0;
                    else if (sampling)
                        ones[lane] <= ones[lane] + {{(COUNT_WIDTH-1){1'b0}}, cal_sync[lane]};
                end
                if (last_cycle) begin
                    // A flip is a high majority after at least one low one, so a lane that starts
                    // high has no flip either and fails. High at code 0 holds alike for a midpoint half
                    // a step inside the range and for one far beyond it, since the rounding unit takes half
                    // a step off the threshold; only a flip inside the sweep bounds the residual.
                    for (int lane = 0; lane < LANES; lane++) begin
                        if (!found[lane] && high[lane] && seen_low[lane]) begin
                            found[lane]      <= 1'b1;
                            found_code[lane] <= code;
                        end
                        if (!high[lane])
                            seen_low[lane] <= 1'b1;
                    end
                    if (code == 5'd31) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        for (int lane = 0; lane < LANES; lane++)
                            fail[lane] <= lane_enable[lane] && !found[lane] && !(high[lane] && seen_low[lane]);
                    end else begin
                        code <= code + 5'd1;
                    end
                end
            end
        end
    end

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            trim[5*lane +: 5] = (busy && !found[lane]) ? code : found_code[lane];
    end

endmodule
