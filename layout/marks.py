# ------------------------------------------------------------------------------
# marks.py  Resistor marker layers for Magic's IHP GDS
# ------------------------------------------------------------------------------
# Magic writes rppd and rhigh bodies (PolyRes) without EXTBlock, and without
# the pSD and nSD that the kit's LVS needs to see a resistor there. Its GDS
# also draws both alike, so rhigh is told apart by the name of the cell that
# holds it (--rhigh, a glob, "*rhigh*" by default).

import argparse
import fnmatch
import sys

import klayout.db as db

GROW_UM = 0.18

POLY     = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
PSD      = (14, 0)
NSD      = (7, 0)


def main():
    parser = argparse.ArgumentParser(description="add resistor marks to a GDS, in place")
    parser.add_argument("gds")
    parser.add_argument("--rhigh", action="append", default=None,
                        help="glob of cell names whose resistors are rhigh")
    args = parser.parse_args()
    rhigh_globs = args.rhigh or ["*rhigh*"]

    layout = db.Layout()
    layout.read(args.gds)
    grow = int(round(GROW_UM / layout.dbu))

    layers = {key: layout.layer(*key) for key in (POLY, POLYRES, EXTBLOCK, PSD, NSD)}

    # marks, cell by cell where the resistor is drawn
    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layers[POLYRES]))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(layers[POLY])).interacting(bodies)
        area = (bodies + heads).merged().sized(grow)
        cell.shapes(layers[EXTBLOCK]).insert(area)
        cell.shapes(layers[PSD]).insert(area)
        if any(fnmatch.fnmatchcase(cell.name, glob) for glob in rhigh_globs):
            cell.shapes(layers[NSD]).insert(area)
        marked += 1

    layout.write(args.gds)
    print(f"marks.py: resistor marks added in {marked} cells of {args.gds}")


if __name__ == "__main__":
    sys.exit(main())
