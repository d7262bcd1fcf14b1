# lna_cg_pair layout (Magic, IHP SG13G2): the complementary CG input pair, its DC blocks, gate
# coupling caps, bias and load resistors, and C_A, from the kit's generators, wired by hand.
# Floorplan (y up), MIM plates on Metal5 (bottom) and TopMetal1 (top):
#     CINp      | CINn      | CA              row A, the three 36.5 um caps
#     Cg1p | Cg1n | devices                    row B, the two 25.8 um caps and the device area
# The devices sit under CA: M1n and M1p side by side, each drain straight up to C_A (M1n's drain
# a to its Metal5 bottom plate, M1p's drain q to its TopMetal1 top plate through one via stack),
# so that q is short; q leaves on Metal2 at the right edge, toward the mirror. CINn's plate pn
# and Rsn sit just left of M1n; pp runs on Metal4 between the rows to CINp. The gate nets come in
# from the left: g1n on Metal2 from Cg1n, g1p on Metal3 from Cg1p under Cg1n's plate (the two
# gates carry the same drive from r, so that crossing costs nothing). vss is a Metal1 bus with
# the p+ rings of M1n and the rppd resistors on it; vdd a Metal3 bus with M1p's n-well ring.
# Ports: x and r on TopMetal1 at the left edge; q, vdd, vss at the right edge; vb1n, vb1p on
# Metal2 at the bottom edge. The net a is labelled too (benches probe xcg.a).
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/lna_cg_pair.tcl       (writes build/layout/lna_cg_pair.gds; `make layout` runs it)

# ---- sizes: design/lna_cg_pair.spice (MOS w is per finger)
set cin_w  36.5     ;# XCINn, XCINp: cap_cmim w=l=36.5u (2 pF)
set ca_w   36.5     ;# XCA: cap_cmim w=l=36.5u (2 pF)
set cg_w   25.8     ;# XCg1n, XCg1p: cap_cmim w=l=25.8u (1 pF)
set rs     {w 2 l 5.3}    ;# XRsn, XRsp: rppd 700 ohm
set rb     {w 1 l 8.3}    ;# XRb: rppd 2.2 kohm
set rg     {w 0.5 l 6.7}  ;# XRg1n, XRg1p: rhigh 20 kohm
set m1n    {w 4 l 0.13 nf 2}   ;# XM1n: w=8u ng=2
set m1p    {w 4 l 0.13 nf 6}   ;# XM1p: w=24u ng=6
# ---- drawing (um): placement, no device size
set gap    1.0      ;# between the plates of one row
set gapB   3.0      ;# between Cg1p and Cg1n (g1p's via stack)
set rowA   30.0     ;# row A's bottom edge (the channel y 27..30 carries pp)
set Xn     99.0     ;# M1n centre
set Xp     107.0    ;# M1p centre
set Ym     21.0     ;# both MOS centres
set cell   lna_cg_pair
set out    build/layout/$cell.gds

units microns
snap internal

# ---- generators. MOS: guard ring contacts and metal on the left and right sides only, so that
# wires leave over the open top and bottom sides; gate pads at both ends (one pad row alone puts
# the ring too close to the other gate ends, pSD.i/pSD.j), the gate wired at the bottom. The
# drains (the inner strips, the generator's "source") have their Via1 at the top end only and
# leave upward on Metal2; the sources have theirs at the bottom end only and go down to a Metal2
# bar across the gate pads: no drain Metal2 runs beside a source strip (full-length vias on both
# put 8.1 fF between q and pp, against 4.0 fF so).
set fet {guard 1 full_metal 0 gtc 0 gbc 0 topc 1 botc 1 viagate 0 viasrc -15 viadrn +15}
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
set hB [expr {$cg_w / 2.0 + 0.6}]
set tA [expr {$cin_w / 2.0 - 0.2}]
set tB [expr {$cg_w / 2.0 - 0.2}]
set yA [expr {$rowA + $hA}]                       ;# row A centre line
set xCINp $hA
set xCINn [expr {3 * $hA + $gap}]
set xCA   [expr {5 * $hA + 2 * $gap}]
set xCg1p $hB
set xCg1n [expr {3 * $hB + $gapB}]
place $c_cin $xCINp $yA
place $c_cin $xCINn $yA
place $c_cin $xCA   $yA
place $c_cg  $xCg1p $hB
place $c_cg  $xCg1n $hB
set xr [expr {$xCA + $hA}]                        ;# right edge of the block

# ---- devices
place $c_m1n $Xn $Ym
place $c_m1p $Xp $Ym
set xRsp 62.0;  set xRsn 68.0;  set yRs 20.5
set xRb  93.0;  set yRb 20.6
set xRg1n 61.0; set yRg1n 5.2
set xRg1p 64.0; set yRg1p 4.7
place $c_rs $xRsp $yRs
place $c_rs $xRsn $yRs
place $c_rb $xRb $yRb
place $c_rg $xRg1n $yRg1n
place $c_rg $xRg1p $yRg1p

