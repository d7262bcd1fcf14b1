# cds_stages.tcl -- each stage's own third-order intercept in ledcds, referred to the input
# (command bench `cds_stages` of records/cds.toml, the CDS record; outside CI).
#
#   tclsh scripts/cds_stages.tcl [-levels "-25 -20"] [-margin 20]
#         run by signoff once a corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
#         $SIGNOFF_NETLIST: writes the deck stages.sp, runs ngspice, then computes
#   tclsh scripts/cds_stages.tcl -compute DIR [-margin 20]
#         computes from the records already in DIR (stages.list, held.list, ac_e1.dat,
#         ac_e2.dat, ac_e1_held.dat)
#
# The deck is benches/iip3.sp's two-tone bench (4.95 and 5.05 GHz per tone, 50 ohm source
# behind the 100 fF pad, 50 ohm || 100 fF load, 22 ns transients, the last 20 ns analysed) on a
# copy of the top (design/ledcds.spice) with 0 V ammeters where the blocks meet, at nets that
# survive extraction (the top's own nets):
#     cg   current from lna_cg_pair's port q into q (the mirror's input current)
#     mir  current from lna_mirror's port s into s (M5)
#     aux  current from lna_aux's port s into s (M2 through M2c)
#     la   current from La into s (M6's branch; recorded, part of the load at s)
# and node voltages x, r, q, s, d6, a (labelled in lna_cg_pair), d2 (labelled in lna_aux) and
# out (rfout). The ammeters, the injection into r and the capacitor that holds s exist only in
# this bench's deck (stages.sp in the run's folder), never in the product.
# Records, each written with `wrdata` (time and the signals above), listed in stages.list:
#     level P stages_lvlP      two tones of P dBm each, for P in -levels
#     floor P stages_floor     the highest level with the 5.05 GHz tone off (numerical floor)
# and in held.list the same with s held at AC ground by 1 nF (held_lvlP, held_floor);
#     ac_e1.dat                .ac at 4.85, 4.95, 5.05, 5.15 GHz, the source driven (E1)
#     ac_e2.dat                the same with a current injected into r instead (E2)
#     ac_e1_held.dat           E1 with s held
# (the ac files hold <signal>_re and <signal>_im columns).
#
# The stages form a feed-forward graph from the input node to the output:
#     x   <- source                  the input node (the nonlinear load on x)
#     r   <- x                       the boost (M3n, M3p)
#     cg  <- x, r                    the input pair (M1n, M1p), driven at source and gate
#     mir <- cg                      the mirror (M4, M5), with the swing at s on M5's drain
#     aux <- x                       M2 through M2c, with the swing at s on M2c's drain
#     s   <- mir + aux               the load at s (La and M6, Lo, C_OUT, the clamp, wiring)
#     out <- s                       the output network
# Each edge's linear transfer at the IM3 frequencies (2f1-f2, 2f2-f1) comes from the .ac runs:
# a one-input edge from E1 (T_rx = r/x, N = mir/cg, Y_ax = aux/x, Z = s/(mir + aux),
# T_os = out/s); the two-input edge of cg from E1 and E2 together (cg = Y_cx x + Y_cr r, two
# equations). With I_n the complex IM3 phasor of signal n in a two-tone record, a stage's own
# IM3 is what its inputs' IM3 does not explain:
#     own_x = I_x                    own_r = I_r - T_rx I_x
#     own_cg = I_cg - Y_cx I_x - Y_cr I_r
#     own_mir = I_mir - N I_cg       own_aux = I_aux - Y_ax I_x
#     own_s = I_s - Z (I_mir + I_aux)    own_out = I_out - T_os I_s
# and it reaches the output with the gain G_n of the graph downstream of it (G_out = 1,
# G_s = T_os, G_mir = G_aux = T_os Z, G_cg = G_mir N, G_r = G_cg Y_cr,
# G_x = G_r T_rx + G_cg Y_cx + G_aux Y_ax). The contributions C_n = G_n own_n add up to I_out
# exactly (the closure is printed). Per side (f1 with 2f1-f2, f2 with 2f2-f1) and level P:
#     stage intercept   IIP3_n = P + (dB|F_out| - dB|C_n|) / 2
#                       the input intercept the macro would have if stage n made its only IM3
#     share             Re(C_n conj(I_out)) / |I_out|^2, the part of the output IM3 that the
#                       stage carries (the shares add up to 1; a negative one cancels)
# A stage's figure at a level counts when |C_n| is -margin dB above the same algebra applied to
# the floor record on both sides (design review R8); its intercept is the lowest among counting
# levels and sides, and where no level counts, the bound that the floor implies, with a note.
# Besides, each signal's own cumulative intercept P + (dB|F_n| - dB|I_n|)/2 is computed by
# scripts/iip3.tcl's extractor on that column (node_<n>_iip3_dbm).
# Prints iip3_dbm (the output's), s_tone_mv (the larger tone's amplitude at s at the highest
# level, in mV), stage_<n>_iip3_dbm, stage_<n>_share (at the highest level where the output's IM3
# counts), branch_<n>[_held]_iip3_dbm, node_<n>_iip3_dbm, and writes stages.tsv (every level) in the
# folder. Exits non-zero on a missing or garbled record, a failed simulation, or a record that
# lacks a signal.

