# blocker.test -- scripts/blocker.tcl (gain of the wanted tone beside a blocker) on records of
# known answer.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch blocker

set pi [expr {acos(-1.0)}]
# 21 ns on a non-uniform grid (steps 2 ps +/- 20 %)
set grid [timegrid 0.0 21e-9 2e-12 0.2 5]

# Sum of tones {f amplitude phase ...} in column v(rfout)
proc toneRecord {name tones} {
    set y {}
    foreach t $::grid {
        set v 0.0
        foreach {f a ph} $tones {
            set v [expr {$v + $a * cos(2 * $::pi * $f * $t + $ph)}]
        }
        lappend y $v
    }
    return [record [file join $::tmp $name] {time v(rfout)} [list $::grid $y]]
}

# a 4 GHz tone of 20 mV at the output beside a 5.5 GHz blocker of 0.5 V; source amplitude
# 10 mV: gain 20 log10(2 * 20 / 10) = 12.04 dB
set rec [toneRecord b1.dat {4e9 0.02 0.3 5.5e9 0.5 1.0}]

test blocker-1 {the wanted tone's gain beside a large blocker} -body {
    set f [figures {gain_db out_db} blocker.tcl -f 4e9 -vs 0.01 $rec]
    list [near [dict get $f gain_db] 12.0412 0.01] [near [dict get $f out_db] -33.9794 0.01]
} -result {ok ok}

test blocker-2 {the blocker's own frequency gives its own (much larger) figure} -body {
    set f [figures {gain_db out_db} blocker.tcl -f 5.5e9 -vs 0.01 $rec]
    list [near [dict get $f gain_db] 40.0 0.01] [near [dict get $f out_db] -6.0206 0.01]
} -result {ok ok}

test blocker-3 {a source amplitude twice as large gives 6 dB less} -body {
    set f [figures {gain_db out_db} blocker.tcl -f 4e9 -vs 0.02 $rec]
    list [near [dict get $f gain_db] 6.0206 0.01] [near [dict get $f out_db] -33.9794 0.01]
} -result {ok ok}

test blocker-4 {a missing record fails} -body {
    fails {*no such file*} blocker.tcl -f 4e9 -vs 0.01 [file join $::tmp none.dat]
} -result fails

test blocker-5 {a record without the output column fails} -body {
    set path [record [file join $::tmp other.dat] {time v(x)} [list $::grid [lrepeat [llength $::grid] 0.0]]]
    fails {*no column*} blocker.tcl -f 4e9 -vs 0.01 $path
} -result fails

test blocker-6 {a missing source amplitude fails} -body {
    fails {*-vs is required*} blocker.tcl -f 4e9 $rec
} -result fails

test blocker-7 {a window longer than the record fails} -body {
    fails {*does not lie inside*} blocker.tcl -f 4e9 -vs 0.01 -window 30e-9 $rec
} -result fails

finish
