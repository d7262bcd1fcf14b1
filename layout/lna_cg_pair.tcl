# lna_cg_pair layout (Magic, IHP SG13G2): the complementary CG input pair, its DC blocks, gate
# coupling caps, bias and load resistors, and C_A, from the kit's generators, wired by hand.
# Floorplan (y up; MIM plates: bottom on Metal5, top on TopMetal1), 55 x 77.5 um:
#
#   +-------------+-------------+ y = 77.5
#   | CINn        | CINp        |   x joins the two top plates over the 1 um gap
#   | (x | pn)    | (x | pp)    |
#   +-------------+-------------+ y = 50.5
#   | devices     | CA          |   q: CA's top plate at the right edge
#   |             | (q | a)     |
#   +---------+---+-----+-------+ y = 21 (Cg row's top 19.5)
#   | Cg1n    | Cg1p    |           r joins the two top plates over the 1 um gap
#   | (r|g1n) | (r|g1p) |
#   +---------+---------+         y = 0
#   x = 0     19.5      40      55   (row 1 and CA split at 27 / 28)
#
# Every plate's bottom-plate net meets the device area at the plate's edge, so no run crosses
# the block: pn and pp leave CINn's and CINp's bottom edges, a and q enter C_A at its left edge,
# g1n and g1p leave Cg1n's and Cg1p's top edges. Nothing is drawn under a plate. The 2.5 um gap
# under row 1 and the 1.5 um gap above the Cg row keep C_A's plates (q, a) away from x, pp and r.
# M1n and M1p sit side by side at the top of the device area with their sources (outer strips)
# up to pn and pp, their drains (inner strips) down to a bar each: M1p's drains (q) go straight
# right to C_A's top plate through one via stack, M1n's drain (a) runs right on Metal3 under
# M1p to C_A's bottom plate, with Rb hanging below it. The gates go down to the Cg plates.
# Rsn and Rsp sit left of M1n with their upper ends on the pn bar (Metal2) and the pp run
# (Metal3 over it: pn and pp carry x's signal, so that overlap costs nothing at RF).
# vss is a Metal1 bus with the p+ rings on it, vdd a Metal3 bus with Rsp, Rb and M1p's n-well.
# Ports: x and r on TopMetal1 at the left edge; q on TopMetal1 at the right edge; vb1n (Metal2),
# vb1p (Metal3), vdd (Metal3) and vss (Metal1) at the left edge. The net a is labelled too
# (benches probe xcg.a).
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/lna_cg_pair.tcl       (writes build/layout/lna_cg_pair.gds; `make layout` runs it)

# ---- sizes: design/lna_cg_pair.spice (MOS w is per finger)
set cin_w  25.8     ;# XCINn, XCINp: cap_cmim w=l=25.8u (1 pF)
set ca_w   25.8     ;# XCA: cap_cmim w=l=25.8u (1 pF)
set cg_w   18.3     ;# XCg1n, XCg1p: cap_cmim w=l=18.3u (0.5 pF)
set rs     {w 2 l 5.3}    ;# XRsn, XRsp: rppd 700 ohm
set rb     {w 1 l 8.3}    ;# XRb: rppd 2.2 kohm
set rg     {w 0.5 l 6.7}  ;# XRg1n, XRg1p: rhigh 20 kohm
set m1n    {w 4 l 0.13 nf 2}   ;# XM1n: w=8u ng=2
set m1p    {w 4 l 0.13 nf 6}   ;# XM1p: w=24u ng=6
# ---- drawing (um): placement, no device size
set gap1   1.0      ;# between the plates of row 1 (CINn, CINp) and of the Cg row
set gap12  2.5      ;# between row 1 and C_A (x to q 0.93 fF, pp to a 0.72 fF)
set gap23  1.5      ;# between the Cg row and C_A; 1 and 2 um more on each gap took only 0.24
                     # and 0.37 fF off q for 2 and 4 um of height (signoff extract): not kept
set Xn     17.0     ;# M1n centre
set Xp     22.5     ;# M1p centre
set dYm    7.0      ;# both MOS centres, this far under row 1: the source risers (pn, pp: x at
                     # RF) stay short, the gate leads (g1n, g1p: r at RF) take the length
set xRsp   7.5;  set xRsn 12.5        ;# source resistors (their centre y follows the MOS)
set xRb    20.0                       ;# Rb, between the two gate leads
set xRg1n  15.5; set xRg1p 25.5       ;# gate bias resistors, 4 um above the Cg row
set cell   lna_cg_pair
set out    build/layout/$cell.gds

