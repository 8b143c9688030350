# ----------------------------------------------------------------------------
# cts_hold.tcl    keep the clock tree builder off the clock
# ----------------------------------------------------------------------------

# CLK reaches its gates and both flops straight from the comparator clock
# buffer, as in the transistor netlist, so no tree is built. The clock is
# removed while the tree builder runs and read back afterwards.
if {[llength [all_clocks]] > 0} {
    delete_clock [all_clocks]
    puts "cts_hold: clock removed for the tree builder"
} else {
    read_sdc $::env(SEAM_ROOT)/flow/phase_gates.sdc
    puts "cts_hold: clock read back"
}
