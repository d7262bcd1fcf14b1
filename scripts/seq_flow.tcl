# seq_flow.tcl -- the sequencer (rtl/ledcds_seq.sv) through the stock OpenROAD flow on
# ihp-sg13g2 (flow/config.mk), then its figures from the flow's own reports.
#
#   tclsh scripts/seq_flow.tcl          run the flow into build/flow/, then read its reports
#   tclsh scripts/seq_flow.tcl -work DIR    the same into DIR (emptied first)
#   tclsh scripts/seq_flow.tcl -corners RPT -route-log LOG -drc RPT [-netlist FILE [-sdf FILE]]
#                                       read the given reports only (no flow run); with -netlist,
#                                       the gate-level bench on FILE too (with the SDF's delays
#                                       if given); without -netlist that bench is not run and its
#                                       figures are not printed
#
# Prints, once every figure has been read:
#   setup_slack_ns = worst setup slack of the routed design over the slow and fast corners
#   hold_slack_ns = worst hold slack over the same corners
#   route_violations = the detailed router's violation count after its last iteration
# then, after a flow run (or with -netlist), the figures of the gate-level bench on the routed
# netlist (scripts/seq_gate.tcl -work: tb/ledcds_seq_gate_tb.sv with the kit's cell models and
# the slow corner's delays of the routed design), each with the prefix gate_:
#   gate_wakes, gate_releases, gate_readies, gate_checks, gate_clamp_clears   the bench's counts
#   gate_clear_clamp_ns = worst delay from en falling to clamp high (the path through the flops'
#       clear, which the flow's static timing does not time); not printed without delays
#   gate_clear_off_ns = worst delay from en falling to the last output at OFF; the same
#   gate_failures = the bench's failures
# and notes (wall time of the flow, the gate-level bench's delays and run time). Exits 1 with a
# message on stderr, and no figure, when the flow fails, a report is missing, a section that a
# figure needs is missing or unreadable, or the gate-level bench cannot run or be read.
#
# Reports read (under build/flow/, WORK_HOME of the flow; $FLOW_HOME is only read):
#   reports/ihp-sg13g2/ledcds_seq/base/6_finish_corners.rpt  final timing at each corner, written
#       by flow/final_corners.tcl inside the flow's last step (extracted parasitics): sections
#       "<corner> worst_slack -max" and "-min", each the one line "worst slack max|min <ns>"
#   logs/ihp-sg13g2/ledcds_seq/base/5_2_route.log  the router's "Number of violations = N." of
#       its last iteration, before "Complete detail routing."
#   reports/ihp-sg13g2/ledcds_seq/base/5_route_drc.rpt  the router's DRC report: one
#       "violation type:" entry per violation, empty when there is none; its count must equal N
#   results/ihp-sg13g2/ledcds_seq/base/6_final.v  the routed netlist, with 6_final.odb, .sdc and
#       .spef for its delays (read by scripts/seq_gate.tcl, whose files go to gate/ there)

# The corners of flow/config.mk (CORNERS).
set corners {slow fast}
# Threads for OpenROAD: the machine is shared, and CI's time is budgeted for this count.
set numCores 2

proc fail {msg} {
    puts stderr "seq_flow: $msg"
    exit 1
}

proc readText {path what} {
    if {![file isfile $path]} {
        fail "$what: no file $path"
    }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# A plain decimal number as the tools print it (no hex, inf or nan).
proc isNumber {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

# Sections of a report in ORFS's form: a line of '=', the title, a line of '-', then the body up
# to the next such header. Returns a dict title -> list of body lines; a title met twice is an
# error (the report would be ambiguous).
proc sections {text path} {
    set lines [split $text \n]
    set out [dict create]
    set title {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^=+$} $line] && $i + 2 < $n
                && [regexp {^-+$} [lindex $lines [expr {$i + 2}]]]} {
            set title [string trim [lindex $lines [expr {$i + 1}]]]
            if {[dict exists $out $title]} {
                fail "$path: section \"$title\" appears twice"
            }
            dict set out $title {}
            incr i 2
            continue
        }
        if {$title ne ""} {
            dict lappend out $title $line
        }
    }
    return $out
}

# Worst slack (ns) of one kind (max: setup, min: hold) at each corner; returns the worst of them.
proc worstSlack {path mm} {
    set secs [sections [readText $path "final timing report"] $path]
    set worst {}
    foreach corner $::corners {
        set title "$corner worst_slack -$mm"
        if {![dict exists $secs $title]} {
            fail "$path: no section \"$title\""
        }
        set body [lsearch -all -inline -not -regexp [dict get $secs $title] {^\s*$}]
        if {[llength $body] != 1
                || ![regexp "^worst slack $mm (\\S+)\$" [string trim [lindex $body 0]] -> v]} {
            fail "$path: section \"$title\" is not one line \"worst slack $mm <ns>\""
        }
        if {$v eq "none"} {
            fail "$path: no constrained path at the $corner corner ($title)"
        }
        if {![isNumber $v]} {
            fail "$path: section \"$title\": \"$v\" is not a number"
        }
        if {$worst eq "" || $v < $worst} {
            set worst $v
        }
    }
    return $worst
}

# The detailed router's violation count after its last iteration, checked against its DRC report.
proc routeViolations {logPath drcPath} {
    set count {}
    set complete 0
    foreach line [split [readText $logPath "detailed routing log"] \n] {
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {DRT-0199\]\s+Number of violations = ([0-9]+)\.?\s*$} $line -> count]} {
                fail "$logPath: unreadable violation count: [string trim $line]"
            }
        } elseif {[string match {*DRT-0198*Complete detail routing*} $line]} {
            set complete 1
            break
        }
    }
    if {!$complete} {
        fail "$logPath: the detailed router did not complete (no \"Complete detail routing\")"
    }
    if {$count eq ""} {
        fail "$logPath: no violation count (DRT-0199) before the router completed"
    }
    set drc [readText $drcPath "detailed routing DRC report"]
    set entries [regexp -all -line {^\s*violation type:} $drc]
    if {$entries == 0 && [string trim $drc] ne ""} {
        fail "$drcPath: text but no \"violation type:\" entry"
    }
    if {$entries != $count} {
        fail "$drcPath lists $entries violations, $logPath counts $count"
    }
    return $count
}

