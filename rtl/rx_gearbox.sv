// Receive gearbox: bytes on the lane's own clock into a 4-entry FIFO, words at 750 MHz with a bit slip.
module rx_gearbox (
    input  logic        rx_clk15,
    input  logic [7:0]  rx_data,     // bit 0 the oldest
    input  logic        clk,
    input  logic        rst_n,       // asynchronous, released inside for each clock
    input  logic        restart,     // re-arm the read side on the next write seen
    input  logic [3:0]  slip,        // bits dropped from the front of the stream
    input  logic [1:0]  word_delay,  // extra words of delay for lane alignment
    output logic        started,
    output logic [15:0] raw,         // FIFO output, no slip
    output logic [15:0] aligned
);

    logic        clk_rst_n;
    logic        rx_rst_n;

    // RESETS
    synchronizer #(.WIDTH(1), .RESET_VALUE(1'b0)) clk_reset (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (clk_rst_n)
    );

    // The receive clock may be stopped while rst_n is low, so its reset is asserted from the word
    // clock's, which always runs, and released on rx_clk15.
    synchronizer #(.WIDTH(1), .RESET_VALUE(1'b0)) rx_reset (
        .clk   (rx_clk15),
        .rst_n (clk_rst_n),
        .d     (1'b1),
        .q     (rx_rst_n)
    );

    // RECEIVE CLOCK DOMAIN
    logic        second;
    logic [7:0]  low_byte;
    logic [1:0]  write_count;
    logic [1:0]  write_gray;
    logic [15:0] entries [4];

    always_ff @(posedge rx_clk15 or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            second      <= 1'b0;
            low_byte    <= '0;
            write_count <= '0;
            write_gray  <= '0;
            for (int i = 0; i < 4; i++)
                entries[i] <= '0;
        end else begin
            second <= !second;
            if (!second) begin
                low_byte <= rx_data;
            end else begin
                entries[write_count] <= {rx_data, low_byte};
                write_count <= write_count + 2'd1;
                write_gray  <= (write_count + 2'd1) ^ ((write_count + 2'd1) >> 1);
            end
        end
    end

    // WORD CLOCK DOMAIN
    logic [1:0]  write_gray_sync;
    logic [1:0]  write_gray_last;
    logic [1:0]  write_seen;
    logic [1:0]  read_count;
    logic [15:0] raw_last;
    logic [31:0] window;
    logic [15:0] slipped;
    logic [15:0] history [3];


    synchronizer #(.WIDTH(2), .RESET_VALUE(2'b00)) pointer_sync (
        .clk   (clk),
        .rst_n (clk_rst_n),
        .d     (write_gray),
        .q     (write_gray_sync)
    );

    assign write_seen = {write_gray_sync[1], write_gray_sync[1] ^ write_gray_sync[0]};
    assign window = {raw, raw_last};

    // The read side starts on the entry written last, two to three word cycles after the write, and
    // then follows at the same rate, which leaves more than a word cycle before that entry is reused.
    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            write_gray_last <= '0;
            started         <= 1'b0;
            read_count      <= '0;
            raw             <= '0;
            raw_last        <= '0;
            slipped         <= '0;
            for (int i = 0; i < 3; i++)
                history[i] <= '0;
        end else begin
            write_gray_last <= write_gray_sync;
            if (restart) begin
                started <= 1'b0;
            end else if (!started && write_gray_sync != write_gray_last) begin
                started    <= 1'b1;
                raw        <= entries[write_seen - 2'd1];
                read_count <= write_seen;
            end else if (started) begin
                raw        <= entries[read_count];
                read_count <= read_count + 2'd1;
            end
            raw_last   <= raw;
            slipped    <= window[{1'b0, slip} +: 16];
            history[0] <= slipped;
            history[1] <= history[0];
            history[2] <= history[1];
        end
    end

    always_comb begin
        case (word_delay)
            2'd0:    aligned = slipped;
            2'd1:    aligned = history[0];
            2'd2:    aligned = history[1];
            default: aligned = history[2];
        endcase
    end

endmodule
