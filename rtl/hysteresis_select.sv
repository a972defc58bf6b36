// Hysteresis code per lane whose error-free offset range at the trained delay is best centred on the trimmed point.
module hysteresis_select #(
    parameter int LANES = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [LANES-1:0]   lane_select,
    input  logic [5*LANES-1:0] trimmed,      // offset calibration's trim codes, held through the search

    // offset range through the trimmed point at the trained delay
    output logic               range_start,
    input  logic               range_done,
    input  logic [5*LANES-1:0] range_low,
    input  logic [5*LANES-1:0] range_high,
    input  logic [LANES-1:0]   range_held,

    output logic               active,       // hyst below replaces the trained codes
    output logic [2*LANES-1:0] hyst,
    output logic               busy,
    output logic               done,
    output logic [LANES-1:0]   fail          // no hysteresis code held the trimmed point in an error-free range
);

    localparam logic [1:0] MIDDLE_CODE  = 2'd2;
    localparam logic [1:0] WEAKEST_CODE = 2'd0;  // in force until the first selection, for deskew

    logic [LANES-1:0] selected;
    logic [1:0]       code;
    logic [1:0]       chosen [LANES];
    logic [LANES-1:0] found;             // some earlier code held the trimmed point
    logic [4:0]       best [LANES];      // centring of the chosen code
    logic [4:0]       centring [LANES];  // smaller distance from the trimmed point to the range's ends
    logic [LANES-1:0] keep;

    // WHAT IS WEIGHED
    // Both sides of the voltage margin: the smaller distance from the trimmed point to the ends of its
    // error-free offset range. The range is measured at the trained delay code, where a pulse whose overdrive
    // is too small to switch the pre-amplifier before the sampling edge is an error, so the pulse side is cut
    // by timing as well as by amplitude. The delay run is not probed here: on the model it changes by a code
    // or less between hysteresis codes at every corner, while its centre moves by up to three codes, which
    // the re-centring afterwards recovers.
    //
    // Ties go to the higher code. The pulse side is often cut by edge timing at the first deskew's delay,
    // which the re-centring recovers, so the larger hold side is kept.
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            logic [4:0] point;
            logic [4:0] below;
            logic [4:0] above;

            point          = trimmed[5*lane +: 5];
            below          = point - range_low[5*lane +: 5];
            above          = range_high[5*lane +: 5] - point;
            centring[lane] = below < above ? below : above;
            keep[lane]     = selected[lane] && range_held[lane] && (!found[lane] || centring[lane] >= best[lane]);
        end
    end

    // SWEEP OF THE FOUR CODES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= '0;
            selected    <= '0;
            code        <= '0;
            found       <= '0;
            range_start <= 1'b0;
            for (int lane = 0; lane < LANES; lane++) begin
                chosen[lane] <= WEAKEST_CODE;
                best[lane]   <= '0;
            end
        end else begin
            done        <= 1'b0;
            range_start <= 1'b0;
            if (start && !busy) begin
                busy        <= 1'b1;
                selected    <= lane_select;
                code        <= '0;
                found       <= '0;
                range_start <= 1'b1;
            end else if (busy && range_done) begin
                for (int lane = 0; lane < LANES; lane++) begin
                    if (keep[lane]) begin
                        found[lane]  <= 1'b1;
                        best[lane]   <= centring[lane];
                        chosen[lane] <= code;
                    end
                end
                if (code != 2'd3) begin
                    code        <= code + 2'd1;
                    range_start <= 1'b1;
                end else begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    for (int lane = 0; lane < LANES; lane++) begin
                        if (selected[lane] && !found[lane] && !keep[lane]) begin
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

    assign active = busy;

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            hyst[2*lane +: 2] = busy ? code : chosen[lane];
    end

endmodule
