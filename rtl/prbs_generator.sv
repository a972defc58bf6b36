// PRBS7 and PRBS15 generator, 16 bits a word cycle, bit 0 first on the wire.
module prbs_generator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,  // load the seed; the next word is the first of the sequence
    input  logic        poly,     // 0 PRBS7, 1 PRBS15
    output logic [15:0] word
);

    // The seed is the last 16 bits before the first word, all ones, so that PRBS7 starts as a
    // run of six 0s and a 1, and PRBS15 as fourteen 0s and a 1.
    localparam logic [15:0] SEED = 16'hFFFF;

    logic [15:0] next;

    prbs_step step (
        .previous (restart ? SEED : word),
        .poly     (poly),
        .next     (next)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word <= SEED;
        else
            word <= next;
    end

endmodule
