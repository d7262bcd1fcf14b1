"""Add to a Magic-written IHP SG13G2 GDS the resistor layers that Magic leaves out.

    $PYTHON_EXE scripts/gds_fixup.py build/layout/BLOCK.gds

Magic writes the kit's rppd and rhigh resistors (cells named rppd_* and rhigh_* by the kit's
generators) without EXTBlock (111/0), and rhigh without nSD (7/0); the kit's LVS then sees no
resistor, or an rppd where an rhigh is drawn. In each such cell this adds:
  - EXTBlock: the resistor's GatPoly (5/0, the heads) and PolyRes (128/0, the body), merged and
    grown by 0.18 um (rules Rppd.d, Rhi.e: EXTBlock encloses the resistor's poly by 0.18 um);
  - for rhigh, nSD equal to the pSD (14/0) that covers the resistor (rule Rhi.b: pSD and nSD
    identical). That pSD must cover no diffusion: draw rhigh with 'guard 0', apart from taps.
The file is rewritten only when it holds such a cell; the layers are rebuilt from the poly on
each run, so a second run changes no shape.
"""
import sys

import klayout.db as db

GROW_UM = 0.18
GATPOLY, POLYRES, PSD, ACTIV = (5, 0), (128, 0), (14, 0), (1, 0)
EXTBLOCK, NSD = (111, 0), (7, 0)


def region(layout, cell, lp):
    idx = layout.find_layer(*lp)
    if idx is None:
        return db.Region()
    return db.Region(cell.shapes(idx))


def fix(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    ext = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    fixed = []
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = region(layout, cell, POLYRES)
        if body.is_empty():
            sys.exit(f"gds_fixup: {path}: cell {cell.name} has no PolyRes (128/0)")
        poly = (body + region(layout, cell, GATPOLY)).merged()
        cell.shapes(ext).clear()
        cell.shapes(ext).insert(poly.sized(grow).merged())
        if kind == "rhigh":
            psd = region(layout, cell, PSD).merged().interacting(body)
            if psd.is_empty():
                sys.exit(f"gds_fixup: {path}: rhigh cell {cell.name} has no pSD over its body")
            if not psd.interacting(region(layout, cell, ACTIV)).is_empty():
                sys.exit(f"gds_fixup: {path}: the pSD of rhigh cell {cell.name} covers diffusion "
                         "(a guard ring or tap); draw rhigh with 'guard 0', apart from taps")
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(psd)
        fixed.append(cell.name)
    if fixed:
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(path, options)
        print(f"gds_fixup: {path}: EXTBlock (and nSD on rhigh) added in {' '.join(fixed)}")
    else:
        print(f"gds_fixup: {path}: no rppd or rhigh cell, left as written")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: gds_fixup.py GDS ...")
    for p in sys.argv[1:]:
        fix(p)
