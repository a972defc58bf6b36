// Testbench top: clocks, the per-lane RX clocks and the retiming of model bytes onto rx_data.
`timescale 1fs/1fs

module slice_harness;

  localparam int LANES = 17;
  localparam int DATA_LANES = 16;
  localparam longint TX_HALF_FS = 333_333;  // 1.5 GHz, two tx_clk15 periods make one clk period

  // CLOCKS
  logic clk = 1'b0;
  logic tx_clk15 = 1'b0;

  initial begin
    forever begin
      clk = ~clk;
      tx_clk15 = 1'b1;
      #(TX_HALF_FS);
      tx_clk15 = 1'b0;
      #(TX_HALF_FS);
    end
  end

  // BENCH CONTROLS
  logic rst_n = 1'b0;
  logic [DATA_LANES-1:0] rx_run = '0;          // that lane's forwarded clock reaches the RX
  logic [8*DATA_LANES-1:0] model_bytes = '0;   // written by the bench on the falling edge of tx_clk15
  logic [LANES-1:0] cal_out = '0;

  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [11:0] paddr = '0;
  logic [31:0] pwdata = '0;

  // RX CLOCKS
  // Each lane keeps its clock and edge count in scalars of its own, so an edge wakes only its lane. The RX
  // clock and data ports are variables written a lane at a time, because a net assigned in parts becomes a
  // strength-resolved concatenation in Icarus that is evaluated whole at every edge of every lane.
  // Staging half a picosecond after tx_clk15 rises keeps the copy clear of every rx_clk15 edge at a whole
  // picosecond phase, so no lane samples a byte while it changes.
  logic [8*DATA_LANES-1:0] staged_bytes = '0;
  logic [DATA_LANES-1:0] rx_clk15 = '0;
  logic [8*DATA_LANES-1:0] rx_data = '0;

  always @(posedge tx_clk15) staged_bytes <= #500 model_bytes;

  for (genvar lane = 0; lane < DATA_LANES; lane++) begin : g_rx
    int unsigned phase_fs = 0;  // rising edge of rx_clk15 after tx_clk15 rises
    int unsigned edges = 0;
    logic clock = 1'b0;
    logic run;

    assign run = rx_run[lane];

    always @(posedge tx_clk15) begin
      if (run) begin
        clock <= #(phase_fs) 1'b1;
        clock <= #(phase_fs + TX_HALF_FS) 1'b0;
        rx_clk15[lane] <= #(phase_fs) 1'b1;
        rx_clk15[lane] <= #(phase_fs + TX_HALF_FS) 1'b0;
      end
    end

    always @(negedge clock) rx_data[8*lane +: 8] <= staged_bytes[8*lane +: 8];

    always @(posedge clock) edges <= edges + 1;
  end

  // DEVICE
  logic [8*LANES-1:0] tx_data;
  logic [LANES-1:0] tx_en;
  logic [LANES-1:0] tx_idle;
  logic [2*LANES-1:0] slew;
  logic [5*LANES-1:0] trim;
  logic [2*LANES-1:0] hyst;
  logic [LANES-1:0] hyst_en;
  logic [6*DATA_LANES-1:0] delay;
  logic [DATA_LANES-1:0] half;
  logic [31:0] prdata;
  logic pready;
  logic pslverr;
  logic ready;

  slice_logic dut (
    .clk, .rst_n, .tx_clk15,
    .tx_data, .tx_en, .tx_idle, .slew,
    .rx_clk15, .rx_data, .cal_out,
    .trim, .hyst, .hyst_en, .delay, .half,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ready
  );

  // Every control in one word, so the bench reads them once a cycle.
  wire [5*LANES+2*LANES+LANES+LANES+LANES+2*LANES+6*DATA_LANES+DATA_LANES-1:0] controls =
    {half, delay, slew, tx_en, tx_idle, hyst_en, hyst, trim};

endmodule
