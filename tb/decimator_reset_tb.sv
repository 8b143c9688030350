// ----------------------------------------------------------------------------
// decimator_reset_tb.sv    decimator outputs known, VALID held after restarts
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam real PERIOD   = 31.25;
    localparam real SETTLE   = 0.5;
    localparam int  SETTLING = 3;
    localparam int  LATENCY  = 3;
    localparam int  PHASES   = 8;
    localparam int  PRINTED  = 20;

    // RST_N, DOUT, RATIO and CHOP start unknown, as at power-up
    logic                CLK   = 1'b0;
    logic                RST_N = 1'bx;
    logic                DOUT  = 1'bx;
    logic         [2:0]  RATIO = 3'bx;
    logic                CHOP  = 1'bx;
    wire  signed  [37:0] DATA;
    wire                 VALID;
    wire                 OVER;

    decimator dut (.CLK, .RST_N, .DOUT, .RATIO, .CHOP, .DATA, .VALID, .OVER);

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL %0.3f ns: %s (RST_N %b DOUT %b RATIO %b CHOP %b VALID %b OVER %b DATA %h)",
                         $realtime, what, RST_N, DOUT, RATIO, CHOP, VALID, OVER, DATA);
        end
    endtask

    bit clock_on = 1'b1;

    initial begin
        while (clock_on) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Known outputs once reset has been asserted
    // ------------------------------------------------------------------------

    bit asserted = 1'b0;

    // Icarus reads $isunknown of a concatenation as unknown, so the outputs
    // are gathered into one vector first.
    task automatic check_known();
        logic [39:0] outputs;
        outputs = {DATA, VALID, OVER};
        check(!$isunknown(outputs), "unknown output after reset");
    endtask

    always @(CLK, RST_N, DOUT, RATIO, CHOP) begin
        #(SETTLE);
        if (asserted) begin
            check_known();
            if (RST_N === 1'b0)
                check(VALID === 1'b0 && OVER === 1'b0, "VALID or OVER high in reset");
        end
    end

    always @(DATA, VALID, OVER)
        if (asserted) check_known();

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int seed = 11;

    // VALID edge by edge from the restart edge, edge 0, to the second valid
    // word, with DOUT random from the edge after the restart
    task automatic expect_valid(input int ratio, input string after);
        int first, strobes;
        first   = (SETTLING + 1) * ratio + LATENCY;
        strobes = 0;
        for (int edge_index = 0; edge_index <= first + ratio; edge_index++) begin
            @(posedge CLK);
            #(SETTLE);
            strobes += VALID === 1'b1;
            check(VALID === (edge_index == first || edge_index == first + ratio),
                  $sformatf("VALID %b at edge %0d after %s, R = %0d", VALID, edge_index, after, ratio));
            if (edge_index < first + ratio) begin
                @(negedge CLK);
                #(1.0) DOUT = $random(seed);
            end
        end
        check(strobes == 2, $sformatf("%0d valid words in the two words after the first", strobes));
    endtask

    // DOUT stays unknown through reset and the release edge, whose bit the
    // filter drops. CHOP is toggled on the edge after the second valid word
    // and must restart the filter as the release did. The run ends on the
    // second valid word after that, so that the next reset falls while VALID
    // is high.
    task automatic reset_at(input real phase, input real release_phase, input logic [2:0] code,
                            input logic level);
        int ratio;
        ratio = 64 << code;

        @(negedge CLK);
        #(phase);
        RST_N = 1'b0;
        #(SETTLE);
        asserted = 1'b1;
        DOUT     = 1'bx;
        RATIO    = code;
        CHOP     = level;
        repeat (2) @(negedge CLK);
        #(release_phase);
        RST_N = 1'b1;

        // edge 0 is the first rising edge with RST_N high
        expect_valid(ratio, "release");

        @(negedge CLK);
        #(1.0) DOUT = $random(seed);
        CHOP = !level;
        expect_valid(ratio, "a CHOP change");
    endtask

    initial begin
        for (int k = 0; k < PHASES; k++)
            reset_at(k * PERIOD / PHASES + 0.2, (PHASES - 1 - k) * PERIOD / PHASES + 0.1, 3'(k % 7), 1'(k / 2));

        clock_on = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("decimator_reset_tb done");
        $finish;
    end

endmodule
