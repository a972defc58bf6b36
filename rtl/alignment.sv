// Word alignment of every data lane on a PRBS7 start from the known seed after a run of zeros.
module alignment #(
    parameter int LANES      = 16,
    parameter int ZERO_WORDS = 8,   // zeros sent before the restart
    parameter int TIMEOUT    = 24,  // word cycles after the restart that a lane may take
    parameter int FIRST_ONE  = 6    // first 1 of PRBS7 from the all-ones seed
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [LANES-1:0]    lane_select,
    input  logic [16*LANES-1:0] raw,          // each lane's FIFO output before the slip
    output logic                send_zeros,
    output logic                restart,      // the TX generator loads its seed
    output logic [4*LANES-1:0]  slip,
    output logic [2*LANES-1:0]  word_delay,
    output logic [4:0]          latency,      // word cycles from a TX restart to the same word at the checkers
    output logic                busy,
    output logic                done,
    output logic [LANES-1:0]    fail
);

    typedef enum logic [2:0] {
        IDLE,
        ZEROS,
        RESTART,
        WAIT,
        SETTLE,
        APPLY
    } phase_t;

    phase_t           phase;
    logic [5:0]       count;
    logic [LANES-1:0] selected;
    logic [LANES-1:0] armed;
    logic [LANES-1:0] found;
    logic [5:0]       words [LANES];      // whole words of the lane's offset
    logic [3:0]       bits [LANES];       // remaining bits, the slip
    logic [3:0]       first_one [LANES];
    logic [9:0]       offset [LANES];
    logic [5:0]       longest;
    logic [5:0]       lag [LANES];

    // FIRST 1 IN EACH LANE
    // The bit at position p of the first non-zero word is the 1 at FIRST_ONE of the sent word, so
    // the sent word starts FIRST_ONE bits earlier. Two words are added for the raw and slip
    // registers between the FIFO and the checker.
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            first_one[lane] = '0;
            for (int i = 15; i >= 0; i--)
                if (raw[16*lane + i])
                    first_one[lane] = 4'(i);
            offset[lane] = {count + 6'd2, 4'b0000} + {6'd0, first_one[lane]} - 10'(FIRST_ONE);
        end
    end

    always_comb begin
        longest = '0;
        for (int lane = 0; lane < LANES; lane++)
            if (selected[lane] && found[lane] && words[lane] > longest)
                longest = words[lane];
        for (int lane = 0; lane < LANES; lane++)
            lag[lane] = longest - words[lane];
    end

    assign send_zeros = phase == ZEROS || phase == RESTART;
    assign restart    = phase == RESTART;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            count      <= '0;
            selected   <= '0;
            armed      <= '0;
            found      <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            fail       <= '0;
            latency    <= '0;
            slip       <= '0;
            word_delay <= '0;
            for (int lane = 0; lane < LANES; lane++) begin
                words[lane] <= '0;
                bits[lane]  <= '0;
            end
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase    <= ZEROS;
                        busy     <= 1'b1;
                        count    <= '0;
                        selected <= lane_select;
                        armed    <= '0;
                        found    <= '0;
                    end
                end

                ZEROS: begin
                    count <= count + 6'd1;
                    if (count == 6'(ZERO_WORDS - 1))
                        phase <= RESTART;
                end

                RESTART: begin
                    phase <= WAIT;
                    count <= '0;
                end

                // A lane arms on a whole word of zeros, which no PRBS holds, and takes its first
                // non-zero word after that as the start of the sequence.
                WAIT: begin
                    count <= count + 6'd1;
                    if (count == 6'(TIMEOUT - 1))
                        phase <= SETTLE;
                end

                SETTLE: phase <= APPLY;

                APPLY: begin
                    phase   <= IDLE;
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    latency <= longest[4:0];
                    for (int lane = 0; lane < LANES; lane++) begin
                        if (selected[lane]) begin
                            fail[lane] <= !found[lane] || lag[lane] > 6'd3;
                            if (found[lane] && lag[lane] <= 6'd3) begin
                                slip[4*lane +: 4]       <= bits[lane];
                                word_delay[2*lane +: 2] <= lag[lane][1:0];
                            end
                        end
                    end
                end

                default: phase <= IDLE;
            endcase

            if (phase == ZEROS || phase == RESTART || phase == WAIT) begin
                for (int lane = 0; lane < LANES; lane++) begin
                    if (raw[16*lane +: 16] == '0)
                        armed[lane] <= 1'b1;
                    else if (phase == WAIT && armed[lane] && !found[lane]) begin
                        found[lane] <= 1'b1;
                        words[lane] <= offset[lane][9:4];
                        bits[lane]  <= offset[lane][3:0];
                    end
                end
            end
        end
    end

endmodule
