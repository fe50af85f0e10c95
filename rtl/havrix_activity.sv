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
    logic [9:0] ones_total, transitions_total;
    logic [15:0] changes;

    assign changes = {bits[15:1] ^ bits[14:0], !first && (bits[0] ^ last_bit)};

    // sums written out, which simulate far faster than a loop
    assign ones_total = ones +
        10'(bits[0])  + 10'(bits[1])  + 10'(bits[2])  + 10'(bits[3])  + 10'(bits[4])  + 10'(bits[5])  +
        10'(bits[6])  + 10'(bits[7])  + 10'(bits[8])  + 10'(bits[9])  + 10'(bits[10]) + 10'(bits[11]) +
        10'(bits[12]) + 10'(bits[13]) + 10'(bits[14]) + 10'(bits[15]);
    assign transitions_total = transitions +
        10'(changes[0])  + 10'(changes[1])  + 10'(changes[2])  + 10'(changes[3])  + 10'(changes[4])  +
        10'(changes[5])  + 10'(changes[6])  + 10'(changes[7])  + 10'(changes[8])  + 10'(changes[9])  +
        10'(changes[10]) + 10'(changes[11]) + 10'(changes[12]) + 10'(changes[13]) + 10'(changes[14]) +
        10'(changes[15]);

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
            if (!first) begin
                cycles      <= '0;
                ones        <= '0;
                transitions <= '0;
                first       <= 1'b1;
            end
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
