// ----------------------------------------------------------------------------
// seam_model.sv    SEAM real-number model, one step a period
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seam_model #(
    parameter real DECISION_DELAY_NS = 1.0
) (
    input  logic clk,
    input  logic rst_n,
    output logic q  = 1'b0,
    output logic qb = 1'b0
);

    // ------------------------------------------------------------------------
    // Block figures, SI units
    // ------------------------------------------------------------------------

    // DAC charge into X+ over a period, by decision and previous decision
    real dac1 [0:1][0:1];
    real dac2 [0:1][0:1];

    // charge added by each sign before the previous one, decaying a period
    real dac1_memory = 0.0;
    real dac1_decay  = 0.0;
    real dac2_memory = 0.0;
    real dac2_decay  = 0.0;

    real period      = 31.25e-9;
    real shape1      = 4.7;       // nominal width over the fitted RC
    real shape2      = 4.7;
    real slope1      = 0.0;       // charge change per width change, when shape is 0
    real slope2      = 0.0;
    integer rectangular = 0;
    real centroid    = 0.6;       // DAC1 charge centroid in the period
    real c1          = 19.0e-12;
    real c2          = 6.5e-12;
    real r1          = 0.0;       // node resistance, 0 for none
    real r2          = 0.0;
    real gm1         = 152.0e-6;
    real gm2         = 77.0e-6;
    real offset      = 0.0;       // comparator, as output current of integrator 2
    real noise       = 0.0;       // RMS white input charge a period, both parts
    real noise_chopped_share = 0.0;   // of the white power, from the chopped devices
    real flicker     = 0.0;       // S_w f_c of the unchopped part, A^2
    real flicker_chopped = 0.0;   // S_w f_c of the chopped part, A^2
    integer chop     = 0;         // CHOP mode
    real jitter      = 0.0;       // RMS width change over nominal width
    real y1_limit    = 1.0e9;
    real y2_limit    = 1.0e9;

    // ------------------------------------------------------------------------
    // Input and record
    // ------------------------------------------------------------------------

    real    dc_input   = 0.0;
    real    step_input = 0.0;     // DC input from period step_period on
    integer step_period = -1;
    real    tone       = 0.0;     // peak current
    real    tone_cycles = 0.0;
    real    record     = 16384.0;
    integer noise_seed  = 1;
    integer jitter_seed = 2;
    integer split_seed  = 1001;
    integer rest_seed   = 2001;
    integer chopped_seed = 3001;
    integer bits       = 0;
    string  bits_file;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real    y1 = 0.0;
    real    y2 = 0.0;
    logic   previous = 1'b0;
    real    previous_sign = 0.0;  // 0 until the first pulse after reset
    real    older1 = 0.0;         // signs before the previous one, weighted by decay
    real    older2 = 0.0;
    logic   decision = 1'b0;
    integer step_count = 0;
    real    leak1 = 1.0;
    real    leak2 = 1.0;

    // flicker as first-order processes with poles at 1 Hz, 10 Hz, ... 100 kHz,
    // part 0 unchopped and part 1 chopped
    localparam integer POLES = 6;
    integer hold     [0:POLES-1];         // periods between updates of a pole
    real    decay    [0:POLES-1];         // over one hold
    real    kick     [0:1][0:POLES-1];    // RMS innovation a hold, over 1e6
    real    state    [0:1][0:POLES-1];
    real    current  [0:1];               // sum of the states, A
    real    sigma;

    // Icarus reads a plusarg into a variable only, not an array word
    task automatic read_charge(input string name, inout real charge);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            charge = value;
    endtask

    initial begin
        dac1[0][0] =  312.5e-15;
        dac1[0][1] =  312.5e-15;
        dac1[1][0] = -312.5e-15;
        dac1[1][1] = -312.5e-15;
        dac2[0][0] =  125.0e-15;
        dac2[0][1] =  125.0e-15;
        dac2[1][0] = -125.0e-15;
        dac2[1][1] = -125.0e-15;

        // charges in C, in the bench's order: sign after previous sign
        read_charge("dac1_pp", dac1[0][0]);
        read_charge("dac1_pm", dac1[0][1]);
        read_charge("dac1_mp", dac1[1][0]);
        read_charge("dac1_mm", dac1[1][1]);
        read_charge("dac2_pp", dac2[0][0]);
        read_charge("dac2_pm", dac2[0][1]);
        read_charge("dac2_mp", dac2[1][0]);
        read_charge("dac2_mm", dac2[1][1]);
        void'($value$plusargs("dac1_memory=%f", dac1_memory));
        void'($value$plusargs("dac1_decay=%f", dac1_decay));
        void'($value$plusargs("dac2_memory=%f", dac2_memory));
        void'($value$plusargs("dac2_decay=%f", dac2_decay));
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("shape1=%f", shape1));
        void'($value$plusargs("shape2=%f", shape2));
        void'($value$plusargs("slope1=%f", slope1));
        void'($value$plusargs("slope2=%f", slope2));
        void'($value$plusargs("rectangular=%d", rectangular));
        void'($value$plusargs("centroid=%f", centroid));
        void'($value$plusargs("c1=%f", c1));
        void'($value$plusargs("c2=%f", c2));
        void'($value$plusargs("r1=%f", r1));
        void'($value$plusargs("r2=%f", r2));
        void'($value$plusargs("gm1=%f", gm1));
        void'($value$plusargs("gm2=%f", gm2));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("noise_chopped_share=%f", noise_chopped_share));
        void'($value$plusargs("flicker=%f", flicker));
        void'($value$plusargs("flicker_chopped=%f", flicker_chopped));
        void'($value$plusargs("chop=%d", chop));
        void'($value$plusargs("jitter=%f", jitter));
        void'($value$plusargs("y1_limit=%f", y1_limit));
        void'($value$plusargs("y2_limit=%f", y2_limit));
        void'($value$plusargs("dc_input=%f", dc_input));
        void'($value$plusargs("step_input=%f", step_input));
        void'($value$plusargs("step_period=%d", step_period));
        void'($value$plusargs("tone=%f", tone));
        void'($value$plusargs("tone_cycles=%f", tone_cycles));
        void'($value$plusargs("record=%f", record));
        void'($value$plusargs("seed=%d", noise_seed));
        jitter_seed     = noise_seed + 1;
        split_seed      = noise_seed + 1000;
        rest_seed       = noise_seed + 2000;
        chopped_seed    = noise_seed + 3000;

        if ($value$plusargs("bits_file=%s", bits_file))
            bits = $fopen(bits_file, "w");

        // Each process starts at its stationary variance, because a slow
        // pole started at zero would take seconds to reach it. Equal
        // variances a decade apart sum to S_w f_c / f within 0.3 dB from
        // 3 Hz to 30 kHz, falling to 2.5 dB low at 250 kHz, where the flicker
        // is a few percent of the white. A pole p is updated once every hold,
        // the largest power of two of periods within 1 / (30 p), which keeps
        // the model fast and moves its spectrum in band by under 0.1 dB.
        for (int k = 0; k < POLES; k++) begin
            hold[k] = 1;
            while (2.0 * hold[k] * period * 30.0 * (10.0 ** k) <= 1.0)
                hold[k] = 2 * hold[k];
            decay[k] = $exp(-2.0 * 3.141592653589793 * (10.0 ** k) * hold[k] * period);
        end
        for (int part = 0; part < 2; part++) begin
            current[part] = 0.0;
            sigma = $sqrt((part == 0 ? flicker : flicker_chopped) * $ln(10.0));
            for (int k = 0; k < POLES; k++) begin
                kick[part][k]  = sigma * $sqrt(1.0 - decay[k] ** 2) / 1.0e6;
                state[part][k] = sigma * normal(part) / 1.0e6;
                current[part] += state[part][k];
            end
        end

        // leak of each integrator over one period
        if (r1 > 0.0) leak1 = $exp(-period / (r1 * c1));
        if (r2 > 0.0) leak2 = $exp(-period / (r2 * c2));
    end

    // ------------------------------------------------------------------------
    // Charge law
    // ------------------------------------------------------------------------

    // The exponential is shaped so that its slope at the nominal width is
    // the measured one. A slope at or below zero, where the tail has died
    // out, is taken as a straight line.
    function automatic real charge_factor(input real width, input real shape, input real slope);
        if (rectangular != 0)
            return width;
        else if (shape > 0.0)
            return (1.0 - $exp(-shape * width)) / (1.0 - $exp(-shape));
        else
            return 1.0 + slope * (width - 1.0);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit)  return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Input noise
    // ------------------------------------------------------------------------

    // Icarus takes a seed in a variable only, not an array word
    function integer normal(input integer part);
        if (part == 0)
            return $dist_normal(rest_seed, 0, 1000000);
        return $dist_normal(chopped_seed, 0, 1000000);
    endfunction

    // The white draw is split into two independent parts only in CHOP mode,
    // so the base mode keeps the single draw of the white-only model.
    task draw_noise(input integer count, output real charge);
        real white, split, sign, last;
        integer k;
        white = noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        sign  = (chop != 0 && count % 2 == 1) ? -1.0 : 1.0;
        if (chop != 0) begin
            split  = noise * $sqrt(noise_chopped_share * (1.0 - noise_chopped_share))
                     * $dist_normal(split_seed, 0, 1000000) / 1.0e6;
            charge = (1.0 - noise_chopped_share) * white - split
                     + sign * (noise_chopped_share * white + split);
        end else
            charge = white;

        // Each pole whose hold starts here steps first. At 32 MHz every
        // hold is an even number of periods from an even count, so the
        // chopped flicker sums to nothing over every hold in CHOP mode.
        if (flicker > 0.0 || flicker_chopped > 0.0) begin
            k = POLES - 1;
            while (k >= 0 && count % hold[k] == 0) begin
                last = state[0][k];
                state[0][k] = decay[k] * last + kick[0][k] * $dist_normal(rest_seed, 0, 1000000);
                current[0] += state[0][k] - last;
                last = state[1][k];
                state[1][k] = decay[k] * last + kick[1][k] * $dist_normal(chopped_seed, 0, 1000000);
                current[1] += state[1][k] - last;
                k = k - 1;
            end
        end
        charge += (current[0] + sign * current[1]) * period;
    endtask

    // ------------------------------------------------------------------------
    // One period
    // ------------------------------------------------------------------------

    real    omega, t0, input_charge, noise_charge, width, d1, d2;
    real    y1_mean, y1_pulse, y2_pulse;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y1         = 0.0;
            y2         = 0.0;
            previous   = 1'b0;
            previous_sign = 0.0;
            older1     = 0.0;
            older2     = 0.0;
            step_count = 0;
            q         <= 1'b0;
            qb        <= 1'b0;
        end else begin
            // decision at the rising edge
            decision = (gm2 * y2 > offset);

            // input charge over the period, tone averaged exactly
            omega = 2.0 * 3.141592653589793 * tone_cycles / (record * period);
            t0 = step_count * period;
            if (step_period >= 0 && step_count >= step_period)
                input_charge = step_input * period;
            else
                input_charge = dc_input * period;
            if (omega > 0.0)
                input_charge += tone * ($cos(omega * t0) - $cos(omega * (t0 + period))) / omega;
            draw_noise(step_count, noise_charge);
            input_charge += noise_charge;

            // both DACs share the feedback phase, so one width a period
            width  = 1.0 + jitter * $dist_normal(jitter_seed, 0, 1000000) / 1.0e6;
            d1 = dac1[decision][previous] * charge_factor(width, shape1, slope1) + dac1_memory * older1;
            d2 = dac2[decision][previous] * charge_factor(width, shape2, slope2) + dac2_memory * older2;

            // states just before the pulse and the period's mean of Y1
            y1_pulse = y1 + input_charge / 2.0 / c1;
            y2_pulse = y2 + gm1 * period / 2.0 * (y1 + input_charge / 4.0 / c1) / c2;
            y1_mean  = y1 + (input_charge / 2.0 + d1 * (1.0 - centroid)) / c1;

            if (bits != 0)
                $fdisplay(bits, "%0d %.6e %.6e %.6e %.6e", decision, y1, y2, y1_pulse, y2_pulse);

            y2 = clip(leak2 * y2 + (gm1 * period * y1_mean + d2) / c2, y2_limit);
            y1 = clip(leak1 * y1 + (input_charge + d1) / c1, y1_limit);
            older1 = dac1_decay * (older1 + previous_sign);
            older2 = dac2_decay * (older2 + previous_sign);
            previous = decision;
            previous_sign = decision ? -1.0 : 1.0;
            step_count = step_count + 1;
        end
    end

    // decision shows after the comparator's delay, unless reset came first
    always @(step_count) begin
        if (step_count > 0) begin
            #(DECISION_DELAY_NS);
            if (rst_n) begin
                q  = decision;
                qb = !decision;
            end
        end
    end

    final if (bits != 0) $fclose(bits);

endmodule
