// ==============================================================================
// havrix_prbs_gen.sv -- PRBS7 generator, 16 bits a cycle
// ==============================================================================
`timescale 1ps/1fs

module havrix_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        inject,
    output logic [15:0] bits
);

    // x^7 + x^6 + 1: each new bit is state[6] ^ state[5], shifted in at state[0]
    logic [6:0]  state, state_next;
    logic [15:0] sequence_now;

    always_comb begin
        state_next = state;
        for (int i = 0; i < 16; i++) begin
            sequence_now[i] = state_next[6] ^ state_next[5];
            state_next      = {state_next[5:0], sequence_now[i]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            bits  <= '0;
        end else if (enable) begin
            state <= state_next;
            bits  <= {sequence_now[15:1], sequence_now[0] ^ inject};
        end
    end

endmodule
