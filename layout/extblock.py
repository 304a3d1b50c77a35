"""Add the EXTBlock layer to the rppd cells of a GDS file that Magic wrote.

Magic writes its rppd without EXTBlock (111/0), so the kit's extraction finds
no resistor. The block covers the resistor body and its contact heads, grown by
the 0.18 um that the kit's own cell uses.
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: extblock.py IN.gds OUT.gds SUFFIX")
    source, target, suffix = sys.argv[1:]

    layout = db.Layout()
    layout.read(source)
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    growth = int(round(GROWTH_UM / layout.dbu))

    blocked = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(body)
        cell.shapes(extblock).insert((body + heads).merged().sized(growth))
        cell.name = cell.name + suffix
        blocked += 1

    if blocked == 0:
        sys.exit(f"extblock.py: no PolyRes in {source}")
    layout.write(target)


if __name__ == "__main__":
    main()
