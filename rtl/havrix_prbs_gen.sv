// ==============================================================================
// havrix_prbs_gen.sv -- PRBS7 generator, 16 bits a cycle
// ==============================================================================
`timescale 1ps/1fs

module havrix_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [15:0] bits
);

    // x^7 + x^6 + 1: with the state's bits oldest first, each new bit is the xor of the bits seven
    // and six before it; the state after 16 bits is the last seven, newest at bit 0
    logic [6:0]  state;
    logic [22:0] line;

    assign line[6:0] = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
    for (genvar n = 7; n < 23; n++) begin : next_bit
        assign line[n] = line[n - 7] ^ line[n - 6];
    end

    assign bits = line[22:7];

    always_ff @(posedge clk) begin
        if (!rst_n)
            state <= 7'h7f;
        else if (enable)
            state <= {line[16], line[17], line[18], line[19], line[20], line[21], line[22]};
    end

endmodule
