# lna_aux layout (Magic, IHP SG13G2): the auxiliary common-source stage M2 with its cascode M2c,
# the 1000 um PMOS bleed M6, the M6 gate loop (M8a/M8b pair, M9a/M9b load, M10 start-up clamp,
# R8t tail with its switch Msw8, Rs8 with Cs8), the power-down pull-ups (Mpu6, Mpus), the gate resistors Rg2, Rg2c and
# the five MIM capacitors, from the kit's generators, wired by hand with painted metal.
# Floorplan (x right, y up; the MIM plates, on Metal5/TopMetal1, lie over the devices):
#   bottom left   M6, one row of 100 fingers; vdd bus with n-well tap below, g6 gate bar above,
#                 d6 bus (Metal2 + Metal3) above that; Ca (d6/vss) and C6 (g6/vdd) over it
#   bottom right  M2 under M2c, stacked near the right edge: vss bus (p+ tap) under M2, d2 bus
#                 (Metal1 + Metal2) between the rows, s bus (Metal2 + Metal3) over M2c, carried
#                 on from its right end to the s port; Rg2 and Rg2c to the right; a p+ tie
#                 from the guard ring up M2c's left side
#   bottom middle the devices on s, beside the s bus's left end on a short Metal2 spur: Mpus
#                 (vdd n-well), M10 (own n-well on g6), Rs8; Cs8 between C6 and Cb2c
#   upper left    the loop under Cb2c (g2c/vss): PMOS row (Mpu6, M9a, M9b) on a vdd n-well,
#                 M8a/M8b over a p+ tap, R8t with the tail switch Msw8
#   upper right   C2 (x/g2), 3 pF
# s is kept short and off the Metal5 plates: M2c's s strips take Via1 and Metal2 over their top
# 40 % only (Metal1 beside d2 for the rest), and s reaches only the port, Rs8, M10's gate and
# Mpus's drain; the long loop routes run on s8 (behind Rs8), g6, en and vdd instead. Wires and
# strips that carry the stage's current keep to the kit's tech LEF densities (Metal1 1 mA/um,
# Metal2 to Metal5 2 mA/um, 0.4 mA a Via1 to Via4 cut).
# Routing: Metal1/Metal2 at the devices, Metal3 horizontal, Metal4 vertical; vss reaches the
# bottom plates of Ca, Cs8, Cb2c (Metal5) and a p+ guard ring round the block; every top plate
# leaves on TopMetal1 to a Metal5 island with TopVia1.
# Ports (schematic order x s d6 vb2 vb2c vb6 en vdd vss): x on the top edge (TopMetal1), d6 and
# vss on the bottom edge (TopMetal1, Metal1), s, vb2, vb2c on the right edge (Metal3), vb6, en,
# vdd on the left edge (Metal3). The net d2 is labelled too (the noise bench probes xaux.d2).
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/lna_aux.tcl        (writes build/layout/lna_aux.gds; `make layout` runs it)

# ---- sizes, as in design/lna_aux.spice (the generator's w is per finger)
set m2_w 8.0;   set m2_nf 28      ;# XM2  w=224u ng=28
set m2c_w 8.0;  set m2c_nf 40     ;# XM2c w=320u ng=40
set m6_w 10.0;  set m6_nf 100     ;# XM6  w=1000u ng=100
set m8_w 5.0;   set m8_l 0.5; set m8_nf 4   ;# XM8a, XM8b w=20u l=0.5u ng=4
set m9_w 4.0;   set m9_l 0.5      ;# XM9a, XM9b w=4u l=0.5u
set m10_w 4.0;  set m10_nf 2      ;# XM10 w=8u ng=2
set mpu6_w 2.0                    ;# XMpu6 w=2u
set mpus_w 1.0                    ;# XMpus w=1u
set msw8_w 2.0                    ;# XMsw8 w=2u l=0.13u (tail switch)
set lmin 0.13
set c2_wl 44.7;  set cb2c_wl 51.6; set ca_wl 25.8; set c6_wl 18.0; set cs8_wl 7.0
set rg2_l 19.0;  set rg2c_l 4.0;   set rppd_w 1.0   ;# rppd
set rs8_l 6.7;   set r8t_l 15.8;   set rhigh_w 0.5  ;# rhigh
# ---- drawing (um): rule-driven offsets of the generated MOS cells, read off the kit's generator
# (strip pitch l + 0.38; S/D Metal1 from -w/2-0.025 to w/2-0.165; gate pads from w/2+0.045)
set ring {-1.5 -1.5 117.4 84.4}   ;# p+ guard ring centre line
set sx 94.0                       ;# centre line of the M2/M2c stack
set cell lna_aux
set out build/layout/$cell.gds

