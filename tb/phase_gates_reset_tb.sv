// ----------------------------------------------------------------------------
// phase_gates_reset_tb.sv    no unknown phase gate output after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module phase_gates_reset_tb;

    localparam real PERIOD   = 31.25;
    localparam real SETTLE   = `SETTLE;
    localparam int  PERIODS  = 200;
    localparam int  PHASES   = 8;
    localparam int  PRINTED  = 20;

    // RST_N starts unknown and the comparator unsettled, as at power-up.
    // CHOP is strapped low at power-up, which clears the chopper phase. If
    // CHOP were high from power-up, the phase flop would never be cleared,
    // and since it takes its own Q_N as D, its phase would stay unknown in
    // the kit's cell model until CHOP first falls. A real chip starts in
    // either phase, which only changes the sign of the chop sequence.
    logic CLK   = 1'b0;
    logic RST_N = 1'bx;
    logic CHOP  = 1'b0;

    logic own_drive = 1'b1;
    logic own_q     = 1'bx;
    logic own_qb    = 1'bx;
    wire  model_q, model_qb;
    wire  Q  = own_drive ? own_q  : model_q;
    wire  QB = own_drive ? own_qb : model_qb;

    wire PRE, PREB, FB1S, FB1C, FB2S, FB2C, CKC, DOUT;
    wire CHS, CHC, CLS, CLC;

    seam_model  model (.clk(CKC), .rst_n(RST_N), .q(model_q), .qb(model_qb));
    phase_gates dut   (.CLK, .RST_N, .CHOP, .Q, .QB, .PRE, .PREB, .FB1S, .FB1C, .FB2S, .FB2C, .CKC, .DOUT,
                       .CHS, .CHC, .CLS, .CLC);

    int checks   = 0;
    int failures = 0;

    task automatic check_known();
        logic [11:0] outputs;
        outputs = {PRE, PREB, FB1S, FB1C, FB2S, FB2C, CKC, DOUT, CHS, CHC, CLS, CLC};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL %0.3f ns: unknown output after reset (RST_N %b CHOP %b Q %b QB %b PRE PREB FB1S FB1C FB2S FB2C CKC DOUT CHS CHC CLS CLC %b)",
                         $realtime, RST_N, CHOP, Q, QB, outputs);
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
    // Checks once reset has been asserted
    // ------------------------------------------------------------------------

    bit asserted = 1'b0;

    always @(CLK, RST_N, CHOP, Q, QB) begin
        #(SETTLE);
        if (asserted) check_known();
    end

    always @(PRE, PREB, FB1S, FB1C, FB2S, FB2C, CKC, DOUT, CHS, CHC, CLS, CLC)
        if (asserted) check_known();

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Q and QB are unknown for most of each reset, so only reset can keep
    // the outputs known. The model drives them again a period before release.
    task automatic reset_at(input real phase, input real release_phase);
        @(negedge CLK);
        #(phase);
        RST_N = 1'b0;
        #(SETTLE);
        asserted  = 1'b1;
        own_drive = 1'b1;
        repeat (2) @(negedge CLK);
        #(SETTLE);
        own_drive = 1'b0;
        @(negedge CLK);
        #(release_phase);
        RST_N = 1'b1;
        repeat (PERIODS / PHASES) @(negedge CLK);
    endtask

    // The chopper runs through the middle resets, started and stopped while
    // CLK is high, away from the falling edge that it toggles on.
    initial begin
        for (int k = 0; k < PHASES; k++) begin
            if (k == 2 || k == PHASES - 2) begin
                @(posedge CLK);
                #(PERIOD / 4) CHOP = !CHOP;
            end
            reset_at(k * PERIOD / PHASES + 0.2, (PHASES - 1 - k) * PERIOD / PHASES + 0.1);
        end

        clock_on = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("phase_gates_reset_tb done");
        $finish;
    end

endmodule