units microns
snap internal

# ---- generators. MOS: guard ring contacts and metal on the left and right sides only; gate pads
# at both ends (one pad row alone puts the ring too close to the other gate ends, pSD.i/pSD.j),
# the gate wired at the bottom. The outer strips (sources) have their Via1 at the top end only
# and go up to a Metal2 bar above the gate pads; the inner strips (drains) have theirs at the
# bottom end only and go down to a bar below: no drain Metal2 runs beside a source strip.
set fet {guard 1 full_metal 0 gtc 0 gbc 0 topc 1 botc 1 viagate 0 viasrc +15 viadrn -15}
set c_cin [magic::gencell_makecell sg13g2::cap_cmim w $cin_w l $cin_w]
set c_cg  [magic::gencell_makecell sg13g2::cap_cmim w $cg_w l $cg_w]
set c_rs  [magic::gencell_makecell sg13g2::rppd {*}$rs bar 0]
set c_rb  [magic::gencell_makecell sg13g2::rppd {*}$rb bar 0]
set c_rg  [magic::gencell_makecell sg13g2::rhigh {*}$rg bar 0 guard 0]
set c_m1n [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$m1n {*}$fet]
set c_m1p [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$m1p {*}$fet]

load $cell

proc place {c x y} {
    box values $x $y $x $y
    getcell $c child 0 0 parent $x $y
}
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}
# Via stack from metal FROM to metal TO (1..5) over one rectangle, metals first.
proc stack {from to x0 y0 x1 y1} {
    for {set m $from} {$m <= $to} {incr m} {rect metal$m $x0 $y0 $x1 $y1}
    for {set m $from} {$m < $to} {incr m} {rect via$m $x0 $y0 $x1 $y1}
}

# ---- capacitors: plate half-widths from the generator (Metal5 = MIM + 0.6, TopMetal1 = MIM - 0.2)
set hA [expr {$cin_w / 2.0 + 0.6}]
set tA [expr {$cin_w / 2.0 - 0.2}]
set hB [expr {$cg_w / 2.0 + 0.6}]
set tB [expr {$cg_w / 2.0 - 0.2}]
set xr    [expr {4 * $hA + $gap1}]                 ;# right edge of the block
set xCINn $hA
set xCINp [expr {3 * $hA + $gap1}]
set xCA   $xCINp
set xCg1n $hB
set xCg1p [expr {3 * $hB + $gap1}]
set yCg   $hB
set yCA0  [expr {2 * $hB + $gap23}]                ;# C_A's bottom edge (Metal5)
set yCA   [expr {$yCA0 + $hA}]
set yA0   [expr {$yCA0 + 2 * $hA + $gap12}]        ;# row 1's bottom edge (Metal5)
set yA    [expr {$yA0 + $hA}]
set xCA0  [expr {$xCA - $hA}]                      ;# C_A's left edge (Metal5)
set Ym    [expr {$yA0 - $dYm}]
set yRg   [expr {$yCA0 + 4.0}]
set vss_y [list [expr {$Ym - 5.9}] [expr {$Ym - 5.1}]]   ;# Metal1 vss bus
set vdd_y [list [expr {$yRg + 4.2}] [expr {$yRg + 4.8}]] ;# Metal3 vdd bus
place $c_cin $xCINn $yA
place $c_cin $xCINp $yA
place $c_cin $xCA   $yCA
place $c_cg  $xCg1n $yCg
place $c_cg  $xCg1p $yCg

# ---- TopMetal1: x joins CINn and CINp, r joins Cg1n and Cg1p; both reach the left edge
rect metal6 [expr {$xCINn + $tA - 0.9}] [expr {$yA - 2}] [expr {$xCINp - $tA + 0.9}] [expr {$yA + 2}]
rect metal6 0 [expr {$yA - 2}] [expr {$xCINn - $tA + 0.9}] [expr {$yA + 2}]
set xlabel [list 0 [expr {$yA - 2}] 0.8 [expr {$yA + 2}]]
rect metal6 [expr {$xCg1n + $tB - 0.9}] [expr {$yCg - 2}] [expr {$xCg1p - $tB + 0.9}] [expr {$yCg + 2}]
rect metal6 0 [expr {$yCg - 2}] [expr {$xCg1n - $tB + 0.9}] [expr {$yCg + 2}]
set rlabel [list 0 [expr {$yCg - 2}] 0.8 [expr {$yCg + 2}]]
# q: C_A's top plate out to the right edge
rect metal6 [expr {$xCA + $tA - 0.9}] [expr {$yCA - 2}] $xr [expr {$yCA + 2}]
set qlabel [list [expr {$xr - 0.8}] [expr {$yCA - 2}] $xr [expr {$yCA + 2}]]

