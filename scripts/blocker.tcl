# blocker.tcl -- gain of a wanted tone from a transient record (the blocker record of the
# model, make blocker).
#
#   tclsh scripts/blocker.tcl -f F -vs AMP [-window 20e-9] [-col v(rfout)] FILE
#
# FILE: wrdata record with columns `time` and -col (the output across the 50 ohm load). Over
# the last -window seconds (which must hold whole periods of every tone in the record),
#     A(F)    = |(2/T) integral of v(t) e^{-j 2 pi F t} dt|          (trapezoid rule)
#     gain_db = 20 log10(2 A(F) / AMP)
# the transducer gain of the wanted tone from a 50 ohm source of open-circuit amplitude AMP
# into the 50 ohm load. Prints gain_db and out_db (20 log10 A(F), volts).

source [file join [file dirname [info script]] datafile.tcl]

namespace eval ::blocker {}

proc ::blocker::gain {path col f vs window} {
    set rec [::datafile::read $path]
    set t [::datafile::column $rec time]
    set v [::datafile::column $rec $col]
    set t1 [lindex $t end]
    set a [::datafile::abs2 [lindex [::datafile::phasors $t $v [list $f] [expr {$t1 - $window}] $window] 0]]
    return [list [::datafile::db20 [expr {2.0 * $a / $vs}]] [::datafile::db20 $a]]
}

proc ::blocker::run {argv} {
    set opts [::datafile::options $argv {f {} vs {} window 20e-9 col v(rfout)}]
    foreach k {f vs} {
        if {[dict get $opts $k] eq ""} {
            error "option -$k is required"
        }
    }
    set path [dict get $opts file]
    if {$path eq ""} {
        error "no record given"
    }
    lassign [gain $path [dict get $opts col] [::datafile::number $opts f] \
                 [::datafile::number $opts vs] [::datafile::number $opts window]] g o
    return [list [list gain_db $g out_db $o] {}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::datafile::main {::blocker::run $::argv}
}