units microns
snap internal
load $cell

source scripts/layout_util.tcl   ;# paint_rect, tap_n, tap_p, layer_bbox
interp alias {} rect {} paint_rect
# A via stack from metal LO to metal HI on a square of half-width HW at (x, y).
proc stack {x y lo hi {hw 0.3}} {
    box values [expr {$x-$hw}] [expr {$y-$hw}] [expr {$x+$hw}] [expr {$y+$hw}]
    if {$lo == $hi} {paint metal$lo; return}
    for {set i $lo} {$i < $hi} {incr i} {paint via$i}
}
proc hwire {layer y x0 x1 {hw 0.3}} { rect $layer $x0 [expr {$y-$hw}] $x1 [expr {$y+$hw}] }
proc vwire {layer x y0 y1 {hw 0.3}} { rect $layer [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1 }

# Place a MOS from the generator with its origin at (cx, cy); viad/vias put Via1 and Metal2 on
# the even (generator's drain) or odd (source) strips, over that percentage of the strip (with a
# leading - the vias sit at the strip's top end). Returns a dict of its geometry.
proc mos {type w l nf cx cy viad vias} {
    set c [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 viadrn $viad viasrc $vias viagate 0]
    load lna_aux
    box values $cx $cy $cx $cy
    getcell $c child 0 0 parent $cx $cy
    set p [expr {$l + 0.38}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + ($k - $nf/2.0)*$p}]}
    return [dict create xs $xs \
        m1b [expr {$cy - $w/2.0 - 0.025}] m1t [expr {$cy + $w/2.0 - 0.165}] \
        m2b [expr {$cy - $w/2.0 - 0.065}] m2t [expr {$cy + $w/2.0 - 0.125}] \
        pad [expr {$cy + $w/2.0 + 0.045}]]
}
proc strips {d parity} {
    set r {}
    set k 0
    foreach x [dict get $d xs] {
        if {$k % 2 == $parity} {lappend r $x}
        incr k
    }
    return $r
}
# Metal1 down from the strips of PARITY to y; Metal2 up from them to y.
proc strips_down {d parity y} {
    foreach x [strips $d $parity] {rect metal1 [expr {$x-0.15}] $y [expr {$x+0.15}] [dict get $d m1b]}
}
proc strips_up {d parity y} {
    foreach x [strips $d $parity] {rect metal2 [expr {$x-0.15}] [expr {[dict get $d m2t]-0.1}] [expr {$x+0.15}] $y}
}
# Strips whose Via1 and Metal2 cover only the length len at one end (coverage +N at the lower
# end, -N at the upper): Metal1 and Metal2 0.3 um wide over that length (the generator's Metal2
# there is 0.2 um), Metal2 on to y.
proc strips_end_down {d parity len y} {
    foreach x [strips $d $parity] {
        rect metal1 [expr {$x-0.15}] [dict get $d m1b] [expr {$x+0.15}] [expr {[dict get $d m1b]+$len}]
        rect metal2 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {[dict get $d m2b]+$len}]
    }
}
proc strips_end_up {d parity len y} {
    foreach x [strips $d $parity] {
        rect metal1 [expr {$x-0.15}] [expr {[dict get $d m1t]-$len}] [expr {$x+0.15}] [dict get $d m1t]
        rect metal2 [expr {$x-0.15}] [expr {[dict get $d m2t]-$len}] [expr {$x+0.15}] $y
    }
}
# Gate bar over the pads (Metal1, 0.4 um), from the first strip to the last, stretched to xext.
proc gate_bar {d xext} {
    set xs [dict get $d xs]
    set x0 [tcl::mathfunc::min [lindex $xs 0] $xext]
    set x1 [tcl::mathfunc::max [lindex $xs end] $xext]
    set y [dict get $d pad]
    rect metal1 $x0 $y $x1 [expr {$y + 0.4}]
    return [expr {$y + 0.2}]
}
proc place {c x y} {
    load lna_aux
    box values $x $y $x $y
    getcell $c child 0 0 parent $x $y
}
proc cap {wl x y} {
    place [magic::gencell_makecell sg13g2::cap_cmim w $wl l $wl wmax 75 lmax 75] $x $y
}
# Resistor from the generator, vertical, centred at (x, y); returns the y of its two heads.
proc res {kind w l x y args} {
    place [magic::gencell_makecell sg13g2::$kind w $w l $l bar 0 guard 0 {*}$args] $x $y
    set h [expr {$l/2.0 + 0.24}]           ;# head centre, both kinds
    return [list [expr {$y - $h}] [expr {$y + $h}]]
}