# ---- TopMetal1: x joins CINp and CINn, r joins Cg1p and Cg1n; both reach the left edge
set xB0 [expr {$xCINp + $tA - 0.9}]
set xB1 [expr {$xCINn - $tA + 0.9}]
rect metal6 $xB0 [expr {$yA - 9}] $xB1 [expr {$yA + 9}]
rect metal6 0 [expr {$yA - 3.5}] [expr {$xCINp - $tA + 0.9}] [expr {$yA + 3.5}]
set xlabel [list 0 [expr {$yA - 3.5}] 0.8 [expr {$yA + 3.5}]]
set rB0 [expr {$xCg1p + $tB - 0.9}]
set rB1 [expr {$xCg1n - $tB + 0.9}]
rect metal6 $rB0 [expr {$hB - 4}] $rB1 [expr {$hB + 4}]
rect metal6 0 [expr {$hB - 3.5}] [expr {$xCg1p - $tB + 0.9}] [expr {$hB + 3.5}]
set rlabel [list 0 [expr {$hB - 3.5}] 0.8 [expr {$hB + 3.5}]]

# ---- buses: vss Metal1, vdd Metal3, along the device area to the right edge
set vss_y {13.6 14.4}
set vdd_y {14.6 15.4}
rect metal1 [expr {$xRsp - 1.7}] [lindex $vss_y 0] $xr [lindex $vss_y 1]
rect metal3 [expr {$xRsp - 0.4}] [lindex $vdd_y 0] $xr [lindex $vdd_y 1]

# ---- M1n: gate pads bridged at both ends (Metal1 area), lead down to the g1n run; sources (outer strips) to a Metal2 bar
# below, up on Metal3 to the pn run; drain (middle strip, Metal2) up to C_A's bottom plate.
set gy0 [expr {$Ym - 2.3}]; set gy1 [expr {$Ym - 2.14}]
rect metal1 [expr {$Xn - 0.385}] $gy0 [expr {$Xn + 0.385}] $gy1
rect metal1 [expr {$Xn - 0.385}] [expr {2 * $Ym - $gy1}] [expr {$Xn + 0.385}] [expr {2 * $Ym - $gy0}]
rect metal1 [expr {$Xn - 0.2}] 16.9 [expr {$Xn + 0.2}] $gy1
stack 1 2 [expr {$Xn - 0.3}] 16.9 [expr {$Xn + 0.3}] 17.5
set g1n_y {10.8 11.4}
rect metal2 [expr {$Xn - 0.3}] [lindex $g1n_y 0] [expr {$Xn + 0.3}] 17.5
set sb0 [expr {$Ym - 2.85}]; set sb1 [expr {$Ym - 2.55}]
foreach dx {-0.51 0.51} {rect metal2 [expr {$Xn + $dx - 0.1}] $sb0 [expr {$Xn + $dx + 0.1}] [expr {$Ym - 1.8}]}
rect metal2 [expr {$Xn - 1.7}] $sb0 [expr {$Xn + 0.61}] $sb1
set pn_y {24.0 24.6}
stack 2 3 [expr {$Xn - 1.7}] $sb0 [expr {$Xn - 1.1}] [expr {$sb0 + 0.6}]
rect metal3 [expr {$Xn - 1.7}] $sb0 [expr {$Xn - 1.1}] [lindex $pn_y 1]
# M1n's ring (vss) to the vss bus
rect metal1 [expr {$Xn - 1.1}] [lindex $vss_y 0] [expr {$Xn - 0.94}] [expr {$Ym - 2.2}]
# a: drain strip up, the Metal2 wire from Rb, the stack to C_A's plate (a Metal5 tab)
set a_y {26.6 27.6}
rect metal2 [expr {$Xn - 0.1}] [expr {$Ym + 1.5}] [expr {$Xn + 0.1}] [lindex $a_y 0]
stack 2 5 [expr {$Xn - 0.5}] [lindex $a_y 0] [expr {$Xn + 0.5}] [lindex $a_y 1]
rect metal5 [expr {$Xn - 0.6}] [lindex $a_y 0] [expr {$Xn + 0.6}] $rowA
rect metal2 [expr {$xRb - 0.43}] [expr {$yRb + 4.2}] [expr {$xRb + 0.43}] [expr {[lindex $a_y 0] + 0.4}]
rect metal2 [expr {$xRb - 0.43}] [lindex $a_y 0] [expr {$Xn + 0.1}] [expr {[lindex $a_y 0] + 0.4}]
set alabel [list [expr {$xRb + 1}] [lindex $a_y 0] [expr {$xRb + 2}] [expr {[lindex $a_y 0] + 0.4}]]

