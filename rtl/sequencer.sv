// Bring-up, retraining and scan sequencer of the slice, with a time-out on every step.
module sequencer #(
    parameter int LANES         = 16,
    parameter int CLOCK_WAIT    = 64,  // word cycles for the RX dividers and FIFOs to start
    parameter int PREAMBLE_WAIT = 32,
    parameter int PRBS_WAIT     = 32,
    parameter int CHECK_WAIT    = 48,  // covers the longest restart latency and the aligned path
    parameter int CHECK_WORDS   = 32
) (
    input  logic             clk,
    input  logic             rst_n,

    // control
    input  logic             start,
    input  logic             retrain_request,
    input  logic             retrain_enable,
    input  logic [31:0]      retrain_interval,
    input  logic             scan_request,
    input  logic [LANES-1:0] lane_enable,
    input  logic             prbs15,

    // engines
    output logic             calibration_start,
    input  logic             calibration_done,
    input  logic [LANES:0]   calibration_fail,     // the clock lane at the top
    output logic             deskew_full,
    output logic             deskew_retrain,
    output logic             deskew_recentre,
    output logic [LANES-1:0] deskew_lanes,
    input  logic             deskew_done,
    input  logic [LANES-1:0] deskew_fail,
    input  logic [LANES-1:0] deskew_range_end,
    output logic             slew_start,
    input  logic             slew_done,
    output logic             hysteresis_start,
    input  logic             hysteresis_done,
    input  logic [LANES-1:0] hysteresis_fail,
    output logic             alignment_start,
    input  logic             alignment_done,
    input  logic [LANES-1:0] alignment_fail,
    output logic             scan_start,
    input  logic             scan_done,
    output logic [LANES-1:0] active_lanes,         // enabled and not failed

    // datapath
    input  logic [LANES-1:0] word_error,
    output logic             calibrating,          // every driver idle, hysteresis off
    output logic             clock_active,
    output logic             data_active,
    output logic             staggered,            // odd lanes send the sequence a word late
    output logic             rx_restart,
    output logic             check_restart,        // TX restart from the seed for the alignment check
    output logic             poly,
    output logic             use_reference,
    output logic             count_enable,

    // status
    output logic [4:0]       state,
    output logic             ready,
    output logic [LANES-1:0] lane_failed,
    output logic             clock_failed,
    output logic [LANES-1:0] check_failed,
    output logic             timed_out,
    output logic [4:0]       timeout_state
);

    localparam logic [4:0] S_IDLE           = 5'd0;
    localparam logic [4:0] S_CALIBRATE      = 5'd1;
    localparam logic [4:0] S_CLOCK          = 5'd2;
    localparam logic [4:0] S_PREAMBLE       = 5'd3;
    localparam logic [4:0] S_PRBS           = 5'd4;
    localparam logic [4:0] S_DESKEW         = 5'd5;
    localparam logic [4:0] S_SLEW           = 5'd6;
    localparam logic [4:0] S_HYSTERESIS     = 5'd7;
    localparam logic [4:0] S_RECENTRE       = 5'd8;
    localparam logic [4:0] S_FULL_DESKEW    = 5'd9;
    localparam logic [4:0] S_ALIGN          = 5'd10;
    localparam logic [4:0] S_CHECK          = 5'd11;
    localparam logic [4:0] S_READY          = 5'd12;
    localparam logic [4:0] S_RETRAIN_HYST   = 5'd13;
    localparam logic [4:0] S_RETRAIN_DESKEW = 5'd14;
    localparam logic [4:0] S_SCAN           = 5'd15;
    localparam logic [4:0] S_TIMEOUT        = 5'd16;

    logic [16:0] timer;
    logic [16:0] limit;
    logic [31:0] since_retrain;
    logic        entered;          // first cycle of a state
    logic        launch;
    logic        realigned;
    logic [LANES-1:0] check_errors;

    // STEP TIME-OUTS (word cycles)
    always_comb begin
        case (state)
            S_CALIBRATE:                       limit = 17'd1024;
            S_CLOCK, S_PREAMBLE, S_PRBS:       limit = 17'd256;
            S_DESKEW, S_FULL_DESKEW:           limit = 17'd4096;
            S_SLEW:                            limit = 17'd4096;
            S_HYSTERESIS, S_RETRAIN_HYST:      limit = 17'd2048;
            S_RECENTRE, S_RETRAIN_DESKEW:      limit = 17'd4096;
            S_ALIGN, S_CHECK:                  limit = 17'd128;
            S_SCAN:                            limit = 17'd65535;
            default:                           limit = '1;
        endcase
    end

    assign active_lanes  = lane_enable & ~lane_failed;
    assign calibrating   = state == S_CALIBRATE;
    assign clock_active  = state != S_IDLE && state != S_CALIBRATE && state != S_TIMEOUT;
    assign data_active   = clock_active && state != S_CLOCK;
    assign use_reference = state == S_CHECK || state == S_READY;

    // Every eye measurement runs with the neighbours out of step, as in traffic; alignment, the check and
    // ready see the lanes in step. Retraining and the scan stagger too, so that a retrain re-centres on
    // the same eye as bring-up, and the check after them restarts the TX generator in step.
    assign staggered     = state == S_PREAMBLE || state == S_PRBS || state == S_DESKEW || state == S_SLEW ||
                           state == S_HYSTERESIS || state == S_RECENTRE || state == S_FULL_DESKEW ||
                           state == S_RETRAIN_HYST || state == S_RETRAIN_DESKEW || state == S_SCAN;
    assign count_enable  = state == S_READY;
    assign ready         = state == S_READY && (lane_enable & lane_failed) == '0 && !clock_failed;

    // Engines start in the second cycle of their step, so that they see the lanes and failures
    // set on entry.
    assign launch            = timer == 17'd1;
    assign calibration_start = launch && state == S_CALIBRATE;
    assign deskew_full       = launch && (state == S_DESKEW || state == S_FULL_DESKEW);
    assign deskew_retrain    = launch && state == S_RETRAIN_DESKEW;
    assign deskew_recentre   = launch && state == S_RECENTRE;
    assign slew_start        = launch && state == S_SLEW;
    assign hysteresis_start  = launch && (state == S_HYSTERESIS || state == S_RETRAIN_HYST);
    assign alignment_start   = launch && state == S_ALIGN;
    assign scan_start        = launch && state == S_SCAN;
    assign check_restart     = entered && state == S_CHECK;
    assign rx_restart        = state == S_CLOCK && timer == 17'(CLOCK_WAIT - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_IDLE;
            entered       <= 1'b0;
            timer         <= '0;
            since_retrain <= '0;
            realigned     <= 1'b0;
            lane_failed   <= '0;
            clock_failed  <= 1'b0;
            check_failed  <= '0;
            check_errors  <= '0;
            deskew_lanes  <= '0;
            poly          <= 1'b0;
            timed_out     <= 1'b0;
            timeout_state <= '0;
        end else begin
            entered <= 1'b0;
            timer   <= timer + 17'd1;

            // every step but idle, ready and the time-out itself is timed
            if (state != S_IDLE && state != S_READY && state != S_TIMEOUT && timer >= limit) begin
                timed_out     <= 1'b1;
                timeout_state <= state;
                state         <= S_TIMEOUT;
            end else begin
                case (state)
                    S_IDLE, S_TIMEOUT: begin
                        if (start)
                            go(S_CALIBRATE);
                    end

                    S_CALIBRATE: begin
                        if (entered) begin
                            lane_failed  <= '0;
                            clock_failed <= 1'b0;
                            check_failed <= '0;
                            timed_out    <= 1'b0;
                            realigned    <= 1'b0;
                            poly         <= 1'b0;
                        end
                        if (calibration_done) begin
                            lane_failed  <= lane_failed | (calibration_fail[LANES-1:0] & lane_enable);
                            clock_failed <= calibration_fail[LANES];
                            go(S_CLOCK);
                        end
                    end

                    // the clock lane leaves idle first, so that no data lane sees a clock before it
                    S_CLOCK:    if (timer == 17'(CLOCK_WAIT - 1)) go(S_PREAMBLE);
                    S_PREAMBLE: if (timer == 17'(PREAMBLE_WAIT - 1)) go(S_PRBS);
                    S_PRBS:     if (timer == 17'(PRBS_WAIT - 1)) go(S_DESKEW);

                    S_DESKEW: begin
                        if (entered)
                            deskew_lanes <= active_lanes;
                        if (deskew_done) begin
                            lane_failed <= lane_failed | (deskew_fail & deskew_lanes);
                            go(S_SLEW);
                        end
                    end

                    // slew select probes each code's delay run through deskew
                    S_SLEW: begin
                        if (entered)
                            deskew_lanes <= active_lanes;
                        if (slew_done)
                            go(S_HYSTERESIS);
                    end

                    S_HYSTERESIS, S_RETRAIN_HYST: begin
                        if (hysteresis_done) begin
                            lane_failed <= lane_failed | (hysteresis_fail & active_lanes);
                            go(state == S_HYSTERESIS ? S_RECENTRE : S_RETRAIN_DESKEW);
                        end
                    end

                    // A run found at a range end, or lost, stops traffic for a full deskew of those
                    // lanes and a new alignment.
                    S_RECENTRE, S_RETRAIN_DESKEW: begin
                        if (entered)
                            deskew_lanes <= active_lanes;
                        if (deskew_done) begin
                            if ((deskew_range_end & deskew_lanes) != '0) begin
                                deskew_lanes <= deskew_range_end & deskew_lanes;
                                go(S_FULL_DESKEW);
                            end else begin
                                go(state == S_RECENTRE ? S_ALIGN : S_CHECK);
                            end
                        end
                    end

                    S_FULL_DESKEW: begin
                        if (deskew_done) begin
                            lane_failed <= lane_failed | (deskew_fail & deskew_lanes);
                            go(S_ALIGN);
                        end
                    end

                    S_ALIGN: begin
                        if (alignment_done) begin
                            lane_failed <= lane_failed | (alignment_fail & active_lanes);
                            go(S_CHECK);
                        end
                    end

                    // The checkers compare with the reference generator, restarted from the seed at
                    // the aligned latency after the TX one. A lane that fails is realigned once.
                    S_CHECK: begin
                        if (entered) begin
                            poly         <= prbs15;
                            check_errors <= '0;
                        end else if (timer >= 17'(CHECK_WAIT) && timer < 17'(CHECK_WAIT + CHECK_WORDS)) begin
                            check_errors <= check_errors | (word_error & active_lanes);
                        end else if (timer == 17'(CHECK_WAIT + CHECK_WORDS)) begin
                            if (check_errors != '0 && !realigned) begin
                                realigned <= 1'b1;
                                go(S_ALIGN);
                            end else begin
                                check_failed <= check_errors;
                                lane_failed  <= lane_failed | check_errors;
                                realigned    <= 1'b0;
                                go(S_READY);
                            end
                        end
                    end

                    S_READY: begin
                        if (entered)
                            since_retrain <= '0;
                        else
                            since_retrain <= since_retrain + 32'd1;
                        // since_retrain still holds the last interval's count on the first cycle here,
                        // so the interval is only judged from the second
                        if (start)
                            go(S_CALIBRATE);
                        else if (retrain_request ||
                                 (!entered && retrain_enable && retrain_interval != '0 && since_retrain >= retrain_interval))
                            go(S_RETRAIN_HYST);
                        else if (scan_request)
                            go(S_SCAN);
                        else if (prbs15 != poly)
                            go(S_CHECK);
                    end

                    S_SCAN: if (scan_done) go(S_CHECK);

                    default: go(S_IDLE);
                endcase
            end
        end
    end

    task automatic go(input logic [4:0] next);
        state   <= next;
        entered <= 1'b1;
        timer   <= '0;
    endtask

endmodule
