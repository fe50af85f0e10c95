// ==============================================================================
// havrix_registers.sv -- register block of the byte lane
// ==============================================================================
`timescale 1ps/1fs

module havrix_registers #(
    parameter int SLICES    = 8,
    parameter int TRIM_BITS = 8
) (
    input  logic                                clk,
    input  logic                                rst_n,

    input  logic [7:0]                          reg_addr,
    input  logic [15:0]                         reg_wdata,
    input  logic                                reg_write,
    output logic [15:0]                         reg_rdata,

    input  logic [SLICES-1:0]                   training,
    input  logic [SLICES-1:0]                   trims_found,
    input  logic [SLICES-1:0][TRIM_BITS-1:0]    found_even,
    input  logic [SLICES-1:0][TRIM_BITS-1:0]    found_odd,
    input  logic [SLICES-1:0][TRIM_BITS-1:0]    found_error,
    input  logic [SLICES-1:0]                   taps_found,
    input  logic [SLICES-1:0][5:0]              found_h1,
    input  logic [SLICES-1:0][4:0]              found_h2,
    input  logic [SLICES-1:0][5:0]              found_level,
    input  logic [SLICES-1:0][15:0]             status,
    input  logic [SLICES-1:0][15:0]             prbs_errors,
    input  logic [SLICES-1:0][15:0]             train_cycles,

    output logic [SLICES-1:0][4:0]              odt,
    output logic [SLICES-1:0][5:0]              vref_code,
    output logic [SLICES-1:0][2:0]              ctle_code,
    output logic [SLICES-1:0][5:0]              dly,
    output logic [SLICES-1:0][TRIM_BITS-1:0]    trim_even,
    output logic [SLICES-1:0][TRIM_BITS-1:0]    trim_odd,
    output logic [SLICES-1:0][TRIM_BITS-1:0]    trim_err,
    output logic [SLICES-1:0][5:0]              h1,
    output logic [SLICES-1:0][4:0]              h2,
    output logic [SLICES-1:0][5:0]              level,
    output logic [SLICES-1:0]                   start,
    output logic [SLICES-1:0]                   pattern_ready,
    output logic [SLICES-1:0]                   short_mode,
    output logic [SLICES-1:0]                   prbs_loopback,
    output logic [SLICES-1:0]                   prbs_inject
);

    // register index within a slice's block of 16; the codes take 0 to 9 in port order
    localparam logic [3:0] CONTROL = 4'ha, STATUS = 4'hb, PRBS_ERRORS = 4'hc, TRAIN_CYCLES = 4'hd;
    localparam logic [7:0] BROADCAST = 8'h80;
    localparam int         CODES     = 10;
    localparam int         CODE_BITS = TRIM_BITS > 8 ? TRIM_BITS : 8;

    function automatic logic [CODE_BITS-1:0] code_mask(input int index);
        case (index)
            0, 8:       return CODE_BITS'(8'h1f);
            2:          return CODE_BITS'(8'h07);
            4, 5, 6:    return CODE_BITS'((1 << TRIM_BITS) - 1);
            default:    return CODE_BITS'(8'h3f);
        endcase
    endfunction

    logic [SLICES-1:0][CODES-1:0][CODE_BITS-1:0] code_value;
    logic [SLICES-1:0][4:0]                      control;

    for (genvar s = 0; s < SLICES; s++) begin : slice
        logic slice_write, control_write;

        assign slice_write   = reg_write && reg_addr[7] == 1'b0 && reg_addr[6:4] == 3'(s);
        assign control_write = reg_write && (reg_addr == BROADCAST || (slice_write && reg_addr[3:0] == CONTROL));

        // ---------------------------------------------------------------------
        // Codes: a write during training waits for mission
        // ---------------------------------------------------------------------

        logic [CODES-1:0][CODE_BITS-1:0] value, pending;
        logic [CODES-1:0]                waiting;
        logic [3:0]                      index;
        logic [CODE_BITS-1:0]            written;

        assign index   = reg_addr[3:0];
        assign written = CODE_BITS'(reg_wdata) & code_mask(int'(index));

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                value   <= '0;
                pending <= '0;
                waiting <= '0;
                for (int c = 4; c <= 6; c++)
                    value[c] <= CODE_BITS'(1) << (TRIM_BITS - 1);
            end else begin
                if (trims_found[s]) begin
                    value[4] <= CODE_BITS'(found_even[s]);
                    value[5] <= CODE_BITS'(found_odd[s]);
                    value[6] <= CODE_BITS'(found_error[s]);
                end
                if (taps_found[s]) begin
                    value[7] <= CODE_BITS'(found_h1[s]);
                    value[8] <= CODE_BITS'(found_h2[s]);
                    value[9] <= CODE_BITS'(found_level[s]);
                end
                if (waiting != '0 && !training[s] && !trims_found[s] && !taps_found[s]) begin
                    for (int c = 0; c < CODES; c++)
                        if (waiting[c])
                            value[c] <= pending[c];
                    waiting <= '0;
                end
                if (slice_write && index < 4'(CODES)) begin
                    if (training[s]) begin
                        pending[index] <= written;
                        waiting[index] <= 1'b1;
                    end else begin
                        value[index]   <= written;
                        waiting[index] <= 1'b0;
                    end
                end
            end
        end

        assign code_value[s] = value;

        assign odt[s]       = code_value[s][0][4:0];
        assign vref_code[s] = code_value[s][1][5:0];
        assign ctle_code[s] = code_value[s][2][2:0];
        assign dly[s]       = code_value[s][3][5:0];
        assign trim_even[s] = code_value[s][4][TRIM_BITS-1:0];
        assign trim_odd[s]  = code_value[s][5][TRIM_BITS-1:0];
        assign trim_err[s]  = code_value[s][6][TRIM_BITS-1:0];
        assign h1[s]        = code_value[s][7][5:0];
        assign h2[s]        = code_value[s][8][4:0];
        assign level[s]     = code_value[s][9][5:0];

        // ---------------------------------------------------------------------
        // Control: start and inject are pulses, the rest are levels
        // ---------------------------------------------------------------------

        logic [4:0] control_bits;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                control_bits <= '0;
            else if (control_write)
                control_bits <= reg_wdata[4:0];
            else
                control_bits <= {1'b0, control_bits[3:1], 1'b0};
        end

        assign control[s]       = control_bits;
        assign start[s]         = control_bits[0];
        assign pattern_ready[s] = control_bits[1];
        assign short_mode[s]    = control_bits[2];
        assign prbs_loopback[s] = control_bits[3];
        assign prbs_inject[s]   = control_bits[4];
    end

    // ---------------------------------------------------------------------------
    // Reads, one cycle after the address
    // ---------------------------------------------------------------------------

    logic [2:0] read_slice;
    logic [3:0] read_index;

    assign read_slice = reg_addr[6:4];
    assign read_index = reg_addr[3:0];

    logic [CODES-1:0][CODE_BITS-1:0] slice_codes;
    logic [4:0]                      slice_control;

    always_comb begin
        slice_codes   = code_value[0];
        slice_control = control[0];
        for (int s = 1; s < SLICES; s++) begin
            if (read_slice == 3'(s)) begin
                slice_codes   = code_value[s];
                slice_control = control[s];
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else if (reg_addr[7]) begin
            reg_rdata <= '0;
        end else begin
            case (read_index)
                CONTROL:      reg_rdata <= 16'({slice_control[3:1], 1'b0});
                STATUS:       reg_rdata <= status[read_slice];
                PRBS_ERRORS:  reg_rdata <= prbs_errors[read_slice];
                TRAIN_CYCLES: reg_rdata <= train_cycles[read_slice];
                default:
                    if (read_index < 4'(CODES))
                        reg_rdata <= 16'(slice_codes[read_index]);
                    else
                        reg_rdata <= '0;
            endcase
        end
    end

endmodule
