// ----------------------------------------------------------------------------
// seam_noise_tb.sv    the model's input noise, drawn without its loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seam_noise_tb;

    integer periods = 262144;
    integer block   = 16;
    integer sums    = 0;
    string  sums_file;
    real    charge;
    real    total;

    // clock and reset held, so the model's own period never runs
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic q, qb;

    seam_model model (.clk(clk), .rst_n(rst_n), .q(q), .qb(qb));

    // input noise charge summed over each block of periods, one line a block
    initial begin
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("block=%d", block));
        if (!$value$plusargs("sums_file=%s", sums_file)) begin
            $display("ERROR: no +sums_file");
            $finish;
        end
        sums = $fopen(sums_file, "w");

        #1;
        total = 0.0;
        for (int count = 0; count < periods; count++) begin
            model.draw_noise(count, charge);
            total += charge;
            if (count % block == block - 1) begin
                $fdisplay(sums, "%.9e", total);
                total = 0.0;
            end
        end
        $fclose(sums);
        $finish;
    end

endmodule
