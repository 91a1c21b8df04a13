# rhigh implant layers
#
# Magic writes IHP's rhigh without its nSD (7/0) and EXTBlock (111/0). Run as
# `klayout -zz -rd gds=build/CELL.gds -r layout/rhigh_layers.py` once Magic has written
# the GDS. Each pSD shape over an rhigh body gets nSD of the same shape, as the kit's own
# rhigh cell has it, and EXTBlock over that and the body's SalBlock. The pSD of a tap ring
# must stay apart from the resistor's, or the ring would get nSD too.

import sys

import pya

BODY = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

gds = globals().get("gds")
if not gds:
    sys.exit("rhigh_layers: give the GDS with -rd gds=PATH")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# find the implant over every resistor body
bodies = region(BODY)
if bodies.is_empty():
    sys.exit(f"rhigh_layers: {gds} has no rhigh body on {BODY[0]}/{BODY[1]}")
implant = region(PSD).interacting(bodies)
if not (bodies - implant).is_empty():
    sys.exit(f"rhigh_layers: {gds} has an rhigh body outside pSD")

# add nSD and EXTBlock
top.shapes(layout.layer(*NSD)).insert(implant)
top.shapes(layout.layer(*EXTBLOCK)).insert((implant + region(SALBLOCK).interacting(bodies)).merged())
layout.write(gds)
print(f"rhigh_layers: {gds}: nSD and EXTBlock over {bodies.count()} rhigh bodies in {implant.count()} pSD areas")
