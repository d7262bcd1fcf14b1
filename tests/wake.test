# wake.test -- scripts/wake.tcl on whole-circuit records of known wake time, gain and power.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch wake

set pi [expr {acos(-1.0)}]
set f0 5e9
set Ainf 0.2
set vs 0.1
set t0 25e-9
set tau 10e-9
# 0 .. 150 ns, steps of 3 ps +/- 25 %.
set grid [timegrid 0.0 150e-9 3e-12 0.25 3]
# every figure that wake.tcl prints
set figs {wake_ns gain_db power_mw ready_ns settle_after_ready_ns}

# Ramp from a to b between t1 and t2.
proc ramp {t t1 t2 a b} {
    if {$t <= $t1} {
        return $a
    }
    if {$t >= $t2} {
        return $b
    }
    return [expr {$a + ($b - $a) * ($t - $t1) / ($t2 - $t1)}]
}

# A whole-circuit record: en ramps from 0.2 V to 1.2 V between 15 and 25 ns, through its
# half swing (0.7 V) at exactly 20 ns; ready rises at `tready` (default 60 ns); the output A(t) sin(2 pi f t)
# with A given by the command prefix `env` and f by `f` (default f0), the supply 1.2 V with a
# 0.1 V ripple and the macro current -(7.5 mA + 1 mA ripple) once enabled, in phase:
# mean(v i) = -(1.2 * 7.5 mA + 0.1 * 1 mA / 2) = -9.05 mW. i(vpos) is the same current with
# the other sign.
proc wakeRecord {name env {grid {}} {f {}} {tready 60e-9}} {
    if {$grid eq ""} {
        set grid $::grid
    }
    if {$f eq ""} {
        set f $::f0
    }
    set w [expr {2 * $::pi * $f}]
    foreach c {en rdy out vdd idd ipos} {
        set $c {}
    }
    foreach t $grid {
        lappend en [ramp $t 15e-9 25e-9 0.2 1.2]
        lappend rdy [ramp $t [expr {$tready - 0.1e-9}] [expr {$tready + 0.1e-9}] 0.0 1.2]
        lappend out [expr {[{*}$env $t] * sin($w * $t)}]
        set s [expr {sin($w * $t)}]
        lappend vdd [expr {1.2 + 0.1 * $s}]
        set i [expr {$t < 20e-9 ? -1e-6 : -(7.5e-3 + 1e-3 * $s)}]
        lappend idd $i
        lappend ipos [expr {-$i}]
    }
    return [record [file join $::tmp $name] \
        {time v(en_in) v(ready) v(rfout) v(vdd) i(vmacro) i(vpos)} \
        [list $grid $en $rdy $out $vdd $idd $ipos]]
}

proc rising {t} {
    if {$t < $::t0} {
        return 0.0
    }
    return [expr {$::Ainf * (1.0 - exp(-($t - $::t0) / $::tau))}]
}
proc overshoot {t} {
    if {$t < $::t0} {
        return 0.0
    }
    return [expr {$::Ainf * (1.0 + 0.6 * exp(-($t - $::t0) / $::tau))}]
}
# Fast rise (2 ns), then a dip to 0.8 (-1.9 dB) from 70 to 75 ns.
proc dip {t} {
    if {$t < $::t0} {
        return 0.0
    }
    set a [expr {$::Ainf * (1.0 - exp(-($t - $::t0) / 2e-9))}]
    if {$t >= 70e-9 && $t < 75e-9} {
        set a [expr {0.8 * $a}]
    }
    return $a
}
# Settles, then halves at 140 ns: not settled inside the last 20 ns.
proc late {t} {
    expr {[rising $t] * ($t < 140e-9 ? 1.0 : 0.5)}
}

set rise [wakeRecord rise.dat rising]
set over [wakeRecord over.dat overshoot]
set lnK [expr {log(1.0 / (1.0 - pow(10.0, -1.0 / 20.0)))}]

test wake-rise {rising envelope: wake at t0 + tau ln(1/(1 - 10^(-1/20))) from the en edge} -body {
    set f [figures $figs wake.tcl -vs $vs $rise]
    near [dict get $f wake_ns] [expr {($t0 + $tau * $lnK - 20e-9) * 1e9}] 0.5
} -result ok

test wake-overshoot {envelope settling from above: wake where it falls into +1 dB} -body {
    set f [figures $figs wake.tcl -vs $vs $over]
    set x [expr {log(0.6 / (pow(10.0, 1.0 / 20.0) - 1.0))}]
    near [dict get $f wake_ns] [expr {($t0 + $tau * $x - 20e-9) * 1e9}] 0.5
} -result ok

test wake-stays {the envelope must stay in the band: a dip from 70 to 75 ns sets the time} -body {
    set f [figures $figs wake.tcl -vs $vs [wakeRecord dip.dat dip]]
    near [dict get $f wake_ns] 55.0 0.5
} -result ok

# At 250 MHz a period is 4 ns: the figure is the end of the last window outside the band
# (between a quarter and a half period after the 1 dB time), not its start.
test wake-window-end {the wake time ends with the last window outside the band} -body {
    set g [timegrid 0.0 150e-9 20e-12 0.25 5]
    set p [wakeRecord slow.dat rising $g 250e6]
    set f [figures $figs wake.tcl -vs $vs -f0 250e6 $p]
    set t1 [expr {($t0 + $tau * $lnK - 20e-9) * 1e9}]
    set w [dict get $f wake_ns]
    expr {$w >= $t1 + 1.0 - 0.2 && $w <= $t1 + 2.0 + 0.2 ? "ok" : "$w, not in $t1 + 1 .. 2"}
} -result ok

