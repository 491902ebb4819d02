#!/usr/bin/env tclsh
# dsadc_ctrl through the kit's stock OpenROAD flow, then timing at slow and fast
#
# Under tclsh it runs the flow in build/logic_flow and prints the figures. Under OpenROAD,
# with LOGIC_FLOW_CORNER set, it times the routed block at that one corner.

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

proc read_number {file pattern} {
    if {[catch {open $file} channel]} {
        fail "cannot read $file"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no figure in $file"
    }
    return $value
}

# timing of one corner, inside OpenROAD
if {[llength [info commands read_db]]} {
    set corner $::env(LOGIC_FLOW_CORNER)
    set results $::env(LOGIC_FLOW_RESULTS)
    read_liberty $::env(LOGIC_FLOW_LIBERTY)
    read_db $results/6_final.odb
    read_sdc $results/6_final.sdc
    read_spef $results/6_final.spef
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(LOGIC_FLOW_REPORT)
    report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(LOGIC_FLOW_REPORT)
    set antenna_nets [check_antennas]
    puts "corner = $corner"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    puts "setup = [worst_slack -max]"
    puts "hold = [worst_slack -min]"
    puts "antenna_nets = $antenna_nets"
    exit 0
}

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build logic_flow]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $work/results/ihp-sg13g2/dsadc_ctrl/base
set reports $work/reports/ihp-sg13g2/dsadc_ctrl/base
file delete -force $work
file mkdir $work

# The platform's tracks miss the cells' pin grid of 0.48 um across and 0.42 um up, so every
# routing layer below TopMetal1 gets the cells' own pitch.
set tracks [open $work/make_tracks.tcl w]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
}
puts $tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
puts $tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
close $tracks

set fastroute [open $work/fastroute.tcl w]
puts $fastroute {set_global_routing_layer_adjustment Metal2-Metal5 0.3}
puts $fastroute {set_routing_layers -signal Metal2-Metal5}
close $fastroute

# Liberty's fanout limit of 8 binds the clock tree's leaves too. A site of padding on each
# side of every cell leaves Metal2 room to reach the pins. Without it, detailed routing
# started from 500 to 900 violations and took 10 to 12 minutes on two threads, and two sites
# started from 880 again.
set config [open $work/config.mk w]
puts $config "export DESIGN_NAME = dsadc_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $root/rtl/dsadc_regs.sv $root/rtl/dsadc_ctrl.sv
export SDC_FILE = $root/flow/dsadc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $work/make_tracks.tcl
export FASTROUTE_TCL = $work/fastroute.tcl
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2"
close $config

# the flow, two threads
set start [clock seconds]
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$work/config.mk WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make finish >& $work/flow.log}]} {
    fail "the flow stopped, see $work/flow.log"
}

# The kit's KLayout deck without its density rules, which hold over the whole chip once it
# is filled. This block alone has no Activ fill and fails them.
set deck $platform/drc/sg13g2_minimal.lydrc
if {[catch {exec klayout -b -zz -rd in_gds=$results/6_final.gds -rd report_file=$work/drc.lyrdb \
                -rd densityRules=false -r $deck >& $work/drc.log}]} {
    fail "KLayout's DRC stopped, see $work/drc.log"
}
puts "flow_minutes = [format %.1f [expr {([clock seconds] - $start) / 60.0}]]"

# each corner in a session of its own
set liberty(slow) $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set liberty(fast) $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
set setup {}
set hold {}
set antenna_nets 0
foreach corner {slow fast} {
    set ::env(LOGIC_FLOW_CORNER) $corner
    set ::env(LOGIC_FLOW_LIBERTY) $liberty($corner)
    set ::env(LOGIC_FLOW_RESULTS) $results
    set ::env(LOGIC_FLOW_REPORT) $work/timing_$corner.rpt
    if {[catch {exec openroad -threads 2 -no_init -no_splash -exit [info script] \
                    >& $work/timing_$corner.log}]} {
        fail "timing at $corner stopped, see $work/timing_$corner.log"
    }
    set corner_setup [read_number $work/timing_$corner.log {^setup = (\S+)}]
    set corner_hold [read_number $work/timing_$corner.log {^hold = (\S+)}]
    set antenna_nets [read_number $work/timing_$corner.log {^antenna_nets = (\S+)}]
    puts "${corner}_setup_slack_ns = $corner_setup"
    puts "${corner}_hold_slack_ns = $corner_hold"
    lappend setup $corner_setup
    lappend hold $corner_hold
}

# routing, antenna and the kit's KLayout rules
proc count_matches {file pattern} {
    if {[catch {open $file} channel]} {
        fail "cannot read $file"
    }
    set count [regexp -all -- $pattern [read $channel]]
    close $channel
    return $count
}
set route_errors [count_matches $reports/5_route_drc.rpt {violation type}]
if {[count_matches $work/drc.log {Number of DRC errors}] == 0 || ![file exists $work/drc.lyrdb]} {
    fail "KLayout's DRC left no report"
}
set layout_errors [count_matches $work/drc.lyrdb {<item>}]
puts "route_drc = $route_errors"
puts "antenna_nets = $antenna_nets"
puts "klayout_drc = $layout_errors"

puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "violations = [expr {$route_errors + $antenna_nets + $layout_errors}]"
