// PRBS7 and PRBS15 checker, seeded from the data or compared with a reference word.
module prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,               // bit 0 the oldest
    input  logic [15:0] reference_word,
    input  logic        use_reference,
    input  logic        seed,               // load this word as the state
    input  logic        poly,               // 0 PRBS7, 1 PRBS15
    input  logic        count_enable,
    input  logic        clear,
    output logic        word_error,         // the previous word had an error
    output logic [31:0] error_count
);

    logic [15:0] state;
    logic [15:0] last_data;
    logic        seeking;               // seeded from the data, no word has matched the state since
    logic [15:0] predicted;
    logic [15:0] followed;
    logic [15:0] expected;
    logic [4:0]  mismatches;
    logic        stuck;
    logic [4:0]  checked;
    logic        reseed;
    logic        load;
    logic [4:0]  errors;
    logic [32:0] sum;

    // PREDICTION
    prbs_step step (
        .previous (state),
        .poly     (poly),
        .next     (predicted)
    );

    prbs_step data_step (
        .previous (last_data),
        .poly     (poly),
        .next     (followed)
    );

    assign expected   = use_reference ? reference_word : predicted;
    assign mismatches = 5'($countones(data ^ expected));

    // A state whose last 7 (or 15) bits are zero predicts zeros for ever, so every word it checks
    // is charged with at least one error and a lane stuck at 0 never looks error-free.
    assign stuck   = !use_reference && (poly ? (predicted[15:1] == '0) : (predicted[15:9] == '0));
    assign checked = (stuck && mismatches == '0) ? 5'd1 : mismatches;

    // SEEDING AGAIN
    // A bit error in the seed word leaves a wrong state, which mismatches every later word. So until
    // a word matches the state, a word that mismatches it but follows from the word before it seeds
    // the checker again. A genuine error breaks the data's own sequence too, so it is counted and
    // seeds nothing. Every word that seeds counts one error and the first mismatch after a seed is
    // counted as before, so no run of words that had an error reads clean. Reference mode never
    // seeds again.
    assign reseed = seeking && !use_reference && checked != '0 && data == followed;
    assign load   = seed || reseed;
    assign errors = load ? 5'd1 : checked;
    assign sum    = {1'b0, error_count} + {28'd0, errors};

    // STATE AND COUNTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= '0;
            last_data   <= '0;
            seeking     <= 1'b0;
            word_error  <= 1'b0;
            error_count <= '0;
        end else begin
            state      <= load ? data : predicted;
            last_data  <= data;
            word_error <= errors != '0;
            if (seed)
                seeking <= !use_reference;
            else if (use_reference || checked == '0)
                seeking <= 1'b0;
            if (clear)
                error_count <= '0;
            else if (count_enable)
                error_count <= sum[32] ? 32'hFFFF_FFFF : sum[31:0];
        end
    end

endmodule
