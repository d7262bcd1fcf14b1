# lna_bias layout (Magic, IHP SG13G2): the bias block of ledcds -- reference diode with its NMOS
# mirror bank, the PMOS mirror bank, the replicas that set each bias, the enable switches, the q
# current source with its RC filter, the q pull-down and the output clamp -- from the kit's
# generators, wired by hand with painted metal. Floorplan (x right, y up, um; outline 79.5 x 83.5):
#
#   83.5 +-en-vb3n-vb1p-vb3p--------vb6---vb1n----------------------------q---+
#        |       NMOS row: Mie Mvn3              Mr1n Mo1n | Cfq (pqf | vdd),  |
#        |       five Metal3 tracks: vb1n vb1p vb3p en enb | 27 x 27, over the |
#        |       PMOS row: Mpe2c Mip Mvp3 Mo1p Mo3p Mr3p   | q source Mp4 and  |
#        |                 Mr1p Mpe6                       | the pull-down Mq  |
#        | R2ct            Rr1p  R6a R6b Rr1n              +-------------------+
#        | Rr2c                                                     Rfq          |
#   vb2c-+ Mr2c Moc Mo2c                                            (pq..pqf)    |
#        |         PMOS bank row 2: D B C A E A C B B C A E A C B D  Mpup        |
#        |         PMOS bank row 1: D A B C E C B A A B C E C B A D              |
#    vb2-+ Mr2 Mo2 Msh NMOS bank: D Mn1 Mn2 Mr0 Mn3 Mn4 Mn4 Mn3 Mr0 Mn2 Mn1 D     |
#        |                                             Mp5 Mpuq           Mcl    |
#      0 +-----------iref---------------------vdd-vss---------------clamp-rfout-+
#
#   A = Mp0 (diode, pg), B = Mp1 (vb1n), C = Mp2 (vb2), E = Mp6c (vb2c), D = dummy (all vdd or
#   all vss). Each mirror bank is a common-centroid row (or pair of rows): every output is
#   placed symmetrically about the row's centre, with a shorted dummy at each row end.
#   The replicas of M2 (Mr2) and M2c (Mr2c with Rr2c) stand at the left edge, level with
#   lna_aux's M2 and M2c across the channel; those of M1n, M1p and M3p (Mr1n, Mr1p, Mr3p) in the
#   top rows, towards the CG pair and the boost above; the clamp Mcl at rfout in the bottom right
#   corner; the q source Mp4 and the pull-down Mq at the q port, under Cfq, so that q stays a
#   short narrow wire of Mp4's drain and Mq's drain only.
# Routing: Metal1/Metal2 at the devices, Metal3 horizontal, Metal4 vertical; vdd on Metal1 buses
# (with the n-well taps), the Metal2 port, a Metal4 riser and Cfq's bottom plate (Metal5), which
# joins the top rows' and Mp4's buses; vss on the p+ guard ring round the block and Metal1 buses.
# Ports (schematic order iref en clamp vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfout vdd vss): vb2
# (y = 3.94) and vb2c (y = 20.05) on the left edge, Metal3; vb1n vb1p vb3p vb3n vb6 en q on the
# top edge, Metal3; iref clamp rfout vdd vss on the bottom edge, Metal2 (vdd and vss 2 um wide).
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/lna_bias.tcl     (writes build/layout/lna_bias.gds; `make build/layout/lna_bias.gds`)

# ---- sizes, as in design/lna_bias.spice (the generator's w is per finger)
set nbank {w 2.0 l 1.0}          ;# XMr0, XMn1..XMn4 (each as two halves, XM.. and XM..b),
                                  ;# XMDn1, XMDn2: w=2u l=1u ng=1
set pbank {w 4.0 l 1.0}          ;# XMp0, XMp1, XMp2 w=64u ng=16, XMp6c w=32u ng=8 (units of two
                                  ;# fingers), XMDp1..XMDp4 w=4u: 4/1 um a finger
set lmin 0.13
set mr2_w 1.4;  set mr2_nf 1     ;# XMr2   w=1.4u  (M2/160)
set mr2c_w 2.4                   ;# XMr2c  w=2.4u  (M2c/133)
set mr1n_w 1.33                  ;# XMr1n  w=1.33u (M1n/6)
set mr1p_w 6.0                   ;# XMr1p  w=6u    (M1p/4)
set mr3p_w 3.0                   ;# XMr3p  w=3u    (M3p/16)
set mp4 {w 4.0 l 0.26 nf 6}      ;# XMp4   w=24u l=0.26u ng=6
set mp5 {w 2.67 l 0.26 nf 1}     ;# XMp5   w=2.67u l=0.26u
set mcl {w 5.0 l 0.13 nf 8}      ;# XMcl   w=40u ng=8
set msh_w 4.0                    ;# XMsh   w=4u
set inv_n 1.0;  set inv_p 2.0    ;# XMie, XMvn3 w=1u; XMip, XMvp3 w=2u
set mpe6_w 2.0; set mpe2c_w 4.0  ;# XMpe6 w=2u, XMpe2c w=4u
set mq_w 1.0                     ;# XMq w=1u
set mpu_w 1.0                    ;# XMpup, XMpuq, XMo1p, XMo3p w=1u
set mo_w 0.5                     ;# XMo1n, XMo2, XMo2c, XMoc w=0.5u
set rppd_w 1.0                   ;# rppd: XRfq l=38u, XRr1n l=15.9u, XRr1p l=10.6u, XR2ct l=46u,
                                  ;# XRr2c l=31.5u
set rfq_l 38.0; set rr1n_l 15.9; set rr1p_l 10.6; set r2ct_l 46.0; set rr2c_l 31.5
set rhigh_w 0.5                  ;# rhigh: XR6a l=9u, XR6b l=11u
set r6a_l 9.0; set r6b_l 11.0
set cfq_wl 25.8                  ;# XCfq cap_cmim w=l=25.8u
# ---- drawing (um): outline, rows and tracks; no device size
set W 79.5; set H 83.5           ;# outline (the core's floorplan allots 80 x 84 at most)
set ring [list 0.15 0.15 [expr {$W-0.15}] [expr {$H-0.15}]]   ;# guard ring's centre line
set y_vb2 3.94;  set y_vb2c 20.05 ;# left-edge ports, level with lna_aux's vb2 and vb2c
set y_en_lo 1.7                  ;# en's Metal3 line along the bottom (Mpuq)
set cell lna_bias
set out build/layout/$cell.gds

