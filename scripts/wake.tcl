# wake.tcl -- wake-up time, gain and supply power of ledcds from the whole-circuit transient.
#
#   tclsh scripts/wake.tcl -vs AMP [-f0 5e9] [-settle 20e-9] [-en v(en_in)] [-ready v(ready)]
#                          [-out v(rfout)] [-vdd v(vdd)] [-idd i(vmacro)] [-until T] [FILE]
#
# FILE (default $SIGNOFF_DIR/wake.dat): wrdata record with columns time, the enable input
# (-en), the sequencer's ready (-ready), the output across the 50-ohm load (-out), the supply
# (-vdd) and the macro's supply current through its ammeter (-idd, either sign). -vs is the
# source's open-circuit amplitude in volts; there is no default. -until T uses the record up to
# time T only (a bench that disables the macro after T); T must lie inside the record.
#
#   en edge      first rising crossing of -en at half its swing (min .. max)
#   ready edge   first rising crossing of -ready at half its swing after the en edge
#   envelope     |(2/T0) integral of v_out e^{-j 2 pi f0 t}| over windows of one period
#                T0 = 1/f0 (trapezoid rule), a window every quarter period
#   settled A    mean envelope of the windows inside the last -settle seconds, a window that
#                must start after the ready edge
# Figures:
#   wake_ns   end of the last window whose envelope lies outside A +/- 1 dB, minus the en
#             edge; that window must lie before the settle window (else: not settled)
#   gain_db   20 log10(2 A / vs), transducer gain from a 50-ohm source into 50 ohm
#   power_mw  |mean of v_vdd * i_idd| over the settle window (trapezoid rule)
#   ready_ns  the ready edge minus the en edge
#   settle_after_ready_ns   wake_ns - ready_ns: how long after ready the output comes within
#             1 dB; zero or negative when ready rises only once the output has settled

source [file join [file dirname [info script]] datafile.tcl]

namespace eval ::wake {}

# Time of the first rising crossing of v through its half swing at or after `after`;
# {} if none.
proc ::wake::risingEdge {t v {after -Inf}} {
    set lo [tcl::mathfunc::min {*}$v]
    set hi [tcl::mathfunc::max {*}$v]
    if {!($hi > $lo)} {
        return {}
    }
    set th [expr {0.5 * ($lo + $hi)}]
    set n [llength $t]
    for {set k 1} {$k < $n} {incr k} {
        set va [lindex $v [expr {$k - 1}]]
        set vb [lindex $v $k]
        if {$va < $th && $vb >= $th} {
            set ta [lindex $t [expr {$k - 1}]]
            set tb [lindex $t $k]
            set tc [expr {$ta + ($tb - $ta) * ($th - $va) / ($vb - $va)}]
            if {$tc > $after} {
                return $tc
            }
        }
    }
    return {}
}

# Envelope at f0: list of {start end amplitude}, one period each, every quarter period.
proc ::wake::envelope {t v f0} {
    set T0 [expr {1.0 / $f0}]
    set w [expr {2.0 * acos(-1.0) * $f0}]
    set cum [::datafile::cumulate $t $v $w]
    set tstart [lindex $t 0]
    set tend [lindex $t end]
    set nwin [expr {int(floor(($tend - $tstart - $T0) / ($T0 / 4.0) + 1e-9)) + 1}]
    if {$nwin < 1} {
        error "record shorter than one period of f0"
    }
    set env {}
    for {set k 0} {$k < $nwin} {incr k} {
        set ts [expr {$tstart + $k * $T0 / 4.0}]
        if {$ts + $T0 > $tend} {
            break
        }
        lappend env [list $ts [expr {$ts + $T0}] \
            [::datafile::abs2 [::datafile::phasor $t $v $w $cum $ts $T0]]]
    }
    return $env
}

