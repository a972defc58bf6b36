// Margin scan of one lane: delay code against offset code, keeping the run around the trained delay.
module margin_scan #(
    parameter int LANES  = 16,
    parameter int SETTLE = 10,  // path latency plus 2 word cycles
    parameter int WORDS  = 20
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic [3:0]   lane,
    input  logic [5:0]   trained_delay,
    input  logic [4:0]   trained_trim,
    input  logic [LANES-1:0] word_error,
    output logic         seed,
    output logic         active,       // delay and trim below replace the lane's codes
    output logic [5:0]   delay,
    output logic [4:0]   trim,
    output logic         busy,
    output logic         done,
    output logic [415:0] results       // for each trim code: valid, high delay, low delay
);

    localparam int POINT_CYCLES = SETTLE + WORDS;
    localparam int TIMER_WIDTH  = $clog2(POINT_CYCLES);

    typedef enum logic [1:0] {
        IDLE,
        WALK_IN,
        SWEEP,
        WALK_OUT
    } phase_t;

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   errored;
    logic                   clean;
    logic                   point_end;
    logic                   row_end;
    logic                   upward;
    logic [5:0]             home_delay;
    logic [4:0]             home_trim;
    logic                   in_run;
    logic [5:0]             run_low;
    logic [5:0]             run_high;
    logic                   closing;
    logic [5:0]             close_low;
    logic [5:0]             close_high;
    logic [3:0]             scanned;

    assign point_end = phase == SWEEP && timer == TIMER_WIDTH'(POINT_CYCLES - 1);
    assign seed      = phase == SWEEP && timer == TIMER_WIDTH'(SETTLE - 2);
    assign active    = phase != IDLE;
    assign upward    = !trim[0];
    assign row_end   = upward ? delay == 6'd63 : delay == 6'd0;
    assign clean     = !(errored || word_error[scanned]);

    // RUN AROUND THE TRAINED DELAY
    // The run being closed is kept for this row if it holds the trained code.
    always_comb begin
        closing    = 1'b0;
        close_low  = run_low;
        close_high = run_high;
        if (clean) begin
            close_low  = in_run ? (upward ? run_low : delay) : delay;
            close_high = in_run ? (upward ? delay : run_high) : delay;
            closing    = row_end;
        end else begin
            closing = in_run;
        end
        closing = closing && close_low <= home_delay && home_delay <= close_high;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            timer      <= '0;
            errored    <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            delay      <= '0;
            trim       <= '0;
            home_delay <= '0;
            home_trim  <= '0;
            in_run     <= 1'b0;
            run_low    <= '0;
            run_high   <= '0;
            scanned    <= '0;
            results    <= '0;
        end else begin
            done <= 1'b0;

            if (phase == SWEEP) begin
                timer <= point_end ? '0 : timer + 1'b1;
                errored <= (point_end || timer < TIMER_WIDTH'(SETTLE)) ? 1'b0 : errored || word_error[scanned];
            end else begin
                timer   <= '0;
                errored <= 1'b0;
            end

            case (phase)
                IDLE: begin
                    if (start) begin
                        phase      <= WALK_IN;
                        busy       <= 1'b1;
                        scanned    <= lane;
                        delay      <= trained_delay;
                        trim       <= trained_trim;
                        home_delay <= trained_delay;
                        home_trim  <= trained_trim;
                        results    <= '0;
                        in_run     <= 1'b0;
                    end
                end

                // every code moves one step a cycle, never more
                WALK_IN: begin
                    if (delay != '0)
                        delay <= delay - 6'd1;
                    if (trim != '0)
                        trim <= trim - 5'd1;
                    if (delay == '0 && trim == '0)
                        phase <= SWEEP;
                end

                SWEEP: begin
                    if (point_end) begin
                        if (closing) begin
                            results[13*trim +: 13] <= {1'b1, close_high, close_low};
                        end

                        if (clean && !row_end) begin
                            if (!in_run) begin
                                run_low  <= delay;
                                run_high <= delay;
                            end else if (upward) begin
                                run_high <= delay;
                            end else begin
                                run_low  <= delay;
                            end
                        end
                        in_run <= clean && !row_end;

                        // delay runs up on even trim codes and down on odd ones
                        if (!row_end)
                            delay <= upward ? delay + 6'd1 : delay - 6'd1;
                        else if (trim != 5'd31)
                            trim <= trim + 5'd1;
                        else
                            phase <= WALK_OUT;
                    end
                end

                WALK_OUT: begin
                    if (delay != home_delay)
                        delay <= delay < home_delay ? delay + 6'd1 : delay - 6'd1;
                    if (trim != home_trim)
                        trim <= trim < home_trim ? trim + 5'd1 : trim - 5'd1;
                    if (delay == home_delay && trim == home_trim) begin
                        phase <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
