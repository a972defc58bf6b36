// Logic of one slice: 16 data lanes and the clock lane, both dies on one word clock.
module slice_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         tx_clk15,
    output logic [135:0] tx_data,
    output logic [16:0]  tx_en,
    output logic [16:0]  tx_idle,
    output logic [33:0]  slew,
    input  logic [15:0]  rx_clk15,
    input  logic [127:0] rx_data,
    input  logic [16:0]  cal_out,
    output logic [84:0]  trim,
    output logic [33:0]  hyst,
    output logic [16:0]  hyst_en,
    output logic [95:0]  delay,
    output logic [15:0]  half,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [11:0]  paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,
    output logic         ready
);

    localparam int          LANES        = 16;
    localparam int          CLOCK_LANE   = 16;
    // Word cycles from a code register to the first checker flag that holds only words sampled
    // with the new code: the code output register 1, the lane model's two 1.5 GHz steps 1, the
    // byte taken on rx_clk15 0.5, the byte pair 1, the FIFO from write to its read register 3,
    // and the checker flag 1, which is 7.5.
    localparam int          PATH_LATENCY = 8;
    localparam int          SETTLE       = PATH_LATENCY + 2;
    localparam logic [15:0] PREAMBLE     = 16'hFF00;  // eight 0s, then eight 1s
    localparam logic [15:0] CLOCK_WORD   = 16'hAAAA;  // 0101... with bit 0 first
    localparam logic [1:0]  MIDDLE_HYST  = 2'd2;
    localparam logic [1:0]  WEAKEST_HYST = 2'd0;
    localparam logic [1:0]  CALIBRATION_HYST = 2'd3;  // most front-end gain with hyst_en low, so the least offset from the output stage
    localparam logic [1:0]  SLEW_HYST    = 2'd1;  // lower middle code; on the model the upper one leaves no eye at slow
    // Delay run slew select wants, for the timing row of 0.2 UI on each side at slow: 2 x 16.7 ps, the random
    // jitter from a run's edge (first error in 128 bits, 2.7 sigma) to 1e-12 (7.03 sigma), 2 x 4.3 x 0.7 =
    // 6.1 ps, the budget's drift share between retrains, 2 x 6 ps, and a code at each end of the run, whose
    // edges are known only to a code, 2 x 3.4 ps. 58.2 ps over the slow delay step of 3.42 ps is 17 codes.
    localparam logic [5:0]  RUN_TARGET   = 6'd17;

    // RESETS
    logic clk_rst_n;
    logic tx_rst_n;

    synchronizer #(.WIDTH(1)) clk_reset (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (clk_rst_n)
    );

    synchronizer #(.WIDTH(1)) tx_reset (
        .clk   (tx_clk15),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (tx_rst_n)
    );

    // REGISTERS
    logic                start;
    logic                retrain_request;
    logic                retrain_enable;
    logic                prbs15;
    logic [LANES-1:0]    clear_errors;
    logic [LANES-1:0]    lane_enable;
    logic [31:0]         retrain_interval;
    logic [4:0]          slew_target;
    logic [3:0]          scan_lane;
    logic                scan_request;
    logic [LANES:0]      code_override;
    logic [84:0]         override_trim;
    logic [33:0]         override_hyst;
    logic [33:0]         override_slew;
    logic [95:0]         override_delay;
    logic [15:0]         override_half;
    logic [32*LANES-1:0] error_count;
    logic [415:0]        scan_results;

    // SEQUENCER AND ENGINES
    logic [4:0]          state;
    logic                sequencer_ready;
    logic [LANES-1:0]    lane_failed;
    logic                clock_failed;
    logic [LANES-1:0]    check_failed;
    logic                timed_out;
    logic [4:0]          timeout_state;
    logic [LANES-1:0]    active_lanes;
    logic                calibrating;
    logic                clock_active;
    logic                data_active;
    logic                staggered;
    logic                rx_restart;
    logic                check_restart;
    logic                sequencer_poly;
    logic                use_reference;
    logic                count_enable;

    logic                calibration_start;
    logic                calibration_done;
    logic                calibration_busy;
    logic [LANES:0]      calibration_fail;
    logic [84:0]         calibration_trim;

    logic                deskew_full;
    logic                deskew_retrain;
    logic                deskew_recentre;
    logic [LANES-1:0]    deskew_lanes;
    logic                deskew_seed;
    logic [95:0]         deskew_delay;
    logic [15:0]         deskew_half;
    logic                deskew_busy;
    logic                deskew_done;
    logic [LANES-1:0]    deskew_fail;
    logic [LANES-1:0]    deskew_range_end;
    logic [95:0]         probe_low;
    logic [95:0]         probe_high;
    logic [LANES-1:0]    probe_lost;

    logic                range_seed;
    logic [79:0]         range_trim;
    logic [79:0]         range_low;
    logic [79:0]         range_high;
    logic [LANES-1:0]    range_held;
    logic                range_busy;
    logic                range_done;

    logic                slew_start;
    logic                slew_range_start;
    logic                slew_run_start;
    logic                slew_active;
    logic [31:0]         slew_codes;
    logic [1:0]          clock_slew;
    logic                slew_busy;
    logic                slew_done;

    logic                hysteresis_start;
    logic                hysteresis_range_start;
    logic                hysteresis_active;
    logic [31:0]         hysteresis_codes;
    logic                hysteresis_busy;
    logic                hysteresis_done;
    logic [LANES-1:0]    hysteresis_fail;

    logic                alignment_start;
    logic                send_zeros;
    logic                alignment_restart;
    logic [63:0]         slip;
    logic [31:0]         word_delay;
    logic [4:0]          latency;
    logic                alignment_busy;
    logic                alignment_done;
    logic [LANES-1:0]    alignment_fail;

    logic                scan_start;
    logic                scan_seed;
    logic                scan_active;
    logic [5:0]          scan_delay;
    logic [4:0]          scan_trim;
    logic                scan_busy;
    logic                scan_done;

    logic [LANES-1:0]    word_error;
    logic                seed;
    logic [16*LANES-1:0] raw;
    logic [16*LANES-1:0] aligned;
    logic [LANES-1:0]    started;

    registers #(.LANES(LANES)) register_block (
        .clk              (clk),
        .rst_n            (clk_rst_n),
        .psel             (psel),
        .penable          (penable),
        .pwrite           (pwrite),
        .paddr            (paddr),
        .pwdata           (pwdata),
        .prdata           (prdata),
        .pready           (pready),
        .pslverr          (pslverr),
        .start            (start),
        .retrain_request  (retrain_request),
        .retrain_enable   (retrain_enable),
        .prbs15           (prbs15),
        .clear_errors     (clear_errors),
        .lane_enable      (lane_enable),
        .retrain_interval (retrain_interval),
        .slew_target      (slew_target),
        .scan_lane        (scan_lane),
        .scan_request     (scan_request),
        .code_override    (code_override),
        .override_trim    (override_trim),
        .override_hyst    (override_hyst),
        .override_slew    (override_slew),
        .override_delay   (override_delay),
        .override_half    (override_half),
        .state            (state),
        .ready            (sequencer_ready),
        .timed_out        (timed_out),
        .timeout_state    (timeout_state),
        .lane_failed      (lane_failed),
        .clock_failed     (clock_failed),
        .calibration_fail (calibration_fail),
        .deskew_fail      (deskew_fail),
        .hysteresis_fail  (hysteresis_fail),
        .alignment_fail   (alignment_fail),
        .check_failed     (check_failed),
        .latency          (latency),
        .poly             (sequencer_poly),
        .engine_busy      (calibration_busy || deskew_busy || slew_busy || hysteresis_busy ||
                           range_busy || alignment_busy || scan_busy),
        .rx_started       (started),
        .scan_busy        (scan_busy),
        .scan_done        (scan_done),
        .trim             (trim),
        .hyst             (hyst),
        .slew             (slew),
        .delay            (delay),
        .half             (half),
        .error_count      (error_count),
        .scan_results     (scan_results)
    );

    sequencer #(.LANES(LANES)) bring_up (
        .clk               (clk),
        .rst_n             (clk_rst_n),
        .start             (start),
        .retrain_request   (retrain_request),
        .retrain_enable    (retrain_enable),
        .retrain_interval  (retrain_interval),
        .scan_request      (scan_request),
        .lane_enable       (lane_enable),
        .prbs15            (prbs15),
        .calibration_start (calibration_start),
        .calibration_done  (calibration_done),
        .calibration_fail  (calibration_fail),
        .deskew_full       (deskew_full),
        .deskew_retrain    (deskew_retrain),
        .deskew_recentre   (deskew_recentre),
        .deskew_lanes      (deskew_lanes),
        .deskew_done       (deskew_done),
        .deskew_fail       (deskew_fail),
        .deskew_range_end  (deskew_range_end),
        .slew_start        (slew_start),
        .slew_done         (slew_done),
        .hysteresis_start  (hysteresis_start),
        .hysteresis_done   (hysteresis_done),
        .hysteresis_fail   (hysteresis_fail),
        .alignment_start   (alignment_start),
        .alignment_done    (alignment_done),
        .alignment_fail    (alignment_fail),
        .scan_start        (scan_start),
        .scan_done         (scan_done),
        .active_lanes      (active_lanes),
        .word_error        (word_error),
        .calibrating       (calibrating),
        .clock_active      (clock_active),
        .data_active       (data_active),
        .staggered         (staggered),
        .rx_restart        (rx_restart),
        .check_restart     (check_restart),
        .poly              (sequencer_poly),
        .use_reference     (use_reference),
        .count_enable      (count_enable),
        .state             (state),
        .ready             (sequencer_ready),
        .lane_failed       (lane_failed),
        .clock_failed      (clock_failed),
        .check_failed      (check_failed),
        .timed_out         (timed_out),
        .timeout_state     (timeout_state)
    );

    offset_calibration #(.LANES(LANES + 1)) calibration (
        .clk         (clk),
        .rst_n       (clk_rst_n),
        .start       (calibration_start),
        .lane_enable ({1'b1, lane_enable}),
        .cal_out     (cal_out),
        .trim        (calibration_trim),
        .busy        (calibration_busy),
        .done        (calibration_done),
        .fail        (calibration_fail)
    );

    // Deskew done while slew select probes is the slew engine's; the sequencer waits on slew select then.
    deskew #(.LANES(LANES), .SETTLE(SETTLE)) lane_deskew (
        .clk            (clk),
        .rst_n          (clk_rst_n),
        .start_full     (deskew_full),
        .start_retrain  (deskew_retrain),
        .start_probe    (slew_run_start),
        .start_recentre (deskew_recentre),
        .lane_select    (deskew_lanes),
        .word_error     (word_error),
        .seed           (deskew_seed),
        .delay          (deskew_delay),
        .half           (deskew_half),
        .busy           (deskew_busy),
        .done           (deskew_done),
        .fail           (deskew_fail),
        .range_end      (deskew_range_end),
        .probe_low      (probe_low),
        .probe_high     (probe_high),
        .probe_lost     (probe_lost)
    );

    // one offset-range engine, shared by the two selects, which never run together
    offset_range #(.LANES(LANES), .SETTLE(SETTLE)) range_search (
        .clk         (clk),
        .rst_n       (clk_rst_n),
        .start       (slew_range_start || hysteresis_range_start),
        .lane_select (active_lanes),
        .trimmed     (calibration_trim[5*LANES-1:0]),
        .word_error  (word_error),
        .seed        (range_seed),
        .trim        (range_trim),
        .low         (range_low),
        .high        (range_high),
        .held        (range_held),
        .busy        (range_busy),
        .done        (range_done)
    );

    slew_select #(.LANES(LANES)) slew_choice (
        .clk         (clk),
        .rst_n       (clk_rst_n),
        .start       (slew_start),
        .lane_select (active_lanes),
        .target      (slew_target),
        .run_target  (RUN_TARGET),
        .range_start (slew_range_start),
        .range_done  (range_done),
        .range_low   (range_low),
        .range_high  (range_high),
        .range_held  (range_held),
        .run_start   (slew_run_start),
        .run_done    (deskew_done),
        .run_low     (probe_low),
        .run_high    (probe_high),
        .run_lost    (probe_lost),
        .active      (slew_active),
        .slew        (slew_codes),
        .clock_slew  (clock_slew),
        .busy        (slew_busy),
        .done        (slew_done)
    );

    hysteresis_select #(.LANES(LANES)) hysteresis_choice (
        .clk         (clk),
        .rst_n       (clk_rst_n),
        .start       (hysteresis_start),
        .lane_select (active_lanes),
        .trimmed     (calibration_trim[5*LANES-1:0]),
        .range_start (hysteresis_range_start),
        .range_done  (range_done),
        .range_low   (range_low),
        .range_high  (range_high),
        .range_held  (range_held),
        .active      (hysteresis_active),
        .hyst        (hysteresis_codes),
        .busy        (hysteresis_busy),
        .done        (hysteresis_done),
        .fail        (hysteresis_fail)
    );

    alignment #(.LANES(LANES)) word_alignment (
        .clk         (clk),
        .rst_n       (clk_rst_n),
        .start       (alignment_start),
        .lane_select (active_lanes),
        .raw         (raw),
        .send_zeros  (send_zeros),
        .restart     (alignment_restart),
        .slip        (slip),
        .word_delay  (word_delay),
        .latency     (latency),
        .busy        (alignment_busy),
        .done        (alignment_done),
        .fail        (alignment_fail)
    );

    margin_scan #(.LANES(LANES), .SETTLE(SETTLE)) scan (
        .clk           (clk),
        .rst_n         (clk_rst_n),
        .start         (scan_start),
        .lane          (scan_lane),
        .trained_delay (deskew_delay[6*scan_lane +: 6]),
        .trained_trim  (calibration_trim[5*scan_lane +: 5]),
        .word_error    (word_error),
        .seed          (scan_seed),
        .active        (scan_active),
        .delay         (scan_delay),
        .trim          (scan_trim),
        .busy          (scan_busy),
        .done          (scan_done),
        .results       (scan_results)
    );

    assign seed = deskew_seed || range_seed || scan_seed;

    // PRBS GENERATORS
    // The reference generator restarts exactly the aligned latency after the TX one, with the same
    // polynomial, so that an aligned lane's words match it.
    logic        tx_restart;
    logic        restart_poly;
    logic        tx_poly;
    logic [15:0] tx_word;
    logic [31:0] restart_line;
    logic [31:0] poly_line;
    logic        reference_restart;
    logic        reference_restart_poly;
    logic        reference_poly;
    logic [15:0] reference_word;

    assign tx_restart   = alignment_restart || check_restart || calibration_start;
    assign restart_poly = check_restart ? prbs15 : (tx_restart ? 1'b0 : tx_poly);
    assign reference_restart      = latency != '0 && restart_line[latency - 5'd1];
    assign reference_restart_poly = reference_restart ? poly_line[latency - 5'd1] : reference_poly;

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            tx_poly        <= 1'b0;
            reference_poly <= 1'b0;
            restart_line   <= '0;
            poly_line      <= '0;
        end else begin
            tx_poly        <= restart_poly;
            reference_poly <= reference_restart_poly;
            restart_line   <= {restart_line[30:0], tx_restart};
            poly_line      <= {poly_line[30:0], restart_poly};
        end
    end

    prbs_generator tx_generator (
        .clk     (clk),
        .rst_n   (clk_rst_n),
        .restart (tx_restart),
        .poly    (restart_poly),
        .word    (tx_word)
    );

    prbs_generator reference_generator (
        .clk     (clk),
        .rst_n   (clk_rst_n),
        .restart (reference_restart),
        .poly    (reference_restart_poly),
        .word    (reference_word)
    );

    // TRANSMIT WORDS
    // In training the odd lanes send each word a word cycle after the even lanes, so that no victim's
    // neighbours switch in step with it and the crosstalk takes both signs, as in traffic. The checkers
    // seed from the data, so they follow either lane.
    logic [15:0] tx_words [LANES+1];
    logic [15:0] tx_word_late;
    logic [LANES-1:0] sending;
    logic [LANES-1:0] sending_last;

    assign sending = data_active ? lane_enable : '0;

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            sending_last <= '0;
            tx_word_late <= '0;
            tx_en        <= '0;
            tx_idle      <= '1;
            hyst_en      <= '1;
            for (int lane = 0; lane <= LANES; lane++)
                tx_words[lane] <= '0;
        end else begin
            sending_last <= sending;
            tx_word_late <= tx_word;
            tx_en        <= {1'b1, lane_enable};
            tx_idle      <= {!clock_active, ~sending};
            hyst_en      <= calibrating ? '0 : '1;
            for (int lane = 0; lane < LANES; lane++) begin
                if (!sending[lane] || send_zeros)
                    tx_words[lane] <= '0;
                else if (!sending_last[lane])
                    tx_words[lane] <= PREAMBLE;
                else if (staggered && lane % 2 == 1)
                    tx_words[lane] <= tx_word_late;
                else
                    tx_words[lane] <= tx_word;
            end
            tx_words[CLOCK_LANE] <= clock_active ? CLOCK_WORD : '0;
        end
    end

    for (genvar lane = 0; lane <= LANES; lane++) begin : transmit
        tx_gearbox gearbox (
            .tx_clk15 (tx_clk15),
            .tx_rst_n (tx_rst_n),
            .word     (tx_words[lane]),
            .byte_out (tx_data[8*lane +: 8])
        );
    end

    // RECEIVE LANES
    for (genvar lane = 0; lane < LANES; lane++) begin : receive
        rx_gearbox gearbox (
            .rx_clk15   (rx_clk15[lane]),
            .rx_data    (rx_data[8*lane +: 8]),
            .clk        (clk),
            .rst_n      (rst_n),
            .restart    (rx_restart),
            .slip       (slip[4*lane +: 4]),
            .word_delay (word_delay[2*lane +: 2]),
            .started    (started[lane]),
            .raw        (raw[16*lane +: 16]),
            .aligned    (aligned[16*lane +: 16])
        );

        // Training checks the FIFO output, which is shorter than the aligned path and needs no
        // alignment; the aligned words are checked against the reference.
        prbs_checker lane_checker (
            .clk            (clk),
            .rst_n          (clk_rst_n),
            .data           (use_reference ? aligned[16*lane +: 16] : raw[16*lane +: 16]),
            .reference_word (reference_word),
            .use_reference  (use_reference),
            .seed           (seed),
            .poly           (tx_poly),
            .count_enable   (count_enable && lane_enable[lane]),
            .clear          (clear_errors[lane]),
            .word_error     (word_error[lane]),
            .error_count    (error_count[32*lane +: 32])
        );
    end

    // CODES TO THE LANES
    logic [5:0] delay_target [LANES];

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            if (code_override[lane])
                delay_target[lane] = override_delay[6*lane +: 6];
            else if (scan_active && scan_lane == 4'(lane))
                delay_target[lane] = scan_delay;
            else
                delay_target[lane] = deskew_delay[6*lane +: 6];
        end
    end

    // Every delay code moves one step a cycle towards its target, whatever drives the target, so
    // no runt clock phase reaches an RX divider.
    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            trim  <= {(LANES+1){5'd16}};
            hyst  <= {(LANES+1){MIDDLE_HYST}};
            slew  <= {(LANES+1){2'd1}};
            delay <= '0;
            half  <= '0;
        end else begin
            for (int lane = 0; lane < LANES; lane++) begin
                if (code_override[lane]) begin
                    trim[5*lane +: 5] <= override_trim[5*lane +: 5];
                    hyst[2*lane +: 2] <= override_hyst[2*lane +: 2];
                    slew[2*lane +: 2] <= override_slew[2*lane +: 2];
                    half[lane]        <= override_half[lane];
                end else begin
                    if (scan_active && scan_lane == 4'(lane))
                        trim[5*lane +: 5] <= scan_trim;
                    else if ((hysteresis_active || slew_active) && active_lanes[lane])
                        trim[5*lane +: 5] <= range_trim[5*lane +: 5];
                    else
                        trim[5*lane +: 5] <= calibration_trim[5*lane +: 5];
                    hyst[2*lane +: 2] <= calibrating ? CALIBRATION_HYST :
                                         slew_active ? SLEW_HYST : hysteresis_codes[2*lane +: 2];
                    slew[2*lane +: 2] <= slew_codes[2*lane +: 2];
                    half[lane]        <= deskew_half[lane];
                end

                if (delay_target[lane] > delay[6*lane +: 6])
                    delay[6*lane +: 6] <= delay[6*lane +: 6] + 6'd1;
                else if (delay_target[lane] < delay[6*lane +: 6])
                    delay[6*lane +: 6] <= delay[6*lane +: 6] - 6'd1;
            end

            if (code_override[CLOCK_LANE]) begin
                trim[5*CLOCK_LANE +: 5] <= override_trim[5*CLOCK_LANE +: 5];
                hyst[2*CLOCK_LANE +: 2] <= override_hyst[2*CLOCK_LANE +: 2];
                slew[2*CLOCK_LANE +: 2] <= override_slew[2*CLOCK_LANE +: 2];
            end else begin
                trim[5*CLOCK_LANE +: 5] <= calibration_trim[5*CLOCK_LANE +: 5];
                hyst[2*CLOCK_LANE +: 2] <= calibrating ? CALIBRATION_HYST : WEAKEST_HYST;
                // The forwarded clock's slew code moves one step a cycle, so that no step shortens a clock
                // half period by more than one code's change of driver latency (24 ps at slow).
                if (clock_slew > slew[2*CLOCK_LANE +: 2])
                    slew[2*CLOCK_LANE +: 2] <= slew[2*CLOCK_LANE +: 2] + 2'd1;
                else if (clock_slew < slew[2*CLOCK_LANE +: 2])
                    slew[2*CLOCK_LANE +: 2] <= slew[2*CLOCK_LANE +: 2] - 2'd1;
            end
        end
    end

    assign ready = sequencer_ready;

endmodule