# ======== M6: PMOS bleed, one row of 100 fingers at (28, 10); even strips vdd, odd strips d6
set m6 [mos pmos $m6_w $lmin $m6_nf 28.0 10.0 0 100]
rect nwell 2.04 1.5 53.96 4.7
rect metal1 2.0 2.0 54.0 4.6                  ;# vdd bus
tap_n 3.0 2.2 53.0 2.6                         ;# n-well tap under it
# Metal2 and Metal3 over the bus and on to the vdd port: M6's 10 mA on 2.6 um of Metal1 and
# 2 x 2.7 um of Metal2 and Metal3
rect via1 2.2 3.0 53.8 4.4
rect metal2 -1.58 1.9 54.0 4.6
rect metal3 -1.58 1.9 54.0 4.6
rect via2 2.1 2.0 53.9 4.5
strips_down $m6 0 4.5
strips_up $m6 1 16.0
rect via2 2.6 16.0 53.4 18.3                  ;# d6 bus: Metal2 + Metal3, 2.3 um
rect metal2 2.5 15.9 53.5 18.4
set g6y [gate_bar $m6 56.8]                   ;# g6 bar, out to the right
stack 56.5 $g6y 1 4
vwire metal4 56.5 $g6y 44.3
stack 56.5 22.5 3 4
stack 56.5 44.0 3 4