# ---- devices
set yRs [expr {$Ym - 0.3}]            ;# source resistors: upper heads level with the source bars
set yRb [expr {$Ym - 9.7}]            ;# Rb: upper head just under the a run
place $c_m1n $Xn $Ym
place $c_m1p $Xp $Ym
place $c_rs $xRsp $yRs
place $c_rs $xRsn $yRs
place $c_rb $xRb $yRb
place $c_rg $xRg1n $yRg
place $c_rg $xRg1p $yRg

# bars: sources above the upper gate pads, drains below the lower ones
set sb0 [expr {$Ym + 2.55}]; set sb1 [expr {$Ym + 2.85}]
set db0 [expr {$Ym - 2.85}]; set db1 [expr {$Ym - 2.55}]
set gy0 [expr {$Ym - 2.3}];  set gy1 [expr {$Ym - 2.14}]
set gl0 [expr {$Ym - 4.1}];  set gl1 [expr {$Ym - 3.5}]    ;# gate lead's Via1 pad

# ---- M1n: gate pads bridged at both ends (Metal1 area), lead down; sources (outer strips) up to
# the pn bar; drain (middle strip) down to a bar that turns onto the a run.
rect metal1 [expr {$Xn - 0.385}] $gy0 [expr {$Xn + 0.385}] $gy1
rect metal1 [expr {$Xn - 0.385}] [expr {2 * $Ym - $gy1}] [expr {$Xn + 0.385}] [expr {2 * $Ym - $gy0}]
rect metal1 [expr {$Xn - 0.2}] $gl0 [expr {$Xn + 0.2}] $gy1
stack 1 4 [expr {$Xn - 0.3}] $gl0 [expr {$Xn + 0.3}] $gl1
foreach dx {-0.51 0.51} {rect metal2 [expr {$Xn + $dx - 0.1}] [expr {$Ym + 1.8}] [expr {$Xn + $dx + 0.1}] $sb1}
rect metal2 [expr {$xRsn - 0.3}] $sb0 [expr {$Xn + 0.61}] $sb1
rect metal2 [expr {$Xn - 0.1}] $db0 [expr {$Xn + 0.1}] [expr {$Ym - 1.8}]
rect metal2 [expr {$Xn - 0.1}] $db0 [expr {$Xn + 1.4}] $db1
# M1n's ring (vss) to the vss bus
rect metal1 [expr {$Xn - 1.1}] [lindex $vss_y 0] [expr {$Xn - 0.94}] [expr {$Ym - 2.2}]

# ---- pn: the bar west to Rsn's upper head, a riser to CINn's bottom plate (Metal5)
rect metal2 [expr {$xRsn - 0.3}] [expr {$yRs + 2.7}] [expr {$xRsn + 0.3}] $sb1
set xpn [expr {$Xn - 1.7}]
rect metal2 $xpn $sb0 [expr {$xpn + 0.6}] [expr {$Ym + 3.8}]
stack 2 5 $xpn [expr {$Ym + 3.2}] [expr {$xpn + 0.6}] [expr {$Ym + 3.8}]
rect metal5 $xpn [expr {$Ym + 3.2}] [expr {$xpn + 0.6}] [expr {$yA0 + 0.2}]

