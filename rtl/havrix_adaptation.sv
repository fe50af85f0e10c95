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

    // ---------------------------------------------------------------------------
    // Votes of one pair
    // ---------------------------------------------------------------------------

    // each word: d[n] = dout6, d[n-1] = dout5, d[n-2] = dout4, e = eout; only d[n] = 1 votes
    logic [7:0]        older, newer;
    logic              older_error, newer_error;
    logic signed [2:0] level_now, h1_now, h2_now;

    assign older       = pair[7:0];
    assign newer       = pair[15:8];
    assign older_error = pair[16];
    assign newer_error = pair[17];

    assign level_now = (older[6] ? (older_error ? 3'sd1 : -3'sd1) : 3'sd0) +
                       (newer[6] ? (newer_error ? 3'sd1 : -3'sd1) : 3'sd0);
    assign h1_now    = (older[6] ? ((older_error == older[5]) ? 3'sd1 : -3'sd1) : 3'sd0) +
                       (newer[6] ? ((newer_error == newer[5]) ? 3'sd1 : -3'sd1) : 3'sd0);
    assign h2_now    = (older[6] ? ((older_error == older[4]) ? 3'sd1 : -3'sd1) : 3'sd0) +
                       (newer[6] ? ((newer_error == newer[4]) ? 3'sd1 : -3'sd1) : 3'sd0);

    // ---------------------------------------------------------------------------
    // Step boundaries and activity
    // ---------------------------------------------------------------------------

    logic       settling;
    logic [4:0] settle;
    logic [7:0] steps;
    logic [4:0] idle_steps;
    logic       check;
    logic       counting, window_end, window_active;

    assign counting = run && !done && !timeout && !settling;

    havrix_activity activity (
        .clk(clk), .rst_n(rst_n), .restart(!counting), .bits(pair[15:0]), .valid(pair_valid),
        .window_end(window_end), .window_active(window_active));

    // ---------------------------------------------------------------------------
    // Code moves at the end of a step
    // ---------------------------------------------------------------------------

    logic signed [7:0] level_votes, h1_votes, h2_votes;
    logic signed [7:0] level_sum, h1_sum, h2_sum;
    logic              level_move, h1_move, h2_move;
    logic [5:0]        level_next, h1_next;
    logic [4:0]        h2_next;

    assign level_sum  = level_votes + 8'(level_now);
    assign h1_sum     = h1_votes + 8'(h1_now);
    assign h2_sum     = h2_votes + 8'(h2_now);
    assign level_move = level_sum >= 8'(VOTE_THRESHOLD) || level_sum <= -8'(VOTE_THRESHOLD);
    assign h1_move    = h1_sum >= 8'(VOTE_THRESHOLD) || h1_sum <= -8'(VOTE_THRESHOLD);
    assign h2_move    = h2_sum >= 8'(VOTE_THRESHOLD) || h2_sum <= -8'(VOTE_THRESHOLD);

    // a code moves one step towards the sign of an accumulator that reached the threshold
    assign level_next = !level_move ? level :
                        !level_sum[7] ? (level == 6'(LEVEL_MAX) ? level : level + 6'd1) :
                        (level == '0 ? level : level - 6'd1);
    assign h1_next    = !h1_move ? h1 :
                        !h1_sum[7] ? (h1 == 6'(H1_MAX) ? h1 : h1 + 6'd1) :
                        (h1 == '0 ? h1 : h1 - 6'd1);
    assign h2_next    = !h2_move ? h2 :
                        !h2_sum[7] ? (h2 == 5'(H2_MAX) ? h2 : h2 + 5'd1) :
                        (h2 == '0 ? h2 : h2 - 5'd1);

    // ---------------------------------------------------------------------------
    // Span of each code over the last 16 active steps
    // ---------------------------------------------------------------------------

    logic [4:0] history_fill;
    logic       push, fresh;
    logic       level_settled, h1_settled, h2_settled;
    logic       stable;

    assign push  = run && !done && !timeout && !settling && pair_valid && window_end && window_active;
    assign fresh = history_fill == '0;

    havrix_dither level_dither (
        .clk(clk), .rst_n(rst_n), .push(push), .fresh(fresh),
        .rise(level_next > level), .fall(level_next < level), .settled(level_settled));
    havrix_dither h1_dither (
        .clk(clk), .rst_n(rst_n), .push(push), .fresh(fresh),
        .rise(h1_next > h1), .fall(h1_next < h1), .settled(h1_settled));
    havrix_dither h2_dither (
        .clk(clk), .rst_n(rst_n), .push(push), .fresh(fresh),
        .rise(h2_next > h2), .fall(h2_next < h2), .settled(h2_settled));

    assign stable = history_fill == 5'(STABLE_STEPS) && level_settled && h1_settled && h2_settled;

    // ---------------------------------------------------------------------------
    // Steps
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level         <= '0;
            h1            <= '0;
            h2            <= '0;
            level_votes   <= '0;
            h1_votes      <= '0;
            h2_votes      <= '0;
            settling      <= 1'b0;
            settle        <= '0;
            steps         <= '0;
            idle_steps    <= '0;
            check         <= 1'b0;
            history_fill  <= '0;
            done          <= 1'b0;
            timeout       <= 1'b0;
        end else if (!run) begin
            if (steps != '0 || done || timeout || level_votes != '0 || h1_votes != '0 || h2_votes != '0) begin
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
            end
        end else if (!done && !timeout) begin
            // one cycle after a step, when the history holds it
            if (check) begin
                check <= 1'b0;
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
                        idle_steps    <= '0;
                        level         <= level_next;
                        h1            <= h1_next;
                        h2            <= h2_next;
                        level_votes   <= level_move ? '0 : level_sum;
                        h1_votes      <= h1_move ? '0 : h1_sum;
                        h2_votes      <= h2_move ? '0 : h2_sum;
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
