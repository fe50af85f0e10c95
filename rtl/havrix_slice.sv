// ==============================================================================
// havrix_slice.sv -- training state, codes and mission data of one slice
// ==============================================================================
`timescale 1ps/1fs

module havrix_slice #(
    parameter int TRIM_BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // pairs from the slice's FIFO
    input  logic [17:0]          pair,
    input  logic                 pair_valid,
    input  logic                 reading,
    input  logic                 filled,
    input  logic                 overflow,

    // sequencer
    input  logic                 start,
    input  logic [2:0]           phase,
    input  logic                 training,
    input  logic                 counting,
    input  logic                 count_first,
    input  logic                 clearing,
    input  logic                 phase_end,
    input  logic [1:0]           slicer,
    input  logic [17:0]          count_mask,
    input  logic                 count_mission,

    // end-of-step unit: this slice's turn, and the unit's results
    input  logic                 take,
    input  logic [2:0]           op,
    input  logic [TRIM_BITS-1:0] trim_next,
    input  logic                 trim_load,
    input  logic                 trims_accepted,
    input  logic                 trim_refused,
    input  logic                 ready_next,
    input  logic                 active,
    input  logic [5:0]           level_next,
    input  logic [5:0]           h1_next,
    input  logic [4:0]           h2_next,
    input  logic                 converged,
    input  logic                 idle_expired,

    // state for the unit
    output logic [15:0]          count,
    output logic [11:0]          last,
    output logic [TRIM_BITS-1:0] trim_tested,
    output logic                 pattern_ready,
    output logic [1:0]           level_move,
    output logic [1:0]           h1_move,
    output logic [1:0]           h2_move,

    // goals of the phases, for the sequencer
    output logic                 dropped,
    output logic                 ready,
    output logic                 adapt_done,

    // register port
    input  logic                 code_write,
    input  logic [9:0]           code_field,
    input  logic [12:0]          read_field,
    input  logic [15:0]          write_data,
    input  logic                 control_write,
    output logic [15:0]          readback,

    // the lane's PRBS generator
    input  logic [15:0]          generated,

    // codes and controls to the slice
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

    // mission data
    output logic [15:0]          rx_data,
    output logic                 rx_valid
);

    localparam logic [2:0] IDLE = 3'd0, STROBE = 3'd1, CALIBRATE = 3'd2, PATTERN = 3'd3,
                           ADAPT = 3'd4, MISSION = 3'd5, STOPPED = 3'd6;
    localparam logic [2:0] OP_SEARCH = 3'd1, OP_ACCEPT = 3'd2, OP_READY = 3'd3, OP_ADAPT = 3'd4;
    localparam logic [1:0] EVEN = 2'd0, ODD = 2'd1;

    localparam logic [TRIM_BITS-1:0] CENTRE = TRIM_BITS'(1) << (TRIM_BITS - 1);

    logic        cal_done, cal_timeout, adapt_timeout, refused, overflowed;
    logic        short_mode, prbs_loopback, prbs_inject, prbs_lock, prbs_relock, count_errors;
    logic        in_calibration, adapting, in_mission;
    logic [4:0]  odt_code;
    logic [2:0]  ctle_setting;
    logic [15:0] status;
    logic [16:0] count_total;

    assign dropped        = cal_timeout || adapt_timeout;
    assign in_calibration = phase == CALIBRATE && !dropped;
    assign adapting       = (phase == PATTERN || phase == ADAPT) && !dropped;
    assign in_mission     = phase == MISSION && !dropped;
    assign trim_tested    = slicer == EVEN ? trim_even : slicer == ODD ? trim_odd : trim_err;

    // ---------------------------------------------------------------------------
    // Counts of a step
    // ---------------------------------------------------------------------------

    // calibration counts the ones of the slicer under test, the other phases every data bit,
    // mission the checker's wrong bits
    logic [17:0] counted;
    logic [15:0] changes;
    logic [4:0]  ones, transitions;
    logic        last_bit;

    // the checker's wrong bits share the adder tree in mission
    logic [15:0] wrong_bits;

    assign counted = count_mission ? {2'b00, wrong_bits} : pair & count_mask;

    assign changes = {pair[15:1] ^ pair[14:0], !count_first && (pair[0] ^ last_bit)};

    // sums written out, which simulate far faster than a loop
    assign ones = 5'(counted[0])  + 5'(counted[1])  + 5'(counted[2])  + 5'(counted[3])  + 5'(counted[4])  +
                  5'(counted[5])  + 5'(counted[6])  + 5'(counted[7])  + 5'(counted[8])  + 5'(counted[9])  +
                  5'(counted[10]) + 5'(counted[11]) + 5'(counted[12]) + 5'(counted[13]) + 5'(counted[14]) +
                  5'(counted[15]) + 5'(counted[16]) + 5'(counted[17]);
    assign transitions = 5'(changes[0])  + 5'(changes[1])  + 5'(changes[2])  + 5'(changes[3])  +
                         5'(changes[4])  + 5'(changes[5])  + 5'(changes[6])  + 5'(changes[7])  +
                         5'(changes[8])  + 5'(changes[9])  + 5'(changes[10]) + 5'(changes[11]) +
                         5'(changes[12]) + 5'(changes[13]) + 5'(changes[14]) + 5'(changes[15]);

    // Votes of a pair. Each word votes when its dout6 (d[n]) is one: level by e, h1 by e times
    // d[n-1] (dout5), h2 by e times d[n-2] (dout4), each bit taken as +1 or -1. A pair adds its
    // votes plus 2 (0 to 4), and a step's count starts 64 below the carried votes, since a step
    // counts exactly 32 pairs.
    logic [7:0] older, newer;
    logic [7:0] level_votes, h1_votes, h2_votes;
    logic [2:0] level_now, h1_now, h2_now;

    assign older = pair[7:0];
    assign newer = pair[15:8];

    function automatic logic [2:0] vote(input logic [1:0] agree, input logic [1:0] counts);
        return 3'({counts[0] && agree[0], !counts[0]}) + 3'({counts[1] && agree[1], !counts[1]});
    endfunction

    // votes less 64, which only changes the top two bits
    function automatic logic [7:0] below(input logic [7:0] votes);
        return {votes[7:6] + 2'b11, votes[5:0]};
    endfunction

    assign level_now = vote({pair[17], pair[16]}, {newer[6], older[6]});
    assign h1_now    = vote({pair[17] == newer[5], pair[16] == older[5]}, {newer[6], older[6]});
    assign h2_now    = vote({pair[17] == newer[4], pair[16] == older[4]}, {newer[6], older[6]});

    always_ff @(posedge clk) begin
        last_bit <= pair[15];
    end

    // a code moves when its votes reach 16 either way
    function automatic logic [1:0] threshold(input logic [7:0] votes);
        return {$signed(votes) >= 8'sd16, $signed(votes) <= -8'sd16};
    endfunction

    assign level_move = threshold(level_votes);
    assign h1_move    = threshold(h1_votes);
    assign h2_move    = threshold(h2_votes);

    // In mission the count holds the checker's errors from its first lock, saturating at 16 bits.
    // It holds through a relock, so the errors of a slipped bit stay counted.
    assign count_total = 17'(count) + 17'(ones);

    // the sequencer's wait after reset clears both counts
    always_ff @(posedge clk) begin
        if (phase == MISSION) begin
            if (!prbs_lock && !prbs_relock)
                count <= '0;
            else if (count_errors)
                count <= count_total[16] ? 16'hffff : count_total[15:0];
        end else if (clearing) begin
            count <= '0;
            if (phase != CALIBRATE)
                last <= '0;
        end else if (counting && pair_valid) begin
            count <= count_total[15:0];
            if (phase != CALIBRATE)
                last <= 12'(last[9:0] + 10'(transitions));
        end
        if (take && (op == OP_SEARCH || op == OP_ACCEPT))
            last <= count[11:0];
    end

    // the votes start again outside adaptation, which covers reset too
    always_ff @(posedge clk) begin
        if (phase != ADAPT) begin
            level_votes <= -8'sd64;
            h1_votes    <= -8'sd64;
            h2_votes    <= -8'sd64;
        end else if (take && op == OP_ADAPT) begin
            level_votes <= !active || level_move != '0 ? -8'sd64 : below(level_votes);
            h1_votes    <= !active || h1_move != '0 ? -8'sd64 : below(h1_votes);
            h2_votes    <= !active || h2_move != '0 ? -8'sd64 : below(h2_votes);
        end else if (counting && pair_valid) begin
            level_votes <= level_votes + 8'(level_now);
            h1_votes    <= h1_votes + 8'(h1_now);
            h2_votes    <= h2_votes + 8'(h2_now);
        end
    end

    // ---------------------------------------------------------------------------
    // Flags
    // ---------------------------------------------------------------------------

    logic taking;

    // a slice with a flag, or adapted, takes no more results
    assign taking = take && !dropped && !(op == OP_ADAPT && adapt_done);

    always_ff @(posedge clk) begin
        if (!rst_n || start) begin
            cal_done      <= 1'b0;
            cal_timeout   <= 1'b0;
            adapt_done    <= 1'b0;
            adapt_timeout <= 1'b0;
            ready         <= 1'b0;
        end else if (!dropped) begin
            // a FIFO that runs dry while counting means the strobe stopped
            if (phase == STROBE && phase_end && !filled)
                cal_timeout <= 1'b1;
            if (counting && !pair_valid && phase == CALIBRATE)
                cal_timeout <= 1'b1;
            if (counting && !pair_valid && !adapt_done && (phase == PATTERN || phase == ADAPT))
                adapt_timeout <= 1'b1;

            // a pair dropped at a full FIFO stops the slice as a stopped strobe would
            if (overflow && (phase == STROBE || phase == CALIBRATE))
                cal_timeout <= 1'b1;
            if (overflow && !adapt_done && (phase == PATTERN || phase == ADAPT))
                adapt_timeout <= 1'b1;

            if (taking && trim_refused)
                cal_timeout <= 1'b1;
            if (taking && trims_accepted && slicer == 2'd2)
                cal_done <= 1'b1;
            if (taking && op == OP_READY && ready_next)
                ready <= 1'b1;
            if (phase == PATTERN && phase_end && !ready)
                adapt_timeout <= 1'b1;
            if (taking && op == OP_ADAPT) begin
                if (converged)
                    adapt_done <= 1'b1;
                if (idle_expired)
                    adapt_timeout <= 1'b1;
            end
            if (phase == ADAPT && phase_end && !adapt_done)
                adapt_timeout <= 1'b1;
        end
    end

    // ---------------------------------------------------------------------------
    // Code registers: written by the host outside training, by training within it
    // ---------------------------------------------------------------------------

    // The trim, tap and level buses carry the unit's results in training and the host's data
    // outside it, so every code register has one source.
    logic       entering, adapted;
    logic [9:0] host;

    assign entering = phase == STROBE && phase_end && filled && !dropped && !start;
    assign adapted  = taking && op == OP_ADAPT;
    assign host     = code_field & {10{code_write}};

    always_ff @(posedge clk) begin
        if (!rst_n || start)
            refused <= 1'b0;
        else if (code_write && training)
            refused <= 1'b1;
    end

    // dropped pairs, in any phase
    always_ff @(posedge clk) begin
        if (!rst_n || start)
            overflowed <= 1'b0;
        else if (overflow)
            overflowed <= 1'b1;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            odt_code     <= '0;
            vref_code    <= '0;
            ctle_setting <= '0;
            dly          <= '0;
            trim_even    <= CENTRE;
            trim_odd     <= CENTRE;
            trim_err     <= CENTRE;
        end else begin
            if (host[0])
                odt_code <= write_data[4:0];
            if (host[1])
                vref_code <= write_data[5:0];
            if (host[2])
                ctle_setting <= write_data[2:0];
            if (host[3])
                dly <= write_data[5:0];
            if (host[4] || (taking && trim_load && slicer == EVEN))
                trim_even <= trim_next;
            if (host[5] || (taking && trim_load && slicer == ODD))
                trim_odd <= trim_next;
            if (host[6] || (taking && trim_load && slicer == 2'd2))
                trim_err <= trim_next;
        end
    end

    // taps and level start from 0, and calibration runs with them off
    always_ff @(posedge clk) begin
        if (!rst_n || entering) begin
            h1     <= '0;
            h2     <= '0;
            level  <= '0;
        end else begin
            if (host[7] || adapted)
                h1 <= h1_next;
            if (host[8] || adapted)
                h2 <= h2_next;
            if (host[9] || adapted)
                level <= level_next;
        end
    end

    // ---------------------------------------------------------------------------
    // Controls and static levels to the slice
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            pattern_ready <= 1'b0;
            short_mode    <= 1'b0;
            prbs_loopback <= 1'b0;
            prbs_inject   <= 1'b0;
        end else begin
            prbs_inject <= control_write && write_data[4];
            if (control_write)
                {prbs_loopback, short_mode, pattern_ready} <= write_data[3:1];
        end
    end

    // short_mode acts only in mission
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            odt       <= '0;
            ctle_code <= '0;
            cal_short <= 1'b0;
            tap_en    <= 1'b0;
            err_en    <= 1'b0;
        end else begin
            odt       <= in_calibration ? 5'h1f : odt_code;
            ctle_code <= in_mission && short_mode ? 3'd0 : ctle_setting;
            cal_short <= in_calibration;
            tap_en    <= adapting || (in_mission && !short_mode);
            err_en    <= in_calibration || adapting || (in_mission && !short_mode);
        end
    end

    // ---------------------------------------------------------------------------
    // Mission data and PRBS
    // ---------------------------------------------------------------------------

    logic [15:0] checked;
    logic        loopback_held;

    // an inject inverts the slice's first generated bit of the cycle
    assign checked = prbs_loopback ? {generated[15:1], generated[0] ^ prbs_inject} : pair[15:0];

    // the pair register also carries training words, which stay off the mission port
    assign rx_data = pair[15:0] & {16{rx_valid}};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            loopback_held <= 1'b0;
            rx_valid      <= 1'b0;
        end else begin
            loopback_held <= prbs_loopback;
            rx_valid      <= in_mission && reading;
        end
    end

    // the checker starts again whenever its source changes between the line and the generator
    havrix_prbs_check prbs_checker (
        .clk(clk), .rst_n(rst_n), .enable(in_mission && prbs_loopback == loopback_held),
        .bits(checked), .valid(prbs_loopback || pair_valid), .wrong_bits(wrong_bits), .wrong(ones),
        .lock(prbs_lock), .relock(prbs_relock), .count_errors(count_errors));

    assign status = {5'b0, dropped ? STOPPED : phase, prbs_relock, overflowed, refused, prbs_lock, adapt_timeout,
                     adapt_done, cal_timeout, cal_done};

    // ---------------------------------------------------------------------------
    // Register read, by the index within the slice's block
    // ---------------------------------------------------------------------------

    assign readback = ({16{read_field[0]}}  & 16'(odt_code))     |
                      ({16{read_field[1]}}  & 16'(vref_code))    |
                      ({16{read_field[2]}}  & 16'(ctle_setting)) |
                      ({16{read_field[3]}}  & 16'(dly))          |
                      ({16{read_field[4]}}  & 16'(trim_even))    |
                      ({16{read_field[5]}}  & 16'(trim_odd))     |
                      ({16{read_field[6]}}  & 16'(trim_err))     |
                      ({16{read_field[7]}}  & 16'(h1))           |
                      ({16{read_field[8]}}  & 16'(h2))           |
                      ({16{read_field[9]}}  & 16'(level))        |
                      ({16{read_field[10]}} & 16'({prbs_loopback, short_mode, pattern_ready, 1'b0})) |
                      ({16{read_field[11]}} & status)            |
                      ({16{read_field[12]}} & count);

endmodule