units microns
snap internal
load $cell

source scripts/layout_util.tcl   ;# paint_rect, tap_n, tap_p, layer_bbox
interp alias {} rect {} paint_rect
proc hwire {layer y x0 x1 {hw 0.2}} { rect $layer $x0 [expr {$y-$hw}] $x1 [expr {$y+$hw}] }
proc vwire {layer x y0 y1 {hw 0.2}} { rect $layer [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1 }
# Vias from metal LO to metal HI on a box of half-size hx, hy at (x, y); every metal of the
# stack grown 0.05 um round the cuts' box (the vias' end-of-line enclosure).
proc via {x y lo hi {hx 0.2} {hy 0.2}} {
    for {set i $lo} {$i <= $hi} {incr i} {
        set e [expr {($i == $lo || $i == $hi) ? 0.0 : 0.05}]
        rect metal$i [expr {$x-$hx-$e}] [expr {$y-$hy-$e}] [expr {$x+$hx+$e}] [expr {$y+$hy+$e}]
    }
    for {set i $lo} {$i < $hi} {incr i} {
        rect via$i [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    }
}
proc place {c orient x y} {
    load lna_bias
    box values $x $y $x $y
    getcell $c $orient child 0 0 parent $x $y
}
# A MOS from the generator with its gate centred at (cx, gc); orient 0 (gate pads above the
# gate) or v (flipped, pads below). viad/vias: Via1 and Metal2 on the even (generator's
# drain) or odd strips, over that percentage. Returns its geometry: the strips' x, their
# Metal1 and Metal2 extent in y (the same either way up) and the gate pads' Metal1 extent.
proc mos {type w l nf cx gc orient viad vias} {
    set c [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 viadrn $viad viasrc $vias viagate 0]
    set dy [expr {$orient eq "v" ? -0.095 : 0.095}]     ;# gate centre to the cell's origin
    place $c $orient $cx [expr {$gc + $dy}]
    set p [expr {$l + 0.38}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$cx + ($k - $nf/2.0)*$p}]}
    set h [expr {$w/2.0}]
    if {$orient eq "v"} {
        set pad [list [expr {$gc-$h-0.30}] [expr {$gc-$h-0.14}]]
    } else {
        set pad [list [expr {$gc+$h+0.14}] [expr {$gc+$h+0.30}]]
    }
    return [dict create xs $xs gc $gc w $w l $l \
        m1b [expr {$gc-$h+0.07}] m1t [expr {$gc+$h-0.07}] \
        m2b [expr {$gc-$h+0.03}] m2t [expr {$gc+$h-0.03}] pad $pad]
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
proc sx {d k} { lindex [dict get $d xs] $k }
# Metal1 (0.3 um) from strip k to y (down or up); Metal2 (2 hw) from strip k's Metal2 to y.
proc m1strip {d k y} {
    set x [sx $d $k]
    if {$y < [dict get $d m1b]} {
        rect metal1 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {[dict get $d m1b]+0.1}]
    } else {
        rect metal1 [expr {$x-0.15}] [expr {[dict get $d m1t]-0.1}] [expr {$x+0.15}] $y
    }
}
proc m2strip {d k y {hw 0.1}} {
    set x [sx $d $k]
    if {$y < [dict get $d m2b]} {
        rect metal2 [expr {$x-$hw}] $y [expr {$x+$hw}] [expr {[dict get $d m2b]+0.1}]
    } else {
        rect metal2 [expr {$x-$hw}] [expr {[dict get $d m2t]-0.1}] [expr {$x+$hw}] $y
    }
}
# Gate bar over the pads (Metal1, 0.4 um) from x0 to x1 (default: the first to the last
# strip); returns its centre line.
proc gate_bar {d {x0 ""} {x1 ""}} {
    set xs [dict get $d xs]
    if {$x0 eq ""} {set x0 [lindex $xs 0]}
    if {$x1 eq ""} {set x1 [lindex $xs end]}
    lassign [dict get $d pad] p0 p1
    if {$p0 > [dict get $d gc]} {
        rect metal1 $x0 $p0 $x1 [expr {$p0 + 0.4}]
        return [expr {$p0 + 0.2}]
    }
    rect metal1 $x0 [expr {$p1 - 0.4}] $x1 $p1
    return [expr {$p1 - 0.2}]
}
# A diode: strip k's Metal1 joined to the gate bar, filled over to the centre of the gate on
# SIDE (left, right or both), so that no notch is left between the strip and the gate pad.
proc diode {d k side} {
    set x [sx $d $k]
    set hp [expr {([dict get $d l] + 0.38)/2.0}]  ;# strip centre to gate centre
    set x0 [expr {$side eq "right" ? $x - 0.15 : $x - $hp}]
    set x1 [expr {$side eq "left" ? $x + 0.15 : $x + $hp}]
    lassign [dict get $d pad] p0 p1
    if {$p0 > [dict get $d gc]} {
        rect metal1 [expr {$x-0.15}] [expr {[dict get $d m1t]-0.1}] [expr {$x+0.15}] $p1
    } else {
        rect metal1 [expr {$x-0.15}] $p0 [expr {$x+0.15}] [expr {[dict get $d m1b]+0.1}]
    }
    rect metal1 $x0 $p0 $x1 $p1
}
# Resistor from the generator, vertical, centred at (x, y); returns the y of its two heads.
proc res {kind w l x y} {
    place [magic::gencell_makecell sg13g2::$kind w $w l $l bar 0 guard 0] 0 $x $y
    set h [expr {$l/2.0 + 0.24}]
    return [list [expr {$y - $h}] [expr {$y + $h}]]
}

