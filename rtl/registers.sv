// APB3 register block of the slice: control, status, per-lane codes, error counters and scan results.
module registers #(
    parameter int          LANES            = 16,
    parameter logic [31:0] RETRAIN_INTERVAL = 32'd750000,  // word cycles, 1 ms
    parameter logic [4:0]  SLEW_TARGET      = 5'd10         // trim codes of error-free offset range
) (
    input  logic                  clk,
    input  logic                  rst_n,

    // APB3
    input  logic                  psel,
    input  logic                  penable,
    input  logic                  pwrite,
    input  logic [11:0]           paddr,
    input  logic [31:0]           pwdata,
    output logic [31:0]           prdata,
    output logic                  pready,
    output logic                  pslverr,

    // control
    output logic                  start,
    output logic                  retrain_request,
    output logic                  retrain_enable,
    output logic                  prbs15,
    output logic [LANES-1:0]      clear_errors,
    output logic [LANES-1:0]      lane_enable,
    output logic [31:0]           retrain_interval,
    output logic [4:0]            slew_target,
    output logic [3:0]            scan_lane,
    output logic                  scan_request,

    // code code_override, lane LANES is the clock lane
    output logic [LANES:0]        code_override,
    output logic [5*(LANES+1)-1:0] override_trim,
    output logic [2*(LANES+1)-1:0] override_hyst,
    output logic [2*(LANES+1)-1:0] override_slew,
    output logic [6*LANES-1:0]    override_delay,
    output logic [LANES-1:0]      override_half,

    // status
    input  logic [4:0]            state,
    input  logic                  ready,
    input  logic                  timed_out,
    input  logic [4:0]            timeout_state,
    input  logic [LANES-1:0]      lane_failed,
    input  logic                  clock_failed,
    input  logic [LANES:0]        calibration_fail,
    input  logic [LANES-1:0]      deskew_fail,
    input  logic [LANES-1:0]      hysteresis_fail,
    input  logic [LANES-1:0]      alignment_fail,
    input  logic [LANES-1:0]      check_failed,
    input  logic [4:0]            latency,
    input  logic                  poly,
    input  logic                  engine_busy,
    input  logic [LANES-1:0]      rx_started,
    input  logic                  scan_busy,
    input  logic                  scan_done,
    input  logic [5*(LANES+1)-1:0] trim,
    input  logic [2*(LANES+1)-1:0] hyst,
    input  logic [2*(LANES+1)-1:0] slew,
    input  logic [6*LANES-1:0]    delay,
    input  logic [LANES-1:0]      half,
    input  logic [32*LANES-1:0]   error_count,
    input  logic [415:0]          scan_results
);

    localparam logic [4:0] READY_STATE = 5'd12;

    logic        setup;
    logic        write;
    logic [31:0] read_data;
    logic        mapped;
    logic        scan_finished;
    logic [3:0]  page;
    logic [7:0]  offset;
    logic [5:0]  index;
    logic [4:0]  code_lane;
    logic [3:0]  data_lane;
    logic        word_aligned;
    logic [12:0] scan_entry;
    logic [31:0] scan_word;

    assign setup  = psel && !penable;
    assign write  = psel && penable && pwrite && !pslverr;
    assign pready = 1'b1;
    assign page         = paddr[11:8];
    assign offset       = paddr[7:0];
    assign index        = paddr[7:2];
    assign code_lane    = paddr[6:2];
    assign data_lane    = paddr[5:2];
    assign word_aligned = paddr[1:0] == 2'b00;
    assign scan_entry   = scan_results[13*paddr[6:2] +: 13];
    assign scan_word    = {15'd0, scan_entry[12], 2'b00, scan_entry[11:6], 2'b00, scan_entry[5:0]};

    // READ DECODE
    always_comb begin
        read_data = '0;
        mapped    = 1'b1;
        case (page)
            4'h0: begin
                case (offset)
                    8'h00: read_data = {27'd0, retrain_enable, 1'b0, prbs15, 2'b00};
                    8'h04: read_data = {16'd0, lane_enable};
                    8'h08: read_data = {engine_busy, 8'd0, poly, 1'b0, latency, clock_failed, timeout_state,
                                        timed_out, ready, 3'd0, state};
                    8'h0C: read_data = {lane_failed,
                                        state == READY_STATE ? lane_enable & ~lane_failed : 16'd0};
                    8'h10: read_data = {15'd0, calibration_fail};
                    8'h14: read_data = {hysteresis_fail, deskew_fail};
                    8'h18: read_data = {check_failed, alignment_fail};
                    8'h1C: read_data = retrain_interval;
                    8'h20: read_data = {27'd0, slew_target};
                    8'h24: read_data = {14'd0, scan_finished, scan_busy, 12'd0, scan_lane};
                    8'h28: read_data = {16'd0, rx_started};
                    default: mapped = 1'b0;
                endcase
            end
            4'h1: begin
                if (word_aligned && index <= 6'(LANES)) begin
                    if (index < 6'(LANES))
                        read_data = {code_override[code_lane], 1'b0, slew[2*code_lane +: 2], 3'd0,
                                     half[data_lane], 2'b00, delay[6*data_lane +: 6], 6'd0,
                                     hyst[2*code_lane +: 2], 3'd0, trim[5*code_lane +: 5]};
                    else
                        read_data = {code_override[code_lane], 1'b0, slew[2*code_lane +: 2], 18'd0,
                                     hyst[2*code_lane +: 2], 3'd0, trim[5*code_lane +: 5]};
                end else begin
                    mapped = 1'b0;
                end
            end
            4'h2: begin
                if (word_aligned && index < 6'(LANES))
                    read_data = error_count[32*data_lane +: 32];
                else
                    mapped = 1'b0;
            end
            4'h3: begin
                if (word_aligned && index < 6'd32)
                    read_data = scan_word;
                else
                    mapped = 1'b0;
            end
            default: mapped = 1'b0;
        endcase
    end

    // ACCESS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else if (setup) begin
            prdata  <= pwrite ? 32'd0 : read_data;
            pslverr <= !mapped;
        end else if (psel && penable) begin
            pslverr <= 1'b0;
        end
    end

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start            <= 1'b0;
            retrain_request  <= 1'b0;
            retrain_enable   <= 1'b1;
            prbs15           <= 1'b0;
            clear_errors     <= '0;
            lane_enable      <= '1;
            retrain_interval <= RETRAIN_INTERVAL;
            slew_target      <= SLEW_TARGET;
            scan_lane        <= '0;
            scan_request     <= 1'b0;
            scan_finished    <= 1'b0;
            code_override         <= '0;
            override_trim    <= {(LANES+1){5'd16}};
            override_hyst    <= {(LANES+1){2'd2}};
            override_slew    <= {(LANES+1){2'd1}};
            override_delay   <= '0;
            override_half    <= '0;
        end else begin
            start           <= 1'b0;
            retrain_request <= 1'b0;
            scan_request    <= 1'b0;
            clear_errors    <= '0;
            if (scan_done)
                scan_finished <= 1'b1;

            if (write) begin
                case (page)
                    4'h0: begin
                        case (offset)
                            8'h00: begin
                                start           <= pwdata[0];
                                retrain_request <= pwdata[1];
                                prbs15          <= pwdata[2];
                                clear_errors    <= {LANES{pwdata[3]}};
                                retrain_enable  <= pwdata[4];
                            end
                            8'h04: lane_enable      <= pwdata[LANES-1:0];
                            8'h1C: retrain_interval <= pwdata;
                            8'h20: slew_target      <= pwdata[4:0];
                            8'h24: begin
                                scan_lane    <= pwdata[3:0];
                                scan_request <= pwdata[8];
                                if (pwdata[8])
                                    scan_finished <= 1'b0;
                            end
                            default: ;
                        endcase
                    end
                    4'h1: begin
                        code_override[code_lane]            <= pwdata[31];
                        override_slew[2*code_lane +: 2] <= pwdata[29:28];
                        override_hyst[2*code_lane +: 2] <= pwdata[9:8];
                        override_trim[5*code_lane +: 5] <= pwdata[4:0];
                        if (index < 6'(LANES)) begin
                            override_half[data_lane]         <= pwdata[24];
                            override_delay[6*data_lane +: 6] <= pwdata[21:16];
                        end
                    end
                    4'h2: clear_errors[data_lane] <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

endmodule
