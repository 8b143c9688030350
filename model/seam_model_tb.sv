// ----------------------------------------------------------------------------
// seam_model_tb.sv    clock and reset for a stand-alone model run
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seam_model_tb;

    real    period_ns = 31.25;
    integer periods   = 16384;
    integer reset     = 2;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic q, qb;

    seam_model model (.clk(clk), .rst_n(rst_n), .q(q), .qb(qb));

    initial begin
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("reset=%d", reset));
        if ($value$plusargs("period=%f", period_ns))
            period_ns = period_ns * 1.0e9;
    end

    // 50% clock, first rising edge at 0
    always begin
        clk = 1'b1;
        #(period_ns / 2.0);
        clk = 1'b0;
        #(period_ns / 2.0);
    end

    // RST_N rises in the high phase, as in the transistor testbenches
    initial begin
        #(period_ns * (reset + 0.25));
        rst_n = 1'b1;
        #(period_ns * periods);
        $finish;
    end

endmodule
