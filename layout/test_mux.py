import sys

from kit import Drawing, positions

drawing = Drawing("test_mux")
rect, pin, cuts = drawing.rect, drawing.pin, drawing.cuts

# ROWS
# The nfet row holds both gates' nfets and, along its top edge, the select drivers' nfets.
# The pfet row above it shares one nwell with the vdd tap.
WIDTH = 10.8
VSS_TAP = (0.3, 0.71)
VDD_TAP = (14.9, 15.31)
N_TOP = 5.4             # top of the nfet row
P_BOTTOM = 6.18         # bottom of the pfet row
PAD_Y = 5.79            # drivers' input contacts, between the rows
N_BAR = N_TOP - 4.0 - 0.14 - 0.27
P_BAR = P_BOTTOM + 8.0 + 0.185

# COLUMNS
# Measured from the outer edge of each side. The vb side mirrors the det side about the
# block's centre, so each gate's select lines stay on its own outer side.
INVERTERS = (0.4, 1.85)     # first and second select inverter
GATE_U = 3.3                # outer edge of a transmission gate

# SIGNAL HEIGHTS
DET_VIA = 3.0
ATEST_VIA = 9.5
VB_VIA = 12.0
ATEST_RISER = 2.9           # from the right edge, beside the vb gate


def via(x, y, low, high):
    """Single cuts centred at x, y from metal low up to metal high, each metal padded."""
    pads = {"m1": (0.26, 0.32), "m2": (0.37, 0.37), "m3": (0.4, 0.4)}
    steps = [("m1", "via1", 0.15), ("m2", "via2", 0.2)]
    levels = ["m1", "m2", "m3"]
    for _, cut, size in steps[levels.index(low):levels.index(high)]:
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in levels[levels.index(low):levels.index(high) + 1]:
        width, height = pads[metal]
        rect(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def strip(x, y1, y2):
    """Contacts of a source or drain strip centred at x, with li and mcons over them."""
    rows = positions(y1 + 0.1, y2 - 0.1, 0.17, 0.17)
    for y in rows:
        rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
    rect("li", x - 0.085, rows[0] - 0.08, x + 0.085, rows[-1] + 0.25)
    for y in positions(rows[0], rows[-1] + 0.17, 0.17, 0.19):
        rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)


def gate_bar(x1, x2, bottom):
    """A poly bar joining the fingers, contacted along its length."""
    rect("poly", x1, bottom, x2, bottom + 0.27)
    y = bottom + 0.05
    contacts = positions(x1 + 0.08, x2 - 0.08, 0.17, 0.17)
    for x in contacts:
        rect("licon", x, y, x + 0.17, y + 0.17)
    for x in positions(x1 + 0.1, x2 - 0.1, 0.17, 0.19):
        rect("mcon", x, y, x + 0.17, y + 0.17)
    rect("npc", contacts[0] - 0.1, y - 0.1, contacts[-1] + 0.27, y + 0.27)
    rect("li", contacts[0] - 0.08, y, contacts[-1] + 0.25, y + 0.17)
    rect("m1", x1 + 0.04, y - 0.06, x2 - 0.04, y + 0.23)


