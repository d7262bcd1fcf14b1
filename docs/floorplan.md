# ledcds core floorplan (estimate for the wires between blocks)

The four gain stages are drawn and signed one by one (`signoff/lna_*.toml`); no top-level cell is
drawn, and `lna_bias` and C_OUT stay schematic. The wires that join the blocks are therefore
capacitors in `design/ledcds.spice`, sized here from the drawn blocks' outlines and port positions
as `make layout` draws them (block sizes from `signoff run signoff/lna_<block>.toml`). This is an
estimate of a placement, not a drawing: no layout of it exists and no extraction checked it.

Placement (um, the core's lower left at the aux block's lower left; blocks may be mirrored):

```
 y
 163 +----------------------+---------------+
     | lna_boost 75 x 46    | lna_cg_pair    |  [mirror 8 x 6]
     |         r (top) -----+--> r (left)   |  q (right) -> mirror q
 117 |         x (right) ---+--> x (left,   +--+ lna_bias (schematic,
     +----------------------+  mirrored so   |   beside the mirror)
  86 +----+--------------------x low) -------+
     |    |  lna_aux 119 x 86 (right-aligned) |
     |    |   x (top edge, ~22 um right of    |
     |    |     the CG pair's x port)        s (right edge) -> up to the mirror's s
     |    |   d6 (bottom edge) -> La          |
   0 +----+-----------------------------------+
```

| net | joins | route | length | per um | estimate |
|---|---|---|---|---|---|
| x | boost (right edge), CG pair (left edge, mirrored so x is low), aux (top edge), L1 | TopMetal1 2 um | ~36 um on core, ~20 um to L1 | 0.09 fF | 6 fF |
| r | boost (top edge) to CG pair (left edge) | Metal4 1 um | ~46 um | 0.07 fF | 4 fF |
| q | CG pair (right edge) to mirror q, and to lna_bias (Mp4, Mq) | Metal3/4 1 um | ~5 + ~20 um | 0.07 fF | 3 fF |
| s | aux (right edge) to mirror s, and to Lo | TopMetal1 2.6 um (10 mA) | ~100 um, ~20 um to Lo | 0.10 fF | 14 fF |
| d6 | aux (bottom edge) to La | TopMetal1 5 um (10 mA) | ~20 um | 0.15 fF | 4 fF |

Per-um figures: the kit's Magic extraction rules (`ihp-sg13g2-extract.tech`: Metal4 8.9 aF/um2 and
29 aF/um of edge, TopMetal1 5.6 aF/um2 and 37 aF/um of edge, to substrate). The mirror sits by the
CG pair's q port because q's capacitance sets the mirror pole; s, which already carries ~350 fF of
the blocks, takes the long run. Before the layout, the estimates were 20, 10, 10, 15 and 10 fF
from a 140 um core.
