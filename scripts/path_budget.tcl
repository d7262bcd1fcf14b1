# path_budget.tcl -- what the CG path and the auxiliary path each deliver into s, and what sets
# the capacitance at x, from the model bench's block fits of a signoff run (design review R26, R37).
#
#   tclsh scripts/path_budget.tcl RUNDIR [-freqs {3.1e9 5e9 7e9}]   (RUNDIR e.g. build/signoff/ledcds)
#
# For each corner folder RUNDIR/spec/model/<corner>/ it reads the fitted parameters that the model
# bench prints (command.log: p_n0, p_gq0, p_f1, p_fq, p_g20, p_f2, p_gin, p_cx) and the block
# benches' capacitances at x (blk_cg_pair.log cx_ff: the CG pair with the boost; blk_aux.log
# cxa_ff: the aux stage's gate coupling), and prints a markdown table a corner a frequency:
#   CG path   |n0 gq0 / ((1 + j f/f1) (1 + j f/fq))|, mS: the CG pair's current through the mirror
#             into s for 1 V at x (model/ledcds.va)
#   aux path  |g20 / (1 + j f/f2)|, mS: M2's current into s for 1 V at x
#   CG share  |CG| / |CG + aux| of the phasor sum
# and a second table of the capacitance at x by block and the input resistance 1/gin.
# Fails on a missing folder, log or figure.

namespace eval ::pb {}

proc ::pb::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# The `name = number` figures of a log text, as a dict.
proc ::pb::figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> n v]
                && [string is double -strict $v]} {
            dict set out $n [expr {double($v)}]
        }
    }
    return $out
}

proc ::pb::need {figs names what} {
    foreach n $names {
        if {![dict exists $figs $n]} {
            error "$what: no figure $n"
        }
    }
}

# The two paths at frequency f from the fitted parameters: {cg_ms aux_ms cg_share}.
proc ::pb::paths {p f} {
    set x1 [expr {$f / [dict get $p p_f1]}]
    set xq [expr {$f / [dict get $p p_fq]}]
    set x2 [expr {$f / [dict get $p p_f2]}]
    # CG: g / ((1 + j x1)(1 + j xq)) = g / ((1 - x1 xq) + j (x1 + xq))
    set g [expr {[dict get $p p_n0] * [dict get $p p_gq0]}]
    set dr [expr {1.0 - $x1 * $xq}]
    set di [expr {$x1 + $xq}]
    set d2 [expr {$dr * $dr + $di * $di}]
    set cr [expr {$g * $dr / $d2}]
    set ci [expr {-$g * $di / $d2}]
    # aux: g20 / (1 + j x2)
    set a [dict get $p p_g20]
    set ar [expr {$a / (1.0 + $x2 * $x2)}]
    set ai [expr {-$a * $x2 / (1.0 + $x2 * $x2)}]
    set cg [expr {hypot($cr, $ci)}]
    set aux [expr {hypot($ar, $ai)}]
    set sum [expr {hypot($cr + $ar, $ci + $ai)}]
    return [list [expr {1e3 * $cg}] [expr {1e3 * $aux}] [expr {$cg / $sum}]]
}

proc ::pb::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: tclsh scripts/path_budget.tcl RUNDIR \[-freqs LIST\]"
    }
    set dir [lindex $argv 0]
    set freqs {3.1e9 5e9 7e9}
    foreach {k v} [lrange $argv 1 end] {
        switch -- $k {
            -freqs { set freqs $v }
            default { error "unknown option $k" }
        }
    }
    set base [file join $dir spec model]
    if {![file isdirectory $base]} {
        error "$base: no model bench runs"
    }
    set corners [lsort [lmap d [glob -nocomplain -type d -directory $base *] {file tail $d}]]
    if {[llength $corners] == 0} {
        error "$base: no corner folders"
    }
    set rows {}
    set caps {}
    foreach c $corners {
        set d [file join $base $c]
        set p [figures [slurp [file join $d command.log]]]
        need $p {p_n0 p_gq0 p_f1 p_fq p_g20 p_f2 p_gin p_cx} "$d/command.log"
        set cg [figures [slurp [file join $d blk_cg_pair.log]]]
        need $cg {cx_ff} "$d/blk_cg_pair.log"
        set ax [figures [slurp [file join $d blk_aux.log]]]
        need $ax {cxa_ff} "$d/blk_aux.log"
        foreach f $freqs {
            lassign [paths $p $f] a b share
            lappend rows [format "| %s | %.1f | %.1f | %.1f | %.0f %% |" $c [expr {$f / 1e9}] $a $b [expr {100 * $share}]]
        }
        lappend caps [format "| %s | %.0f | %.0f | %.0f | %.0f |" $c [dict get $cg cx_ff] \
            [dict get $ax cxa_ff] [expr {1e15 * [dict get $p p_cx]}] [expr {1.0 / [dict get $p p_gin]}]]
    }
    puts "| corner | f (GHz) | CG path into s (mS) | aux path into s (mS) | CG share of the sum |"
    puts "|---|---|---|---|---|"
    puts [join $rows \n]
    puts ""
    puts "| corner | C at x, CG pair and boost (fF) | C at x, aux gate coupling (fF) | C at x, model (fF) | 1/gin (ohm) |"
    puts "|---|---|---|---|---|"
    puts [join $caps \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::pb::main $::argv} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