source [file join [file dirname [info script]] iip3.tcl]

namespace eval ::cds {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable f1 4.95e9
    variable f2 5.05e9
    variable window 20e-9
    # the stages in graph order, with their names in the record
    variable stages {
        x   "input node x (the nonlinear load on x)"
        r   "boost (M3n, M3p)"
        cg  "input pair (M1n, M1p)"
        mir "mirror (M4, M5; the swing at s on M5)"
        aux "M2 through M2c (the swing at s on M2c)"
        s   "load at s (La and M6, Lo, C_OUT, clamp)"
        out "output network (s to rfout)"
    }
    # signals of the records: the graph's, and those recorded for the node intercepts only
    variable graphSignals {x r cg mir aux s out}
    variable signals {x r q a d2 s d6 out cg mir aux la}
}

# Every record is read many times (once for each signal's node intercept by the iip3 extractor,
# once for each stage figure): ::datafile::read keeps what it has read in this process.
rename ::datafile::read ::datafile::readUncached
proc ::datafile::read {path} {
    variable ::cds::cache
    set key [file normalize $path]
    if {![info exists cache($key)]} {
        set cache($key) [::datafile::readUncached $path]
    }
    return $cache($key)
}

# ---- complex numbers as {re im}
proc ::cds::c {re {im 0.0}} { return [list [expr {double($re)}] [expr {double($im)}]] }
proc ::cds::add {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}
proc ::cds::sub {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}
proc ::cds::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc ::cds::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero transfer"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc ::cds::mag {a} { return [::datafile::abs2 $a] }

# Solve a u + b v = e, c u + d v = f for {u v} (complex); error when singular.
proc ::cds::solve2 {a b c d e f} {
    set det [sub [mul $a $d] [mul $b $c]]
    set scale [expr {[mag [mul $a $d]] + [mag [mul $b $c]]}]
    if {[mag $det] <= 1e-9 * $scale} {
        error "the two .ac runs do not tell the input pair's two inputs apart (singular system)"
    }
    return [list [div [sub [mul $e $d] [mul $b $f]] $det] [div [sub [mul $a $f] [mul $e $c]] $det]]
}

# ---- records

# Complex phasors of every graph signal in one transient record, at f1, f2, 2f1-f2, 2f2-f1:
# a dict signal -> {F1 F2 Ilo Ihi}.
proc ::cds::bins {path} {
    variable f1
    variable f2
    variable window
    variable graphSignals
    set data [::datafile::read $path]
    set t [::datafile::column $data time]
    ::datafile::checkRising "$path: time" $t 0
    set t0 [expr {[lindex $t end] - $window}]
    if {$t0 < [lindex $t 0]} {
        error "$path: the window of [format %g $window] s is longer than the record"
    }
    set freqs [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]]
    set out [dict create]
    foreach n $graphSignals {
        dict set out $n [::datafile::phasors $t [::datafile::column $data $n] $freqs $t0 $window]
    }
    return $out
}

# Phasors of every graph signal in an .ac record at frequency f: a dict signal -> {re im}.
proc ::cds::acAt {path f} {
    variable graphSignals
    set data [::datafile::read $path]
    set fr [::datafile::column $data frequency]
    set k -1
    set i 0
    foreach x $fr {
        if {abs($x - $f) <= 1e-6 * $f} {
            set k $i
        }
        incr i
    }
    if {$k < 0} {
        error "$path: no row at [format %.4g $f] Hz (rows: $fr)"
    }
    set out [dict create]
    foreach n $graphSignals {
        dict set out $n [list [lindex [::datafile::column $data ${n}_re] $k] \
                             [lindex [::datafile::column $data ${n}_im] $k]]
    }
    return $out
}

