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
#   ::model_fit::bend RECORD WINDOW
#       the output swing term of model/ledcds.va from a record (columns time, v(s), i_s) of s
#       driven by one slow tone down to ground, x at AC ground: I0 = i_s at the record's first
#       sample (the operating point), x = v(s) - v(s)(0), y = i_s - I0. Over the last WINDOW
#       seconds, the weak terms y = g x + b2 x^2 + b3 x^3 + c dx/dt are fitted where |x| < 0.15 V
#       (least squares) and taken off; what is left where s swings down (x < 0) is fitted, in
#       bins of 5 mV weighted by their samples, by
#           r(x) = -I0 min(1, (u / vov)^2),   u = vk ln(1 + exp((-ms - x) / vk))
#       on a grid of ms (0 V to s's DC level, 5 mV) and vk (10 to 200 mV, 5 mV), vov by least squares for
#       each over the bins below saturation (u < vov). Returns a dict: i0s, ms, vks, vovs, rms (A), notes (a best point on the grid's
#       edge). A record that does not swing 0.3 V below its DC level, a non-positive I0, or a
#       residual that does not fall below the margin (no bend) fails.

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

# Solves the linear system A x = b (A a list of rows) by Gaussian elimination with pivoting.
proc ::model_fit::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} {
                set p $r
            }
        }
        if {abs([lindex $a $p $c]) < 1e-300} {
            error "singular system"
        }
        set tmp [lindex $a $c]
        lset a $c [lindex $a $p]
        lset a $p $tmp
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $a $r $c] / [lindex $a $c $c]}]
            set row {}
            foreach x [lindex $a $r] y [lindex $a $c] {
                lappend row [expr {$x - $f * $y}]
            }
            lset a $r $row
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}]
    }
    return $x
}

proc ::model_fit::bend {path window} {
    set rec [::datafile::read $path]
    set names [dict get $rec names]
    if {[llength $names] != 3} {
        error "$path: needs the columns time, v(s) and i_s; has: $names"
    }
    set t [::datafile::column $rec [lindex $names 0]]
    set v [::datafile::column $rec [lindex $names 1]]
    set i [::datafile::column $rec [lindex $names 2]]
    set n [llength $t]
    set i0 [lindex $i 0]
    set v0 [lindex $v 0]
    if {!($i0 > 0)} {
        error "$path: the DC current at s is [format %.4g $i0] A (first sample), not positive"
    }
    set t0 [expr {[lindex $t end] - $window}]
    if {$t0 < [lindex $t 0]} {
        error "$path: the record is shorter than the window ([format %.3g $window] s)"
    }
    # samples of the window: x, y, dx/dt (central differences)
    set xs {}; set ys {}; set ds {}
    for {set k 1} {$k < $n - 1} {incr k} {
        if {[lindex $t $k] < $t0} continue
        set dt [expr {[lindex $t [expr {$k + 1}]] - [lindex $t [expr {$k - 1}]]}]
        if {!($dt > 0)} {
            error "$path: time does not rise at sample $k"
        }
        lappend xs [expr {[lindex $v $k] - $v0}]
        lappend ys [expr {[lindex $i $k] - $i0}]
        lappend ds [expr {([lindex $v [expr {$k + 1}]] - [lindex $v [expr {$k - 1}]]) / $dt}]
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    if {$xmin > -0.3} {
        error "$path: s swings only [format %.3f $xmin] V below its DC level (at least 0.3 V\
               needed to see the output devices leave saturation)"
    }
    # the weak terms, where |x| < 0.15 V: normal equations of y = g x + b2 x^2 + b3 x^3 + c dx/dt
    set ata [lrepeat 4 [lrepeat 4 0.0]]
    set aty [lrepeat 4 0.0]
    set m 0
    foreach x $xs y $ys d $ds {
        if {abs($x) >= 0.15} continue
        incr m
        set row [list $x [expr {$x * $x}] [expr {$x * $x * $x}] [expr {$d * 1e-12}]]
        for {set a 0} {$a < 4} {incr a} {
            lset aty $a [expr {[lindex $aty $a] + [lindex $row $a] * $y}]
            for {set b 0} {$b < 4} {incr b} {
                lset ata $a $b [expr {[lindex $ata $a $b] + [lindex $row $a] * [lindex $row $b]}]
            }
        }
    }
    if {$m < 20} {
        error "$path: $m samples within 0.15 V of the DC level, too few for the weak terms"
    }
    lassign [solve $ata $aty] g b2 b3 c
    # what is left where s swings down, in 5 mV bins: {x, r, count}
    set bins [dict create]
    foreach x $xs y $ys d $ds {
        if {$x >= 0} continue
        set r [expr {$y - ($g * $x + $b2 * $x * $x + $b3 * $x * $x * $x + $c * $d * 1e-12)}]
        set k [expr {int(floor($x / 0.005))}]
        if {[dict exists $bins $k]} {
            lassign [dict get $bins $k] sx sr cn
            dict set bins $k [list [expr {$sx + $x}] [expr {$sr + $r}] [expr {$cn + 1}]]
        } else {
            dict set bins $k [list $x $r 1]
        }
    }
    set bx {}; set br {}; set bw {}
    dict for {k b} $bins {
        lassign $b sx sr cn
        lappend bx [expr {$sx / $cn}]
        lappend br [expr {$sr / $cn}]
        lappend bw $cn
    }
    set best {}
    # the margin lies between s's DC level and ground
    set imax [expr {int(floor($v0 / 0.005))}]
    for {set im 0} {$im <= $imax} {incr im} {
        set ms [expr {0.005 * $im}]
        for {set ik 2} {$ik <= 40} {incr ik} {
            set vk [expr {0.005 * $ik}]
            set us {}
            foreach x $bx {
                set arg [expr {(-$ms - $x) / $vk}]
                lappend us [expr {$vk * ($arg > 40 ? $arg : log(1 + exp($arg)))}]
            }
            # vov by least squares over the bins below saturation (u < vov), from all of them
            # first; a few rounds settle which bins those are
            set vov Inf
            for {set round 0} {$round < 6} {incr round} {
                set sru 0.0; set suu 0.0
                foreach u $us r $br w $bw {
                    if {$u >= $vov} continue
                    set u2 [expr {$u * $u}]
                    set sru [expr {$sru + $w * $r * $u2}]
                    set suu [expr {$suu + $w * $u2 * $u2}]
                }
                if {!($suu > 0) || !($sru < 0)} break
                set vov [expr {sqrt($i0 * $suu / -$sru)}]
            }
            if {$vov == Inf} continue
            set e 0.0; set sw 0
            foreach r $br w $bw u $us {
                set f [expr {-$i0 * min(1.0, ($u / $vov) ** 2)}]
                set e [expr {$e + $w * ($r - $f) ** 2}]
                incr sw $w
            }
            if {$best eq "" || $e < [lindex $best 0]} {
                set best [list $e $ms $vk $vov [expr {sqrt($e / $sw)}] $im $ik]
            }
        }
    }
    if {$best eq ""} {
        error "$path: the current at s does not fall where s swings down (no bend to fit)"
    }
    lassign $best e ms vk vov rms im ik
    set notes {}
    if {$im == 0 || $im == $imax} {
        lappend notes "the margin ms = [format %.3f $ms] V lies on the fit's grid edge"
    }
    if {$ik == 2 || $ik == 40} {
        lappend notes "the knee vk = [format %.3f $vk] V lies on the fit's grid edge"
    }
    return [dict create i0s $i0 ms $ms vks $vk vovs $vov rms $rms notes $notes]
}