# ======== M2 (bottom) and M2c (top), stacked on the d2 bus at x = sx
# Metal1 takes 1 mA/um (the kit's tech LEF), Metal2 2 mA/um, a Via1 cut 0.4 mA; a strip shared
# by two fingers carries 0.4 mA (M2c) to 0.53 mA (M2) on 0.26 um of Metal1: every strip that
# leaves by one end has Via1 and Metal2 over the part at that end that keeps the Metal1 below
# 1 mA/um: 55 % on M2 (vss strips down, d2 strips up), 40 % on M2c
set m2 [mos nmos $m2_w $lmin $m2_nf $sx 7 +55 -55]     ;# even vss, odd d2
rect metal1 [expr {$sx-8}] 0.6 [expr {$sx+8}] 2.6        ;# vss bus on a p+ tap
tap_p [expr {$sx-7.5}] 0.8 [expr {$sx+7.5}] 1.2
rect via1 [expr {$sx-7.8}] 1.4 [expr {$sx+7.8}] 2.4
rect metal1 [expr {$sx-8}] -1.58 [expr {$sx+8}] 0.6      ;# down to the guard ring
strips_down $m2 0 2.5
strips_end_down $m2 0 [expr {0.55*$m2_w}] 1.4
strips_end_up $m2 1 [expr {0.55*$m2_w}] 12
# M2c: Via1 and Metal2 over the top 40 % of the s strips (odd) and the bottom 40 % of the d2
# strips (even) only, so that s meets d2 on Metal1 alone along most of the fingers
set m2c [mos nmos $m2c_w $lmin $m2c_nf $sx 18.6 +40 -40]  ;# even d2, odd s
rect metal1 [expr {$sx-10.35}] 11.9 [expr {$sx+10.35}] 14.35 ;# d2 bus: Metal1 + Metal2, 2.2 um, between rows
rect via1 [expr {$sx-10.35}] 11.9 [expr {$sx+10.35}] 14.1
strips_down $m2c 0 14.3
strips_end_down $m2c 0 [expr {0.4*$m2c_w}] 13.9
strips_end_up $m2c 1 [expr {0.4*$m2c_w}] 24.2
# p+ substrate tie up M2c's left side, from the guard ring to below the g2c bar: the ring and
# M2's vss tap leave the top of M2c more than 20 um from a tie (LU.b); between Mpus's n-well
# (0.28 um, NW.e) and M2c's Activ (0.31 um)
tap_p 82.95 -1.3 83.27 22.2
rect metal1 82.88 -1.58 83.34 -1.3                  ;# its Metal1 joined to the ring's
# s bus and the wire on to the port: Metal2 + Metal3 joined by Via2 all along, 2.6 um each
# (10.4 mA at 2 mA/um; M2c carries ~8 mA) over the right half, where the current of all the
# strips passes, 1.4 um over the left half (at most 4 mA)
set sb0 [expr {$sx-10.2}]; set sb1 [expr {$sx+10.2}]      ;# s bus ends
set sy0 23.9; set sy1 26.5
foreach {x0 x1 y1} [list $sb0 $sx [expr {$sy0+1.4}] $sx 117.48 $sy1] {
    rect metal2 $x0 $sy0 $x1 $y1
    rect metal3 $x0 $sy0 $x1 $y1
    rect via2 [expr {$x0+0.1}] [expr {$sy0+0.1}] [expr {min($x1, 117.0)-0.1}] [expr {$y1-0.1}]
}
set g2y [gate_bar $m2 [expr {$sx+12.8}]]                  ;# g2 bar, out to the right
set g2x [expr {$sx+12.5}]
stack $g2x $g2y 1 4
vwire metal4 $g2x $g2y 23.5
stack $g2x 23.2 4 5                                       ;# Metal5 over the s port wire up to C2
rect metal5 [expr {$g2x-0.5}] 22.9 [expr {$g2x+0.5}] 30.3
set g2cy [gate_bar $m2c [expr {$sb0-1.2}]]                ;# g2c bar, out to the left ...
rect metal1 $sb1 [expr {$g2cy-0.2}] 111.6 [expr {$g2cy+0.2}]  ;# ... and to Rg2c on the right
# gate resistors, right of the stack: Rg2's top head on g2, Rg2c's top head on the g2c bar
lassign [res rppd $rppd_w $rg2_l 108.5 12] rg2b rg2t
stack 108.5 $rg2t 2 3 0.25
hwire metal3 $rg2t [expr {$g2x-0.3}] 108.75 0.25
stack $g2x $rg2t 3 4
stack 108.5 $rg2b 2 3 0.25
hwire metal3 $rg2b 108.25 117.48 0.25          ;# vb2
lassign [res rppd $rppd_w $rg2c_l 111.5 [expr {$g2cy-2.24}]] rg2cb rg2ct
rect metal2 111.25 [expr {$rg2ct-0.25}] 111.75 [expr {$rg2ct+0.25}]   ;# Metal2 area on the head
stack 111.5 $rg2cb 2 3 0.25
hwire metal3 $rg2cb 111.25 117.48 0.25         ;# vb2c
# g2c from the bar's left end to Cb2c's top plate: Metal4 up, Metal3 along y = 29 below C2's edge
set g2cx [expr {$sb0-0.9}]
stack $g2cx $g2cy 1 4
vwire metal4 $g2cx $g2cy 29.0
stack $g2cx 29.0 3 4
hwire metal3 29.0 54.1 [expr {$g2cx+0.3}]
stack 54.4 29.0 3 4
vwire metal4 54.4 29.0 32.5