# The graph's transfers at one frequency from the two .ac records (dicts from acAt).
proc ::cds::transfers {e1 e2} {
    foreach n {x r cg mir aux s out} {
        set $n [dict get $e1 $n]
    }
    lassign [solve2 $x $r [dict get $e2 x] [dict get $e2 r] $cg [dict get $e2 cg]] Ycx Ycr
    return [dict create Trx [div $r $x] Ycx $Ycx Ycr $Ycr N [div $mir $cg] \
        Yax [div $aux $x] Z [div $s [add $mir $aux]] Tos [div $out $s]]
}

# Own IM3 of every stage: I a dict signal -> IM3 phasor, T from transfers. Returns a dict
# stage -> own phasor.
proc ::cds::own {I T} {
    dict with T {}
    foreach n {x r cg mir aux s out} {
        set i($n) [dict get $I $n]
    }
    return [dict create \
        x $i(x) \
        r [sub $i(r) [mul $Trx $i(x)]] \
        cg [sub [sub $i(cg) [mul $Ycx $i(x)]] [mul $Ycr $i(r)]] \
        mir [sub $i(mir) [mul $N $i(cg)]] \
        aux [sub $i(aux) [mul $Yax $i(x)]] \
        s [sub $i(s) [mul $Z [add $i(mir) $i(aux)]]] \
        out [sub $i(out) [mul $Tos $i(s)]]]
}

# Contributions at the output: each stage's own IM3 times the graph's gain downstream of it.
# Returns a dict stage -> contribution phasor C_n.
proc ::cds::contributions {I T} {
    set o [own $I $T]
    dict with T {}
    set G(out) [c 1]
    set G(s) $Tos
    set G(mir) [mul $Tos $Z]
    set G(aux) $G(mir)
    set G(cg) [mul $G(mir) $N]
    set G(r) [mul $G(cg) $Ycr]
    set G(x) [add [add [mul $G(r) $Trx] [mul $G(cg) $Ycx]] [mul $G(aux) $Yax]]
    set C [dict create]
    foreach n {x r cg mir aux s out} {
        dict set C $n [mul $G($n) [dict get $o $n]]
    }
    return $C
}

# One record's contributions on both sides: {Clo Chi Flo Fhi Ilo Ihi}, where C* are dicts
# stage -> phasor, F* the output fundamentals (f1, f2) and I* the output IM3 phasors.
proc ::cds::sides {rec Tlo Thi} {
    set Ilo [dict create]
    set Ihi [dict create]
    dict for {n z} $rec {
        dict set Ilo $n [lindex $z 2]
        dict set Ihi $n [lindex $z 3]
    }
    set out [dict get $rec out]
    return [list [contributions $Ilo $Tlo] [contributions $Ihi $Thi] \
        [lindex $out 0] [lindex $out 1] [dict get $Ilo out] [dict get $Ihi out]]
}

