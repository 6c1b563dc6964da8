"""Add EXTBlock over every rppd in a GDS written by Magic, in place."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic's IHP output style leaves EXTBlock out around rppd, and the kit's
# deck wants it to enclose the resistor's poly by 0.18 um (Rppd.d)
ENCLOSURE = 0.18


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def main(argv):
    if len(argv) != 2:
        print("usage: fix_gds.py FILE.gds", file=sys.stderr)
        return 2
    path = argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"fix_gds: cannot read {path}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"fix_gds: {path} has {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    top = tops[0]

    # An rppd body is PolyRes under pSD and SalBlock, without nSD (rhigh)
    bodies = (flat(layout, top, POLYRES)
              .interacting(flat(layout, top, PSD))
              .interacting(flat(layout, top, SALBLOCK))
              .not_interacting(flat(layout, top, NSD)))
    poly = (flat(layout, top, GATPOLY) + flat(layout, top, POLYRES)).merged()
    resistors = poly.interacting(bodies)
    grow = int(round(ENCLOSURE / layout.dbu))
    block = (resistors.sized(grow) + flat(layout, top, EXTBLOCK)).merged()

    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"fix_gds: {path}: EXTBlock over {resistors.count()} rppd in {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