# ---- M1p: the same, gate lead down to the g1p run; sources (outer strips) to a Metal2 bar below,
# up on Metal4 to the pp run; drains (inner strips) to a Metal2 bar above, which is the q port at
# the right edge and climbs to C_A's top plate.
rect metal1 [expr {$Xp - 1.405}] $gy0 [expr {$Xp + 1.405}] $gy1
rect metal1 [expr {$Xp - 1.405}] [expr {2 * $Ym - $gy1}] [expr {$Xp + 1.405}] [expr {2 * $Ym - $gy0}]
rect metal1 [expr {$Xp - 0.2}] 16.9 [expr {$Xp + 0.2}] $gy1
stack 1 2 [expr {$Xp - 0.3}] 16.9 [expr {$Xp + 0.3}] 17.5
set g1p_y {8.6 9.2}
rect metal2 [expr {$Xp - 0.3}] [lindex $g1p_y 0] [expr {$Xp + 0.3}] 17.5
stack 2 3 [expr {$Xp - 0.3}] [lindex $g1p_y 0] [expr {$Xp + 0.3}] [lindex $g1p_y 1]
foreach dx {-1.53 -0.51 0.51 1.53} {rect metal2 [expr {$Xp + $dx - 0.1}] $sb0 [expr {$Xp + $dx + 0.1}] [expr {$Ym - 1.8}]}
rect metal2 [expr {$Xp - 3.1}] $sb0 [expr {$Xp + 1.63}] $sb1
set pp_y {28.5 29.1}
stack 2 4 [expr {$Xp - 3.1}] $sb0 [expr {$Xp - 2.5}] [expr {$sb0 + 0.6}]
rect metal4 [expr {$Xp - 3.1}] $sb0 [expr {$Xp - 2.5}] [lindex $pp_y 1]
set q_y {23.8 24.2}
foreach dx {-1.02 0 1.02} {rect metal2 [expr {$Xp + $dx - 0.1}] [expr {$Ym + 1.5}] [expr {$Xp + $dx + 0.1}] [lindex $q_y 1]}
rect metal2 [expr {$Xp - 1.12}] [lindex $q_y 0] $xr [lindex $q_y 1]
stack 2 5 [expr {$Xp + 2.6}] [lindex $q_y 0] [expr {$Xp + 3.2}] [expr {[lindex $q_y 0] + 0.6}]
rect metal5 [expr {$Xp + 2.5}] [lindex $q_y 0] [expr {$Xp + 3.5}] 26.0
rect via5 [expr {$Xp + 2.7}] 25.2 [expr {$Xp + 3.32}] 25.82
rect metal6 [expr {$Xp + 2.1}] 24.7 [expr {$Xp + 3.9}] [expr {$rowA + 1.6}]
set qlabel [list [expr {$xr - 0.8}] [lindex $q_y 0] $xr [lindex $q_y 1]]
# M1p's n-well ring (vdd) to the vdd bus
rect metal1 [expr {$Xp + 1.96}] 14.7 [expr {$Xp + 2.12}] [expr {$Ym - 2.2}]
stack 1 3 [expr {$Xp + 1.8}] 14.7 [expr {$Xp + 2.4}] 15.3

# ---- pn: Metal3 run from M1n to Rsn and CINn's plate (a Metal5 tab down from it)
set xtab_n 70.0
rect metal3 [expr {$xRsn - 0.3}] [lindex $pn_y 0] [expr {$Xn - 1.1}] [lindex $pn_y 1]
stack 3 5 $xtab_n [lindex $pn_y 0] [expr {$xtab_n + 1.0}] [lindex $pn_y 1]
rect metal5 [expr {$xtab_n - 0.1}] [lindex $pn_y 0] [expr {$xtab_n + 1.1}] $rowA
rect metal2 [expr {$xRsn - 0.3}] [expr {$yRs + 2.7}] [expr {$xRsn + 0.3}] [lindex $pn_y 1]
stack 2 3 [expr {$xRsn - 0.3}] [lindex $pn_y 0] [expr {$xRsn + 0.3}] [lindex $pn_y 1]

# ---- pp: Metal4 run between the rows from M1p to Rsp and CINp's plate
set xtab_p [expr {2 * $hA - 4.0}]
rect metal4 $xtab_p [lindex $pp_y 0] [expr {$Xp - 2.5}] [lindex $pp_y 1]
rect metal5 [expr {$xtab_p - 0.1}] 28.3 [expr {$xtab_p + 1.4}] $rowA
rect via4 $xtab_p [lindex $pp_y 0] [expr {$xtab_p + 1.3}] [lindex $pp_y 1]
rect metal2 [expr {$xRsp - 0.3}] [expr {$yRs + 2.7}] [expr {$xRsp + 0.3}] [lindex $pp_y 1]
stack 2 4 [expr {$xRsp - 0.3}] [lindex $pp_y 0] [expr {$xRsp + 0.3}] [lindex $pp_y 1]

