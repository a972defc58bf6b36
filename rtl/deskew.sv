// Per-lane deskew by delay code: full sweep, retraining around the current run, and probes of the run's edges.
module deskew #(
    parameter int LANES       = 16,
    parameter int SETTLE      = 10,  // path latency plus 2 word cycles
    parameter int WORDS       = 16,
    parameter int PROBE_WORDS = 8,   // a point of slew select's probe, as many words as its offset points
    parameter int PROBES      = 8,   // most codes an edge probe moves from the edge the full sweep found
    parameter int HALF_CODES  = 21   // delay codes that half adds, 18.6 to 23.3 over every code and corner
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start_full,
    input  logic               start_retrain,
    input  logic               start_probe,    // measure the run around the current code, then walk back
    input  logic               start_recentre, // measure the run around the current code, then walk to its centre
    input  logic [LANES-1:0]   lane_select,    // lanes taken by this run
    input  logic [LANES-1:0]   word_error,     // from each lane's checker
    output logic               seed,
    output logic [6*LANES-1:0] delay,
    output logic [LANES-1:0]   half,
    output logic               busy,
    output logic               done,
    output logic [LANES-1:0]   fail,           // no run clear of both ends, with half off and on
    output logic [LANES-1:0]   range_end,      // retrain found the run at a range end or lost it, and so did
                                               // re-centring with half either way
    output logic [6*LANES-1:0] probe_low,      // the run found by the last probe
    output logic [6*LANES-1:0] probe_high,
    output logic [LANES-1:0]   probe_lost      // the current code itself was in error, or an edge lay beyond PROBES
);

    localparam int POINT_CYCLES = SETTLE + WORDS;
    localparam int PROBE_CYCLES = SETTLE + PROBE_WORDS;
    localparam int TIMER_WIDTH  = $clog2(POINT_CYCLES);
    localparam int STEP_WIDTH   = $clog2(PROBES + 1);
    localparam int LANE_WIDTH   = $clog2(LANES);
    localparam logic signed [7:0] HALF_SHIFT = 8'(HALF_CODES);

    typedef enum logic [3:0] {
        IDLE,
        TO_START,
        SWEEP_UP,
        SWEEP_DOWN,
        WALK,
        RETRAIN,
        TO_LOW,
        PROBE_LOW,
        TO_HIGH,
        PROBE_HIGH,
        RETURN,
        TURN
    } phase_t;

    typedef enum logic [2:0] {
        LANE_IDLE,
        LANE_SWEEP,
        LANE_WALK,
        LANE_DOWN,
        LANE_UP,
        LANE_EDGE,
        LANE_OUT,
        LANE_IN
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
    logic                   measuring;
    logic                   short_points;
    logic                   recentring;
    logic [STEP_WIDTH-1:0]  steps [LANES];
    logic [LANES-1:0]       at_low;         // the probe reached a code within one of code 0
    logic [LANES-1:0]       at_top;         // the probe reached a code within one of code 63
    logic                   turned;         // the re-centring has toggled half and probes again
    logic [LANES-1:0]       at_one_end;     // lanes whose run reached one range end, to be turned
    logic [LANES-1:0]       turned_lanes;
    logic [LANE_WIDTH-1:0]  turn_lane;      // lane taken this cycle
    logic                   turn_fits;
    logic [LANES-1:0]       turn_now;       // the lane taken this cycle, if it turns
    logic [5:0]             moved_low;
    logic [5:0]             moved_high;
    logic [5:0]             moved_centre;
    logic [LANES-1:0]       probe_lanes;
    logic [LANES-1:0]       probing;
    logic [LANES-1:0]       to_edge;
    logic [LANES-1:0]       edge_closed;    // this point ends the lane's probe on this side
    logic [LANES-1:0]       edge_lost;
    logic [LANES-1:0]       edge_at_end;
    logic [5:0]             edge_next [LANES];
    lane_state_t            edge_state [LANES];
    logic [5:0]             centre [LANES];

    // POINT TIMING
    assign measuring = phase == SWEEP_UP || phase == SWEEP_DOWN || phase == RETRAIN || phase == PROBE_LOW ||
                       phase == PROBE_HIGH;
    assign point_end = timer == TIMER_WIDTH'(short_points ? PROBE_CYCLES - 1 : POINT_CYCLES - 1);
    assign short_points = (phase == PROBE_LOW || phase == PROBE_HIGH) && !recentring;
    assign seed      = measuring && timer == TIMER_WIDTH'(SETTLE - 2);

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            clean[lane]      = !(errored[lane] || word_error[lane]);
            lanes_busy[lane] = lane_state[lane] != LANE_IDLE;
            sweeping[lane]   = lane_state[lane] == LANE_SWEEP;
            walking[lane]    = lane_state[lane] == LANE_WALK && code[lane] != target[lane];
            at_start[lane]   = lane_state[lane] != LANE_SWEEP || code[lane] == '0;
            probing[lane]    = lane_state[lane] == LANE_EDGE || lane_state[lane] == LANE_OUT ||
                               lane_state[lane] == LANE_IN;
            to_edge[lane]    = lane_state[lane] == LANE_EDGE && code[lane] != target[lane];
            centre[lane]     = run_low[lane] + ((run_high[lane] - run_low[lane]) >> 1);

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

    // EDGE PROBES
    // Each lane walks to the edge that the full sweep found on its side of the run and probes it. From a
    // clean code it steps outward while the codes stay clean, from an erroneous one inward until a code is
    // clean, and an inward step never passes the current code. With the current code itself in error, or an
    // edge more than PROBES codes from the sweep's, the run counts as lost: a clean code that far out may
    // belong to the copy of the run one UI away.
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            logic       downward;
            logic [5:0] outward;
            logic [5:0] inward;
            logic       range_limit;
            logic       past_origin;
            logic       capped;

            downward    = phase == PROBE_LOW;
            outward     = downward ? code[lane] - 6'd1 : code[lane] + 6'd1;
            inward      = downward ? code[lane] + 6'd1 : code[lane] - 6'd1;
            range_limit = downward ? code[lane] <= 6'd1 : code[lane] >= 6'd62;
            past_origin = downward ? code[lane] >= origin[lane] : code[lane] <= origin[lane];
            capped      = steps[lane] == STEP_WIDTH'(PROBES);

            edge_closed[lane] = 1'b0;
            edge_lost[lane]   = 1'b0;
            edge_at_end[lane] = 1'b0;
            edge_next[lane]   = code[lane];
            edge_state[lane]  = lane_state[lane];
            if (clean[lane] && lane_state[lane] != LANE_IN) begin
                if (range_limit) begin
                    edge_closed[lane] = 1'b1;
                    edge_at_end[lane] = 1'b1;
                end else if (capped) begin
                    edge_closed[lane] = 1'b1;
                    edge_lost[lane]   = 1'b1;
                end else begin
                    edge_next[lane]  = outward;
                    edge_state[lane] = LANE_OUT;
                end
            end else if (clean[lane]) begin
                edge_closed[lane] = 1'b1;
            end else if (lane_state[lane] == LANE_OUT) begin
                edge_closed[lane] = 1'b1;
            end else if (past_origin || capped) begin
                edge_closed[lane] = 1'b1;
                edge_lost[lane]   = 1'b1;
            end else begin
                edge_next[lane]  = inward;
                edge_state[lane] = LANE_IN;
            end
        end
    end

    // RUN AFTER HALF TOGGLES
    // A re-centring whose run reaches one range end toggles half and probes again, around the run it expects:
    // the edge it found, moved HALF_CODES towards the middle of the range, and the sweep's width. Half is about
    // half a UI at fast, where the range holds a run clear of both ends only for some clock phases, so the
    // copy of the run that toggling half brings closest to the middle lies 19 to 23 codes away whichever way
    // half moves. A run predicted within a code of an end goes to a full deskew. The lanes are taken one a
    // cycle, which keeps one adder chain for all of them.
    assign at_one_end = recentring && !turned ? probe_lanes & ~probe_lost & (at_low ^ at_top) : '0;

    always_comb begin
        logic signed [7:0] width;
        logic signed [7:0] low;
        logic signed [7:0] high;

        width = $signed({2'b00, best_high[turn_lane]}) - $signed({2'b00, best_low[turn_lane]});
        if (at_top[turn_lane]) begin
            low  = $signed({2'b00, run_low[turn_lane]}) - HALF_SHIFT;
            high = low + width;
        end else begin
            high = $signed({2'b00, run_high[turn_lane]}) + HALF_SHIFT;
            low  = high - width;
        end
        moved_low    = 6'(low);
        moved_high   = 6'(high);
        moved_centre = 6'(low + (width >>> 1));
        turn_fits    = low > 8'sd1 && high < 8'sd62;
    end

    always_comb begin
        turn_now = '0;
        turn_now[turn_lane] = at_one_end[turn_lane] && turn_fits;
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
            recentring <= 1'b0;
            at_low     <= '0;
            at_top     <= '0;
            turned     <= 1'b0;
            turned_lanes <= '0;
            turn_lane  <= '0;
            probe_lost <= '0;
            probe_lanes <= '0;
            for (int lane = 0; lane < LANES; lane++) begin
                lane_state[lane] <= LANE_IDLE;
                steps[lane]      <= '0;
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
            if (measuring) begin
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
                    end else if (start_probe || start_recentre) begin
                        phase       <= TO_LOW;
                        busy        <= 1'b1;
                        recentring  <= start_recentre;
                        turned      <= 1'b0;
                        probe_lanes <= lane_select;
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (lane_select[lane]) begin
                                lane_state[lane] <= LANE_EDGE;
                                origin[lane]     <= code[lane];
                                target[lane]     <= best_low[lane];
                                steps[lane]      <= '0;
                                run_low[lane]    <= code[lane];
                                run_high[lane]   <= code[lane];
                                at_low[lane]     <= 1'b0;
                                at_top[lane]     <= 1'b0;
                                probe_lost[lane] <= 1'b0;
                                if (start_recentre)
                                    range_end[lane] <= 1'b0;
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

                TO_LOW, TO_HIGH: begin
                    for (int lane = 0; lane < LANES; lane++)
                        if (to_edge[lane])
                            code[lane] <= code[lane] > target[lane] ? code[lane] - 6'd1 : code[lane] + 6'd1;
                    if (to_edge == '0 && phase == TO_LOW)
                        phase <= PROBE_LOW;
                    else if (to_edge == '0)
                        phase <= PROBE_HIGH;
                end

                PROBE_LOW, PROBE_HIGH: begin
                    if (point_end) begin
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (probing[lane]) begin
                                code[lane]       <= edge_next[lane];
                                if (edge_closed[lane])
                                    lane_state[lane] <= LANE_IDLE;
                                else
                                    lane_state[lane] <= edge_state[lane];
                                steps[lane]      <= steps[lane] + 1'b1;
                                if (edge_lost[lane])
                                    probe_lost[lane] <= 1'b1;
                                if (edge_at_end[lane] && phase == PROBE_LOW)
                                    at_low[lane] <= 1'b1;
                                if (edge_at_end[lane] && phase == PROBE_HIGH)
                                    at_top[lane] <= 1'b1;
                                if (clean[lane] && phase == PROBE_LOW)
                                    run_low[lane] <= code[lane];
                                if (clean[lane] && phase == PROBE_HIGH)
                                    run_high[lane] <= code[lane];
                            end
                        end

                        if ((probing & ~edge_closed) == '0) begin
                            for (int lane = 0; lane < LANES; lane++) begin
                                if (probe_lanes[lane] && phase == PROBE_LOW) begin
                                    lane_state[lane] <= LANE_EDGE;
                                    target[lane]     <= best_high[lane];
                                    steps[lane]      <= '0;
                                end else if (probe_lanes[lane]) begin
                                    lane_state[lane] <= LANE_WALK;
                                    target[lane]     <= origin[lane];
                                end
                            end
                            if (phase == PROBE_LOW)
                                phase <= TO_HIGH;
                            else
                                phase <= RETURN;
                        end
                    end
                end

                // Re-centring walks to the centre of the run found and hands a lost run to a full deskew. A run
                // at one range end is turned, and one at an end after that goes to a full deskew. A probe for
                // slew select walks back to the code it started from.
                RETURN: begin
                    if (at_one_end != '0)
                        phase <= TURN;
                    else
                        phase <= WALK;
                    turn_lane <= '0;
                    for (int lane = 0; lane < LANES; lane++) begin
                        if (probe_lanes[lane] && recentring && !at_one_end[lane]) begin
                            if (probe_lost[lane] || at_low[lane] || at_top[lane])
                                range_end[lane] <= 1'b1;
                            else
                                target[lane] <= centre[lane];
                        end
                    end
                end

                // Toggles half of each lane at one end whose moved run clears both ends, and probes them again.
                TURN: begin
                    turn_lane <= turn_lane + 1'b1;
                    for (int lane = 0; lane < LANES; lane++) begin
                        if (turn_now[lane]) begin
                            turned_lanes[lane] <= 1'b1;
                            half[lane]         <= !half[lane];
                            lane_state[lane]   <= LANE_EDGE;
                            best_low[lane]     <= moved_low;
                            best_high[lane]    <= moved_high;
                            origin[lane]       <= moved_centre;
                            target[lane]       <= moved_low;
                            run_low[lane]      <= moved_centre;
                            run_high[lane]     <= moved_centre;
                            steps[lane]        <= '0;
                        end else if (at_one_end[lane] && LANE_WIDTH'(lane) == turn_lane) begin
                            range_end[lane] <= 1'b1;
                        end
                    end
                    if (turn_lane == LANE_WIDTH'(LANES - 1)) begin
                        turned       <= 1'b1;
                        turned_lanes <= '0;
                        at_low       <= '0;
                        at_top       <= '0;
                        if ((turned_lanes | turn_now) != '0) begin
                            phase       <= TO_LOW;
                            probe_lanes <= turned_lanes | turn_now;
                        end else begin
                            phase <= WALK;
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            delay[6*lane +: 6]      = code[lane];
            probe_low[6*lane +: 6]  = run_low[lane];
            probe_high[6*lane +: 6] = run_high[lane];
        end
    end

endmodule
