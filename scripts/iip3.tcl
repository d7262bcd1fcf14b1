# iip3.tcl -- two-tone input third-order intercept of ledcds from transient records.
#
#   tclsh scripts/iip3.tcl [-col v(rfout)] [-window 20e-9] [-f1 4.95e9] [-f2 5.05e9]
#                          [-margin 20] [MANIFEST]
#
# MANIFEST (default $SIGNOFF_DIR/iip3.list), one record a line, FILE relative to the
# manifest's folder; blank lines and lines starting with # are ignored:
#     level LEVEL_DBM FILE    two tones, LEVEL_DBM the available input power per tone
#     floor LEVEL_DBM FILE    the same deck with the f2 tone off (exactly one such line)
# Each FILE is a wrdata record with columns `time` and -col.
#
# For every record the last -window seconds (inside the record) give the complex amplitude
#     A(f) = (2/T) * integral of v(t) e^{-j 2 pi f t} dt      (trapezoid rule)
# at f1, f2, 2f1-f2 and 2f2-f1; the default 20 ns holds 99, 101, 97 and 103 whole periods.
# Per level P (dB = 20 log10 of amplitude):
#     IIP3_low  = P + (A(f1) dB - A(2f1-f2) dB) / 2
#     IIP3_high = P + (A(f2) dB - A(2f2-f1) dB) / 2
# and the level's figure is the lower of the two. The floor F is the larger IM3 bin of the
# floor record; a level counts when both of its IM3 bins are -margin dB above F.
#   iip3_dbm  the lowest level figure among counting levels. Where no level counts, the bound
#             the floor implies: the lowest over levels and sides of
#             P + (A_fund dB - 20 log10(|IM3| + F)) / 2, with a note saying so.
# A note gives the IM3 slope (dB per dB of input) fitted over the counting levels, and one note
# a level its own figure (the lower of its two sides) or that it lies too near the floor.

source [file join [file dirname [info script]] datafile.tcl]

namespace eval ::iip3 {}

# Manifest -> {levels floor}: levels a list of {P path}, floor {P path}.
proc ::iip3::manifest {path} {
    if {![file isfile $path]} {
        error "$path: no such manifest"
    }
    set fd [open $path r]
    set lines [split [read $fd] \n]
    close $fd
    set dir [file dirname $path]
    set levels {}
    set floor {}
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 3 || [lindex $w 0] ni {level floor}
                || ![regexp $::datafile::numRe [lindex $w 1]]} {
            error "$path:$n: not a `level|floor LEVEL_DBM FILE` line: $line"
        }
        lassign $w kind p file
        set file [file join $dir $file]
        if {$kind eq "floor"} {
            if {$floor ne ""} {
                error "$path:$n: a second floor record"
            }
            set floor [list [expr {double($p)}] $file]
        } else {
            lappend levels [list [expr {double($p)}] $file]
        }
    }
    if {[llength $levels] < 2} {
        error "$path: [llength $levels] level record(s); the intercept needs at least 2"
    }
    if {$floor eq ""} {
        error "$path: no floor record (the deck with the f2 tone off)"
    }
    return [list $levels $floor]
}

# Amplitudes of one record at the given frequencies, over its last `window` seconds.
proc ::iip3::bins {path col window freqs} {
    set data [::datafile::read $path]
    set t [::datafile::column $data time]
    set v [::datafile::column $data $col]
    ::datafile::checkRising "$path: time" $t 0
    set t0 [expr {[lindex $t end] - $window}]
    if {$t0 < [lindex $t 0]} {
        error "$path: the window of [format %g $window] s is longer than the record\
               ([format %g [expr {[lindex $t end] - [lindex $t 0]}]] s)"
    }
    return [lmap z [::datafile::phasors $t $v $freqs $t0 $window] {::datafile::abs2 $z}]
}

# Least-squares slope of y over x.
proc ::iip3::slope {x y} {
    set n [llength $x]
    set mx [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$y] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    foreach a $x b $y {
        set sxy [expr {$sxy + ($a - $mx) * ($b - $my)}]
        set sxx [expr {$sxx + ($a - $mx) * ($a - $mx)}]
    }
    if {$sxx == 0} {
        error "IM3 slope: all counting levels at the same power"
    }
    return [expr {$sxy / $sxx}]
}

