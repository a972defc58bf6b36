// Transmit gearbox from a 16-bit word at 750 MHz to two bytes at 1.5 GHz, low byte first.
module tx_gearbox (
    input  logic        tx_clk15,
    input  logic        tx_rst_n,  // released on tx_clk15
    input  logic [15:0] word,      // word clock domain
    output logic [7:0]  byte_out
);

    logic        second;
    logic [7:0]  high_byte;

    // tx_clk15 comes from the same divider as the word clock, so the word is taken on every other
    // edge as an ordinary synchronous path and the high byte follows from a local copy.
    always_ff @(posedge tx_clk15 or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            second    <= 1'b0;
            high_byte <= '0;
            byte_out  <= '0;
        end else begin
            second <= !second;
            if (!second) begin
                high_byte <= word[15:8];
                byte_out  <= word[7:0];
            end else begin
                byte_out  <= high_byte;
            end
        end
    end

endmodule