def side(mirrored, pfet_length):
    """The select drivers and the transmission gate of one input; returns the x of the gate's
    three strips, outer atest, middle input and inner atest."""

    def x(u):
        return WIDTH - u if mirrored else u

    def box(layer, u1, y1, u2, y2):
        rect(layer, x(u1), y1, x(u2), y2)

    # SELECT DRIVERS
    for u in INVERTERS:
        box("diff", u, N_TOP - 0.42, u + 1.0, N_TOP)
        box("diff", u - 0.1, P_BOTTOM, u + 1.05, P_BOTTOM + 0.84)
        box("poly", u + 0.4, N_TOP - 0.55, u + 0.55, PAD_Y)
        box("poly", u + 0.3, PAD_Y, u + 0.65, P_BOTTOM + 0.97)
        box("poly", u + 0.31, PAD_Y - 0.135, u + 0.64, PAD_Y + 0.135)
        box("licon", u + 0.39, PAD_Y - 0.085, u + 0.56, PAD_Y + 0.085)
        box("npc", u + 0.29, PAD_Y - 0.185, u + 0.66, PAD_Y + 0.185)
        box("li", u + 0.39, PAD_Y - 0.18, u + 0.56, PAD_Y + 0.18)

        # sources to the rails
        box("licon", u + 0.12, N_TOP - 0.295, u + 0.29, N_TOP - 0.125)
        box("mcon", u + 0.12, N_TOP - 0.295, u + 0.29, N_TOP - 0.125)
        box("li", u + 0.12, N_TOP - 0.375, u + 0.29, N_TOP - 0.045)
        box("m1", u + 0.075, VSS_TAP[0] - 0.06, u + 0.335, N_TOP - 0.065)
        for y in (0.13, 0.54):
            box("licon", u + 0.06, P_BOTTOM + y, u + 0.23, P_BOTTOM + y + 0.17)
            box("mcon", u + 0.06, P_BOTTOM + y, u + 0.23, P_BOTTOM + y + 0.17)
        box("li", u + 0.06, P_BOTTOM + 0.05, u + 0.23, P_BOTTOM + 0.79)
        box("m1", u + 0.015, P_BOTTOM + 0.07, u + 0.275, VDD_TAP[1] + 0.06)

        # output strip
        box("licon", u + 0.74, N_TOP - 0.295, u + 0.91, N_TOP - 0.125)
        for y in (0.13, 0.54):
            box("licon", u + 0.74, P_BOTTOM + y, u + 0.91, P_BOTTOM + y + 0.17)
        box("li", u + 0.74, N_TOP - 0.375, u + 0.91, P_BOTTOM + 0.79)

    first, second = INVERTERS

    # select input from the bottom edge
    select = "sel_vb" if mirrored else "sel_det"
    box("mcon", first + 0.39, PAD_Y - 0.085, first + 0.56, PAD_Y + 0.085)
    via(x(first + 0.475), PAD_Y, "m1", "m2")
    box("m2", first + 0.345, 0.0, first + 0.605, PAD_Y)
    pin("m2", select, x(first + 0.345), 0.0, x(first + 0.605), 0.5)

    # first output to the second input
    box("li", first + 0.74, PAD_Y - 0.085, second + 0.56, PAD_Y + 0.085)

    # TRANSMISSION GATE
    # The nfet sits under its pfet with its gates on the pfet's gate centres, so each strip
    # runs straight up through both devices in met1. The input takes the middle strip and
    # atest the two outer ones, as in the schematic.
    span = 2 * 0.265 + 0.28 + 2 * pfet_length
    gates = [0.265 + pfet_length / 2, span - 0.265 - pfet_length / 2]
    centres = [0.125, span / 2, span - 0.125]
    box("diff", GATE_U, N_TOP - 4.0, GATE_U + span, N_TOP)
    box("diff", GATE_U, P_BOTTOM, GATE_U + span, P_BOTTOM + 8.0)
    for centre in gates:
        box("poly", GATE_U + centre - 0.075, N_BAR, GATE_U + centre + 0.075, N_TOP + 0.13)
        box("poly", GATE_U + centre - pfet_length / 2, P_BOTTOM - 0.13,
            GATE_U + centre + pfet_length / 2, P_BAR + 0.27)
    strips = []
    for centre in centres:
        strip(x(GATE_U + centre), N_TOP - 4.0, N_TOP)
        strip(x(GATE_U + centre), P_BOTTOM, P_BOTTOM + 8.0)
        box("m1", GATE_U + centre - 0.13, N_TOP - 3.93, GATE_U + centre + 0.13, P_BOTTOM + 7.93)
        strips.append(x(GATE_U + centre))
    low, high = sorted((x(GATE_U), x(GATE_U + span)))
    gate_bar(low, high, N_BAR)
    gate_bar(low, high, P_BAR)

    # sd or sv to the nfet bar, sdb or svb to the pfet bar
    bar_via = GATE_U + 0.2
    box("mcon", second + 0.74, N_TOP - 0.295, second + 0.91, N_TOP - 0.125)
    via(x(second + 0.825), N_TOP - 0.21, "m1", "m2")
    box("m2", second + 0.695, N_BAR + 0.135 - 0.16, second + 0.955, N_TOP - 0.21)
    box("m2", second + 0.695, N_BAR + 0.135 - 0.16, bar_via, N_BAR + 0.135 + 0.16)
    via(x(bar_via), N_BAR + 0.135, "m1", "m2")
    box("mcon", first + 0.74, P_BOTTOM + 0.54, first + 0.91, P_BOTTOM + 0.71)
    via(x(first + 0.825), P_BOTTOM + 0.625, "m1", "m2")
    box("m2", first + 0.695, P_BOTTOM + 0.625, first + 0.955, P_BAR + 0.135 + 0.16)
    box("m2", first + 0.695, P_BAR + 0.135 - 0.16, bar_via, P_BAR + 0.135 + 0.16)
    via(x(bar_via), P_BAR + 0.135, "m1", "m2")
    return strips