proc ::iip3::run {argv} {
    set opts [::datafile::options $argv {
        col v(rfout) window 20e-9 f1 4.95e9 f2 5.05e9 margin 20
    }]
    set window [::datafile::number $opts window]
    set f1 [::datafile::number $opts f1]
    set f2 [::datafile::number $opts f2]
    set margin [::datafile::number $opts margin 0]
    set col [dict get $opts col]
    set flo [expr {2 * $f1 - $f2}]
    set fhi [expr {2 * $f2 - $f1}]
    if {$flo <= 0} {
        error "tones -f1 $f1 and -f2 $f2 put 2f1-f2 at or below 0 Hz"
    }
    set freqs [list $f1 $f2 $flo $fhi]
    set path [::datafile::inputFile $opts iip3.list]
    lassign [manifest $path] levels floor
    set notes {}
    set cycles [lmap f $freqs {expr {$f * $window}}]
    foreach c $cycles f $freqs {
        if {abs($c - round($c)) > 1e-3} {
            lappend notes [format "the window holds %.4f periods of %.4g GHz, not a whole\
                number: the bins leak" $c [expr {$f / 1e9}]]
        }
    }
    lassign [bins [lindex $floor 1] $col $window $freqs] - - flr1 flr2
    set F [expr {max($flr1, $flr2)}]
    if {!($F > 0)} {
        error "[lindex $floor 1]: the IM3 bins of the floor record are exactly zero; the\
               floor record is not a simulation of the bench"
    }
    set counting {}
    set best {}
    set bound {}
    set levelNotes {}
    foreach lv [lsort -real -index 0 $levels] {
        lassign $lv P file
        lassign [bins $file $col $window $freqs] a1 a2 alo ahi
        set blo [expr {$P + ([::datafile::db20 $a1] - [::datafile::db20 [expr {$alo + $F}]]) / 2.0}]
        set bhi [expr {$P + ([::datafile::db20 $a2] - [::datafile::db20 [expr {$ahi + $F}]]) / 2.0}]
        set b [expr {min($blo, $bhi)}]
        if {$bound eq "" || $b < $bound} {
            set bound $b
        }
        set limit [expr {[::datafile::db20 $F] + $margin}]
        if {$alo > 0 && $ahi > 0
                && [::datafile::db20 $alo] >= $limit && [::datafile::db20 $ahi] >= $limit} {
            set lo [expr {$P + ([::datafile::db20 $a1] - [::datafile::db20 $alo]) / 2.0}]
            set hi [expr {$P + ([::datafile::db20 $a2] - [::datafile::db20 $ahi]) / 2.0}]
            set fig [expr {min($lo, $hi)}]
            lappend counting [list $P [::datafile::db20 $alo] [::datafile::db20 $ahi]]
            if {$best eq "" || $fig < $best} {
                set best $fig
            }
            lappend levelNotes [format "level %g dBm: %.2f dBm (%.2f at 2f1-f2, %.2f at 2f2-f1),\
                counts" $P $fig $lo $hi]
        } else {
            lappend levelNotes [format "level %g dBm: IM3 within %g dB of the floor, not\
                counted (bound %.2f dBm)" $P $margin $b]
        }
    }
    if {[llength $counting] > 0} {
        set result $best
        lappend notes [format "%d of %d levels clear the floor (%.1f dB) by %g dB" \
            [llength $counting] [llength $levels] [::datafile::db20 $F] $margin]
    } else {
        set result $bound
        lappend notes [format "no level clears the floor (%.1f dB) by %g dB: iip3_dbm is\
            the bound the floor implies, IM3 taken as |IM3| + floor" \
            [::datafile::db20 $F] $margin]
    }
    if {[llength $counting] >= 2} {
        set x [lmap c $counting {lindex $c 0}]
        set slo [slope $x [lmap c $counting {lindex $c 1}]]
        set shi [slope $x [lmap c $counting {lindex $c 2}]]
        lappend notes [format "IM3 slope over %d counting levels: %.3f dB/dB at 2f1-f2,\
            %.3f dB/dB at 2f2-f1 (3 for a clean third-order product)" \
            [llength $counting] $slo $shi]
    } else {
        lappend notes "IM3 slope not fitted: [llength $counting] counting level(s)"
    }
    lappend notes {*}$levelNotes
    return [list [list iip3_dbm $result] $notes]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::datafile::main {::iip3::run $::argv}
}
