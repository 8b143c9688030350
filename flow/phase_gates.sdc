# ----------------------------------------------------------------------------
# phase_gates.sdc    clock, comparator inputs and switch loads
# ----------------------------------------------------------------------------

set period 31.25

# Comparator decision time after CLK rises, transistor level, 4 uA input
set decision_max 0.804
set decision_min 0.346

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports CLK]
set_clock_transition 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set_input_delay -clock clk -max $decision_max [get_ports {Q QB}]
set_input_delay -clock clk -min $decision_min [get_ports {Q QB}]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {RST_N CHOP Q QB}]

# RST_N is asynchronous and is released through xrelease. CHOP is a static
# mode input.
set_false_path -from [get_ports RST_N]
set_false_path -from [get_ports CHOP]

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

# Each phase output carries the gate charge of its DAC switches, read from
# a 1 ns ramp to VDD into the devices of the core schematic with source and
# drain at X (0.35 V) or at the reference they switch, plus the 20 fF of
# wire that the modulator netlist gives every net between blocks. The
# chopper gates are read the same way, the sinks with source and drain at X
# and the loads with theirs at Z (0.93 V) and a ramp down from VDD. The
# smallest load (ss, -40 C) serves early arrivals, the largest (ff, 105 C)
# late ones. Values are in pF.
#
#   output       switches                    gate charge / VDD (fF)
#   FB1S, FB1C   2 x nmos 36 um / 0.13 um    70.2 to 85.6
#   FB2S, FB2C   2 x nmos 12 um / 0.13 um    24.5 to 29.6
#   PRE          nmos 2 um + 1 um            4.6 to 5.2
#   PREB         pmos 4 um + 2 um            7.4 to 7.8
#   CHS, CHC     2 x nmos 48 um / 0.13 um    94.9 to 115.3
#   CLS, CLC     2 x pmos 128 um / 0.13 um   270.0 to 286.6
set_load -min 0.090 [get_ports {FB1S FB1C}]
set_load -max 0.106 [get_ports {FB1S FB1C}]
set_load -min 0.045 [get_ports {FB2S FB2C}]
set_load -max 0.050 [get_ports {FB2S FB2C}]
set_load -min 0.025 [get_ports PRE]
set_load -max 0.026 [get_ports PRE]
set_load -min 0.027 [get_ports PREB]
set_load -max 0.028 [get_ports PREB]
set_load -min 0.115 [get_ports {CHS CHC}]
set_load -max 0.136 [get_ports {CHS CHC}]
set_load -min 0.290 [get_ports {CLS CLC}]
set_load -max 0.307 [get_ports {CLS CLC}]

# comparator clock input plus wire, one flop input plus wire
set_load 0.050 [get_ports CKC]
set_load 0.025 [get_ports DOUT]
