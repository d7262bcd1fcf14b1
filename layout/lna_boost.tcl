# lna_boost layout (Magic, IHP SG13G2): the complementary gm-boosting inverter, its coupling and
# load capacitors, from the kit's generators, wired by hand with painted metal. Floorplan (um):
#
#   +---------------------------+-------+------------+ y = 45.9
#   |                           | Rg3p  |    C3p     |
#   |                           | RL3   | (x | g3p)  |
#   |    CL3 (rl3 | vss)        | M3p   |            |
#   |    44.7 x 44.7            | r bus +------------+ y = 26.4
#   |                           | M3n   |    C3n     |
#   |                           | Msf.. | (x | g3n)  |
#   |                           +-------+            |
#   |                           |       +------------+ y = 6.3
#   +---------------------------+-------------------- y = 0
#   x = 0                  45.9   ring 46.05-54.55   55.55-75.05
#
# The devices stand in one narrow column between CL3 and the two coupling capacitors, inside a
# p+ guard ring (vss), as an inverter drawn upright: M3p on top (gate pads up, n-well tap row
# under it), M3n below it (gate pads down), and their drains meet on one short Metal2 bus r
# between them. Each gate bar runs straight out to its own coupling capacitor: g3p at M3p's top
# to C3p's bottom plate, g3n at M3n's foot to C3n's bottom plate, each by one via stack and a
# short Metal5 tab, so that no gate line runs beside r or over another net. RL3 and Rg3p sit
# above M3p's gate bar; Rf, Msf (in an n-well of its own, tapped from the vdd line), Mpd3 and
# Mpdr round M3n. The CL3 bottom plate (Metal5) is vss, joined to the ring's left side; its top
# plate (TopMetal1) is rl3, reached from RL3's far head. x joins the coupling capacitors' top
# plates on TopMetal1 at the right edge. Nothing but substrate lies under the MIM plates.
# Ports: x on the right edge (TopMetal1); r, vdd, vss, vb3p on the top edge; vb3n on the bottom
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
set c3   {w 18.3 l 18.3}        ;# XC3n, XC3p cap_cmim
set cl3  {w 44.7 l 44.7}        ;# XCL3 cap_cmim
# ---- drawing (um): placement and wire widths, no device size
set top    45.9        ;# top edge (CL3's and C3p's Metal5)
set ring   {46.2 14.6 54.4 45.6}  ;# guard ring centre lines
set xp     50.35       ;# M3p centre (strips on 0.51 um from 48.31)
set yp     30.06       ;# M3p diffusion centre
set xn     51.8        ;# M3n centre
set yn     21.75       ;# M3n diffusion centre
set rbus   {24.96 25.36} ;# Metal2 r bus
set xstk   53.5        ;# via stacks of the gate bars to the plates
set xvdd   47.2        ;# Metal3 vdd line
set xr     50.86       ;# Metal3 r line, over M3p's drain strip 5
set yl3    36.5        ;# RL3 centre (turned); its rl3 stack at x = 48.0
set xrf    47.3        ;# Rf, beside M3n
set xmsf   49.0        ;# Msf diffusion centre
set ymsf   17.9
set xpd3   51.3        ;# Mpd3, under M3n's gate bar
set ypd3   16.9
set xpdr   49.0        ;# Mpdr, under the r bus
set ypdr   23.9
set ycl    {16.0 21.0 30.0 40.0 44.5} ;# stacks from the ring to CL3's bottom plate
set cgap   1.0         ;# ring to the coupling plates' Metal5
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
# when the gate contacts are on one side only (off: the diffusion centre's y in the cell). A
# device turned by 90 (gate to the right) or 270 (gate to the left) takes the offset in x.
proc place {dev x y {orient 0} {off 0}} {
    switch -- $orient {
        90  {set x [expr {$x - $off}]}
        270 {set x [expr {$x + $off}]}
        default {set y [expr {$y - $off}]}
    }
    box values $x $y $x $y
    getcell $dev $orient child 0 0 parent $x $y
}
# n+ tap (vdd in an n-well): contact on the box, implant and Metal1 grown 0.07 um.
proc ntap {x0 y0 x1 y1} {
    rect $x0 $y0 $x1 $y1 nsc
    rect [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] nsd
    rect [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] metal1
}

