# lna_boost layout (Magic, IHP SG13G2): the complementary gm-boosting inverter, its coupling and
# load capacitors, from the kit's generators, wired by hand with painted metal. Floorplan (um):
#
#   +--------------------------------------+-----------+ y = 55
#   | device row in a p+ guard ring (vss)  |   C3n     |
#   +--------------------------------------+ (x | g3n) |
#   |                                      +-----------+
#   |   CL3 (rl3 | vss), 44.7 x 44.7       |   C3p     |
#   |                                      | (x | g3p) |
#   +--------------------------------------+-----------+ y = 0
#   x = 0                                              x = 73.9
#
# Device row, left to right: Rg3p, RL3, Rf, then Msf and M3p in one n-well (tap on vdd), M3n
# beside M3p, Mpdr, Mpd3. M3n and M3p face each other with their drains on one short Metal2 bus
# r above the gates; RL3, Rf and Mpdr join that bus. Sources of the NMOS go down to the guard
# ring, those of M3p to the n-well tap. The gate lines g3n and g3p run on Metal4 to the coupling
# capacitors' bottom plates (Metal5); the CL3 bottom plate (Metal5) is vss, reached by via
# stacks from the guard ring, and its top plate (TopMetal1) is rl3. x joins the two coupling
# capacitors' top plates on TopMetal1.
# Ports: x on the right edge (TopMetal1); r, vdd, vss on the top edge; vb3n, vb3p on the left
# edge (the schematic's order x r vb3n vb3p vdd vss).
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/lna_boost.tcl       (writes build/layout/lna_boost.gds; `make layout` runs it)

# ---- sizes: design/lna_boost.spice (the generator's w is per finger)
set m3n  {w 5.5 l 0.13 nf 4}    ;# XM3n w=22u ng=4
set m3p  {w 6.0 l 0.13 nf 8}    ;# XM3p w=48u ng=8
set msf  {w 1.0 l 0.13 nf 1}    ;# XMsf w=1u
set mpd  {w 0.5 l 0.13 nf 1}    ;# XMpd3, XMpdr w=0.5u
set rhi  {w 0.5 l 6.7}          ;# XRf, XRg3p rhigh
set rl3  {w 4.0 l 1.6}          ;# XRL3 rppd
set c3   {w 25.8 l 25.8}        ;# XC3n, XC3p cap_cmim
set cl3  {w 44.7 l 44.7}        ;# XCL3 cap_cmim
# ---- drawing (um): placement and wire widths, no device size
set yc     49.5        ;# centre line of the device row
set ring   {0.3 44.4 26.5 54.8}  ;# guard ring centre lines
set top    55.0        ;# top edge (C3n's Metal5)
set vp     0.4         ;# via pad side
set rbus   {53.3 53.7} ;# Metal2 r bus
set g3p_y  {53.55 53.95} ;# Metal4 g3p track
set g3n_y  {54.3 54.7} ;# Metal4 g3n track
set vb3n_y {44.9 45.2} ;# Metal3 vb3n bus
set cell lna_boost
set out build/layout/$cell.gds

units microns
snap internal

