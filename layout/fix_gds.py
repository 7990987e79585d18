"""Adds the EXTBlock layer that Magic leaves out around rppd and rhigh
resistors, and rhigh's nSD.

Usage: $PYTHON_EXE layout/fix_gds.py IN.gds [OUT.gds]   (in place without OUT)
"""

import sys

import klayout.db as db

POLY = (5, 0)
BODY = (52, 0)  # Magic's resistor body marker
EXTBLOCK = (111, 0)
NSD = (7, 0)
RHIGH = "rhigh"  # text on the body of an rhigh, which Magic writes like an rppd


def fix(layout):
    """Draws EXTBlock 0.18 um around the poly of every resistor, in the cell that holds it."""
    poly = layout.layer(*POLY)
    body = layout.layer(*BODY)
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        resistors = (db.Region(cell.shapes(poly)).interacting(bodies) + bodies).merged()
        # grow by the enclosure, then close gaps under the 0.31 um EXTBlock space
        shapes = resistors.sized(180).sized(155).sized(-155)
        cell.shapes(block).insert(shapes)
        count += resistors.count()

        # nSD over rhigh, the same as its pSD
        marks = db.Texts(cell.shapes(body)).with_text(RHIGH, False)
        if not marks.is_empty():
            high = bodies.interacting(marks)
            cell.shapes(layout.layer(*NSD)).insert(resistors.interacting(high).sized(180))
    return count


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    count = fix(layout)
    layout.write(argv[-1])
    print(f"fix_gds: EXTBlock around {count} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
