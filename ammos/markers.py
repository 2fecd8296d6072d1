# Resistor marker layers for Magic's GDS

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

# Kit rule Rsil.e and the kit cells: markers cover the resistor poly by 0.18 um
MARGIN_UM = 0.18


def mark(path, expected):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        print(f"markers: {path} has no resistor bodies")
        return 1 if expected else 0
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    margin = int(round(MARGIN_UM / layout.dbu))

    # Mark each resistor cell on its own poly, heads included
    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        marker = (bodies + poly).merged().sized(margin)
        cell.shapes(extblock).insert(marker)
        # Magic names its gencells after the device, and rhigh needs nSD too
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(marker)
        marked += 1
        print(f"markers: {cell.name} marked")

    if expected and not marked:
        print(f"markers: {path} has no resistor cell to mark")
        return 1
    # Write without the clock's time, so equal builds give equal files
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    print(f"markers: {marked} resistor cells in {path}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "--resistors"):
        print("usage: markers.py LAYOUT.gds [--resistors]", file=sys.stderr)
        return 2
    return mark(argv[1], len(argv) == 3)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
