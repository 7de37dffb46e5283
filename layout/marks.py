# TARQ resistor implant marks
#
# Run as: klayout -zz -r layout/marks.py -rd gds=GDS

import pya

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# marks that Magic leaves out, by generator cell
# Magic writes an rhigh body with neither nSD nor EXTBlock, and LVS then sees no device.
MARKS = {"rhigh": (NSD, EXTBLOCK)}

gds = globals().get("gds")
if not gds:
    raise SystemExit("marks: no gds given")
layout = pya.Layout()
layout.read(gds)
dbu = layout.dbu

# mark every resistor body with its poly heads
# The marks grow 0.18 um past the poly and are closed by 0.2 um, because the
# kit's deck finds notches between the fingers otherwise.
count = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in MARKS:
        continue
    body = pya.Region(cell.shapes(layout.layer(*POLYRES)))
    if body.is_empty():
        raise SystemExit(f"marks: {cell.name} has no resistor body")
    heads = pya.Region(cell.shapes(layout.layer(*POLY))).interacting(body)
    grown = (body + heads).merged().sized(round(0.18 / dbu))
    closed = grown.sized(round(0.2 / dbu)).sized(-round(0.2 / dbu))
    for mark in MARKS[kind]:
        cell.shapes(layout.layer(*mark)).insert(closed)
    count += 1
    print(f"marks: {cell.name} gets {' and '.join(f'{a}/{b}' for a, b in MARKS[kind])}")

layout.write(gds)
print(f"marks: {count} resistor cells marked in {gds}")
