# cds_stages.test -- scripts/cds_stages.tcl on records of known stage intercepts.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch cds_stages
source [file join $::scripts cds_stages.tcl]

set pi [expr {acos(-1.0)}]
set f1 4.95e9
set f2 5.05e9
set flo [expr {2 * $f1 - $f2}]
set fhi [expr {2 * $f2 - $f1}]
set freqs [list $f1 $f2 $flo $fhi]
# 21 ns records (the 20 ns window and 1 ns before it), steps of 3 ps +/- 20 %
set grid [timegrid 0.0 21e-9 3e-12 0.2 3]
set allSignals {x r q a d2 s d6 out cg mir aux la}

# Tone amplitude for P dBm (any fixed map will do: an intercept is P + 20 log10(A_iip3 / A)).
proc amp {P} {
    return [expr {pow(10.0, ($P - 10.0) / 20.0)}]
}

# ---- complex numbers {re im}, the test's own
proc cx {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc cpolar {m ph} { list [expr {$m * cos($ph)}] [expr {$m * sin($ph)}] }
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c* {a b} {
    lassign $a p q; lassign $b u v
    list [expr {$p * $u - $q * $v}] [expr {$p * $v + $q * $u}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc db {a} { expr {20.0 * log10($a)} }

# ---- a linear graph with frequency-dependent transfers, forward only
# Transfers at frequency f (GHz-dependent phases, so that each frequency has its own).
proc tf {f} {
    set g [expr {$f / 1e9}]
    dict create \
        Trx [cpolar 1.2 [expr {$::pi - 0.08 * $g}]] \
        Ycx [cpolar 0.005 [expr {0.3 - 0.05 * $g}]] \
        Ycr [cpolar 0.004 [expr {$::pi + 0.1 * $g}]] \
        N   [cpolar [expr {3.0 - 0.1 * $g}] [expr {-0.12 * $g}]] \
        Yax [cpolar 0.06 [expr {$::pi - 0.07 * $g}]] \
        Z   [cpolar [expr {100.0 + 2 * $g}] [expr {-0.15 * $g}]] \
        Tos [cpolar 0.7 [expr {-0.2 * $g}]]
}

# Every signal's phasor at frequency f from the own phasors (dict stage -> phasor; missing
# ones zero), going forward through the graph; `rin` replaces r's own by an injected r (E2),
# `held` holds s (and so out) at zero.
proc forward {f own {held 0}} {
    set T [tf $f]
    foreach n {x r cg mir aux s out} {
        set o($n) [expr {[dict exists $own $n] ? [dict get $own $n] : [cx 0]}]
    }
    set v(x) $o(x)
    set v(r) [c+ $o(r) [c* [dict get $T Trx] $v(x)]]
    set v(cg) [c+ $o(cg) [c+ [c* [dict get $T Ycx] $v(x)] [c* [dict get $T Ycr] $v(r)]]]
    set v(mir) [c+ $o(mir) [c* [dict get $T N] $v(cg)]]
    set v(aux) [c+ $o(aux) [c* [dict get $T Yax] $v(x)]]
    set v(s) [c+ $o(s) [c* [dict get $T Z] [c+ $v(mir) $v(aux)]]]
    set v(out) [c+ $o(out) [c* [dict get $T Tos] $v(s)]]
    if {$held} {
        set v(s) [cx 0]
        set v(out) [cx 0]
    }
    # the signals that only the node intercepts read: fixed multiples of graph signals
    set v(q) [c* [cx 120] $v(cg)]
    set v(a) [c* [cx 90] $v(cg)]
    set v(d2) [c* [cx 15] $v(aux)]
    set v(d6) [c* [cx 0.05] $v(s)]
    set v(la) [c* [cx 0.002] $v(s)]
    return [array get v]
}

# An E2 .ac point: r injected (r = 1, x = 0.08 moved by it), the rest forward.
proc forwardE2 {f} {
    set T [tf $f]
    set v(x) [cx 0.08 0.01]
    set v(r) [cx 1]
    set v(cg) [c+ [c* [dict get $T Ycx] $v(x)] [c* [dict get $T Ycr] $v(r)]]
    set v(mir) [c* [dict get $T N] $v(cg)]
    set v(aux) [c* [dict get $T Yax] $v(x)]
    set v(s) [c* [dict get $T Z] [c+ $v(mir) $v(aux)]]
    set v(out) [c* [dict get $T Tos] $v(s)]
    foreach n {q a d2 d6 la} {
        set v($n) [cx 0]
    }
    return [array get v]
}

# An .ac record at the four frequencies; `how` is e1, e2 or held.
proc acRecord {path how} {
    set names [list frequency]
    foreach n $::allSignals {
        lappend names ${n}_re ${n}_im
    }
    set cols [list $::freqs]
    set rows {}
    foreach f $::freqs {
        switch -- $how {
            e1 { array set v [forward $f [dict create x [cx 1]]] }
            e2 { array set v [forwardE2 $f] }
            held { array set v [forward $f [dict create x [cx 1]] 1] }
        }
        set row {}
        foreach n $::allSignals {
            lappend row [lindex $v($n) 0] [lindex $v($n) 1]
        }
        lappend rows $row
    }
    for {set k 0} {$k < 2 * [llength $::allSignals]} {incr k} {
        lappend cols [lmap r $rows {lindex $r $k}]
    }
    return [record $path $names $cols]
}

# A two-tone record: fundamentals X1, X2 (phasors of x at f1 and f2), own IM3 phasors ownLo and
# ownHi (dicts stage -> phasor at 2f1-f2 and 2f2-f1), plus +/- noise (fixed seed).
proc toneRecordGraph {path X1 X2 ownLo ownHi {held 0} {noise 1e-9} {seed 5}} {
    set parts {}
    foreach f $::freqs own [list [dict create x $X1] [dict create x $X2] $ownLo $ownHi] {
        lappend parts $f [forward $f $own $held]
    }
    expr {srand($seed)}
    set cols [list $::grid]
    foreach n $::allSignals {
        set col {}
        foreach t $::grid {
            set y 0.0
            foreach {f vs} $parts {
                lassign [dict get $vs $n] re im
                set w [expr {2 * $::pi * $f * $t}]
                set y [expr {$y + $re * cos($w) - $im * sin($w)}]
            }
            lappend col [expr {$y + $noise * (2.0 * rand() - 1.0)}]
        }
        lappend cols $col
    }
    return [record $path [concat time $::allSignals] $cols]
}

proc writeList {path lines} {
    set fd [open $path w]
    foreach {kind P file} $lines {
        puts $fd "$kind $P $file"
    }
    close $fd
}

# A case folder: levels -25 and -20, stage own IM3 given per level as dicts stage -> {mag
# phase} at the 2f1-f2 side (the 2f2-f1 side gets `hiScale` times the magnitude and a phase
# 0.7 rad on), scaled by the cube of the level's amplitude; unequal tones (x at f2 is `x2Scale`
# times x at f1). Returns the folder.
proc graphCase {tag own {hiScale 1.6} {x2Scale 0.7}} {
    set dir [file join $::tmp $tag]
    file mkdir $dir
    set lines {}
    set held {}
    foreach P {-25 -20} {
        set A [amp $P]
        set lo [dict create]
        set hi [dict create]
        dict for {n mp} $own {
            lassign $mp m ph
            dict set lo $n [cpolar [expr {$m * $A ** 3}] $ph]
            dict set hi $n [cpolar [expr {$hiScale * $m * $A ** 3}] [expr {$ph + 0.7}]]
        }
        set X1 [cpolar $A 0.0]
        set X2 [cpolar [expr {$x2Scale * $A}] 0.3]
        toneRecordGraph [file join $dir lvl$P] $X1 $X2 $lo $hi
        toneRecordGraph [file join $dir held$P] $X1 $X2 $lo $hi 1
        lappend lines level $P lvl$P
        lappend held level $P held$P
    }
    set A [amp -20]
    toneRecordGraph [file join $dir floor] [cpolar $A 0.0] [cx 0] {} {}
    toneRecordGraph [file join $dir heldfloor] [cpolar $A 0.0] [cx 0] {} {} 1
    lappend lines floor -20 floor
    lappend held floor -20 heldfloor
    writeList [file join $dir stages.list] $lines
    writeList [file join $dir held.list] $held
    acRecord [file join $dir ac_e1.dat] e1
    acRecord [file join $dir ac_e2.dat] e2
    acRecord [file join $dir ac_e1_held.dat] held
    return $dir
}

# Expected figures of a graph case, by forward runs with one stage's own IM3 at a time.
# Returns a dict: stage_<n>_iip3_dbm (the lowest over levels and sides) for the stages with
# own IM3, and stage_<n>_share at -20 dBm.
proc expected {own {hiScale 1.6} {x2Scale 0.7}} {
    set out [dict create]
    foreach P {-25 -20} {
        set A [amp $P]
        set Ftot {}
        foreach f [list $::f1 $::f2] X [list [cpolar $A 0.0] [cpolar [expr {$x2Scale * $A}] 0.3]] {
            lappend Ftot [cabs [dict get [forward $f [dict create x $X]] out]]
        }
        # the total output IM3 on each side
        set lo [dict create]
        set hi [dict create]
        dict for {n mp} $own {
            lassign $mp m ph
            dict set lo $n [cpolar [expr {$m * $A ** 3}] $ph]
            dict set hi $n [cpolar [expr {$hiScale * $m * $A ** 3}] [expr {$ph + 0.7}]]
        }
        set Itot [list [dict get [forward $::flo $lo] out] [dict get [forward $::fhi $hi] out]]
        dict for {n -} $own {
            set figs {}
            set sh 0.0
            foreach side {0 1} f [list $::flo $::fhi] d [list $lo $hi] {
                set C [dict get [forward $f [dict create $n [dict get $d $n]]] out]
                lappend figs [expr {$P + ([db [lindex $Ftot $side]] - [db [cabs $C]]) / 2.0}]
                set I [lindex $Itot $side]
                set sh [expr {$sh + 0.5 * ([lindex $C 0] * [lindex $I 0] + [lindex $C 1] * [lindex $I 1]) / pow([cabs $I], 2)}]
            }
            set fig [tcl::mathfunc::min {*}$figs]
            set k stage_${n}_iip3_dbm
            if {![dict exists $out $k] || $fig < [dict get $out $k]} {
                dict set out $k $fig
            }
            if {$P == -20} {
                dict set out stage_${n}_share $sh
            }
        }
    }
    return $out
}

proc compute {dir} {
    set r [run cds_stages.tcl -compute $dir]
    if {[dict get $r rc] != 0} {
        error "cds_stages.tcl exited [dict get $r rc]: [dict get $r err]"
    }
    if {[llength [dict get $r bad]]} {
        error "malformed output lines: [dict get $r bad]"
    }
    set ::lastNotes [dict get $r notes]
    return [dict get $r figs]
}

proc checkAgainst {figs exp tolDb tolShare} {
    set bad {}
    dict for {k v} $exp {
        set tol [expr {[string match *share $k] ? $tolShare : $tolDb}]
        if {![dict exists $figs $k]} {
            lappend bad "$k missing"
        } elseif {[near [dict get $figs $k] $v $tol] ne "ok"} {
            lappend bad "$k: [near [dict get $figs $k] $v $tol]"
        }
    }
    if {[llength $bad]} {
        return $bad
    }
    return ok
}

# ---- known answers

# Three stages with own IM3 of different size and phase, unequal tones, unequal sides, and
# transfers that differ between 2f1-f2 and 2f2-f1: a stage read against the wrong fundamental,
# the wrong side's transfer or without the /2 misses by far more than the tolerance.
set own3 {aux {2.0e-1 0.4} cg {6.0e-2 2.0} mir {2.5e-1 -1.0}}
set dir3 [graphCase g3 $own3]
set figs3 [compute $dir3]

test cds-stages-three {three stages: each one's intercept and share as a forward run gives them} -body {
    checkAgainst $figs3 [expected $own3] 0.02 0.002
} -result ok

test cds-stages-shares-add {the shares add up to 1} -body {
    set sum 0.0
    foreach n {x r cg mir aux s out} {
        if {[dict exists $figs3 stage_${n}_share]} {
            set sum [expr {$sum + [dict get $figs3 stage_${n}_share]}]
        }
    }
    near $sum 1.0 1e-3
} -result ok

test cds-stages-quiet {stages without own IM3 stay under their floor: a bound, said in a note} -body {
    set r {}
    foreach n {x r s out} {
        lappend r [expr {[dict get $figs3 stage_${n}_iip3_dbm] > [dict get $figs3 iip3_dbm] + 20}]
        lappend r [llength [lsearch -all -glob $::lastNotes "*stage $n (*bound*"]]
    }
    set r
} -result {1 1 1 1 1 1 1 1}

test cds-stages-total {the output's intercept is the iip3 extractor's at the output} -body {
    set r [figures {iip3_dbm} iip3.tcl -col out [file join $dir3 stages.list]]
    near [dict get $figs3 iip3_dbm] [dict get $r iip3_dbm] 0.01
} -result ok

# The sides swapped in size: the 2f2-f1 side the weaker one now; the figure follows.
set dirSw [graphCase gsw $own3 0.5 1.4]
test cds-stages-sides {the weaker side sets each figure, whichever side it is} -body {
    checkAgainst [compute $dirSw] [expected $own3 0.5 1.4] 0.02 0.002
} -result ok

# A memoryless cubic in the M2 branch alone: aux = Yax x + a3 x^3, the rest linear, with
# real transfers at every frequency. The macro's intercept, the M2 stage's, and the M2 branch's
# in its own current are known.
proc cubicCase {tag T} {
    set dir [file join $::tmp $tag]
    file mkdir $dir
    set gx 0.55
    set Trx -1.2; set Ycx 0.005; set Ycr -0.004; set N 3.0; set Yax 0.06; set Z 100.0
    set Tos 0.7
    set gpath [expr {$N * ($Ycx + $Ycr * $Trx) + $Yax}]
    set a3 [expr {4.0 / 3.0 * $gpath / pow($gx * [amp $T], 2)}]
    set w1 [expr {2 * $::pi * $::f1}]
    set w2 [expr {2 * $::pi * $::f2}]
    foreach {name P on2 held} {lvl-25 -25 1 0 lvl-20 -20 1 0 floor -20 0 0
                               held-25 -25 1 1 held-20 -20 1 1 heldfloor -20 0 1} {
        set A [amp $P]
        expr {srand(11)}
        foreach n $::allSignals {
            set c($n) {}
        }
        foreach t $::grid {
            set x [expr {$gx * $A * (cos($w1 * $t) + $on2 * cos($w2 * $t))}]
            set r [expr {$Trx * $x}]
            set cg [expr {$Ycx * $x + $Ycr * $r}]
            set mir [expr {$N * $cg}]
            set aux [expr {$Yax * $x + $a3 * $x * $x * $x}]
            set s [expr {$held ? 0.0 : $Z * ($mir + $aux)}]
            set out [expr {$Tos * $s}]
            foreach n {x r cg mir aux s out} {
                lappend c($n) [expr {[set $n] + 1e-9 * (2.0 * rand() - 1.0)}]
            }
            foreach {n from k} {q cg 120 a cg 90 d2 aux 15 d6 s 0.05 la s 0.002} {
                lappend c($n) [expr {$k * [set $from]}]
            }
        }
        record [file join $dir $name] [concat time $::allSignals] \
            [concat [list $::grid] [lmap n $::allSignals {set c($n)}]]
    }
    writeList [file join $dir stages.list] {level -25 lvl-25 level -20 lvl-20 floor -20 floor}
    writeList [file join $dir held.list] {level -25 held-25 level -20 held-20 floor -20 heldfloor}
    foreach {file e2 held} {ac_e1.dat 0 0 ac_e2.dat 1 0 ac_e1_held.dat 0 1} {
        set x [expr {$e2 ? 0.08 : 1.0}]
        set r [expr {$e2 ? 1.0 : $Trx}]
        set cg [expr {$Ycx * $x + $Ycr * $r}]
        set mir [expr {$N * $cg}]
        set aux [expr {$Yax * $x}]
        set s [expr {$held ? 0.0 : $Z * ($mir + $aux)}]
        set out [expr {$Tos * $s}]
        set names frequency
        set cols [list $::freqs]
        foreach n $::allSignals {
            set v [expr {[info exists $n] ? [set $n] : 0.0}]
            lappend names ${n}_re ${n}_im
            lappend cols [lrepeat 4 $v] [lrepeat 4 0.0]
        }
        record [file join $dir $file] $names $cols
        unset -nocomplain q a d2 d6 la
    }
    return [list $dir [expr {$T + 10.0 * log10($Yax / $gpath)}]]
}

foreach T {0 8} {
    lassign [cubicCase cubic$T $T] dirC Tb
    set figsC [compute $dirC]
    set notesC $::lastNotes
    test cds-stages-cubic-$T "a cubic of intercept $T dBm in the M2 branch: the macro's and the\
            stage's figure" -body {
        list [near [dict get $figsC iip3_dbm] $T 0.1] [near [dict get $figsC stage_aux_iip3_dbm] $T 0.1] \
            [near [dict get $figsC stage_aux_share] 1.0 0.01]
    } -result {ok ok ok}
    test cds-stages-branch-$T "the same cubic read in the M2 branch's own current, s free and s held" -body {
        list [near [dict get $figsC branch_aux_iip3_dbm] $Tb 0.1] \
            [near [dict get $figsC branch_aux_held_iip3_dbm] $Tb 0.1] \
            [expr {[dict get $figsC branch_mir_iip3_dbm] > $T + 10}] \
            [llength [lsearch -all -glob $notesC "*branch mir:*bound*"]]
    } -result {ok ok 1 1}
}

test cds-stages-table {stages.tsv holds a row for every stage and the total at each level} -body {
    set fd [open [file join $dir3 stages.tsv]]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    list [llength $lines] [lindex [split [lindex $lines 0] \t] 3] \
        [lsort -unique [lmap l [lrange $lines 1 end] {lindex [split $l \t] 0}]]
} -result {17 iip3_dbm {-20.0 -25.0}}

# ---- inputs that must fail

proc brokenCase {tag change} {
    set dir [file join $::tmp $tag]
    file delete -force $dir
    file copy $::dir3 $dir
    uplevel 1 [list set dir $dir]
    uplevel 1 $change
    return $dir
}

test cds-stages-no-e2 {no .ac record of the injection into r} -body {
    fails {*ac_e2.dat*no such file*} cds_stages.tcl -compute [brokenCase ne2 {file delete [file join $dir ac_e2.dat]}]
} -result fails

test cds-stages-no-held {no held runs} -body {
    fails {*held.list*no such manifest*} cds_stages.tcl -compute [brokenCase nh {file delete [file join $dir held.list]}]
} -result fails

test cds-stages-garbled-ac {a garbled .ac record} -body {
    fails {*not a finite number*} cds_stages.tcl -compute \
        [brokenCase ga {file copy -force [file join $::cases cds_ac_garbled.dat] [file join $dir ac_e1.dat]}]
} -result fails

test cds-stages-missing-column {a two-tone record without the M2 branch's current} -body {
    fails {*no column "aux"*} cds_stages.tcl -compute [brokenCase mc {
        set d [::datafile::read [file join $dir lvl-20]]
        set names [dict get $d names]
        set k [lsearch $names aux]
        record [file join $dir lvl-20] [lreplace $names $k $k] [lreplace [dict get $d cols] $k $k]
    }]
} -result fails

test cds-stages-ac-frequency {an .ac record without the IM3 frequencies} -body {
    fails {*no row at*} cds_stages.tcl -compute [brokenCase af {
        set d [::datafile::read [file join $dir ac_e1.dat]]
        set cols [dict get $d cols]
        lset cols 0 {4.8e9 4.9e9 5.0e9 5.1e9}
        record [file join $dir ac_e1.dat] [dict get $d names] $cols
    }]
} -result fails

test cds-stages-singular {an injection run that moves x and r as the source does} -body {
    fails {*singular*} cds_stages.tcl -compute [brokenCase sg {
        file copy -force [file join $dir ac_e1.dat] [file join $dir ac_e2.dat]
    }]
} -result fails

test cds-stages-no-signoff {no folder given and no signoff environment} -body {
    fails {*SIGNOFF_DIR*} cds_stages.tcl
} -result fails

# ---- the ammeters in the top

set toy {* toy
.subckt top a b vdd
Xone a m vdd blk p=1
Xtwo m b
+ vdd blk
R1 b vdd 1k
.ends top}

test cds-stages-ammeter {an instance's terminal moves to a new net, with a 0 V source back to it} -body {
    set t [::cds::ammeter $toy top top2 Xtwo m two]
    list [regexp -line {^Xtwo m_two b vdd blk$} $t] [regexp -line {^vam_two m_two m 0$} $t] \
        [regexp -line {^\.subckt top2 a b vdd$} $t] [regexp -line {^Xone a m vdd blk p=1$} $t]
} -result {1 1 1 1}

test cds-stages-ammeter-absent {a net that the instance does not touch} -body {
    list [catch {::cds::ammeter $toy top top2 Xone b one} msg] $msg
} -result {1 {top: instance Xone has net b 0 times among its nodes}}

test cds-stages-ammeter-no-instance {an instance that the cell does not hold} -body {
    list [catch {::cds::ammeter $toy top top2 Xthree m three} msg] $msg
} -result {1 {top: no instance Xthree}}

test cds-stages-probed-top {the project's top gets its four ammeters and the injection into r} -body {
    set t [::cds::probedTop [file join $::root design ledcds.spice]]
    set r {}
    foreach {inst node tag} {Xcg q cg Xmir s mir Xaux s aux XLa s la} {
        set line [lsearch -inline -regexp [split $t \n] "(?i)^$inst "]
        lappend r [expr {[lsearch -exact [regexp -all -inline {\S+} $line] ${node}_$tag] > 0}]
        lappend r [regexp -line "^vam_$tag ${node}_$tag $node 0\$" $t]
    }
    lappend r [regexp -line {^iinj_r 0 r dc 0 ac \{ir\}$} $t] [regexp -line {^\.subckt ledcds_probed } $t]
} -result {1 1 1 1 1 1 1 1 1 1}

finish
