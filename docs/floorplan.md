# ledcds core floorplan (drawn)

The core is one layout, `layout/ledcds_core.tcl`: the five drawn blocks read from their GDS and
placed, the wires between them drawn by hand (straight runs, no router), the pins on the outline,
the LEF abstract written by Magic (`build/layout/ledcds_core.lef`). Its schematic is
`design/ledcds_core.spice` (the five blocks, no wire capacitors) and its configuration
`signoff/ledcds_core.toml` (DRC, LVS of the whole core, the LEF, S21 at 5 GHz through
`benches/core/s21.sp`). L1, La, Lo and C_OUT stay off the core. `design/ledcds.spice` stays on
the five leaves, with its wire capacitors sized from the table below.

Placement (um, the core's lower left at 0,0; the core is 225.2 x 197.0 um, 44,359 um2 as signoff measures it (clean-clone CI at 9855275)):

```
 y
 197 +------------------------------x-+------------------+
     |          r  vdd vb3p vss       |x|                |
     |     +--------------------+  XC |x| lna_cg_pair    |  q -> [lna_mirror]
     |     | lna_boost 75 x 46  |--x--|x|--  55 x 78     |       s from below
     |     |                    |     |x|  (flipped: x   |       q (Metal4) down
     |     +--------------------+     |x|   low, r high) |       to lna_bias
 119 |  LC           vb3n             |x|                |
     |  H: bias lines (Metal3), vdd / vss buses (Metal5), s (TopMetal1) ---------+
 100 +----+---------------------------x---------+ C1 +---------------------------+
     | en |  lna_aux 119.5 x 86.5               | s  |  lna_bias 80 x 84         |
     | vb6|                                  s <+ vss|  (top: vb1n vb1p vb3n     |
     | vdd|                          vb2, vb2c <+----+-> vb3p vb6 en q)          |
  14 +----+-----d6--------------------vss-------+----+--iref clamp rfout vdd vss-+
 vdd |  BC: vdd bus (Metal5, from the left)   vss bus (Metal5, to the right)     | vss
   0 +-----d6-------------------------------------s-----iref clamp rfout---------+
```

- lna_aux at the lower left, over the bottom channel BC (the two Metal5 supply buses) and right
  of the left channel LC (en, vb6 and vdd to its left-edge ports; the en pin). Its d6 port faces
  the bottom edge.
- lna_bias right of lna_aux across the 10 um channel C1, placed so that its vb2 and vb2c ports
  face lna_aux's (one straight Metal3 wire each); its iref, clamp and rfout ports run straight
  down to the bottom edge, its vdd and vss ports down to the BC buses.
- lna_boost and lna_cg_pair above lna_aux across the 19 um channel H (six bias tracks, the supply
  buses, s), on either side of the 16 um channel XC that stands over lna_aux's x port: the x trunk
  climbs XC and meets lna_boost's x (its right edge) and lna_cg_pair's x (its left edge) on its
  way to the top edge. lna_cg_pair is flipped top to bottom (the floorplan estimate's "mirrored so
  x is low"), so that its r port is level with a short run up from lna_boost's top edge.
- lna_mirror right of lna_cg_pair at its q port: q is a 5 um TopMetal1 stub and one via stack
  straight down onto the mirror's q bus.
- Input at the top edge (x), outputs and controls at the bottom edge (s, d6, rfout, iref,
  clamp), en on the left edge; vdd on the left edge and vss on the right edge, each at the end of
  its BC bus (11.5 um of Metal5).

Refinements against the estimate: the estimate put lna_aux under the upper row with nothing
beside it; lna_bias (now placed at the right of lna_aux, in the room the floorplan allots it) moves q's far end, and
the supply buses and the bias lines need the channels BC, LC and H, which the estimate did not
count.

## Wires between the blocks

Wiring capacitance: the core's extracted capacitance on each net (every C element with a
terminal on it) less what the blocks' own extractions put on their ports of that net, from

```
signoff extract signoff/ledcds_core.toml ledcds_core
signoff extract signoff/lna_<block>.toml lna_<block>      (each drawn block)
tclsh scripts/core_wires.tcl
```

Run on the drawn core (all five blocks drawn; `make layout`, then the commands above) on the
layouts of the commit that carries this table, 2026-12-24: the figures that
`design/ledcds.spice` carries as its wire capacitors (x, s and d6 there add ~20 um to the
inductors' terminals outside the core).

| net | route | metal, width | length (about) | wiring C (extraction) | floorplan estimate |
|---|---|---|---|---|---|
| x | lna_aux's top edge up XC to the top edge; stubs to lna_boost, lna_cg_pair | TopMetal1 2 um | 97 um trunk + 5 + 14 um | 11.4 fF | 6 fF (with ~20 um to L1) |
| r | lna_boost's top edge up 22 um, across XC 39 um, into lna_cg_pair | Metal3 0.6 um, TopMetal1 at the end | 61 um | 5.2 fF | 4 fF |
| q | lna_cg_pair to the mirror (stub and via stack), on to lna_bias's top edge | TopMetal1 2 um, then Metal4 0.5 um | 5 um + 45 + 64 um | 7.9 fF | 3 fF |
| s | bottom edge up C1 past lna_aux's s port, along H, up to the mirror | TopMetal1 4 um, then 3 um | 117 + 40 + 42 um | 28.5 fF | 14 fF (with ~20 um to Lo) |
| d6 | lna_aux's bottom edge down to the bottom edge | TopMetal1 7 um | 15 um | 3.9 fF | 4 fF |
| vb1n | lna_bias's top, along H, up XC to lna_cg_pair | Metal4 / Metal3 0.5 um, Metal2 0.4 um in XC | ~115 um | 14.3 fF | - |
| vb1p | as vb1n | Metal4 / Metal3 0.5 um | ~125 um | 15.3 fF | - |
| vb3n | lna_bias's top, along H, up to lna_boost's bottom edge | Metal4 / Metal3 0.5 um | ~115 um | 12.8 fF | - |
| vb3p | lna_bias's top, along H, up XC, over lna_boost to its top edge | Metal4 / Metal3 0.5 um, Metal2 at the port | ~180 um | 18.8 fF | - |
| vb2 | straight across C1 | Metal3 0.5 um | 11 um | 1.1 fF | - |
| vb2c | straight across C1 | Metal3 0.5 um | 11 um | 1.0 fF | - |
| vb6 | lna_bias's top, along H, down LC into lna_aux's left edge | Metal4 / Metal3 0.5 um | ~215 um | 23.9 fF | - |
| en | as vb6, and the en pin on the left edge | Metal4 / Metal3 0.5 um | ~255 um | 25.0 fF | - |

The bias lines' capacitance is mostly to their neighbours in the same tracks (en to vb6 alone is
11 fF, both DC). Supplies, sized by the kit's tech LEF (DC current density 2 mA/um on Metal2 to Metal5): the vdd
pin on the left edge and the vss pin on the right edge, each 11.5 um of Metal5 (the macro's
~13.5 mA at 1.2 mA/um); the BC buses 5 um (vdd) and 5.5 um (vss) wide, where lna_aux's ~10 mA runs
(M6 from vdd, M2c and M2 to vss); the LC vertical 6 um up to lna_aux's vdd port, joined there on
Metal2 and Metal3 alike as the block carries it (2 x 2.7 um); the H buses 2.5 um and the C1 and XC
verticals 2-2.5 um, which carry the other blocks' 0.3-3 mA; 2 um Metal1/Metal3 spurs at those
blocks' ports.