# A branch's own intercept referred to the input, read in the branch's own current: for n in
# aux (own IM3 against x, Y_ax = aux/x) and mir (against cg, N = mir/cg), both transfers from
# the .ac record `acfile` (E1). Per level and side P + (dB|F_n| - dB|own_n|)/2; the lowest among
# levels where |own_n| clears the floor record's by `margin` dB on both sides, else the bound
# the floor implies. Returns {figure counted}.
proc ::cds::branch {manifest acfile n margin} {
    variable f1
    variable f2
    set in [dict get {aux x mir cg} $n]
    lassign [::iip3::manifest $manifest] levels floor
    set T {}
    foreach f [list [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] {
        set e [acAt $acfile $f]
        lappend T [div [dict get $e $n] [dict get $e $in]]
    }
    set ownOf {{rec side} {
        upvar T T n n in in
        set k [expr {$side + 2}]
        set I [lindex [dict get $rec $n] $k]
        set Iin [lindex [dict get $rec $in] $k]
        return [::cds::mag [::cds::sub $I [::cds::mul [lindex $T $side] $Iin]]]
    }}
    set fl [bins [lindex $floor 1]]
    set flo [list [apply $ownOf $fl 0] [apply $ownOf $fl 1]]
    set best {}
    set bound {}
    foreach lv $levels {
        lassign $lv P file
        set rec [bins $file]
        set counts 1
        set figs {}
        set bnds {}
        foreach side {0 1} {
            set o [apply $ownOf $rec $side]
            set F [::datafile::abs2 [lindex [dict get $rec $n] $side]]
            set fo [lindex $flo $side]
            if {!($o > 0) || [::datafile::db20 $o] < [::datafile::db20 [expr {$fo + 1e-300}]] + $margin} {
                set counts 0
            }
            if {$o > 0} {
                lappend figs [expr {$P + ([::datafile::db20 $F] - [::datafile::db20 $o]) / 2.0}]
            }
            lappend bnds [expr {$P + ([::datafile::db20 $F] - [::datafile::db20 [expr {$o + $fo + 1e-300}]]) / 2.0}]
        }
        if {$counts} {
            set fig [tcl::mathfunc::min {*}$figs]
            if {$best eq "" || $fig < $best} {
                set best $fig
            }
        }
        set b [tcl::mathfunc::min {*}$bnds]
        if {$bound eq "" || $b < $bound} {
            set bound $b
        }
    }
    if {$best ne ""} {
        return [list $best 1]
    }
    return [list $bound 0]
}

proc ::cds::compute {dir margin} {
    variable f1
    variable f2
    variable stages
    variable signals
    set flo [expr {2 * $f1 - $f2}]
    set fhi [expr {2 * $f2 - $f1}]
    set manifest [file join $dir stages.list]
    lassign [::iip3::manifest $manifest] levels floor
    set Tlo [transfers [acAt [file join $dir ac_e1.dat] $flo] [acAt [file join $dir ac_e2.dat] $flo]]
    set Thi [transfers [acAt [file join $dir ac_e1.dat] $fhi] [acAt [file join $dir ac_e2.dat] $fhi]]
    # the linear model's check at the fundamentals: the graph's gain from x to out (E1) against
    # the two-tone record's out/x at f1, on the highest level
    set e1f1 [acAt [file join $dir ac_e1.dat] $f1]
    set gAc [div [dict get $e1f1 out] [dict get $e1f1 x]]
    set flRec [bins [lindex $floor 1]]
    lassign [sides $flRec $Tlo $Thi] flLo flHi
    set flOut [expr {max([mag [lindex [dict get $flRec out] 2]], [mag [lindex [dict get $flRec out] 3]])}]
    if {!($flOut > 0)} {
        error "[lindex $floor 1]: the output's IM3 bins are exactly zero; the floor record is not\
               a simulation of the bench"
    }
    set notes {}
    set rows {}
    set best [dict create]
    set bound [dict create]
    set counted [dict create]
    set shares [dict create]
    set total {}
    set totalBound {}
    set top {}
    foreach lv [lsort -real -index 0 $levels] {
        lassign $lv P file
        set rec [bins $file]
        lassign [sides $rec $Tlo $Thi] Clo Chi Flo Fhi Ilo Ihi
        # the swing at s: the larger tone's amplitude there (the last level is the highest)
        set sTone [expr {1e3 * max([mag [lindex [dict get $rec s] 0]], [mag [lindex [dict get $rec s] 1]])}]
        set Frel [div [lindex [dict get $rec out] 0] [lindex [dict get $rec x] 0]]
        set lincheck [expr {[::datafile::db20 [mag $Frel]] - [::datafile::db20 [mag $gAc]]}]
        # closure: the contributions add up to the output's IM3
        set sumLo [c 0]
        set sumHi [c 0]
        foreach {n -} $stages {
            set sumLo [add $sumLo [dict get $Clo $n]]
            set sumHi [add $sumHi [dict get $Chi $n]]
        }
        set closure [expr {max([mag [sub $sumLo $Ilo]] / [mag $Ilo], [mag [sub $sumHi $Ihi]] / [mag $Ihi])}]
        if {$closure > 1e-6} {
            error "level $P: the contributions miss the output IM3 by [format %.2g $closure] (relative)"
        }
        # the output's own intercept and whether it clears the floor
        set lim [expr {[::datafile::db20 $flOut] + $margin}]
        set outCounts [expr {[::datafile::db20 [mag $Ilo]] >= $lim && [::datafile::db20 [mag $Ihi]] >= $lim}]
        set tot [expr {min($P + ([::datafile::db20 [mag $Flo]] - [::datafile::db20 [mag $Ilo]]) / 2.0,
                           $P + ([::datafile::db20 [mag $Fhi]] - [::datafile::db20 [mag $Ihi]]) / 2.0)}]
        if {$outCounts} {
            if {$total eq "" || $tot < $total} {
                set total $tot
            }
            set top $P
        }
        if {$totalBound eq "" || $tot < $totalBound} {
            set totalBound $tot
        }
        foreach {n name} $stages {
            set cl [mag [dict get $Clo $n]]
            set ch [mag [dict get $Chi $n]]
            set fl [mag [dict get $flLo $n]]
            set fh [mag [dict get $flHi $n]]
            set counts [expr {$cl > 0 && $ch > 0 && $fl >= 0 && $fh >= 0
                && [::datafile::db20 $cl] >= [::datafile::db20 [expr {$fl + 1e-300}]] + $margin
                && [::datafile::db20 $ch] >= [::datafile::db20 [expr {$fh + 1e-300}]] + $margin}]
            set fig {}
            if {$cl > 0 && $ch > 0} {
                set fig [expr {min($P + ([::datafile::db20 [mag $Flo]] - [::datafile::db20 $cl]) / 2.0,
                                   $P + ([::datafile::db20 [mag $Fhi]] - [::datafile::db20 $ch]) / 2.0)}]
            }
            set b [expr {min($P + ([::datafile::db20 [mag $Flo]] - [::datafile::db20 [expr {$cl + $fl + 1e-300}]]) / 2.0,
                             $P + ([::datafile::db20 [mag $Fhi]] - [::datafile::db20 [expr {$ch + $fh + 1e-300}]]) / 2.0)}]
            set shLo [expr {[lindex [mul [dict get $Clo $n] [list [lindex $Ilo 0] [expr {-[lindex $Ilo 1]}]]] 0] / pow([mag $Ilo], 2)}]
            set shHi [expr {[lindex [mul [dict get $Chi $n] [list [lindex $Ihi 0] [expr {-[lindex $Ihi 1]}]]] 0] / pow([mag $Ihi], 2)}]
            set share [expr {($shLo + $shHi) / 2.0}]
            if {$counts} {
                dict set counted $n 1
                if {![dict exists $best $n] || $fig < [dict get $best $n]} {
                    dict set best $n $fig
                }
            }
            if {![dict exists $bound $n] || $b < [dict get $bound $n]} {
                dict set bound $n $b
            }
            if {$outCounts} {
                dict set shares $n $share
            }
            lappend rows [list $P $n $name [expr {$fig eq "" ? "none" : [format %.2f $fig]}] \
                [format %.3f $share] [expr {$counts ? "yes" : "no"}] \
                [format %.1f [::datafile::db20 [expr {max($cl, $ch) + 1e-300}]]] \
                [format %.1f [::datafile::db20 [expr {max($fl, $fh) + 1e-300}]]]]
        }
        lappend rows [list $P total "output (all stages)" [format %.2f $tot] 1.000 \
            [expr {$outCounts ? "yes" : "no"}] \
            [format %.1f [::datafile::db20 [expr {max([mag $Ilo], [mag $Ihi])}]]] \
            [format %.1f [::datafile::db20 $flOut]]]
        lappend notes [format "level %g dBm: the graph's x-to-out gain at f1 (.ac) and the\
            record's differ by %.2f dB; contributions close on the output IM3 to %.1e" \
            $P $lincheck $closure]
    }
    if {$total eq ""} {
        set total $totalBound
        lappend notes "no level's output IM3 clears the floor by $margin dB: iip3_dbm is the\
            bound the floor implies"
    }
    if {$top eq ""} {
        lappend notes "shares not given: no level's output IM3 clears the floor"
    }
    set figures [list iip3_dbm $total s_tone_mv $sTone]
    foreach {n name} $stages {
        if {[dict exists $counted $n]} {
            lappend figures stage_${n}_iip3_dbm [dict get $best $n]
        } else {
            lappend figures stage_${n}_iip3_dbm [dict get $bound $n]
            lappend notes "stage $n ($name): no level clears its floor by $margin dB; its figure\
                is the bound the floor implies (at least)"
        }
        if {[dict exists $shares $n]} {
            lappend figures stage_${n}_share [dict get $shares $n]
        }
    }
    # the two branches into s in their own currents, with s free and with s held at AC ground
    foreach n {aux mir} {
        foreach {tag list ac} {{} stages.list ac_e1.dat _held held.list ac_e1_held.dat} {
            lassign [branch [file join $dir $list] [file join $dir $ac] $n $margin] fig ok
            lappend figures branch_${n}${tag}_iip3_dbm $fig
            if {!$ok} {
                lappend notes "branch $n[expr {$tag eq "" ? "" : " (s held)"}]: no level clears\
                    its floor by $margin dB; its figure is the bound the floor implies"
            }
        }
    }
    # each signal's own cumulative intercept, by the iip3 extractor on that column
    foreach n $signals {
        if {[catch {::iip3::run [list -col $n -margin $margin $manifest]} res]} {
            error "node intercept of $n: $res"
        }
        lassign $res figs nnotes
        lappend figures node_${n}_iip3_dbm [lindex $figs 1]
        foreach m $nnotes {
            if {[string match "no level clears*" $m]} {
                lappend notes "node $n: $m"
            }
        }
    }
    set fh [open [file join $dir stages.tsv] w]
    puts $fh "level_dbm\tstage\tname\tiip3_dbm\tshare\tcounts\tcontribution_db\tfloor_db"
    foreach r $rows {
        puts $fh [join $r \t]
    }
    close $fh
    return [list $figures $notes]
}

# ---- the deck

# The top's text with each relative .include made absolute (relative to the project's root).
proc ::cds::topText {path} {
    variable root
    set fh [open $path]
    set text [read $fh]
    close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> p] && [file pathtype $p] eq "relative"} {
            set line ".include [file join $root $p]"
        }
        lappend out $line
    }
    return [join $out \n]
}

