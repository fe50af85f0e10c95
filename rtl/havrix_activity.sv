// ==============================================================================
// havrix_activity.sv -- PRBS7 activity over windows of 512 bits
// ==============================================================================
`timescale 1ps/1fs

module havrix_activity (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [15:0] bits,
    input  logic        valid,
    output logic        window_end,
    output logic        window_active
);

    // shares of ones and of transitions between 3/8 and 5/8 of 512 bits and of their 511 neighbours
    localparam int WINDOW_CYCLES     = 32;
    localparam int ONES_LOW          = 192;
    localparam int ONES_HIGH         = 320;
    localparam int TRANSITIONS_LOW   = 192;
    localparam int TRANSITIONS_HIGH  = 319;

    logic [4:0] cycles;
    logic [9:0] ones, transitions;
    logic       first;
    logic       last_bit;

    logic [4:0] ones_now, transitions_now;
    logic [9:0] ones_total, transitions_total;

    always_comb begin
        ones_now        = '0;
        transitions_now = '0;
        for (int i = 0; i < 16; i++)
            ones_now = ones_now + 5'(bits[i]);
        for (int i = 1; i < 16; i++)
            transitions_now = transitions_now + 5'(bits[i] ^ bits[i - 1]);
        if (!first)
            transitions_now = transitions_now + 5'(bits[0] ^ last_bit);
        ones_total        = ones + 10'(ones_now);
        transitions_total = transitions + 10'(transitions_now);
    end

    assign window_end    = valid && !restart && cycles == 5'(WINDOW_CYCLES - 1);
    assign window_active = ones_total >= 10'(ONES_LOW) && ones_total <= 10'(ONES_HIGH) &&
                           transitions_total >= 10'(TRANSITIONS_LOW) &&
                           transitions_total <= 10'(TRANSITIONS_HIGH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles      <= '0;
            ones        <= '0;
            transitions <= '0;
            first       <= 1'b1;
            last_bit    <= 1'b0;
        end else if (restart) begin
            cycles      <= '0;
            ones        <= '0;
            transitions <= '0;
            first       <= 1'b1;
        end else if (valid) begin
            last_bit <= bits[15];
            if (window_end) begin
                cycles      <= '0;
                ones        <= '0;
                transitions <= '0;
                first       <= 1'b1;
            end else begin
                cycles      <= cycles + 5'd1;
                ones        <= ones_total;
                transitions <= transitions_total;
                first       <= 1'b0;
            end
        end
    end

endmodule
