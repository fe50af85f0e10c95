// ==============================================================================
// havrix_registers.sv -- register port of the byte lane
// ==============================================================================
`timescale 1ps/1fs

module havrix_registers #(
    parameter int SLICES = 8
) (
    input  logic                             clk,
    input  logic                             rst_n,

    input  logic [7:0]                       reg_addr,
    input  logic [15:0]                      reg_wdata,
    input  logic                             reg_write,
    output logic [15:0]                      reg_rdata,

    // writes to the slices
    output logic                             start,
    output logic [SLICES-1:0]                code_write,
    output logic [SLICES-1:0]                control_write,

    // read back
    input  logic [SLICES-1:0][15:0]          readback,
    input  logic [15:0]                      train_cycles
);

    // register index within a slice's block of 16; the codes take 0 to 9 in port order
    localparam logic [3:0] CONTROL = 4'ha, TRAIN_CYCLES = 4'hd;
    localparam logic [7:0] BROADCAST = 8'h80;

    logic [2:0] slice;
    logic [3:0] index;
    logic       broadcast;

    assign slice     = reg_addr[6:4];
    assign index     = reg_addr[3:0];
    assign broadcast = reg_addr == BROADCAST;

    // ---------------------------------------------------------------------------
    // Writes: start is taken for the whole lane
    // ---------------------------------------------------------------------------

    // Start reaches most of the lane's registers, so it leaves here from a register, a cycle
    // after its write, rather than straight from the port.
    always_ff @(posedge clk) begin
        if (!rst_n)
            start <= 1'b0;
        else
            start <= reg_write && reg_wdata[0] && (broadcast || (!reg_addr[7] && index == CONTROL));
    end

    for (genvar s = 0; s < SLICES; s++) begin : slice_write
        logic selected;

        assign selected         = reg_write && !reg_addr[7] && slice == 3'(s);
        assign code_write[s]    = selected && index < 4'd10;
        assign control_write[s] = (selected && index == CONTROL) || (reg_write && broadcast);
    end

    // ---------------------------------------------------------------------------
    // Reads, one cycle after the address
    // ---------------------------------------------------------------------------

    // each slice picks its register by the index, then the port picks the slice
    logic [15:0] value;

    assign value = index == TRAIN_CYCLES ? train_cycles : readback[slice];

    always_ff @(posedge clk) begin
        if (!rst_n || reg_addr[7])
            reg_rdata <= '0;
        else
            reg_rdata <= value;
    end

endmodule
