#!/usr/bin/env python3
import sys

from kit import Drawing, positions

drawing = Drawing("peak_det")
rect, pin, cuts, stack = drawing.rect, drawing.pin, drawing.cuts, drawing.stack

# OUTLINE
LEFT, RIGHT = -11.5, 11.5
VDD_Y = (0.3, 0.8)
GATE_PIN_X = 2.6        # under lna_core's outp and outn straps

# FOLLOWER ROW
# One diffusion, mirrored about x = 0: dummy, source, gate inp, shared drain on vdd, gate inn,
# source, dummy. Each follower has its drain on the inside and its source and a dummy gate on
# the outside, so both see the same edges. The dummies have both sides on det and the gate on
# vss, which keeps them off with no leakage path from the parked det.
ROW_Y = 2.2
W = 2.0
L = 0.15
DRAIN = 0.5             # wide enough for the two gate contacts to keep the poly spacing
SOURCE = 0.28
END = 0.265

# RAILS AND HOLD CAPACITOR
VSS_Y = (ROW_Y + W + 0.9, ROW_Y + W + 1.31)
DET_BAR = (VSS_Y[1] + 0.39, VSS_Y[1] + 0.79)
DET_PIECE = (LEFT, DET_BAR[0] - 0.1, LEFT + 1.4, DET_BAR[1] + 0.1)
CAP = 22.2
CAP_Y = DET_PIECE[3] + 1.5      # capm keeps 1.34 um from det's met3
STRIP_X = -10.5
PLATE_SIDE = DET_PIECE[2] + 0.5
VSS_VIAS = (-8.0, -4.0, 4.0, 8.0)