# Put a 0 V ammeter at terminal net `net` of instance `inst` inside subcircuit `cell` of
# `text`, renaming the subcircuit to `newcell`: the instance's terminal moves to net
# `net`_`tag`, and `vam_<tag> <net>_<tag> <net> 0` carries the current that the instance sends
# into `net`. The net must be among the instance's nodes exactly once.
proc ::cds::ammeter {text cell newcell inst net tag} {
    set out {}
    set inside 0
    set done 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $cell]} {
            set inside 1
            lset words 1 $newcell
            lappend out [join $words]
            continue
        }
        if {$inside && $first eq ".ends"} {
            if {!$done} {
                error "$cell: no instance $inst"
            }
            lappend out "vam_$tag ${net}_$tag $net 0"
            lappend out ".ends $newcell"
            set inside 0
            continue
        }
        if {$inside && $first eq [string tolower $inst]} {
            # the nodes run up to the subcircuit's name, the last word before the first key=value
            set k 1
            while {$k < [llength $words] && [string first = [lindex $words $k]] < 0} {
                incr k
            }
            set hits {}
            for {set j 1} {$j <= $k - 2} {incr j} {
                if {[string tolower [lindex $words $j]] eq [string tolower $net]} {
                    lappend hits $j
                }
            }
            if {[llength $hits] != 1} {
                error "$cell: instance $inst has net $net [llength $hits] times among its nodes"
            }
            lset words [lindex $hits 0] ${net}_$tag
            set done 1
            lappend out [join $words]
            continue
        }
        lappend out $line
    }
    if {!$done} {
        error "no subcircuit $cell with an instance $inst"
    }
    return [join $out \n]
}

