# seq_gate.test -- scripts/seq_gate.tcl: the gate-level bench (tb/ledcds_seq_gate_tb.sv) on
# netlists of known answer, its SDF rewriting, its reading of the bench's log, and the gate-level
# part of scripts/seq_flow.tcl's report mode.
#
# Cases in tests/cases/seq_gate/:
#   good.v            a sequencer of the kit's cells drawn by hand as a shift register, with the
#                     ports and timeline of rtl/ledcds_seq.sv: no failure
#   one_sync.patch        good.v with one synchroniser flop left out: every output one edge early
#   clamp_inverted.patch  good.v with the clamp through a buffer, not an inverter
#   no_clear.patch        good.v with the clamp's flop not cleared (its clear tied high)
#   broken.patch          good.v with a cell the kit does not have: does not compile
#                     (each applied to a copy of good.v in the scratch folder, as NAME.v)
#   good.sdf          delays for good.v in OpenSTA's form (operating conditions, the design's own
#                     INTERCONNECT entries, COND entries, timing checks, value triples): en to
#                     the clear 0.30 ns at most (falling), the clears of bias_en's, the clamp's
#                     and ready's flops 0.50, 0.50 and 0.70 ns, the clamp's inverter 0.10 ns
#                     rising: clamp high 0.90 ns after en falls, the last output 1.00 ns (ready)
#   slow_clear.sdf    good.sdf with the clamp flop's clear 5.5 ns: clamp high after 5.9 ns,
#                     beyond the bench's 5 ns
#   garbled.sdf       good.sdf with a delay "0.09O"
#   unknown_instance.sdf  good.sdf with a cell instance that good.v does not have
#   log_*.log         logs of the bench: timed (an SDF), untimed with failures, and with a line
#                     cut or changed

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch seq_gate

set dir [file join $::cases seq_gate]
set countFigs {wakes releases readies checks clamp_clears failures}
set timedFigs [concat $countFigs clear_clamp_ns clear_off_ns]

# The path of case NAME.v: good.v with NAME.patch applied, in the scratch folder, where there is
# such a patch; the case's own file otherwise.
proc netlist {name} {
    set patch [file join $::dir [file rootname $name].patch]
    if {![file isfile $patch]} {
        return [file join $::dir $name]
    }
    set out [file join $::tmp $name]
    file copy -force [file join $::dir good.v] $out
    exec patch -s $out $patch
    return $out
}

# The script on NETLIST (a case's name) with ARGS, its files in the scratch folder.
proc gate {expect name args} {
    return [figures $expect seq_gate.tcl [netlist $name] -out [file join $::tmp out] {*}$args]
}

proc gateFails {pattern name args} {
    return [fails $pattern seq_gate.tcl [netlist $name] -out [file join $::tmp out] {*}$args]
}

# Runs BODY with the environment variable NAME set to VALUE, then restores it.
proc withEnv {name value body} {
    set saved [array get ::env $name]
    set ::env($name) $value
    set rc [catch {uplevel 1 $body} out]
    unset -nocomplain ::env($name)
    array set ::env $saved
    if {$rc} {
        error $out
    }
    return $out
}

test seq_gate-1.1 {a correct netlist, zero delay: no failure, no delay figure} {
    set f [gate $countFigs good.v]
    list [dict get $f failures] [expr {[dict get $f checks] > 40000}] \
        [expr {[dict get $f wakes] > 1000}] [string match {*no SDF*} $::lastNotes]
} {0 1 1 1}

test seq_gate-1.2 {a correct netlist with delays: the clear's delays as the SDF's maxima add} {
    set f [gate $timedFigs good.v -sdf [file join $dir good.sdf]]
    list [dict get $f failures] [dict get $f clear_clamp_ns] [dict get $f clear_off_ns] \
        [expr {[dict get $f clamp_clears] > 0}] \
        [string match {*6 cells, 10 paths*2 conditional*3 wire delays*0.016 ns*} $::lastNotes]
} {0 0.900 1.000 1 1}

test seq_gate-2.1 {a synchroniser flop left out} {
    expr {[dict get [gate $countFigs one_sync.v] failures] > 0}
} 1

test seq_gate-2.2 {the clamp inverted} {
    expr {[dict get [gate $countFigs clamp_inverted.v] failures] > 0}
} 1

test seq_gate-2.3 {the clamp's flop not cleared} {
    set r [run seq_gate.tcl [netlist no_clear.v] -out [file join $::tmp out]]
    list [dict get $r rc] [expr {[dict get [dict get $r figs] failures] > 0}] \
        [string match {*not OFF 5.0 ns after en fell*} [dict get $r err]]
} {0 1 1}

test seq_gate-2.4 {a clear slower than the bound: failures, and its delay timed} {
    set f [gate $timedFigs good.v -sdf [file join $dir slow_clear.sdf]]
    list [expr {[dict get $f failures] > 0}] [dict get $f clear_clamp_ns]
} {1 5.900}

test seq_gate-3.1 {no netlist} {
    gateFails {*netlist: no file*} no_such.v
} fails

test seq_gate-3.2 {a netlist that does not compile} {
    gateFails {*compilation of the bench*failed*} broken.v
} fails

