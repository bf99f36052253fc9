"""Add the rhigh marker layers that Magic leaves out of the GDS."""
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mend(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        implant = db.Region(cell.shapes(psd))
        block = db.Region(cell.shapes(salblock))
        if implant.is_empty():
            continue

        # Copy the implant as nSD and cover implant and salicide block with EXTBlock
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert(db.Region((implant + block).bbox()))
        count += 1
    layout.write(path)
    print(f"rhigh_layers: {count} rhigh cells mended in {path}")
    if count == 0:
        sys.exit("rhigh_layers: no rhigh cell found")


if __name__ == "__main__":
    mend(sys.argv[1])
