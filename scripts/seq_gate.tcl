# seq_gate.tcl -- the sequencer's gate netlist simulated: tb/ledcds_seq_gate_tb.sv on a netlist
# of ledcds_seq with the kit's sg13g2_stdcell Verilog models, in Icarus Verilog.
#
#   tclsh scripts/seq_gate.tcl -work DIR      the routed netlist of a flow run in DIR
#       (scripts/seq_flow.tcl -work DIR), with the slow corner's delays: an SDF that OpenSTA
#       (openroad) writes from DIR's final database, constraints and extracted parasitics, with
#       the flops' clear arcs enabled (OpenSTA leaves them out by default)
#   tclsh scripts/seq_gate.tcl NETLIST [-sdf FILE]    the given netlist, with the delays of the
#       SDF file if given, else with the models' own specify delays
#   tclsh scripts/seq_gate.tcl -log FILE      read a log of the bench only (no simulation)
#   -out DIR (with -work or NETLIST): where the SDF, the compiled bench and its log go; default
#       DIR/gate with -work, else a folder under TMPDIR removed after a good run
#
# Delays. The kit's models carry specify delays of 0.0 on every path (placeholders for an SDF),
# and Icarus applies specify delays only when compiled with -gspecify, as here: without an SDF
# the simulation is zero-delay and the clear's delay is not timed. An SDF is annotated by the
# bench ($sdf_annotate) after this script rewrites it into what Icarus reads: the header's
# operating conditions, the design's own INTERCONNECT entries (wire delays, which Icarus does
# not read as OpenSTA writes them; the largest one is printed in a note), the COND entries
# (Icarus parses only some of their expressions; OpenSTA writes each path's unconditional
# IOPATH too) and the timing checks (not supported by Icarus) are left out, and each value
# triple becomes its maximum. OpenSTA's SDF carries no derate (the constraints' 5 %). Icarus
# gives an IOPATH without COND to every conditional specify path of the same two pins, and
# drops the models' `ifnone` edge paths (a "sorry" line each at compilation). The slow corner
# only: the clear's bound is a largest delay.
#
# Prints the bench's figure lines:
#   wakes, releases, readies, checks, clamp_clears   counts (clamp_clears: en clears timed with
#       the clamp open or opening)
#   clear_clamp_ns = worst delay from en falling to clamp high     (only with an SDF)
#   clear_off_ns = worst delay from en falling to the last output at OFF     (only with an SDF)
#   failures = N
# and notes. Exits 1 with a message on stderr, and no figure, when the netlist, the SDF or the
# kit's models are missing, the SDF cannot be written or read, compilation or simulation fails,
# Icarus reports an SDF error or warning, or the log lacks a figure or holds a garbled one.
# failures > 0 is a figure, not an error of this script.

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root tb ledcds_seq_gate_tb.sv]
# The flow's names (flow/config.mk): design, platform, and the slow corner's Liberty.
set design ledcds_seq
set platform ihp-sg13g2
set slowLib sg13g2_stdcell_slow_1p08V_125C.lib

set outDir {}
set removeOut 0

proc fail {msg} {
    puts stderr "seq_gate: $msg"
    if {$::outDir ne "" && [file isdirectory $::outDir]} {
        puts stderr "seq_gate: files of the run in $::outDir"
    }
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

proc writeText {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# A plain decimal number (no hex, inf or nan).
proc isNumber {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

# ---------------------------------------------------------------- SDF for Icarus

# SDF text -> tree: a list is {L child ...}, a word {A text} (quoted strings and backslash
# escapes kept as written).
proc sdfParse {text path} {
    set re {\(|\)|"[^"]*"|(?:[^\s()"\\]|\\.)+}
    regsub -all $re $text {} rest
    if {[string trim $rest] ne ""} {
        fail "$path: not SDF: stray text [string range [string trim $rest] 0 20]"
    }
    set stack [list [list L]]
    foreach tok [regexp -all -inline $re $text] {
        if {$tok eq "("} {
            lappend stack [list L]
        } elseif {$tok eq ")"} {
            if {[llength $stack] < 2} {
                fail "$path: not SDF: unbalanced \")\""
            }
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            lappend parent $node
            lset stack end $parent
        } else {
            set parent [lindex $stack end]
            lappend parent [list A $tok]
            lset stack end $parent
        }
    }
    if {[llength $stack] != 1} {
        fail "$path: not SDF: unbalanced \"(\""
    }
    set top [lrange [lindex $stack 0] 1 end]
    if {[llength $top] != 1 || [sdfKey [lindex $top 0]] ne "DELAYFILE"} {
        fail "$path: not SDF: not one (DELAYFILE ...)"
    }
    return [lindex $top 0]
}

