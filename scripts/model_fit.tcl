# model_fit.tcl -- the parameters of the ledcds Verilog-A model (model/ledcds.va) from the
# figures of the block benches, and the Taylor coefficients from the core's two-tone record.
# Product code of the `model` bench (scripts/model.tcl); tested by tests/model_fit.test.
#
#   ::model_fit::pole Z F0
#       a single pole g0 / (1 + j f/fp) through the complex value Z = {re im} at F0:
#       fp = F0 / tan(-arg Z), g0 = |Z| sqrt(1 + (F0/fp)^2). Z must lie in the right half plane
#       (|arg Z| < 90 deg); a lead (arg Z > 0) has no such pole: then fp = {} (no pole) and
#       g0 = |Z|, with a note.
#   ::model_fit::mirrorPole N0 Z F0
#       the mirror's pole from its low-frequency ratio N0 and its gain Z at F0, on the
#       magnitude: fq = F0 / sqrt((N0/|Z|)^2 - 1); |Z| >= N0 gives no pole ({}), with a note.
#   ::model_fit::taylor RECORD F1 F2 WINDOW
#       a1, a2, a3 of i = a1 v + a2 v^2 + a3 v^3 for each current column of a two-tone record
#       (columns time, v(x) and the currents), tones cos at F1 and F2 of equal amplitude A, over
#       the last WINDOW seconds:
#           A  = |V(F1)|            (the v(x) column's phasor; |V(F2)| must agree within 1 %)
#           a1 = Re(I(F1) / V(F1)) - (9/4) a3 A^2   (a two-tone's cubic adds (9/4) a3 A^3 at F1)
#           a3 = (4/3) s3 (|I(2F1-F2)| + |I(2F2-F1)|) / 2 / A^3
#           a2 = s2 |I(F1+F2)| / A^2
#       where the signs s3, s2 are those of the real parts of the products' phasors referred to
#       the tones' phases (I(2F1-F2) / (V(F1)^2 V(F2)*) A, I(F1+F2) / (V(F1) V(F2)) A^2 ...),
#       so that a memoryless a3 v^3 gives back a3 with its sign. The two IM3 bins' signs must
#       agree, else a note. Returns a dict: amp, and for each current column a dict a1 a2 a3.

source [file join [file dirname [info script]] datafile.tcl]

namespace eval ::model_fit {}

proc ::model_fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::model_fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {!($d > 0)} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::model_fit::conj {a} {
    lassign $a ar ai
    return [list $ar [expr {-$ai}]]
}

proc ::model_fit::checkComplex {what z} {
    if {[llength $z] != 2} {
        error "$what: \"$z\" is not a complex value {re im}"
    }
    foreach p $z {
        if {![string is double -strict $p] || $p != $p || abs($p) > 1e300} {
            error "$what: \"$z\" is not a complex value of finite numbers"
        }
    }
}

proc ::model_fit::pole {z f0} {
    checkComplex "pole" $z
    lassign $z re im
    set mag [expr {hypot($re, $im)}]
    if {!($mag > 0)} {
        error "pole: zero value at [format %g $f0] Hz"
    }
    if {!($re > 0)} {
        error "pole: [format {%g%+gj} $re $im] lies outside the right half plane (more than\
               90 deg of phase): no single pole fits it"
    }
    if {$im >= 0} {
        return [list $mag {} [list "no pole: the value at [format %g $f0] Hz leads\
               ([format %.2f [expr {atan2($im, $re) * 180 / acos(-1)}]] deg); kept as a flat gain"]]
    }
    set fp [expr {$f0 / (-$im / $re)}]
    set g0 [expr {$mag * sqrt(1 + ($f0 / $fp) ** 2)}]
    return [list $g0 $fp {}]
}

proc ::model_fit::mirrorPole {n0 z f0} {
    checkComplex "mirrorPole" $z
    if {![string is double -strict $n0] || !($n0 > 0)} {
        error "mirrorPole: low-frequency ratio \"$n0\" is not a positive number"
    }
    set mag [expr {hypot([lindex $z 0], [lindex $z 1])}]
    if {$mag >= $n0} {
        return [list {} [list "no mirror pole: |N| at [format %g $f0] Hz ([format %.4g $mag])\
               is not below its low-frequency value ([format %.4g $n0])"]]
    }
    return [list [expr {$f0 / sqrt(($n0 / $mag) ** 2 - 1)}] {}]
}

proc ::model_fit::taylor {path f1 f2 window} {
    set rec [::datafile::read $path]
    set names [dict get $rec names]
    if {[llength $names] < 3} {
        error "$path: needs columns time, v(x) and at least one current; has: $names"
    }
    set t [::datafile::column $rec [lindex $names 0]]
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $window}]
    set fim1 [expr {2 * $f1 - $f2}]
    set fim2 [expr {2 * $f2 - $f1}]
    set fsum [expr {$f1 + $f2}]
    set freqs [list $f1 $f2 $fim1 $fim2 $fsum]
    lassign [::datafile::phasors $t [::datafile::column $rec [lindex $names 1]] $freqs $t0 $window] \
        v1 v2
    set amp [::datafile::abs2 $v1]
    set amp2 [::datafile::abs2 $v2]
    if {!($amp > 0) || abs($amp2 - $amp) > 0.01 * $amp} {
        error "$path: the tones at x are not of equal amplitude\
               ([format %.4g $amp] and [format %.4g $amp2] V)"
    }
    # the phases the products would have from a memoryless polynomial
    set ref3a [cmul [cmul $v1 $v1] [conj $v2]]
    set ref3b [cmul [cmul $v2 $v2] [conj $v1]]
    set ref2 [cmul $v1 $v2]
    set out [dict create amp $amp]
    set notes {}
    foreach name [lrange $names 2 end] {
        lassign [::datafile::phasors $t [::datafile::column $rec $name] $freqs $t0 $window] \
            i1 i2 im1 im2 isum
        set r3a [lindex [cdiv $im1 $ref3a] 0]
        set r3b [lindex [cdiv $im2 $ref3b] 0]
        set s3 [expr {$r3a + $r3b >= 0 ? 1.0 : -1.0}]
        if {$r3a * $r3b < 0} {
            lappend notes "$name: the two IM3 products have opposite signs; the larger sets a3's"
        }
        set a3 [expr {$s3 * 4.0 / 3.0 * ([::datafile::abs2 $im1] + [::datafile::abs2 $im2]) / 2.0
                      / ($amp ** 3)}]
        set a1 [expr {[lindex [cdiv $i1 $v1] 0] - 9.0 / 4.0 * $a3 * $amp * $amp}]
        set s2 [expr {[lindex [cdiv $isum $ref2] 0] >= 0 ? 1.0 : -1.0}]
        set a2 [expr {$s2 * [::datafile::abs2 $isum] / ($amp ** 2)}]
        dict set out $name [dict create a1 $a1 a2 $a2 a3 $a3]
    }
    dict set out notes $notes
    return $out
}