# ---- devices. M3p: gate pads on top, drains (the generator's sources, odd strips) with Via1 at
# ---- the bottom end only; M3n: gate pads at the foot, drains' Via1 at the top end, sources'
# ---- (even strips) at the foot. The switches: one finger, gate pad on one side.
set dev(m3p) [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$m3p guard 0 topc 1 botc 0 \
    viagate 0 viasrc +15 viadrn 0]
set dev(m3n) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$m3n guard 0 topc 0 botc 1 \
    viagate 0 viasrc -15 viadrn +15]
set one {guard 0 topc 1 botc 0 viagate 0 viadrn 0 viasrc 0}
set dev(msf) [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$msf {*}$one]
set dev(mpd) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mpd {*}$one]
set dev(rhi) [magic::gencell_makecell sg13g2::rhigh {*}$rhi bar 0 guard 0]
set dev(rl3) [magic::gencell_makecell sg13g2::rppd {*}$rl3 bar 0 guard 0]
set dev(c3)  [magic::gencell_makecell sg13g2::cap_cmim {*}$c3]
set dev(cl3) [magic::gencell_makecell sg13g2::cap_cmim {*}$cl3]

source scripts/layout_util.tcl   ;# layer_bbox
foreach {k d} {m3n ndiff m3p pdiff msf pdiff mpd ndiff} {
    set bb [layer_bbox $dev($k) $d -10 -10 10 10]
    set off($k) [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
}
# Strips of the generator's multi-finger devices (read off its GDS): 0.51 um pitch centred on
# the device, Metal1 0.26 um wide to 0.07 um inside the diffusion's ends; gate pads 0.14 to
# 0.30 um beyond the diffusion; Via1 over 15 % of a strip at one end: from 0.175 to 1.055 um
# inside the diffusion's end.
set pitch 0.51
set sw 0.26
proc strip_x {xc nf i} { return [expr {$xc + ($i - $nf / 2.0) * $::pitch}] }
set nfp [dict get $m3p nf]
set nfn [dict get $m3n nf]
set hwp [expr {[dict get $m3p w] / 2.0}]
set hwn [expr {[dict get $m3n w] / 2.0}]
set rh  [lindex [layer_bbox $dev(rhi) metal1 -1 0 1 10] 3]   ;# rhigh head Metal1 top

load $cell
lassign $ring rx0 ry0 rx1 ry1
lassign $rbus rb0 rb1

# ---- capacitors: CL3 on the left; C3p over C3n on the right, C3p's top on the top edge
set cl_h [expr {[dict get $cl3 w] / 2.0 + 0.6}]   ;# half side of the bottom plate (Metal5)
set c3_h [expr {[dict get $c3 w] / 2.0 + 0.6}]
set c3_t [expr {[dict get $c3 w] / 2.0 - 0.2}]     ;# half side of the top plate (TopMetal1)
place $dev(cl3) $cl_h $cl_h
set c3x  [expr {$rx1 + 0.15 + $cgap + $c3_h}]
set c3py [expr {$top - $c3_h}]
set c3ny [expr {$c3py - 2.0 * $c3_h - 0.6}]
place $dev(c3) $c3x $c3py
place $dev(c3) $c3x $c3ny
set right [expr {$c3x + $c3_h}]

# ---- M3p in its n-well, the vdd tap row under it
place $dev(m3p) $xp $yp 0 $off(m3p)
set ytap [expr {$yp - $hwp - 0.55 - 0.225}]         ;# tap row centre
set nw_p [list [expr {$xp - 2.5}] [expr {$rb1 + 0.3}] [expr {$xp + 2.5}] [expr {$yp + $hwp + 0.31}]]
rect {*}$nw_p nwell
ntap [expr {$xp - 2.0}] [expr {$ytap - 0.125}] [expr {$xp + 2.0}] [expr {$ytap + 0.125}]
rect [expr {$xvdd - 0.2}] [expr {$ytap - 0.225}] [expr {$xp - 2.0}] [expr {$ytap + 0.225}] metal1
stack $xvdd $ytap 1 3
# sources (even strips) down to the tap row on Metal1; drains (odd) on Metal2 down to the r bus
for {set i 0} {$i <= $nfp} {incr i} {
    set sx [strip_x $xp $nfp $i]
    if {$i % 2 == 0} {
        rect [expr {$sx - $sw/2}] [expr {$ytap}] [expr {$sx + $sw/2}] [expr {$yp - $hwp + 0.07}] metal1
    } else {
        rect [expr {$sx - $sw/2}] $rb0 [expr {$sx + $sw/2}] [expr {$yp - $hwp + 0.2}] metal2
    }
}
# gate bar over the pads, out to the g3p stack
set gp0 [expr {$yp + $hwp + 0.14}]
set gp1 [expr {$gp0 + 0.32}]
rect [expr {[strip_x $xp $nfp 0] + 0.1}] $gp0 [expr {$xstk + 0.2}] $gp1 metal1
set yg3p [expr {($gp0 + $gp1) / 2.0}]
stack $xstk $yg3p 1 5

# ---- M3n: drains (odd strips) up to the r bus on Metal2, sources (even) down on Metal2 to the
# ---- ring's foot, across the gate bar
place $dev(m3n) $xn $yn 0 $off(m3n)
set gn1 [expr {$yn - $hwn - 0.14}]
set gn0 [expr {$gn1 - 0.32}]
set yg3n [expr {($gn0 + $gn1) / 2.0}]
for {set i 0} {$i <= $nfn} {incr i} {
    set sx [strip_x $xn $nfn $i]
    if {$i % 2 == 1} {
        rect [expr {$sx - $sw/2}] [expr {$yn + $hwn - 1.1}] [expr {$sx + $sw/2}] $rb1 metal2
    } else {
        rect [expr {$sx - $sw/2}] [expr {$ry0 - 0.2}] [expr {$sx + $sw/2}] [expr {$yn - $hwn + 1.0}] metal2
        stack $sx $ry0 1 2
    }
}
rect [expr {$xmsf - 0.1}] $gn0 [expr {$xstk + 0.2}] $gn1 metal1
stack $xstk $yg3n 1 5

# ---- r bus (Metal2), from Rf's head to M3n's last drain
rect [expr {$xrf - 0.3}] $rb0 [expr {[strip_x $xn $nfn 3] + 0.13}] $rb1 metal2

# ---- the Metal5 tabs from the gate stacks to the coupling capacitors' bottom plates
set c3l [expr {$c3x - $c3_h}]
rect [expr {$xstk - 0.3}] [expr {$yg3p - 0.3}] [expr {$c3l + 0.1}] [expr {$yg3p + 0.3}] metal5
rect [expr {$xstk - 0.3}] [expr {$yg3n - 0.3}] [expr {$c3l + 0.1}] [expr {$yg3n + 0.3}] metal5

# ---- Rg3p over M3p's gate bar: lower head g3p on the bar, upper head vb3p to the top edge
set xrg [expr {$xp + 1.95}]
set yrg [expr {$gp1 + 0.34 + $rh}]
place $dev(rhi) $xrg $yrg
load $cell
rect [expr {$xrg - 0.23}] $gp0 [expr {$xrg + 0.23}] [expr {$yrg - $rh + 0.29}] metal1
rect [expr {$xrg - 0.2}] [expr {$yrg - $rh - 0.04}] [expr {$xrg + 0.2}] [expr {$yrg - $rh + 0.4}] metal2
rect [expr {$xrg - 0.2}] [expr {$yrg + $rh - 0.33}] [expr {$xrg + 0.2}] $top metal2
set vb3p_lbl [list [expr {$xrg - 0.2}] [expr {$top - 0.4}] [expr {$xrg + 0.2}] $top]

# ---- RL3 turned (heads left and right) over M3p's gate bar: right head r on the r line, left
# ---- head rl3 to a stack up to TopMetal1 and onto CL3's top plate
set xl3 [expr {$xr - 1.04}]
place $dev(rl3) $xl3 $yl3 90
load $cell
rect [expr {$xr - 0.2}] [expr {$yl3 - 0.2}] [expr {$xr + 0.2}] [expr {$yl3 + 0.2}] via2
set xst 48.0
rect $xst [expr {$yl3 - 0.2}] [expr {$xl3 - 0.9}] [expr {$yl3 + 0.2}] metal1
stack $xst $yl3 1 5 0.5
rect [expr {$xst - 0.5}] [expr {$yl3 - 0.5}] [expr {$xst + 0.5}] [expr {$yl3 + 0.5}] metal5
rect [expr {$xst - 0.4}] [expr {$yl3 - 0.4}] [expr {$xst + 0.4}] [expr {$yl3 + 0.4}] via5
rect [expr {2.0 * $cl_h - 1.5}] [expr {$yl3 - 0.82}] [expr {$xst + 0.82}] [expr {$yl3 + 0.82}] metal6

# ---- r line (Metal3): from the r bus up over M3p's drain strip to RL3 and the top edge
stack $xr [expr {($rb0 + $rb1) / 2.0}] 2 3
rect [expr {$xr - 0.15}] $rb0 [expr {$xr + 0.15}] $top metal3
set r_lbl [list [expr {$xr - 0.15}] [expr {$top - 0.4}] [expr {$xr + 0.15}] $top]

# ---- vdd line (Metal3): from the tap row up to the top edge and down to Msf's tap
set ytapf [expr {$ymsf - 1.55}]
rect [expr {$xvdd - 0.15}] $ytapf [expr {$xvdd + 0.15}] $top metal3
set vdd_lbl [list [expr {$xvdd - 0.15}] [expr {$top - 0.4}] [expr {$xvdd + 0.15}] $top]

# ---- Rf beside M3n: upper head r on the r bus, lower head rf1 to Msf
set yrf [expr {$rb0 + 0.045 - $rh + 0.29}]
place $dev(rhi) $xrf $yrf
load $cell
set yrf1 [expr {$yrf - $rh + 0.145}]                 ;# lower head centre

# ---- Msf (n-well of its own, tap under it), gate pad on top turned to the right (orient 90):
# ---- upper strip g3n up to the gate bar, lower strip rf1 to Rf, gate vb3n
place $dev(msf) $xmsf $ymsf 90 $off(msf)
rect [expr {$xmsf - 0.9}] [expr {$ytapf - 0.6}] [expr {$xmsf + 0.9}] [expr {$ymsf + 0.8}] nwell
ntap [expr {$xmsf - 0.5}] [expr {$ytapf - 0.125}] [expr {$xmsf + 0.3}] [expr {$ytapf + 0.125}]
rect $xvdd [expr {$ytapf - 0.2}] [expr {$xmsf - 0.4}] [expr {$ytapf + 0.2}] metal3
stack [expr {$xmsf - 0.4}] $ytapf 1 3
rect [expr {$xmsf - 0.13}] [expr {$ymsf + 0.125}] [expr {$xmsf + 0.13}] $gn1 metal1
rect $xrf [expr {$ymsf - 0.385}] [expr {$xmsf + 0.1}] [expr {$ymsf - 0.125}] metal1
rect [expr {$xrf - 0.23}] [expr {$ymsf - 0.385}] [expr {$xrf + 0.23}] [expr {$yrf1 + 0.145}] metal1
rect [expr {$xrf - 0.2}] [expr {$yrf1 - 0.185}] [expr {$xrf + 0.2}] [expr {$yrf1 + 0.3}] metal2
set rf1_lbl [list [expr {$xrf + 0.3}] [expr {$ymsf - 0.385}] [expr {$xrf + 0.9}] [expr {$ymsf - 0.125}]]
# gate: pad to the right, via to Metal3 on the vb3n line
set xvb [expr {$xmsf + 1.05}]
rect [expr {$xmsf + 0.64}] [expr {$ymsf - 0.13}] $xvb [expr {$ymsf + 0.13}] metal1
stack $xvb $ymsf 1 3

# ---- Mpd3 (g3n to vss) under M3n's gate bar, gate to the left (orient 270): upper strip up to
# ---- the bar, lower strip down to the ring (joined to M3n's source stack there), gate on the
# ---- vb3n line
place $dev(mpd) $xpd3 $ypd3 270 $off(mpd)
rect [expr {$xpd3 - 0.13}] [expr {$ypd3 + 0.125}] [expr {$xpd3 + 0.13}] $gn1 metal1
rect [expr {$xpd3 - 0.13}] [expr {$ry0}] [expr {$xpd3 + 0.13}] [expr {$ypd3 - 0.125}] metal1
rect [expr {$xpd3 - 0.13}] [expr {$ry0 - 0.2}] [expr {$xn + 0.2}] [expr {$ry0 + 0.2}] metal1
rect $xvb [expr {$ypd3 - 0.13}] [expr {$xpd3 - 0.39}] [expr {$ypd3 + 0.13}] metal1
stack $xvb $ypd3 1 3
# ---- Mpdr (r to vss) under the r bus, gate to the right (orient 90): upper strip up to the r
# ---- bus, lower strip on Metal1 across Rf to the ring's left side, gate on the vb3n line
place $dev(mpd) $xpdr $ypdr 90 $off(mpd)
rect [expr {$xpdr - 0.13}] [expr {$ypdr + 0.125}] [expr {$xpdr + 0.13}] $rb1 metal1
stack $xpdr [expr {($rb0 + $rb1) / 2.0}] 1 2
rect $rx0 [expr {$ypdr - 0.385}] [expr {$xpdr + 0.1}] [expr {$ypdr - 0.125}] metal1
rect [expr {$xpdr + 0.39}] [expr {$ypdr - 0.13}] $xvb [expr {$ypdr + 0.13}] metal1
stack $xvb $ypdr 1 3

# ---- vb3n line (Metal3), down to the bottom edge
rect [expr {$xvb - 0.15}] 0.0 [expr {$xvb + 0.15}] $ypdr metal3
set vb3n_lbl [list [expr {$xvb - 0.15}] 0.0 [expr {$xvb + 0.15}] 0.4]

# ---- x: TopMetal1 joining the coupling capacitors' top plates at the right edge
rect [expr {$right - 2.0}] [expr {$c3ny + $c3_t - 2.0}] $right [expr {$c3py - $c3_t + 2.0}] metal6
set x_lbl [list [expr {$right - 0.5}] [expr {$c3ny + $c3_t}] $right [expr {$c3py - $c3_t}]]

# ---- guard ring (vss), stacks from its left side to CL3's bottom plate, vss port on the top
box values $rx0 $ry0 $rx1 $ry1
sg13g2::subconn_guard_draw
foreach sy $ycl {
    stack $rx0 $sy 1 5
    rect [expr {2.0 * $cl_h - 0.1}] [expr {$sy - 0.3}] [expr {$rx0 + 0.2}] [expr {$sy + 0.3}] metal5
}
rect [expr {$rx1 - 0.8}] [expr {$ry1 - 0.08}] [expr {$rx1 + 0.08}] $top metal1
set vss_lbl [list [expr {$rx1 - 0.8}] [expr {$top - 0.3}] [expr {$rx1 + 0.08}] $top]

# ---- ports, in the schematic's order: x r vb3n vb3p vdd vss; labelled inner nets rf1, g3n
set n 0
foreach {name layer lbl} [list x metal6 $x_lbl r metal3 $r_lbl vb3n metal3 $vb3n_lbl \
        vb3p metal2 $vb3p_lbl vdd metal3 $vdd_lbl vss metal1 $vss_lbl] {
    box values {*}$lbl
    label $name c $layer
    port make [incr n]
}
box values {*}$rf1_lbl
label rf1 c metal1
box values [expr {$xstk + 0.3}] [expr {$yg3n - 0.3}] [expr {$xstk + 0.9}] [expr {$yg3n + 0.3}]
label g3n c metal5

select top cell
puts "lna_boost: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
