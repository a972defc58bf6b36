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

    localparam int         POINT_CYCLES = SETTLE + WORDS;
    localparam int         TIMER_WIDTH  = $clog2(POINT_CYCLES);
    localparam logic [4:0] FIRST_STEP   = 5'd16;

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
    logic [4:0]             step;
    logic [4:0]             low_clean [LANES];
    logic [4:0]             high_clean [LANES];
    logic [4:0]             candidate [LANES];
    logic [LANES-1:0]       fits;

    assign point_end = phase != IDLE && timer == TIMER_WIDTH'(POINT_CYCLES - 1);
    assign seed      = phase != IDLE && timer == TIMER_WIDTH'(SETTLE - 2);

    // BISECTION STEP
    // Each side is searched by steps of 16, 8, 4, 2 and 1 codes out from the farthest code found
    // error-free so far, a step being kept when its code is error-free. A step that would leave the trim
    // range is not taken, and the lane holds its last error-free code for that point.
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            logic       borrow;
            logic       carry;
            logic [4:0] below;
            logic [4:0] above;

            clean[lane]     = !(errored[lane] || word_error[lane]);
            {borrow, below} = {1'b0, low_clean[lane]} - {1'b0, step};
            {carry, above}  = {1'b0, high_clean[lane]} + {1'b0, step};
            if (phase == BELOW) begin
                candidate[lane] = below;
                fits[lane]      = held[lane] && !borrow;
            end else begin
                candidate[lane] = above;
                fits[lane]      = held[lane] && !carry;
            end
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            timer   <= '0;
            errored <= '0;
            step    <= FIRST_STEP;
            held    <= '0;
            busy    <= 1'b0;
            done    <= 1'b0;
            for (int lane = 0; lane < LANES; lane++) begin
                low_clean[lane]  <= '0;
                high_clean[lane] <= '0;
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
                            low_clean[lane]  <= trimmed[5*lane +: 5];
                            high_clean[lane] <= trimmed[5*lane +: 5];
                        end
                    end
                end

                CENTRE: begin
                    if (point_end) begin
                        held <= lane_select & clean;
                        step <= FIRST_STEP;
                        if ((lane_select & clean) != '0) begin
                            phase <= BELOW;
                        end else begin
                            phase <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end
                    end
                end

                BELOW, ABOVE: begin
                    if (point_end) begin
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (fits[lane] && clean[lane] && phase == BELOW)
                                low_clean[lane] <= candidate[lane];
                            if (fits[lane] && clean[lane] && phase == ABOVE)
                                high_clean[lane] <= candidate[lane];
                        end
                        step <= step == 5'd1 ? FIRST_STEP : step >> 1;
                        if (step == 5'd1 && phase == BELOW) begin
                            phase <= ABOVE;
                        end else if (step == 5'd1) begin
                            phase <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            case (phase)
                BELOW:   trim[5*lane +: 5] = fits[lane] ? candidate[lane] : low_clean[lane];
                ABOVE:   trim[5*lane +: 5] = fits[lane] ? candidate[lane] : high_clean[lane];
                default: trim[5*lane +: 5] = trimmed[5*lane +: 5];
            endcase
            low[5*lane +: 5]  = low_clean[lane];
            high[5*lane +: 5] = high_clean[lane];
        end
    end

endmodule
