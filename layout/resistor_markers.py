import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
MARGIN = 0.18  # um, as Magic draws pSD around the resistor
GAP = 0.31  # um, EXTBlock's minimum space


# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so both
# are drawn here over the resistor poly of every such generator cell.
def add_markers(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    margin = int(round(MARGIN / layout.dbu))
    close = int(round(GAP / 2 / layout.dbu))

    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        bodies = db.Region(cell.shapes(body))
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        # The segments of one cell drawn with nx sit closer than EXTBlock may be
        # spaced, so their markers are joined into one.
        marker = (heads + bodies).merged().sized(margin + close).sized(-close)
        targets = [extblock, nsd] if kind == "rhigh" else [extblock]
        for layer in targets:
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(marker)

    layout.write(path)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        add_markers(name)
