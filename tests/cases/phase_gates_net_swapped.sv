// ----------------------------------------------------------------------------
// phase_gates.sv    DAC phase gates, kit cells as drawn
// ----------------------------------------------------------------------------

module phase_gates (
    input  wire CLK,
    input  wire RST_N,
    input  wire CHOP,
    input  wire Q,
    input  wire QB,
    output wire PRE,
    output wire PREB,
    output wire FB1S,
    output wire FB1C,
    output wire FB2S,
    output wire FB2C,
    output wire CKC,
    output wire DOUT,
    output wire CHS,
    output wire CHC,
    output wire CLS,
    output wire CLC
);

    wire clock_n, run, reset;
    wire precharge_n, precharge, feedback;
    wire q_n, qb_n, select_s, select_c, straight_n, crossed_n;
    wire dac1_idle, dac2_idle, dac_busy_early, dac_busy_delayed, dac_busy_held, dac_busy, dac_idle, precharge_idle, precharge_busy;
    wire dout_n;
    wire chop_clock, chop_phase, chop_phase_n, chop_n;
    wire sink_straight_n, sink_crossed_n, load_straight_n, load_crossed_n;

    // reset release on CLK rising
    sg13g2_inv_4     xclock_n        (.Y(clock_n),        .A(CLK));
    sg13g2_dfrbp_1   xrelease        (.Q(run), .Q_N(reset), .CLK(CLK), .D(1'b1), .RESET_B(RST_N));

    // precharge
    sg13g2_o21ai_1   xprecharge_n    (.Y(precharge_n),    .A1(CLK),     .A2(reset), .B1(dac_idle));
    sg13g2_a21oi_1   xprecharge      (.Y(precharge),      .A1(clock_n), .A2(run),   .B1(dac_busy));
    sg13g2_inv_1     xpre            (.Y(PRE),            .A(precharge_n));
    sg13g2_inv_8     xpreb           (.Y(PREB),           .A(precharge));

    // feedback, steered by Q and QB
    sg13g2_nor3_2    xfeedback       (.Y(feedback),       .A(precharge_busy), .B(reset), .C(CLK));
    sg13g2_inv_1     xq_n            (.Y(q_n),            .A(Q));
    sg13g2_inv_1     xqb_n           (.Y(qb_n),           .A(QB));
    sg13g2_nor2_1    xselect_s       (.Y(select_s),       .A(Q),  .B(qb_n));
    sg13g2_nor2_1    xselect_c       (.Y(select_c),       .A(QB), .B(q_n));
    sg13g2_nand2_2   xstraight_n     (.Y(straight_n),     .A(feedback), .B(select_s));
    sg13g2_nand2_2   xcrossed_n      (.Y(crossed_n),      .A(feedback), .B(select_c));
    sg13g2_inv_8     xfb1s           (.Y(FB1S),           .A(straight_n));
    sg13g2_inv_8     xfb1c           (.Y(FB1C),           .A(crossed_n));
    sg13g2_inv_4     xfb2s           (.Y(FB2S),           .A(straight_n));
    sg13g2_inv_4     xfb2c           (.Y(FB2C),           .A(crossed_n));

    // handshake
    sg13g2_nor2_2    xdac1_idle      (.Y(dac1_idle),      .A(FB1S), .B(FB1C));
    sg13g2_nor2_2    xdac2_idle      (.Y(dac2_idle),      .A(FB2S), .B(FB2C));
    sg13g2_nand2_1   xdac_busy       (.Y(dac_busy_early), .A(dac1_idle), .B(dac2_idle));
    sg13g2_buf_1     xdac_busy_delay (.X(dac_busy_delayed), .A(dac_busy_early));
    sg13g2_buf_1     xdac_busy_hold  (.X(dac_busy_held),  .A(dac_busy_delayed));
    sg13g2_buf_1     xdac_busy_late  (.X(dac_busy),       .A(dac_busy_held));
    sg13g2_inv_1     xdac_idle       (.Y(dac_idle),       .A(dac_busy));
    sg13g2_nor2b_1   xprecharge_idle (.Y(precharge_idle), .A(PRE), .B_N(PREB));
    sg13g2_inv_1     xprecharge_busy (.Y(precharge_busy), .A(precharge_idle));

    // comparator clock and output
    sg13g2_buf_4     xckc            (.X(CKC),            .A(CLK));
    sg13g2_dfrbp_1   xdout           (.Q(DOUT), .Q_N(dout_n), .CLK(clock_n), .D(QB), .RESET_B(run));

    // chopper phase, cleared by CHOP alone
    sg13g2_inv_1     xchop_clock     (.Y(chop_clock),     .A(CLK));
    sg13g2_dfrbp_1   xchop_phase     (.Q(chop_phase), .Q_N(chop_phase_n), .CLK(chop_clock), .D(chop_phase_n), .RESET_B(CHOP));
    sg13g2_inv_1     xchop_n         (.Y(chop_n),         .A(CHOP));

    // chopper switch drivers
    sg13g2_nor2_2    xsink_straight  (.Y(sink_straight_n), .A(chop_n), .B(chop_phase_n));
    sg13g2_nand2_2   xsink_crossed   (.Y(sink_crossed_n), .A(CHOP),   .B(chop_phase));
    sg13g2_nor2_2    xload_straight  (.Y(load_straight_n), .A(chop_n), .B(chop_phase_n));
    sg13g2_nand2_2   xload_crossed   (.Y(load_crossed_n), .A(CHOP),   .B(chop_phase));
    sg13g2_inv_8     xchs            (.Y(CHS),            .A(sink_straight_n));
    sg13g2_inv_8     xchc            (.Y(CHC),            .A(sink_crossed_n));
    sg13g2_buf_8     xcls            (.X(CLS),            .A(load_straight_n));
    sg13g2_buf_8     xclc            (.X(CLC),            .A(load_crossed_n));

endmodule