test seq_gate-3.3 {no SDF file} {
    gateFails {*SDF: no file*} good.v -sdf [file join $dir no_such.sdf]
} fails

test seq_gate-3.4 {a garbled delay in the SDF} {
    gateFails {*"0.09O" is not a number*} good.v -sdf [file join $dir garbled.sdf]
} fails

test seq_gate-3.5 {an SDF that Icarus does not take (an instance the netlist lacks)} {
    gateFails {*did not take the SDF*u_nosuch*} good.v -sdf [file join $dir unknown_instance.sdf]
} fails

test seq_gate-3.6 {a text that is not SDF} {
    gateFails {*not SDF*} good.v -sdf [file join $dir good.v]
} fails

test seq_gate-3.7 {the kit's cell models missing} {
    withEnv PDK_ROOT [file join $::tmp no_pdk] {
        gateFails {*the kit's cell models: no file*} good.v
    }
} fails

test seq_gate-3.8 {a flow folder without a routed netlist} {
    fails {*routed netlist: no file*} seq_gate.tcl -work [file join $::tmp no_flow]
} fails

test seq_gate-3.9 {a flow folder with a netlist but no database for the delays} {
    set base [file join $::tmp flow results ihp-sg13g2 ledcds_seq base]
    file mkdir $base
    file copy -force [file join $dir good.v] [file join $base 6_final.v]
    fails {*6_final.odb: no file*} seq_gate.tcl -work [file join $::tmp flow]
} fails

test seq_gate-3.10 {options: two modes, -sdf without a netlist, an unknown option} {
    list [fails {*give one of*} seq_gate.tcl [file join $dir good.v] -log x.log] \
        [fails {*-sdf goes with a NETLIST*} seq_gate.tcl -work x -sdf y.sdf] \
        [fails {*unknown option -corner*} seq_gate.tcl [file join $dir good.v] -corner slow]
} {fails fails fails}

test seq_gate-4.1 {a timed log} {
    set f [figures $timedFigs seq_gate.tcl -log [file join $dir log_timed.log]]
    list [dict get $f clear_clamp_ns] [dict get $f clear_off_ns] [dict get $f failures] \
        [dict get $f checks]
} {0.880 1.310 0 45675}

test seq_gate-4.2 {an untimed log with failures: the count, no delay figure, FAIL lines on stderr} {
    set r [run seq_gate.tcl -log [file join $dir log_untimed_failing.log]]
    list [dict get $r rc] [lsort [dict keys [dict get $r figs]]] \
        [dict get [dict get $r figs] failures] [string match {*FAIL at 1236.000*} [dict get $r err]]
} [list 0 [lsort $countFigs] 2992 1]

test seq_gate-4.3 {a log without "failures ="} {
    fails {*no "failures = N"*} seq_gate.tcl -log [file join $dir log_no_failures.log]
} fails

test seq_gate-4.4 {a garbled failures line} {
    fails {*"failures = 0x1": not a count*} seq_gate.tcl -log [file join $dir log_garbled.log]
} fails

test seq_gate-4.5 {a log without the bench's "delays:" line} {
    fails {*no "delays:" line*} seq_gate.tcl -log [file join $dir log_no_delays.log]
} fails

test seq_gate-4.6 {a timed log whose clear took no time} {
    fails {*took no time*} seq_gate.tcl -log [file join $dir log_zero_clear.log]
} fails

test seq_gate-4.7 {a log with an SDF error of Icarus} {
    fails {*did not take the SDF*} seq_gate.tcl -log [file join $dir log_sdf_error.log]
} fails

test seq_gate-4.8 {no log} {
    fails {*bench log: no file*} seq_gate.tcl -log [file join $dir no_such.log]
} fails

# scripts/seq_flow.tcl's report mode with the gate-level part (its own cases in tests/cases/).
proc flowReports {args} {
    return [list -corners [file join $::cases seq_flow_corners.rpt] \
        -route-log [file join $::cases seq_flow_route_clean.log] \
        -drc [file join $::cases seq_flow_drc_empty.rpt] {*}$args]
}

test seq_gate-5.1 {seq_flow with -netlist and -sdf: its figures, then the bench's with gate_} {
    set expect {setup_slack_ns hold_slack_ns route_violations}
    foreach n $timedFigs {
        lappend expect gate_$n
    }
    set f [withEnv TMPDIR $::tmp {
        figures $expect seq_flow.tcl {*}[flowReports -netlist [file join $dir good.v] \
            -sdf [file join $dir good.sdf]]
    }]
    list [dict get $f setup_slack_ns] [dict get $f gate_failures] [dict get $f gate_clear_clamp_ns]
} {1.2579 0 0.900}

test seq_gate-5.2 {seq_flow with a netlist that does not compile} {
    withEnv TMPDIR $::tmp {
        fails {*gate-level bench*failed*} seq_flow.tcl \
            {*}[flowReports -netlist [netlist broken.v]]
    }
} fails

test seq_gate-5.3 {seq_flow with -sdf but no -netlist} {
    fails {*no -netlist given*} seq_flow.tcl {*}[flowReports -sdf [file join $dir good.sdf]]
} fails

finish
