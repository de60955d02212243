import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
RES = (24, 0)


# Magic's rppd and rhigh cells lack EXTBlock, and rhigh lacks nSD. Both follow the kit's own
# cells: EXTBlock covers the pSD and SalBlock of the device, nSD repeats the pSD of an rhigh.
# Magic writes rsil whole, with EXTBlock and the RES marker, so an rsil cell is only checked.
def add_layers(source, target):
    layout = db.Layout()
    layout.read(source)
    psd, salblock = layout.layer(*PSD), layout.layer(*SALBLOCK)
    nsd, extblock = layout.layer(*NSD), layout.layer(*EXTBLOCK)
    marker = layout.layer(*RES)

    mended = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rsil_"):
            if cell.shapes(extblock).is_empty() or cell.shapes(marker).is_empty():
                raise SystemExit(f"{source}: rsil cell {cell.name} has no EXTBlock or RES marker")
            continue
        if not cell.name.startswith(("rppd_", "rhigh_")):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            raise SystemExit(f"{source}: resistor cell {cell.name} has no pSD")
        cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(implant)
        mended += 1

    if not mended:
        raise SystemExit(f"{source}: no rppd or rhigh cell found")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: resistor_layers.py MAGIC_GDS OUTPUT_GDS")
    add_layers(*sys.argv[1:])
