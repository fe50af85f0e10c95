// ==============================================================================
// havrix_prbs_check.sv -- self-seeding PRBS7 checker with error count
// ==============================================================================
`timescale 1ps/1fs

module havrix_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] bits,
    input  logic        valid,
    output logic        lock,
    output logic [15:0] errors
);

    localparam int LOCK_CYCLES = 64;

    logic [6:0]  state, predicted_state, received_state;
    logic [15:0] predicted;
    logic [4:0]  wrong;
    logic        seeded;
    logic [6:0]  clean_cycles;

    // prediction from the own register, so that one wrong bit counts once
    always_comb begin
        predicted_state = state;
        for (int i = 0; i < 16; i++) begin
            predicted[i]    = predicted_state[6] ^ predicted_state[5];
            predicted_state = {predicted_state[5:0], predicted[i]};
        end
        wrong = '0;
        for (int i = 0; i < 16; i++)
            wrong = wrong + 5'(predicted[i] ^ bits[i]);
        // the last seven bits received, newest at bit 0, are the state that follows them
        for (int i = 0; i < 7; i++)
            received_state[i] = bits[15 - i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= '0;
            seeded       <= 1'b0;
            clean_cycles <= '0;
            lock         <= 1'b0;
            errors       <= '0;
        end else if (!enable) begin
            seeded       <= 1'b0;
            clean_cycles <= '0;
            lock         <= 1'b0;
            errors       <= '0;
        end else if (valid) begin
            // an all-zero state would predict zeros for ever, and PRBS7 never holds it
            if (!seeded) begin
                state  <= received_state;
                seeded <= received_state != '0;
            end else if (lock) begin
                state <= predicted_state;
                if (errors > 16'hffff - 16'(wrong))
                    errors <= 16'hffff;
                else
                    errors <= errors + 16'(wrong);
            end else if (wrong != '0) begin
                state        <= received_state;
                seeded       <= received_state != '0;
                clean_cycles <= '0;
            end else begin
                state        <= predicted_state;
                clean_cycles <= clean_cycles + 7'd1;
                if (clean_cycles == 7'(LOCK_CYCLES - 1))
                    lock <= 1'b1;
            end
        end
    end

endmodule
