# ledcds_core layout (Magic, IHP SG13G2): the five drawn blocks placed from their GDS, and the
# wires between them drawn by hand (straight runs, no router). The core is what lies between the
# off-core passives: L1 at x, La from d6 to s, Lo from s, C_OUT at rfout.
#
# Floorplan (x right, y up, um; 0,0 is the core's lower left; sizes are the blocks' outlines):
#
#   197 +------------------------------x-+-----------------+
#       |          r  vdd  vb3p  vss     |x|               |
#       |     +---------------------+ XC |x| lna_cg_pair   |   q --> mirror [8 x 6]
#       |     | lna_boost 75 x 46   |--x-|x|-- (flipped:   |   |
#       |     |                     |    |x|  x low, r     |   s (TopMetal1, up from H)
#       |     +---------------------+    |x|  high) 55x78  |   q (Metal4, down to the bias)
#   119 |  LC       vb3n                 |x|               |
#       |  H: bias lines (Metal3), vdd and vss (Metal5), s (TopMetal1) ---------------+
#   100 +----+---------------------------x-------+ C1 +-----------------------------+
#       | en |  lna_aux 119.5 x 86.5             | s  |  lna_bias 80 x 84           |
#       | vb6|                                s <+ vss|                             |
#       | vdd|                      vb2, vb2c <--+----+-->                          |
#    14 +----+----d6-------------------vss-------+-s--+-iref clamp rfout vdd vss----+
#   vdd |  BC: vdd bus (Metal5, from the left)  vss bus (Metal5, to the right)       | vss
#     0 +---d6-----------------------------------s----iref-clamp-rfout--------------+
#
# Placement and why:
#   lna_aux    lower left, above the bottom channel BC (supplies) and right of the left channel
#              LC (en, vb6 and vdd to its left-edge ports). Its d6 port faces the bottom edge,
#              where La joins d6 to s.
#   lna_bias   right of lna_aux with a 10 um channel C1 between them, placed so that its vb2 and
#              vb2c ports face lna_aux's (one straight Metal3 wire each); its supply, iref, clamp
#              and rfout ports run straight down to the bottom edge.
#   lna_boost, lna_cg_pair  above lna_aux across the channel H, either side of the channel XC
#              that stands over lna_aux's x port: the x trunk climbs XC and meets lna_boost's x
#              (its right edge) and lna_cg_pair's x (its left edge) on the way. lna_cg_pair is
#              flipped top to bottom, so that its x port is low (near lna_boost's) and its r port
#              high, level with a short run from lna_boost's top edge.
#   lna_mirror at lna_cg_pair's q port, right of it: q is a 5 um TopMetal1 stub and one via
#              stack down onto the mirror's q bus (q's capacitance sets the mirror pole); s
#              reaches the mirror from below.
# Input at the top edge (x), outputs and controls at the bottom edge: the input and the output
# pins lie at opposite sides of the core. vdd on the left edge, vss on the right edge, each at the
# end of its bus in BC.
#
# Nets, metal and width, and why:
#   x     TopMetal1 2 um: the input node, on the metal farthest from the substrate; one vertical
#         trunk from lna_aux's x port to the top edge, with a 2 um stub to each of the other two
#         ports. No DC current.
#   s     TopMetal1 4 um from the bottom edge up C1 to lna_aux's s port (La's ~10 mA into M2c),
#         3 um on to the mirror (its share of the current, ~3 times q's). Kept clear of the bias
#         lines (they run 3 um lower in H) and of the Metal5 supplies.
#   d6    TopMetal1 7 um, lna_aux's d6 port extended straight down to the bottom edge (~10 mA).
#   q     TopMetal1 2 um stub from lna_cg_pair's q, a via stack onto the mirror's q bus, and
#         Metal4 0.5 um on to lna_bias's q port (DC bias current only).
#   r     Metal3 0.6 um from lna_boost's top edge, up and across XC, TopMetal1 into lna_cg_pair.
#   vb1n vb1p vb3n vb3p vb6 en  Metal3 0.5 um horizontal in H and LC, Metal4 0.5 um vertical
#         (vb1n Metal2 in XC, where vb1p's Metal3 lies over it at lna_cg_pair's edge); DC.
#   vb2 vb2c  Metal3 0.5 um straight across C1.
#   vdd vss  by the tech LEF's 2 mA/um (Metal2-Metal5): the pins 11.5 um of Metal5 (~13.5 mA);
#         the BC buses 5 and 5.5 um and the LC vertical 6 um, where lna_aux's ~10 mA runs, joined
#         to its vdd port on Metal2 and Metal3; 2.5 um buses in H and 2-2.5 um verticals in C1 and
#         XC for the other blocks' 0.3-3 mA; Metal1/Metal3 spurs 2 um at their ports.
# Each wire's end points are read from the blocks' port labels: a moved port moves its wire.
# Ports, in the schematic's order: x s d6 iref en clamp rfout vdd vss, each on the outline's
# edge; the inner nets r q vb1n vb1p vb3n vb3p vb2 vb2c vb6 are labelled too.
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/ledcds_core.tcl   (`make build/layout/ledcds_core.gds`; the leaves' GDS first)

set cell ledcds_core
set leafdir build/layout
set out build/layout/$cell.gds
set lefout [file rootname $out].lef

# ---- channels (um)
set WL 16.0     ;# LC: vdd (Metal5) and the en, vb6 verticals left of lna_aux; the en pin
set HB 14.0     ;# BC: the vdd and vss buses under lna_aux and lna_bias
set HH 19.0     ;# H: six bias tracks, the two Metal5 supply buses and s, between the rows
set WC1 10.0    ;# C1: s and vss between lna_aux and lna_bias, as the floorplan sets it
set WXC 16.0    ;# XC: the x trunk and six verticals between lna_boost and lna_cg_pair
set neck 0.6    ;# a port's metal runs out of its block at the port's own width this far

units microns
snap internal
gds readonly true        ;# keeps the kit's resistor layers that scripts/gds_fixup.py added
foreach b {lna_aux lna_boost lna_cg_pair lna_mirror lna_bias} {
    if {![file exists $leafdir/$b.gds]} {error "$leafdir/$b.gds: no such file (build the leaf first)"}
    gds read $leafdir/$b.gds
}

# ---- the leaves' outlines and port labels, in their own coordinates
proc outline {c} {
    load $c
    select top cell
    set b [box values]
    select clear
    return $b
}
# {layer x0 y0 x1 y1} of the label NAME in cell C; an error if there is none
proc label_rect {c name} {
    load $c
    box values -5000 -5000 -5000 -5000
    findlabel $name
    set b [box values]
    if {[lindex $b 0] == -5000} {error "$c: no label $name"}
    select clear
    select area
    set lay ""
    foreach l [lindex [what -list] 1] {
        if {[lindex $l 0] eq $name} {set lay [lindex $l 1]}
    }
    select clear
    if {$lay eq ""} {error "$c: label $name on no layer"}
    return [list $lay {*}$b]
}
array set ports {
    lna_aux     {x s d6 vb2 vb2c vb6 en vdd vss}
    lna_boost   {x r vb3n vb3p vdd vss}
    lna_cg_pair {x r q vb1n vb1p vdd vss}
    lna_mirror  {q s vss}
    lna_bias    {iref en clamp vb1n vb1p vb3n vb3p vb2 vb2c vb6 q rfout vdd vss}
}
foreach c [array names ports] {
    set bb($c) [outline $c]
    foreach p $ports($c) {set lab($c,$p) [label_rect $c $p]}
}

# ---- placement: each block's own origin (ox, oy) in the core and its orientation
# (0, or v: upside down, y -> oy - y)
proc place {c o ox oy} {
    global orient org
    set orient($c) $o
    set org($c) [list $ox $oy]
}
# a port's {layer x0 y0 x1 y1} in core coordinates
proc P {c p} {
    global lab orient org
    lassign $lab($c,$p) l x0 y0 x1 y1
    lassign $org($c) ox oy
    if {$orient($c) eq "v"} {
        return [list $l [expr {$ox+$x0}] [expr {$oy-$y1}] [expr {$ox+$x1}] [expr {$oy-$y0}]]
    }
    return [list $l [expr {$ox+$x0}] [expr {$oy+$y0}] [expr {$ox+$x1}] [expr {$oy+$y1}]]
}
proc cx {r} {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}
proc cy {r} {expr {([lindex $r 2] + [lindex $r 4]) / 2.0}}
proc snap5 {v} {expr {round($v * 200.0) / 200.0}}

lassign $bb(lna_aux) ax0 ay0 ax1 ay1
place lna_aux 0 [expr {$WL - $ax0}] [expr {$HB - $ay0}]
set Ha [expr {$HB + $ay1 - $ay0}]                    ;# top of lna_aux
set Xa1 [expr {$WL + $ax1 - $ax0}]                   ;# right edge of lna_aux
set y0 [expr {$Ha + $HH}]                            ;# bottom of the upper row
# lna_boost's right edge XB: the x trunk (XB+2.5 .. XB+4.5) over the left of lna_aux's x port
set ax [P lna_aux x]
set XB [expr {[lindex $ax 1] + 1.0 - 2.5}]
lassign $bb(lna_boost) bx0 by0 bx1 by1
place lna_boost 0 [expr {$XB - $bx1}] [expr {$y0 - $by0}]
set XG [expr {$XB + $WXC}]                           ;# lna_cg_pair's left edge
lassign $bb(lna_cg_pair) gx0 gy0 gx1 gy1
place lna_cg_pair v [expr {$XG - $gx0}] [expr {$y0 + $gy1}]
set Ytop [expr {$y0 + $gy1 - $gy0}]                  ;# the core's top edge
# lna_bias: C1 to the right of lna_aux, vb2 level with lna_aux's vb2
lassign $bb(lna_bias) cx0 cy0 cx1 cy1
set oyb [expr {[cy [P lna_aux vb2]] - ([lindex $lab(lna_bias,vb2) 2] + [lindex $lab(lna_bias,vb2) 4]) / 2.0}]
place lna_bias 0 [snap5 [expr {$Xa1 + $WC1 - $cx0}]] [snap5 $oyb]
set Xb0 [expr {[lindex $org(lna_bias) 0] + $cx0}]                ;# lna_bias's left edge
set Xright [expr {[lindex $org(lna_bias) 0] + $cx1}]
if {[lindex $org(lna_bias) 1] + $cy1 > $Ha + 3.0} {
    error "lna_bias reaches above the bias tracks in H (its top at [expr {[lindex $org(lna_bias) 1] + $cy1}] um)"
}
# lna_mirror: its q via over the first M4 drain strip (1.405 um into the q bus), 4.5 um right of
# lna_cg_pair's edge, level with the centre of lna_cg_pair's q port
set gq [P lna_cg_pair q]
set qvx [expr {[lindex $gq 3] + 4.5}]
set qvy [cy $gq]
lassign $lab(lna_mirror,q) - mqx0 mqy0 mqx1 mqy1
set qvdx [expr {$mqx0 + 1.405}]
set qvdy [expr {$mqy1 + 0.03}]
place lna_mirror 0 [snap5 [expr {$qvx - $qvdx}]] [snap5 [expr {$qvy - $qvdy}]]

load $cell
foreach c {lna_aux lna_boost lna_cg_pair lna_mirror lna_bias} {
    lassign $org($c) ox oy
    box values $ox $oy $ox $oy
    getcell $c $orient($c) child 0 0 parent $ox $oy
}
load $cell

# ---- drawing helpers (um)
proc rect {layer x0 y0 x1 y1} {
    box values [snap5 [expr {min($x0,$x1)}]] [snap5 [expr {min($y0,$y1)}]] \
               [snap5 [expr {max($x0,$x1)}]] [snap5 [expr {max($y0,$y1)}]]
    paint $layer
}
proc hwire {layer y x0 x1 {hw 0.25}} { rect $layer $x0 [expr {$y-$hw}] $x1 [expr {$y+$hw}] }
proc vwire {layer x y0 y1 {hw 0.25}} { rect $layer [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1 }
proc lnum {layer} { return [string index $layer end] }
# vias from metal LO to metal HI over a box (TopVia1 with its TopMetal1 pad when HI is 6)
proc stack {lo hi x0 y0 x1 y1} {
    set lo [lnum $lo]; set hi [lnum $hi]
    if {$lo > $hi} {lassign [list $hi $lo] lo hi}
    if {$lo == $hi} {rect metal$lo $x0 $y0 $x1 $y1; return}
    for {set i $lo} {$i < $hi} {incr i} {
        rect via$i $x0 $y0 $x1 $y1
    }
    # Magic centres the cuts in the area with as little as 5 nm to spare: every metal of the
    # stack is grown 0.05 um around it (the via rules' end-of-line enclosure), TopMetal1
    # 0.45 um (TopVia1's 0.42 um)
    for {set i $lo} {$i <= $hi} {incr i} {
        set e [expr {$i == 6 ? 0.45 : 0.05}]
        rect metal$i [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    }
}
# a square via stack of half-width HW at (x, y)
proc vstack {lo hi x y {hw 0.3}} {
    stack $lo $hi [expr {$x-$hw}] [expr {$y-$hw}] [expr {$x+$hw}] [expr {$y+$hw}]
}
# a port's metal run out of its block (its own width) to the line at DIR side: up, down, left, right
proc neck {r dir len} {
    lassign $r l x0 y0 x1 y1
    switch -- $dir {
        up    {rect $l $x0 $y0 $x1 [expr {$y1+$len}]; return [list $l $x0 $y0 $x1 [expr {$y1+$len}]]}
        down  {rect $l $x0 [expr {$y0-$len}] $x1 $y1; return [list $l $x0 [expr {$y0-$len}] $x1 $y1]}
        left  {rect $l [expr {$x0-$len}] $y0 $x1 $y1; return [list $l [expr {$x0-$len}] $y0 $x1 $y1]}
        right {rect $l $x0 $y0 [expr {$x1+$len}] $y1; return [list $l $x0 $y0 [expr {$x1+$len}] $y1]}
    }
}
proc tag {name layer x0 y0 x1 y1} {
    box values [snap5 $x0] [snap5 $y0] [snap5 $x1] [snap5 $y1]
    label $name c $layer
}

# ======== H: six bias tracks (Metal3), vdd and vss buses (Metal5), s (TopMetal1)
set trk(en)   [expr {$Ha + 4.5}]
set trk(vb6)  [expr {$Ha + 5.7}]
set trk(vb3n) [expr {$Ha + 6.9}]
set trk(vb3p) [expr {$Ha + 8.1}]
set trk(vb1p) [expr {$Ha + 9.3}]
set trk(vb1n) [expr {$Ha + 10.5}]
set busH0 [expr {$Ha + 1.0}];  set busH1 [expr {$Ha + 3.5}]
set sH0 [expr {$Ha + 13.5}];   set sH1 [expr {$Ha + 16.5}]
# XC lanes
set xT0 [expr {$XB + 2.5}];  set xT1 [expr {$XB + 4.5}]      ;# x trunk
set xc(vb3p) [expr {$XB + 6.0}]
set xvdd0 [expr {$XB + 7.0}];  set xvdd1 [expr {$XB + 9.0}]
set xvss0 [expr {$XB + 9.6}];  set xvss1 [expr {$XB + 11.6}]
set xc(vb1p) [expr {$XB + 12.4}]
set xc(vb1n) [expr {$XB + 13.4}]
# LC lanes
set lvdd0 1.0;  set lvdd1 7.0       ;# vdd vertical: lna_aux's ~10 mA at 2 mA/um (Metal5) needs 5 um
set lc(en) 8.5; set lc(vb6) 10.5
# BC buses
set bvdd0 1.0;  set bvdd1 6.0       ;# 5 um: the tech LEF's 2 mA/um on Metal5 for ~10 mA
set bvss0 7.0;  set bvss1 12.5

# ---- bias lines from lna_bias's top edge up to their tracks (Metal4), then along H (Metal3)
set btop {}
foreach n {en vb6 vb3n vb3p vb1p vb1n q} {
    set r [neck [P lna_bias $n] up $neck]
    set px($n) [cx $r]
    set pt($n) [lindex $r 4]
    stack [lindex $r 0] metal4 [expr {$px($n)-0.25}] [expr {$pt($n)-0.5}] [expr {$px($n)+0.25}] $pt($n)
}
foreach n {en vb6 vb3n vb3p vb1p vb1n} {
    vwire metal4 $px($n) [expr {$pt($n)-0.5}] [expr {$trk($n)+0.25}]
    vstack metal3 metal4 $px($n) $trk($n) 0.25
}
# en, vb6: along H to LC, down LC, into lna_aux's left edge; en's pin on the core's left edge
foreach n {en vb6} {
    set a [P lna_aux $n]
    hwire metal3 $trk($n) [expr {$lc($n)-0.25}] [expr {$px($n)+0.25}]
    vstack metal3 metal4 $lc($n) $trk($n) 0.25
    vwire metal4 $lc($n) [expr {[cy $a]-0.3}] [expr {$trk($n)+0.25}]
    vstack metal3 metal4 $lc($n) [cy $a] 0.3
    set xl [expr {$n eq "en" ? 0.0 : $lc($n)-0.3}]
    rect metal3 $xl [lindex $a 2] [lindex $a 3] [lindex $a 4]
}
# vb3n: along H to lna_boost's bottom port, up to it
set a [neck [P lna_boost vb3n] down $neck]
set bx [cx $a]
hwire metal3 $trk(vb3n) [expr {$bx-0.25}] [expr {$px(vb3n)+0.25}]
vwire metal4 $bx [expr {$trk(vb3n)-0.25}] [expr {[lindex $a 2]+0.5}]
vstack metal3 metal4 $bx $trk(vb3n) 0.25
stack [lindex $a 0] metal4 [expr {$bx-0.25}] [lindex $a 2] [expr {$bx+0.25}] [expr {[lindex $a 2]+0.5}]
# vb3p, vb1p: along H to XC (Metal3), up XC (Metal4); vb1n: up XC on Metal2
foreach n {vb3p vb1p vb1n} {
    hwire metal3 $trk($n) [expr {$xc($n)-0.25}] [expr {$px($n)+0.25}]
}
vstack metal3 metal4 $xc(vb3p) $trk(vb3p) 0.25
vstack metal3 metal4 $xc(vb1p) $trk(vb1p) 0.25
vstack metal2 metal3 $xc(vb1n) $trk(vb1n) 0.25
# vb1p, vb1n into lna_cg_pair's left edge (vb1p Metal3 over vb1n Metal2 at the same place)
set g [P lna_cg_pair vb1p]
vwire metal4 $xc(vb1p) [expr {$trk(vb1p)-0.25}] [expr {[cy $g]+0.25}]
vstack metal3 metal4 $xc(vb1p) [cy $g] 0.25
rect metal3 [expr {$xc(vb1p)-0.25}] [lindex $g 2] [lindex $g 3] [lindex $g 4]
set g [P lna_cg_pair vb1n]
vwire metal2 $xc(vb1n) [expr {$trk(vb1n)-0.25}] [expr {[cy $g]+0.2}] 0.2
rect metal2 [expr {$xc(vb1n)-0.2}] [lindex $g 2] [lindex $g 3] [lindex $g 4]
# vb3p: up XC to above lna_boost, left to its top port (Metal2)
set b [neck [P lna_boost vb3p] up $neck]
set yb3p [expr {$y0 + ($by1 - $by0) + 6.6}]
vwire metal4 $xc(vb3p) [expr {$trk(vb3p)-0.25}] [expr {$yb3p+0.25}]
vstack metal3 metal4 $xc(vb3p) $yb3p 0.25
hwire metal3 $yb3p [cx $b] $xc(vb3p)
vwire [lindex $b 0] [cx $b] [lindex $b 4] [expr {$yb3p+0.25}] 0.25
vstack [lindex $b 0] metal3 [cx $b] $yb3p 0.25

# ---- q: lna_cg_pair's q (TopMetal1) to the mirror's q bus (via stack), on to lna_bias (Metal4)
rect metal6 [lindex $gq 1] [expr {$qvy-1.0}] [expr {$qvx+0.95}] [expr {$qvy+1.0}]
# the mirror's q bus is 0.16 um high: Metal1 grown to 0.39 um round one Via1 (0.18 um from the
# mirror's guard ring above), no grown pads there
set mq [P lna_mirror q]
rect metal1 [expr {$qvx-0.195}] [lindex $mq 2] [expr {$qvx+0.195}] [expr {$qvy+0.195}]
rect via1 [expr {$qvx-0.145}] [expr {$qvy-0.145}] [expr {$qvx+0.145}] [expr {$qvy+0.145}]
vstack metal2 metal5 $qvx $qvy 0.2
vstack metal5 metal6 $qvx $qvy 0.5
hwire metal4 $qvy $qvx [expr {$px(q)+0.25}]
vwire metal4 $px(q) [expr {$pt(q)-0.5}] [expr {$qvy+0.25}]

# ---- s: bottom edge up C1 (4 um) past lna_aux's s port, along H, up to the mirror (3 um)
set xs0 [expr {$Xa1 + 1.0}];  set xs1 [expr {$xs0 + 4.0}]
rect metal6 $xs0 0 $xs1 $sH1
# lna_aux's s port (La's ~10 mA into M2c) on Metal2 and Metal3 alike, as the block carries it
set as [P lna_aux s]
rect metal2 [lindex $as 1] [lindex $as 2] [expr {$xs1-0.3}] [lindex $as 4]
rect metal3 [lindex $as 1] [lindex $as 2] [expr {$xs1-0.3}] [lindex $as 4]
stack metal2 metal6 [expr {$xs0+0.3}] [lindex $as 2] [expr {$xs1-0.3}] [lindex $as 4]
set ms [neck [P lna_mirror s] down 2.0]
set msx [cx $ms]
set msy [expr {[lindex $ms 2] - 0.6}]
rect metal2 [lindex $ms 1] [expr {$msy-0.6}] [lindex $ms 3] [lindex $ms 2]
stack metal2 metal6 [expr {$msx-1.0}] [expr {$msy-0.5}] [expr {$msx+1.0}] [expr {$msy+0.5}]
rect metal6 $xs0 $sH0 [expr {$msx+1.5}] $sH1
rect metal6 [expr {$msx-1.5}] $sH0 [expr {$msx+1.5}] [expr {$msy+0.5}]

# ---- x: trunk from lna_aux's x port to the top edge, stubs to lna_boost and lna_cg_pair
rect metal6 $xT0 [expr {[lindex $ax 4]-1.0}] $xT1 $Ytop
set b [P lna_boost x]
rect metal6 [lindex $b 1] [expr {[cy $b]-1.0}] $xT1 [expr {[cy $b]+1.0}]
set g [P lna_cg_pair x]
rect metal6 $xT0 [expr {[cy $g]-1.0}] [lindex $g 3] [expr {[cy $g]+1.0}]

# ---- r: up from lna_boost's top edge (Metal3), across XC, TopMetal1 into lna_cg_pair
set b [neck [P lna_boost r] up $neck]
set g [P lna_cg_pair r]
set yr [cy $g]
vwire metal3 [cx $b] [lindex $b 4] [expr {$yr+0.3}] 0.3
hwire metal3 $yr [expr {[cx $b]-0.3}] [expr {$XG-1.0}] 0.3
stack metal3 metal6 [expr {$XG-2.4}] [expr {$yr-0.7}] [expr {$XG-1.0}] [expr {$yr+0.7}]
rect metal6 [expr {$XG-2.85}] [lindex $g 2] [lindex $g 3] [lindex $g 4]

# ---- vdd: BC bus, LC vertical, H bus (left part), XC vertical; lna_aux, lna_boost,
# lna_cg_pair and lna_bias
set bv [P lna_bias vdd]
if {[lindex $bv 0] eq "metal5"} {error "lna_bias vdd on Metal5 crosses the vss bus"}
set bv [neck $bv down [expr {[lindex $bv 2] - $bvdd0}]]      ;# down to the vdd bus
set bvx1 [lindex $bv 3]
rect metal5 0 $bvdd0 $bvx1 $bvdd1
stack [lindex $bv 0] metal5 [expr {[lindex $bv 1]+0.1}] [expr {$bvdd0+0.2}] [expr {$bvx1-0.1}] [expr {$bvdd1-0.2}]
# the vdd pin's foot on the left edge (11.5 um of Metal5: the macro's ~13.5 mA at 1.2 mA/um)
rect metal5 0 $bvdd0 $lvdd1 $bvss1
rect metal5 $lvdd0 $bvdd0 $lvdd1 $busH1
rect metal5 $lvdd0 $busH0 $xvdd1 $busH1
# lna_aux's vdd port (M6's ~10 mA) on Metal2 and Metal3 alike, as the block carries it inside
set a [P lna_aux vdd]
rect metal2 $lvdd0 [lindex $a 2] [lindex $a 3] [lindex $a 4]
rect metal3 $lvdd0 [lindex $a 2] [lindex $a 3] [lindex $a 4]
stack metal2 metal5 [expr {$lvdd0+0.2}] [expr {[lindex $a 2]+0.2}] [expr {$lvdd1-0.2}] [expr {[lindex $a 4]-0.2}]
set b [neck [P lna_boost vdd] up $neck]
set yvb [expr {$yr + 3.0}]                       ;# above r, which it crosses
rect metal5 $xvdd0 $busH0 $xvdd1 [expr {$yvb+0.6}]
vwire metal3 [cx $b] [lindex $b 4] [expr {$yvb+0.6}] 0.3
hwire metal3 $yvb [expr {[cx $b]-0.3}] $xvdd1 0.6
stack metal3 metal5 [expr {$xvdd0+0.2}] [expr {$yvb-0.4}] [expr {$xvdd1-0.2}] [expr {$yvb+0.4}]
set g [P lna_cg_pair vdd]
rect metal3 [expr {$XG-0.5}] [lindex $g 2] [lindex $g 3] [lindex $g 4]
rect metal3 $xvdd0 [expr {[lindex $g 4]-2.0}] [expr {$XG-0.5}] [lindex $g 4]
stack metal3 metal5 [expr {$xvdd0+0.2}] [expr {[lindex $g 4]-1.8}] [expr {$xvdd1-0.2}] [expr {[lindex $g 4]-0.2}]

# ---- vss: BC bus from lna_aux's vss port to lna_bias's, C1 vertical, H bus (right part),
# XC vertical to lna_boost and lna_cg_pair, the mirror's guard ring
set bs [P lna_bias vss]
if {[lindex $bs 0] eq "metal5"} {error "lna_bias vss on Metal5 crosses the vdd bus"}
set bs [neck $bs down [expr {[lindex $bs 2] - $bvss0}]]      ;# down to the vss bus
set av [P lna_aux vss]
rect metal1 [lindex $av 1] $bvss0 [lindex $av 3] [lindex $av 4]
stack metal1 metal5 [expr {[lindex $av 1]+0.3}] [expr {$bvss0+0.2}] [expr {[lindex $av 3]-0.3}] [expr {$bvss1-0.2}]
rect metal5 [lindex $av 1] $bvss0 $Xright $bvss1
stack [lindex $bs 0] metal5 [expr {[lindex $bs 1]+0.1}] [expr {$bvss0+0.2}] [expr {[lindex $bs 3]-0.1}] [expr {$bvss1-0.2}]
# the vss pin's foot on the right edge (11.5 um of Metal5), clear of the vdd bus's end
if {$Xright - 8.0 < $bvx1 + 3.0} {error "the vss pin's foot meets the vdd bus"}
rect metal5 [expr {$Xright-8.0}] $bvdd0 $Xright $bvss1
set xv0 [expr {$xs1 + 2.0}];  set xv1 [expr {$xv0 + 2.5}]
rect metal5 $xv0 $bvss0 $xv1 $busH1
# the mirror's guard ring (its vss) from the right, Metal1 to Metal5
lassign $bb(lna_mirror) mx0 my0 mx1 my1
lassign $org(lna_mirror) mox moy
set mrx [expr {$mox + $mx1}]
set mry0 [expr {$moy + $my0 + 0.5}];  set mry1 [expr {$mry0 + 2.0}]
rect metal1 [expr {$mrx-0.3}] $mry0 [expr {$mrx+2.5}] $mry1
stack metal1 metal5 [expr {$mrx+0.6}] [expr {$mry0+0.2}] [expr {$mrx+2.3}] [expr {$mry1-0.2}]
rect metal5 [expr {$mrx+0.5}] $busH0 [expr {$mrx+2.5}] $mry1
rect metal5 $xvss0 $busH0 [expr {$mrx+2.5}] $busH1
# lna_cg_pair's vss (Metal1, left edge) and lna_boost's (Metal1, top edge) to the XC vertical
set g [P lna_cg_pair vss]
rect metal1 $xvss0 [expr {[lindex $g 4]-2.0}] [lindex $g 3] [lindex $g 4]
stack metal1 metal5 [expr {$xvss0+0.2}] [expr {[lindex $g 4]-1.8}] [expr {$xvss1-0.2}] [expr {[lindex $g 4]-0.2}]
set b [neck [P lna_boost vss] up $neck]
set yvs [expr {$y0 + ($by1 - $by0) + 4.6}]
rect metal5 $xvss0 $busH0 $xvss1 [expr {$yvs+0.6}]
rect metal1 [lindex $b 1] [lindex $b 2] [lindex $b 3] [expr {$yvs+0.3}]
stack metal1 metal3 [lindex $b 1] [expr {$yvs-0.3}] [lindex $b 3] [expr {$yvs+0.3}]
hwire metal3 $yvs [lindex $b 1] $xvss1 0.6
stack metal3 metal5 [expr {$xvss0+0.2}] [expr {$yvs-0.4}] [expr {$xvss1-0.2}] [expr {$yvs+0.4}]

# ---- d6: lna_aux's d6 port straight down to the bottom edge
set ad [P lna_aux d6]
rect metal6 [lindex $ad 1] 0 [lindex $ad 3] [lindex $ad 4]

# ---- vb2, vb2c: straight across C1 (Metal3), with a Metal4 jog by lna_bias's edge if its port
# does not face lna_aux's
foreach n {vb2 vb2c} {
    set a [P lna_aux $n]
    set c [P lna_bias $n]
    if {min([lindex $a 4], [lindex $c 4]) - max([lindex $a 2], [lindex $c 2]) >= 0.3} {
        # at lna_aux's port width up to lna_bias's outline, at lna_bias's port width inside it
        # (a wider end left a 0.2 um notch against the block's own riser, M3.b)
        rect metal3 [lindex $a 1] [lindex $a 2] $Xb0 [lindex $a 4]
        rect metal3 $Xb0 [lindex $c 2] [lindex $c 3] [lindex $c 4]
    } else {
        set xj [expr {[lindex $c 1] - 1.2}]
        rect metal3 [lindex $a 1] [lindex $a 2] [expr {$xj+0.3}] [lindex $a 4]
        vstack metal3 metal4 $xj [cy $a] 0.3
        vwire metal4 $xj [cy $a] [cy $c] 0.3
        vstack metal3 metal4 $xj [cy $c] 0.3
        rect metal3 [expr {$xj-0.3}] [lindex $c 2] [lindex $c 3] [lindex $c 4]
    }
}

# ---- iref, clamp, rfout: lna_bias's bottom ports straight down to the bottom edge, under or
# over the Metal5 buses
foreach n {iref clamp rfout} {
    set c [P lna_bias $n]
    if {[lindex $c 0] eq "metal5"} {error "lna_bias $n on Metal5 crosses the supply buses"}
    rect [lindex $c 0] [lindex $c 1] 0 [lindex $c 3] [lindex $c 4]
}

# ======== ports on the outline's edge, in the schematic's order, and the inner nets' names
# Each pin's direction and use for the LEF abstract: the RF and bias nodes are analog (x the
# input, s, d6 and rfout joined to the off-core passives), en and clamp CMOS inputs.
proc pin {name layer n class use x0 y0 x1 y1} {
    tag $name $layer $x0 $y0 $x1 $y1
    port make $n
    port class $class
    port use $use
}
pin x     metal6 1 input analog $xT0 [expr {$Ytop-1.0}] $xT1 $Ytop
pin s     metal6 2 inout analog $xs0 0 $xs1 1.0
pin d6    metal6 3 inout analog [lindex $ad 1] 0 [lindex $ad 3] 1.0
set c [P lna_bias iref]
pin iref  [lindex $c 0] 4 input analog [lindex $c 1] 0 [lindex $c 3] 0.5
set a [P lna_aux en]
pin en    metal3 5 input signal 0 [lindex $a 2] 1.0 [lindex $a 4]
set c [P lna_bias clamp]
pin clamp [lindex $c 0] 6 input signal [lindex $c 1] 0 [lindex $c 3] 0.5
set c [P lna_bias rfout]
pin rfout [lindex $c 0] 7 inout analog [lindex $c 1] 0 [lindex $c 3] 0.5
pin vdd   metal5 8 inout power 0 $bvdd0 1.0 $bvss1
pin vss   metal5 9 inout ground [expr {$Xright-1.0}] $bvdd0 $Xright $bvss1
set b [P lna_boost r]
tag r     metal3 [expr {[cx $b]-0.3}] [expr {$yr-0.3}] [expr {[cx $b]+0.3}] [expr {$yr+0.3}]
tag q     metal4 [expr {$px(q)-0.25}] [expr {$qvy-0.25}] [expr {$px(q)+0.25}] [expr {$qvy+0.25}]
foreach n {vb1n vb1p vb3n vb3p} {
    tag $n metal3 [expr {$px($n)-0.25}] [expr {$trk($n)-0.25}] [expr {$px($n)+0.25}] [expr {$trk($n)+0.25}]
}
foreach n {vb6} {
    tag $n metal3 [expr {$px($n)-0.25}] [expr {$trk($n)-0.25}] [expr {$px($n)+0.25}] [expr {$trk($n)+0.25}]
}
foreach n {vb2 vb2c} {
    set a [P lna_aux $n]
    tag $n metal3 [expr {$Xa1+0.5}] [lindex $a 2] [expr {$Xa1+1.0}] [lindex $a 4]
}

select top cell
puts "ledcds_core: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
lef write $lefout -pinonly
quit -noprompt
