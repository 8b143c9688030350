// ----------------------------------------------------------------------------
// decimator_stream_tb.sv    one bitstream through the decimator, words printed
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_stream_tb;

    localparam real PERIOD = 31.25;
    localparam real DRIVE  = 1.0;
    localparam int  LENGTH = 1 << 20;

    logic                CLK   = 1'b0;
    logic                RST_N = 1'b0;
    logic                DOUT  = 1'b0;
    logic         [2:0]  RATIO = 3'd0;
    logic                CHOP  = 1'b0;
    wire  signed  [37:0] DATA;
    wire                 VALID;
    wire                 OVER;

    decimator dut (.CLK, .RST_N, .DOUT, .RATIO, .CHOP, .DATA, .VALID, .OVER);

    logic  stream [0:LENGTH-1];
    string path;
    int    edges, code, level, words;

    bit clock_on = 1'b1;

    initial begin
        while (clock_on) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    end

    // The decimator's own strobe marks every word, valid or not, so it is
    // read before the edge that loads the word.
    logic due = 1'b0;

    always @(posedge CLK) due <= dut.strobe && !dut.restart;

    initial begin
        words = 0;
        if (!$value$plusargs("bits=%s", path) || !$value$plusargs("edges=%d", edges) ||
            !$value$plusargs("ratio=%d", code) || !$value$plusargs("chop=%d", level) ||
            edges < 0 || edges > LENGTH || (level != 0 && level != 1)) begin
            $display("FAIL plusargs bits, edges (0 to %0d), ratio and chop (0 or 1) are needed", LENGTH);
        end else begin
            if (edges > 0)
                $readmemb(path, stream, 0, edges - 1);
            RATIO = 3'(code);
            CHOP  = level[0];
            repeat (2) @(negedge CLK);
            #(2.0 * DRIVE) RST_N = 1'b1;

            // edge 0 is the first rising edge with RST_N high
            for (int edge_index = 0; edge_index < edges; edge_index++) begin
                #(DRIVE) DOUT = stream[edge_index];
                if ($isunknown(stream[edge_index]))
                    $display("FAIL bit %0d of %s is not 0 or 1", edge_index, path);
                @(negedge CLK);
                if (due) begin
                    $display("word %0d %0d %0d %0d", edge_index, VALID, OVER, DATA);
                    words++;
                end else if (VALID !== 1'b0 || OVER !== 1'b0) begin
                    $display("FAIL VALID %b OVER %b at edge %0d with no word", VALID, OVER, edge_index);
                end
            end
        end

        clock_on = 1'b0;
        $display("words = %0d", words);
        $display("decimator_stream_tb done");
        $finish;
    end

endmodule
