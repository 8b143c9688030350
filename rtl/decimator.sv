// ----------------------------------------------------------------------------
// decimator.sv    sinc3 decimation filter of the bitstream
// ----------------------------------------------------------------------------

module decimator (
    input  wire                CLK,
    input  wire                RST_N,
    input  wire                DOUT,
    input  wire         [2:0]  RATIO,
    input  wire                CHOP,
    output logic signed [37:0] DATA,
    output logic               VALID,
    output logic               OVER
);

    localparam int          WIDTH    = 38;
    localparam logic  [2:0] HOLD     = 3'd7;
    localparam int          SETTLING = 3;

    // Smallest of the corners' largest stable DC inputs in Overload of the
    // SEAM model, 0.93 FS, as floor(0.93 x 2^36).
    localparam logic signed [WIDTH-1:0] LIMIT = WIDTH'(64'd63909113364);

    logic        running;
    logic  [2:0] ratio;
    logic        chop;
    logic [11:0] count;
    logic        started;
    logic  [1:0] settling;

    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;

    // ------------------------------------------------------------------------
    // Restart
    // ------------------------------------------------------------------------

    // RATIO and CHOP must come from the CLK domain, because a change is
    // found by comparing each with its value at the edge before. A restart
    // clears the whole filter and drops the bit of its own edge.
    wire ratio_changed = RATIO != ratio;
    wire chop_changed  = CHOP != chop;
    wire restart       = !running || ratio_changed || chop_changed || RATIO == HOLD;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            ratio   <= HOLD;
            chop    <= 1'b0;
        end else begin
            running <= 1'b1;
            ratio   <= RATIO;
            chop    <= CHOP;
        end
    end

    // ------------------------------------------------------------------------
    // Integrators at the clock rate
    // ------------------------------------------------------------------------

    wire signed [WIDTH-1:0] sample = DOUT ? WIDTH'(1) : -WIDTH'(1);

    // The integrators wrap modulo 2^38, which the combs undo.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else if (restart) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // ------------------------------------------------------------------------
    // Output phase
    // ------------------------------------------------------------------------

    // Integrator 3 holds the sum up to the sample of three edges before, so
    // the combs take a word at count 2, three edges after its last sample.
    wire [11:0] last   = 12'((64 << ratio) - 1);
    wire        strobe = started && count == 12'd2;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            count   <= '0;
            started <= 1'b0;
        end else if (restart) begin
            count   <= '0;
            started <= 1'b0;
        end else begin
            count <= count == last ? '0 : count + 12'd1;
            if (count == last)
                started <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Combs at the output rate
    // ------------------------------------------------------------------------

    wire signed [WIDTH-1:0] comb1 = integrator3 - comb1_delay;
    wire signed [WIDTH-1:0] comb2 = comb1 - comb2_delay;
    wire signed [WIDTH-1:0] comb3 = comb2 - comb3_delay;

    // R^3 = 2^(18 + 3k) is raised to the common full scale of 2^36
    wire signed [WIDTH-1:0] aligned   = comb3 <<< (5'd18 - 5'(3 * ratio));
    wire                    overrange = aligned > LIMIT || aligned < -LIMIT;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
        end else if (restart) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
        end else if (strobe) begin
            comb1_delay <= integrator3;
            comb2_delay <= comb1;
            comb3_delay <= comb2;
        end
    end

    // ------------------------------------------------------------------------
    // Word and strobes
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            settling <= 2'(SETTLING);
            DATA     <= '0;
            VALID    <= 1'b0;
            OVER     <= 1'b0;
        end else if (restart) begin
            settling <= 2'(SETTLING);
            DATA     <= '0;
            VALID    <= 1'b0;
            OVER     <= 1'b0;
        end else begin
            VALID <= strobe && settling == 2'd0;
            OVER  <= strobe && settling == 2'd0 && overrange;
            if (strobe) begin
                DATA <= aligned;
                if (settling != 2'd0)
                    settling <= settling - 2'd1;
            end
        end
    end

endmodule
