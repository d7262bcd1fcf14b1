# lna_aux layout (Magic, IHP SG13G2): the auxiliary common-source stage M2 with its cascode M2c,
# the 1000 um PMOS bleed M6, the M6 gate loop (M8a/M8b pair, M9a/M9b load, M10 start-up clamp,
# R8t tail with its switch Msw8, Rs8 with Cs8), the power-down pull-ups (Mpu6, Mpus), the gate resistors Rg2, Rg2c and
# the five MIM capacitors, from the kit's generators, wired by hand with painted metal.
# Floorplan (x right, y up; the MIM plates, on Metal5/TopMetal1, lie over the devices):
#   bottom left   M6, one row of 100 fingers; vdd bus with n-well tap below, g6 gate bar above,
#                 d6 bus (Metal2 + Metal3) above that; Ca (d6/vss) and C6 (g6/vdd) over it
#   bottom right  M2 under M2c, stacked: vss bus (p+ tap) under M2, d2 bus (Metal1 + Metal2)
#                 between the rows, s bus (Metal2 + Metal3) over M2c; Rg2 and Rg2c to the right
#   upper left    the loop and pull-ups under Cb2c (g2c/vss): PMOS row on a vdd n-well, M10 in its
#                 own n-well on g6, M8a/M8b over a p+ tap, R8t and Rs8; Cs8 between C6 and Cb2c
#   upper right   C2 (x/g2)
# Routing: Metal1/Metal2 at the devices, Metal3 horizontal, Metal4 vertical; vss reaches the
# bottom plates of Ca, Cs8, Cb2c (Metal5) and a p+ guard ring round the block; every top plate
# leaves on TopMetal1 to a Metal5 island with TopVia1.
# Ports (schematic order x s d6 vb2 vb2c vb6 en vdd vss): x on the top edge (TopMetal1), d6 and
# vss on the bottom edge (TopMetal1, Metal1), s, vb2, vb2c on the right edge (Metal3), vb6, en,
# vdd on the left edge (Metal3). The net d2 is labelled too (the noise bench probes xaux.d2).
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/lna_aux.tcl        (writes build/layout/lna_aux.gds; `make layout` runs it)

# ---- sizes, as in design/lna_aux.spice (the generator's w is per finger)
set m2_w 8.0;   set m2_nf 30      ;# XM2  w=240u ng=30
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
set ring {-1.5 -1.5 104.4 84.3}   ;# p+ guard ring centre line
set cell lna_aux
set out build/layout/$cell.gds