# ---- M1p: the same; sources up to the pp bar, drains down to the q bar, which runs right to a
# via stack beside C_A and up to its top plate.
rect metal1 [expr {$Xp - 1.405}] $gy0 [expr {$Xp + 1.405}] $gy1
rect metal1 [expr {$Xp - 1.405}] [expr {2 * $Ym - $gy1}] [expr {$Xp + 1.405}] [expr {2 * $Ym - $gy0}]
rect metal1 [expr {$Xp - 0.2}] $gl0 [expr {$Xp + 0.2}] $gy1
stack 1 4 [expr {$Xp - 0.3}] $gl0 [expr {$Xp + 0.3}] $gl1
foreach dx {-1.53 -0.51 0.51 1.53} {rect metal2 [expr {$Xp + $dx - 0.1}] [expr {$Ym + 1.8}] [expr {$Xp + $dx + 0.1}] $sb1}
set xpp [expr {$Xp + 2.0}]                         ;# pp riser
rect metal2 [expr {$Xp - 1.63}] $sb0 [expr {$xpp + 0.6}] $sb1
foreach dx {-1.02 0 1.02} {rect metal2 [expr {$Xp + $dx - 0.1}] $db0 [expr {$Xp + $dx + 0.1}] [expr {$Ym - 1.8}]}
set xq [expr {$xCA0 - 2.5}]                        ;# q via stack, 1.9 um left of C_A's Metal5
rect metal2 [expr {$Xp - 1.12}] $db0 [expr {$xq + 0.6}] $db1
stack 2 5 $xq $db0 [expr {$xq + 0.6}] [expr {$db0 + 0.6}]
rect metal5 [expr {$xq - 0.2}] $db0 [expr {$xq + 0.8}] [expr {$db0 + 1.7}]
rect via5 [expr {$xq - 0.01}] [expr {$db0 + 0.9}] [expr {$xq + 0.61}] [expr {$db0 + 1.52}]
rect metal6 [expr {$xq - 0.5}] [expr {$db0 + 0.3}] [expr {$xCA0 + 1.7}] [expr {$db0 + 2.1}]
# M1p's n-well ring (vdd): its right side down to the vdd bus
rect metal1 [expr {$Xp + 1.96}] [lindex $vdd_y 0] [expr {$Xp + 2.12}] [expr {$Ym - 2.2}]
stack 1 3 [expr {$Xp + 1.74}] [lindex $vdd_y 0] [expr {$Xp + 2.34}] [lindex $vdd_y 1]

# ---- pp: a riser at the bar's right end up into the gap under CINp, right to a Metal5 tab from
# CINp's bottom plate; and the Metal3 run over the pn bar west to Rsp's upper head.
stack 2 5 $xpp $sb0 [expr {$xpp + 0.6}] [expr {$sb0 + 0.6}]
set ypp [expr {$yA0 - 1.5}]
rect metal5 $xpp $sb0 [expr {$xpp + 0.6}] [expr {$ypp + 0.6}]
rect metal5 $xpp $ypp [expr {$xCA0 + 1.2}] [expr {$ypp + 0.6}]
rect metal5 [expr {$xCA0 + 0.2}] $ypp [expr {$xCA0 + 1.2}] [expr {$yA0 + 0.2}]
rect metal3 [expr {$xRsp - 0.3}] $sb0 [expr {$xpp + 0.6}] $sb1
rect metal2 [expr {$xRsp - 0.3}] [expr {$yRs + 2.7}] [expr {$xRsp + 0.3}] [expr {$sb0 + 0.6}]
stack 2 3 [expr {$xRsp - 0.3}] $sb0 [expr {$xRsp + 0.3}] [expr {$sb0 + 0.6}]

# ---- a: from M1n's drain bar down onto a Metal3 run under M1p to a Metal5 tab on C_A's bottom
# plate; Rb's upper head joins the run.
set ya0 [expr {$Ym - 5.0}]; set ya1 [expr {$Ym - 4.6}]
set xa [expr {$Xn + 0.8}]
rect metal2 $xa [expr {$db1 - 0.6}] [expr {$xa + 0.6}] $db1
stack 2 3 $xa [expr {$db1 - 0.6}] [expr {$xa + 0.6}] $db1
rect metal3 $xa $ya0 [expr {$xa + 0.6}] $db1
rect metal3 $xa $ya0 [expr {$xCA0 - 1.4}] $ya1
stack 3 5 [expr {$xCA0 - 2.0}] $ya0 [expr {$xCA0 - 1.4}] [expr {$ya0 + 0.6}]
rect metal5 [expr {$xCA0 - 2.0}] $ya0 [expr {$xCA0 + 0.2}] [expr {$ya0 + 0.6}]
rect metal2 [expr {$xRb - 0.43}] [expr {$yRb + 4.2}] [expr {$xRb + 0.43}] $ya1
stack 2 3 [expr {$xRb - 0.3}] [expr {$ya1 - 0.6}] [expr {$xRb + 0.3}] $ya1
set alabel [list [expr {$xRb + 1.5}] $ya0 [expr {$xRb + 2.5}] $ya1]

