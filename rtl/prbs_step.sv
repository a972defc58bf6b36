// Next 16 bits of PRBS7 or PRBS15 from the previous 16, bit 0 the oldest.
module prbs_step (
    input  logic [15:0] previous,
    input  logic        poly,      // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS15 (x^15 + x^14 + 1)
    output logic [15:0] next
);

    // b[n] = b[n-7] ^ b[n-6], or b[n-15] ^ b[n-14], over the previous word and the new one. The
    // oldest bit of the previous word lies beyond both polynomials.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] stream;
    /* verilator lint_on UNUSEDSIGNAL */

    assign stream[15:0] = previous;

    for (genvar i = 16; i < 32; i++) begin : bits
        assign stream[i] = poly ? (stream[i-15] ^ stream[i-14]) : (stream[i-7] ^ stream[i-6]);
    end

    assign next = stream[31:16];

endmodule