# The keyword of a list node ({} for a word or an empty list).
proc sdfKey {node} {
    if {[lindex $node 0] ne "L" || [llength $node] < 2 || [lindex $node 1 0] ne "A"} {
        return {}
    }
    return [string toupper [lindex $node 1 1]]
}

# The items of a list node after its keyword.
proc sdfArgs {node} {
    return [lrange $node 2 end]
}

# A word's text; fails for a list.
proc sdfWord {node path what} {
    if {[lindex $node 0] ne "A"} {
        fail "$path: $what is not a name"
    }
    return [lindex $node 1]
}

# The largest number of a delay value: () -> {}, (v), (a:b:c), (a::c) -> a number.
proc sdfValueMax {node path what} {
    if {[lindex $node 0] ne "L"} {
        fail "$path: $what: a delay value is not in parentheses"
    }
    set items [lrange $node 1 end]
    if {[llength $items] == 0} {
        return {}
    }
    if {[llength $items] != 1 || [lindex $items 0 0] ne "A"} {
        fail "$path: $what: a delay value is not one number or triple"
    }
    set parts [split [lindex $items 0 1] :]
    if {[llength $parts] ni {1 3}} {
        fail "$path: $what: \"[lindex $items 0 1]\" is not a number or a triple"
    }
    set max {}
    foreach p $parts {
        if {$p eq ""} {
            continue
        }
        if {![isNumber $p]} {
            fail "$path: $what: \"$p\" is not a number"
        }
        if {$max eq "" || $p > $max} {
            set max $p
        }
    }
    if {$max eq ""} {
        fail "$path: $what: an empty triple"
    }
    return $max
}

# Rewrites the SDF at IN into OUT for Icarus (see the header). Returns a dict: cells, iopaths,
# wires (INTERCONNECT entries left out), wireMax (their largest delay, ns), conds.
proc sdfForIcarus {in out} {
    set tree [sdfParse [readText $in "SDF"] $in]
    set head {}
    set cells {}
    set nCells 0
    set nPaths 0
    set nWires 0
    set wireMax 0.0
    set nConds 0
    foreach e [sdfArgs $tree] {
        set key [sdfKey $e]
        switch -- $key {
            SDFVERSION - DESIGN - DIVIDER - TIMESCALE {
                set words {}
                foreach a [sdfArgs $e] {
                    lappend words [sdfWord $a $in $key]
                }
                append head " ($key [join $words { }])\n"
            }
            DATE - VENDOR - PROGRAM - VERSION - VOLTAGE - PROCESS - TEMPERATURE {}
            CELL {
                set type {}
                set inst {}
                set hasInst 0
                set paths {}
                set wires {}
                foreach c [sdfArgs $e] {
                    switch -- [sdfKey $c] {
                        CELLTYPE {
                            set type [sdfWord [lindex [sdfArgs $c] 0] $in CELLTYPE]
                        }
                        INSTANCE {
                            set hasInst 1
                            if {[llength [sdfArgs $c]] > 1} {
                                fail "$in: an INSTANCE of more than one name"
                            }
                            if {[llength [sdfArgs $c]] == 1} {
                                set inst [sdfWord [lindex [sdfArgs $c] 0] $in INSTANCE]
                            }
                        }
                        TIMINGCHECK {}
                        DELAY {
                            foreach d [sdfArgs $c] {
                                if {[sdfKey $d] ne "ABSOLUTE"} {
                                    fail "$in: cell $type $inst: DELAY [sdfKey $d], not ABSOLUTE"
                                }
                                foreach p [sdfArgs $d] {
                                    switch -- [sdfKey $p] {
                                        IOPATH {
                                            lappend paths $p
                                        }
                                        INTERCONNECT {
                                            lappend wires $p
                                        }
                                        COND {
                                            incr nConds
                                        }
                                        default {
                                            fail "$in: cell $type $inst: unsupported entry\
                                                \"[sdfKey $p]\""
                                        }
                                    }
                                }
                            }
                        }
                        default {
                            fail "$in: cell $type $inst: unsupported entry \"[sdfKey $c]\""
                        }
                    }
                }
                if {$type eq "" || !$hasInst} {
                    fail "$in: a CELL without CELLTYPE or INSTANCE"
                }
                if {$inst eq "*"} {
                    fail "$in: cell $type: wildcard instances are not supported"
                }
                # The design's own cell (no instance name) holds the wires; a cell instance holds
                # paths only.
                if {$inst eq ""} {
                    if {[llength $paths]} {
                        fail "$in: IOPATH in the design's own cell $type"
                    }
                    foreach w $wires {
                        set args [sdfArgs $w]
                        if {[llength $args] < 3} {
                            fail "$in: an INTERCONNECT without two ports and a delay"
                        }
                        foreach v [lrange $args 2 end] {
                            set m [sdfValueMax $v $in "INTERCONNECT"]
                            if {$m ne "" && $m > $wireMax} {
                                set wireMax $m
                            }
                        }
                        incr nWires
                    }
                    continue
                }
                if {[llength $wires]} {
                    fail "$in: INTERCONNECT inside cell $type $inst"
                }
                set body {}
                foreach p $paths {
                    set args [sdfArgs $p]
                    if {[llength $args] < 3} {
                        fail "$in: cell $type $inst: an IOPATH without two ports and a delay"
                    }
                    set from [sdfWord [lindex $args 0] $in "cell $type $inst: an IOPATH's input"]
                    set to [sdfWord [lindex $args 1] $in "cell $type $inst: an IOPATH's output"]
                    set vals {}
                    foreach v [lrange $args 2 end] {
                        set m [sdfValueMax $v $in "cell $type $inst IOPATH $from $to"]
                        lappend vals "($m)"
                    }
                    append body "    (IOPATH $from $to [join $vals { }])\n"
                    incr nPaths
                }
                if {$body ne ""} {
                    append cells " (CELL\n  (CELLTYPE $type)\n  (INSTANCE $inst)\n"
                    append cells "  (DELAY\n   (ABSOLUTE\n$body   )\n  )\n )\n"
                    incr nCells
                }
            }
            default {
                fail "$in: unsupported entry \"$key\" in DELAYFILE"
            }
        }
    }
    if {$nPaths == 0} {
        fail "$in: no cell delay (IOPATH) in the SDF"
    }
    writeText $out "(DELAYFILE\n$head$cells)\n"
    return [dict create cells $nCells iopaths $nPaths wires $nWires wireMax $wireMax \
        conds $nConds]
}

