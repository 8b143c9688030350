// ----------------------------------------------------------------------------
// phase_gates_tb.sv    phase gates around the model's decisions
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module phase_gates_tb;

    localparam real PERIOD        = 31.25;
    localparam real SETTLE        = `SETTLE;
    localparam int  MODEL_PERIODS = 400;
    localparam int  OWN_PERIODS   = 400;
    localparam int  RESET_PHASES  = 16;
    localparam int  PRINTED       = 20;
    localparam real CLOCK_TO_Q    = 0.2;

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic CHOP  = 1'b0;

    // Q and QB come from the model, or from the bench for cases it never gives
    logic own_drive = 1'b0;
    logic own_q     = 1'b0;
    logic own_qb    = 1'b0;
    wire  model_q, model_qb;
    wire  Q  = own_drive ? own_q  : model_q;
    wire  QB = own_drive ? own_qb : model_qb;

    wire PRE, PREB, FB1S, FB1C, FB2S, FB2C, CKC, DOUT;
    wire CHS, CHC, CLS, CLC;

    seam_model  model (.clk(CKC), .rst_n(RST_N), .q(model_q), .qb(model_qb));
    phase_gates dut   (.CLK, .RST_N, .CHOP, .Q, .QB, .PRE, .PREB, .FB1S, .FB1C, .FB2S, .FB2C, .CKC, .DOUT,
                       .CHS, .CHC, .CLS, .CLC);

    // ------------------------------------------------------------------------
    // Tally
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL %0.3f ns: %s (CLK %b RST_N %b Q %b QB %b PRE %b PREB %b FB1S %b FB1C %b FB2S %b FB2C %b DOUT %b CHOP %b CHS %b CHC %b CLS %b CLC %b)",
                         $realtime, what, CLK, RST_N, Q, QB, PRE, PREB, FB1S, FB1C, FB2S, FB2C, DOUT, CHOP, CHS, CHC, CLS, CLC);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    bit clock_on = 1'b1;

    initial begin
        while (clock_on) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // running follows the release flop, decision the DOUT flop
    logic running  = 1'b0;
    logic decision = 1'b0;

    always @(negedge RST_N) running <= 1'b0;

    always @(posedge CLK) if (RST_N === 1'b1) running <= 1'b1;

    always @(negedge CLK or negedge running) begin
        if (!running) decision <= 1'b0;
        else          decision <= Q;
    end

    function automatic logic feedback_phase();
        return running && !CLK;
    endfunction

    // ------------------------------------------------------------------------
    // Checks once the inputs have been still for SETTLE
    // ------------------------------------------------------------------------

    bit  armed      = 1'b0;
    real changed_at = 0.0;

    always @(CLK, RST_N, Q, QB) begin
        changed_at = $realtime;
        fork
            begin
                #(SETTLE);
                if ($realtime - changed_at >= SETTLE) check_settled();
            end
        join_none
    end

    // Q = 1 takes charge out of X1P, which the crossed phases FB1C and FB2C do.
    task automatic check_settled();
        if (armed) begin
            check(PRE === (CLK || !running), "PRE set by CLK and reset");
            check(PREB === !PRE, "PREB the complement of PRE");
            check(FB2S === FB1S && FB2C === FB1C, "DAC2 phases equal to DAC1");
            check(FB1S === (feedback_phase() && !Q && QB), "FB1S steered by QB high, Q low");
            check(FB1C === (feedback_phase() && Q && !QB), "FB1C steered by Q high, QB low");
            if (Q === QB)
                check(!FB1S && !FB1C && !FB2S && !FB2C, "neither side steered with Q equal to QB");
            if (RST_N === 1'b0)
                check(PRE && !PREB && !FB1S && !FB1C && !FB2S && !FB2C && DOUT === 1'b0,
                      "DACs parked and DOUT cleared in reset");
        end
    endtask

    // ------------------------------------------------------------------------
    // Non-overlap at every event of the outputs
    // ------------------------------------------------------------------------

    // Each phase must start at least one gate after the other has ended.
    // LEAST_GAP is the smallest cell delay of the run.
    wire precharge_on = PRE || !PREB;
    wire feedback_on  = FB1S || FB1C || FB2S || FB2C;
    real precharge_off_at = 0.0;
    real feedback_off_at  = 0.0;

    always @(negedge precharge_on) precharge_off_at = $realtime;
    always @(negedge feedback_on)  feedback_off_at  = $realtime;

    // #0 lets the other phase's falling edge in the same time step be
    // recorded first, so a zero gap reads as zero.
    always @(posedge feedback_on) begin
        #0;
        if (armed)
            check(precharge_on === 1'b0 && $realtime - precharge_off_at >= `LEAST_GAP,
                  "feedback one gate or more after precharge");
    end

    always @(posedge precharge_on) begin
        #0;
        if (armed)
            check(feedback_on === 1'b0 && $realtime - feedback_off_at >= `LEAST_GAP,
                  "precharge one gate or more after feedback");
    end

    // The outputs are read here directly, because the wires above may not
    // have followed them yet. With drawn delays the two DACs' phases can
    // overlap when Q reverses inside the feedback phase and one DAC's
    // drivers are the slower, which shorts no DAC, so only a DAC's own two
    // sides are checked there.
    always @(PRE, PREB, FB1S, FB1C, FB2S, FB2C) begin
        if (armed) begin
            check(!((PRE || !PREB) && (FB1S || FB1C || FB2S || FB2C)), "precharge and feedback overlap");