# ---- resistors' other ends and rings: Rsp and Rb to vdd, Rsn to vss, the rings to vss
rect metal2 [expr {$xRsp - 0.3}] [lindex $vdd_y 0] [expr {$xRsp + 0.3}] [expr {$yRs - 2.7}]
stack 2 3 [expr {$xRsp - 0.3}] 14.7 [expr {$xRsp + 0.3}] 15.3
rect metal2 [expr {$xRb - 0.3}] [lindex $vdd_y 0] [expr {$xRb + 0.3}] [expr {$yRb - 4.2}]
stack 2 3 [expr {$xRb - 0.3}] 14.7 [expr {$xRb + 0.3}] 15.3
rect metal2 [expr {$xRsn - 0.3}] [lindex $vss_y 0] [expr {$xRsn + 0.3}] [expr {$yRs - 2.7}]
stack 1 2 [expr {$xRsn - 0.3}] 13.7 [expr {$xRsn + 0.3}] 14.3
foreach x [list $xRsp $xRsn] {
    rect metal1 [expr {$x - 1.6}] [lindex $vss_y 0] [expr {$x - 1.2}] [expr {$yRs - 3.6}]
}
rect metal1 [expr {$xRb - 1.1}] [lindex $vss_y 0] [expr {$xRb - 0.7}] [expr {$yRb - 5.1}]

# ---- g1n: Metal5 tab from Cg1n's plate, stack to the Metal2 run, Rg1n up to it
set xg [expr {$xCg1n + $hB}]
rect metal5 $xg [expr {[lindex $g1n_y 0] - 0.2}] [expr {$xg + 1.8}] [expr {[lindex $g1n_y 1] + 0.2}]
stack 2 5 [expr {$xg + 0.9}] [expr {[lindex $g1n_y 0] - 0.1}] [expr {$xg + 1.7}] [expr {[lindex $g1n_y 1] + 0.1}]
rect metal2 [expr {$xg + 0.9}] [lindex $g1n_y 0] [expr {$Xn + 0.3}] [lindex $g1n_y 1]
rect metal2 [expr {$xRg1n - 0.18}] [expr {$yRg1n + 3.4}] [expr {$xRg1n + 0.18}] [lindex $g1n_y 1]
# ---- g1p: Metal5 tab from Cg1p's plate into the gap, stack to the Metal3 run under Cg1n
set xg [expr {2 * $hB}]
rect metal5 $xg [expr {[lindex $g1p_y 0] - 0.2}] [expr {$xg + 1.8}] [expr {[lindex $g1p_y 1] + 0.2}]
stack 3 5 [expr {$xg + 0.6}] [lindex $g1p_y 0] [expr {$xg + 1.6}] [lindex $g1p_y 1]
rect metal3 [expr {$xg + 0.6}] [lindex $g1p_y 0] [expr {$Xp + 0.3}] [lindex $g1p_y 1]
rect metal2 [expr {$xRg1p - 0.3}] [expr {$yRg1p + 3.4}] [expr {$xRg1p + 0.3}] [lindex $g1p_y 1]
stack 2 3 [expr {$xRg1p - 0.3}] [lindex $g1p_y 0] [expr {$xRg1p + 0.3}] [lindex $g1p_y 1]
# ---- vb1n, vb1p: the resistors' lower ends down to the bottom edge
foreach {x y} [list $xRg1n $yRg1n $xRg1p $yRg1p] {
    rect metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] [expr {$y - 3.4}]
}

# ---- ports, in the schematic's order: x r q vb1n vb1p vdd vss; and the net a
set n 0
foreach {name layer bb} [list \
        x metal6 $xlabel \
        r metal6 $rlabel \
        q metal2 $qlabel \
        vb1n metal2 [list [expr {$xRg1n - 0.18}] 0 [expr {$xRg1n + 0.18}] 0.4] \
        vb1p metal2 [list [expr {$xRg1p - 0.18}] 0 [expr {$xRg1p + 0.18}] 0.4] \
        vdd metal3 [list [expr {$xr - 0.8}] [lindex $vdd_y 0] $xr [lindex $vdd_y 1]] \
        vss metal1 [list [expr {$xr - 0.8}] [lindex $vss_y 0] $xr [lindex $vss_y 1]]] {
    box values {*}$bb
    label $name c $layer
    port make [incr n]
}
box values {*}$alabel
label a c metal2

select top cell
puts "lna_cg_pair: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
