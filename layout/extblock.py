import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um around the resistor poly, and EXTB.b for 0.31 um between blocks,
# so the segments of one resistor share a single block
ENCLOSURE_UM = 0.18
MERGE_UM = 0.4


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    dbu = layout.dbu

    # a resistor body is drawn on PolyRes, its heads on GatPoly
    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    bodies = poly & region(layout, top, PSD) & region(layout, top, SALBLOCK)
    resistors = poly.interacting(bodies)
    if resistors.is_empty():
        layout.write(target)
        return 0

    grow = int(round(MERGE_UM / dbu))
    enclosure = int(round(ENCLOSURE_UM / dbu))
    blocks = db.Region()
    for group in resistors.sized(grow).merged().each():
        members = resistors.interacting(db.Region(group))
        blocks.insert(members.bbox().enlarged(enclosure, enclosure))

    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks.merged())
    layout.write(target)
    return blocks.count()


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC_GDS OUTPUT_GDS")
    count = add_extblock(sys.argv[1], sys.argv[2])
    print(f"extblock: {count} resistor block(s) added")


if __name__ == "__main__":
    main()