`ifdef DRAWN
            check(!(FB1S && FB1C) && !(FB2S && FB2C), "straight and crossed phases of a DAC overlap");
`else
            check(!((FB1S || FB2S) && (FB1C || FB2C)), "straight and crossed phases overlap");
`endif
        end
    end

    // ------------------------------------------------------------------------
    // DOUT against the period before
    // ------------------------------------------------------------------------

    logic fed_straight = 1'b0;
    logic fed_crossed  = 1'b0;
    logic held         = 1'b1;
    logic fed_running  = 1'b0;
    int   model_straight = 0;
    int   model_crossed  = 0;

    always @(posedge FB1S) fed_straight = 1'b1;
    always @(posedge FB1C) fed_crossed  = 1'b1;
    always @(Q, QB) if (!CLK) held = 1'b0;
    always @(negedge RST_N) fed_running = 1'b0;

    always @(negedge CLK) begin
        fed_straight = 1'b0;
        fed_crossed  = 1'b0;
        held         = 1'b1;
        fed_running  = running;
    end

    always @(posedge CLK) begin
        if (armed) begin
            check(DOUT === decision, "DOUT equal to Q of the period before");
            if (fed_running && held && (fed_straight ^ fed_crossed)) begin
                check(DOUT === fed_crossed, "DOUT equal to the side fed back");
                if (!own_drive && fed_crossed) model_crossed++;
                if (!own_drive && fed_straight) model_straight++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Chopper
    // ------------------------------------------------------------------------

    // The chopper phase toggles at every falling CLK edge while CHOP is high,
    // is cleared by CHOP low and never by RST_N, and starts crossed at the
    // first falling edge after CHOP rises. The gates may move only within
    // CHOP_TOGGLE of a falling CLK edge or CHOP_SETTLE of a CHOP change,
    // each the longest sum of cell delays from that input to a gate.
    localparam real CHOP_TOGGLE = `CHOP_TOGGLE;
    localparam real CHOP_SETTLE = `CHOP_SETTLE;
    localparam real TIME_STEP   = 0.001;

    logic chop_crossed   = 1'b0;
    real  clock_fell_at  = -100.0;
    real  chop_moved_at  = 0.0;
    bit   chop_held_high = 1'b0;
    int   chop_edges [4];
    int   chop_toggles   = 0;
    int   reset_toggles  = 0;
    int   chop_restarts  = 0;
    int   low_periods    = 0;

    function automatic bit chop_settled();
        return $realtime - clock_fell_at > CHOP_TOGGLE + TIME_STEP &&
               $realtime - chop_moved_at > CHOP_SETTLE + TIME_STEP;
    endfunction

    // CHS and CHC drive NMOS switches (on high), CLS and CLC PMOS (on low)
    task automatic check_chopper();
        if (armed) begin
            check((CHS === 1'b1 && CHC === 1'b0) || (CHS === 1'b0 && CHC === 1'b1), "sink gates complementary");
            check((CLS === 1'b1 && CLC === 1'b0) || (CLS === 1'b0 && CLC === 1'b1), "load gates complementary");
            check(CLS === CHC && CLC === CHS, "load gates in step with the sink gates");
            check(CHC === chop_crossed, "chopper phase follows the falling CLK edges since CHOP rose");
            if (CHOP === 1'b0)
                check(CHS === 1'b1 && CHC === 1'b0 && CLS === 1'b0 && CLC === 1'b1, "choppers straight while CHOP is low");
        end
    endtask

    task automatic chopper_edge(input int gate);
        chop_edges[gate]++;
        if (armed && $realtime - chop_moved_at > CHOP_SETTLE + TIME_STEP) begin
            check(CHOP === 1'b1, "chopper gates still while CHOP is low");
            check($realtime - clock_fell_at <= CHOP_TOGGLE + TIME_STEP, "chopper gates move only just after CLK falls");
        end
    endtask

    always @(CHS) chopper_edge(0);
    always @(CHC) chopper_edge(1);
    always @(CLS) chopper_edge(2);
    always @(CLC) chopper_edge(3);

    always @(CHS, CHC, CLS, CLC) if (chop_settled()) check_chopper();

    // Each falling edge closes a period, whose gates each moved exactly
    // once if CHOP stayed high through it, and opens the next.
    always @(negedge CLK) begin
        if (armed && chop_held_high)
            foreach (chop_edges[gate])
                check(chop_edges[gate] == 1, "chopper gate toggles exactly once a period");
        if (armed && CHOP === 1'b0 && !chop_held_high && $realtime - chop_moved_at > PERIOD)
            low_periods++;
        foreach (chop_edges[gate]) chop_edges[gate] = 0;
        chop_held_high = CHOP === 1'b1;
        clock_fell_at  = $realtime;
        if (CHOP === 1'b1) begin
            chop_crossed = !chop_crossed;
            chop_toggles++;
            if (RST_N === 1'b0) reset_toggles++;
        end
        #(CHOP_TOGGLE + 2 * TIME_STEP);
        if (chop_settled()) check_chopper();
    end

    always @(CHOP) begin
        chop_moved_at  = $realtime;
        chop_held_high = 1'b0;
        if (CHOP === 1'b0) chop_crossed = 1'b0;
        else               chop_restarts++;
        #(CHOP_SETTLE + 2 * TIME_STEP);
        if (chop_settled()) check_chopper();
    end

    // CHOP is static in use, but the bench moves it between 1 and 40 periods
    // apart, at least CHOP_GUARD from any falling CLK edge, so that the
    // reference above cannot race the flop. Its own seed leaves the other
    // stimulus as it was.
    localparam real CHOP_GUARD = 1.0;
    int chop_seed = 11;

    initial begin
        @(posedge RST_N);
        forever begin
            repeat (1 + $unsigned($random(chop_seed)) % 40) @(negedge CLK);
            #(CHOP_GUARD + 0.001 * ($unsigned($random(chop_seed)) % int'((PERIOD - 2 * CHOP_GUARD) * 1000)));
            CHOP = !CHOP;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Own decisions: the latch opens onto Q = QB = 0 (or level) and resolves
    // the given delay after CLK rising, to Q = QB = level when equal is set.
    // The steering relies on feedback ending before Q and QB move, which the
    // flow times against the comparator's fastest decision (0.346 ns after
    // CLK). With drawn delays, Q and QB therefore move no sooner than
    // CLOCK_TO_Q after CKC rises, and with equal delays at the CLK edge.
    real rise_at = 0.0;

    task automatic open_latch(input logic level);
        @(posedge CLK);
        rise_at = $realtime;
`ifdef DRAWN
        @(posedge CKC);
        #(CLOCK_TO_Q);
