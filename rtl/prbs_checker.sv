// PRBS7 and PRBS15 checker, seeded from the data or compared with a reference word.
module prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,           // bit 0 the oldest
    input  logic [15:0] reference,
    input  logic        use_reference,
    input  logic        seed,           // load this word as the state
    input  logic        poly,           // 0 PRBS7, 1 PRBS15
    input  logic        count_enable,
    input  logic        clear,
    output logic        word_error,     // the previous word had an error
    output logic [31:0] error_count
);

    logic [15:0] state;
    logic [15:0] predicted;
    logic [15:0] expected;
    logic [4:0]  mismatches;
    logic        stuck;
    logic [4:0]  errors;
    logic [32:0] sum;

    // PREDICTION
    prbs_step step (
        .previous (state),
        .poly     (poly),
        .next     (predicted)
    );

    assign expected   = use_reference ? reference : predicted;
    assign mismatches = 5'($countones(data ^ expected));

    // A state whose last 7 (or 15) bits are zero predicts zeros for ever, so every word it checks
    // is charged with at least one error and a lane stuck at 0 never looks error-free.
    assign stuck = !use_reference && (poly ? (predicted[15:1] == '0) : (predicted[15:9] == '0));

    always_comb begin
        if (seed)
            errors = 5'd1;
        else if (stuck && mismatches == '0)
            errors = 5'd1;
        else
            errors = mismatches;
    end

    assign sum = {1'b0, error_count} + {28'd0, errors};

    // STATE AND COUNTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= '0;
            word_error  <= 1'b0;
            error_count <= '0;
        end else begin
            state       <= seed ? data : predicted;
            word_error  <= errors != '0;
            if (clear)
                error_count <= '0;
            else if (count_enable)
                error_count <= sum[32] ? 32'hFFFF_FFFF : sum[31:0];
        end
    end

endmodule