# ======== NMOS bank: one row of 2/1 um half units, common centroid about the Mn4 pair in the
# middle; each half unit's drain faces a diffusion break or its twin, sources shared.
#   unit: {name orient left-strip-net right-strip-net}; orient h puts the drain on the right
set nrow {
    {XMDn1 v vss vss} {XMn1 h vss pg} {XMn2 0 vb1p vss} {XMr0 h vss iref} {XMn3 0 vb3p vss}
    {XMn4 h vss pq} {XMn4b 0 pq vss} {XMn3b h vss vb3p} {XMr0b 0 iref vss} {XMn2b h vss vb1p}
    {XMn1b 0 pg vss} {XMDn2 v vss vss}
}
set gcn 3.4                                   ;# the row's gate centre line
set nx0 17.0                                  ;# first gate
set nb(pg) 2.7; set nb(vb1p) 3.4; set nb(vb3p) 4.1; set nb(pq) 4.8   ;# Metal3 buses over the row
lassign $nbank - nw - nl
set npitch [expr {$nl + 0.38}]                ;# gates on a shared strip
set nbreak [expr {$nl + 0.68 + 0.21}]         ;# gates across a diffusion break (Act.b 0.21)
set x $nx0
set prev ""
foreach u $nrow {
    lassign $u name o ln rn
    if {$prev ne ""} {set x [expr {$x + ($prev eq $ln ? $npitch : $nbreak)}]}
    set diode [string match XMr0* $name]
    set d [mos nmos $nw $nl 1 $x $gcn $o [expr {$diode || $o eq "v" ? 0 : 100}] 0]
    set nunit($name) $d
    foreach k {0 1} net [list $ln $rn] {
        set sxk [sx $d $k]
        switch -- $net {
            vss     {m1strip $d $k 2.2}
            iref    {diode $d $k [expr {$k == 0 ? "right" : "left"}]}
            default {m2strip $d $k [expr {$nb($net)+0.15}]
                     via $sxk $nb($net) 2 3 0.1 0.15
                     lappend ndrain($net) $sxk}
        }
    }
    set prev $rn
}
set nxl [expr {$nx0 - 0.84}]; set nxr [expr {$x + 0.84}]   ;# the row's diffusion ends
# vss bus under the row, level with the dummies' gate pads, down to the guard ring
rect metal1 [expr {$nxl-0.3}] 0.1 [expr {$nxr+0.3}] [expr {$gcn - $nw/2.0 - 0.14}]
# iref: gate bar over the active units' pads
set d1 $nunit(XMn1); set d2 $nunit(XMn1b)
set irefy [gate_bar $d1 [expr {[sx $d1 0]+0.2}] [expr {[sx $d2 1]-0.2}]]
# the buses, each over its own drains
foreach n {pg vb1p vb3p pq} {
    set xs [lsort -real $ndrain($n)]
    set nbx0($n) [expr {[lindex $xs 0]-0.2}]
    set nbx1($n) [expr {[lindex $xs end]+0.2}]
    hwire metal3 $nb($n) $nbx0($n) $nbx1($n)
}

# ======== PMOS bank: two rows of two-finger units (drain in the middle, sources shared) with
# a dummy finger at each end; each row is symmetric about its centre and holds half of each
# device, so the four devices share one centroid. Row 1 has its gate pads up, row 2 (above,
# shifted by one strip) down: the two pg gate bars face each other, the drains meet three
# Metal3 buses between the rows on Metal2, and a vdd bus with its n-well tap runs along the
# outer side of each row. A = Mp0 (diode, pg), B = Mp1 (vb1n), C = Mp2 (vb2), E = Mp6c (vb2c).
set prow(1) {A B C E C B A A B C E C B A}
set prow(2) {B C A E A C B B C A E A C B}
set pgc(1) 9.0;  set pgc(2) 14.5             ;# gate centre lines
set ps0(1) 15.5                               ;# row 1's first strip; row 2's one strip on
set pnet(B) vb1n; set pnet(C) vb2; set pnet(E) vb2c
set pb(vb1n) 10.7; set pb(vb2) 11.75; set pb(vb2c) 12.8   ;# Metal3 buses between the rows
lassign $pbank - pw - pl
set pp [expr {$pl + 0.38}]
set ps0(2) [expr {$ps0(1) + $pp}]
foreach r {1 2} {
    set oa [expr {$r == 1 ? "0" : "v"}]       ;# active units
    set od [expr {$r == 1 ? "v" : "0"}]       ;# dummies: pads on the vdd bus
    set gc $pgc($r)
    set vb [expr {$r == 1 ? $gc - $pw/2.0 - 0.14 - 0.9 : $gc + $pw/2.0 + 0.14}]   ;# vdd bus bottom
    set vy [expr {$r == 1 ? $vb + 0.5 : $vb + 0.4}]                               ;# source ends
    set n [llength $prow($r)]
    set s(0) $ps0($r)
    for {set j 1} {$j <= 2*$n + 2} {incr j} {set s($j) [expr {$ps0($r) + $j*$pp}]}
    # dummies
    foreach xg [list [expr {$s(0)+$pp/2.0}] [expr {$s([expr {2*$n+1}])+$pp/2.0}]] {
        set d [mos pmos $pw $pl 1 $xg $gc $od 0 0]
        m1strip $d 0 $vy
        m1strip $d 1 $vy
    }
    # units
    set k 0
    foreach u $prow($r) {
        set xc $s([expr {2 + 2*$k}])
        set d [mos pmos $pw $pl 2 $xc $gc $oa 0 [expr {$u eq "A" ? 0 : 100}]]
        m1strip $d 0 $vy
        m1strip $d 2 $vy
        if {$u eq "A"} {
            diode $d 1 both
        } else {
            set net $pnet($u)
            m2strip $d 1 [expr {$pb($net) + ($r == 1 ? 0.15 : -0.15)}]
            via $xc $pb($net) 2 3 0.1 0.15
            lappend pdrain($net) $xc
        }
        incr k
    }
    set pbar($r) [gate_bar $d $s(1) [expr {$s([expr {2*$n+1}])}]]
    rect metal1 [expr {$s(0)-0.3}] $vb [expr {$s([expr {2*$n+2}])+0.3}] [expr {$vb+0.9}]
    if {$r == 1} {tap_n $s(0) [expr {$vb+0.09}] $s([expr {2*$n+2}]) [expr {$vb+0.34}]} \
    else {tap_n $s(0) [expr {$vb+0.56}] $s([expr {2*$n+2}]) [expr {$vb+0.81}]}
    set pvb($r) $vb
    set pend($r) $s([expr {2*$n+2}])
}
# pg: the two gate bars out to the right and joined there (xpg)
set xpg [expr {$pend(2) + 1.2}]
foreach r {1 2} {hwire metal1 $pbar($r) [expr {$pend($r) - 2.0}] [expr {$xpg+0.2}]}
vwire metal1 $xpg $pbar(1) $pbar(2)
# the drain buses, out to the left
foreach n {vb1n vb2 vb2c} {
    set xs [lsort -real $pdrain($n)]
    set pbx1($n) [expr {[lindex $xs end]+0.2}]
}
set pbx1(vb1n) $pbx1(vb1n)
# Mpup (pg to vdd in power-down), right of row 1 in the bank's n-well: drain up to pg,
# source down to the vdd bus, gate en
set mpup [mos pmos $mpu_w $lmin 1 [expr {$xpg + 1.6}] $pgc(1) 0 100 0]
m2strip $mpup 0 [expr {$pb(vb2)+0.2}]
hwire metal2 $pb(vb2) [expr {$xpg-0.2}] [expr {[sx $mpup 0]+0.1}]
via $xpg $pb(vb2) 1 4
m1strip $mpup 1 [expr {$pvb(1)+0.5}]
rect metal1 $pend(1) $pvb(1) [expr {[sx $mpup 1]+0.3}] [expr {$pvb(1)+0.9}]
set y [gate_bar $mpup [sx $mpup 0] [expr {[sx $mpup 1]+0.9}]]
set en_pup [list [expr {[sx $mpup 1]+0.9}] $y]
set pnw [list [expr {$ps0(1)-1.0}] [expr {$pvb(1)-0.5}] [expr {[sx $mpup 1]+1.6}] [expr {$pvb(2)+1.4}]]
rect nwell {*}$pnw

