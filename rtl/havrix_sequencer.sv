// ==============================================================================
// havrix_sequencer.sv -- training phases and step schedule of the lane
// ==============================================================================
`timescale 1ps/1fs

module havrix_sequencer #(
    parameter int TRIM_BITS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    // every slice still training has reached the goal of the phase
    input  logic        all_filled,
    input  logic        all_ready,
    input  logic        all_done,

    // a code moved at the end of this step, so the next count waits for it to settle
    input  logic        moved,

    output logic [2:0]  phase,
    output logic        training,
    output logic        counting,
    output logic        count_first,
    output logic        clearing,
    output logic        phase_end,
    output logic [1:0]  slicer,

    // end-of-step unit, one slice a cycle: its state is loaded, then taken a cycle later
    output logic        unit_fire,
    output logic [2:0]  unit_slice,
    output logic [2:0]  unit_op,
    output logic [3:0]  unit_step,
    output logic        unit_last,

    output logic [15:0] train_cycles
);

    localparam logic [2:0] IDLE = 3'd0, STROBE = 3'd1, CALIBRATE = 3'd2, PATTERN = 3'd3,
                           ADAPT = 3'd4, MISSION = 3'd5;
    localparam logic [2:0] OP_INIT = 3'd0, OP_SEARCH = 3'd1, OP_ACCEPT = 3'd2, OP_READY = 3'd3,
                           OP_ADAPT = 3'd4;
    localparam logic [1:0] WAIT = 2'd0, PROCESS = 2'd1, SETTLE = 2'd2, COUNT = 2'd3;

    // schedule in controller cycles
    localparam int STROBE_LIMIT   = 1024;
    localparam int SETTLE_WAIT    = 750;
    localparam int PROCESS_CYCLES = 10;
    localparam int TRIM_SETTLE    = 64;
    localparam int TRIM_COUNT     = 256;
    localparam int TAP_SETTLE     = 16;
    localparam int TAP_COUNT      = 32;
    localparam int WINDOW_LIMIT   = 48;
    localparam int STEP_LIMIT     = 192;
    localparam int LAST_TRIM_STEP = TRIM_BITS + 1;

    // A search whose final pair lies on one side of half moves toward half for at most three more
    // steps, and the slicer is refused if its pair is still one-sided at the last. With counts whose
    // mean moves 0.5 to 4 binomial sigmas a code, a healthy slicer is then refused with a probability
    // below 5e-7, while an unbounded walk would let a slicer of the wrong trim polarity, which walks
    // away from half, hold the whole lane for up to 255 steps.
    localparam int WALK_STEPS     = 3;
    localparam int LAST_WALK_STEP = LAST_TRIM_STEP + WALK_STEPS;

    logic [1:0] stage;
    logic [9:0] tick;
    logic [7:0] step;
    logic       stage_end;

    assign training    = phase == STROBE || phase == CALIBRATE || phase == PATTERN || phase == ADAPT;
    assign counting    = stage == COUNT && (phase == CALIBRATE || phase == PATTERN || phase == ADAPT);
    assign count_first = counting && tick == '0;
    assign clearing    = stage == SETTLE || stage == WAIT || (stage == PROCESS && stage_end);

    always_comb begin
        case (stage)
            WAIT:    stage_end = tick == 10'(phase == STROBE ? STROBE_LIMIT - 1 : SETTLE_WAIT - 1);
            PROCESS: stage_end = tick == 10'(PROCESS_CYCLES - 1);
            SETTLE:  stage_end = tick == 10'(phase == CALIBRATE ? TRIM_SETTLE - 1 : TAP_SETTLE - 1);
            default: stage_end = tick == 10'(phase == CALIBRATE ? TRIM_COUNT - 1 : TAP_COUNT - 1);
        endcase
    end

    // ---------------------------------------------------------------------------
    // End-of-step unit
    // ---------------------------------------------------------------------------

    assign unit_fire  = stage == PROCESS && tick != '0 && tick < 10'd9;
    assign unit_slice = tick[2:0];
    assign unit_step  = step[3:0];
    assign unit_last  = step == 8'(LAST_WALK_STEP);

    always_comb begin
        case (phase)
            CALIBRATE: unit_op = step == '0 ? OP_INIT : step >= 8'(LAST_TRIM_STEP) ? OP_ACCEPT : OP_SEARCH;
            PATTERN:   unit_op = OP_READY;
            default:   unit_op = OP_ADAPT;
        endcase
    end

    // the phase ends on its goal or its limit; slices that have not reached the goal then flag
    always_comb begin
        phase_end = 1'b0;
        case (phase)
            STROBE:    phase_end = all_filled || stage_end;
            PATTERN:   phase_end = stage == PROCESS && stage_end && (all_ready || step == 8'(WINDOW_LIMIT - 1));
            ADAPT:     phase_end = stage == PROCESS && stage_end && (all_done || step == 8'(STEP_LIMIT - 1));
            default:   ;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Phases and stages
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase        <= IDLE;
            stage        <= WAIT;
            tick         <= '0;
            step         <= '0;
            slicer       <= '0;
            train_cycles <= '0;
        end else if (start) begin
            phase        <= STROBE;
            stage        <= WAIT;
            tick         <= '0;
            step         <= '0;
            slicer       <= '0;
            train_cycles <= '0;
        end else begin
            tick <= stage_end ? '0 : tick + 10'd1;
            if ((phase == CALIBRATE || phase == PATTERN || phase == ADAPT) && train_cycles != '1)
                train_cycles <= train_cycles + 16'd1;

            case (phase)
                STROBE:
                    if (phase_end) begin
                        phase <= CALIBRATE;
                        tick  <= '0;
                    end
                CALIBRATE:
                    if (stage_end)
                        case (stage)
                            WAIT:    stage <= PROCESS;
                            SETTLE:  stage <= COUNT;
                            COUNT:   stage <= PROCESS;
                            // another step only while a slice's pair walks toward half
                            default:
                                if (step >= 8'(LAST_TRIM_STEP) && (!moved || unit_last)) begin
                                    step <= '0;
                                    if (slicer == 2'd2) begin
                                        phase  <= PATTERN;
                                        stage  <= WAIT;
                                        slicer <= '0;
                                    end else begin
                                        slicer <= slicer + 2'd1;
                                    end
                                end else begin
                                    step  <= step + 8'd1;
                                    stage <= SETTLE;
                                end
                        endcase
                PATTERN, ADAPT:
                    if (stage_end)
                        case (stage)
                            WAIT, SETTLE: stage <= COUNT;
                            COUNT:        stage <= PROCESS;
                            default: begin
                                stage <= moved ? SETTLE : COUNT;
                                step  <= step + 8'd1;
                                if (phase_end) begin
                                    stage <= SETTLE;
                                    step  <= '0;
                                    phase <= phase == PATTERN ? ADAPT : MISSION;
                                end
                            end
                        endcase
                default: ;
            endcase
        end
    end

endmodule