def poly_contact(x, y):
    rect("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("li", x - 0.085, y - 0.18, x + 0.085, y + 0.18)


def diffusion_strip(x):
    """licon, li and mcon down the middle of a source or drain region, with its met1."""
    rows = positions(ROW_Y + 0.1, ROW_Y + W - 0.1, 0.17, 0.17)
    for y in rows:
        rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
    rect("li", x - 0.085, rows[0] - 0.08, x + 0.085, rows[-1] + 0.25)
    cuts("mcon", x - 0.085, ROW_Y + 0.2, x + 0.085, ROW_Y + W - 0.2)
    rect("m1", x - 0.13, ROW_Y + 0.1, x + 0.13, ROW_Y + W - 0.1)


def follower_half(sign):
    """One follower and its dummy, on the side of x that sign gives."""
    def span(a, b):
        return (min(sign * a, sign * b), max(sign * a, sign * b))

    gate = DRAIN / 2
    source = gate + L
    dummy = source + SOURCE
    outer = dummy + L
    edge = outer + END

    # gates
    x1, x2 = span(gate, source)
    rect("poly", x1, ROW_Y - 0.23, x2, ROW_Y + W + 0.13)
    x1, x2 = span(dummy, outer)
    rect("poly", x1, ROW_Y - 0.13, x2, ROW_Y + W + 0.23)

    # source and outer strips joined on met1 above the row
    source_x = sign * (source + SOURCE / 2)
    outer_x = sign * (edge - 0.125)
    for x in (source_x, outer_x):
        diffusion_strip(x)
    x1, x2 = span(source + SOURCE / 2 - 0.13, edge - 0.125 + 0.13)
    rect("m1", x1, ROW_Y + W - 0.3, x2, ROW_Y + W + 0.3)

    # det up on met2 across the vss rail
    riser = sign * (dummy + L / 2)
    rect("via1", riser - 0.075, ROW_Y + W + 0.075, riser + 0.075, ROW_Y + W + 0.225)
    rect("m2", riser - 0.15, ROW_Y + W - 0.01, riser + 0.15, DET_BAR[1])

    # follower gate down to its pin: poly contact, li to an mcon, met1 to the stack
    centre = sign * (gate + L / 2)
    contact_y = ROW_Y - 0.365
    poly_contact(centre, contact_y)
    mcon_x = sign * (source + SOURCE / 2 + 0.21)
    x1, x2 = span(gate + L / 2 - 0.085, source + SOURCE / 2 + 0.295)
    rect("li", x1, contact_y - 0.085, x2, contact_y + 0.085)
    rect("mcon", mcon_x - 0.085, contact_y - 0.085, mcon_x + 0.085, contact_y + 0.085)
    x1, x2 = span(source + SOURCE / 2 + 0.08, GATE_PIN_X + 0.3)
    rect("m1", x1, contact_y - 0.145, x2, contact_y + 0.145)
    x1, x2 = span(GATE_PIN_X - 0.3, GATE_PIN_X + 0.3)
    stack(x1, contact_y - 0.3, x2, contact_y + 0.3, "m1", "m3")
    rect("m3", x1, 0.0, x2, contact_y + 0.3)
    pin("m3", "inp" if sign < 0 else "inn", x1, 0.0, x2, 0.6)

    # dummy gate up to the substrate tap
    centre = sign * (dummy + L / 2)
    poly_contact(centre, ROW_Y + W + 0.365)
    rect("li", centre - 0.085, ROW_Y + W + 0.2, centre + 0.085, VSS_Y[0] + 0.1)
    return edge


def followers():
    edge = 0.0
    for sign in (-1, 1):
        edge = follower_half(sign)
    rect("diff", -edge, ROW_Y, edge, ROW_Y + W)
    rect("nsdm", -edge - 0.125, ROW_Y - 0.125, edge + 0.125, ROW_Y + W + 0.125)
    gate_x = DRAIN / 2 + L / 2
    rect("npc", -gate_x - 0.185, ROW_Y - 0.55, gate_x + 0.185, ROW_Y - 0.18)
    dummy_x = DRAIN / 2 + L + SOURCE + L / 2
    for x in (-dummy_x, dummy_x):
        rect("npc", x - 0.185, ROW_Y + W + 0.18, x + 0.185, ROW_Y + W + 0.55)

    # shared drain down to the vdd rail
    diffusion_strip(0.0)
    rect("m1", -0.13, VDD_Y[0], 0.13, ROW_Y + W - 0.1)


def rails():
    rect("m1", LEFT, VDD_Y[0], RIGHT, VDD_Y[1])
    pin("m1", "vdd", LEFT, VDD_Y[0], LEFT + 1.0, VDD_Y[1])

    # substrate tap under the vss rail
    y1, y2 = VSS_Y
    rect("tap", LEFT + 0.2, y1, RIGHT - 0.2, y2)
    rect("psdm", LEFT + 0.075, y1 - 0.125, RIGHT - 0.075, y2 + 0.125)
    rect("li", LEFT + 0.2, y1 + 0.04, RIGHT - 0.2, y2 - 0.04)
    cuts("licon", LEFT + 0.4, y1 + 0.12, RIGHT - 0.4, y2 - 0.12, space=0.5)
    cuts("mcon", LEFT + 0.4, y1 + 0.12, RIGHT - 0.4, y2 - 0.12, space=0.5)
    rect("m1", LEFT, y1, RIGHT, y2)
    pin("m1", "vss", LEFT, y1, LEFT + 1.0, y2)


def hold_capacitor():
    # top plate on det through one via3 column under a met4 strip, which lands on det's
    # met3 below the plate's corner; Magic counts met4 over capm as met4-to-met3
    # capacitance, so the strip is as narrow as the vias allow
    left = -CAP / 2
    rect("capm", left, CAP_Y, left + CAP, CAP_Y + CAP)
    for y in positions(CAP_Y + 0.3, CAP_Y + CAP - 0.3, 0.2, 0.8):
        rect("via3", STRIP_X - 0.1, y, STRIP_X + 0.1, y + 0.2)
    rect("m4", STRIP_X - 0.3, DET_PIECE[1], STRIP_X + 0.3, CAP_Y + CAP - 0.2)

    # bottom plate on vss, reaching down to the vss rail between det's corner and its mirror
    # image, so that the two followers see the same wiring
    rect("m3", left - 0.14, CAP_Y - 0.14, left + CAP + 0.14, CAP_Y + CAP + 0.14)
    rect("m3", PLATE_SIDE, VSS_Y[0], -PLATE_SIDE, CAP_Y)
    for x in VSS_VIAS:
        stack(x - 0.3, VSS_Y[0], x + 0.3, VSS_Y[1], "m1", "m3")

    # det from the followers to the strip and the pin
    x1, y1, x2, y2 = DET_PIECE
    rect("m2", STRIP_X - 0.4, DET_BAR[0], -STRIP_X + 0.4, DET_BAR[1])
    stack(STRIP_X - 0.4, y1, STRIP_X + 0.4, y2, "m2", "m4")
    rect("m3", x1, y1, x2, y2)
    pin("m3", "det", x1, y1, x1 + 1.0, y2)


def main(path):
    followers()
    rails()
    hold_capacitor()
    drawing.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: peak_det.py OUT.gds")
    main(sys.argv[1])