# ---------------------------------------------------------------- the flow's SDF

# Writes the slow corner's SDF of the routed design in WORK to PATH with openroad.
proc flowSdf {work path} {
    set base [file join $work results $::platform $::design base]
    foreach f {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file isfile [file join $base $f]]} {
            fail "the flow's $f: no file [file join $base $f]"
        }
    }
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set (the flow's platform holds the slow corner's Liberty)"
    }
    set lib [file join $::env(FLOW_HOME) platforms $::platform lib $::slowLib]
    if {![file isfile $lib]} {
        fail "the slow corner's Liberty: no file $lib"
    }
    set exe {}
    if {[info exists ::env(OPENROAD_EXE)] && [file executable $::env(OPENROAD_EXE)]} {
        set exe $::env(OPENROAD_EXE)
    } else {
        set exe [lindex [auto_execok openroad] 0]
    }
    if {$exe eq ""} {
        fail "openroad is not on PATH (it writes the SDF)"
    }
    set tcl [file join [file dirname $path] write_sdf.tcl]
    writeText $tcl [join [list \
        "read_db [file join $base 6_final.odb]" \
        "read_liberty $lib" \
        "read_sdc [file join $base 6_final.sdc]" \
        "read_spef [file join $base 6_final.spef]" \
        "set sta_preset_clear_arcs_enabled 1" \
        "write_sdf -divider . -include_typ -no_timestamp -no_version $path" \
        ""] \n]
    file delete $path
    set log [file join [file dirname $path] write_sdf.log]
    if {[catch {exec $exe -no_init -no_splash -threads 1 -exit $tcl \
            < /dev/null > $log 2>@1} msg]} {
        fail "openroad failed writing the SDF ($msg); log: $log"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        fail "openroad wrote no SDF ($path); log: $log"
    }
}

# ---------------------------------------------------------------- simulation

