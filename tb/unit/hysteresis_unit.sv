// Hysteresis select with the offset-range engine it shares in the slice, for its unit test.
module hysteresis_unit #(
    parameter int LANES = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [LANES-1:0]   lane_select,
    input  logic [5*LANES-1:0] trimmed,
    input  logic [LANES-1:0]   word_error,
    output logic [5*LANES-1:0] trim,
    output logic               seed,
    output logic [2*LANES-1:0] hyst,
    output logic               active,
    output logic               busy,
    output logic               done,
    output logic [LANES-1:0]   fail
);

    logic                range_start;
    logic                range_done;
    logic                range_busy;
    logic [5*LANES-1:0]  range_low;
    logic [5*LANES-1:0]  range_high;
    logic [LANES-1:0]    range_held;

    offset_range #(.LANES(LANES)) range_search (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (range_start),
        .lane_select (lane_select),
        .trimmed     (trimmed),
        .word_error  (word_error),
        .seed        (seed),
        .trim        (trim),
        .low         (range_low),
        .high        (range_high),
        .held        (range_held),
        .busy        (range_busy),
        .done        (range_done)
    );

    hysteresis_select #(.LANES(LANES)) selection (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .lane_select (lane_select),
        .trimmed     (trimmed),
        .range_start (range_start),
        .range_done  (range_done),
        .range_low   (range_low),
        .range_high  (range_high),
        .range_held  (range_held),
        .active      (active),
        .hyst        (hyst),
        .busy        (busy),
        .done        (done),
        .fail        (fail)
    );

endmodule