test wake-gain {gain 20 log10(2 A / vs): A = 0.2 V, vs = 0.1 V is 12.04 dB} -body {
    set f [figures $figs wake.tcl -vs $vs $rise]
    near [dict get $f gain_db] [expr {20 * log10(2 * $Ainf / $vs)}] 0.05
} -result ok

test wake-gain-vs {the gain follows -vs: 0.4 V is 0 dB} -body {
    set f [figures $figs wake.tcl -vs 0.4 $over]
    near [dict get $f gain_db] 0.0 0.05
} -result ok

test wake-power-negative {power from a negative ammeter current: 9.05 mW} -body {
    set f [figures $figs wake.tcl -vs $vs $rise]
    near [dict get $f power_mw] 9.05 0.005
} -result ok

test wake-power-positive {power from a positive ammeter current (-idd): 9.05 mW} -body {
    set f [figures $figs wake.tcl -vs $vs -idd i(vpos) $rise]
    near [dict get $f power_mw] 9.05 0.005
} -result ok

test wake-signoff-dir {FILE defaults to $SIGNOFF_DIR/wake.dat} -body {
    file copy -force $rise [file join $::tmp wake.dat]
    set f [figures $figs wake.tcl -signoff $::tmp -vs $vs]
    near [dict get $f wake_ns] [expr {($t0 + $tau * $lnK - 20e-9) * 1e9}] 0.5
} -result ok

# ---- inputs that must fail ----
test wake-en-falling {en falling instead of rising: no rising edge, fails} -body {
    fails {*v(en_in) never rises*} wake.tcl -vs 0.1 [file join $::cases wake_en_falling.dat]
} -result fails

test wake-no-ready {ready never rising fails} -body {
    fails {*v(ready) never rises*} wake.tcl -vs 0.1 [file join $::cases wake_no_ready.dat]
} -result fails

test wake-ready-early {ready rising only before the en edge fails} -body {
    fails {*v(ready) never rises*after the en edge*} wake.tcl -vs 0.1 \
        [file join $::cases wake_ready_early.dat]
} -result fails

test wake-missing-column {a missing column (v(vdd)) fails} -body {
    fails {*no column*v(vdd)*} wake.tcl -vs 0.1 [file join $::cases wake_missing_column.dat]
} -result fails

test wake-renamed-column {a column renamed by option is found} -body {
    fails {*no column*v(avdd)*} wake.tcl -vs 0.1 -vdd v(avdd) $rise
} -result fails

test wake-garbled {a garbled number fails} -body {
    fails {*not a finite number*} wake.tcl -vs 0.1 [file join $::cases wake_garbled.dat]
} -result fails

test wake-no-vs {no -vs fails} -body {
    fails {*-vs*required*} wake.tcl $rise
} -result fails

test wake-settle-before-ready {a settle window that starts before ready fails} -body {
    fails {*settle window*ready edge*} wake.tcl -vs 0.1 -settle 100e-9 $rise
} -result fails

test wake-not-settled {an envelope that leaves the band inside the settle window fails} -body {
    fails {*not settled*} wake.tcl -vs 0.1 [wakeRecord late.dat late]
} -result fails

test wake-missing-file {a missing file fails} -body {
    fails {*no such file*} wake.tcl -vs 0.1 [file join $::tmp none.dat]
} -result fails

test wake-no-file {neither FILE nor SIGNOFF_DIR fails} -body {
    fails *SIGNOFF_DIR* wake.tcl -vs 0.1
} -result fails

test wake-until {-until ends the record: the halving at 140 ns lies past it} -body {
    set f [figures $figs wake.tcl -vs $vs -until 130e-9 \
        [wakeRecord late_until.dat late]]
    list [near [dict get $f wake_ns] [expr {($t0 + $tau * $lnK - 20e-9) * 1e9}] 0.5] \
        [near [dict get $f gain_db] [expr {20 * log10(2 * $Ainf / $vs)}] 0.05]
} -result {ok ok}

test wake-until-late {-until past the halving still finds it not settled} -body {
    fails {*not settled*} wake.tcl -vs $vs -until 149e-9 [wakeRecord late_until2.dat late]
} -result fails

test wake-until-outside {-until beyond the end of the record fails} -body {
    fails {*outside the record*} wake.tcl -vs $vs -until 200e-9 $rise
} -result fails

# The rising record settles at t0 + tau lnK = 47.2 ns; ready at 60 ns (40 ns after the en edge)
# comes 12.8 ns after it, ready at 35 ns (15 ns after en) 12.2 ns before it: the figure changes
# sign with the order of the two events.
test wake-ready-after-settled {ready after the output settled: settle_after_ready_ns < 0} -body {
    set f [figures $figs wake.tcl -vs $vs $rise]
    set w [expr {($t0 + $tau * $lnK - 20e-9) * 1e9}]
    list [near [dict get $f ready_ns] 40.0 0.05] \
        [near [dict get $f settle_after_ready_ns] [expr {$w - 40.0}] 0.5]
} -result {ok ok}

test wake-ready-before-settled {ready before the output settled: settle_after_ready_ns > 0} -body {
    set f [figures $figs wake.tcl -vs $vs [wakeRecord early_ready.dat rising {} {} 35e-9]]
    set w [expr {($t0 + $tau * $lnK - 20e-9) * 1e9}]
    list [near [dict get $f ready_ns] 15.0 0.05] \
        [near [dict get $f settle_after_ready_ns] [expr {$w - 15.0}] 0.5] \
        [expr {[dict get $f settle_after_ready_ns] > 10.0}]
} -result {ok ok 1}

finish
