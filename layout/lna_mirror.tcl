# lna_mirror layout (Magic, IHP SG13G2): the 1:3 NMOS mirror as one row of half units,
#   D B B A B B A B B D    A = M4 (diode), B = M5, D = dummy (gate, drain, source at vss),
# common centroid (the A and the B units both centre on the middle of the row), from the kit's
# sg13_lv_nmos generator, wired by hand with painted metal:
#   q    Metal1 bus over the gate pads at the top of the row, with M4's two drains joined to it
#        from below: no via and no Metal2 on q, whose capacitance sets the mirror pole;
#   vss  Metal1 bus below the row, the source strips and the dummies' gate pads joined to it,
#        and a substrate guard ring (p+ tap) around the whole block on the same net;
#   s    the B drains through the generator's Via1 to Metal2, down to a Metal2 bus that runs
#        over the vss bus, away from q.
# Neighbouring units share a source or drain strip wherever the nets allow; each A drain faces
# the row with a diffusion break, the second A mirrored to the first.
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/lna_mirror.tcl       (writes build/layout/lna_mirror.gds; `make layout` runs it)

# ---- sizes: design/lna_mirror.spice has XM4, XM4b (A), XM5a-XM5f (B), XMD1, XMD2 (D), each
# ---- w=4u l=0.13u ng=1: M4 = 2 x 4 um = 8 um, M5 = 6 x 4 um = 24 um, N = 3
set unit_w 4.0          ;# um, one half unit's width (schematic w=4u ng=1)
set unit_l 0.13         ;# um (schematic l=0.13u)
set row {D Br Bl Ar Br Bl Al Br Bl D}  ;# r/l: the unit's drain on its right/left
# ---- drawing (um): rule values from the kit's deck, no device size
set act_space 0.21      ;# Act.b, the diffusion break between an A drain and a B unit
set vss_bus_h 0.40      ;# Metal1 vss bus under the row
set s_bus_h   0.40      ;# Metal2 s bus, over the vss bus
set ring_space 0.50     ;# from the outermost drawing to the guard ring's centre line
set cell lna_mirror
set out build/layout/$cell.gds

units microns
snap internal

# One generated device for each kind of unit: A and D carry no via, B a Via1 on its drain strip
# (the generator's drain is the left strip; "r" units are flipped).
set common [list w $unit_w l $unit_l nf 1 m 1 guard 0 viasrc 0 viagate 0]
set dev(A) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$common topc 1 botc 0 viadrn 0]
set dev(B) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$common topc 1 botc 0 viadrn 100]
set dev(D) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$common topc 0 botc 1 viadrn 0]

source scripts/layout_util.tcl   ;# layer_bbox

# Geometry read off the generated cells: the gate, the S/D strips' Metal1 and Metal2, the
# gate pads. The top cell puts every gate from y = 0 to y = unit_w.
foreach k {A B D} {
    set g [layer_bbox $dev($k) nmos -5 -5 5 5]
    set gy($k) [lindex $g 1]
}
set g [layer_bbox $dev(A) nmos -5 -5 5 5]
set gtop [lindex $g 3]
set diff [layer_bbox $dev(A) ndiff -5 -5 5 5]
set diff_hw [lindex $diff 2]                                  ;# gate centre to diffusion edge
set sdl [layer_bbox $dev(A) metal1 -5 [lindex $g 1] 0 $gtop]  ;# left S/D strip's Metal1
set sd_x [expr {([lindex $sdl 0] + [lindex $sdl 2]) / 2.0}]   ;# its centre (negative)
set sd_hw [expr {([lindex $sdl 2] - [lindex $sdl 0]) / 2.0}]
set sd_y0 [expr {[lindex $sdl 1] - $gy(A)}]
set sd_y1 [expr {[lindex $sdl 3] - $gy(A)}]
set pad [layer_bbox $dev(A) metal1 -5 $gtop 5 5]
set pad_hw [lindex $pad 2]
set pad_y0 [expr {[lindex $pad 1] - $gy(A)}]
set pad_y1 [expr {[lindex $pad 3] - $gy(A)}]
set dpad [layer_bbox $dev(D) metal1 -5 -5 5 [lindex [layer_bbox $dev(D) nmos -5 -5 5 5] 1]]
set dpad_y0 [expr {[lindex $dpad 1] - $gy(D)}]
set dpad_y1 [expr {[lindex $dpad 3] - $gy(D)}]
set m2 [layer_bbox $dev(B) metal2 -5 [lindex [layer_bbox $dev(B) nmos -5 -5 5 5] 1] 0 $gtop]
set m2_hw [expr {([lindex $m2 2] - [lindex $m2 0]) / 2.0}]
set m2_y0 [expr {[lindex $m2 1] - $gy(B)}]
set share [expr {-2.0 * $sd_x}]                        ;# gate pitch on a shared strip
set break [expr {2.0 * $diff_hw + $act_space}]         ;# gate pitch across a diffusion break

