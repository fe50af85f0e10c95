// ==============================================================================
// havrix_harness.sv -- clocks, word playback and host port around the lane
// ==============================================================================
`timescale 1ps/1fs

module havrix_harness #(
    parameter int CHUNK_WORDS = 8
) ();

    localparam int SLICES     = 8;
    localparam int WORD_WIDTH = 9;

    // ---------------------------------------------------------------------------
    // Clocks: 750 MHz and 1.5 GHz, exactly 2:1 in femtoseconds
    // ---------------------------------------------------------------------------

    logic clk = 1'b0;
    always #666.667 clk = ~clk;

    logic                       rst_n;
    logic [SLICES-1:0]          word_run;
    logic [SLICES-1:0][19:0]    word_delay_fs;
    logic [SLICES-1:0]          word_clk;

    // ---------------------------------------------------------------------------
    // Lane
    // ---------------------------------------------------------------------------

    logic [SLICES-1:0][7:0]  dout;
    logic [SLICES-1:0]       eout;
    logic [SLICES-1:0][4:0]  odt;
    logic [SLICES-1:0][5:0]  vref_code, dly, h1, level;
    logic [SLICES-1:0][2:0]  ctle_code;
    logic [SLICES-1:0][7:0]  trim_even, trim_odd, trim_err;
    logic [SLICES-1:0][4:0]  h2;
    logic [SLICES-1:0]       cal_short, tap_en, err_en, wck_en;
    logic [7:0]              reg_addr;
    logic [15:0]             reg_wdata, reg_rdata;
    logic                    reg_write;
    logic [SLICES-1:0][15:0] rx_data;
    logic [SLICES-1:0]       rx_valid;

    havrix_lane lane (.*);

    // ---------------------------------------------------------------------------
    // Word clocks and playback, one chunk of words at a time
    // ---------------------------------------------------------------------------

    logic [SLICES-1:0][CHUNK_WORDS*WORD_WIDTH-1:0] next_words;
    logic [SLICES-1:0][15:0]                       chunks_loaded;

    for (genvar s = 0; s < SLICES; s++) begin : source
        logic                              clock = 1'b0;
        logic [CHUNK_WORDS*WORD_WIDTH-1:0] current = '0;
        int                                index = 0;

        assign word_clk[s] = clock;

        // the strobe runs only while the testbench lets it and the lane enables it
        always begin
            if (word_run[s] === 1'b1 && wck_en[s] === 1'b1) begin
                #333.333 clock = 1'b1;
                #333.334 clock = 1'b0;
            end else begin
                clock = 1'b0;
                @(word_run[s] or wck_en[s]);
                #(word_delay_fs[s] / 1000.0);
            end
        end

        always @(posedge clock) begin
            dout[s] <= current[index * WORD_WIDTH +: 8];
            eout[s] <= current[index * WORD_WIDTH + 8];
            if (index == CHUNK_WORDS - 1) begin
                index            <= 0;
                current          <= next_words[s];
                chunks_loaded[s] <= chunks_loaded[s] + 16'd1;
            end else begin
                index <= index + 1;
            end
        end

        initial begin
            dout[s]          = '0;
            eout[s]          = 1'b0;
            chunks_loaded[s] = '0;
        end
    end

    // ---------------------------------------------------------------------------
    // Host: one register access for each change of host_request
    // ---------------------------------------------------------------------------

    logic [7:0]  host_addr;
    logic [15:0] host_wdata;
    logic        host_write;
    logic        host_request;
    logic        host_seen = 1'b0;

    always @(posedge clk) begin
        reg_write <= 1'b0;
        if (host_request !== host_seen) begin
            host_seen <= host_request;
            reg_addr  <= host_addr;
            reg_wdata <= host_wdata;
            reg_write <= host_write;
        end
    end

    initial begin
        reg_addr  = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
    end

endmodule
