// Back-channel serialiser that sends one buffered sweep frame in the chip's own slot.
module bc_serial (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        line_reset_n,        // power-on reset, for bc_pull alone
    input  logic [3:0]  chip_id,
    input  logic        bc_line,
    input  logic        write,
    input  logic [5:0]  hcode,
    input  logic [6:0]  vcode,
    input  logic [15:0] count,
    output logic        full,
    output logic        bc_pull
);

    localparam int BIT_CYCLES = 64;
    localparam int MARKER_CYCLES = 12 * BIT_CYCLES;
    localparam int LINE_BITS = 47;           // 42 frame bits and 5 release bits

    logic [1:0]  line_sync;
    logic        line_last;
    logic [9:0]  low_cycles;
    logic        armed;                      // a marker has been seen
    logic [5:0]  cycle;
    logic [9:0]  bit_time;
    logic        sending;
    logic [5:0]  bits_left;
    logic [LINE_BITS-1:0] shift;
    logic [32:0] payload;
    logic [7:0]  crc;
    logic [41:0] frame;
    logic [LINE_BITS-1:0] line_bits;
    logic [5:0]  buffer_hcode;
    logic [6:0]  buffer_vcode;
    logic [15:0] buffer_count;
    logic        marker_start;
    logic        marker_end;
    logic        slot_start;

    // FRAME
    assign payload = {chip_id, buffer_hcode, buffer_vcode, buffer_count};

    assign crc = crc8(payload);

    assign frame = {1'b0, payload, crc};

    // RELEASE BITS
    // A one after every eight frame bits keeps a frame of zeros shorter than a marker.
    always_comb begin
        line_bits = '1;
        for (int i = 0; i < 42; i++)
            line_bits[LINE_BITS - 1 - i - i / 8] = frame[41 - i];
    end

    // LINE AND MARKER
    assign marker_start = !line_sync[1] && (low_cycles == 10'(MARKER_CYCLES - 1));
    assign marker_end = line_sync[1] && !line_last && (low_cycles >= 10'(MARKER_CYCLES));
    assign slot_start = armed && (cycle == 6'd0) && (bit_time == 10'd4 + {chip_id, 6'd0});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            line_sync  <= 2'b11;
            line_last  <= 1'b1;
            low_cycles <= '0;
            armed      <= 1'b0;
            cycle      <= '0;
            bit_time   <= '0;
        end else begin
            line_sync <= {line_sync[0], bc_line};
            line_last <= line_sync[1];

            if (line_sync[1])                                 low_cycles <= '0;
            else if (low_cycles < 10'(MARKER_CYCLES))         low_cycles <= low_cycles + 10'd1;

            if (marker_end) begin
                armed    <= 1'b1;
                cycle    <= '0;
                bit_time <= '0;
            end else begin
                cycle <= cycle + 6'd1;
                if (cycle == 6'(BIT_CYCLES - 1) && bit_time != 10'h3FF) bit_time <= bit_time + 10'd1;
            end
        end

    // BUFFER AND SLOT
    // The buffer empties only once its frame has gone out, so a frame cut by a
    // marker is sent again in the next slot.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            full         <= 1'b0;
            buffer_hcode <= '0;
            buffer_vcode <= '0;
            buffer_count <= '0;
            sending      <= 1'b0;
            bits_left    <= '0;
            shift        <= '1;
        end else begin
            if (write && !full) begin
                full         <= 1'b1;
                buffer_hcode <= hcode;
                buffer_vcode <= vcode;
                buffer_count <= count;
            end

            if (marker_start)
                sending <= 1'b0;
            else if (slot_start && full && !sending) begin
                sending   <= 1'b1;
                shift     <= {line_bits[LINE_BITS-2:0], 1'b1};
                bits_left <= 6'(LINE_BITS - 1);
            end else if (sending && cycle == 6'd0) begin
                if (bits_left == 6'd0) begin
                    sending <= 1'b0;
                    full    <= 1'b0;
                end else begin
                    shift     <= {shift[LINE_BITS-2:0], 1'b1};
                    bits_left <= bits_left - 6'd1;
                end
            end
        end

    // LINE DRIVER
    // Reset straight from the power-on reset, so a chip in reset never pulls the shared line.
    always_ff @(posedge clk or negedge line_reset_n)
        if (!line_reset_n)
            bc_pull <= 1'b0;
        else if (marker_start)
            bc_pull <= 1'b0;
        else if (slot_start && full && !sending)
            bc_pull <= !line_bits[LINE_BITS-1];
        else if (sending && cycle == 6'd0)
            bc_pull <= (bits_left != 6'd0) && !shift[LINE_BITS-1];

    // CRC-8, x^8 + x^2 + x + 1 from all ones, MSB first
    function automatic logic [7:0] crc8(input logic [32:0] bits);
        crc8 = 8'hFF;
        for (int i = 32; i >= 0; i--)
            crc8 = {crc8[6:0], 1'b0} ^ ((crc8[7] ^ bits[i]) ? 8'h07 : 8'h00);
    endfunction

endmodule
