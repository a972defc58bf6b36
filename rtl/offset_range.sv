// Error-free offset range through each lane's trimmed point, its two edges found by bisection.
module offset_range #(
    parameter int LANES  = 16,
    parameter int SETTLE = 10,  // path latency plus 2 word cycles
    parameter int WORDS  = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [LANES-1:0]   lane_select,
    input  logic [5*LANES-1:0] trimmed,      // offset calibration's trim codes, held through the search
    input  logic [LANES-1:0]   word_error,
    output logic               seed,
    output logic [5*LANES-1:0] trim,         // each lane's trim code under test, the trimmed one when idle
    output logic [5*LANES-1:0] low,          // lowest code of the range
    output logic [5*LANES-1:0] high,         // highest code of the range
    output logic [LANES-1:0]   held,         // the trimmed point itself was error-free
    output logic               busy,
    output logic               done
);

    localparam int POINT_CYCLES = SETTLE + WORDS;
    localparam int TIMER_WIDTH  = $clog2(POINT_CYCLES);

    typedef enum logic [1:0] {
        IDLE,
        CENTRE,
        BELOW,
        ABOVE
    } phase_t;

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [LANES-1:0]       errored;
    logic [LANES-1:0]       clean;
    logic                   point_end;

    // Below the trimmed point, codes from low_clean up are error-free and codes under low_floor are not;
    // above it, codes up to high_clean are error-free and codes over high_ceiling are not.
    logic [4:0]             low_floor [LANES];
    logic [4:0]             low_clean [LANES];
    logic [4:0]             high_clean [LANES];
    logic [4:0]             high_ceiling [LANES];
    logic [4:0]             centre [LANES];
    logic [4:0]             low_middle [LANES];
    logic [4:0]             high_middle [LANES];
    logic [4:0]             low_floor_next [LANES];
    logic [4:0]             low_clean_next [LANES];
    logic [4:0]             high_clean_next [LANES];
    logic [4:0]             high_ceiling_next [LANES];
    logic [LANES-1:0]       below_open;
    logic [LANES-1:0]       above_open;
    logic [LANES-1:0]       below_open_next;
    logic [LANES-1:0]       above_open_next;
    logic [LANES-1:0]       below_from_centre;
    logic [LANES-1:0]       above_from_centre;

    assign point_end = phase != IDLE && timer == TIMER_WIDTH'(POINT_CYCLES - 1);
    assign seed      = phase != IDLE && timer == TIMER_WIDTH'(SETTLE - 2);

    // BISECTION STEP
    // The lower middle is taken below the trimmed point and the upper middle above it, so that every
    // point narrows the open interval by at least one code.
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            logic [5:0] below_sum;
            logic [5:0] above_sum;

            clean[lane]       = !(errored[lane] || word_error[lane]);
            centre[lane]      = trimmed[5*lane +: 5];
            below_open[lane]  = low_floor[lane] != low_clean[lane];
            above_open[lane]  = high_ceiling[lane] != high_clean[lane];
            below_sum         = {1'b0, low_floor[lane]} + {1'b0, low_clean[lane]} - 6'd1;
            above_sum         = {1'b0, high_clean[lane]} + {1'b0, high_ceiling[lane]} + 6'd1;
            low_middle[lane]  = 5'(below_sum >> 1);
            high_middle[lane] = 5'(above_sum >> 1);

            low_floor_next[lane]    = low_floor[lane];
            low_clean_next[lane]    = low_clean[lane];
            high_clean_next[lane]   = high_clean[lane];
            high_ceiling_next[lane] = high_ceiling[lane];
            if (phase == BELOW && below_open[lane]) begin
                if (clean[lane])
                    low_clean_next[lane] = low_middle[lane];
                else
                    low_floor_next[lane] = low_middle[lane] + 5'd1;
            end
            if (phase == ABOVE && above_open[lane]) begin
                if (clean[lane])
                    high_clean_next[lane] = high_middle[lane];
                else
                    high_ceiling_next[lane] = high_middle[lane] - 5'd1;
            end
            below_open_next[lane] = low_floor_next[lane] != low_clean_next[lane];
            above_open_next[lane] = high_ceiling_next[lane] != high_clean_next[lane];

            // a lane whose trimmed point failed, or that is not selected, searches nothing
            below_from_centre[lane] = lane_select[lane] && clean[lane] && centre[lane] != 5'd0;
            above_from_centre[lane] = lane_select[lane] && clean[lane] && centre[lane] != 5'd31;
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            timer   <= '0;
            errored <= '0;
            held    <= '0;
            busy    <= 1'b0;
            done    <= 1'b0;
            for (int lane = 0; lane < LANES; lane++) begin
                low_floor[lane]    <= '0;
                low_clean[lane]    <= '0;
                high_clean[lane]   <= '0;
                high_ceiling[lane] <= '0;
            end
        end else begin
            done <= 1'b0;
            if (phase == IDLE) begin
                timer   <= '0;
                errored <= '0;
            end else begin
                timer <= point_end ? '0 : timer + 1'b1;
                if (point_end || timer < TIMER_WIDTH'(SETTLE))
                    errored <= '0;
                else
                    errored <= errored | word_error;
            end

            case (phase)
                IDLE: begin
                    if (start) begin
                        phase <= CENTRE;
                        busy  <= 1'b1;
                        held  <= '0;
                        for (int lane = 0; lane < LANES; lane++) begin
                            low_floor[lane]    <= centre[lane];
                            low_clean[lane]    <= centre[lane];
                            high_clean[lane]   <= centre[lane];
                            high_ceiling[lane] <= centre[lane];
                        end
                    end
                end

                CENTRE: begin
                    if (point_end) begin
                        held <= lane_select & clean;
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (below_from_centre[lane])
                                low_floor[lane] <= '0;
                            if (above_from_centre[lane])
                                high_ceiling[lane] <= 5'd31;
                        end
                        if (below_from_centre != '0)
                            phase <= BELOW;
                        else if (above_from_centre != '0)
                            phase <= ABOVE;
                        else
                            finish();
                    end
                end

                BELOW, ABOVE: begin
                    if (point_end) begin
                        for (int lane = 0; lane < LANES; lane++) begin
                            low_floor[lane]    <= low_floor_next[lane];
                            low_clean[lane]    <= low_clean_next[lane];
                            high_clean[lane]   <= high_clean_next[lane];
                            high_ceiling[lane] <= high_ceiling_next[lane];
                        end
                        if (phase == BELOW && below_open_next != '0)
                            phase <= BELOW;
                        else if (above_open_next != '0)
                            phase <= ABOVE;
                        else
                            finish();
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    task automatic finish();
        phase <= IDLE;
        busy  <= 1'b0;
        done  <= 1'b1;
    endtask

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            case (phase)
                BELOW:   trim[5*lane +: 5] = below_open[lane] ? low_middle[lane] : centre[lane];
                ABOVE:   trim[5*lane +: 5] = above_open[lane] ? high_middle[lane] : centre[lane];
                default: trim[5*lane +: 5] = centre[lane];
            endcase
            low[5*lane +: 5]  = low_clean[lane];
            high[5*lane +: 5] = high_clean[lane];
        end
    end

endmodule
