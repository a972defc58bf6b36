// Per-lane deskew by delay code, by full sweep or by retraining around the current run.
module deskew #(
    parameter int LANES  = 16,
    parameter int SETTLE = 10,  // path latency plus 2 word cycles
    parameter int WORDS  = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start_full,
    input  logic               start_retrain,
    input  logic [LANES-1:0]   lane_select,    // lanes taken by this run
    input  logic [LANES-1:0]   word_error,     // from each lane's checker
    output logic               seed,
    output logic [6*LANES-1:0] delay,
    output logic [LANES-1:0]   half,
    output logic               busy,
    output logic               done,
    output logic [LANES-1:0]   fail,           // no run clear of both ends, with half off and on
    output logic [LANES-1:0]   range_end       // retrain found the run at a range end or lost it
);

    localparam int POINT_CYCLES = SETTLE + WORDS;
    localparam int TIMER_WIDTH  = $clog2(POINT_CYCLES);

    typedef enum logic [2:0] {
        IDLE,
        TO_START,
        SWEEP_UP,
        SWEEP_DOWN,
        WALK,
        RETRAIN
    } phase_t;

    typedef enum logic [2:0] {
        LANE_IDLE,
        LANE_SWEEP,
        LANE_WALK,
        LANE_DOWN,
        LANE_UP
    } lane_state_t;

    phase_t                 phase;
    lane_state_t            lane_state [LANES];
    logic [TIMER_WIDTH-1:0] timer;
    logic [LANES-1:0]       errored;
    logic [5:0]             sweep_code;
    logic [5:0]             code [LANES];
    logic [5:0]             origin [LANES];
    logic [5:0]             target [LANES];
    logic                   in_run [LANES];
    logic [5:0]             run_low [LANES];
    logic [5:0]             run_high [LANES];
    logic [5:0]             best_low [LANES];
    logic [5:0]             best_high [LANES];
    logic [LANES-1:0]       best_valid;
    logic                   point_end;
    logic [LANES-1:0]       clean;
    logic [LANES-1:0]       lanes_busy;
    logic [LANES-1:0]       closing;
    logic [LANES-1:0]       next_valid;
    logic [5:0]             next_low [LANES];
    logic [5:0]             next_high [LANES];
    logic [LANES-1:0]       walking;
    logic [LANES-1:0]       at_start;
    logic [LANES-1:0]       sweeping;

    // POINT TIMING
    assign point_end = timer == TIMER_WIDTH'(POINT_CYCLES - 1);
    assign seed = (phase == SWEEP_UP || phase == SWEEP_DOWN || phase == RETRAIN) && timer == TIMER_WIDTH'(SETTLE - 2);

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            clean[lane]      = !(errored[lane] || word_error[lane]);
            lanes_busy[lane] = lane_state[lane] != LANE_IDLE;
            sweeping[lane]   = lane_state[lane] == LANE_SWEEP;
            walking[lane]    = lane_state[lane] == LANE_WALK && code[lane] != target[lane];
            at_start[lane]   = lane_state[lane] != LANE_SWEEP || code[lane] == '0;

            // a run closed by this point, if it clears both range ends by a code and is the widest so
            // far; one error missed at an end code would otherwise pass a run that the end cuts
            closing[lane]    = lane_state[lane] == LANE_SWEEP && in_run[lane] && !clean[lane] &&
                               run_low[lane] > 6'd1 && run_high[lane] < 6'd62 &&
                               (!best_valid[lane] ||
                                (run_high[lane] - run_low[lane]) > (best_high[lane] - best_low[lane]));
            next_valid[lane] = best_valid[lane] || closing[lane];
            next_low[lane]   = closing[lane] ? run_low[lane] : best_low[lane];
            next_high[lane]  = closing[lane] ? run_high[lane] : best_high[lane];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            timer      <= '0;
            errored    <= '0;
            sweep_code <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            fail       <= '0;
            range_end  <= '0;
            half       <= '0;
            best_valid <= '0;
            for (int lane = 0; lane < LANES; lane++) begin
                lane_state[lane] <= LANE_IDLE;
                code[lane]       <= '0;
                origin[lane]     <= '0;
                target[lane]     <= '0;
                in_run[lane]     <= 1'b0;
                run_low[lane]    <= '0;
                run_high[lane]   <= '0;
                best_low[lane]   <= '0;
                best_high[lane]  <= '0;
            end
        end else begin
            done <= 1'b0;

            // point timer and error collection
            if (phase == SWEEP_UP || phase == SWEEP_DOWN || phase == RETRAIN) begin
                timer <= point_end ? '0 : timer + 1'b1;
                if (point_end || timer < TIMER_WIDTH'(SETTLE))
                    errored <= '0;
                else
                    errored <= errored | word_error;
            end else begin
                timer   <= '0;
                errored <= '0;
            end

            case (phase)
                IDLE: begin
                    if (start_full) begin
                        phase      <= TO_START;
                        busy       <= 1'b1;
                        sweep_code <= '0;
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (lane_select[lane]) begin
                                lane_state[lane] <= LANE_SWEEP;
                                fail[lane]       <= 1'b0;
                                range_end[lane]  <= 1'b0;
                                best_valid[lane] <= 1'b0;
                                in_run[lane]     <= 1'b0;
                            end
                        end
                    end else if (start_retrain) begin
                        phase <= RETRAIN;
                        busy  <= 1'b1;
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (lane_select[lane]) begin
                                lane_state[lane] <= LANE_DOWN;
                                origin[lane]     <= code[lane];
                                run_low[lane]    <= code[lane];
                                run_high[lane]   <= code[lane];
                                range_end[lane]  <= 1'b0;
                            end
                        end
                    end
                end

                // Every selected lane walks down to code 0 one step a cycle, then half is cleared
                // before the first sweep starts.
                TO_START: begin
                    if (at_start == '1) begin
                        if (lanes_busy == '0)
                            phase <= WALK;
                        else
                            phase <= SWEEP_UP;
                        sweep_code <= '0;
                        for (int lane = 0; lane < LANES; lane++)
                            if (lane_state[lane] == LANE_SWEEP)
                                half[lane] <= 1'b0;
                    end else begin
                        for (int lane = 0; lane < LANES; lane++)
                            if (lane_state[lane] == LANE_SWEEP && code[lane] != '0)
                                code[lane] <= code[lane] - 6'd1;
                    end
                end

                SWEEP_UP, SWEEP_DOWN: begin
                    if (point_end) begin
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (lane_state[lane] == LANE_SWEEP) begin
                                // run tracking; a run that holds code 0 or 63 never qualifies
                                best_valid[lane] <= next_valid[lane];
                                best_low[lane]   <= next_low[lane];
                                best_high[lane]  <= next_high[lane];
                                if (clean[lane]) begin
                                    if (!in_run[lane]) begin
                                        in_run[lane]   <= 1'b1;
                                        run_low[lane]  <= sweep_code;
                                        run_high[lane] <= sweep_code;
                                    end else if (phase == SWEEP_UP) begin
                                        run_high[lane] <= sweep_code;
                                    end else begin
                                        run_low[lane]  <= sweep_code;
                                    end
                                end else begin
                                    in_run[lane] <= 1'b0;
                                end
                            end else if (lane_state[lane] == LANE_WALK && code[lane] != target[lane]) begin
                                code[lane] <= code[lane] > target[lane] ? code[lane] - 6'd1 : code[lane] + 6'd1;
                            end
                        end

                        if ((phase == SWEEP_UP && sweep_code != 6'd63) || (phase == SWEEP_DOWN && sweep_code != 6'd0)) begin
                            sweep_code <= phase == SWEEP_UP ? sweep_code + 6'd1 : sweep_code - 6'd1;
                            for (int lane = 0; lane < LANES; lane++)
                                if (lane_state[lane] == LANE_SWEEP)
                                    code[lane] <= phase == SWEEP_UP ? sweep_code + 6'd1 : sweep_code - 6'd1;
                        end else begin
                            // end of a sweep: the run still open holds a range end and is dropped
                            for (int lane = 0; lane < LANES; lane++) begin
                                in_run[lane] <= 1'b0;
                                if (lane_state[lane] == LANE_SWEEP) begin
                                    if (next_valid[lane]) begin
                                        lane_state[lane] <= LANE_WALK;
                                        target[lane]     <= next_low[lane] + ((next_high[lane] - next_low[lane]) >> 1);
                                    end else if (phase == SWEEP_UP) begin
                                        half[lane] <= 1'b1;
                                    end else begin
                                        lane_state[lane] <= LANE_WALK;
                                        target[lane]     <= code[lane];
                                        fail[lane]       <= 1'b1;
                                    end
                                end
                            end
                            if (phase == SWEEP_UP && (sweeping & ~next_valid) != '0)
                                phase <= SWEEP_DOWN;
                            else
                                phase <= WALK;
                        end
                    end
                end

                WALK: begin
                    for (int lane = 0; lane < LANES; lane++)
                        if (lane_state[lane] == LANE_WALK && code[lane] != target[lane])
                            code[lane] <= code[lane] > target[lane] ? code[lane] - 6'd1 : code[lane] + 6'd1;
                    if (walking == '0) begin
                        phase <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        for (int lane = 0; lane < LANES; lane++)
                            lane_state[lane] <= LANE_IDLE;
                    end
                end

                // Retraining keeps to the run that holds the current code: down to its low end,
                // back up through the codes already seen to its high end, then to its centre. A run
                // found clean within a code of a range end counts as reaching it, as in the sweep.
                RETRAIN: begin
                    for (int lane = 0; lane < LANES; lane++) begin
                        case (lane_state[lane])
                            LANE_DOWN: begin
                                if (point_end) begin
                                    if (!clean[lane] && code[lane] == origin[lane]) begin
                                        lane_state[lane] <= LANE_IDLE;
                                        range_end[lane]  <= 1'b1;
                                    end else if (!clean[lane]) begin
                                        run_low[lane]    <= code[lane] + 6'd1;
                                        code[lane]       <= code[lane] + 6'd1;
                                        lane_state[lane] <= LANE_UP;
                                    end else if (code[lane] <= 6'd1) begin
                                        run_low[lane]    <= code[lane];
                                        lane_state[lane] <= LANE_IDLE;
                                        range_end[lane]  <= 1'b1;
                                    end else begin
                                        run_low[lane] <= code[lane];
                                        code[lane]    <= code[lane] - 6'd1;
                                    end
                                end
                            end
                            LANE_UP: begin
                                if (point_end && code[lane] <= origin[lane]) begin
                                    if (code[lane] >= 6'd62) begin
                                        lane_state[lane] <= LANE_IDLE;
                                        range_end[lane]  <= 1'b1;
                                    end else begin
                                        code[lane] <= code[lane] + 6'd1;
                                    end
                                end else if (point_end) begin
                                    if (!clean[lane]) begin
                                        lane_state[lane] <= LANE_WALK;
                                        target[lane]     <= run_low[lane] + ((code[lane] - 6'd1 - run_low[lane]) >> 1);
                                        code[lane]       <= code[lane] - 6'd1;
                                    end else if (code[lane] >= 6'd62) begin
                                        lane_state[lane] <= LANE_IDLE;
                                        range_end[lane]  <= 1'b1;
                                    end else begin
                                        code[lane] <= code[lane] + 6'd1;
                                    end
                                end
                            end
                            LANE_WALK: begin
                                if (code[lane] == target[lane])
                                    lane_state[lane] <= LANE_IDLE;
                                else
                                    code[lane] <= code[lane] > target[lane] ? code[lane] - 6'd1 : code[lane] + 6'd1;
                            end
                            default: ;
                        endcase
                    end
                    if (lanes_busy == '0) begin
                        phase <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            delay[6*lane +: 6] = code[lane];
    end

endmodule