# vdd: the two rows' buses joined at the bank's left end
set xvl [expr {$ps0(1) - 0.7}]
vwire metal1 $xvl $pvb(1) [expr {$pvb(2)+0.9}] 0.3
rect metal1 $xvl $pvb(2) [expr {$ps0(2)}] [expr {$pvb(2)+0.9}]
rect metal1 $xvl $pvb(1) [expr {$ps0(1)}] [expr {$pvb(1)+0.9}]

# pg: the NMOS bank's pg bus out to the right and up to the join of the gate bars
hwire metal3 $nb(pg) $nbx1(pg) [expr {$xpg+0.2}]
via $xpg $nb(pg) 3 4
vwire metal4 $xpg $nb(pg) $pb(vb2)

# ======== left edge: the replicas of M2 (Mr2, with Mo2) and of M2c (Mr2c with Rr2c, Moc,
# Mo2c), level with lna_aux's M2 and M2c; R2ct above. Metal4 verticals: enb, vb2, vb2c.
set x_enb 7.5; set x_vb2 8.5; set x_vb2c 9.5
# vb2: Mr2 (diode) and Mo2 on the vb2 line at y_vb2; sources down to the ring
set mr2 [mos nmos $mr2_w $lmin $mr2_nf 2.5 $y_vb2 0 100 0]
foreach x [strips $mr2 0] {via $x $y_vb2 2 3 0.1 0.15}   ;# even strips: drains, vb2
for {set k 1} {$k <= $mr2_nf} {incr k 2} {m1strip $mr2 $k 0.1}   ;# odd: sources, vss
set y [gate_bar $mr2 0.7]                                 ;# gate bar joined to vb2
via 0.9 $y 1 3
vwire metal3 0.9 $y_vb2 $y
set mo2 [mos nmos $mo_w $lmin 1 4.8 $y_vb2 0 100 0]       ;# drain (left strip) vb2
m1strip $mo2 1 0.1
m2strip $mo2 0 [expr {$y_vb2-0.6}]
via [sx $mo2 0] $y_vb2 2 3 0.1 0.15
hwire metal3 $y_vb2 0 [expr {$x_vb2+0.2}]
via $x_vb2 $y_vb2 3 4
set y [gate_bar $mo2 [sx $mo2 0] [expr {$x_enb+0.2}]]
set y_enb_lo [expr {$y + 0.9}]                            ;# clear of the vb2 line
vwire metal1 $x_enb $y $y_enb_lo
via $x_enb $y_enb_lo 1 4
# vb2c: Mr2c (diode, c2m) with Moc; Mo2c on the vb2c line
set gcc 17.5
set mr2c [mos nmos $mr2c_w $lmin 1 2.5 $gcc h 0 0]        ;# drain (right strip) c2m
diode $mr2c 1 left
set c2my [gate_bar $mr2c [expr {[sx $mr2c 0]-0.1}] 4.2]
set moc [mos nmos $mo_w $lmin 1 4.8 $gcc 0 100 0]         ;# drain (left strip) c2m
set mo2c [mos nmos $mo_w $lmin 1 6.6 $gcc 0 100 0]        ;# drain (left strip) vb2c
m2strip $moc 0 [expr {$c2my+0.15}]
hwire metal2 $c2my 3.9 [expr {[sx $moc 0]+0.1}] 0.15
via 4.0 $c2my 1 2 0.1 0.15
m2strip $mo2c 0 [expr {$y_vb2c+0.15}]
via [sx $mo2c 0] $y_vb2c 2 3 0.1 0.15
set y [gate_bar $moc [sx $moc 0] [expr {$x_enb+0.2}]]
via $x_enb $y 1 4
# sources: a vss bus under the three, out to the ring
set yvs [expr {$gcc - $mr2c_w/2.0 - 0.9}]
rect metal1 0.1 [expr {$yvs-0.25}] [expr {[sx $mo2c 1]+0.15}] [expr {$yvs+0.25}]
m1strip $mr2c 0 $yvs
m1strip $moc 1 $yvs
m1strip $mo2c 1 $yvs
hwire metal3 $y_vb2c 0 [expr {$x_vb2c+0.2}]
via $x_vb2c $y_vb2c 3 4
# Rr2c (c2m up to vb2c) and R2ct (vb2c up to vb2ct), side by side above
set yr0 [expr {$y_vb2c + 2.2}]                            ;# their lower heads
lassign [res rppd $rppd_w $rr2c_l 2.5 [expr {$yr0 + $rr2c_l/2.0 + 0.24}]] - rr2c_t
lassign [res rppd $rppd_w $r2ct_l 5.5 [expr {$yr0 + $r2ct_l/2.0 + 0.24}]] - r2ct_t
vwire metal1 2.5 [expr {$c2my-0.2}] $yr0 0.2              ;# c2m to Rr2c's lower head
vwire metal2 5.5 $y_vb2c $yr0 0.2                         ;# vb2c to R2ct's lower head
via 5.5 $y_vb2c 2 3 0.2 0.15
via 2.5 $rr2c_t 2 3 0.2 0.15                              ;# vb2c at Rr2c's upper head
hwire metal3 $rr2c_t 2.3 [expr {$x_vb2c+0.2}]
via $x_vb2c $rr2c_t 3 4
# vb2 and vb2c: Metal4 up to the PMOS bank's buses, which run out to here
vwire metal4 $x_vb2 $y_vb2 $pb(vb2)
via $x_vb2 $pb(vb2) 3 4
via $x_vb2c $pb(vb2c) 3 4
vwire metal4 $x_vb2c $pb(vb2c) $rr2c_t
foreach n {vb2 vb2c} {hwire metal3 $pb($n) [expr {[set x_$n]-0.2}] $pbx1($n)}
set x_vb1n 13.0                                           ;# vb1n: Metal4 up to the top rows
hwire metal3 $pb(vb1n) $x_vb1n $pbx1(vb1n)
via $x_vb1n $pb(vb1n) 3 4