# ---- vss bus (Metal1) from the left edge to Rb's ring; the rings and Rsn's lower head on it
rect metal1 0 [lindex $vss_y 0] [expr {$xRb - 0.9}] [lindex $vss_y 1]
foreach x [list $xRsp $xRsn] {
    rect metal1 [expr {$x - 1.5}] [lindex $vss_y 0] [expr {$x - 1.1}] [expr {$yRs - 3.6}]
}
rect metal2 [expr {$xRsn - 0.3}] [lindex $vss_y 0] [expr {$xRsn + 0.3}] [expr {$yRs - 2.7}]
stack 1 2 [expr {$xRsn - 0.3}] [lindex $vss_y 0] [expr {$xRsn + 0.3}] [lindex $vss_y 1]

# ---- vdd bus (Metal3) from the left edge to M1p's ring strap; Rsp's and Rb's lower heads on it
rect metal3 0 [lindex $vdd_y 0] [expr {$Xp + 2.34}] [lindex $vdd_y 1]
rect metal2 [expr {$xRsp - 0.3}] [lindex $vdd_y 0] [expr {$xRsp + 0.3}] [expr {$yRs - 2.7}]
stack 2 3 [expr {$xRsp - 0.3}] [lindex $vdd_y 0] [expr {$xRsp + 0.3}] [lindex $vdd_y 1]
rect metal2 [expr {$xRb - 0.43}] [lindex $vdd_y 0] [expr {$xRb + 0.43}] [expr {$yRb - 4.2}]
stack 2 3 [expr {$xRb - 0.3}] [lindex $vdd_y 0] [expr {$xRb + 0.3}] [lindex $vdd_y 1]

# ---- gate leads: narrow Metal4 from each gate's via stack down to a stack on a Metal5 tab from
# the Cg plate's top edge; each Rg's lower head joins its lead there, its upper head runs to the
# left edge (vb1n on Metal2, vb1p on Metal3), so that no bias line runs along a plate.
set yt0 [expr {2 * $hB - 0.2}]; set yt1 [expr {2 * $hB + 1.0}]
set yg [expr {$yRg - 3.4}]                       ;# Rg's lower heads
foreach {X xRg} [list $Xn $xRg1n $Xp $xRg1p] {
    rect metal5 [expr {$X - 0.4}] $yt0 [expr {$X + 0.4}] $yt1
    stack 4 5 [expr {$X - 0.3}] [expr {$yt1 - 0.6}] [expr {$X + 0.3}] $yt1
    rect metal4 [expr {$X - 0.15}] [expr {$yt1 - 0.6}] [expr {$X + 0.15}] $gl1
    stack 2 4 [expr {$X - 0.3}] [expr {$yg - 0.6}] [expr {$X + 0.3}] $yg
    rect metal2 [expr {min($X, $xRg) - 0.18}] [expr {$yg - 0.4}] [expr {max($X, $xRg) + 0.18}] $yg
}
set yvb [expr {$yRg + 3.4}]                      ;# Rg's upper heads
rect metal2 0 $yvb [expr {$xRg1n + 0.18}] [expr {$yvb + 0.4}]
rect metal2 [expr {$xRg1p - 0.3}] $yvb [expr {$xRg1p + 0.3}] [expr {$yvb + 0.6}]
stack 2 3 [expr {$xRg1p - 0.3}] $yvb [expr {$xRg1p + 0.3}] [expr {$yvb + 0.6}]
rect metal3 0 $yvb [expr {$xRg1p + 0.3}] [expr {$yvb + 0.4}]

# ---- ports, in the schematic's order: x r q vb1n vb1p vdd vss; and the net a
set n 0
foreach {name layer bb} [list \
        x metal6 $xlabel \
        r metal6 $rlabel \
        q metal6 $qlabel \
        vb1n metal2 [list 0 $yvb 0.8 [expr {$yvb + 0.4}]] \
        vb1p metal3 [list 0 $yvb 0.8 [expr {$yvb + 0.4}]] \
        vdd metal3 [list 0 [lindex $vdd_y 0] 0.8 [lindex $vdd_y 1]] \
        vss metal1 [list 0 [lindex $vss_y 0] 0.8 [lindex $vss_y 1]]] {
    box values {*}$bb
    label $name c $layer
    port make [incr n]
}
box values {*}$alabel
label a c metal3

select top cell
puts "lna_cg_pair: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