proc ::wake::run {argv} {
    set opts [::datafile::options $argv {
        en v(en_in) ready v(ready) out v(rfout) vdd v(vdd) idd i(vmacro)
        f0 5e9 vs {} settle 20e-9 until {}
    }]
    if {[dict get $opts vs] eq ""} {
        error "option -vs (source open-circuit amplitude, V) is required for the gain"
    }
    set vs [::datafile::number $opts vs]
    set f0 [::datafile::number $opts f0]
    set settle [::datafile::number $opts settle]
    set path [::datafile::inputFile $opts wake.dat]
    set data [::datafile::read $path]
    set t [::datafile::column $data time]
    set en [::datafile::column $data [dict get $opts en]]
    set rdy [::datafile::column $data [dict get $opts ready]]
    set out [::datafile::column $data [dict get $opts out]]
    set vdd [::datafile::column $data [dict get $opts vdd]]
    set idd [::datafile::column $data [dict get $opts idd]]
    ::datafile::checkRising "$path: time" $t 0
    if {[dict get $opts until] ne ""} {
        # Only the record up to -until (a bench that disables the macro afterwards).
        set until [::datafile::number $opts until]
        if {$until > [lindex $t end] || $until <= [lindex $t 0]} {
            error "$path: -until [format %.4g [expr {$until * 1e9}]] ns lies outside the record\
                   ([format %.4g [expr {[lindex $t 0] * 1e9}]] ..\
                   [format %.4g [expr {[lindex $t end] * 1e9}]] ns)"
        }
        set k [::datafile::locate $t $until]
        foreach name {t en rdy out vdd idd} {
            set $name [lrange [set $name] 0 $k]
        }
    }

    set ten [risingEdge $t $en]
    if {$ten eq ""} {
        error "$path: [dict get $opts en] never rises through its half swing"
    }
    set trdy [risingEdge $t $rdy $ten]
    if {$trdy eq ""} {
        error "$path: [dict get $opts ready] never rises through its half swing after the\
               en edge at [format %.4g [expr {$ten * 1e9}]] ns"
    }
    set tend [lindex $t end]
    set tset [expr {$tend - $settle}]
    if {$tset <= $trdy} {
        error "$path: the settle window starts at [format %.4g [expr {$tset * 1e9}]] ns, not\
               after the ready edge at [format %.4g [expr {$trdy * 1e9}]] ns"
    }
    set env [envelope $t $out $f0]
    set sum 0.0
    set n 0
    foreach e $env {
        if {[lindex $e 0] >= $tset} {
            set sum [expr {$sum + [lindex $e 2]}]
            incr n
        }
    }
    if {$n == 0} {
        error "$path: no whole period of f0 inside the settle window"
    }
    set A [expr {$sum / $n}]
    if {!($A > 0)} {
        error "$path: no output at [format %g $f0] Hz in the settle window"
    }
    set lo [expr {$A * pow(10.0, -1.0 / 20.0)}]
    set hi [expr {$A * pow(10.0, 1.0 / 20.0)}]
    set last {}
    foreach e $env {
        lassign $e ts te a
        if {$a < $lo || $a > $hi} {
            set last $e
        }
    }
    if {$last eq ""} {
        error "$path: the envelope never leaves the 1 dB band; the enable does not gate\
               the output"
    }
    lassign $last ts te
    if {$ts >= $tset} {
        error "$path: the envelope leaves the 1 dB band inside the settle window (at\
               [format %.4g [expr {$ts * 1e9}]] ns): not settled"
    }
    set wake [expr {($te - $ten) * 1e9}]
    if {$wake < 0} {
        error "$path: the output settles before the en edge"
    }
    set gain [expr {20.0 * log10(2.0 * $A / $vs)}]
    set p [lmap a $vdd b $idd {expr {$a * $b}}]
    set power [expr {abs([::datafile::mean $t $p $tset $tend]) * 1e3}]
    set notes [list [format "en edge %.4g ns, ready edge %.4g ns, settled amplitude %.4g V\
        over %d windows" [expr {$ten * 1e9}] [expr {$trdy * 1e9}] $A $n]]
    set ready [expr {($trdy - $ten) * 1e9}]
    return [list [list wake_ns $wake gain_db $gain power_mw $power ready_ns $ready \
        settle_after_ready_ns [expr {$wake - $ready}]] $notes]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::datafile::main {::wake::run $::argv}
}