# ======== bottom: the reference shunt Msh at the iref port; the vdd and vss ports; the q
# diode Mp5 with its pull-up Mpuq; the clamp Mcl at the rfout port
# Msh (iref to vss in power-down): drain (right strip) on the NMOS bank's gate bar, which runs
# out to it, and down to the iref port on Metal2; gate enb from the left
set msh [mos nmos $msh_w $lmin 1 11.5 3.0 h 100 0]
m1strip $msh 0 0.1
hwire metal1 $irefy [sx $msh 1] [expr {[sx $nunit(XMn1) 0]+0.5}]
rect metal2 [expr {[sx $msh 1]-0.25}] 0 [expr {[sx $msh 1]+0.25}] 1.2
m2strip $msh 1 1.2
set msh_g [gate_bar $msh $x_enb [sx $msh 1]]        ;# gate enb: the enb riser's foot
set iref_pin [list [expr {[sx $msh 1]-0.25}] 0 [expr {[sx $msh 1]+0.25}] 0.5]
# vdd: the port on Metal2 up to the PMOS bank's lower vdd bus (Via1 along it)
set xvdd 39.5
rect metal2 [expr {$xvdd-1.0}] 0 [expr {$xvdd+1.0}] [expr {$pvb(1)+0.75}]
rect via1 [expr {$xvdd-0.9}] [expr {$pvb(1)+0.1}] [expr {$xvdd+0.9}] [expr {$pvb(1)+0.65}]
rect metal1 [expr {$xvdd-1.0}] $pvb(1) $pend(1) [expr {$pvb(1)+0.9}]
# vss: the port on Metal2 onto the guard ring's bottom side
set xvss 42.5
rect metal2 [expr {$xvss-1.0}] 0 [expr {$xvss+1.0}] 0.9
rect metal1 [expr {$xvss-1.0}] 0.1 [expr {$xvss+1.0}] 0.9
rect via1 [expr {$xvss-0.9}] 0.2 [expr {$xvss+0.9}] 0.8
# Mp5 (diode, pq) and Mpuq (pq to vdd in power-down) in an n-well of their own; vdd bus under
# them, from the vdd port; pq on the bank's Metal3 bus, carried on to Rfq
set gq 3.6
set mp5d [mos pmos {*}[dict values $mp5] 48.0 $gq 0 0 0]
lassign $mp5 - mp5_w - mp5_l
diode $mp5d 0 right
set pqy [gate_bar $mp5d 46.8 [sx $mp5d 1]]
set mpuq [mos pmos $mpu_w $lmin 1 50.5 $gq 0 100 0]
set yvq [expr {$gq - $mp5_w/2.0 - 1.0}]                                 ;# vdd bus bottom
rect metal1 [expr {$xvdd-1.0}] $yvq 52.0 [expr {$yvq+0.6}]
tap_n 46.5 [expr {$yvq+0.15}] 51.5 [expr {$yvq+0.45}]
rect via1 [expr {$xvdd-0.9}] [expr {$yvq+0.1}] [expr {$xvdd+0.9}] [expr {$yvq+0.5}]
m1strip $mp5d 1 [expr {$yvq+0.3}]
m1strip $mpuq 1 [expr {$yvq+0.3}]
rect nwell 45.8 [expr {$yvq-0.5}] 52.2 [expr {$pqy+0.8}]
via 46.9 $pqy 1 3 0.2 0.2
rect metal3 46.7 $nb(pq) 47.1 $pqy
m2strip $mpuq 0 [expr {$pqy+0.9}]
hwire metal2 [expr {$pqy+0.8}] 46.8 [expr {[sx $mpuq 0]+0.1}] 0.15
vwire metal2 46.9 $pqy [expr {$pqy+0.95}] 0.15
set mpuq_g [gate_bar $mpuq [sx $mpuq 0] 52.6]                           ;# en
set x_en [lindex $en_pup 0]
vwire metal1 52.4 $y_en_lo $mpuq_g 0.2
via 52.4 $y_en_lo 1 3
hwire metal3 $y_en_lo 52.2 [expr {$x_en+0.2}]
via $x_en $y_en_lo 3 4
via $x_en [lindex $en_pup 1] 1 4
vwire metal4 $x_en $y_en_lo [lindex $en_pup 1]
# Rfq: pq at its lower head (Metal3 along the bank's bus, Metal2 up), pqf at its upper head
set x_rfq 66.0
set yq0 10.5
lassign [res rppd $rppd_w $rfq_l $x_rfq [expr {$yq0 + $rfq_l/2.0 + 0.24}]] - rfq_t
hwire metal3 $nb(pq) $nbx1(pq) [expr {$x_rfq+0.2}]
vwire metal2 $x_rfq $nb(pq) $yq0 0.2
via $x_rfq $nb(pq) 2 3 0.2 0.2
# Mcl (rfout to vss while clamp is high): even strips vss down to the ring, odd strips rfout
# up on Metal2 to a bus over the gate bar and down to the port; gate bar clamp out to the left
# and down to its port on Metal2
lassign $mcl - mcl_w - mcl_l - mcl_nf
set mclx 72.5
set mcld [mos nmos $mcl_w $mcl_l $mcl_nf $mclx 4.0 0 0 100]
foreach k {0 2 4 6 8} {m1strip $mcld $k 0.1}
set clampy [gate_bar $mcld 69.4 [sx $mcld 8]]
set rfy [expr {$clampy + 0.9}]
foreach k {1 3 5 7} {m2strip $mcld $k [expr {$rfy+0.3}] 0.15}
rect metal2 [sx $mcld 1] [expr {$rfy-0.3}] 77.3 [expr {$rfy+0.3}]
rect metal2 76.7 0 77.3 [expr {$rfy+0.3}]
set rfout_pin {76.7 0 77.3 0.5}
via 69.5 $clampy 1 2 0.2 0.2
rect metal2 69.25 0 69.75 $clampy
set clamp_pin {69.25 0 69.75 0.5}

