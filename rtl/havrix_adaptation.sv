// ==============================================================================
// havrix_adaptation.sv -- sign-sign LMS of level, h1 and h2
// ==============================================================================
`timescale 1ps/1fs

module havrix_adaptation (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [17:0] pair,
    input  logic        pair_valid,
    output logic [5:0]  level,
    output logic [5:0]  h1,
    output logic [4:0]  h2,
    output logic        done,
    output logic        timeout
);

    localparam int VOTE_THRESHOLD = 16;
    localparam int STABLE_STEPS   = 16;
    localparam int SETTLE_CYCLES  = 16;
    localparam int STEP_LIMIT     = 192;
    localparam int IDLE_LIMIT     = 16;
    localparam int LEVEL_MAX      = 63;
    localparam int H1_MAX         = 63;
    localparam int H2_MAX         = 31;

    logic       settling;
    logic [4:0] settle;
    logic [7:0] steps;
    logic [4:0] idle_steps;
    logic       check;

    logic signed [7:0] level_votes, h1_votes, h2_votes;

    // ---------------------------------------------------------------------------
    // Votes of one pair
    // ---------------------------------------------------------------------------

    // each word of the pair: d[n] = dout6, d[n-1] = dout5, d[n-2] = dout4, e = eout
    logic signed [2:0] level_now, h1_now, h2_now;
    logic [7:0]        word;
    logic              error_bit;

    always_comb begin
        level_now = '0;
        h1_now    = '0;
        h2_now    = '0;
        for (int w = 0; w < 2; w++) begin
            word      = pair[8 * w +: 8];
            error_bit = pair[16 + w];
            if (word[6]) begin
                level_now = level_now + (error_bit ? 3'sd1 : -3'sd1);
                h1_now    = h1_now + ((error_bit == word[5]) ? 3'sd1 : -3'sd1);
                h2_now    = h2_now + ((error_bit == word[4]) ? 3'sd1 : -3'sd1);
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Step boundaries and activity
    // ---------------------------------------------------------------------------

    logic counting, window_end, window_active;

    assign counting = run && !done && !timeout && !settling;

    havrix_activity activity (
        .clk(clk), .rst_n(rst_n), .restart(!counting), .bits(pair[15:0]), .valid(pair_valid),
        .window_end(window_end), .window_active(window_active));

    // ---------------------------------------------------------------------------
    // Code moves at the end of a step
    // ---------------------------------------------------------------------------

    logic signed [7:0] level_sum, h1_sum, h2_sum;
    logic [5:0]        level_next, h1_next;
    logic [4:0]        h2_next;
    logic              level_move, h1_move, h2_move;

    function automatic logic crossed(input logic signed [7:0] sum);
        return sum >= 8'sd16 || sum <= -8'sd16;
    endfunction

    always_comb begin
        level_sum  = level_votes + 8'(level_now);
        h1_sum     = h1_votes + 8'(h1_now);
        h2_sum     = h2_votes + 8'(h2_now);
        level_move = crossed(level_sum);
        h1_move    = crossed(h1_sum);
        h2_move    = crossed(h2_sum);

        level_next = level;
        if (level_move && !level_sum[7] && level != 6'(LEVEL_MAX)) level_next = level + 6'd1;
        if (level_move &&  level_sum[7] && level != '0)            level_next = level - 6'd1;
        h1_next = h1;
        if (h1_move && !h1_sum[7] && h1 != 6'(H1_MAX)) h1_next = h1 + 6'd1;
        if (h1_move &&  h1_sum[7] && h1 != '0)         h1_next = h1 - 6'd1;
        h2_next = h2;
        if (h2_move && !h2_sum[7] && h2 != 5'(H2_MAX)) h2_next = h2 + 5'd1;
        if (h2_move &&  h2_sum[7] && h2 != '0)         h2_next = h2 - 5'd1;
    end

    // ---------------------------------------------------------------------------
    // History of the last 16 active steps
    // ---------------------------------------------------------------------------

    logic [5:0] level_history [STABLE_STEPS];
    logic [5:0] h1_history    [STABLE_STEPS];
    logic [4:0] h2_history    [STABLE_STEPS];
    logic [4:0] history_fill;
    logic       stable;

    always_comb begin
        logic [5:0] level_low, level_high, h1_low, h1_high;
        logic [4:0] h2_low, h2_high;
        level_low  = level_history[0];
        level_high = level_history[0];
        h1_low     = h1_history[0];
        h1_high    = h1_history[0];
        h2_low     = h2_history[0];
        h2_high    = h2_history[0];
        for (int i = 1; i < STABLE_STEPS; i++) begin
            if (level_history[i] < level_low)  level_low  = level_history[i];
            if (level_history[i] > level_high) level_high = level_history[i];
            if (h1_history[i] < h1_low)        h1_low     = h1_history[i];
            if (h1_history[i] > h1_high)       h1_high    = h1_history[i];
            if (h2_history[i] < h2_low)        h2_low     = h2_history[i];
            if (h2_history[i] > h2_high)       h2_high    = h2_history[i];
        end
        stable = history_fill == 5'(STABLE_STEPS) && level_high - level_low <= 6'd2 &&
                 h1_high - h1_low <= 6'd2 && h2_high - h2_low <= 5'd2;
    end

    // ---------------------------------------------------------------------------
    // Steps
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level        <= '0;
            h1           <= '0;
            h2           <= '0;
            level_votes  <= '0;
            h1_votes     <= '0;
            h2_votes     <= '0;
            settling     <= 1'b0;
            settle       <= '0;
            steps        <= '0;
            idle_steps   <= '0;
            check        <= 1'b0;
            history_fill <= '0;
            done         <= 1'b0;
            timeout      <= 1'b0;
            for (int i = 0; i < STABLE_STEPS; i++) begin
                level_history[i] <= '0;
                h1_history[i]    <= '0;
                h2_history[i]    <= '0;
            end
        end else if (!run) begin
            level        <= '0;
            h1           <= '0;
            h2           <= '0;
            level_votes  <= '0;
            h1_votes     <= '0;
            h2_votes     <= '0;
            settling     <= 1'b0;
            settle       <= '0;
            steps        <= '0;
            idle_steps   <= '0;
            check        <= 1'b0;
            history_fill <= '0;
            done         <= 1'b0;
            timeout      <= 1'b0;
        end else if (!done && !timeout) begin
            // one cycle after a step, when the history holds it
            check <= 1'b0;
            if (check) begin
                if (stable)
                    done <= 1'b1;
                else if (idle_steps == 5'(IDLE_LIMIT) || steps == 8'(STEP_LIMIT))
                    timeout <= 1'b1;
            end

            if (settling) begin
                settle <= settle + 5'd1;
                if (settle == 5'(SETTLE_CYCLES - 1))
                    settling <= 1'b0;
            end else if (pair_valid) begin
                if (!window_end) begin
                    level_votes <= level_sum;
                    h1_votes    <= h1_sum;
                    h2_votes    <= h2_sum;
                end else begin
                    steps <= steps + 8'd1;
                    check <= 1'b1;
                    if (window_active) begin
                        idle_steps  <= '0;
                        level       <= level_next;
                        h1          <= h1_next;
                        h2          <= h2_next;
                        level_votes <= level_move ? '0 : level_sum;
                        h1_votes    <= h1_move ? '0 : h1_sum;
                        h2_votes    <= h2_move ? '0 : h2_sum;
                        for (int i = STABLE_STEPS - 1; i > 0; i--) begin
                            level_history[i] <= level_history[i - 1];
                            h1_history[i]    <= h1_history[i - 1];
                            h2_history[i]    <= h2_history[i - 1];
                        end
                        level_history[0] <= level_next;
                        h1_history[0]    <= h1_next;
                        h2_history[0]    <= h2_next;
                        if (history_fill != 5'(STABLE_STEPS))
                            history_fill <= history_fill + 5'd1;
                        if (level_next != level || h1_next != h1 || h2_next != h2) begin
                            settling <= 1'b1;
                            settle   <= '0;
                        end
                    end else begin
                        idle_steps   <= idle_steps + 5'd1;
                        level_votes  <= '0;
                        h1_votes     <= '0;
                        h2_votes     <= '0;
                        history_fill <= '0;
                    end
                end
            end
        end
    end

endmodule