units microns
snap internal
load $cell

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}
# A via stack from metal LO to metal HI on a square of half-width HW at (x, y).
proc stack {x y lo hi {hw 0.3}} {
    box values [expr {$x-$hw}] [expr {$y-$hw}] [expr {$x+$hw}] [expr {$y+$hw}]
    if {$lo == $hi} {paint metal$lo; return}
    for {set i $lo} {$i < $hi} {incr i} {paint via$i}
}
proc hwire {layer y x0 x1 {hw 0.3}} { rect $layer $x0 [expr {$y-$hw}] $x1 [expr {$y+$hw}] }
proc vwire {layer x y0 y1 {hw 0.3}} { rect $layer [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1 }

# Place a MOS from the generator with its origin at (cx, cy); viad/vias put Via1 and Metal2 on
# the even (generator's drain) or odd (source) strips. Returns a dict of its geometry.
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
# Taps: contact on the box, implant grown 0.07 um, Metal1 over.
proc ntap {x0 y0 x1 y1} {
    rect nsc $x0 $y0 $x1 $y1
    rect nsd [expr {$x0-0.07}] [expr {$y0-0.07}] [expr {$x1+0.07}] [expr {$y1+0.07}]
    rect metal1 [expr {$x0-0.07}] [expr {$y0-0.07}] [expr {$x1+0.07}] [expr {$y1+0.07}]
}
proc ptap {x0 y0 x1 y1} {
    rect psc $x0 $y0 $x1 $y1
    rect psd [expr {$x0-0.07}] [expr {$y0-0.07}] [expr {$x1+0.07}] [expr {$y1+0.07}]
    rect metal1 [expr {$x0-0.07}] [expr {$y0-0.07}] [expr {$x1+0.07}] [expr {$y1+0.07}]
}

# ======== M6: PMOS bleed, one row of 100 fingers at (28, 10); even strips vdd, odd strips d6
set m6 [mos pmos $m6_w $lmin $m6_nf 28.0 10.0 0 100]
rect nwell 2.04 1.5 53.96 4.7
rect metal1 2.0 2.0 54.0 4.6                  ;# vdd bus
ntap 3.0 2.2 53.0 2.6                         ;# n-well tap under it
rect via1 2.2 3.0 53.8 4.4                    ;# Metal2 over the bus
strips_down $m6 0 4.5
strips_up $m6 1 16.0
rect via2 2.6 16.0 53.4 18.3                  ;# d6 bus: Metal2 + Metal3, 2.3 um
rect metal2 2.5 15.9 53.5 18.4
set g6y [gate_bar $m6 56.8]                   ;# g6 bar, out to the right
stack 56.5 $g6y 1 4
vwire metal4 56.5 $g6y 44.3
stack 56.5 22.5 3 4
stack 56.5 44.0 3 4

# ======== M2 (bottom) and M2c (top), stacked on the d2 bus at x = 80
set m2 [mos nmos $m2_w $lmin $m2_nf 80.0 9.0 0 100]      ;# even vss, odd d2
rect metal1 72.0 2.6 88.0 4.6                 ;# vss bus on a p+ tap
ptap 72.5 2.8 87.5 3.2
rect via1 72.2 3.4 87.8 4.4
rect metal1 72.0 -1.58 88.0 2.6               ;# down to the guard ring
strips_down $m2 0 4.5
strips_up $m2 1 14.0
set m2c [mos nmos $m2c_w $lmin $m2c_nf 80.0 20.6 0 100]  ;# even d2, odd s
rect metal1 69.65 13.9 90.35 16.35            ;# d2 bus: Metal1 + Metal2, 2.2 um, between rows
rect via1 69.65 13.9 90.35 16.1
strips_down $m2c 0 16.3
strips_up $m2c 1 25.7
rect metal2 69.8 25.6 90.2 28.6               ;# s bus: Metal2 + Metal3, 3 um
rect via2 69.9 25.7 90.1 28.5
set g2y [gate_bar $m2 92.8]                   ;# g2 bar, out to the right
stack 92.5 $g2y 1 4
vwire metal4 92.5 $g2y 36.6
set g2cy [gate_bar $m2c 66.3]                 ;# g2c bar, out to the left
stack 66.6 $g2cy 1 4
# gate resistors, right of the stack
lassign [res rppd $rppd_w $rg2_l 95.0 14.0] rg2b rg2t
stack 95.0 $rg2t 2 3 0.25
hwire metal3 $rg2t 92.2 95.25 0.25
stack 92.5 $rg2t 3 4
stack 95.0 $rg2b 2 3 0.25
hwire metal3 $rg2b 94.75 104.48 0.25           ;# vb2
lassign [res rppd $rppd_w $rg2c_l 98.0 14.0] rg2cb rg2ct
stack 98.0 $rg2ct 2 3 0.25
hwire metal3 $rg2ct 66.3 98.25 0.25            ;# g2c to the bar's stack
stack 66.6 $rg2ct 3 4
vwire metal4 66.6 $rg2ct $g2cy
stack 98.0 $rg2cb 2 3 0.25
hwire metal3 $rg2cb 97.75 104.48 0.25          ;# vb2c
hwire metal3 $g2cy 54.1 66.9                    ;# g2c to Cb2c's top plate
stack 54.4 $g2cy 3 4
vwire metal4 54.4 $g2cy 32.5
# s: to the port, and to the loop
rect metal3 89.8 26.3 104.48 27.9
hwire metal3 27.0 59.7 69.9
stack 60.0 27.0 3 4
vwire metal4 60.0 27.0 42.8
stack 60.0 42.5 3 4

# ======== loop and pull-ups under Cb2c
# PMOS row on a vdd n-well: strip bottoms at y = 37; even strips drain (Metal2 up), odd vdd
proc pcy {w} {expr {37.0 + $w/2.0 + 0.025}}
set mpus [mos pmos $mpus_w $lmin 1 6.0 [pcy $mpus_w] 100 0]
set mpu6 [mos pmos $mpu6_w $lmin 1 10.0 [pcy $mpu6_w] 100 0]
set m9a [mos pmos $m9_w $m9_l 1 15.0 [pcy $m9_w] 100 0]
set m9b [mos pmos $m9_w $m9_l 1 20.0 [pcy $m9_w] 100 0]
rect nwell 4.5 34.9 22.0 41.6
rect metal1 5.0 35.2 21.5 36.6               ;# vdd bus
ntap 5.5 35.7 19.0 36.1
foreach d [list $mpus $mpu6 $m9a $m9b] {strips_down $d 1 36.5}
stack 20.0 35.9 1 4
vwire metal4 20.0 3.6 35.9
stack 20.0 3.6 2 4
# en: Mpus and Mpu6 gates
set y [gate_bar $mpus 7.5];  stack 7.2 $y 1 4;  vwire metal4 7.2 33.0 $y
set y [gate_bar $mpu6 11.5]; stack 11.2 $y 1 4; vwire metal4 11.2 33.0 $y
stack 7.2 33.0 3 4; stack 11.2 33.0 3 4
hwire metal3 33.0 -1.58 11.5                    ;# en
# n9: M9a diode, M9b gate, M8a drain
set n9y [gate_bar $m9a 16.8]; stack 16.5 $n9y 1 3
gate_bar $m9b 21.8;           stack 21.5 $n9y 1 3
rect metal2 14.41 [expr {$n9y-0.2}] 16.8 [expr {$n9y+0.2}]
strips_up $mpus 0 42.8                           ;# Mpus drain to the s trunk
strips_up $mpu6 0 44.3                           ;# Mpu6 drain to the g6 trunk
strips_up $m9a 0 $n9y
strips_up $m9b 0 44.3                            ;# M9b drain to the g6 trunk
hwire metal3 $n9y 7.7 21.8
# M10: own n-well on g6 (source and well), vss drains up, gate s
set m10 [mos pmos $m10_w $lmin $m10_nf 34.0 [pcy $m10_w] 100 0]
rect nwell 31.6 34.9 36.4 41.3
rect metal1 32.0 35.2 35.2 36.6
ntap 32.8 35.7 35.0 36.1
strips_down $m10 1 36.5
stack 32.3 35.9 1 4
vwire metal4 32.3 35.9 44.0
stack 32.3 44.0 3 4
strips_up $m10 0 45.8
rect metal2 33.34 45.2 34.66 45.8
stack 34.0 45.5 2 5                              ;# vss: up to Cb2c's bottom plate
set y [gate_bar $m10 36.0]; stack 35.7 $y 1 4
vwire metal4 35.7 $y 42.5; stack 35.7 42.5 3 4
# NMOS pair M8a (n9, s8) and M8b (g6, vb6) over a p+ tap; sources t8 down, drains up
set ncy [expr {47.0 + $m8_w/2.0 + 0.025}]
set m8a [mos nmos $m8_w $m8_l $m8_nf 8.0 $ncy 100 0]
set m8b [mos nmos $m8_w $m8_l $m8_nf 14.0 $ncy 100 0]
ptap 6.9 45.0 15.8 45.3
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
# trunks: s, g6 (Metal3); drains reach them on Metal2
hwire metal3 42.5 5.445 60.3
hwire metal3 44.0 9.445 56.8
foreach {x y} {5.745 42.5 9.745 44.0 19.56 44.0 14.0 44.0} {
    rect via2 [expr {$x-0.2}] [expr {$y-0.3}] [expr {$x+0.2}] [expr {$y+0.3}]
}
# R8t (t8 to vss) and Rs8 (s to s8)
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
lassign [res rhigh $rhigh_w $rs8_l 24.0 50.0] rsb rst
stack 24.0 $rsb 2 4 0.25
vwire metal4 24.0 42.5 $rsb; stack 24.0 42.5 3 4
stack 24.0 $rst 2 4 0.25
vwire metal4 24.0 $rst 57.5; stack 24.0 57.5 3 4
hwire metal3 57.5 5.1 30.3                       ;# s8
vwire metal4 30.0 23.5 57.5; stack 30.0 57.5 3 4

# ======== MIM capacitors (Metal5 plates 1.2 um larger than the MIM), top plates on TopMetal1
cap $ca_wl 13.5 13.5                 ;# Ca   d6/vss: plate 0..27 x 0..27
cap $c6_wl 41.6 9.6                  ;# C6   g6/vdd: 32..51.2 x 0..19.2
cap $cs8_wl 37.1 24.5                ;# Cs8  s8/vss: 33..41.2 x 20.4..28.6
cap $cb2c_wl 26.4 56.4               ;# Cb2c g2c/vss: 0..52.8 x 30..82.8
cap $c2_wl 79.95 59.85               ;# C2   x/g2: 57..102.9 x 36.9..82.8
# d6: bus -> island -> Ca's top plate; port on the bottom edge
rect via3 27.9 16.1 29.6 18.2
rect via4 27.9 16.1 29.6 18.2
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
# g2: C2's bottom plate, a Metal5 tab below it
rect metal5 91.5 35.5 93.5 36.9
rect via4 91.7 35.6 93.3 36.6
# x: C2's top plate to the top edge
rect metal6 76.0 81.5 84.0 84.38
# vss: Cs8's plate joined to Cb2c's; Ca's and Cb2c's plates to the guard ring
rect metal5 36.0 28.6 38.0 30.0
foreach {y0 y1} {8.2 13.8 62.0 70.0} {
    rect metal1 -1.58 $y0 -0.3 $y1
    rect metal5 -0.9 $y0 0.0 $y1
    foreach v {via1 via2 via3 via4} {rect $v -0.9 $y0 -0.3 $y1}
}
# vdd: C6's bottom plate over the vdd bus; the port
foreach v {via2 via3 via4} {rect $v 32.1 3.0 32.5 4.2}
rect via2 2.2 3.0 4.0 4.4
rect metal3 -1.58 3.0 4.0 4.4

# ======== substrate guard ring (p+ tap, vss)
box values {*}$ring
sg13g2::subconn_guard_draw

# ======== ports, in the schematic's order, and the probed net d2
proc pin {name layer n x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    if {$n > 0} {port make $n}
}
pin x    metal6 1 76.0 83.5 84.0 84.38
pin s    metal3 2 103.5 26.3 104.48 27.9
pin d6   metal6 3 10.0 -1.58 17.0 -0.5
pin vb2  metal3 4 103.5 [expr {$rg2b-0.25}] 104.48 [expr {$rg2b+0.25}]
pin vb2c metal3 5 103.5 [expr {$rg2cb-0.25}] 104.48 [expr {$rg2cb+0.25}]
pin vb6  metal3 6 -1.58 55.7 -0.5 56.3
pin en   metal3 7 -1.58 32.7 -0.5 33.3
pin vdd  metal3 8 -1.58 3.0 -0.5 4.4
pin vss  metal1 9 72.0 -1.58 88.0 -0.5
pin d2   metal1 0 75.0 14.5 85.0 15.5

select top cell
puts "lna_aux: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
