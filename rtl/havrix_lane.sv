// ==============================================================================
// havrix_lane.sv -- byte-lane training and receive logic
// ==============================================================================
`timescale 1ps/1fs

module havrix_lane #(
    parameter int TRIM_BITS = 8
) (
    input  logic                        clk,
    input  logic                        rst_n,

    // words from the slices
    input  logic [7:0]                  word_clk,
    input  logic [7:0][7:0]             dout,
    input  logic [7:0]                  eout,

    // codes and controls to the slices
    output logic [7:0][4:0]             odt,
    output logic [7:0][5:0]             vref_code,
    output logic [7:0][2:0]             ctle_code,
    output logic [7:0][5:0]             dly,
    output logic [7:0][TRIM_BITS-1:0]   trim_even,
    output logic [7:0][TRIM_BITS-1:0]   trim_odd,
    output logic [7:0][TRIM_BITS-1:0]   trim_err,
    output logic [7:0][5:0]             h1,
    output logic [7:0][4:0]             h2,
    output logic [7:0][5:0]             level,
    output logic [7:0]                  cal_short,
    output logic [7:0]                  tap_en,
    output logic [7:0]                  err_en,
    output logic [7:0]                  wck_en,

    // register port
    input  logic [7:0]                  reg_addr,
    input  logic [15:0]                 reg_wdata,
    input  logic                        reg_write,
    output logic [15:0]                 reg_rdata,

    // mission data
    output logic [7:0][15:0]            rx_data,
    output logic [7:0]                  rx_valid
);

    localparam int SLICES = 8;

    logic clk_rst_n;

    havrix_reset_sync controller_reset (.clk(clk), .rst_n(rst_n), .rst_out_n(clk_rst_n));

    // ---------------------------------------------------------------------------
    // Register block
    // ---------------------------------------------------------------------------

    logic [SLICES-1:0]                training, trims_found, taps_found;
    logic [SLICES-1:0][TRIM_BITS-1:0] found_even, found_odd, found_error;
    logic [SLICES-1:0][5:0]           found_h1, found_level;
    logic [SLICES-1:0][4:0]           found_h2;
    logic [SLICES-1:0][15:0]          status, prbs_errors, train_cycles;

    logic [SLICES-1:0][4:0]           odt_set;
    logic [SLICES-1:0][5:0]           vref_set, dly_set, h1_set, level_set;
    logic [SLICES-1:0][2:0]           ctle_set;
    logic [SLICES-1:0][4:0]           h2_set;
    logic [SLICES-1:0][TRIM_BITS-1:0] trim_even_set, trim_odd_set, trim_error_set;
    logic [SLICES-1:0]                start, pattern_ready, short_mode, prbs_loopback, prbs_inject;

    havrix_registers #(.SLICES(SLICES), .TRIM_BITS(TRIM_BITS)) registers (
        .clk(clk), .rst_n(clk_rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
        .training(training), .trims_found(trims_found),
        .found_even(found_even), .found_odd(found_odd), .found_error(found_error),
        .taps_found(taps_found), .found_h1(found_h1), .found_h2(found_h2), .found_level(found_level),
        .status(status), .prbs_errors(prbs_errors), .train_cycles(train_cycles),
        .odt(odt_set), .vref_code(vref_set), .ctle_code(ctle_set), .dly(dly_set),
        .trim_even(trim_even_set), .trim_odd(trim_odd_set), .trim_err(trim_error_set),
        .h1(h1_set), .h2(h2_set), .level(level_set),
        .start(start), .pattern_ready(pattern_ready), .short_mode(short_mode),
        .prbs_loopback(prbs_loopback), .prbs_inject(prbs_inject));

    // ---------------------------------------------------------------------------
    // Slices
    // ---------------------------------------------------------------------------

    for (genvar s = 0; s < SLICES; s++) begin : slice
        logic [17:0] pair;
        logic        pair_valid, filled;
        logic        cal_done, cal_timeout, adapt_done, adapt_timeout, prbs_lock;
        logic [2:0]  phase;

        havrix_word_fifo fifo (
            .word_clk(word_clk[s]), .rst_n(rst_n), .dout(dout[s]), .eout(eout[s]),
            .clk(clk), .clk_rst_n(clk_rst_n),
            .pair(pair), .pair_valid(pair_valid), .filled(filled));

        havrix_engine #(.TRIM_BITS(TRIM_BITS)) engine (
            .clk(clk), .rst_n(clk_rst_n),
            .start(start[s]), .pattern_ready(pattern_ready[s]), .short_mode(short_mode[s]),
            .prbs_loopback(prbs_loopback[s]), .prbs_inject(prbs_inject[s]),
            .pair(pair), .pair_valid(pair_valid), .filled(filled),
            .odt_set(odt_set[s]), .vref_set(vref_set[s]), .ctle_set(ctle_set[s]), .dly_set(dly_set[s]),
            .trim_even_set(trim_even_set[s]), .trim_odd_set(trim_odd_set[s]), .trim_error_set(trim_error_set[s]),
            .h1_set(h1_set[s]), .h2_set(h2_set[s]), .level_set(level_set[s]),
            .odt(odt[s]), .vref_code(vref_code[s]), .ctle_code(ctle_code[s]), .dly(dly[s]),
            .trim_even(trim_even[s]), .trim_odd(trim_odd[s]), .trim_err(trim_err[s]),
            .h1(h1[s]), .h2(h2[s]), .level(level[s]),
            .cal_short(cal_short[s]), .tap_en(tap_en[s]), .err_en(err_en[s]), .wck_en(wck_en[s]),
            .training(training[s]), .trims_found(trims_found[s]),
            .found_even(found_even[s]), .found_odd(found_odd[s]), .found_error(found_error[s]),
            .taps_found(taps_found[s]), .found_h1(found_h1[s]), .found_h2(found_h2[s]),
            .found_level(found_level[s]),
            .cal_done(cal_done), .cal_timeout(cal_timeout), .adapt_done(adapt_done),
            .adapt_timeout(adapt_timeout), .prbs_lock(prbs_lock), .prbs_errors(prbs_errors[s]),
            .train_cycles(train_cycles[s]), .phase(phase),
            .rx_data(rx_data[s]), .rx_valid(rx_valid[s]));

        assign status[s] = {5'b0, phase, 3'b0, prbs_lock, adapt_timeout, adapt_done, cal_timeout, cal_done};
    end

endmodule
