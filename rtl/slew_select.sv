// TX slew code per lane: the lowest code whose error-free offset run through the trimmed point meets the target.
module slew_select #(
    parameter int LANES  = 16,
    parameter int SETTLE = 10,  // path latency plus 2 word cycles
    parameter int WORDS  = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [LANES-1:0]   lane_select,
    input  logic [4:0]         target,       // error-free offset range wanted, in trim codes
    input  logic [5*LANES-1:0] trimmed,      // each lane's calibrated trim code
    input  logic [LANES-1:0]   word_error,
    output logic               seed,
    output logic               active,       // trim, slew and the middle hysteresis code are swept
    output logic [4:0]         sweep_trim,
    output logic [2*LANES-1:0] slew,
    output logic [1:0]         clock_slew,   // the highest code chosen on any lane
    output logic               busy,
    output logic               done
);

    localparam int         POINT_CYCLES = SETTLE + WORDS;
    localparam int         TIMER_WIDTH  = $clog2(POINT_CYCLES);
    localparam logic [1:0] RESET_CODE   = 2'd2;  // in force for the first deskew: at slow code 1 leaves too small an eye to centre on

    logic [TIMER_WIDTH-1:0] timer;
    logic [LANES-1:0]       errored;
    logic [LANES-1:0]       clean;
    logic [LANES-1:0]       selected;
    logic [LANES-1:0]       met;          // a code already met the target
    logic [1:0]             code;
    logic [3:0]             point;
    logic [1:0]             chosen [LANES];
    logic [4:0]             run [LANES];
    logic [3:0]             origin [LANES];   // first point of the current run in sweep order
    logic [4:0]             widest [LANES];
    logic [4:0]             best [LANES];
    logic [4:0]             widest_next [LANES];
    logic                   point_end;
    logic                   row_end;
    logic                   upward;
    logic [1:0]             highest;

    assign point_end  = active && timer == TIMER_WIDTH'(POINT_CYCLES - 1);
    assign seed       = active && timer == TIMER_WIDTH'(SETTLE - 2);
    assign upward     = !code[0];
    assign row_end    = upward ? point == 4'd15 : point == 4'd0;
    assign sweep_trim = {point, 1'b0};

    // WIDTH OF THE RUN THROUGH THE TRIMMED POINT
    // Only a run that holds the trimmed point counts, as in hysteresis select: a wide run beside it says nothing
    // of the lane once trimmed. A trimmed code of 31 lies past the last swept point and is taken as 30.
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            logic [4:0] centre;
            logic [4:0] first;
            logic [4:0] low;
            logic [4:0] high;

            clean[lane] = !(errored[lane] || word_error[lane]);
            centre      = trimmed[5*lane +: 5] > 5'd30 ? 5'd30 : trimmed[5*lane +: 5];
            first       = {run[lane] != 5'd0 ? origin[lane] : point, 1'b0};
            low         = upward ? first : sweep_trim;
            high        = upward ? sweep_trim : first;
            if (clean[lane] && low <= centre && centre <= high && run[lane] + 5'd1 > widest[lane])
                widest_next[lane] = run[lane] + 5'd1;
            else
                widest_next[lane] = widest[lane];
        end
    end

    always_comb begin
        highest = selected == '0 ? RESET_CODE : 2'd0;
        for (int lane = 0; lane < LANES; lane++)
            if (selected[lane] && chosen[lane] > highest)
                highest = chosen[lane];
    end

    // SWEEP
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            selected   <= '0;
            met        <= '0;
            timer      <= '0;
            errored    <= '0;
            code       <= '0;
            point      <= '0;
            clock_slew <= RESET_CODE;
            for (int lane = 0; lane < LANES; lane++) begin
                chosen[lane] <= RESET_CODE;
                run[lane]    <= '0;
                origin[lane] <= '0;
                widest[lane] <= '0;
                best[lane]   <= '0;
            end
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                active   <= 1'b1;
                busy     <= 1'b1;
                selected <= lane_select;
                met      <= '0;
                timer    <= '0;
                errored  <= '0;
                code     <= '0;
                point    <= '0;
                for (int lane = 0; lane < LANES; lane++) begin
                    run[lane]    <= '0;
                    origin[lane] <= '0;
                    widest[lane] <= '0;
                    best[lane]   <= '0;
                end
            end else if (active) begin
                timer <= point_end ? '0 : timer + 1'b1;
                if (point_end || timer < TIMER_WIDTH'(SETTLE))
                    errored <= '0;
                else
                    errored <= errored | word_error;

                if (point_end) begin
                    for (int lane = 0; lane < LANES; lane++) begin
                        run[lane]    <= (clean[lane] && !row_end) ? run[lane] + 5'd1 : 5'd0;
                        if (run[lane] == 5'd0)
                            origin[lane] <= point;
                        widest[lane] <= row_end ? 5'd0 : widest_next[lane];

                        // each point stands for two trim codes
                        if (row_end && selected[lane] && !met[lane]) begin
                            if ({widest_next[lane], 1'b0} >= {1'b0, target}) begin
                                met[lane]    <= 1'b1;
                                chosen[lane] <= code;
                            end else if (widest_next[lane] > best[lane] || code == 2'd0) begin
                                best[lane]   <= widest_next[lane];
                                chosen[lane] <= code;
                            end
                        end
                    end

                    if (!row_end) begin
                        point <= upward ? point + 4'd1 : point - 4'd1;
                    end else if (code != 2'd3) begin
                        code <= code + 2'd1;
                    end else begin
                        active <= 1'b0;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                    end
                end
            end else if (done) begin
                clock_slew <= highest;
            end
        end
    end

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            slew[2*lane +: 2] = active ? code : chosen[lane];
    end

endmodule