# ======== the devices on s, beside the s bus's left end; strip bottoms at y = ry
set ry 18
set spy [expr {$sy0+0.7}]                                 ;# s spur centre line
proc scy {w} {expr {$::ry + $w/2.0 + 0.025}}
hwire metal2 $spy 75.4 [expr {$sb0+0.1}] 0.25            ;# s spur, Metal2 0.5 um
# Mpus (vdd n-well): drain strip up to the spur, source down to the tap, gate en from below
set mpus [mos pmos $mpus_w $lmin 1 80.5 [scy $mpus_w] 100 0]
rect nwell 78.6 [expr {$ry-2.1}] 82.6 [expr {$ry+2.3}]
tap_n 79.3 [expr {$ry-1.3}] 81.2 [expr {$ry-0.9}]
rect metal1 79.0 [expr {$ry-1.8}] 81.5 [expr {$ry-0.4}]
strips_down $mpus 1 [expr {$ry-0.5}]
strips_up $mpus 0 [expr {$spy+0.25}]
set y [gate_bar $mpus 82.5]; stack 82.2 $y 1 4
vwire metal4 82.2 0.8 $y; stack 82.2 0.8 3 4
# vdd: the M6 vdd bus's Metal2 carried on to x = 79.6, up on Metal2 to Mpus's tap
rect metal2 53.8 3.0 79.6 4.4
vwire metal2 79.3 3.7 [expr {$ry-1.1}]
rect via1 79.1 [expr {$ry-1.3}] 79.5 [expr {$ry-0.9}]
# M10 (own n-well on g6): gate s (bar up to the spur), source g6 down to its tap, drains vss
set m10 [mos pmos $m10_w $lmin $m10_nf 74.0 [scy $m10_w] 100 0]
rect nwell 71.6 [expr {$ry-2.1}] 76.4 [expr {$ry+5.1}]
tap_n 72.3 [expr {$ry-1.3}] 75.7 [expr {$ry-0.9}]
rect metal1 72.2 [expr {$ry-1.8}] 75.8 [expr {$ry-0.4}]
strips_down $m10 1 [expr {$ry-0.5}]
foreach x [strips $m10 0] {rect metal2 [expr {$x-0.15}] [expr {$ry-4.4}] [expr {$x+0.15}] [expr {[dict get $m10 m2b]+0.1}]}
rect metal2 [expr {[lindex [dict get $m10 xs] 0]-0.15}] [expr {$ry-4.4}] [expr {[lindex [dict get $m10 xs] end]+0.15}] [expr {$ry-4.0}]
rect via1 73.8 [expr {$ry-4.4}] 74.2 [expr {$ry-4.0}]
vwire metal1 74.0 -1.58 [expr {$ry-4.0}]       ;# vss: down to the guard ring
set y [gate_bar $m10 76.0]; stack 75.7 $y 1 2
vwire metal2 75.7 $y [expr {$spy+0.25}]
# g6: from the M6 gate riser (x = 56.5) along y = g6y on Metal3 to M10's tap, 0.38 um wide (a
# gate net, no current): the 0.5 um s8 line runs above it from x = 67.25, and a line wider than
# 0.39 um would need 0.24 um beside it (M3.e); this one leaves 0.335 um
hwire metal3 $g6y 56.5 72.8 0.19
stack 72.5 $g6y 1 3 0.19
vwire metal1 72.5 $g6y [expr {$ry-1.6}]
# Rs8, between the two n-wells: top head on the spur, bottom head s8 out by Metal3 and Metal4
# to the s8 line at y = 26
lassign [res rhigh $rhigh_w $rs8_l 77.5 [expr {$ry+1.61}]] rsb rst
rect metal2 77.25 [expr {$rst-0.25}] 77.75 [expr {$spy+0.25}]
stack 77.5 $rsb 2 3 0.25
hwire metal3 $rsb 67.25 77.75 0.25
stack 67.5 $rsb 3 4 0.25
vwire metal4 67.5 $rsb 26.0
stack 67.5 26.0 3 4
hwire metal3 26.0 29.7 67.8                     ;# s8 to the Cs8 riser at x = 30
stack 30.0 26.0 3 4
# en: from the en port's Metal4 at x = 7.2 down to a Metal3 line along the bottom, to Mpus
vwire metal4 7.2 0.8 33.0
stack 7.2 0.8 3 4
hwire metal3 0.8 6.9 82.5