# Nets of each unit's left and right strip.
proc unit_nets {u} {
    switch -- $u {
        D  {return {vss vss}}
        Ar {return {vss q}}
        Al {return {q vss}}
        Br {return {vss s}}
        Bl {return {s vss}}
    }
}

# ---- place the row: gates at x, strips listed with their nets
load $cell
set x 0.0
set strips {}                ;# {x net} of every strip, shared ones once
set gates {}                 ;# {x kind}
set prev ""
foreach u $row {
    lassign [unit_nets $u] ln rn
    if {$prev ne ""} {
        set x [expr {$x + ($prev eq $ln ? $share : $break)}]
    }
    if {$prev ne $ln} {lappend strips [list [expr {$x + $sd_x}] $ln]}
    lappend strips [list [expr {$x - $sd_x}] $rn]
    set k [string index $u 0]
    set orient [expr {[string index $u 1] eq "r" ? "h" : "0"}]
    box values $x 0 $x 0
    getcell $dev($k) $orient child 0 0 parent $x [expr {-$gy($k)}]
    lappend gates [list $x $k]
    set prev $rn
}
set xl [expr {-$diff_hw}]
set xr [expr {$x + $diff_hw}]

# ---- q: Metal1 bus over the active gate pads, M4's drain strips up into it
set qx {}
foreach g $gates {
    if {[lindex $g 1] ne "D"} {lappend qx [lindex $g 0]}
}
set qx0 [expr {[tcl::mathfunc::min {*}$qx] - $pad_hw}]
set qx1 [expr {[tcl::mathfunc::max {*}$qx] + $pad_hw}]
box values $qx0 $pad_y0 $qx1 $pad_y1
paint metal1
set qlabel [list $qx0 $pad_y0 $qx1 $pad_y1]

# ---- vss: Metal1 bus under the row, level with the dummies' gate pads
set vy1 $dpad_y1
set vy0 [expr {$vy1 - $vss_bus_h}]
# ---- the guard ring's centre lines (a p+ substrate ring, Metal1 on top)
set rx0 [expr {$xl - $ring_space}]
set rx1 [expr {$xr + $ring_space}]
set ry0 [expr {$vy0 - $ring_space}]
set ry1 [expr {$pad_y1 + $ring_space}]
box values $rx0 $vy0 $rx1 $vy1
paint metal1

foreach s $strips {
    lassign $s sx net
    set x0 [expr {$sx - $sd_hw}]
    set x1 [expr {$sx + $sd_hw}]
    switch -- $net {
        q   {box values $x0 $sd_y1 $x1 $pad_y0; paint metal1}
        vss {box values $x0 $vy1 $x1 $sd_y0; paint metal1}
        s   {box values [expr {$sx - $m2_hw}] $vy0 [expr {$sx + $m2_hw}] $m2_y0; paint metal2
             lappend sx_s $sx}
    }
}

# ---- s: Metal2 bus joining the B drain strips' Metal2
set sx0 [expr {[tcl::mathfunc::min {*}$sx_s] - $m2_hw}]
set sx1 [expr {[tcl::mathfunc::max {*}$sx_s] + $m2_hw}]
box values $sx0 $vy0 $sx1 [expr {$vy0 + $s_bus_h}]
paint metal2
set slabel [list $sx0 $vy0 $sx1 [expr {$vy0 + $s_bus_h}]]

box values $rx0 $ry0 $rx1 $ry1
sg13g2::subconn_guard_draw

# ---- ports, in the schematic's order: q s vss
box values {*}$qlabel
label q c metal1
port make 1
box values {*}$slabel
label s c metal2
port make 2
box values $xl $vy0 $xr $vy1
label vss c metal1
port make 3

select top cell
puts "lna_mirror: [llength $row] units, [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