`endif
        own_q  = level;
        own_qb = level;
    endtask

    task automatic after_rise(input real delay);
        if ($realtime - rise_at < delay)
            #(delay - ($realtime - rise_at));
    endtask

    task automatic decide(input real delay, input logic q, input logic equal = 1'b0, input logic level = 1'b0);
        open_latch(1'b0);
        after_rise(delay);
        own_q  = equal ? level : q;
        own_qb = equal ? level : !q;
    endtask

    task automatic resolve_late(input real delay, input logic q, input logic level);
        open_latch(level);
        after_rise(delay);
        own_q  = q;
        own_qb = !q;
    endtask

    task automatic reverse(input real delay, input real turn, input logic q);
        open_latch(1'b0);
        after_rise(delay);
        own_q  = q;
        own_qb = !q;
        #(turn);
        own_q  = !q;
        own_qb = q;
    endtask

    task automatic reset_at(input real phase, input real release_phase);
        @(negedge CLK);
        #(phase);
        RST_N = 1'b0;
        #(PERIOD);
        check(PRE === 1'b1 && PREB === 1'b0 && FB1S === 1'b0 && FB1C === 1'b0 &&
              FB2S === 1'b0 && FB2C === 1'b0 && DOUT === 1'b0, "DACs parked one period after reset");
        @(negedge CLK);
        #(release_phase);
        RST_N = 1'b1;
        repeat (3) @(negedge CLK);
    endtask

    int seed = 7;

    function automatic int draw(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // one random decision a period, held through reset
    bit held_decisions = 1'b0;

`ifdef DRAWN
    always @(posedge CKC) begin
        if (held_decisions) begin
            #(CLOCK_TO_Q + 0.1 * draw(20));
            own_q  = draw(2);
            own_qb = !own_q;
        end
    end
