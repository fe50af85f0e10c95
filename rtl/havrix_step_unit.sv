// ==============================================================================
// havrix_step_unit.sv -- end-of-step arithmetic shared by the slices
// ==============================================================================
`timescale 1ps/1fs

module havrix_step_unit #(
    parameter int TRIM_BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 clear,
    input  logic                 fire,
    input  logic                 taking,
    input  logic [2:0]           op,
    input  logic [3:0]           step,
    input  logic                 last_step,
    input  logic                 error_slicer,

    // state of the slice in turn
    input  logic [11:0]          count,
    input  logic [11:0]          last,
    input  logic [TRIM_BITS-1:0] trim,
    input  logic                 pattern_ready,
    input  logic [1:0]           level_move,
    input  logic [1:0]           h1_move,
    input  logic [1:0]           h2_move,
    input  logic [5:0]           level,
    input  logic [5:0]           h1,
    input  logic [4:0]           h2,

    // offset search
    output logic [TRIM_BITS-1:0] trim_next,
    output logic                 trim_load,
    output logic                 trims_accepted,
    output logic                 trim_refused,

    // pattern wait
    output logic                 ready,

    // adaptation
    output logic [5:0]           level_next,
    output logic [5:0]           h1_next,
    output logic [4:0]           h2_next,
    output logic                 active,
    output logic                 code_moved,
    output logic                 converged,
    output logic                 idle_expired
);

    localparam logic [2:0] OP_INIT = 3'd0, OP_SEARCH = 3'd1, OP_ACCEPT = 3'd2, OP_READY = 3'd3,
                           OP_ADAPT = 3'd4;

    localparam logic [TRIM_BITS-1:0] CENTRE = TRIM_BITS'(1) << (TRIM_BITS - 1);
    localparam logic [TRIM_BITS-1:0] TOP    = '1;

    // 2,048 data decisions (half 1,024) or 512 error decisions (half 256) a step; the bands are
    // three binomial sigmas, 3 sqrt(N) / 2, rounded down because counts are whole
    localparam logic [11:0] HALF_DATA  = 12'd1024;
    localparam logic [11:0] HALF_ERROR = 12'd256;
    localparam logic [11:0] BAND_DATA  = 12'd67;
    localparam logic [11:0] BAND_ERROR = 12'd33;

    // shares of ones and of transitions between 3/8 and 5/8 of 512 bits and of their 511 neighbours
    localparam logic [11:0] ONES_LOW         = 12'd192;
    localparam logic [11:0] ONES_HIGH        = 12'd320;
    localparam logic [11:0] TRANSITIONS_LOW  = 12'd192;
    localparam logic [11:0] TRANSITIONS_HIGH = 12'd319;

    localparam int STABLE_STEPS   = 16;
    localparam int IDLE_LIMIT     = 16;

    // ---------------------------------------------------------------------------
    // State that only the unit uses, in a ring of the eight slices
    // ---------------------------------------------------------------------------

    // The ring turns once a slice, so the slice in turn is always at its head and no slice
    // needs a read port: whether the slice's search has settled on a trim, each code's place in
    // its band, the steps kept and the inactive steps in a row.
    logic [7:0][15:0] ring;
    logic [15:0]      head, head_next;
    logic             settled, settled_next;
    logic [5:0]       places, places_next;
    logic [4:0]       kept, kept_next;
    logic [3:0]       idle, idle_next;

    assign head      = ring[0];
    assign {settled, places, kept, idle} = head;
    assign head_next = {settled_next,
                        op == OP_ADAPT ? {places_next, kept_next, idle_next} : {places, kept, idle}};

    // every code starts at the centre of its band
    always_ff @(posedge clk) begin
        if (!rst_n || clear)
            ring <= {8{16'b0_010101_00000_0000}};
        else if (fire)
            ring <= {taking ? head_next : head, ring[7:1]};
    end

    // ---------------------------------------------------------------------------
    // Successive approximation
    // ---------------------------------------------------------------------------

    logic [11:0]          half, band;
    logic                 above;
    logic [TRIM_BITS-1:0] tested_bit, search;

    assign half       = error_slicer ? HALF_ERROR : HALF_DATA;
    assign band       = error_slicer ? BAND_ERROR : BAND_DATA;
    assign above      = count > half;
    assign tested_bit = TRIM_BITS'(1) << (TRIM_BITS - int'(step));
    assign search     = above ? trim : trim & ~tested_bit;

    // ---------------------------------------------------------------------------
    // Acceptance of the final pair of codes
    // ---------------------------------------------------------------------------

    // The pair is the code just counted and the one whose count is held in last, below it when
    // that count lay above half. In the first acceptance step a top trim after an eighth count
    // above half means the search itself ended there with no code above it, since the open code
    // of the pair is never the top one after an eighth count above half.
    logic                 first, last_above, has_high, accepted, walk_end, walking;
    logic [11:0]          count_low, count_high, distance_low, distance_high;
    logic [TRIM_BITS-1:0] low_code, chosen;

    assign first         = step == 4'(TRIM_BITS + 1);
    assign last_above    = last > half;
    assign has_high      = !(first && last_above && trim == TOP);
    assign low_code      = (last_above && has_high) ? trim - 1'b1 : trim;
    assign count_low     = (last_above && has_high) ? last : count;
    assign count_high    = last_above ? count : last;
    assign distance_low  = count_low  > half ? count_low  - half : half - count_low;
    assign distance_high = count_high > half ? count_high - half : half - count_high;
    assign chosen        = (!has_high || distance_low <= distance_high) ? low_code : low_code + 1'b1;
    assign accepted      = (has_high && count_low > half && count_high <= half) ||
                           distance_low <= band || (has_high && distance_high <= band);

    // A pair left on one side of half moves one code toward half, up when the count just taken
    // lay above it, and that code is counted in the next step.
    assign walk_end = above ? trim == TOP : trim == '0;
    assign walking  = op == OP_ACCEPT && !settled && !accepted && !walk_end && !last_step;

    assign settled_next = op == OP_INIT ? 1'b0 : op == OP_ACCEPT ? settled || accepted : settled;

    always_comb begin
        trim_next      = trim;
        trim_load      = 1'b0;
        trims_accepted = 1'b0;
        trim_refused   = 1'b0;
        case (op)
            OP_INIT: begin
                trim_next = CENTRE;
                trim_load = 1'b1;
            end
            OP_SEARCH: begin
                trim_load = 1'b1;
                if (step != 4'(TRIM_BITS))
                    trim_next = search | (tested_bit >> 1);
                else
                    trim_next = (above && search != TOP) ? search + 1'b1 : search;
            end
            OP_ACCEPT:
                if (!settled) begin
                    trim_load = 1'b1;
                    if (walking)
                        trim_next = above ? trim + 1'b1 : trim - 1'b1;
                    else
                        trim_next = chosen;
                    trims_accepted = accepted;
                    trim_refused   = !accepted && !walking;
                end
            default: ;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Activity of the window: ones in count, transitions in last
    // ---------------------------------------------------------------------------

    logic inactive;

    assign active   = count >= ONES_LOW && count <= ONES_HIGH &&
                      last >= TRANSITIONS_LOW && last <= TRANSITIONS_HIGH;
    assign ready    = op == OP_READY && active && pattern_ready;
    assign inactive = !active;

    // ---------------------------------------------------------------------------
    // Code moves
    // ---------------------------------------------------------------------------

    // One LSB up or down (move[1] up, move[0] down), held at 0 and at the top code; the result
    // is the step taken, up or down.
    function automatic logic [1:0] stepped(input logic [5:0] code, input logic [1:0] move, input logic [5:0] top);
        if (move[1])
            return {code != top, 1'b0};
        return {1'b0, move[0] && code != '0};
    endfunction

    // Each code keeps its place in a band of three codes (0 at the bottom). A code that leaves
    // its band gets a new band centred on it, and the steps kept count again from 1.
    function automatic logic [2:0] placed(input logic [1:0] place, input logic [1:0] taken);
        if (taken[1])
            return place == 2'd2 ? {1'b1, 2'd1} : {1'b0, place + 2'd1};
        if (taken[0])
            return place == 2'd0 ? {1'b1, 2'd1} : {1'b0, place - 2'd1};
        return {1'b0, place};
    endfunction

    function automatic logic [5:0] shifted(input logic [5:0] code, input logic [1:0] taken);
        return taken[1] ? code + 6'd1 : taken[0] ? code - 6'd1 : code;
    endfunction

    logic [1:0] level_step, h1_step, h2_step;
    logic [5:0] h2_wide;
    logic [2:0] level_place, h1_place, h2_place;
    logic       left;

    // an inactive step moves nothing
    assign level_step = inactive ? 2'b00 : stepped(level, level_move, 6'd63);
    assign h1_step    = inactive ? 2'b00 : stepped(h1, h1_move, 6'd63);
    assign h2_step    = inactive ? 2'b00 : stepped({1'b0, h2}, h2_move, 6'd31);
    assign level_next = shifted(level, level_step);
    assign h1_next    = shifted(h1, h1_step);
    assign h2_wide    = shifted({1'b0, h2}, h2_step);
    assign h2_next    = h2_wide[4:0];

    assign level_place = placed(places[5:4], level_step);
    assign h1_place    = placed(places[3:2], h1_step);
    assign h2_place    = placed(places[1:0], h2_step);
    assign places_next = {level_place[1:0], h1_place[1:0], h2_place[1:0]};
    assign left        = level_place[2] || h1_place[2] || h2_place[2];
    assign code_moved  = walking || (op == OP_ADAPT && (level_step != '0 || h1_step != '0 || h2_step != '0));

    assign kept_next = inactive ? '0 : left ? 5'd1 : kept == 5'(STABLE_STEPS) ? kept : kept + 5'd1;
    assign idle_next = inactive ? idle + 4'd1 : '0;

    assign converged    = !inactive && kept_next == 5'(STABLE_STEPS);
    assign idle_expired = inactive && idle == 4'(IDLE_LIMIT - 1);

endmodule