proc rect {x0 y0 x1 y1 layer} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}
# A via stack from metal FROM up to metal TO, a square pad of side S centred on (x, y).
proc stack {x y from to {s 0.4}} {
    set h [expr {$s / 2.0}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint metal$from
    for {set i $from} {$i < $to} {incr i} {paint via$i}
}
# Place DEV with its diffusion's centre at (x, y): the generator's origin sits off that centre
# when the gate contacts are on one side only (off: the diffusion centre's y in the cell).
proc place {dev x y {orient 0} {off 0}} {
    if {$orient eq "90"} {set x [expr {$x - $off}]} else {set y [expr {$y - $off}]}
    box values $x $y $x $y
    getcell $dev $orient child 0 0 parent $x $y
}

# ---- devices (MOS without guard, gate contacts on top; the inner strips of the multi-finger
# ---- devices, the generator's sources, carry Via1 and become the drains on r)
set common {guard 0 topc 1 botc 0 viagate 0 viadrn 0}
set dev(m3n) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$m3n {*}$common viasrc 100]
set dev(m3p) [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$m3p {*}$common viasrc 100]
set dev(msf) [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$msf {*}$common viasrc 0]
set dev(mpd) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mpd {*}$common viasrc 0]
set dev(rhi) [magic::gencell_makecell sg13g2::rhigh {*}$rhi bar 0 guard 0]
set dev(rl3) [magic::gencell_makecell sg13g2::rppd {*}$rl3 bar 0 guard 0]
set dev(c3)  [magic::gencell_makecell sg13g2::cap_cmim {*}$c3]
set dev(cl3) [magic::gencell_makecell sg13g2::cap_cmim {*}$cl3]

