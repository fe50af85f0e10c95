// ==============================================================================
// havrix_sync_delayed.sv -- synchroniser with a transport delay, testbench model
// ==============================================================================
`timescale 1ps/1fs

// Built in place of rtl/havrix_sync.sv for the word-clock drift case only. The delay stands for
// the crossing's wire and logic, which the flow bounds by one word-clock period.
module havrix_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    // written by the testbench, in fs
    int delay_fs = 0;

    logic [WIDTH-1:0] late, meta;

    // every change is carried, however close the next one follows
    always @(d)
        late <= #(delay_fs / 1000.0) d;

    always_ff @(posedge clk) begin
        meta <= late;
        q    <= meta;
    end

endmodule
