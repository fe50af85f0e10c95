// ==============================================================================
// havrix_calibration.sv -- successive-approximation offset trim of three slicers
// ==============================================================================
`timescale 1ps/1fs

module havrix_calibration #(
    parameter int TRIM_BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 run,
    input  logic [17:0]          pair,
    input  logic                 pair_valid,
    output logic [TRIM_BITS-1:0] trim_even,
    output logic [TRIM_BITS-1:0] trim_odd,
    output logic [TRIM_BITS-1:0] trim_error,
    output logic                 done,
    output logic                 accepted
);

    localparam logic [TRIM_BITS-1:0] CENTRE = 1 << (TRIM_BITS - 1);
    localparam logic [TRIM_BITS-1:0] TOP    = '1;

    // step timing in controller cycles: 64 to settle, then 256 pairs counted
    localparam int SETTLE_CYCLES  = 64;
    localparam int COUNT_CYCLES   = 256;

    // 2,048 data decisions (half 1,024) or 512 error decisions (half 256) a step; the bands are
    // three binomial sigmas, 3 sqrt(N) / 2, rounded down because counts are whole
    localparam logic [11:0] HALF_DATA  = 12'd1024;
    localparam logic [11:0] HALF_ERROR = 12'd256;
    localparam logic [11:0] BAND_DATA  = 12'd67;
    localparam logic [11:0] BAND_ERROR = 12'd33;

    localparam logic [1:0] EVEN = 2'd0, ODD = 2'd1, ERROR = 2'd2;

    logic [1:0]           slicer;
    logic [3:0]           step;
    logic [6:0]           settle;
    logic [8:0]           samples;
    logic [11:0]          count;
    logic [TRIM_BITS-1:0] search;
    logic [11:0]          last_count;
    logic                 last_above;
    logic [TRIM_BITS-1:0] found_even, found_odd, found_error;

    // ---------------------------------------------------------------------------
    // Code under test
    // ---------------------------------------------------------------------------

    logic [TRIM_BITS-1:0] probe, trial;

    assign trial = search | (TRIM_BITS'(1) << (TRIM_BITS - 1 - int'(step)));
    assign probe = (step < 4'(TRIM_BITS)) ? trial :
                   (last_above && search != TOP) ? search + 1'b1 : search;

    assign trim_even  = (run && !done && slicer == EVEN)  ? probe : found_even;
    assign trim_odd   = (run && !done && slicer == ODD)   ? probe : found_odd;
    assign trim_error = (run && !done && slicer == ERROR) ? probe : found_error;

    // ---------------------------------------------------------------------------
    // Count of ones
    // ---------------------------------------------------------------------------

    logic [7:0]  even_bits, odd_bits;
    logic [3:0]  ones_now;
    logic [11:0] count_total;

    assign even_bits   = {pair[14], pair[12], pair[10], pair[8], pair[6], pair[4], pair[2], pair[0]};
    assign odd_bits    = {pair[15], pair[13], pair[11], pair[9], pair[7], pair[5], pair[3], pair[1]};
    logic [7:0] counted;

    assign counted  = (slicer == EVEN) ? even_bits : (slicer == ODD) ? odd_bits : {6'b0, pair[17:16]};
    assign ones_now = 4'(counted[0]) + 4'(counted[1]) + 4'(counted[2]) + 4'(counted[3]) +
                      4'(counted[4]) + 4'(counted[5]) + 4'(counted[6]) + 4'(counted[7]);
    assign count_total = count + 12'(ones_now);

    // ---------------------------------------------------------------------------
    // Acceptance of the final pair of codes
    // ---------------------------------------------------------------------------

    logic [11:0]          half, band;
    logic [11:0]          count_low, count_high;
    logic                 has_high;
    logic [11:0]          distance_low, distance_high;
    logic                 opposite, near, pair_accepted;
    logic [TRIM_BITS-1:0] chosen;

    assign half = (slicer == ERROR) ? HALF_ERROR : HALF_DATA;
    assign band = (slicer == ERROR) ? BAND_ERROR : BAND_DATA;

    // the last count of the search fell on the code whose side the final step left open
    assign has_high   = !last_above || search != TOP;
    assign count_low  = (last_above && has_high) ? last_count : count_total;
    assign count_high = last_above ? count_total : last_count;

    assign distance_low  = (count_low  > half) ? count_low  - half : half - count_low;
    assign distance_high = (count_high > half) ? count_high - half : half - count_high;

    assign opposite      = has_high && count_low > half && count_high <= half;
    assign near          = distance_low <= band || (has_high && distance_high <= band);
    assign pair_accepted = opposite || near;
    assign chosen        = (!has_high || distance_low <= distance_high) ? search : search + 1'b1;

    // ---------------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slicer      <= EVEN;
            step        <= '0;
            settle      <= '0;
            samples     <= '0;
            count       <= '0;
            search      <= '0;
            last_count  <= '0;
            last_above  <= 1'b0;
            found_even  <= CENTRE;
            found_odd   <= CENTRE;
            found_error <= CENTRE;
            done        <= 1'b0;
            accepted    <= 1'b1;
        end else if (!run) begin
            if (step != '0 || slicer != EVEN || done || settle != '0) begin
                slicer      <= EVEN;
                step        <= '0;
                settle      <= '0;
                samples     <= '0;
                count       <= '0;
                search      <= '0;
                last_above  <= 1'b0;
                done        <= 1'b0;
                accepted    <= 1'b1;
                found_even  <= CENTRE;
                found_odd   <= CENTRE;
                found_error <= CENTRE;
            end
        end else if (!done) begin
            if (settle != 7'(SETTLE_CYCLES)) begin
                settle <= settle + 7'd1;
            end else if (pair_valid) begin
                if (samples != 9'(COUNT_CYCLES - 1)) begin
                    samples <= samples + 9'd1;
                    count   <= count_total;
                end else begin
                    settle  <= '0;
                    samples <= '0;
                    count   <= '0;
                    if (step < 4'(TRIM_BITS)) begin
                        if (count_total > half)
                            search <= probe;
                        last_count <= count_total;
                        last_above <= count_total > half;
                        step       <= step + 4'd1;
                    end else begin
                        case (slicer)
                            EVEN:    found_even  <= chosen;
                            ODD:     found_odd   <= chosen;
                            default: found_error <= chosen;
                        endcase
                        accepted   <= accepted && pair_accepted;
                        step       <= '0;
                        search     <= '0;
                        last_above <= 1'b0;
                        if (slicer == ERROR)
                            done <= 1'b1;
                        else
                            slicer <= slicer + 2'd1;
                    end
                end
            end
        end
    end

endmodule