# ======== top rows, under the top edge's ports: an NMOS row (gate pads down) on a vss bus that
# merges with the guard ring, a PMOS row (gate pads up) on a vdd bus with its n-well tap, and
# between their gate bars five Metal3 tracks. Each port rises on Metal4 to a Metal3 stub at
# the edge. The inverters (Mie/Mip, Mvn3/Mvp3) stand one above the other, their drains joined
# on Metal2 and their en gate bars on Metal1.
set tb(vb1n) 74.6; set tb(vb1p) 75.4; set tb(vb3p) 76.2; set tb(en) 77.0; set tb(enb) 77.8
set yng 79.2                                  ;# NMOS gates' lower end (pads below)
set ypg 73.46                                 ;# PMOS gates' upper end (pads above)
set tvb 66.2                                  ;# PMOS row's vdd bus bottom (0.9 um)
set tns 80.9                                  ;# NMOS row's vss bus bottom, up to the ring
proc nrow {w x orient viad vias} { mos nmos $w $::lmin 1 $x [expr {$::yng + $w/2.0}] v $viad $vias }
proc prow {w x viad vias} { mos pmos $w $::lmin 1 $x [expr {$::ypg - $w/2.0}] 0 $viad $vias }
# PMOS row: drains on the left strip (the generator's, with Via1 and Metal2)
set mpe2c [prow $mpe2c_w 11.0 100 0]
set mip   [prow $inv_p 15.0 100 0]
set mvp3  [prow $inv_p 17.0 100 0]
set mo1p  [prow $mpu_w 19.5 100 0]
set mo3p  [prow $mpu_w 21.5 100 0]
set mr3p  [prow $mr3p_w 24.5 0 0]
set mr1p  [prow $mr1p_w 28.0 0 100]           ;# source (right strip) rs1p on Metal2
set mpe6  [prow $mpe6_w 32.0 100 0]
foreach d [list $mpe2c $mip $mvp3 $mo1p $mo3p $mr3p $mpe6] {m1strip $d 1 [expr {$tvb+0.5}]}
rect metal1 10.0 $tvb 53.5 [expr {$tvb+0.9}]
tap_n 10.5 [expr {$tvb+0.15}] 35.0 [expr {$tvb+0.4}]
rect nwell 9.6 [expr {$tvb-0.5}] 36.0 [expr {$ypg+1.2}]
# NMOS row: drains on the left strip; sources up to the vss bus
set mie  [nrow $inv_n 15.0 v 100 0]
set mvn3 [nrow $inv_n 17.0 v 100 0]
set mr1n [nrow $mr1n_w 36.0 v 0 100]          ;# source (right strip) rs1n on Metal2
set mo1n [nrow $mo_w 38.5 v 100 0]
foreach d [list $mie $mvn3 $mo1n] {m1strip $d 1 [expr {$tns+0.1}]}
rect metal1 13.0 $tns 41.5 [expr {$H-0.1}]
# en: the two inverters' gate bars, joined at x = 13.9; up to the port, along its track
set xen_t 13.9
set y1 [gate_bar $mip $xen_t [sx $mo3p 1]]
set y2 [gate_bar $mie $xen_t [sx $mvn3 1]]
vwire metal1 $xen_t $y1 $y2
via $xen_t $tb(en) 1 4
vwire metal4 $xen_t $tb(en) [expr {$H-0.3}]
# enb: Mie and Mip drains (Metal2), on to the enb track
vwire metal2 [sx $mie 0] [dict get $mip m2t] [dict get $mie m2b] 0.1
via [sx $mie 0] $tb(enb) 2 3 0.1 0.15
# vb3n: Mvn3 and Mvp3 drains (Metal2), up to the port from Mvn3's strip
vwire metal2 [sx $mvn3 0] [dict get $mvp3 m2t] [dict get $mvn3 m2b] 0.1
set x_vb3n [sx $mvn3 0]
via $x_vb3n [expr {$yng + 0.6}] 2 4 0.15 0.2
vwire metal4 $x_vb3n [expr {$yng + 0.6}] [expr {$H-0.3}]
# vb1p and vb3p: each its off switch's drain (Mo1p, Mo3p), its replica diode (Mr1p, Mr3p) from
# the gate bar, and the NMOS bank's riser; the port's x
foreach {n mo mr xport} [list vb1p $mo1p $mr1p 20.5 vb3p $mo3p $mr3p 23.0] {
    m2strip $mo 0 [expr {$tb($n)+0.15}]
    via [sx $mo 0] $tb($n) 2 3 0.1 0.15
    diode $mr 0 right
    set y [gate_bar $mr [sx $mr 0] [expr {[sx $mr 1]+0.4}]]
    set xx [expr {[sx $mr 1]+0.2}]
    via $xx $y 1 2 0.1 0.15
    vwire metal2 $xx $y [expr {$tb($n)+0.15}] 0.1
    via $xx $tb($n) 2 3 0.1 0.15
    set x_$n $xport
}
foreach n {vb1p vb3p} {
    set xx [set x_$n]
    vwire metal4 $xx $nb($n) [expr {$H-0.3}]
    via $xx $nb($n) 3 4
    via $xx $tb($n) 3 4
}
# vb1n: Mr1n (diode) from its gate bar, Mo1n drain, the PMOS bank's riser at x = 13
diode $mr1n 0 right
set y [gate_bar $mr1n [expr {[sx $mr1n 0]-0.6}] [sx $mr1n 1]]
set xx [expr {[sx $mr1n 0]-0.45}]
via $xx $y 1 2 0.1 0.15
vwire metal2 $xx [expr {$tb(vb1n)-0.15}] $y 0.1
via $xx $tb(vb1n) 2 3 0.1 0.15
m2strip $mo1n 0 [expr {$tb(vb1n)-0.15}]
via [sx $mo1n 0] $tb(vb1n) 2 3 0.1 0.15
vwire metal4 $x_vb1n $pb(vb1n) $tb(vb1n)
via $x_vb1n $tb(vb1n) 3 4
set x_vb1n_t 40.5
via $x_vb1n_t $tb(vb1n) 3 4
vwire metal4 $x_vb1n_t $tb(vb1n) [expr {$H-0.3}]
# enb: Mo1n's gate bar up to the track; Mpe6's over Metal2; Mpe2c's to the enb riser
set y [gate_bar $mo1n [sx $mo1n 0] 39.6]
via 39.4 $y 1 3
rect metal3 39.2 $tb(enb) 39.6 $y
set y [gate_bar $mpe6 [sx $mpe6 0] [expr {[sx $mpe6 1]+0.4}]]
set xx [expr {[sx $mpe6 1]+0.2}]
via $xx $y 1 2 0.1 0.15
vwire metal2 $xx $y [expr {$tb(enb)+0.15}] 0.1
via $xx $tb(enb) 2 3 0.1 0.15
set y [gate_bar $mpe2c $x_enb [sx $mpe2c 1]]
via $x_enb $y 1 4
vwire metal4 $x_enb $y_enb_lo $tb(enb)
via $x_enb $tb(enb) 3 4
# the tracks
hwire metal3 $tb(vb1n) [expr {$x_vb1n-0.2}] [expr {$x_vb1n_t+0.2}]
hwire metal3 $tb(vb1p) [expr {[sx $mo1p 0]-0.2}] [expr {[sx $mr1p 1]+0.4}]
hwire metal3 $tb(vb3p) [expr {[sx $mo3p 0]-0.2}] [expr {$x_vb3p+2.0}]
hwire metal3 $tb(en) [expr {$xen_t-0.2}] [expr {$x_en+0.2}]
via $x_en $tb(en) 3 4
vwire metal4 $x_en [lindex $en_pup 1] $tb(en)
set x_enb_r 77.6                              ;# the enb track's right end (Mq)
hwire metal3 $tb(enb) [expr {$x_enb-0.2}] $x_enb_r
# vb2ct: Mpe2c's drain to R2ct's upper head (Metal2)
m2strip $mpe2c 0 [expr {$r2ct_t-0.15}]
hwire metal2 $r2ct_t 5.5 [expr {[sx $mpe2c 0]+0.1}] 0.15
# ---- the resistors under the top rows
# Rr1n: upper head rs1n under Mr1n's source (Metal2 straight down), lower head vss
set yrt 64.0
lassign [res rppd $rppd_w $rr1n_l 36.5 [expr {$yrt - $rr1n_l/2.0 - 0.24}]] yvs_r -
m2strip $mr1n 1 $yrt
hwire metal2 $yrt [sx $mr1n 1] 36.5 0.15
# R6b (vss to vb6) and R6a (vb6 to vb6t, Mpe6's drain)
lassign [res rhigh $rhigh_w $r6b_l 34.0 [expr {$yvs_r + $r6b_l/2.0 + 0.24}]] - r6b_t
lassign [res rhigh $rhigh_w $r6a_l 32.0 [expr {$yrt - $r6a_l/2.0 - 0.24}]] r6a_b -
m2strip $mpe6 0 $yrt
hwire metal2 $yrt [sx $mpe6 0] 32.0 0.15
hwire metal2 $r6a_b 32.0 34.0 0.15
vwire metal2 34.0 $r6a_b $r6b_t 0.15
set x_vb6 33.0
via $x_vb6 $r6a_b 2 4 0.15 0.15
vwire metal4 $x_vb6 $r6a_b [expr {$H-0.3}]
# Rr1p: upper head on the vdd bus, lower head rs1p from Mr1p's source
set yrp [expr {$tvb - 1.2}]
lassign [res rppd $rppd_w $rr1p_l 26.0 [expr {$yrp - $rr1p_l/2.0 - 0.24}]] rr1p_b -
vwire metal1 26.0 $yrp [expr {$tvb+0.3}] 0.2
m2strip $mr1p 1 $rr1p_b
hwire metal2 $rr1p_b 26.0 [expr {[sx $mr1p 1]+0.1}] 0.15
# vss: the two lower heads to the guard ring's left side on Metal1
hwire metal1 $yvs_r 0.1 36.7 0.2
rect metal2 33.7 [expr {$yvs_r-0.25}] 34.3 [expr {$yvs_r+0.25}]     ;# Metal2 area on R6b's head

