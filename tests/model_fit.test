# model_fit.test -- scripts/model_fit.tcl (the model bench's fits) on values and records of
# known answer.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
source [file join $::scripts model_fit.tcl]
scratch model_fit

set pi [expr {acos(-1.0)}]
set f1 4.8e9
set f2 5.2e9
# 3 ns on a non-uniform grid (steps 2 ps +/- 20 %); the fit takes the last 2.5 ns
set grid [timegrid 0.0 3e-9 2e-12 0.2 3]

# 1 when a lies within tol of b, else 0
proc isNear {a b tol} {
    return [expr {[near $a $b $tol] eq "ok"}]
}

# g0 / (1 + j f/fp) at f, as {re im}
proc onePole {g0 fp f} {
    set r [expr {$f / $fp}]
    set d [expr {1 + $r * $r}]
    return [list [expr {$g0 / $d}] [expr {-$g0 * $r / $d}]]
}

# A record of v = A sin(w1 t + ph) + A sin(w2 t) (the bench's tones, any phase) and, for each
# {a1 a2 a3} of `sets`, a current column i = a1 v + a2 v^2 + a3 v^3.
proc polyRecord {name A sets {ph 0.0} {A2 {}}} {
    if {$A2 eq ""} {
        set A2 $A
    }
    set w1 [expr {2 * $::pi * $::f1}]
    set w2 [expr {2 * $::pi * $::f2}]
    set cols [list $::grid {}]
    set names {time v(x)}
    set k 0
    foreach s $sets {
        lappend cols {}
        lappend names i$k
        incr k
    }
    foreach t $::grid {
        set v [expr {$A * sin($w1 * $t + $ph) + $A2 * sin($w2 * $t)}]
        lset cols 1 [concat [lindex $cols 1] $v]
        set c 2
        foreach s $sets {
            lassign $s a1 a2 a3
            lset cols $c [concat [lindex $cols $c] [expr {$a1 * $v + $a2 * $v * $v + $a3 * $v * $v * $v}]]
            incr c
        }
    }
    return [record [file join $::tmp $name] $names $cols]
}

test pole-1 {a single pole is found again from its value at 5 GHz} -body {
    lassign [::model_fit::pole [onePole 10e-3 12e9 5e9] 5e9] g0 fp notes
    list [isNear $g0 10e-3 1e-9] [isNear $fp 12e9 1e-3] $notes
} -result {1 1 {}}

test pole-2 {a pole at twice the frequency is told apart} -body {
    lassign [::model_fit::pole [onePole 10e-3 24e9 5e9] 5e9] g0 fp
    list [isNear $fp 24e9 1e-3] [isNear $fp 12e9 1e9]
} -result {1 0}

test pole-3 {a lead has no pole: flat gain of its magnitude, with a note} -body {
    lassign [::model_fit::pole {3e-3 4e-3} 5e9] g0 fp notes
    list [isNear $g0 5e-3 1e-9] $fp [llength $notes]
} -result {1 {} 1}

test pole-4 {more than 90 deg of phase fails} -body {
    ::model_fit::pole {-1e-3 -2e-3} 5e9
} -returnCodes error -match glob -result {*right half plane*}

test pole-5 {a garbled value fails} -body {
    ::model_fit::pole {1e-3 x} 5e9
} -returnCodes error -match glob -result {*not a complex value*}

test pole-6 {a zero value fails} -body {
    ::model_fit::pole {0 0} 5e9
} -returnCodes error -match glob -result {*zero value*}

test mirror-1 {the mirror's pole from its low-frequency ratio and its gain at 5 GHz} -body {
    lassign [::model_fit::mirrorPole 3.0 [onePole 3.0 10e9 5e9] 5e9] fq notes
    list [isNear $fq 10e9 1e-3] $notes
} -result {1 {}}

test mirror-2 {no loss at 5 GHz: no pole, with a note} -body {
    lassign [::model_fit::mirrorPole 2.8 {2.9 -0.1} 5e9] fq notes
    list $fq [llength $notes]
} -result {{} 1}

