# Helpers shared by the block layout scripts (layout/<block>.tcl), sourced from the project's root.

# Bounding box of LAYER inside the window of cell CELL (um, cell coordinates).
proc layer_bbox {cell layer x0 y0 x1 y1} {
    load $cell
    select clear
    box values $x0 $y0 $x1 $y1
    select area $layer
    set bb [select bbox]
    select clear
    return $bb
}

# Taps with a contact array over the box (x0 y0 x1 y1, um), the implant and Metal1 grown 0.07 um
# around it: tap_n an n+ tap (an n-well's, to vdd), tap_p a p+ substrate tap (to vss).
proc tap_n {x0 y0 x1 y1} { tap_paint nsc nsd $x0 $y0 $x1 $y1 }
proc tap_p {x0 y0 x1 y1} { tap_paint psc psd $x0 $y0 $x1 $y1 }
proc tap_paint {cont implant x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $cont
    box values [expr {$x0-0.07}] [expr {$y0-0.07}] [expr {$x1+0.07}] [expr {$y1+0.07}]
    paint $implant
    paint metal1
}

# Paint LAYER over the rectangle with corners (x0, y0) and (x1, y1), um, in either order.
proc paint_rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
