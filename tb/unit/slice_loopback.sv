// Slice logic closed on an ideal bit-level loopback with a delay-code eye per lane.
`timescale 1fs/1fs

module slice_loopback;

    localparam int     LANES     = 16;
    localparam longint HALF_FS   = 333_333;

    logic clk = 1'b0;
    logic tx_clk15 = 1'b0;

    initial begin
        forever begin
            clk = ~clk;
            tx_clk15 = 1'b1;
            #(HALF_FS);
            tx_clk15 = 1'b0;
            #(HALF_FS);
        end
    end

    logic rst_n = 1'b0;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic pwrite = 1'b0;
    logic [11:0] paddr = '0;
    logic [31:0] pwdata = '0;

    logic [135:0] tx_data;
    logic [16:0]  tx_en;
    logic [16:0]  tx_idle;
    logic [33:0]  slew;
    logic [15:0]  rx_clk15;
    logic [127:0] rx_data;
    logic [16:0]  cal_out;
    logic [84:0]  trim;
    logic [33:0]  hyst;
    logic [16:0]  hyst_en;
    logic [95:0]  delay;
    logic [15:0]  half;
    logic [31:0]  prdata;
    logic         pready;
    logic         pslverr;
    logic         ready;

    // per-lane knobs, set by the test
    int flip_code [17];
    int skew_steps [LANES];
    int latency_bits [LANES];
    int stuck [LANES];
    int clock_phase_fs [LANES];
    int steps_ui [LANES];                    // delay codes a UI
    int inject [LANES];                      // bit errors still to be injected

    initial begin
        for (int lane = 0; lane < 17; lane++)
            flip_code[lane] = 10 + lane;
        for (int lane = 0; lane < LANES; lane++) begin
            skew_steps[lane]     = (lane * 7) % 24;
            latency_bits[lane]   = 20 + (lane * 5) % 16;
            stuck[lane]          = -1;
            clock_phase_fs[lane] = (lane * 41_667) % 666_666 + 1000;
            steps_ui[lane]       = 24;
            inject[lane]         = 0;
        end
    end

    // CALIBRATION OUTPUTS
    always_comb begin
        for (int lane = 0; lane < 17; lane++)
            cal_out[lane] = int'(trim[5*lane +: 5]) >= flip_code[lane];
    end

    // CHANNEL
    logic [255:0] sent [LANES];
    logic [7:0]   received [LANES];
    logic [31:0]  noise = 32'h1234_5678;
    logic         clock_running = 1'b0;

    always @(posedge tx_clk15) begin
        noise <= {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
        clock_running <= !tx_idle[16];
        for (int lane = 0; lane < LANES; lane++) begin
            int phase;
            int shift;
            logic [7:0] bits;
            for (int i = 0; i < 8; i++)
                bits[7 - i] = tx_idle[lane] ? 1'b0 : tx_data[8*lane + i];
            sent[lane] = {sent[lane][247:0], bits};
            // error-free over the middle 15 of every 24 phases of a UI
            phase = int'(delay[6*lane +: 6]) + (half[lane] ? steps_ui[lane] / 2 : 0) + skew_steps[lane];
            shift = latency_bits[lane] - phase / steps_ui[lane];
            for (int i = 0; i < 8; i++)
                bits[i] = sent[lane][shift + 7 - i];
            if (24 * (phase % steps_ui[lane]) < 5 * steps_ui[lane] || 24 * (phase % steps_ui[lane]) > 19 * steps_ui[lane])
                bits = bits ^ noise[7:0] ^ noise[15:8];
            // error-free only within 8 trim codes of the calibrated one
            if (int'(trim[5*lane +: 5]) > flip_code[lane] + 8 || int'(trim[5*lane +: 5]) < flip_code[lane] - 8)
                bits = bits ^ noise[11:4];
            if (inject[lane] > 0) begin
                bits[3] = !bits[3];
                inject[lane] = inject[lane] - 1;
            end
            if (stuck[lane] >= 0)
                bits = {8{stuck[lane][0]}};
            received[lane] = bits;
        end
    end

    for (genvar lane = 0; lane < LANES; lane++) begin : rx
        logic clock = 1'b0;
        logic [7:0] rx_byte = '0;
        assign rx_clk15[lane] = clock;
        assign rx_data[8*lane +: 8] = rx_byte;
        always @(posedge tx_clk15) begin
            if (clock_running) begin
                clock <= #(clock_phase_fs[lane]) 1'b1;
                clock <= #(clock_phase_fs[lane] + HALF_FS) 1'b0;
            end
        end
        always @(negedge clock) rx_byte <= received[lane];
    end

    slice_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tx_clk15 (tx_clk15),
        .tx_data  (tx_data),
        .tx_en    (tx_en),
        .tx_idle  (tx_idle),
        .slew     (slew),
        .rx_clk15 (rx_clk15),
        .rx_data  (rx_data),
        .cal_out  (cal_out),
        .trim     (trim),
        .hyst     (hyst),
        .hyst_en  (hyst_en),
        .delay    (delay),
        .half     (half),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .pslverr  (pslverr),
        .ready    (ready)
    );

endmodule
