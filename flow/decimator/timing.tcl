# ----------------------------------------------------------------------------
# timing.tcl    routed timing of the decimation filter
# ----------------------------------------------------------------------------

set sdc     $::env(DECIMATOR_SDC)
set results $::env(FLOW_RESULTS)
set libs    $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set corners {slow fast}

define_corners {*}$corners
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $sdc

# The flow extracts one nominal set of parasitics, so both corners read it.
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Constraint checks
# ----------------------------------------------------------------------------

# Each prints a warning or a count that run_decimator.py reads.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_parasitic_annotation -report_unannotated

# The tree builder's dummy loads drive no net, so they have no parasitics.
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
            puts "unconnected [$inst getName]/[[$iterm getMTerm] getName]"
        }
    }
}

# Every signal port but CLK and RST_N must start or end a timed path both
# ways.
foreach port [get_ports *] {
    set name [get_full_name $port]
    if {$name in {CLK RST_N VDD VSS}} { continue }
    set ends [expr {[get_property $port direction] eq "input" ? "-from" : "-to"}]
    foreach min_max {max min} {
        if {[llength [find_timing_paths $ends $port -path_delay $min_max -group_path_count 1]] == 0} {
            puts "untimed $name $min_max"
        }
    }
}

# ----------------------------------------------------------------------------
# Worst slack at each corner
# ----------------------------------------------------------------------------

foreach corner $corners {
    foreach {kind min_max} {setup max hold min} {
        set paths [find_timing_paths -corner $corner -path_delay $min_max -group_path_count 1]
        if {[llength $paths] == 0} {
            puts "slack $kind $corner none"
            continue
        }
        puts "slack $kind $corner [format %.4f [get_property [lindex $paths 0] slack]]"
        report_checks -corner $corner -path_delay $min_max -format full_clock_expanded \
            -fields {slew cap fanout} -digits 3
    }
}

puts "timing: done"
