# seq_flow.test -- scripts/seq_flow.tcl's reading of the flow's reports (no flow run): the
# final timing at the slow and fast corners, the router's log and its DRC report.
#
# Cases in tests/cases/: seq_flow_corners.rpt is the final timing report of a flow run
# (flow/final_corners.tcl); the other seq_flow_corners_*.rpt hold its four worst-slack sections
# with a figure, a line or a section changed. seq_flow_route_clean.log (0 violations, with the
# empty seq_flow_drc_empty.rpt) is the router's part of that run's log; seq_flow_route_3.log and
# seq_flow_drc_3.rpt are detailed_route stopped after its second iteration (-droute_end_iter 1)
# on that run's global route (5_1_grt.odb), 3 violations left.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch seq_flow

set figs {setup_slack_ns hold_slack_ns route_violations}

# Arguments for the script: corner report CASE, route log LOG, DRC report DRC (names in cases/).
proc reports {corners {log seq_flow_route_clean.log} {drc seq_flow_drc_empty.rpt}} {
    return [list -corners [file join $::cases $corners] \
        -route-log [file join $::cases $log] -drc [file join $::cases $drc]]
}

test seq_flow-1.1 {a flow run's reports: worst setup at slow, worst hold at fast, no violation} {
    set f [figures $figs seq_flow.tcl {*}[reports seq_flow_corners.rpt]]
    list [dict get $f setup_slack_ns] [dict get $f hold_slack_ns] [dict get $f route_violations]
} {1.2579 0.0731 0}

test seq_flow-1.2 {the other order: worst setup at fast, worst hold at slow} {
    set f [figures $figs seq_flow.tcl {*}[reports seq_flow_corners_swapped.rpt]]
    list [dict get $f setup_slack_ns] [dict get $f hold_slack_ns]
} {2.2500 0.0125}

test seq_flow-1.3 {a violated setup is printed as read, negative} {
    set f [figures $figs seq_flow.tcl {*}[reports seq_flow_corners_negative.rpt]]
    list [dict get $f setup_slack_ns] [dict get $f hold_slack_ns]
} {-0.3500 0.0731}

test seq_flow-1.4 {the router's count after its last iteration, equal to its DRC report's} {
    set f [figures $figs seq_flow.tcl \
        {*}[reports seq_flow_corners.rpt seq_flow_route_3.log seq_flow_drc_3.rpt]]
    dict get $f route_violations
} 3

test seq_flow-2.1 {a corner's hold section missing} {
    fails {*no section "fast worst_slack -min"*} seq_flow.tcl \
        {*}[reports seq_flow_corners_no_fast_hold.rpt]
} fails

test seq_flow-2.2 {a garbled slack} {
    fails {*"1.71.15" is not a number*} seq_flow.tcl {*}[reports seq_flow_corners_garbled.rpt]
} fails

test seq_flow-2.3 {nan for a slack} {
    fails {*"nan" is not a number*} seq_flow.tcl {*}[reports seq_flow_corners_nan.rpt]
} fails

test seq_flow-2.4 {no constrained path at a corner} {
    fails {*no constrained path at the fast corner*} seq_flow.tcl \
        {*}[reports seq_flow_corners_none.rpt]
} fails

test seq_flow-2.5 {a section twice} {
    fails {*appears twice*} seq_flow.tcl {*}[reports seq_flow_corners_twice.rpt]
} fails

test seq_flow-2.6 {a section of two slack lines} {
    fails {*is not one line*} seq_flow.tcl {*}[reports seq_flow_corners_two_lines.rpt]
} fails

test seq_flow-3.1 {the router stopped before completing} {
    fails {*did not complete*} seq_flow.tcl \
        {*}[reports seq_flow_corners.rpt seq_flow_route_cut.log seq_flow_drc_empty.rpt]
} fails

test seq_flow-3.2 {a garbled violation count} {
    fails {*unreadable violation count*} seq_flow.tcl \
        {*}[reports seq_flow_corners.rpt seq_flow_route_garbled.log seq_flow_drc_3.rpt]
} fails

test seq_flow-3.3 {log and DRC report disagree} {
    fails {*lists 3 violations*counts 0*} seq_flow.tcl \
        {*}[reports seq_flow_corners.rpt seq_flow_route_clean.log seq_flow_drc_3.rpt]
} fails

test seq_flow-3.4 {a DRC report with text but no violation entry} {
    fails {*no "violation type:" entry*} seq_flow.tcl \
        {*}[reports seq_flow_corners.rpt seq_flow_route_3.log seq_flow_drc_garbled.rpt]
} fails

test seq_flow-4.1 {no final timing report} {
    fails {*final timing report: no file*} seq_flow.tcl {*}[reports no_such.rpt]
} fails

test seq_flow-4.2 {no routing log} {
    fails {*detailed routing log: no file*} seq_flow.tcl \
        {*}[reports seq_flow_corners.rpt no_such.log]
} fails

test seq_flow-4.3 {no DRC report} {
    fails {*DRC report: no file*} seq_flow.tcl \
        {*}[reports seq_flow_corners.rpt seq_flow_route_clean.log no_such.rpt]
} fails

test seq_flow-4.4 {an option left out} {
    fails {*missing option -drc*} seq_flow.tcl -corners [file join $::cases seq_flow_corners.rpt] \
        -route-log [file join $::cases seq_flow_route_clean.log]
} fails

# The flow run itself, with stand-ins for the flow's Makefile in a scratch folder: the script
# must stop on the flow's failure and on reports the flow did not write.
proc fakeFlow {name recipe} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    set fd [open [file join $dir Makefile] w]
    puts $fd "all:\n\t$recipe"
    close $fd
    return $dir
}

proc withFlowHome {dir body} {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) $dir
    set rc [catch {uplevel 1 $body} out]
    unset -nocomplain ::env(FLOW_HOME)
    array set ::env $saved
    if {$rc} {
        error $out
    }
    return $out
}

test seq_flow-5.1 {FLOW_HOME without the flow's Makefile} {
    withFlowHome [file join $::tmp empty] {
        fails {*FLOW_HOME does not name*} seq_flow.tcl -work [file join $::tmp work1]
    }
} fails

test seq_flow-5.2 {the flow fails} {
    withFlowHome [fakeFlow failing {@echo "global routing failed" && exit 1}] {
        fails {*the flow failed*} seq_flow.tcl -work [file join $::tmp work2]
    }
} fails

test seq_flow-5.3 {the flow ends well but writes no report} {
    withFlowHome [fakeFlow silent {@echo "nothing done"}] {
        fails {*final timing report: no file*} seq_flow.tcl -work [file join $::tmp work3]
    }
} fails

test seq_flow-5.4 {a work folder of other files is not emptied} {
    set work [file join $::tmp work4]
    file mkdir $work
    close [open [file join $work keep.txt] w]
    set r [withFlowHome [fakeFlow silent2 {@echo "nothing done"}] {
        fails {*not emptied*} seq_flow.tcl -work $work
    }]
    list $r [file exists [file join $work keep.txt]]
} {fails 1}

finish
