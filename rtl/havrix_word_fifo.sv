// ==============================================================================
// havrix_word_fifo.sv -- word pairing and crossing to the controller clock
// ==============================================================================
`timescale 1ps/1fs

module havrix_word_fifo (
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    input  logic        eout,
    input  logic        clk,
    input  logic        clk_rst_n,
    input  logic        start,
    output logic [17:0] pair,
    output logic        pair_valid,
    output logic        reading,
    output logic        filled,
    output logic        overflow
);

    // the pointer decodes below are written out for four-bit pointers
    localparam int ADDRESS_BITS = 3;
    localparam int DEPTH        = 1 << ADDRESS_BITS;
    // Reading starts at two pairs, not at half full. The write side sees the read pointer two
    // synchronisers and a word clock late, so a start at half full would run one entry from full
    // and drop a pair when the word clock's phase drifts.
    localparam int START_LEVEL  = 2;

    function automatic logic [ADDRESS_BITS:0] to_gray(input logic [ADDRESS_BITS:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [ADDRESS_BITS:0] to_binary(input logic [ADDRESS_BITS:0] gray);
        return {gray[3], ^gray[3:2], ^gray[3:1], ^gray};
    endfunction

    logic [17:0] memory [DEPTH];

    // ---------------------------------------------------------------------------
    // Write side, on the slice's word clock
    // ---------------------------------------------------------------------------

    logic                  word_rst_n;
    logic [4:0]            warm;
    logic                  running;
    logic                  second;
    logic [8:0]            held;
    logic [ADDRESS_BITS:0] write_gray, write_bin;
    logic [ADDRESS_BITS:0] read_gray_word;
    logic                  full;
    logic                  dropping, overflow_toggle;
    logic [ADDRESS_BITS:0] read_gray;

    havrix_reset_sync word_reset (.clk(word_clk), .rst_n(rst_n), .rst_out_n(word_rst_n));

    // The read pointer's synchroniser has no reset: the write side waits 16 word clocks after
    // reset, long enough for it to carry the read pointer.
    havrix_sync #(.WIDTH(ADDRESS_BITS + 1)) read_pointer_sync (
        .clk(word_clk), .d(read_gray), .q(read_gray_word));

    // the write side starts only after 16 word clocks, so a divider still starting is never written
    assign running   = warm[4];
    assign write_bin = to_binary(write_gray);
    assign full      = write_gray == {~read_gray_word[3:2], read_gray_word[1:0]};

    // A pair that meets a full FIFO is dropped. The toggle flips only on the first pair dropped
    // after a write, so its flips are at least two pairs apart and the controller clock never
    // misses one.
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            warm            <= '0;
            second          <= 1'b0;
            write_gray      <= '0;
            dropping        <= 1'b0;
            overflow_toggle <= 1'b0;
        end else if (!running) begin
            warm <= warm + 5'd1;
        end else begin
            second <= !second;
            if (second) begin
                dropping <= full;
                if (!full)
                    write_gray <= to_gray(write_bin + 1'b1);
                else if (!dropping)
                    overflow_toggle <= !overflow_toggle;
            end
        end
    end

    // the older word is taken on every clock, and the pair is written as the newer word arrives
    always_ff @(posedge word_clk)
        held <= {eout, dout};

    // pair: 16 data bits oldest first, then the older word's eout, then the newer's
    always_ff @(posedge word_clk) begin
        if (running && second && !full)
            memory[write_bin[ADDRESS_BITS-1:0]] <= {eout, held[8], dout, held[7:0]};
    end

    // ---------------------------------------------------------------------------
    // Read side, on the controller clock
    // ---------------------------------------------------------------------------

    logic [ADDRESS_BITS:0] read_bin, read_next;
    logic [ADDRESS_BITS:0] write_gray_clk, stored;
    logic                  overflow_toggle_clk, overflow_seen;
    logic                  recentring, walking;
    logic [ADDRESS_BITS:0] leap, leap_target, candidate, distance;

    havrix_sync #(.WIDTH(ADDRESS_BITS + 1)) write_pointer_sync (
        .clk(clk), .d(write_gray), .q(write_gray_clk));

    havrix_sync #(.WIDTH(1)) overflow_sync (
        .clk(clk), .d(overflow_toggle), .q(overflow_toggle_clk));

    // overflow pulses once for each flip, and the copy loads on every clock, so it needs no reset
    always_ff @(posedge clk)
        overflow_seen <= overflow_toggle_clk;

    assign overflow = overflow_toggle_clk != overflow_seen;

    assign stored  = to_binary(write_gray_clk) - read_bin;
    assign reading = filled && stored != '0;

    // The pair register loads on every clock and is read only with pair_valid, so it needs
    // neither an enable nor a reset.
    always_ff @(posedge clk)
        pair <= memory[read_bin[ADDRESS_BITS-1:0]];

    // After start the read side recentres. It walks its pointer forward each cycle by the longest
    // step that flips one bit of the Gray code and stays within the pairs it sees stored, until
    // two or fewer are left, and then starts again at two pairs. The write side's synchroniser
    // therefore catches either neighbour, and the pointer it sees moves at least one entry a
    // cycle, so the walk can neither drop nor overwrite a pair. A jump straight to the write
    // pointer could be caught as a mix of old and new bits that reads as full and drops a pair.
    // One entry a cycle would never drain the FIFO, because the write side adds a pair a cycle.
    assign walking = recentring && stored > (ADDRESS_BITS + 1)'(START_LEVEL);

    always_comb begin
        leap        = '0;
        leap_target = read_bin;
        for (int k = 0; k <= ADDRESS_BITS; k++) begin
            candidate = read_bin ^ (ADDRESS_BITS + 1)'((2 << k) - 1);
            distance  = candidate - read_bin;
            if (distance <= stored && distance > leap) begin
                leap        = distance;
                leap_target = candidate;
            end
        end
    end

    assign read_next = reading ? read_bin + 1'b1 :
                       walking ? leap_target     : read_bin;

    // reading starts at two pairs and stops when the FIFO runs dry, so stale words are never read
    always_ff @(posedge clk) begin
        if (!clk_rst_n) begin
            read_bin   <= '0;
            read_gray  <= '0;
            pair_valid <= 1'b0;
            filled     <= 1'b0;
            recentring <= 1'b0;
        end else begin
            pair_valid <= reading;
            read_bin   <= read_next;
            read_gray  <= to_gray(read_next);
            if (start) begin
                filled     <= 1'b0;
                recentring <= 1'b1;
            end else if (recentring) begin
                recentring <= walking;
            end else if (!filled) begin
                filled <= stored >= (ADDRESS_BITS + 1)'(START_LEVEL);
            end else if (stored == '0) begin
                filled <= 1'b0;
            end
        end
    end

endmodule
