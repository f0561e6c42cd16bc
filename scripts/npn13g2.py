# npn13G2 device cell from the kit's PCell
#
# Run as: klayout -zz -r scripts/npn13g2.py -rd nx=1 -rd out=build/devices/npn13G2_nx1
# with KLAYOUT_PATH pointing at the kit's klayout folder. Writes OUT.gds, holding the PCell
# variant as one cell named npn13G2_nxN, and OUT.txt, the boxes that acslice places it by.

import sys

import pya

nx = int(nx)
stem = out

# Make the PCell variant
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
if variant is None:
    sys.exit("npn13g2.py: the kit's SG13_dev library gave no npn13G2; is KLAYOUT_PATH set?")

# Freeze it into a static cell of our name, keeping its shapes as the PCell drew them
device = layout.create_cell(f"npn13G2_nx{nx}")
device.copy_shapes(variant)


def region(layer, datatype):
    return pya.Region(device.begin_shapes_rec(layout.layer(layer, datatype)))


def box_text(box):
    return f"{box.left} {box.bottom} {box.right} {box.top}"


def texts(layer, datatype):
    found = {}
    shapes = device.shapes(layout.layer(layer, datatype))
    for shape in shapes.each():
        if shape.is_text():
            found[shape.text_string] = shape.text_pos
    return found


labels = texts(63, 0)
for terminal in ("C", "B", "E"):
    if terminal not in labels:
        sys.exit(f"npn13g2.py: the PCell has no {terminal} label")


def holding(shapes, point):
    for polygon in shapes.each_merged():
        if polygon.inside(point):
            return polygon.bbox()
    sys.exit(f"npn13g2.py: no metal under the label at {point}")


trans = region(26, 0)
activ = region(1, 0)
ring = [polygon for polygon in activ.each_merged() if polygon.holes() > 0]
psd = region(14, 0)
if trans.count() != 1 or len(ring) != 1 or psd.is_empty():
    sys.exit("npn13g2.py: expected one TRANS box and one substrate ring")
ring_outer = ring[0].bbox()
ring_hole = pya.Polygon(list(ring[0].each_point_hole(0))).bbox()

lines = [
    f"name {device.name}",
    f"nx {nx}",
    f"trans {box_text(trans.bbox())}",
    f"ring {box_text(ring_outer)}",
    f"ring_hole {box_text(ring_hole)}",
    f"psd {box_text(psd.bbox())}",
    f"collector {box_text(holding(region(8, 0), labels['C']))}",
    f"base {box_text(holding(region(8, 0), labels['B']))}",
    f"emitter {box_text(holding(region(10, 0), labels['E']))}",
]
for layer in (8, 10):
    for polygon in region(layer, 0).each_merged():
        if not polygon.is_box():
            sys.exit("npn13g2.py: device metal that is not a box")
        lines.append(f"metal {layer} 0 {box_text(polygon.bbox())}")

# Keep only the static device cell
layout.delete_cell(variant.cell_index())
layout.write(f"{stem}.gds")
with open(f"{stem}.txt", "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"npn13g2.py: wrote {stem}.gds and {stem}.txt")