`else
    always @(posedge CLK) begin
        if (held_decisions) begin
            #(0.1 * (1 + draw(20)));
            own_q  = draw(2);
            own_qb = !own_q;
        end
    end
`endif

    initial begin
        #(2.0);
        armed = 1'b1;

        repeat (3) @(negedge CLK);
        #(3.0) RST_N = 1'b1;

        // model decisions
        repeat (MODEL_PERIODS) @(negedge CLK);
        check(model_straight >= 10 && model_crossed >= 10, "model decisions feed back both sides");

        // own decisions, equal levels and late resolution
        @(negedge CLK);
        #(1.0) own_drive = 1'b1;
        for (int k = 0; k < OWN_PERIODS; k++) begin
            case (draw(8))
                0, 1, 2: decide(0.05 + 0.01 * draw(300), draw(2));
                3:       decide(0.5, 1'b0, 1'b1, draw(2));
                4:       resolve_late(0.1 * draw(300), draw(2), draw(2));
                5:       decide(PERIOD / 2 + 0.2 + 0.1 * draw(145), draw(2));
                6:       reverse(0.5, PERIOD / 2 + 0.1 * draw(150), draw(2));
                7:       decide(PERIOD / 2 - 0.2, draw(2));
            endcase
        end
        own_drive = 1'b0;

        // reset entered and released at every phase of CLK, first with the
        // model, whose decisions clear in reset, then with decisions held
        repeat (2) begin
            for (int k = 0; k < RESET_PHASES; k++)
                reset_at(k * PERIOD / RESET_PHASES + 0.05, (RESET_PHASES - 1 - k) * PERIOD / RESET_PHASES + 0.3);
            reset_at(1.0, PERIOD / 2 - 0.01);
            reset_at(1.0, PERIOD / 2 + 0.01);
            #(1.0);
            own_drive      = 1'b1;
            held_decisions = 1'b1;
        end

        check(chop_toggles >= 200 && chop_restarts >= 10 && reset_toggles >= 10 && low_periods >= 100,
              "chopper run, restarted, held low and run through reset");

        clock_on = 1'b0;
        $display("chopper toggles = %0d, restarts = %0d, toggles in reset = %0d, periods held low = %0d",
                 chop_toggles, chop_restarts, reset_toggles, low_periods);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("phase_gates_tb done");
        $finish;
    end

endmodule
