// TX slew code of the slice, chosen on each lane's error-free offset range and delay run at every code.
module slew_select #(
    parameter int LANES = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [LANES-1:0]   lane_select,
    input  logic [4:0]         target,       // error-free offset range wanted, in trim codes
    input  logic [5:0]         run_target,   // error-free delay run wanted, in delay codes

    // offset range through the trimmed point at the trained delay
    output logic               range_start,
    input  logic               range_done,
    input  logic [5*LANES-1:0] range_low,
    input  logic [5*LANES-1:0] range_high,
    input  logic [LANES-1:0]   range_held,

    // delay run around the trained code at the trimmed point
    output logic               run_start,
    input  logic               run_done,
    input  logic [6*LANES-1:0] run_low,
    input  logic [6*LANES-1:0] run_high,
    input  logic [LANES-1:0]   run_lost,

    output logic               active,       // slew and the slew hysteresis code are in force
    output logic [2*LANES-1:0] slew,
    output logic [1:0]         clock_slew,
    output logic               busy,
    output logic               done
);

    localparam logic [1:0] RESET_CODE = 2'd2;  // in force for the first deskew: at slow code 1 leaves too small an eye to centre on

    localparam int         LANE_WIDTH = $clog2(LANES);

    typedef enum logic [2:0] {
        IDLE,
        RANGE,
        RUN,
        SCORE,
        DECIDE
    } phase_t;

    phase_t                phase;
    logic [LANES-1:0]      selected;
    logic [1:0]            code;
    logic [1:0]            chosen;
    logic [LANE_WIDTH-1:0] scored;          // lane taken this cycle
    logic signed [7:0]     best_score;
    logic [6:0]            best_run;
    logic signed [7:0]     score;           // of the worst lane so far
    logic [6:0]            delay_run;       // shortest of the lanes so far
    logic                  meets;           // every lane's offset range so far meets its target
    logic [5:0]            offset_range;
    logic [6:0]            lane_run;
    logic signed [7:0]     offset_excess;
    logic signed [7:0]     run_excess;
    logic                  better;

    // BOTH MARGINS OF THE SWEPT CODE
    // A lane's score is the smaller of its two excesses over their targets, an offset code and a delay code
    // counting alike (at slow a trim code is 5.5 mV, about a quarter of the 20 mV row, and a delay code
    // 3.4 ps, about a fifth of the 0.2 UI row). The slice takes one code, that of the highest worst-lane
    // score, because the clock lane has one code and a lane on another code than the clock's has its eye moved
    // by up to half a UI from where it was measured. Codes are swept from the slowest edge up, so a later code
    // whose offset ranges all meet their target also takes an equal score or an equal shortest delay run: at
    // slow the runs of codes 2 and 3 differ by about one delay code, and the faster code's is the wider when
    // the grid of codes makes them equal. The lanes are taken one a cycle, which keeps the worst-lane search
    // off the word clock's critical path.
    always_comb begin
        offset_range  = range_held[scored] ?
                        {1'b0, range_high[5*scored +: 5]} - {1'b0, range_low[5*scored +: 5]} + 6'd1 : 6'd0;
        lane_run      = range_held[scored] && !run_lost[scored] ?
                        {1'b0, run_high[6*scored +: 6]} - {1'b0, run_low[6*scored +: 6]} + 7'd1 : 7'd0;
        offset_excess = $signed({2'b00, offset_range}) - $signed({3'b000, target});
        run_excess    = $signed({1'b0, lane_run}) - $signed({2'b00, run_target});
        better        = code == 2'd0 || score > best_score ||
                        (meets && (score == best_score || delay_run == best_run));
    end

    // SWEEP OF THE FOUR CODES
    // Every lane and the clock lane take the swept code together, so the delay run is measured with the
    // clock path on the code that the slice will use, and moves by a few codes at most from the run that
    // deskew found.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            busy        <= 1'b0;
            done        <= 1'b0;
            selected    <= '0;
            code        <= '0;
            chosen      <= RESET_CODE;
            scored      <= '0;
            best_score  <= '0;
            best_run    <= '0;
            score       <= '0;
            delay_run   <= '0;
            meets       <= 1'b0;
            range_start <= 1'b0;
            run_start   <= 1'b0;
        end else begin
            done        <= 1'b0;
            range_start <= 1'b0;
            run_start   <= 1'b0;

            case (phase)
                IDLE: begin
                    if (start) begin
                        phase       <= RANGE;
                        busy        <= 1'b1;
                        selected    <= lane_select;
                        code        <= '0;
                        range_start <= 1'b1;
                    end
                end

                RANGE: begin
                    if (range_done) begin
                        phase     <= RUN;
                        run_start <= 1'b1;
                    end
                end

                RUN: begin
                    if (run_done) begin
                        phase     <= SCORE;
                        scored    <= '0;
                        score     <= 8'sd127;
                        delay_run <= 7'd127;
                        meets     <= 1'b1;
                    end
                end

                SCORE: begin
                    if (selected[scored]) begin
                        if (offset_excess < score && offset_excess <= run_excess)
                            score <= offset_excess;
                        else if (run_excess < score)
                            score <= run_excess;
                        if (lane_run < delay_run)
                            delay_run <= lane_run;
                        if (offset_range < {1'b0, target})
                            meets <= 1'b0;
                    end
                    scored <= scored + 1'b1;
                    if (scored == LANE_WIDTH'(LANES - 1))
                        phase <= DECIDE;
                end

                DECIDE: begin
                    if (better) begin
                        chosen     <= code;
                        best_score <= score;
                        best_run   <= delay_run;
                    end
                    if (code != 2'd3) begin
                        phase       <= RANGE;
                        code        <= code + 2'd1;
                        range_start <= 1'b1;
                    end else begin
                        phase <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign active     = busy;
    assign clock_slew = busy ? code : chosen;

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            slew[2*lane +: 2] = busy ? code : chosen;
    end

endmodule
