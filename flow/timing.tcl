# ----------------------------------------------------------------------------
# timing.tcl    routed timing of the phase gates
# ----------------------------------------------------------------------------

set root    $::env(SEAM_ROOT)
set results $::env(FLOW_RESULTS)
set libs    $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set corners {slow fast}

define_corners {*}$corners
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/phase_gates.sdc

# The handshake loop is cut at one pin for the whole session. The timer
# breaks a loop at arcs of its own choice and set_disable_timing does not
# steer that choice, so the pin is taken off its net in memory instead. Its
# input capacitance, a few fF, is then missing from that net.
set break_pin $::env(BREAK_PIN)
if {$break_pin ne "none"} {
    set pin [get_pins $break_pin]
    set net [get_nets -of_objects $pin]
    unset_dont_touch [get_cells -of_objects $pin]
    unset_dont_touch $net
    disconnect_pin $net $pin
}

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
# Worst slack of the paths that match, or none
# ----------------------------------------------------------------------------

proc worst_slack {corner min_max args} {
    set worst none
    foreach path [find_timing_paths -corner $corner -path_delay $min_max \
                      -group_path_count 1000 -endpoint_path_count 1 {*}$args] {
        set slack [get_property $path slack]
        if {$worst eq "none" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

proc report_slack {kind corner name value} {
    global break_pin
    if {$value ne "none"} {
        set value [format %.4f $value]
    }
    puts "slack $kind $corner $name $break_pin $value"
}

# ----------------------------------------------------------------------------
# Flops, before any exception below
# ----------------------------------------------------------------------------

foreach corner $corners {
    report_slack setup $corner flops [worst_slack $corner max]
    report_slack hold  $corner flops [worst_slack $corner min]
}

# ----------------------------------------------------------------------------
# Chopper gates, for information
# ----------------------------------------------------------------------------

# The chopper gates have no timing requirement. Each is bounded loosely, and
# its earliest and latest edges are read as delays from the falling CLK edge
# that toggles the phase, with the real clock still in place.
set chopper_ports {CHS CHC CLS CLC}
set chopper_bound 100.0
set_max_delay $chopper_bound -to [get_ports $chopper_ports]
set_min_delay 0              -to [get_ports $chopper_ports]
foreach corner $corners {
    foreach port $chopper_ports {
        set late none
        set early none
        foreach min_max {max min} {
            foreach path [find_timing_paths -corner $corner -path_delay $min_max \
                              -fall_from [get_clocks clk] -to [get_ports $port] \
                              -group_path_count 100 -endpoint_path_count 4] {
                set slack [get_property $path slack]
                if {$min_max eq "max"} {
                    set value [expr {$chopper_bound - $slack}]
                    if {$late eq "none" || $value > $late} { set late $value }
                } else {
                    if {$early eq "none" || $slack < $early} { set early $slack }
                }
            }
        }
        foreach value {early late} {
            if {[set $value] ne "none"} { set $value [format %.4f [set $value]] }
        }
        puts "chopper $corner $port $break_pin $early $late"
    }
}

# ----------------------------------------------------------------------------
# Phases, with CLK as data
# ----------------------------------------------------------------------------

# The phase outputs are gates on CLK, not clocked, so CLK is launched as
# data on both edges of a virtual clock and each phase edge is timed from
# the CLK edge that starts it. The period and decision times are the SDC's.
delete_clock [get_clocks clk]
create_clock -name clk -period $period
set_input_delay 0 -clock clk -rise [get_ports CLK]
set_input_delay 0 -clock clk -clock_fall -fall -add_delay [get_ports CLK]
set_input_transition 0.1 [get_ports CLK]
set_input_delay -clock clk -max $decision_max [get_ports {Q QB}]
set_input_delay -clock clk -min $decision_min [get_ports {Q QB}]

# The phases are timed with reset released. Entering and leaving reset is
# left to the transistor testbench, which sweeps the release across CLK.
set_case_analysis 1 [get_pins xrelease/Q]
set_case_analysis 0 [get_pins xrelease/Q_N]

# Each gate of the handshake switches on one input for each output edge,
# so the arcs below never set an edge. Feedback rises when precharge_busy
# falls after CLK, and falls with CLK before precharge_busy rises. PRE
# rises when dac_idle rises after CLK, and falls with CLK before dac_idle
# falls. PREB falls when dac_busy falls after CLK, and rises with CLK
# before dac_busy rises.
set_false_path -through [get_pins xfeedback/C]     -rise_through [get_pins xfeedback/Y]
set_false_path -through [get_pins xfeedback/A]     -fall_through [get_pins xfeedback/Y]
set_false_path -through [get_pins xprecharge_n/A1] -fall_through [get_pins xprecharge_n/Y]
set_false_path -through [get_pins xprecharge_n/B1] -rise_through [get_pins xprecharge_n/Y]
set_false_path -through [get_pins xprecharge/A1]   -rise_through [get_pins xprecharge/Y]
set_false_path -through [get_pins xprecharge/B1]   -fall_through [get_pins xprecharge/Y]

# Q and QB move only while feedback is low, which the steering check
# holds, so they set no phase edge.
set phase_ports [get_ports {PRE PREB FB1S FB1C FB2S FB2C}]
set_false_path -from [get_ports {Q QB}] -to $phase_ports

# Each edge is read as a path delay from its CLK edge.
set bound 100.0
set_max_delay $bound -to $phase_ports
set_min_delay 0      -to $phase_ports

# delay from the CLK edge clock_edge to edge at pin, or none
proc edge_delay {corner min_max clock_edge edge pin} {
    global bound
    set delay none
    foreach path [find_timing_paths -corner $corner -path_delay $min_max \
                      -${clock_edge}_from [get_clocks clk] -${edge}_to $pin \
                      -group_path_count 1000 -endpoint_path_count 1] {
        set slack [get_property $path slack]
        if {$min_max eq "max"} {
            set value [expr {$bound - $slack}]
            if {$delay eq "none" || $value > $delay} { set delay $value }
        } else {
            if {$delay eq "none" || $slack < $delay} { set delay $slack }
        }
    }
    return $delay
}

proc difference {later earlier} {
    if {$later eq "none" || $earlier eq "none"} {
        return none
    }
    return [expr {$later - $earlier}]
}

proc extreme {which values} {
    set result none
    foreach value $values {
        if {$value eq "none"} { continue }
        if {$result eq "none" || ($which eq "min" && $value < $result)
                              || ($which eq "max" && $value > $result)} {
            set result $value
        }
    }
    return $result
}

proc shifted {value offset} {
    if {$value eq "none"} { return none }
    return [expr {$value + $offset}]
}

set half [expr {$period / 2.0}]

# ----------------------------------------------------------------------------
# Non-overlap at the switch gates
# ----------------------------------------------------------------------------

# phase, its edge that turns it off, its edge that turns it on
set phases {
    PRE  fall rise
    PREB rise fall
    FB1S fall rise
    FB1C fall rise
    FB2S fall rise
    FB2C fall rise
}
foreach {phase off on} $phases {
    set edge_off($phase) $off
    set edge_on($phase)  $on
}

# The handshake pin that senses each phase, and the phases that switch off
# on the same CLK edge, which the phase turning on waits for.
array set sense {
    PRE  xprecharge_idle/A
    PREB xprecharge_idle/B_N
    FB1S xdac1_idle/A
    FB1C xdac1_idle/B
    FB2S xdac2_idle/A
    FB2C xdac2_idle/B
}
array set together {
    PRE  {PRE PREB}
    PREB {PRE PREB}
    FB1S {FB1S FB2S}
    FB2S {FB1S FB2S}
    FB1C {FB1C FB2C}
    FB2C {FB1C FB2C}
}

# Precharge ends on the falling CLK edge and feedback on the rising one.
set pairs {}
foreach precharge {PRE PREB} {
    foreach feedback {FB1S FB1C FB2S FB2C} {
        lappend pairs $precharge $feedback fall $feedback $precharge rise
    }
}

# Pins and arrivals of the worst path that matches and passes through the
# pin via, or an empty list. A search with -through finds nothing once
# another search has run in the session, so the paths are filtered here.
proc path_points {corner min_max via args} {
    set paths [find_timing_paths -corner $corner -path_delay $min_max \
                   -group_path_count 1000 -endpoint_path_count 1000 {*}$args]
    foreach path $paths {
        set points {}
        foreach point [get_property $path points] {
            lappend points [get_full_name [get_property $point pin]] [get_property $point arrival]
        }
        if {$via eq "" || [lsearch -exact $points $via] >= 0} {
            return $points
        }
    }
    return {}
}

# The on edge follows a sensed off edge through the handshake, and both
# share the path from CLK up to the last pin they have in common. Each
# bound takes the two delays from that pin only, with opposite derates, so
# the shared part adds no spread. The on edge waits for every phase that
# switches off with it, so each of them gives a bound of its own, and
# run_flow.py keeps the tightest.
proc gap_bound {corner which clock_edge off_points second sensed} {
    global edge_on sense
    set on_points [path_points $corner $which $sense($sensed) -${clock_edge}_from [get_clocks clk] \
                       -$edge_on($second)_to [get_ports $second]]
    set common none
    foreach {on_pin on_time} $on_points {off_pin off_time} $off_points {
        if {$on_pin ne $off_pin} { break }
        set common [list $on_time $off_time]
    }
    if {$common eq "none"} {
        return none
    }
    lassign $common on_start off_start
    return [expr {([lindex $on_points end] - $on_start) - ([lindex $off_points end] - $off_start)}]
}

# The off edge is late for the smallest gap and early for the largest.
foreach {first second clock_edge} $pairs {
    foreach corner $corners {
        foreach which {min max} off_delay {max min} {
            set off_points [path_points $corner $off_delay "" -${clock_edge}_from [get_clocks clk] \
                                -$edge_off($first)_to [get_ports $first]]
            foreach sensed $together($first) {
                report_slack gap_$which $corner ${first}_${second}:$sensed \
                    [gap_bound $corner $which $clock_edge $off_points $second $sensed]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Steering, settled before feedback rises and held until it falls
# ----------------------------------------------------------------------------

# Q launches on the rising CLK edge and feedback rises after the falling
# one, half a period later. The gate pins become path ends here, which
# stops the paths to the phase outputs, so this comes last.
set steering_pins [get_pins {xstraight_n/A xstraight_n/B xcrossed_n/A xcrossed_n/B}]
set_max_delay $bound -to $steering_pins
set_min_delay 0      -to $steering_pins

foreach gate {xstraight_n xcrossed_n} {
    set select   [get_pins $gate/B]
    set feedback [get_pins $gate/A]
    foreach corner $corners {
        set settled [extreme max [list [edge_delay $corner max rise rise $select] \
                                       [edge_delay $corner max rise fall $select]]]
        set moved   [extreme min [list [edge_delay $corner min rise rise $select] \
                                       [edge_delay $corner min rise fall $select]]]
        set opens   [shifted [edge_delay $corner min fall rise $feedback] $half]
        set closes  [edge_delay $corner max rise fall $feedback]
        report_slack setup $corner steer_$gate [difference $opens $settled]
        report_slack hold  $corner steer_$gate [difference $moved $closes]
    }
}

# arcs the timer cut to break what is left of the loop
report_disabled_edges

puts "timing: done"
