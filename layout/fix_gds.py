"""Add the resistor layers that Magic leaves out of its IHP GDS.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0), and the
kit's LVS deck then finds no resistor. Both layers are drawn over the resistor's poly, heads
included, grown by 0.18 um as Magic grows its pSD. In a hierarchy Magic writes that pSD in the
parent cell, where a resistor read back is not recognised, so pSD is added to the resistor too.
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
GROWTH_UM = 0.18
EXTBLOCK = (111, 0)
NSD = (7, 0)


def fix(layout):
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    growth = round(GROWTH_UM / layout.dbu)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        added = []
        if cell.name.startswith(("rhigh", "rppd")):
            added += [extblock, psd]
        if cell.name.startswith("rhigh"):
            added.append(nsd)
        body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged().sized(growth)
        for layer in added:
            if cell.shapes(layer).is_empty():
                cell.shapes(layer).insert(body)
                count += 1
    return count


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    count = fix(layout)
    layout.write(target)
    print(f"{target}: {count} resistor layers added")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py SOURCE TARGET")
    main(sys.argv[1], sys.argv[2])
