// ==============================================================================
// havrix_dither.sv -- whether a code stayed within 2 LSB for 16 steps
// ==============================================================================
`timescale 1ps/1fs

module havrix_dither (
    input  logic clk,
    input  logic rst_n,
    input  logic push,
    input  logic fresh,
    input  logic rise,
    input  logic fall,
    output logic settled
);

    // A code moves at most one LSB a step, so the span of its last 16 values is found from the steps
    // since it was last k LSB above or below its present value (k = 1, 2, 3), counted up to 16.
    // A window of 16 fits the band [v-2, v], [v-1, v+1] or [v, v+2] when both of that band's edges
    // were last crossed 16 or more steps ago. This equals the span of a stored history of 16 codes.
    localparam logic [4:0] FULL = 5'd16;

    logic [4:0] above1, above2, above3, below1, below2, below3;

    function automatic logic [4:0] older(input logic [4:0] age);
        return age == FULL ? FULL : age + 5'd1;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {above1, above2, above3, below1, below2, below3} <= {6{FULL}};
        end else if (push) begin
            if (fresh) begin
                {above1, above2, above3, below1, below2, below3} <= {6{FULL}};
            end else if (rise) begin
                above1 <= older(above2);
                above2 <= older(above3);
                above3 <= older(above3);
                below1 <= 5'd1;
                below2 <= older(below1);
                below3 <= older(below2);
            end else if (fall) begin
                above1 <= 5'd1;
                above2 <= older(above1);
                above3 <= older(above2);
                below1 <= older(below2);
                below2 <= older(below3);
                below3 <= older(below3);
            end else begin
                above1 <= older(above1);
                above2 <= older(above2);
                above3 <= older(above3);
                below1 <= older(below1);
                below2 <= older(below2);
                below3 <= older(below3);
            end
        end
    end

    assign settled = (above1 == FULL && below3 == FULL) || (above2 == FULL && below2 == FULL) ||
                     (above3 == FULL && below1 == FULL);

endmodule