# ======== loop and pull-ups under Cb2c
# PMOS row on a vdd n-well: strip bottoms at y = 37; even strips drain (Metal2 up), odd vdd
proc pcy {w} {expr {37.0 + $w/2.0 + 0.025}}
set mpu6 [mos pmos $mpu6_w $lmin 1 10.0 [pcy $mpu6_w] 100 0]
set m9a [mos pmos $m9_w $m9_l 1 15.0 [pcy $m9_w] 100 0]
set m9b [mos pmos $m9_w $m9_l 1 20.0 [pcy $m9_w] 100 0]
rect nwell 8.0 34.9 22.0 41.6
rect metal1 8.3 35.2 21.5 36.6               ;# vdd bus
tap_n 8.8 35.7 19.0 36.1
foreach d [list $mpu6 $m9a $m9b] {strips_down $d 1 36.5}
stack 20.0 35.9 1 4
vwire metal4 20.0 3.6 35.9
stack 20.0 3.6 2 4
# en: Mpu6's gate (Msw8's further on; Mpus's by the line along the bottom)
set y [gate_bar $mpu6 11.5]; stack 11.2 $y 1 4; vwire metal4 11.2 33.0 $y
stack 7.2 33.0 3 4; stack 11.2 33.0 3 4
hwire metal3 33.0 -1.58 11.5                    ;# en
# n9: M9a diode, M9b gate, M8a drain
set n9y [gate_bar $m9a 16.8]; stack 16.5 $n9y 1 3
gate_bar $m9b 21.8;           stack 21.5 $n9y 1 3
rect metal2 14.41 [expr {$n9y-0.2}] 16.8 [expr {$n9y+0.2}]
strips_up $mpu6 0 44.3                           ;# Mpu6 drain to the g6 trunk
strips_up $m9a 0 $n9y
strips_up $m9b 0 44.3                            ;# M9b drain to the g6 trunk
hwire metal3 $n9y 7.7 21.8
# NMOS pair M8a (n9, s8) and M8b (g6, vb6) over a p+ tap; sources t8 down, drains up
set ncy [expr {47.0 + $m8_w/2.0 + 0.025}]
set m8a [mos nmos $m8_w $m8_l $m8_nf 8.0 $ncy 100 0]
set m8b [mos nmos $m8_w $m8_l $m8_nf 14.0 $ncy 100 0]
tap_p 6.9 45.0 15.8 45.3
rect metal1 6.0 44.85 16.0 45.45
stack 6.3 45.15 1 5                              ;# vss to Cb2c's bottom plate
rect metal1 2.77 45.8 16.0 46.6                  ;# t8 bus
foreach d [list $m8a $m8b] {
    strips_down $d 1 46.5
    strips_up $d 0 53.4
}
rect metal2 [expr {[lindex [dict get $m8a xs] 0]-0.15}] 53.0 [expr {[lindex [dict get $m8a xs] end]+0.15}] 53.4
rect metal2 [expr {[lindex [dict get $m8b xs] 0]-0.15}] 53.0 [expr {[lindex [dict get $m8b xs] end]+0.15}] 53.4
rect metal2 7.85 $n9y 8.15 [dict get $m8a m2b]    ;# M8a middle drain down to n9
stack 8.0 $n9y 2 3 0.2
rect metal2 13.85 44.0 14.15 [dict get $m8b m2b]  ;# M8b middle drain down to g6
set y [gate_bar $m8a 5.1]; stack 5.4 $y 1 4; vwire metal4 5.4 $y 57.5; stack 5.4 57.5 3 4
set y [gate_bar $m8b 11.3]; stack 11.0 $y 1 4; vwire metal4 11.0 $y 56.0; stack 11.0 56.0 3 4
hwire metal3 56.0 -1.58 11.3                     ;# vb6
# g6 trunk (Metal3); drains reach it on Metal2
hwire metal3 44.0 9.445 56.8
foreach {x y} {9.745 44.0 19.56 44.0 14.0 44.0} {
    rect via2 [expr {$x-0.2}] [expr {$y-0.3}] [expr {$x+0.2}] [expr {$y+0.3}]
}
# R8t (t8 to the tail switch)
lassign [res rhigh $rhigh_w $r8t_l 3.0 55.0] r8b r8t
rect metal1 2.77 45.8 3.23 [expr {$r8b+0.1}]
rect metal2 2.7 [expr {$r8b-0.15}] 3.3 [expr {$r8b+0.15}]   ;# Metal2 area on the head
# R8t's top head to the tail switch Msw8 (t8r); Msw8's source on Cb2c's vss plate, gate on en
set msw8 [mos nmos $msw8_w $lmin 1 3.0 67.5 0 100]     ;# left strip t8r, right strip vss
rect metal1 2.6 [expr {$r8t-0.25}] 2.9 [expr {[dict get $msw8 m1b]+0.1}]
rect metal2 2.7 [expr {$r8t-0.25}] 3.3 [expr {$r8t+0.25}]   ;# Metal2 area on the head
rect metal2 3.105 [expr {[dict get $msw8 m2t]-0.1}] 3.405 70.6
stack 3.255 70.3 2 5
set y [gate_bar $msw8 1.0]; stack 1.3 $y 1 4
vwire metal4 1.3 33.0 $y; stack 1.3 33.0 3 4
hwire metal3 57.5 5.1 30.3                       ;# s8
vwire metal4 30.0 23.5 57.5; stack 30.0 57.5 3 4