# Compiles the bench with NETLIST and runs it (SDF: the Icarus form, or {}); returns the log's
# path and the run time (s).
proc simulate {netlist sdf} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set (the kit's cell models)"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set udp [file join $models sg13g2_udp.v]
    set cells [file join $models sg13g2_stdcell.v]
    foreach f [list $udp $cells] {
        if {![file isfile $f]} {
            fail "the kit's cell models: no file $f"
        }
    }
    if {![file isfile $::bench]} {
        fail "the bench: no file $::bench"
    }
    set vvp [file join $::outDir ledcds_seq_gate_tb.vvp]
    set clog [file join $::outDir compile.log]
    file delete $vvp
    # -gspecify: the cells' specify paths, and so the SDF's delays. The netlist comes after the
    # models, whose `timescale it takes (it has none of its own). -I: the bench includes the
    # stimulus it shares with the RTL bench (tb/ledcds_seq_stimulus.svh).
    if {[catch {exec iverilog -g2012 -gspecify -s ledcds_seq_gate_tb -I [file dirname $::bench] \
            -o $vvp $udp $cells $netlist $::bench > $clog 2>@1} msg]} {
        # The kit's models alone give a "sorry" line for each `ifnone` edge path and a warning
        # for each timing check (Icarus supports neither); show the other lines.
        set lines {}
        foreach line [split [readText $clog "compile log"] \n] {
            if {$line ne "" && ![string match {*sorry: ifnone with an edge-sensitive path*} $line]
                    && ![string match {*warning: Timing checks are not supported*} $line]} {
                lappend lines $line
            }
        }
        puts stderr [join [lrange $lines 0 9] \n]
        fail "compilation of the bench with $netlist failed ($msg); log: $clog"
    }
    set slog [file join $::outDir sim.log]
    set args {}
    if {$sdf ne ""} {
        lappend args +sdf=$sdf
    }
    set t0 [clock milliseconds]
    # the bench ends its own run at 5 ms of simulated time at the latest (a count, not a clock)
    set rc [catch {exec vvp -n $vvp {*}$args > $slog 2>@1} msg]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$rc} {
        fail "simulation failed after [format %.0f $secs] s ($msg); log: $slog"
    }
    return [list $slog $secs]
}

# ---------------------------------------------------------------- the bench's log

