// ==============================================================================
// havrix_crossing.sv -- one slice's FIFO and state on a moving word clock
// ==============================================================================
`timescale 1ps/1fs

module havrix_crossing ();

    localparam int          WORD_PERIOD_FS = 666667;
    localparam int          WORD_HIGH_FS   = 333334;
    localparam int          PRBS_LENGTH    = 127;
    localparam logic [2:0]  MISSION        = 3'd5;

    // ---------------------------------------------------------------------------
    // Controls written by the testbench
    // ---------------------------------------------------------------------------

    logic        rst_n;
    logic        word_run;
    int          word_start_fs;
    int          word_trim_fs;
    int          drift_target_fs;
    int          drift_step_fs;
    int          slips;
    int          flip_per_million;
    int          flip_seed;
    logic        flipping;
    logic        measuring;
    logic [2:0]  phase;
    logic        start;
    logic [12:0] read_field;

    // ---------------------------------------------------------------------------
    // Clocks: the controller's at 750 MHz, the word clock at 1.5 GHz with its phase moved
    // ---------------------------------------------------------------------------

    logic clk = 1'b0;
    always #666.667 clk = ~clk;

    // word_trim_fs lengthens every period, and the phase walks to drift_target_fs by at most
    // drift_step_fs a period
    logic word_clk = 1'b0;
    int   drift_fs = 0;
    int   step_fs;

    always begin
        if (word_run === 1'b1) begin
            step_fs  = drift_target_fs - drift_fs;
            step_fs  = step_fs > drift_step_fs ? drift_step_fs : step_fs < -drift_step_fs ? -drift_step_fs : step_fs;
            drift_fs = drift_fs + step_fs;
            #((WORD_PERIOD_FS - WORD_HIGH_FS + word_trim_fs + step_fs) / 1000.0) word_clk = 1'b1;
            #(WORD_HIGH_FS / 1000.0) word_clk = 1'b0;
        end else begin
            word_clk = 1'b0;
            drift_fs = 0;
            @(posedge word_run);
            #(word_start_fs / 1000.0);
        end
    end

    // ---------------------------------------------------------------------------
    // Words: PRBS7 (x^7 + x^6 + 1), dout0 oldest, with bits removed or inverted on request
    // ---------------------------------------------------------------------------

    logic [PRBS_LENGTH-1:0] pattern;
    logic [7:0]             dout = '0;
    logic                   eout = 1'b0;
    int                     position = 0;
    int                     slips_done = 0;
    int                     flips = 0;

    initial begin
        pattern[6:0] = 7'b1010110;
        for (int n = 7; n < PRBS_LENGTH; n++)
            pattern[n] = pattern[n - 7] ^ pattern[n - 6];
    end

    // a slip removes bits from the stream between two words, and each bit is inverted at the
    // seeded rate while flipping
    logic [7:0] flip_mask;

    always @(posedge word_clk) begin
        for (int k = 0; k < 8; k++)
            flip_mask[k] = flipping && $unsigned($random(flip_seed)) % 1000000 < flip_per_million;
        for (int k = 0; k < 8; k++)
            dout[k] <= pattern[(position + k) % PRBS_LENGTH] ^ flip_mask[k];
        flips      = flips + $countones(flip_mask);
        position   <= (position + 8 + slips - slips_done) % PRBS_LENGTH;
        slips_done <= slips;
    end

    // ---------------------------------------------------------------------------
    // FIFO and slice
    // ---------------------------------------------------------------------------

    logic        clk_rst_n;
    logic [17:0] pair;
    logic        pair_valid, reading, filled, overflow;
    logic        count_mission;
    logic [15:0] readback;

    havrix_reset_sync controller_reset (.clk(clk), .rst_n(rst_n), .rst_out_n(clk_rst_n));

    havrix_word_fifo fifo (
        .word_clk(word_clk), .rst_n(rst_n), .dout(dout), .eout(eout), .clk(clk), .clk_rst_n(clk_rst_n),
        .start(start), .pair(pair), .pair_valid(pair_valid), .reading(reading), .filled(filled),
        .overflow(overflow));

    always_ff @(posedge clk)
        count_mission <= phase == MISSION;

    havrix_slice state (
        .clk(clk), .rst_n(clk_rst_n),
        .pair(pair), .pair_valid(pair_valid), .reading(reading), .filled(filled), .overflow(overflow),
        .start(start), .phase(phase), .training(phase != 3'd0 && phase < MISSION), .counting(1'b0),
        .count_first(1'b0), .clearing(phase != MISSION), .phase_end(1'b0), .slicer(2'd0),
        .count_mask(18'h0ffff), .count_mission(count_mission),
        .take(1'b0), .op(3'd0), .trim_next(8'd128), .trim_load(1'b0), .trims_accepted(1'b0),
        .trim_refused(1'b0), .ready_next(1'b0), .active(1'b0), .level_next(6'd0), .h1_next(6'd0),
        .h2_next(5'd0), .converged(1'b0), .idle_expired(1'b0),
        .count(), .last(), .trim_tested(), .pattern_ready(), .level_move(), .h1_move(), .h2_move(),
        .dropped(), .ready(), .adapt_done(),
        .code_write(1'b0), .code_field(10'd0), .read_field(read_field), .write_data(16'd0),
        .control_write(1'b0), .readback(readback), .generated(16'd0),
        .odt(), .vref_code(), .ctle_code(), .dly(), .trim_even(), .trim_odd(), .trim_err(),
        .h1(), .h2(), .level(), .cal_short(), .tap_en(), .err_en(), .rx_data(), .rx_valid());

    // ---------------------------------------------------------------------------
    // Occupancy, seen from both sides while measuring
    // ---------------------------------------------------------------------------

    // Sampled on the clock edges before the FIFO's own registers move, so each figure is the one
    // that its side acts on.
    int         seen_most = 0;
    int         stored_least = 99;
    int         dropped_pairs = 0;
    int         gaps = 0;
    int         gray_jumps = 0;
    int         seen;
    logic [3:0] read_seen, read_gray_before;

    assign read_seen = {fifo.read_gray_word[3], ^fifo.read_gray_word[3:2], ^fifo.read_gray_word[3:1],
                        ^fifo.read_gray_word};

    always @(posedge word_clk) begin
        if (measuring && fifo.running && fifo.second) begin
            seen = int'(4'(fifo.write_bin - read_seen));
            if (seen > seen_most)
                seen_most = seen;
            if (fifo.full)
                dropped_pairs = dropped_pairs + 1;
        end
    end

    always @(posedge clk) begin
        if (measuring && fifo.reading && int'(fifo.stored) < stored_least)
            stored_least = int'(fifo.stored);
        if (measuring && fifo.filled && fifo.stored == '0)
            gaps = gaps + 1;
        // read pointer moves of more than one Gray bit
        if (measuring && $countones(fifo.read_gray ^ read_gray_before) > 1)
            gray_jumps = gray_jumps + 1;
        read_gray_before = fifo.read_gray;
    end

    initial begin
        rst_n            = 1'b0;
        word_run         = 1'b0;
        word_start_fs    = 0;
        word_trim_fs     = 0;
        drift_target_fs  = 0;
        drift_step_fs    = 0;
        slips            = 0;
        flip_per_million = 0;
        flip_seed        = 1;
        flipping         = 1'b0;
        measuring        = 1'b0;
        phase            = 3'd0;
        start            = 1'b0;
        read_field       = 13'h800;
    end

endmodule
