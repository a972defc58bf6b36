// Hysteresis code per lane from the widest error-free offset range at the trained delay.
module hysteresis_select #(
    parameter int LANES  = 16,
    parameter int SETTLE = 10,  // path latency plus 2 word cycles
    parameter int WORDS  = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [LANES-1:0]   lane_select,
    input  logic [LANES-1:0]   word_error,
    output logic               seed,
    output logic               active,       // trim and hyst below replace the trained codes
    output logic [4:0]         sweep_trim,
    output logic [2*LANES-1:0] hyst,
    output logic               busy,
    output logic               done,
    output logic [LANES-1:0]   fail          // no hysteresis code gave an error-free point
);

    localparam int         POINT_CYCLES = SETTLE + WORDS;
    localparam int         TIMER_WIDTH  = $clog2(POINT_CYCLES);
    localparam logic [1:0] MIDDLE_CODE  = 2'd2;
    localparam logic [1:0] WEAKEST_CODE = 2'd0;  // in force until the first selection, for deskew

    logic [TIMER_WIDTH-1:0] timer;
    logic [LANES-1:0]       errored;
    logic [LANES-1:0]       clean;
    logic [LANES-1:0]       selected;
    logic [1:0]             code;
    logic [3:0]             point;        // trim code over 2
    logic [1:0]             chosen [LANES];
    logic [4:0]             run [LANES];
    logic [4:0]             widest [LANES];   // widest run of this hysteresis code
    logic [4:0]             best [LANES];     // widest run of the chosen code
    logic [4:0]             widest_next [LANES];
    logic                   point_end;
    logic                   row_end;
    logic                   upward;

    assign point_end  = active && timer == TIMER_WIDTH'(POINT_CYCLES - 1);
    assign seed       = active && timer == TIMER_WIDTH'(SETTLE - 2);
    assign upward     = !code[0];
    assign row_end    = upward ? point == 4'd15 : point == 4'd0;
    assign sweep_trim = {point, 1'b0};

    // RUNS OF ERROR-FREE TRIM POINTS
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            clean[lane] = !(errored[lane] || word_error[lane]);
            if (clean[lane] && run[lane] + 5'd1 > widest[lane])
                widest_next[lane] = run[lane] + 5'd1;
            else
                widest_next[lane] = widest[lane];
        end
    end

    // SWEEP
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active   <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b0;
            fail     <= '0;
            selected <= '0;
            timer    <= '0;
            errored  <= '0;
            code     <= '0;
            point    <= '0;
            for (int lane = 0; lane < LANES; lane++) begin
                chosen[lane] <= WEAKEST_CODE;
                run[lane]    <= '0;
                widest[lane] <= '0;
                best[lane]   <= '0;
            end
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                active   <= 1'b1;
                busy     <= 1'b1;
                selected <= lane_select;
                timer    <= '0;
                errored  <= '0;
                code     <= '0;
                point    <= '0;
                for (int lane = 0; lane < LANES; lane++) begin
                    run[lane]    <= '0;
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
                        widest[lane] <= row_end ? 5'd0 : widest_next[lane];
                        if (row_end && selected[lane] && widest_next[lane] > best[lane]) begin
                            best[lane]   <= widest_next[lane];
                            chosen[lane] <= code;
                        end
                    end

                    // trim moves in steps of 2, up on even codes and down on odd ones, so a row
                    // starts where the last one ended
                    if (!row_end) begin
                        point <= upward ? point + 4'd1 : point - 4'd1;
                    end else if (code != 2'd3) begin
                        code <= code + 2'd1;
                    end else begin
                        active <= 1'b0;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        for (int lane = 0; lane < LANES; lane++) begin
                            if (selected[lane] && best[lane] == '0 && widest_next[lane] == '0) begin
                                fail[lane]   <= 1'b1;
                                chosen[lane] <= MIDDLE_CODE;
                            end else begin
                                fail[lane] <= 1'b0;
                            end
                        end
                    end
                end
            end
        end
    end

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            hyst[2*lane +: 2] = active ? code : chosen[lane];
    end

endmodule
