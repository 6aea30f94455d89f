"""Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so the kit's LVS drops
them. Both layers are added here over each resistor body of the generator's cells."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.2
CLOSE_UM = 0.3


def main(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)

    bodies = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no PolyRes")
        # closed over the gaps between segments, which are narrower than the layer's space
        shapes = (body + db.Region(cell.shapes(poly))).sized(grow).sized(close).sized(-close)
        cell.shapes(extblock).insert(shapes)
        if kind == "rhigh":
            cell.shapes(nsd).insert(shapes)
        bodies += 1

    layout.write(path)
    print(f"{path}: implant blocks over {bodies} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    main(sys.argv[1])