# Reads a log of the bench. Returns a dict: timed (1 with an SDF), figs (name -> value, in the
# bench's order), fails (its first FAIL lines).
proc readLog {path} {
    set text [readText $path "bench log"]
    set counts {wakes releases readies checks clamp_clears failures}
    set delays {clear_clamp_ns clear_off_ns}
    set figs [dict create]
    set timed {}
    set fails {}
    foreach line [split $text \n] {
        if {[regexp {SDF (ERROR|WARNING)} $line]} {
            fail "$path: Icarus did not take the SDF as written: [string trim $line]"
        }
        if {[string match {delays: *} $line]} {
            if {$timed ne ""} {
                fail "$path: two \"delays:\" lines"
            }
            if {[string match {delays: SDF ?*} $line]} {
                set timed 1
            } elseif {$line eq "delays: the cell models' own"} {
                set timed 0
            } else {
                fail "$path: unreadable line: $line"
            }
            continue
        }
        if {[string match FAIL* $line]} {
            if {[llength $fails] < 5} {
                lappend fails $line
            }
            continue
        }
        if {[regexp {^([a-z_]+) =(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {$name ni $counts && $name ni $delays} {
                fail "$path: unknown figure \"$name\""
            }
            if {[dict exists $figs $name]} {
                fail "$path: \"$name\" appears twice"
            }
            if {$name in $counts && ![regexp {^[0-9]+$} $value]} {
                fail "$path: \"$name = $value\": not a count"
            }
            if {$name in $delays && ![isNumber $value]} {
                fail "$path: \"$name = $value\": not a number"
            }
            dict set figs $name $value
        }
    }
    if {$timed eq ""} {
        fail "$path: no \"delays:\" line (not a log of tb/ledcds_seq_gate_tb.sv)"
    }
    if {![dict exists $figs failures]} {
        fail "$path: no \"failures = N\" (the bench did not finish)"
    }
    foreach name [concat $counts $delays] {
        if {![dict exists $figs $name]} {
            fail "$path: no \"$name\" figure"
        }
    }
    if {[dict get $figs checks] == 0 || [dict get $figs wakes] == 0} {
        fail "$path: the bench checked nothing (checks [dict get $figs checks],\
            wakes [dict get $figs wakes])"
    }
    if {$timed} {
        if {[dict get $figs clamp_clears] == 0} {
            fail "$path: no clear with the clamp open was timed"
        }
        if {[dict get $figs clear_clamp_ns] <= 0} {
            fail "$path: the clear's path took no time: the SDF's delays did not reach it"
        }
    } else {
        dict unset figs clear_clamp_ns
        dict unset figs clear_off_ns
    }
    # failures last, as the bench prints it
    set n [dict get $figs failures]
    dict unset figs failures
    dict set figs failures $n
    return [dict create timed $timed figs $figs fails $fails]
}

# ---------------------------------------------------------------- main

set usage "\[NETLIST \[-sdf FILE\] | -work DIR | -log FILE\] \[-out DIR\]"
set netlist {}
set opts [dict create]
set rest $argv
if {[llength $rest] && ![string match -* [lindex $rest 0]]} {
    set netlist [lindex $rest 0]
    set rest [lrange $rest 1 end]
}
if {[llength $rest] % 2} {
    fail "options come in pairs: $usage"
}
foreach {k v} $rest {
    if {$k ni {-sdf -work -log -out}} {
        fail "unknown option $k ($usage)"
    }
    dict set opts $k $v
}
set modes [expr {($netlist ne "") + [dict exists $opts -work] + [dict exists $opts -log]}]
if {$modes != 1} {
    fail "give one of NETLIST, -work DIR or -log FILE ($usage)"
}
if {[dict exists $opts -sdf] && $netlist eq ""} {
    fail "-sdf goes with a NETLIST (-work writes its own SDF)"
}
if {[dict exists $opts -log] && [dict exists $opts -out]} {
    fail "-log reads a log only; -out has no use with it"
}

set notes {}
if {[dict exists $opts -log]} {
    set log [dict get $opts -log]
    set r [readLog $log]
} else {
    set sdfIn {}
    if {[dict exists $opts -work]} {
        set work [file normalize [dict get $opts -work]]
        set netlist [file join $work results $platform $design base 6_final.v]
        set outDir [file join $work gate]
    } else {
        set netlist [file normalize $netlist]
        if {[dict exists $opts -sdf]} {
            set sdfIn [file normalize [dict get $opts -sdf]]
        }
        set base /tmp
        if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
            set base $env(TMPDIR)
        }
        set outDir [file join $base ledcds-seq-gate-[pid]]
        set removeOut 1
    }
    if {[dict exists $opts -out]} {
        set outDir [file normalize [dict get $opts -out]]
        set removeOut 0
    }
    if {![file isfile $netlist]} {
        set what [expr {[dict exists $opts -work] ? "the flow's routed netlist" : "netlist"}]
        set outDir {}
        fail "$what: no file $netlist"
    }
    if {$sdfIn ne "" && ![file isfile $sdfIn]} {
        set outDir {}
        fail "SDF: no file $sdfIn"
    }
    file mkdir $outDir
    if {[dict exists $opts -work]} {
        set sdfIn [file join $outDir 6_final_slow.sdf]
        flowSdf $work $sdfIn
        lappend notes "note: delays of the routed design at the slow corner (1.08 V, 125 C),\
            written by OpenSTA with the clear arcs: $sdfIn"
    }
    set sdf {}
    if {$sdfIn ne ""} {
        set sdf [file join $outDir icarus.sdf]
        set s [sdfForIcarus $sdfIn $sdf]
        if {[dict exists $opts -sdf]} {
            lappend notes "note: delays from $sdfIn"
        }
        lappend notes [format "note: SDF: %d cells, %d paths annotated; %d conditional paths\
            and %d wire delays left out (the largest %.3f ns)" [dict get $s cells] \
            [dict get $s iopaths] [dict get $s conds] [dict get $s wires] [dict get $s wireMax]]
    } else {
        lappend notes "note: no SDF: the kit's models run with their own specify delays, 0.0 on\
            every path, so the clear's delay is not timed"
    }
    lassign [simulate $netlist $sdf] log secs
    set r [readLog $log]
    if {$removeOut} {
        lappend notes [format "note: bench run %.1f s" $secs]
    } else {
        lappend notes [format "note: bench run %.1f s, log %s" $secs $log]
    }
}

foreach line [dict get $r fails] {
    puts stderr "seq_gate: $line"
}
foreach n $notes {
    puts $n
}
dict for {name value} [dict get $r figs] {
    puts "$name = $value"
}
if {$removeOut} {
    file delete -force $outDir
}
