"""Add EXTBlock (111/0) over the poly resistors of a GDS written by Magic."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


# Magic writes rppd without EXTBlock, and the kit's LVS needs it to see a
# resistor. Magic's body is PolyRes alone, with GatPoly only at the heads,
# so EXTBlock covers both, grown by the kit cell's pSD overlap.
def add_extblock(layout):
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        shapes = (heads + bodies).merged().sized(grow)
        cell.shapes(block).insert(shapes)
        count += shapes.count()
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--out", help="output GDS (default: rewrite the input)")
    args = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"extblock: cannot read {args.gds}: {error}")
    count = add_extblock(layout)
    layout.write(args.out or args.gds)
    print(f"extblock: {count} EXTBlock shapes added to {args.out or args.gds}")


if __name__ == "__main__":
    main()