# The probed top: ledcds renamed ledcds_probed, with the four ammeters and the injection into r.
proc ::cds::probedTop {path} {
    set t [topText $path]
    set t [ammeter $t ledcds ledcds_probed Xcg q cg]
    set t [ammeter $t ledcds_probed ledcds_probed Xmir s mir]
    set t [ammeter $t ledcds_probed ledcds_probed Xaux s aux]
    set t [ammeter $t ledcds_probed ledcds_probed XLa s la]
    # the .ac injection into r (E2); zero in the transients
    return [string map {".ends ledcds_probed" "iinj_r 0 r dc 0 ac {ir}\n.ends ledcds_probed"} $t]
}

proc ::cds::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set (run through signoff, or give -compute DIR)"
    }
    return $::env($name)
}

proc ::cds::deck {levels dir} {
    variable root
    set top [probedTop [file join $root design ledcds.spice]]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set stdcells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set hi [tcl::mathfunc::max {*}$levels]
    set vec {}
    set acvec {}
    set lets {}
    set aclets {}
    foreach {n expr} {x v(xdut.x) r v(xdut.r) q v(xdut.q) a v(xdut.xcg.a) d2 v(xdut.xaux.d2)
            s v(xdut.s) d6 v(xdut.d6) out v(rfout) cg i(v.xdut.vam_cg) mir i(v.xdut.vam_mir)
            aux i(v.xdut.vam_aux) la i(v.xdut.vam_la)} {
        lappend lets "let $n = $expr"
        lappend vec $n
        lappend aclets "let ${n}_re = real($expr)" "let ${n}_im = imag($expr)"
        lappend acvec ${n}_re ${n}_im
    }
    set lets [join $lets \n]
    set aclets [join $aclets \n]
    # the two-tone transients at each level, then the floor (the highest level, f2 off); once
    # with s free (stages_*) and once with s held at AC ground by 1 nF (held_*)
    foreach {var prefix list} {tran stages stages.list held held held.list} {
        set $var "foreach lvl $levels
  alterparam pin=\$lvl
  alterparam tone2=1
  reset
  tran 2p 22n 1.5n 2p
$lets
  wrdata $dir/${prefix}_lvl\$lvl $vec
  echo level \$lvl ${prefix}_lvl\$lvl >> $dir/$list
  destroy all
end
alterparam pin=$hi
alterparam tone2=0
reset
tran 2p 22n 1.5n 2p
$lets
wrdata $dir/${prefix}_floor $vec
echo floor $hi ${prefix}_floor >> $dir/$list
destroy all"
    }
    # the .ac runs at the four frequencies: E1 (the source), E2 (a current into r), E1 with s held
    set ac {}
    foreach {file vs ir chold} {ac_e1.dat 1 0 1e-21 ac_e2.dat 0 1e-3 1e-21 ac_e1_held.dat 1 0 1e-9} {
        lappend ac "alterparam vs=$vs
alterparam ir=$ir
alterparam chold=$chold
reset
ac lin 4 4.85e9 5.15e9
$aclets
wrdata $dir/$file $acvec
destroy all"
    }
    set ac [join $ac \n]
    return "ledcds CDS record: two-tone run with ammeters between the blocks (scripts/cds_stages.tcl)
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
.include $stdcells
$top
.option method=gear reltol=1e-4
.param pin=-40 tone2=1 vs=0 ir=0 chold=1e-21
.param va={sqrt(8*50*1e-3*pwr(10,pin/10))}
vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds_probed
vt1 src1 0 dc 0 sin(0 {va} 4.95e9) ac {vs}
vt2 src src1 dc 0 sin(0 {va*tone2} 5.05e9)
rsrc src rfin 50
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50
* s held at AC ground (chold 1 nF, 0.03 ohm at 5 GHz) for the held runs; 1e-21 F otherwise
chold xdut.s 0 {chold}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f $dir/stages.list $dir/held.list
$tran
alterparam chold=1e-9
$held
alterparam pin=-40
alterparam tone2=1
$ac
rusage totalcputime
.endc
.end
"
}

proc ::cds::main {argv} {
    set opts [::datafile::options $argv {levels {-25 -20} margin 20 compute {}}]
    set margin [::datafile::number $opts margin 0]
    if {[dict get $opts file] ne ""} {
        error "unexpected argument [dict get $opts file]"
    }
    set dir [dict get $opts compute]
    if {$dir eq ""} {
        set levels [dict get $opts levels]
        if {[llength $levels] < 2} {
            error "-levels: at least two levels"
        }
        foreach l $levels {
            if {![regexp $::datafile::numRe $l]} {
                error "-levels: \"$l\" is not a number"
            }
        }
        set dir [file normalize [env SIGNOFF_DIR]]
        set sp [file join $dir stages.sp]
        set fh [open $sp w]
        puts $fh [deck $levels $dir]
        close $fh
        set log [file join $dir stages.log]
        if {[catch {exec ngspice -b $sp > $log 2>@1} msg]} {
            error "ngspice failed: $msg (see $log)"
        }
        set fh [open $log]
        set text [read $fh]
        close $fh
        if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $text bad]} {
            error "ngspice reported: $bad (see $log)"
        }
    }
    return [compute $dir $margin]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::datafile::main {::cds::main $::argv}
}
