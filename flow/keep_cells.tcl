# ----------------------------------------------------------------------------
# keep_cells.tcl    freeze the netlist before the floorplan
# ----------------------------------------------------------------------------

# Supplies are connected first, because global_connect skips dont_touch
# instances.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set kept_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {SIGNAL CLOCK}} {
        $net setDoNotTouch 1
        incr kept_nets
    }
}
set_dont_touch [get_cells *]
puts "keep_cells: [llength [get_cells *]] instances and $kept_nets nets are dont_touch"
