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

    localparam int         SLICES = 8;
    localparam logic [2:0] IDLE = 3'd0, STROBE = 3'd1, CALIBRATE = 3'd2, MISSION = 3'd5, OP_ADAPT = 3'd4;

    logic clk_rst_n;

    havrix_reset_sync controller_reset (.clk(clk), .rst_n(rst_n), .rst_out_n(clk_rst_n));

    // ---------------------------------------------------------------------------
    // Register port
    // ---------------------------------------------------------------------------

    logic                             start;
    logic [SLICES-1:0]                code_write, control_write;
    logic [SLICES-1:0][15:0]          readback;
    logic [15:0]                      train_cycles;

    havrix_registers #(.SLICES(SLICES)) registers (
        .clk(clk), .rst_n(clk_rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
        .start(start), .code_write(code_write), .control_write(control_write),
        .readback(readback), .train_cycles(train_cycles));

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic [SLICES-1:0] filled, dropped, ready, adapt_done;
    logic [2:0]        phase, unit_slice, unit_op;
    logic [3:0]        unit_step;
    logic [1:0]        slicer;
    logic              training, counting, count_first, clearing, phase_end, unit_fire, unit_last;
    logic              step_moved, unit_moved;

    havrix_sequencer #(.TRIM_BITS(TRIM_BITS)) sequencer (
        .clk(clk), .rst_n(clk_rst_n), .start(start),
        .all_filled(&filled), .all_ready(&(ready | dropped)), .all_done(&(adapt_done | dropped)),
        .moved(step_moved),
        .phase(phase), .training(training), .counting(counting), .count_first(count_first),
        .clearing(clearing), .phase_end(phase_end), .slicer(slicer),
        .unit_fire(unit_fire), .unit_slice(unit_slice), .unit_op(unit_op),
        .unit_step(unit_step), .unit_last(unit_last),
        .train_cycles(train_cycles));

    // ---------------------------------------------------------------------------
    // End-of-step unit, on one slice a cycle
    // ---------------------------------------------------------------------------

    logic [SLICES-1:0][15:0]          count;
    logic [SLICES-1:0][11:0]          last;
    logic [SLICES-1:0]                pattern_ready;
    logic [SLICES-1:0][TRIM_BITS-1:0] trim_tested;
    logic [SLICES-1:0][1:0]           level_move, h1_move, h2_move;

    logic [TRIM_BITS-1:0] trim_result, trim_next;
    logic                 trim_load, trims_accepted, trim_refused, ready_next, unit_taking;
    logic [5:0]           level_result, h1_result, level_next, h1_next;
    logic [4:0]           h2_result, h2_next;
    logic                 active, converged, idle_expired;

    // whether any slice's code moved in this unit stage, a trim's walk toward half included
    always_ff @(posedge clk) begin
        if (!clk_rst_n || counting)
            step_moved <= 1'b0;
        else if (unit_taking && unit_moved)
            step_moved <= 1'b1;
    end

    // The state of the slice in turn is registered a cycle before the unit takes it, which keeps
    // the slice multiplexer out of the search's compare and choose.
    logic [2:0]           turn;
    logic [11:0]          turn_count, turn_last;
    logic [TRIM_BITS-1:0] turn_trim;
    logic [5:0]           turn_level, turn_h1, turn_moves;
    logic [4:0]           turn_h2;
    logic                 turn_ready, turn_idle;
    logic [15:0]          count_in_turn;

    assign count_in_turn = count[unit_slice];

    // loaded on every clock, since the unit takes it only on the cycle after a load
    always_ff @(posedge clk) begin
        turn       <= unit_slice;
        turn_count <= count_in_turn[11:0];
        turn_last  <= last[unit_slice];
        turn_trim  <= trim_tested[unit_slice];
        turn_level <= level[unit_slice];
        turn_h1    <= h1[unit_slice];
        turn_h2    <= h2[unit_slice];
        turn_moves <= {level_move[unit_slice], h1_move[unit_slice], h2_move[unit_slice]};
        turn_ready <= pattern_ready[unit_slice];
        turn_idle  <= dropped[unit_slice] || (unit_op == OP_ADAPT && adapt_done[unit_slice]);
    end

    // a slice with a flag, or adapted, takes no more results
    assign unit_taking = unit_fire && !turn_idle;

    havrix_step_unit #(.TRIM_BITS(TRIM_BITS)) step_unit (
        .clk(clk), .rst_n(clk_rst_n), .clear(start || (phase == STROBE && phase_end)), .fire(unit_fire),
        .taking(unit_taking), .op(unit_op), .step(unit_step), .last_step(unit_last), .error_slicer(slicer == 2'd2),
        .count(turn_count), .last(turn_last), .trim(turn_trim), .pattern_ready(turn_ready),
        .level_move(turn_moves[5:4]), .h1_move(turn_moves[3:2]), .h2_move(turn_moves[1:0]),
        .level(turn_level), .h1(turn_h1), .h2(turn_h2),
        .trim_next(trim_result), .trim_load(trim_load), .trims_accepted(trims_accepted),
        .trim_refused(trim_refused), .ready(ready_next),
        .level_next(level_result), .h1_next(h1_result), .h2_next(h2_result),
        .active(active), .code_moved(unit_moved), .converged(converged),
        .idle_expired(idle_expired));

    // the unit's results in training, the host's writes outside it
    assign trim_next  = training ? trim_result  : reg_wdata[TRIM_BITS-1:0];
    assign h1_next    = training ? h1_result    : reg_wdata[5:0];
    assign h2_next    = training ? h2_result    : reg_wdata[4:0];
    assign level_next = training ? level_result : reg_wdata[5:0];

    // ---------------------------------------------------------------------------
    // Decode and sources shared by the slices
    // ---------------------------------------------------------------------------

    // Every slice takes its code writes and register reads by these one-hot fields, decoded once
    // for the lane, and the count reads 0 outside mission.
    logic [9:0]  code_field;
    logic [12:0] read_field;
    logic [15:0] generated;
    logic        strobe_on;

    assign code_field = training ? '0 : 10'(1 << reg_addr[3:0]);
    assign read_field = 13'(1 << reg_addr[3:0]) & {phase == MISSION, 12'hfff};

    havrix_prbs_gen prbs_generator (
        .clk(clk), .rst_n(clk_rst_n), .enable(phase == MISSION), .bits(generated));

    always_ff @(posedge clk) begin
        if (!clk_rst_n)
            strobe_on <= 1'b0;
        else
            strobe_on <= phase != IDLE;
    end

    // The bits that each slice counts are chosen here, from registers, to keep the phase and slicer
    // decode out of the count's adder path. They follow the phase a cycle late, which no count
    // sees, because a wait or a unit stage follows every change of phase or slicer.
    logic [17:0] count_mask;
    logic        count_mission;

    always_ff @(posedge clk) begin
        if (!clk_rst_n) begin
            count_mask    <= 18'h0ffff;
            count_mission <= 1'b0;
        end else begin
            count_mask    <= phase != CALIBRATE ? 18'h0ffff :
                             slicer == 2'd0     ? 18'h05555 :
                             slicer == 2'd1     ? 18'h0aaaa : 18'h30000;
            count_mission <= phase == MISSION;
        end
    end

    assign wck_en = {SLICES{strobe_on}};

    // ---------------------------------------------------------------------------
    // Slices
    // ---------------------------------------------------------------------------

    for (genvar s = 0; s < SLICES; s++) begin : slice
        logic [17:0] pair;
        logic        pair_valid, reading, overflow;

        havrix_word_fifo fifo (
            .word_clk(word_clk[s]), .rst_n(rst_n), .dout(dout[s]), .eout(eout[s]),
            .clk(clk), .clk_rst_n(clk_rst_n),
            .pair(pair), .pair_valid(pair_valid), .reading(reading), .filled(filled[s]),
            .start(start), .overflow(overflow));

        havrix_slice #(.TRIM_BITS(TRIM_BITS)) state (
            .clk(clk), .rst_n(clk_rst_n),
            .pair(pair), .pair_valid(pair_valid), .reading(reading), .filled(filled[s]),
            .overflow(overflow), .start(start), .phase(phase), .training(training), .counting(counting),
            .count_first(count_first), .clearing(clearing), .phase_end(phase_end), .slicer(slicer),
            .count_mask(count_mask), .count_mission(count_mission),
            .take(unit_fire && turn == 3'(s)), .op(unit_op),
            .trim_next(trim_next), .trim_load(trim_load), .trims_accepted(trims_accepted),
            .trim_refused(trim_refused), .ready_next(ready_next),
            .active(active), .level_next(level_next), .h1_next(h1_next), .h2_next(h2_next),
            .converged(converged), .idle_expired(idle_expired),
            .count(count[s]), .last(last[s]), .trim_tested(trim_tested[s]),
            .pattern_ready(pattern_ready[s]),
            .level_move(level_move[s]), .h1_move(h1_move[s]), .h2_move(h2_move[s]),
            .dropped(dropped[s]), .ready(ready[s]), .adapt_done(adapt_done[s]),
            .code_write(code_write[s]), .code_field(code_field), .read_field(read_field),
            .write_data(reg_wdata), .control_write(control_write[s]), .readback(readback[s]),
            .generated(generated),
            .odt(odt[s]), .vref_code(vref_code[s]), .ctle_code(ctle_code[s]), .dly(dly[s]),
            .trim_even(trim_even[s]), .trim_odd(trim_odd[s]), .trim_err(trim_err[s]),
            .h1(h1[s]), .h2(h2[s]), .level(level[s]),
            .cal_short(cal_short[s]), .tap_en(tap_en[s]), .err_en(err_en[s]),
            .rx_data(rx_data[s]), .rx_valid(rx_valid[s]));
    end

endmodule
