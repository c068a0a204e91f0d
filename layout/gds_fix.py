import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_resistor_layers(path):
    layout = db.Layout()
    layout.read(path)
    dbu = layout.dbu
    poly = [layout.find_layer(*GATPOLY), layout.find_layer(*POLYRES)]
    if any(index is None for index in poly):
        sys.exit(f"{path}: no poly or resistor layer")
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)

    # Magic leaves EXTBlock off both poly resistors and nSD off rhigh
    fixed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region()
        for index in poly:
            body += db.Region(cell.shapes(index))
        if body.is_empty():
            sys.exit(f"{path}: resistor cell {cell.name} has no poly")
        grown = body.merged().sized(round(ENCLOSURE_UM / dbu))
        cell.shapes(extblock).insert(grown)
        if kind == "rhigh":
            cell.shapes(nsd).insert(grown)
        fixed += 1

    layout.write(path)
    print(f"{path}: EXTBlock added to {fixed} resistor cells")


if __name__ == "__main__":
    add_resistor_layers(sys.argv[1])