test mirror-3 {a garbled ratio fails} -body {
    ::model_fit::mirrorPole abc {2.0 -1.0} 5e9
} -returnCodes error -match glob -result {*not a positive number*}

test taylor-1 {known a1, a2, a3 of two currents are found again, each in its column} -body {
    set path [polyRecord poly1.dat 0.04 {{0.07 0.12 -0.5} {0.012 -0.002 0.3}}]
    set r [::model_fit::taylor $path $::f1 $::f2 2.5e-9]
    list [isNear [dict get $r amp] 0.04 1e-3] \
        [isNear [dict get $r i0 a1] 0.07 1e-3] [isNear [dict get $r i0 a2] 0.12 2e-3] \
        [isNear [dict get $r i0 a3] -0.5 2e-3] \
        [isNear [dict get $r i1 a1] 0.012 1e-3] [isNear [dict get $r i1 a2] -0.002 2e-3] \
        [isNear [dict get $r i1 a3] 0.3 2e-3]
} -result {1 1 1 1 1 1 1}

test taylor-2 {the columns in the other order give the values in the other order} -body {
    set path [polyRecord poly2.dat 0.04 {{0.012 -0.002 0.3} {0.07 0.12 -0.5}}]
    set r [::model_fit::taylor $path $::f1 $::f2 2.5e-9]
    list [isNear [dict get $r i0 a3] 0.3 2e-3] [isNear [dict get $r i1 a3] -0.5 2e-3]
} -result {1 1}

test taylor-3 {a3 twice as large is told apart, and so is its sign} -body {
    set path [polyRecord poly3.dat 0.04 {{0.07 0.12 -1.0} {0.07 0.12 0.5}}]
    set r [::model_fit::taylor $path $::f1 $::f2 2.5e-9]
    list [isNear [dict get $r i0 a3] -1.0 2e-3] [isNear [dict get $r i0 a3] -0.5 0.2] \
        [isNear [dict get $r i1 a3] 0.5 2e-3]
} -result {1 0 1}

test taylor-4 {the tones' phases do not move the coefficients} -body {
    set path [polyRecord poly4.dat 0.04 {{0.07 0.12 -0.5}} 1.1]
    set r [::model_fit::taylor $path $::f1 $::f2 2.5e-9]
    list [isNear [dict get $r i0 a2] 0.12 2e-3] [isNear [dict get $r i0 a3] -0.5 2e-3]
} -result {1 1}

test taylor-5 {unequal tones at x fail} -body {
    set path [polyRecord poly5.dat 0.04 {{0.07 0.12 -0.5}} 0.0 0.03]
    ::model_fit::taylor $path $::f1 $::f2 2.5e-9
} -returnCodes error -match glob -result {*not of equal amplitude*}

test taylor-6 {a record without a current column fails} -body {
    set path [record [file join $::tmp two.dat] {time v(x)} [list {0 1e-9 2e-9 3e-9} {0 1 0 1}]]
    ::model_fit::taylor $path $::f1 $::f2 2.5e-9
} -returnCodes error -match glob -result {*needs columns*}

test taylor-7 {a missing record fails} -body {
    ::model_fit::taylor [file join $::tmp none.dat] $::f1 $::f2 2.5e-9
} -returnCodes error -match glob -result {*no such file*}

test taylor-8 {a garbled record fails} -body {
    set path [file join $::tmp garbled.dat]
    set fd [open $path w]
    puts $fd " time v(x) is"
    puts $fd " 0 0 0"
    puts $fd " 1e-9 nan 0"
    close $fd
    ::model_fit::taylor $path $::f1 $::f2 0.5e-9
} -returnCodes error -result * -match glob

test taylor-9 {a window longer than the record fails} -body {
    set path [polyRecord poly9.dat 0.04 {{0.07 0.12 -0.5}}]
    ::model_fit::taylor $path $::f1 $::f2 5e-9
} -returnCodes error -match glob -result {*does not lie inside the record*}