source scripts/layout_util.tcl   ;# layer_bbox
# Strip and pad geometry of the generator's multi-finger devices (read off its GDS): strips on a
# 0.51 um pitch centred on the device, strip Metal1 to 0.07 um inside the diffusion's ends, gate
# pads 0.14 to 0.30 um beyond the diffusion. Returns the left strip's x, the pitch, the strip's y
# range and the pad's y range.
proc mos_geom {w nf} {
    set p 0.51
    set hw [expr {$w / 2.0}]
    return [list [expr {-$nf * $p / 2.0}] $p [expr {-$hw + 0.07}] [expr {$hw - 0.07}] \
                [expr {$hw + 0.14}] [expr {$hw + 0.30}]]
}
foreach {k d} {m3n ndiff m3p pdiff msf pdiff mpd ndiff} {
    set bb [layer_bbox $dev($k) $d -10 -10 10 10]
    set off($k) [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
}
set nfn [dict get $m3n nf]
set nfp [dict get $m3p nf]
lassign [mos_geom [dict get $m3n w] $nfn] n_x0 n_p n_sy0 n_sy1 n_py0 n_py1
lassign [mos_geom [dict get $m3p w] $nfp] p_x0 p_p p_sy0 p_sy1 p_py0 p_py1
set sw 0.26   ;# strip and pad width (kit contact row)

load $cell
lassign $ring rx0 ry0 rx1 ry1
lassign $rbus rb0 rb1

# ---- capacitors: CL3 under the device row's left, C3p and C3n stacked on the right
set cl_h [expr {[dict get $cl3 w] / 2.0 + 0.6}]   ;# half side of the bottom plate (Metal5)
set c3_h [expr {[dict get $c3 w] / 2.0 + 0.6}]
set clx $cl_h; set cly $cl_h
set c3x [expr {2.0 * $cl_h + 1.0 + $c3_h}]
set c3py $c3_h
set c3ny [expr {$top - $c3_h}]
place $dev(cl3) $clx $cly
place $dev(c3) $c3x $c3py
place $dev(c3) $c3x $c3ny
set right [expr {$c3x + $c3_h}]

# ---- M3p (n-well with Msf, tap below) and M3n, side by side
set xp 14.5
set xn 19.5
place $dev(m3p) $xp $yc 0 $off(m3p)
place $dev(m3n) $xn $yc 0 $off(m3n)
# n-well over M3p and Msf, a vdd tap row under M3p
rect 9.9 45.1 17.3 53.0 nwell
rect 12.3 45.6 16.7 45.85 nsc
rect 12.23 45.53 16.77 45.92 nsd
rect 12.2 45.5 17.2 45.95 metal1
# M3p: even strips to the tap (vdd), odd strips on Metal2 up to r, gates bridged on top
for {set i 0} {$i <= $nfp} {incr i} {
    set sx [expr {$xp + $p_x0 + $i * $p_p}]
    if {$i % 2 == 0} {
        rect [expr {$sx - $sw/2}] 45.6 [expr {$sx + $sw/2}] [expr {$yc + $p_sy0}] metal1
    } else {
        rect [expr {$sx - $sw/2}] [expr {$yc + $p_sy0}] [expr {$sx + $sw/2}] $rb1 metal2
    }
}
set gr [expr {$xp - $p_x0 - $p_p / 2.0 + $sw / 2.0}]
rect 12.0 [expr {$yc + $p_py0}] $gr [expr {$yc + $p_py0 + 0.32}] metal1
stack 12.2 [expr {$yc + $p_py0 + 0.2}] 1 3
rect 12.05 [expr {$yc + $p_py0}] 12.35 [lindex $g3p_y 1] metal3
stack 12.2 [expr {([lindex $g3p_y 0] + [lindex $g3p_y 1]) / 2.0}] 3 4
# M3n: even strips down to the guard ring (vss), odd strips on Metal2 up to r
for {set i 0} {$i <= $nfn} {incr i} {
    set sx [expr {$xn + $n_x0 + $i * $n_p}]
    if {$i % 2 == 0} {
        rect [expr {$sx - $sw/2}] $ry0 [expr {$sx + $sw/2}] [expr {$yc + $n_sy0}] metal1
    } else {
        rect [expr {$sx - $sw/2}] [expr {$yc + $n_sy0}] [expr {$sx + $sw/2}] $rb1 metal2
    }
}
set gl [expr {$xn + $n_x0 + $n_p / 2.0 - $sw / 2.0}]
rect $gl [expr {$yc + $n_py0}] 21.2 [expr {$yc + $n_py0 + 0.32}] metal1
stack 21.0 [expr {$yc + $n_py0 + 0.2}] 1 3
rect 20.85 [expr {$yc + $n_py0}] 21.15 [lindex $g3n_y 1] metal3
stack 21.0 [expr {([lindex $g3n_y 0] + [lindex $g3n_y 1]) / 2.0}] 3 4
# vdd: a stack on the tap row, Metal3 up to the top edge
stack 17.0 45.725 1 3
rect 16.85 45.525 17.15 $top metal3
set vdd_lbl [list 16.85 [expr {$top - 0.4}] 17.15 $top]

# ---- the small switches, turned so that drain is up, source down, gate pad to the side:
# ---- Msf (gate to the right), Mpdr and Mpd3 (gate to the right)
set ymsf 51.6
place $dev(msf) 10.6 $ymsf 90 $off(msf)
# Msf drain (top strip) rf1, source (bottom strip) g3n, gate vb3n
rect 10.4 [expr {$ymsf + 0.125}] 10.8 [expr {$ymsf + 0.525}] via1
rect 10.47 [expr {$ymsf - 0.9}] 10.73 [expr {$ymsf - 0.125}] metal1
stack 10.6 [expr {$ymsf - 1.0}] 1 3
rect 10.45 [expr {$ymsf - 1.0}] 10.75 [lindex $g3n_y 1] metal3
stack 10.6 [expr {([lindex $g3n_y 0] + [lindex $g3n_y 1]) / 2.0}] 3 4
rect 11.24 [expr {$ymsf - 0.13}] 11.9 [expr {$ymsf + 0.13}] metal1
stack 11.75 $ymsf 1 3
rect 11.6 [lindex $vb3n_y 0] 11.9 $ymsf metal3
foreach {xm role} {22.3 r 24.5 g3n} {
    place $dev(mpd) $xm $yc 90 $off(mpd)
    # source (bottom strip) down to the ring
    rect [expr {$xm - 0.13}] $ry0 [expr {$xm + 0.13}] [expr {$yc - 0.125}] metal1
    # gate pad to the right, via to Metal3, down to vb3n
    rect [expr {$xm + 0.39}] [expr {$yc - 0.13}] [expr {$xm + 1.05}] [expr {$yc + 0.13}] metal1
    stack [expr {$xm + 0.85}] $yc 1 3
    rect [expr {$xm + 0.7}] [lindex $vb3n_y 0] [expr {$xm + 1.0}] $yc metal3
    if {$role eq "r"} {
        rect [expr {$xm - 0.13}] [expr {$yc + 0.125}] [expr {$xm + 0.13}] $rb1 metal1
        stack $xm [expr {($rb0 + $rb1) / 2.0}] 1 2
    } else {
        rect [expr {$xm - 0.13}] [expr {$yc + 0.125}] [expr {$xm + 0.13}] [expr {$yc + 0.9}] metal1
        stack $xm [expr {$yc + 0.8}] 1 3
        rect [expr {$xm - 0.15}] [expr {$yc + 0.8}] [expr {$xm + 0.15}] [lindex $g3n_y 1] metal3
        stack $xm [expr {([lindex $g3n_y 0] + [lindex $g3n_y 1]) / 2.0}] 3 4
    }
}

# ---- resistors: Rg3p (g3p top, vb3p bottom), RL3 (r top, rl3 bottom), Rf (r top, rf1 bottom)
set xrg 1.4; set xrl 4.6; set xrf 8.2; set yrl 50.2
place $dev(rhi) $xrg $yc
place $dev(rl3) $xrl $yrl
place $dev(rhi) $xrf $yc
set rh [lindex [layer_bbox $dev(rhi) metal1 -1 0 1 10] 3]   ;# head's Metal1 top
set rhead [expr {$rh - 0.145}]                                ;# head centre
set lh [expr {[lindex [layer_bbox $dev(rl3) metal1 -3 0 3 10] 3] - 0.145}]
load $cell
# Rg3p: top head up to the g3p track, bottom head to vb3p on the left edge
set yg3p [expr {([lindex $g3p_y 0] + [lindex $g3p_y 1]) / 2.0}]
rect [expr {$xrg - 0.2}] [expr {$yc + $rhead}] [expr {$xrg + 0.2}] $yg3p metal1
stack $xrg $yg3p 1 4
rect [expr {$xrg - 0.2}] [expr {$yc + $rhead}] [expr {$xrg + 0.2}] $yg3p metal2
stack $xrg [expr {$yc - $rhead}] 1 2
rect 0.0 [expr {$yc - $rhead - 0.2}] $xrg [expr {$yc - $rhead + 0.2}] metal2
set vb3p_lbl [list 0.0 [expr {$yc - $rhead - 0.2}] 0.4 [expr {$yc - $rhead + 0.2}]]
# RL3: top head up to r, bottom head down to the rl3 stack and TopMetal1 onto CL3's top plate
rect [expr {$xrl - 0.2}] [expr {$yrl + $lh}] [expr {$xrl + 0.2}] $rb1 metal1
stack $xrl [expr {($rb0 + $rb1) / 2.0}] 1 2
set yst 47.3
rect [expr {$xrl - 0.2}] $yst [expr {$xrl + 0.2}] [expr {$yrl - $lh}] metal1
stack $xrl $yst 1 5 0.5
box values [expr {$xrl - 0.5}] [expr {$yst - 0.5}] [expr {$xrl + 0.5}] [expr {$yst + 0.5}]
paint metal5
box values [expr {$xrl - 0.4}] [expr {$yst - 0.4}] [expr {$xrl + 0.4}] [expr {$yst + 0.4}]
paint via5
rect [expr {$xrl - 0.82}] 44.0 [expr {$xrl + 0.82}] [expr {$yst + 0.82}] metal6
# Rf: top head up to r, bottom head rf1 on Metal2 up to Msf's drain
rect [expr {$xrf - 0.2}] [expr {$yc + $rhead}] [expr {$xrf + 0.2}] $rb1 metal1
stack $xrf [expr {($rb0 + $rb1) / 2.0}] 1 2
rect [expr {$xrf - 0.2}] [expr {$yc + $rhead}] [expr {$xrf + 0.2}] $rb1 metal2
stack $xrf [expr {$yc - $rhead}] 1 2
rect [expr {$xrf - 0.2}] [expr {$yc - $rhead}] [expr {$xrf + 0.2}] [expr {$ymsf + 0.525}] metal2
rect [expr {$xrf - 0.2}] [expr {$ymsf + 0.125}] 10.8 [expr {$ymsf + 0.525}] metal2
set rf1_lbl [list [expr {$xrf - 0.2}] [expr {$ymsf - 1.0}] [expr {$xrf + 0.2}] [expr {$ymsf}]]

# ---- r bus (Metal2), from RL3 to Mpdr, and its port stub up to the top edge
rect [expr {$xrl - 0.2}] $rb0 22.5 $rb1 metal2
rect 17.6 $rb0 18.0 $top metal2
set r_lbl [list 17.6 [expr {$top - 0.4}] 18.0 $top]

# ---- g3p: Metal4 from Rg3p over the row, down the gap beside CL3, onto C3p's bottom plate
set gx [expr {2.0 * $cl_h + 0.5}]
rect [expr {$xrg - 0.2}] [lindex $g3p_y 0] [expr {$gx + 0.2}] [lindex $g3p_y 1] metal4
rect [expr {$gx - 0.2}] [expr {$c3py - 0.2}] [expr {$gx + 0.2}] [lindex $g3p_y 1] metal4
rect [expr {$gx - 0.2}] [expr {$c3py - 0.2}] [expr {$gx + 1.0}] [expr {$c3py + 0.2}] metal4
stack [expr {$gx + 0.85}] $c3py 4 5
# ---- g3n: Metal4 from Msf over the row onto C3n's bottom plate
rect 10.4 [lindex $g3n_y 0] [expr {$gx + 1.0}] [lindex $g3n_y 1] metal4
stack [expr {$gx + 0.85}] [expr {([lindex $g3n_y 0] + [lindex $g3n_y 1]) / 2.0}] 4 5
set g3n_lbl [list 10.4 [lindex $g3n_y 0] 11.0 [lindex $g3n_y 1]]

# ---- vb3n bus (Metal3) from the left edge under the row
rect 0.0 [lindex $vb3n_y 0] 25.55 [lindex $vb3n_y 1] metal3
set vb3n_lbl [list 0.0 [lindex $vb3n_y 0] 0.4 [lindex $vb3n_y 1]]

# ---- x: TopMetal1 joining the coupling capacitors' top plates, out to the right edge
rect [expr {$c3x - 4.0}] [expr {$c3py + 10.0}] [expr {$c3x + 4.0}] [expr {$c3ny - 10.0}] metal6
rect [expr {$right - 2.0}] [expr {$c3ny - 4.0}] $right [expr {$c3ny + 4.0}] metal6
set x_lbl [list [expr {$right - 0.5}] [expr {$c3ny - 4.0}] $right [expr {$c3ny + 4.0}]]

# ---- guard ring (vss), stacks from it to CL3's bottom plate, vss port on its top side
box values $rx0 $ry0 $rx1 $ry1
sg13g2::subconn_guard_draw
foreach sx {3.0 13.0 23.5} {stack $sx $ry0 1 5}
rect 24.6 [expr {$ry1 - 0.1}] 26.0 $top metal1
set vss_lbl [list 24.6 [expr {$top - 0.3}] 26.0 $top]

# ---- ports, in the schematic's order: x r vb3n vb3p vdd vss; labelled inner nets rf1, g3n
set n 0
foreach {name layer lbl} [list x metal6 $x_lbl r metal2 $r_lbl vb3n metal3 $vb3n_lbl \
        vb3p metal2 $vb3p_lbl vdd metal3 $vdd_lbl vss metal1 $vss_lbl] {
    box values {*}$lbl
    label $name c $layer
    port make [incr n]
}
box values {*}$rf1_lbl
label rf1 c metal2
box values {*}$g3n_lbl
label g3n c metal4

select top cell
puts "lna_boost: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