# ======== top right: Cfq (pqf | vdd) over the q source Mp4 and the pull-down Mq
# Mp4: even strips vdd down to a vdd bus (n-well tap) that reaches Cfq's bottom plate, odd
# strips q up on Metal2 to a short q bus and the q port; gate bar pqf out to the left
lassign $mp4 - mp4_w - mp4_l - mp4_nf
set mp4d [mos pmos $mp4_w $mp4_l $mp4_nf 72.5 78.6 0 0 100]
set yv4 75.0
foreach k {0 2 4 6} {m1strip $mp4d $k [expr {$yv4+0.5}]}
rect metal1 [expr {[sx $mp4d 0]-0.3}] $yv4 [expr {[sx $mp4d 6]+0.3}] [expr {$yv4+0.9}]
tap_n [sx $mp4d 0] [expr {$yv4+0.15}] [sx $mp4d 6] [expr {$yv4+0.4}]
rect nwell [expr {[sx $mp4d 0]-1.0}] [expr {$yv4-0.5}] [expr {[sx $mp4d 6]+0.8}] 81.6
via 73.0 [expr {$yv4+0.45}] 1 5 0.4 0.2                   ;# vdd to Cfq's bottom plate
set qy 81.7
foreach k {1 3 5} {m2strip $mp4d $k [expr {$qy+0.2}]}
set x_pqf 68.5
set y_pqf [gate_bar $mp4d [expr {$x_pqf-0.2}] [sx $mp4d 6]]
via $x_pqf $y_pqf 1 4
# Mq (q to vss in power-down): drain (left strip) up to the q bus, source to the ring
set mqd [mos nmos $mq_w $lmin 1 76.5 79.8 0 100 0]
m2strip $mqd 0 [expr {$qy+0.2}]
hwire metal2 $qy [sx $mp4d 1] [expr {[sx $mqd 0]+0.1}]
m1strip $mqd 1 78.7
rect metal1 [sx $mqd 1] 78.7 [expr {$W-0.1}] 79.1
set y [gate_bar $mqd [sx $mqd 0] 77.8]
via 77.6 $y 1 3
rect metal3 77.4 [expr {$tb(enb)-0.2}] 77.8 $y
set x_q 73.5
via $x_q $qy 2 3 0.15 0.2
vwire metal3 $x_q $qy $H 0.25
# Cfq: top plate pqf out below the bottom plate on TopMetal1 to a Metal5 island, down to the
# pqf Metal4 riser that joins Rfq's upper head and Mp4's gate bar
place [magic::gencell_makecell sg13g2::cap_cmim w $cfq_wl l $cfq_wl wmax 75 lmax 75] 0 65.5 69.5
rect via5 67.5 53.0 70.0 55.0
rect metal6 67.05 52.55 70.45 57.2
rect via4 67.9 53.4 69.6 54.6
vwire metal4 $x_pqf $rfq_t $y_pqf 0.2
via $x_rfq $rfq_t 2 3 0.2 0.15
hwire metal3 $rfq_t [expr {$x_rfq-0.2}] [expr {$x_pqf+0.2}]
via $x_pqf $rfq_t 3 4
# vdd: the top rows' vdd bus and the PMOS bank's upper vdd bus to Cfq's bottom plate
via 53.0 [expr {$tvb+0.45}] 1 5 0.3 0.2
set x_vr 57.5
via $x_vr [expr {$pvb(2)+0.45}] 1 4 0.3 0.2
vwire metal4 $x_vr [expr {$pvb(2)+0.45}] 57.0 0.3
via $x_vr 57.0 4 5 0.3 0.3

