// ==============================================================================
// havrix_engine.sv -- training sequencer of one slice
// ==============================================================================
`timescale 1ps/1fs

module havrix_engine #(
    parameter int TRIM_BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // controls from the register block
    input  logic                 start,
    input  logic                 pattern_ready,
    input  logic                 short_mode,
    input  logic                 prbs_loopback,
    input  logic                 prbs_inject,

    // pairs from the slice's FIFO
    input  logic [17:0]          pair,
    input  logic                 pair_valid,
    input  logic                 filled,

    // codes held in the register block
    input  logic [4:0]           odt_set,
    input  logic [5:0]           vref_set,
    input  logic [2:0]           ctle_set,
    input  logic [5:0]           dly_set,
    input  logic [TRIM_BITS-1:0] trim_even_set,
    input  logic [TRIM_BITS-1:0] trim_odd_set,
    input  logic [TRIM_BITS-1:0] trim_error_set,
    input  logic [5:0]           h1_set,
    input  logic [4:0]           h2_set,
    input  logic [5:0]           level_set,

    // static levels to the slice
    output logic [4:0]           odt,
    output logic [5:0]           vref_code,
    output logic [2:0]           ctle_code,
    output logic [5:0]           dly,
    output logic [TRIM_BITS-1:0] trim_even,
    output logic [TRIM_BITS-1:0] trim_odd,
    output logic [TRIM_BITS-1:0] trim_err,
    output logic [5:0]           h1,
    output logic [4:0]           h2,
    output logic [5:0]           level,
    output logic                 cal_short,
    output logic                 tap_en,
    output logic                 err_en,
    output logic                 wck_en,

    // trained codes back to the register block
    output logic                 training,
    output logic                 trims_found,
    output logic [TRIM_BITS-1:0] found_even,
    output logic [TRIM_BITS-1:0] found_odd,
    output logic [TRIM_BITS-1:0] found_error,
    output logic                 taps_found,
    output logic [5:0]           found_h1,
    output logic [4:0]           found_h2,
    output logic [5:0]           found_level,

    // status
    output logic                 cal_done,
    output logic                 cal_timeout,
    output logic                 adapt_done,
    output logic                 adapt_timeout,
    output logic                 prbs_lock,
    output logic [15:0]          prbs_errors,
    output logic [15:0]          train_cycles,
    output logic [2:0]           phase,

    // mission data
    output logic [15:0]          rx_data,
    output logic                 rx_valid
);

    // cycle limits, all on the controller clock
    localparam int STROBE_LIMIT   = 1024;
    localparam int SETTLE_CYCLES  = 750;
    localparam int CAL_LIMIT      = 12288;
    localparam int WAIT_LIMIT     = SETTLE_CYCLES + 2048;
    localparam int ADAPT_LIMIT    = 12288;
    // a strobe that stops mid-training ends the phase after this many cycles without a pair
    localparam int STARVED_LIMIT  = 256;

    localparam logic [2:0] IDLE = 3'd0, STROBE = 3'd1, CALIBRATE = 3'd2, PATTERN = 3'd3,
                           ADAPT = 3'd4, MISSION = 3'd5, STOPPED = 3'd6;

    logic [2:0]  phase_next;
    logic [13:0] phase_cycles;
    logic        settled;
    logic [8:0]  starved;

    assign training = phase == STROBE || phase == CALIBRATE || phase == PATTERN || phase == ADAPT;
    assign settled  = phase_cycles >= 14'(SETTLE_CYCLES);

    // cycles without a pair in calibration, the pattern wait and adaptation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            starved <= '0;
        else if (pair_valid || phase == IDLE || phase == STROBE || phase == MISSION || phase == STOPPED)
            starved <= '0;
        else if (starved != 9'(STARVED_LIMIT))
            starved <= starved + 9'd1;
    end

    // ---------------------------------------------------------------------------
    // Calibration, activity and adaptation
    // ---------------------------------------------------------------------------

    // each block sees the pairs only in its own phase, so the others stay still
    logic [17:0] cal_pair, pattern_pair, adapt_pair;
    logic        cal_valid, pattern_valid, adapt_valid;

    assign cal_pair      = phase == CALIBRATE ? pair : '0;
    assign pattern_pair  = phase == PATTERN   ? pair : '0;
    assign adapt_pair    = phase == ADAPT     ? pair : '0;
    assign cal_valid     = phase == CALIBRATE && pair_valid;
    assign pattern_valid = phase == PATTERN   && pair_valid;
    assign adapt_valid   = phase == ADAPT     && pair_valid;

    logic [TRIM_BITS-1:0] cal_even, cal_odd, cal_error;
    logic                 cal_finished, cal_accepted;

    havrix_calibration #(.TRIM_BITS(TRIM_BITS)) calibration (
        .clk(clk), .rst_n(rst_n), .run(phase == CALIBRATE && settled),
        .pair(cal_pair), .pair_valid(cal_valid),
        .trim_even(cal_even), .trim_odd(cal_odd), .trim_error(cal_error),
        .done(cal_finished), .accepted(cal_accepted));

    logic window_end, window_active;

    havrix_activity pattern_activity (
        .clk(clk), .rst_n(rst_n), .restart(!(phase == PATTERN && settled)),
        .bits(pattern_pair[15:0]), .valid(pattern_valid),
        .window_end(window_end), .window_active(window_active));

    logic [5:0] adapt_level, adapt_h1;
    logic [4:0] adapt_h2;
    logic       adapt_finished, adapt_expired;

    havrix_adaptation adaptation (
        .clk(clk), .rst_n(rst_n), .run(phase == ADAPT),
        .pair(adapt_pair), .pair_valid(adapt_valid),
        .level(adapt_level), .h1(adapt_h1), .h2(adapt_h2),
        .done(adapt_finished), .timeout(adapt_expired));

    // the register block takes the trained codes at the edge that leaves the phase, so the codes
    // to the slice never fall back to the old register values for a cycle
    assign trims_found = !start && phase == CALIBRATE && phase_next == PATTERN;
    assign taps_found  = !start && phase == ADAPT && phase_next == MISSION;
    assign found_even  = cal_even;
    assign found_odd   = cal_odd;
    assign found_error = cal_error;
    assign found_h1    = adapt_h1;
    assign found_h2    = adapt_h2;
    assign found_level = adapt_level;

    // ---------------------------------------------------------------------------
    // Phases
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            phase_cycles  <= '0;
            cal_done      <= 1'b0;
            cal_timeout   <= 1'b0;
            adapt_done    <= 1'b0;
            adapt_timeout <= 1'b0;
            train_cycles  <= '0;
        end else begin
            if (phase != phase_next)
                phase_cycles <= '0;
            else if (phase_cycles != '1)
                phase_cycles <= phase_cycles + 14'd1;

            if (start) begin
                cal_done      <= 1'b0;
                cal_timeout   <= 1'b0;
                adapt_done    <= 1'b0;
                adapt_timeout <= 1'b0;
                train_cycles  <= '0;
            end else begin
                if ((phase == CALIBRATE || phase == PATTERN || phase == ADAPT) && train_cycles != '1)
                    train_cycles <= train_cycles + 16'd1;
                if (phase == STROBE && phase_next == STOPPED)
                    cal_timeout <= 1'b1;
                if (phase == CALIBRATE && phase_next == STOPPED)
                    cal_timeout <= 1'b1;
                if (trims_found)
                    cal_done <= 1'b1;
                if ((phase == PATTERN || phase == ADAPT) && phase_next == STOPPED)
                    adapt_timeout <= 1'b1;
                if (taps_found)
                    adapt_done <= 1'b1;
            end
            phase <= phase_next;
        end
    end

    always_comb begin
        phase_next = phase;
        if (start) begin
            phase_next = STROBE;
        end else begin
            case (phase)
                STROBE:
                    if (filled)
                        phase_next = CALIBRATE;
                    else if (phase_cycles == 14'(STROBE_LIMIT - 1))
                        phase_next = STOPPED;
                CALIBRATE:
                    if (cal_finished)
                        phase_next = cal_accepted ? PATTERN : STOPPED;
                    else if (phase_cycles == 14'(CAL_LIMIT - 1) || starved == 9'(STARVED_LIMIT))
                        phase_next = STOPPED;
                PATTERN:
                    if (window_end && window_active && pattern_ready)
                        phase_next = ADAPT;
                    else if (phase_cycles == 14'(WAIT_LIMIT - 1) || starved == 9'(STARVED_LIMIT))
                        phase_next = STOPPED;
                ADAPT:
                    if (adapt_finished)
                        phase_next = MISSION;
                    else if (adapt_expired || phase_cycles == 14'(ADAPT_LIMIT - 1) || starved == 9'(STARVED_LIMIT))
                        phase_next = STOPPED;
                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Codes to the slice
    // ---------------------------------------------------------------------------

    // short_mode and code writes act only in mission; the register block holds writes made in training
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            odt       <= '0;
            vref_code <= '0;
            ctle_code <= '0;
            dly       <= '0;
            trim_even <= TRIM_BITS'(1) << (TRIM_BITS - 1);
            trim_odd  <= TRIM_BITS'(1) << (TRIM_BITS - 1);
            trim_err  <= TRIM_BITS'(1) << (TRIM_BITS - 1);
            h1        <= '0;
            h2        <= '0;
            level     <= '0;
            cal_short <= 1'b0;
            tap_en    <= 1'b0;
            err_en    <= 1'b0;
            wck_en    <= 1'b0;
        end else begin
            odt       <= odt_set;
            vref_code <= vref_set;
            ctle_code <= ctle_set;
            dly       <= dly_set;
            trim_even <= trim_even_set;
            trim_odd  <= trim_odd_set;
            trim_err  <= trim_error_set;
            h1        <= h1_set;
            h2        <= h2_set;
            level     <= level_set;
            cal_short <= 1'b0;
            tap_en    <= 1'b0;
            err_en    <= 1'b0;
            wck_en    <= phase != IDLE;
            case (phase)
                CALIBRATE: begin
                    odt       <= '1;
                    trim_even <= cal_even;
                    trim_odd  <= cal_odd;
                    trim_err  <= cal_error;
                    h1        <= '0;
                    h2        <= '0;
                    level     <= '0;
                    cal_short <= 1'b1;
                    err_en    <= 1'b1;
                end
                PATTERN, ADAPT: begin
                    h1     <= adapt_h1;
                    h2     <= adapt_h2;
                    level  <= adapt_level;
                    tap_en <= 1'b1;
                    err_en <= 1'b1;
                end
                MISSION: begin
                    if (short_mode)
                        ctle_code <= '0;
                    tap_en <= !short_mode;
                    err_en <= !short_mode;
                end
                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Mission data and PRBS
    // ---------------------------------------------------------------------------

    logic [15:0] generated, checked;
    logic        checked_valid;
    logic        loopback_held;

    assign checked       = phase != MISSION ? '0 : prbs_loopback ? generated : pair[15:0];
    assign checked_valid = phase == MISSION && (prbs_loopback || pair_valid);

    // the checker starts again whenever its source changes between the line and the generator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            loopback_held <= 1'b0;
        else
            loopback_held <= prbs_loopback;
    end

    havrix_prbs_gen prbs_generator (
        .clk(clk), .rst_n(rst_n), .enable(phase == MISSION && prbs_loopback), .inject(prbs_inject),
        .bits(generated));

    havrix_prbs_check prbs_checker (
        .clk(clk), .rst_n(rst_n), .enable(phase == MISSION && prbs_loopback == loopback_held),
        .bits(checked), .valid(checked_valid),
        .lock(prbs_lock), .errors(prbs_errors));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_data  <= '0;
            rx_valid <= 1'b0;
        end else begin
            rx_valid <= phase == MISSION && pair_valid;
            if (phase == MISSION && pair_valid)
                rx_data <= pair[15:0];
        end
    end

endmodule
