# ----------------------------------------------------------------------------
# decimator.sdc    clock and ports of the decimation filter
# ----------------------------------------------------------------------------

# ORFS reads the synthesis target for ABC from the line below.
set clk_period 31.25

# The routed DOUT flop of the phase logic takes 0.48 ns from CLK to DOUT at
# the slow corner and 0.17 ns at the fast one, with the 5% derate, so the
# budget below is about twice the slow figure.
set dout_clock_to_output 1.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_transition 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set half_period [expr {$clk_period / 2.0}]

# DOUT is launched on the falling CLK edge.
set_input_delay -clock clk -max [expr {$half_period + $dout_clock_to_output}] [get_ports DOUT]
set_input_delay -clock clk -min $half_period [get_ports DOUT]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q [get_ports DOUT]

# RATIO and CHOP come from registers of the digital side on the rising CLK
# edge and are compared with their values at the edge before, so they are
# timed. They are given half the period, the same split as the outputs.
set_input_delay -clock clk -max $half_period [get_ports {RATIO* CHOP}]
set_input_delay -clock clk -min 0 [get_ports {RATIO* CHOP}]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {CLK RST_N RATIO* CHOP}]

# RST_N is asynchronous and released without a synchroniser. Every
# register except running, ratio and chop loads its reset value again on
# the first edge after release, because running holds restart, so a
# register that leaves reset an edge late ends in the same state. A late
# running, ratio or chop only restarts the filter once more.
set_false_path -from [get_ports RST_N]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The digital side reads every output on the rising CLK edge. The filter
# has half the period from CLK to its ports and the reader the other half
# for its wiring and setup. Hold counts from CLK at this block's port, so
# the reader's clock must not arrive later than that.
set outputs [get_ports {DATA* VALID OVER}]
set_output_delay -clock clk -max $half_period $outputs
set_output_delay -clock clk -min 0 $outputs

# one flop input plus wire
set_load 0.025 $outputs