# RAILS AND WELL
rect("tap", 0.2, VSS_TAP[0], WIDTH - 0.2, VSS_TAP[1])
rect("psdm", 0.075, VSS_TAP[0] - 0.125, WIDTH - 0.075, VSS_TAP[1] + 0.125)
rect("tap", 0.3, VDD_TAP[0], WIDTH - 0.3, VDD_TAP[1])
rect("nsdm", 0.175, VDD_TAP[0] - 0.125, WIDTH - 0.175, VDD_TAP[1] + 0.125)
for low, high in (VSS_TAP, VDD_TAP):
    rect("li", 0.35, low + 0.04, WIDTH - 0.35, high - 0.04)
    cuts("licon", 0.4, low + 0.12, WIDTH - 0.4, high - 0.12, space=0.33)
    cuts("mcon", 0.4, low + 0.12, WIDTH - 0.4, high - 0.12, space=0.33)
    rect("m1", 0.0, low - 0.06, WIDTH, high + 0.06)
pin("m1", "vss", 0.0, VSS_TAP[0] - 0.06, 1.0, VSS_TAP[1] + 0.06)
pin("m1", "vdd", 0.0, VDD_TAP[0] - 0.06, 1.0, VDD_TAP[1] + 0.06)
rect("nwell", 0.1, P_BOTTOM - 0.18, WIDTH - 0.1, VDD_TAP[1] + 0.24)
rect("nsdm", 0.275, N_TOP - 4.125, WIDTH - 0.275, N_TOP + 0.125)
rect("psdm", 0.175, P_BOTTOM - 0.125, WIDTH - 0.175, P_BOTTOM + 8.125)

# GATES
# The detector's pfet is 0.35 um long, which keeps the parked det from leaking into the pad.
det_strips = side(False, 0.35)
vb_strips = side(True, 0.15)

# DET, VB AND ATEST
# det and vb run in over the rails, so neither crosses the other gate's select lines. atest
# crosses only svb, where it rises to the vdd rail beside the vb gate.
x = det_strips[1]
rect("m3", 0.0, VSS_TAP[0], x + 0.2, VSS_TAP[1])
rect("m3", x - 0.2, VSS_TAP[0], x + 0.2, DET_VIA + 0.2)
via(x, DET_VIA, "m1", "m3")
pin("m3", "det", 0.0, VSS_TAP[0], 1.0, VSS_TAP[1])

x = vb_strips[1]
rect("m3", 0.0, VDD_TAP[0], x + 0.2, VDD_TAP[1])
rect("m3", x - 0.2, VB_VIA - 0.2, x + 0.2, VDD_TAP[1])
via(x, VB_VIA, "m1", "m3")
pin("m3", "vb", 0.0, VDD_TAP[0], 1.0, VDD_TAP[1])

for x in (det_strips[0], det_strips[2], vb_strips[0], vb_strips[2]):
    via(x, ATEST_VIA, "m1", "m3")
riser = WIDTH - ATEST_RISER
rect("m3", det_strips[0] - 0.2, ATEST_VIA - 0.2, riser + 0.2, ATEST_VIA + 0.2)
rect("m3", riser - 0.2, ATEST_VIA - 0.2, riser + 0.2, VDD_TAP[1])
rect("m3", riser - 0.2, VDD_TAP[0], WIDTH, VDD_TAP[1])
pin("m3", "atest", WIDTH - 1.0, VDD_TAP[0], WIDTH, VDD_TAP[1])

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: test_mux.py OUT.gds")
    drawing.write(sys.argv[1])