# The gate-level bench, scripts/seq_gate.tcl with GATEARGS, in a child tclsh (its messages go to
# stderr as they come). Returns a dict: figs (name -> value, in its order), notes (each
# "note: gate: ..."). TIMED: its delay figures must be there (a flow run's netlist, always with
# the routed design's delays).
proc gateBench {gateArgs timed} {
    set script [file join $::root scripts seq_gate.tcl]
    if {[catch {exec -ignorestderr [info nameofexecutable] $script {*}$gateArgs < /dev/null \
            2>@stderr} out]} {
        fail "the gate-level bench (scripts/seq_gate.tcl [join $gateArgs]) failed: $out"
    }
    set figs [dict create]
    set notes {}
    foreach line [split $out \n] {
        if {$line eq ""} {
            continue
        }
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [isNumber $value]} {
            dict set figs $name $value
        } elseif {[regexp {^note: (.*)$} $line -> text] && [string first = $text] < 0} {
            lappend notes "note: gate: $text"
        } else {
            fail "scripts/seq_gate.tcl printed an unreadable line: $line"
        }
    }
    set need failures
    if {$timed} {
        lappend need clear_clamp_ns clear_off_ns
    }
    foreach name $need {
        if {![dict exists $figs $name]} {
            fail "scripts/seq_gate.tcl printed no $name"
        }
    }
    return [dict create figs $figs notes $notes]
}

# Run the flow into WORK (emptied first, so no result of an earlier run is read). Returns the
# wall time in seconds.
proc runFlow {root work} {
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not name an OpenROAD flow (no Makefile there)"
    }
    if {[auto_execok make] eq ""} {
        fail "make is not on PATH"
    }
    # Only a folder that this script made (it holds flow.log) is emptied.
    if {[file exists $work] && [llength [glob -nocomplain -directory $work *]]
            && ![file exists [file join $work flow.log]]} {
        fail "$work is not empty and holds no flow.log: not emptied"
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    # Yosys's abc hangs on this machine with a long TMPDIR and no terminal.
    set ::env(TMPDIR) /tmp
    set t0 [clock milliseconds]
    # From WORK: the flow's tools drop stray files in their working directory.
    set rc [catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
            NUM_CORES=$::numCores < /dev/null > $log 2>@1
    } msg]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$rc} {
        set fd [open $log r]
        set tail [lrange [split [string trimright [read $fd]] \n] end-19 end]
        close $fd
        puts stderr [join $tail \n]
        puts stderr $msg
        fail "the flow failed after [format %.0f $wall] s (log: $log)"
    }
    return $wall
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] % 2} {
    fail "options come in pairs: \[-work DIR\] or -corners RPT -route-log LOG -drc RPT"
}
set opts [dict create]
foreach {k v} $argv {
    if {$k ni {-work -corners -route-log -drc -netlist -sdf}} {
        fail "unknown option $k (\[-work DIR\] or -corners RPT -route-log LOG -drc RPT\
            \[-netlist FILE \[-sdf FILE\]\])"
    }
    dict set opts $k $v
}
if {[dict size $opts] == 0 || [dict keys $opts] eq "-work"} {
    set work [file join $root build flow]
    if {[dict exists $opts -work]} {
        set work [file normalize [dict get $opts -work]]
    }
    set wall [runFlow $root $work]
    set rpt [file join $work reports ihp-sg13g2 ledcds_seq base]
    set logs [file join $work logs ihp-sg13g2 ledcds_seq base]
    set corRpt [file join $rpt 6_finish_corners.rpt]
    set routeLog [file join $logs 5_2_route.log]
    set drcRpt [file join $rpt 5_route_drc.rpt]
    set gateArgs [list -work $work]
} else {
    set wall {}
    foreach k {-corners -route-log -drc} {
        if {![dict exists $opts $k]} {
            fail "missing option $k"
        }
    }
    if {[dict exists $opts -work]} {
        fail "-work runs the flow; -corners, -route-log and -drc read reports without it"
    }
    if {[dict exists $opts -sdf] && ![dict exists $opts -netlist]} {
        fail "-sdf gives the delays of a -netlist; no -netlist given"
    }
    set gateArgs {}
    if {[dict exists $opts -netlist]} {
        set gateArgs [list [dict get $opts -netlist]]
        if {[dict exists $opts -sdf]} {
            lappend gateArgs -sdf [dict get $opts -sdf]
        }
    }
    set corRpt [dict get $opts -corners]
    set routeLog [dict get $opts -route-log]
    set drcRpt [dict get $opts -drc]
}

# Every figure is read before any is printed.
set setup [worstSlack $corRpt max]
set hold [worstSlack $corRpt min]
set viol [routeViolations $routeLog $drcRpt]
set gate {}
if {[llength $gateArgs]} {
    set gate [gateBench $gateArgs [expr {$wall ne ""}]]
}
if {$wall ne ""} {
    puts [format "note: flow wall time %.0f s with %d threads (flow.log in the work folder)" \
        $wall $numCores]
}
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $viol"
if {[llength $gate]} {
    foreach n [dict get $gate notes] {
        puts $n
    }
    dict for {name value} [dict get $gate figs] {
        puts "gate_$name = $value"
    }
}
