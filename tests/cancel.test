# cancel.test -- scripts/cancel.tcl on noise rawfiles of known cancellation.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch cancel

# Write an ngspice ASCII noise rawfile: frequencies, then {name densities} pairs; the
# onoise_spectrum column is the root of the summed powers of the element totals, as ngspice
# writes it (a generator column, <element>_<generator>, is part of its element's total).
proc rawRecord {name freqs cols} {
    set path [file join $::tmp $name]
    set names [list frequency]
    foreach {n v} $cols {
        lappend names $n
    }
    lappend names onoise_spectrum
    set fd [open $path w]
    puts $fd "Title: * synthetic noise record for cancel.test"
    puts $fd "Date: (none)"
    puts $fd "Plotname: Noise Spectral Density Curves"
    puts $fd "Flags: real"
    puts $fd "No. Variables: [llength $names]"
    puts $fd "No. Points: [llength $freqs]"
    puts $fd "Variables:"
    set i 0
    foreach n $names {
        puts $fd "\t$i\t$n\t[expr {$i == 0 ? {frequency grid=3} : {voltage-density}}]"
        incr i
    }
    puts $fd "Values:"
    for {set k 0} {$k < [llength $freqs]} {incr k} {
        puts $fd " $k\t[format %.15e [lindex $freqs $k]]"
        set p 0.0
        foreach {n v} $cols {
            set x [lindex $v $k]
            if {![string match *_idid $n]} {
                set p [expr {$p + $x * $x}]
            }
            puts $fd "\t[format %.15e $x]"
        }
        puts $fd "\t[format %.15e [expr {sqrt($p)}]]"
        puts $fd ""
    }
    close $fd
    return $path
}

set f {3.1e9 4e9 5e9 6e9 7e9}
# The CG pair's two devices (extracted names, with a generator column that must not count twice)
# and a resistor of the pair and a device of the aux block, which must not count at all.
proc cols {m1 m2 other} {
    list onoise_n.xdut.xcg.x0.nsg13_lv_pmos $m1 \
        onoise_n.xdut.xcg.x0.nsg13_lv_pmos_idid $m1 \
        onoise_n.xdut.xcg.x3.nsg13_lv_nmos $m2 \
        onoise_n.xdut.xcg.x7.nr1 $other \
        onoise_n.xdut.xaux.x2.nsg13_lv_nmos $other
}
# with: pair power 1 + 1 (nV^2) at every point; without: 4 + 4 at 3.1 GHz, 2 + 2 at 5 GHz,
# 0.5 + 0.5 at 7 GHz (linear in between), large unrelated sources in both.
set one {1e-9 1e-9 1e-9 1e-9 1e-9}
set big {5e-9 5e-9 5e-9 5e-9 5e-9}
set with [rawRecord with.raw $f [cols $one $one $big]]
set wo {2e-9 1.7e-9 1.4142135623730951e-9 1.1e-9 0.7071067811865476e-9}
set without [rawRecord without.raw $f [cols $wo $wo $big]]

test cancel-known {6.02, 3.01 and -3.01 dB from powers 4x, 2x and 0.5x} -body {
    set r [figures {cg_cancel_3g1_db cg_cancel_5g_db cg_cancel_7g_db} cancel.tcl \
        -with $with -without $without]
    list [near [dict get $r cg_cancel_3g1_db] 6.0206 1e-3] \
        [near [dict get $r cg_cancel_5g_db] 3.0103 1e-3] \
        [near [dict get $r cg_cancel_7g_db] -3.0103 1e-3]
} -result {ok ok ok}

test cancel-swapped {the records swapped give the opposite sign} -body {
    set r [figures {cg_cancel_3g1_db cg_cancel_5g_db cg_cancel_7g_db} cancel.tcl \
        -with $without -without $with]
    list [near [dict get $r cg_cancel_3g1_db] -6.0206 1e-3] \
        [near [dict get $r cg_cancel_7g_db] 3.0103 1e-3]
} -result {ok ok}

test cancel-freqs {-freqs picks other points, named in GHz} -body {
    set r [figures {cg_cancel_6g_db} cancel.tcl -with $with -without $without -freqs 6e9]
    near [dict get $r cg_cancel_6g_db] [expr {10 * log10(1.1 * 1.1)}] 1e-3
} -result ok

test cancel-match {-match selects another group: the aux device, equal in both records} -body {
    set r [figures {cg_cancel_5g_db} cancel.tcl -with $with -without $without \
        -freqs 5e9 -match n.xdut.xaux.*]
    near [dict get $r cg_cancel_5g_db] 0.0 1e-6
} -result ok

test cancel-missing-file {a missing record fails} -body {
    fails {*no such*} cancel.tcl -with $with -without [file join $::tmp none.raw]
} -result fails

test cancel-missing-option {a missing -without fails} -body {
    fails {*-without*} cancel.tcl -with $with
} -result fails

test cancel-no-match {no source of the pattern fails} -body {
    fails {*no noise source matches*} cancel.tcl -with $with -without $without -match n.xdut.xmir.*
} -result fails

test cancel-wrdata {a wrdata record in place of a rawfile fails} -body {
    set w [record [file join $::tmp w.dat] {frequency onoise_spectrum} {{3e9 7e9} {1e-9 1e-9}}]
    fails {*rawfile*} cancel.tcl -with $w -without $without
} -result fails

test cancel-outside {a frequency outside the records fails} -body {
    fails {*outside*} cancel.tcl -with $with -without $without -freqs 9e9
} -result fails

test cancel-garbled {a garbled value fails} -body {
    set g [file join $::tmp garbled.raw]
    set fd [open $with r]; set t [read $fd]; close $fd
    set fd [open $g w]; puts -nonewline $fd [regsub {1\.000000000000000e-09} $t {1.0e-09x}]; close $fd
    fails {*} cancel.tcl -with $g -without $without
} -result fails

finish
