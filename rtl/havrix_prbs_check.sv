// ==============================================================================
// havrix_prbs_check.sv -- self-seeding PRBS7 checker
// ==============================================================================
`timescale 1ps/1fs

module havrix_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] bits,
    input  logic        valid,
    output logic [15:0] wrong_bits,
    input  logic [4:0]  wrong,
    output logic        lock,
    output logic        relock,
    output logic        count_errors
);

    localparam int LOCK_CYCLES = 64;

    // Lock is dropped after 8 cycles in a row with at least 3 of their 16 bits wrong. A slipped
    // bit or a lost pair leaves a shifted PRBS7 as the error pattern, and every 16 bits of PRBS7
    // hold at least three ones, so a slip meets the rule on every cycle. Independent errors at a
    // bit error ratio of 1e-2 meet it about once in 2e26 cycles.
    localparam int SLIP_WRONG  = 3;
    localparam int SLIP_CYCLES = 8;

    logic [6:0]  state, predicted_state, received_state;
    logic [22:0] line;
    logic        seeded;
    logic [5:0]  clean_cycles;
    logic [2:0]  slip_cycles;
    logic        slipping;

    // prediction from the own register, so that one wrong bit counts once: with the state's bits
    // oldest first, each bit is the xor of the bits seven and six before it
    assign line[6:0] = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
    for (genvar n = 7; n < 23; n++) begin : next_bit
        assign line[n] = line[n - 7] ^ line[n - 6];
    end
    assign predicted_state = {line[16], line[17], line[18], line[19], line[20], line[21], line[22]};
    assign wrong_bits      = line[22:7] ^ bits;

    // the slice counts the wrong bits, and keeps the sum, in the adder and register of its training
    assign count_errors = enable && valid && lock;

    // the last seven bits received, newest at bit 0, are the state that follows them
    assign received_state = {bits[9], bits[10], bits[11], bits[12], bits[13], bits[14], bits[15]};

    assign slipping = wrong >= 5'(SLIP_WRONG);

    // relock is sticky until the checker is disabled, which start and a change of source both do
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state        <= '0;
            seeded       <= 1'b0;
            clean_cycles <= '0;
            slip_cycles  <= '0;
            lock         <= 1'b0;
            relock       <= 1'b0;
        end else if (!enable) begin
            seeded       <= 1'b0;
            clean_cycles <= '0;
            slip_cycles  <= '0;
            lock         <= 1'b0;
            relock       <= 1'b0;
        end else if (valid) begin
            // an all-zero state would predict zeros for ever, and PRBS7 never holds it
            if (!seeded) begin
                state  <= received_state;
                seeded <= received_state != '0;
            end else if (lock && slipping && slip_cycles == 3'(SLIP_CYCLES - 1)) begin
                state        <= received_state;
                seeded       <= received_state != '0;
                clean_cycles <= '0;
                slip_cycles  <= '0;
                lock         <= 1'b0;
                relock       <= 1'b1;
            end else if (lock) begin
                state       <= predicted_state;
                slip_cycles <= slipping ? slip_cycles + 3'd1 : '0;
            end else if (wrong != '0) begin
                state        <= received_state;
                seeded       <= received_state != '0;
                clean_cycles <= '0;
            end else begin
                state        <= predicted_state;
                clean_cycles <= clean_cycles + 6'd1;
                if (clean_cycles == 6'(LOCK_CYCLES - 1))
                    lock <= 1'b1;
            end
        end
    end

endmodule