# ======== MIM capacitors (Metal5 plates 1.2 um larger than the MIM), top plates on TopMetal1
cap $ca_wl 13.5 13.5                 ;# Ca   d6/vss: plate 0..27 x 0..27
cap $c6_wl 41.6 9.6                  ;# C6   g6/vdd: 32..51.2 x 0..19.2
cap $cs8_wl 37.1 24.5                ;# Cs8  s8/vss: 33..41.2 x 20.4..28.6
cap $cb2c_wl 26.4 56.4               ;# Cb2c g2c/vss: 0..52.8 x 30..82.8
cap $c2_wl 86.45 52.95               ;# C2   x/g2: 63.5..109.4 x 30..75.9
# d6: bus -> island -> Ca's top plate; port on the bottom edge (M6's 10 mA through 28 cuts
# of Via3 and of Via4, 11 mA at 0.4 mA a cut, and 8 of TopVia1 at 1.4 mA)
rect via3 27.9 16.1 31.2 18.2
rect via4 27.9 16.1 31.2 18.2
rect via5 27.7 15.5 29.8 18.8
rect metal6 25.5 15.05 30.25 19.25
rect metal6 10.0 -1.58 17.0 1.5
# g6: C6's top plate -> island -> Metal3 to the g6 Metal4
rect via5 44.0 21.0 47.0 24.0
rect metal6 43.55 18.0 47.45 24.45
rect via4 44.5 21.5 46.5 23.5
rect via3 45.2 22.2 45.8 22.8
hwire metal3 22.5 45.2 56.8
# s8: Cs8's top plate -> island
rect via5 28.5 22.0 31.5 25.0
rect metal6 28.05 21.55 34.2 25.45
rect via4 29.0 22.5 31.0 24.5
stack 30.0 23.5 3 4
# g2c: Cb2c's top plate -> island
rect via5 53.4 31.0 55.4 34.0
rect metal6 51.5 30.55 55.85 34.45
rect via4 53.6 31.2 55.2 33.8
stack 54.4 32.5 3 4
# x: C2's top plate to the top edge
rect metal6 82.45 74.0 90.45 84.48
# vss: Cs8's plate joined to Cb2c's; Ca's and Cb2c's plates to the guard ring
rect metal5 36.0 28.6 38.0 30.0
foreach {y0 y1} {8.2 13.8 62.0 70.0} {
    rect metal1 -1.58 $y0 -0.3 $y1
    rect metal5 -0.9 $y0 0.0 $y1
    foreach v {via1 via2 via3 via4} {rect $v -0.9 $y0 -0.3 $y1}
}
# vdd: C6's bottom plate over the vdd bus
foreach v {via2 via3 via4} {rect $v 32.1 3.0 32.5 4.2}

# ======== substrate guard ring (p+ tap, vss)
box values {*}$ring
sg13g2::subconn_guard_draw

# ======== ports, in the schematic's order, and the probed net d2
proc pin {name layer n x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    if {$n > 0} {port make $n}
}
pin x    metal6 1 82.45 83.6 90.45 84.48
pin s    metal3 2 116.5 $sy0 117.48 $sy1
pin d6   metal6 3 10.0 -1.58 17.0 -0.5
pin vb2  metal3 4 116.5 [expr {$rg2b-0.25}] 117.48 [expr {$rg2b+0.25}]
pin vb2c metal3 5 116.5 [expr {$rg2cb-0.25}] 117.48 [expr {$rg2cb+0.25}]
pin vb6  metal3 6 -1.58 55.7 -0.5 56.3
pin en   metal3 7 -1.58 32.7 -0.5 33.3
pin vdd  metal3 8 -1.58 1.9 -0.5 4.6
pin vss  metal1 9 [expr {$sx-8}] -1.58 [expr {$sx+8}] -0.5
pin d2   metal1 0 [expr {$sx-5}] 12.5 [expr {$sx+5}] 13.5

select top cell
puts "lna_aux: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