# ======== substrate guard ring (p+ tap, vss) on the outline
box values {*}$ring
sg13g2::subconn_guard_draw

# ======== ports, in the schematic's order, on the outline's edge
proc pin {name layer n x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $n
}
# a top port: its Metal4 riser ends in a Metal3 stub at the top edge
proc top_pin {name n x} {
    via $x [expr {$::H-0.6}] 3 4 0.25 0.25
    rect metal3 [expr {$x-0.25}] [expr {$::H-0.85}] [expr {$x+0.25}] $::H
    pin $name metal3 $n [expr {$x-0.25}] [expr {$::H-0.5}] [expr {$x+0.25}] $::H
}
pin iref   metal2 1 {*}$iref_pin
top_pin en    2 $xen_t
pin clamp  metal2 3 {*}$clamp_pin
top_pin vb1n  4 $x_vb1n_t
top_pin vb1p  5 $x_vb1p
top_pin vb3n  6 $x_vb3n
top_pin vb3p  7 $x_vb3p
pin vb2    metal3 8 0 [expr {$y_vb2-0.2}] 0.5 [expr {$y_vb2+0.2}]
pin vb2c   metal3 9 0 [expr {$y_vb2c-0.2}] 0.5 [expr {$y_vb2c+0.2}]
top_pin vb6   10 $x_vb6
pin q      metal3 11 [expr {$x_q-0.25}] [expr {$H-0.5}] [expr {$x_q+0.25}] $H
pin rfout  metal2 12 {*}$rfout_pin
pin vdd    metal2 13 [expr {$xvdd-1.0}] 0 [expr {$xvdd+1.0}] 0.5
pin vss    metal2 14 [expr {$xvss-1.0}] 0 [expr {$xvss+1.0}] 0.5

select top cell
puts "lna_bias: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