# A record of s driven by one 1 GHz tone of AMP from its DC level V0 = 0.6 V, with I0 = 10 mA
# drawn at the operating point: i_s = I0 + g x + c dx/dt - I0 min(1, (u / vov)^2), u = vk
# ln(1 + exp((-ms - x) / vk)), x = v(s) - V0, sampled every 2 ps for 5 ns (the first sample at
# the operating point). SIGN -1 turns the bend into a rise.
proc bendRecord {name amp ms vk vov {sign 1}} {
    set i0 10e-3
    set t {}; set vs {}; set is {}
    for {set k 0} {$k <= 2500} {incr k} {
        set tt [expr {2e-12 * $k}]
        set w [expr {2 * acos(-1) * 1e9}]
        set x [expr {$amp * sin($w * $tt)}]
        set dx [expr {$amp * $w * cos($w * $tt)}]
        set arg [expr {(-$ms - $x) / $vk}]
        set u [expr {$vk * ($arg > 40 ? $arg : log(1 + exp($arg)))}]
        set bendI [expr {$sign * $i0 * min(1.0, ($u / $vov) ** 2)}]
        if {$k == 0} {
            set bendI 0.0
            set dx 0.0
        }
        lappend t $tt
        lappend vs [expr {0.6 + $x}]
        lappend is [expr {$i0 + 2e-3 * $x + 3e-13 * $dx - $bendI}]
    }
    return [record [file join $::tmp $name] {time v(s) is} [list $t $vs $is]]
}

test bend-1 {a known margin, knee and saturation voltage are found again} -body {
    set b [::model_fit::bend [bendRecord bend1.dat 0.7 0.3 0.05 0.3] 4e-9]
    list [isNear [dict get $b i0s] 10e-3 1e-9] [expr {abs([dict get $b ms] - 0.3) <= 0.011}] \
        [expr {abs([dict get $b vks] - 0.05) <= 0.011}] [isNear [dict get $b vovs] 0.3 0.02] \
        [expr {[dict get $b rms] < 1e-4}] [dict get $b notes]
} -result {1 1 1 1 1 {}}

test bend-2 {twice the saturation voltage and another margin are told apart} -body {
    set b [::model_fit::bend [bendRecord bend2.dat 0.7 0.2 0.05 0.6] 4e-9]
    list [isNear [dict get $b vovs] 0.6 0.02] [isNear [dict get $b vovs] 0.3 0.1] \
        [expr {abs([dict get $b ms] - 0.2) <= 0.011}]
} -result {1 0 1}

test bend-3 {a current that rises where s swings down has no bend to fit} -body {
    ::model_fit::bend [bendRecord bend3.dat 0.7 0.3 0.05 0.3 -1] 4e-9
} -returnCodes error -match glob -result {*does not fall*}

test bend-4 {a swing that stays inside the margins fails} -body {
    ::model_fit::bend [bendRecord bend4.dat 0.2 0.3 0.05 0.3] 4e-9
} -returnCodes error -match glob -result {*swings only*}

test bend-5 {a record with a fourth column fails} -body {
    set path [record [file join $::tmp four.dat] {time v(s) is v(d6)} \
        [list {0 1e-9 2e-9} {0 1 0} {0 1 0} {0 1 0}]]
    ::model_fit::bend $path 1e-9
} -returnCodes error -match glob -result {*needs the columns*}

test bend-6 {a missing record fails} -body {
    ::model_fit::bend [file join $::tmp none.dat] 4e-9
} -returnCodes error -match glob -result {*no such file*}

test bend-7 {no current at the operating point fails} -body {
    set path [record [file join $::tmp zero.dat] {time v(s) is} \
        [list {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0.6 0 0.6 1.2 0.6 0} {0 0 0 0 0 0}]]
    ::model_fit::bend $path 4e-9
} -returnCodes error -match glob -result {*not positive*}

finish
