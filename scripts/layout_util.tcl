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
