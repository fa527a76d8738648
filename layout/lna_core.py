#!/usr/bin/env python3
import sys

from kit import Drawing, positions, snap

drawing = Drawing("lna_core")
rect, pin, cuts, stack = drawing.rect, drawing.pin, drawing.cuts, drawing.stack


# DEVICES

END = 0.265  # contact, its 0.04 enclosure and 0.055 to the gate
INNER = 0.28
BAR = 0.27
BAR_GAP = 0.14


def fet(x0, y0, w, l, nf, bars=("top",), joined=(), reach=None, gap=BAR_GAP, pieces=None):
    """One row of nf fingers; returns the centres of its source and drain strips.

    joined names the sides whose bar another device draws, reach maps a strip's index to the
    span that its met1 must cover, and pieces maps the parity of a strip's index to the only
    spans, relative to y0, where it gets met1, so that the li alone runs beside the
    neighbouring strips."""
    edges = [x0]
    for finger in range(nf):
        width = END if finger == 0 else INNER
        edges += [edges[-1] + width, edges[-1] + width + l]
    x1 = edges[-1] + END
    rect("diff", x0, y0, x1, y0 + w)

    # SOURCE AND DRAIN
    centres = [x0 + 0.125] + [edges[2 * i] + INNER / 2 for i in range(1, nf)] + [x1 - 0.125]
    rows = positions(y0 + 0.1, y0 + w - 0.1, 0.17, 0.17)
    for number, centre in enumerate(centres):
        low, high = rows[0] - 0.06, rows[-1] + 0.23
        if reach and number in reach:
            low, high = min(low, reach[number][0]), max(high, reach[number][1])
        if high - low < 0.36 and "top" in bars + joined:
            low = high - 0.36
        elif high - low < 0.36:
            high = low + 0.36
        for y in rows:
            rect("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        rect("li", centre - 0.085, rows[0] - 0.08, centre + 0.085, rows[-1] + 0.25)
        spans = [(low, high)]
        if pieces and number % 2 in pieces:
            spans = [(y0 + start, y0 + end) for start, end in pieces[number % 2]]
        for start, end in spans:
            for y in positions(max(start + 0.06, rows[0]), min(end - 0.06, rows[-1] + 0.17), 0.17, 0.19):
                rect("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
            rect("m1", centre - 0.13, start, centre + 0.13, end)

    # GATES
    gate_low = y0 - gap if "bottom" in bars + joined else y0 - 0.13
    gate_high = y0 + w + gap if "top" in bars + joined else y0 + w + 0.13
    for finger in range(nf):
        rect("poly", edges[2 * finger + 1], gate_low, edges[2 * finger + 2], gate_high)
    for side in bars:
        gate_bar(x0, x1, y0 + w + gap if side == "top" else y0 - gap - BAR)
    return centres


def gate_bar(x0, x1, bottom):
    rect("poly", x0, bottom, x1, bottom + BAR)
    y = bottom + 0.05
    columns = positions(x0 + 0.08, x1 - 0.08, 0.17, 0.17)
    contacts = positions(x0 + 0.1, x1 - 0.1, 0.17, 0.19)
    for x in columns:
        rect("licon", x, y, x + 0.17, y + 0.17)
    for x in contacts:
        rect("mcon", x, y, x + 0.17, y + 0.17)
    left, right = min(columns[0], contacts[0]), max(columns[-1], contacts[-1]) + 0.17
    rect("npc", columns[0] - 0.1, y - 0.1, columns[-1] + 0.27, y + 0.27)
    rect("li", left - 0.08, y, right + 0.08, y + 0.17)
    rect("m1", left - 0.06, y - 0.06, right + 0.06, y + 0.23)


def via1(x, y):
    """A via1 centred at x, y, with its m1 and m2 pads."""
    x, y = snap(x), snap(y)
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def tap_strip(x1, y1, x2, y2, kind="p", trim=0.0):
    """A contacted tap from x1, y1 to x2, y2, at least 0.41 across, covered in li and m1.

    trim keeps the contacts of a ring's side strips clear of the corners."""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12 + trim, x2 - 0.12, y2 - 0.12 - trim)
    cuts("mcon", x1 + 0.12, y1 + 0.12 + trim, x2 - 0.12, y2 - 0.12 - trim)
    rect("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    rect("m1", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)


def tap_ring(x1, y1, x2, y2):
    width = 0.41
    tap_strip(x1, y1, x2, y1 + width)
    tap_strip(x1, y2 - width, x2, y2)
    tap_strip(x1, y1, x1 + width, y2, trim=0.6)
    tap_strip(x2 - width, y1, x2, y2, trim=0.6)


def mim(x1, y1, size, rows, columns=()):
    """A cap_mim_m3_1 of size x size with its met3 plate, its top plate contacted only by one
    line of via3 along each row and column centre given, under a met4 strip as narrow as the
    via3 allows. Magic counts met4 over the plate as met4 to met3."""
    rect("capm", x1, y1, x1 + size, y1 + size)
    rect("m3", x1 - 0.14, y1 - 0.14, x1 + size + 0.14, y1 + size + 0.14)
    along = positions(x1 + 0.3, x1 + size - 0.3, 0.2, 0.8)
    down = positions(y1 + 0.3, y1 + size - 0.3, 0.2, 0.8)
    for y in rows:
        rect("m4", x1 + 0.2, y - 0.165, x1 + size - 0.2, y + 0.165)
        for x in along:
            if all(abs(x + 0.1 - column) > 1.0 for column in columns):
                rect("via3", x, y - 0.1, x + 0.2, y + 0.1)
    for x in columns:
        rect("m4", x - 0.165, y1 + 0.2, x + 0.165, y1 + size - 0.2)
        for y in down:
            if all(abs(y + 0.1 - row) > 1.0 for row in rows):
                rect("via3", x - 0.1, y, x + 0.1, y + 0.2)


# INPUT PAIR
# Units of two fingers share a drain (S G D G S). Each row holds one side only, and the
# rows run A, B, B, A, so both sides share one centroid and every gate stub reaches its
# own bus without crossing the other side's. Sources and drains get met1 in staggered
# pieces, so drain metal never runs beside or under source metal.

PITCH = 1.38
UNITS = 24
ROW_SIDES = ("A", "B", "B", "A")
ROWS = len(ROW_SIDES)
GATE_GAP = 3.2
ROW_PITCH = 3.0 + GATE_GAP
AY = 3.0 + GATE_GAP
PAIR_PIECES = {0: ((0.165, 1.0), (2.0, 2.835)), 1: ((1.0, 2.0),)}


def unit_x(k, units=UNITS):
    return (k - units / 2) * PITCH + 0.135


def row_y(row, ay=AY):
    return ay + row * ROW_PITCH


def sd_buses(row, ay=AY):
    y = row_y(row, ay)
    side = ROW_SIDES[row]
    return [("s" + side, (y, y + 0.9)), ("d" + side, (y + 1.2, y + 1.8)), ("s" + side, (y + 2.1, y + 3.0))]


def gate_buses(region, ay=AY):
    """The gate buses between row region - 1 and row region, from the bottom, each beside its row."""
    lower = ay + (region - 1) * ROW_PITCH + 3.0
    upper = lower + GATE_GAP
    found = []
    if region > 0:
        found.append(("g" + ROW_SIDES[region - 1], (lower + 0.56, lower + 1.06)))
    if region < ROWS:
        found.append(("g" + ROW_SIDES[region], (upper - 1.06, upper - 0.56)))
    return found


STRAPS = {"d": (-18.8, -17.6), "s": (-21.2, -19.2), "g": (-23.6, -21.6)}
PAIR_LEFT = unit_x(0) - 0.81
PAIR_RIGHT = -PAIR_LEFT
PAIR_BOTTOM = AY - GATE_GAP
PAIR_TOP = row_y(ROWS - 1) + 3.0 + GATE_GAP


def strap_x(net, straps=STRAPS):
    x1, x2 = straps[net[0]]
    return (x1, x2) if net[1] == "A" else (-x2, -x1)


def bus(net, y1, y2, units=UNITS, straps=STRAPS, strapped=True):
    x1, x2 = strap_x(net, straps)
    if net[1] == "A":
        x2 = unit_x(units - 2, units) + 1.2
    else:
        x1 = unit_x(1, units) - 0.09
    rect("m2", x1, y1, x2, y2)
    rect("m3", x1, y1, x2, y2)
    middle = snap((y1 + y2) / 2)
    for k in range(units - 1):
        centre = unit_x(k, units) + 1.245
        if x1 + 0.2 < centre < x2 - 0.2:
            rect("via2", centre - 0.1, middle - 0.1, centre + 0.1, middle + 0.1)
    if strapped:
        sx1, sx2 = strap_x(net, straps)
        stack(sx1, y1, sx2, y2, "m3", "m4")


def pair():
    for row, side in enumerate(ROW_SIDES):
        y = row_y(row)
        up = gate_buses(row + 1)[0][1]
        down = gate_buses(row)[-1][1]
        for k in range(UNITS):
            x = unit_x(k)
            strips = fet(x, y, 3.0, 0.15, 2, bars=("top", "bottom"), pieces=PAIR_PIECES)
            if k in (0, UNITS - 1):
                rect("m1", PAIR_LEFT + 0.06 if k == 0 else x - 0.005, y - 0.42,
                     x + 1.115 if k == 0 else PAIR_RIGHT - 0.06, y + 3.42)
                continue
            source, drain = strips[0::2], strips[1]
            for net, (y1, y2) in sd_buses(row):
                for centre in (source if net[0] == "s" else [drain]):
                    via1(centre, (y1 + y2) / 2)

            # gate stubs: up from the top bar at the left, down from the bottom bar at the right
            left, right = x + 0.23, x + 0.88
            via_up, via_down = (up[0] + up[1]) / 2, (down[0] + down[1]) / 2
            rect("m1", left - 0.13, y + 3.13, left + 0.13, via_up + 0.16)
            via1(left, via_up)
            rect("m1", right - 0.13, via_down - 0.16, right + 0.13, y - 0.13)
            via1(right, via_down)

    for row in range(ROWS):
        for net, (y1, y2) in sd_buses(row):
            bus(net, y1, y2)
    for region in range(ROWS + 1):
        for net, (y1, y2) in gate_buses(region):
            bus(net, y1, y2)

    rect("nsdm", unit_x(0) - 0.125, AY - 0.125, -unit_x(0) + 0.125, row_y(ROWS - 1) + 3.125)
    tap_ring(PAIR_LEFT, PAIR_BOTTOM, PAIR_RIGHT, PAIR_TOP)


# CASCODES
# 32 fingers in each of two rows a side, sharing source and drain. The drains take the
# row ends so that the cascode sources (dp, dn) carry one region fewer, and the two nets
# get staggered met1 like the pair's.

CY = PAIR_TOP + 0.7
CASCODE_OUTER = 16.5
CASCODE_INNER = 2.49
CASCODE_PIECES = {0: ((1.55, 2.835),), 1: ((0.165, 1.45),)}
OUT_STRAP = (2.0, 3.2)


def out_strap_x(side):
    x1, x2 = OUT_STRAP
    return (-x2, -x1) if side == "A" else (x1, x2)


def cascode(side):
    x0 = -CASCODE_OUTER if side == "A" else CASCODE_INNER
    strap = strap_x("d" + side)
    out = out_strap_x(side)
    for number, y in enumerate((CY, CY + 3.55)):
        bars = ("bottom", "top") if number == 0 else ("top",)
        strips = fet(x0, y, 3.0, 0.15, 32, bars=bars, joined=("bottom",) if number else (),
                     pieces=CASCODE_PIECES)
        drain, out_bus = (y, y + 1.35), (y + 1.65, y + 3.0)
        for index, centre in enumerate(strips):
            via1(centre, sum(out_bus if index % 2 == 0 else drain) / 2)
        if side == "A":
            spans = {drain: (strap[0], strips[-2] + 0.5), out_bus: (strips[0] - 0.2, out[1])}
        else:
            spans = {drain: (strips[1] - 0.5, strap[1]), out_bus: (out[0], strips[-1] + 0.2)}
        for (y1, y2), (x1, x2) in spans.items():
            rect("m2", x1, y1, x2, y2)
            rect("m3", x1, y1, x2, y2)
            for centre in strips[1:-1:3]:
                rect("via2", centre + 0.115, y1 + 0.3, centre + 0.315, y1 + 0.5)
                rect("via2", centre + 0.115, y2 - 0.5, centre + 0.315, y2 - 0.3)
        stack(strap[0], drain[0], strap[1], drain[1], "m3", "m4")
        stack(out[0], out_bus[0], out[1], out_bus[1], "m3", "m4")
    rect("nsdm", x0 - 0.125, CY - 0.125, x0 + 14.01 + 0.125, CY + 6.675)


def cascode_gates():
    """Three met2 lines over the gate bars of both cascodes, joined through the poly."""
    for bottom in (CY - 0.41, CY + 3.14, CY + 6.69):
        rect("m2", -CASCODE_OUTER, bottom, CASCODE_OUTER, bottom + 0.27)
        for x0 in (-CASCODE_OUTER, CASCODE_INNER):
            x = x0 + 0.3
            while x < x0 + 14.01 - 0.3:
                rect("via1", x - 0.075, bottom + 0.06, x + 0.075, bottom + 0.21)
                x += 0.86


# DRIVERS AND MUTE
# The static drivers sit in one row above the cascodes, nfets on the vss tap and pfets
# under the vdd tap, each pair sharing one gate bar.

VSS_Y = CY + 7.6
YN = CY + 9.5
YP = YN + 0.595
VDD_Y = YP + 5.35
BAR_Y = YP - 0.32
P_GAP = 0.185  # keeps a bar's poly contacts 0.235 from p diffusion
VB_Y = CY + 25.5
FCD_Y = CY + 26.5
TOP = CY + 27.5


def inverter(x, wn, wp, fingers):
    """Returns the x of the input via on the shared bar and of the output line."""
    fet(x + 0.2, YN - wn, wn, 0.15, 1, bars=(), joined=("top",), reach={0: (VSS_Y + 0.1, YN - 0.1)})
    sources = {0: (YP, VDD_Y + 0.3), 2: (YP, VDD_Y + 0.3)} if fingers == 2 else {0: (YP, VDD_Y + 0.3)}
    fet(x, YP, wp, 0.35, fingers, bars=("bottom",), reach=sources, gap=P_GAP)
    rect("nsdm", x + 0.075, YN - wn - 0.125, x + 1.005, YN + 0.125)
    rect("psdm", x - 0.125, YP - 0.125, x + (1.51 if fingers == 2 else 0.88) + 0.125, YP + wp + 0.125)
    output = x + 0.755
    via1(output, YN - wn / 2)
    via1(output, YP + wp / 2)
    rect("m2", output - 0.13, YN - wn / 2, output + 0.13, YP + wp / 2)
    via1(x + 0.27, BAR_Y)
    return x + 0.27, output


def hop(x1, x2, y):
    """A met2 run at height y from one vertical line to another."""
    rect("m2", min(x1, x2) - 0.13, y - 0.13, max(x1, x2) + 0.13, y + 0.13)


def nand(x, wn, wp):
    """cgb = not (bias_on and muteb): series nfets on vss, parallel pfets on vdd, one column
    a gate. Returns the x of the bias_on input line, of the output line and of the muteb
    contact, which sits under the nfets."""
    fet(x, YN - wn, wn, 0.35, 2, bars=(), joined=("top",), reach={0: (VSS_Y + 0.1, YN - 0.1)})
    fet(x, YP, wp, 0.35, 2, bars=(), joined=("bottom",), reach={0: (YP, VDD_Y + 0.3), 2: (YP, VDD_Y + 0.3)},
        gap=P_GAP)
    rect("nsdm", x - 0.125, YN - wn - 0.125, x + 1.635, YN + 0.125)
    rect("psdm", x - 0.125, YP - 0.125, x + 1.635, YP + wp + 0.125)
    first, second = x + 0.265, x + 0.895
    for column in (first, second):
        rect("poly", column, YN, column + 0.35, YP)

    # bias_on in the gap, muteb below the nfets
    gate_bar(first, first + 0.35, YP - 0.455)
    rect("m1", x - 0.33, YP - 0.465, first + 0.32, YP - 0.175)
    via1(x - 0.2, BAR_Y)
    bottom = YN - wn - 0.45
    rect("poly", second, bottom, second + 0.35, YN - wn)
    gate_bar(second, second + 0.35, bottom)
    unmuted = second + 0.175
    via1(unmuted, bottom + 0.135)
    stack(unmuted - 0.2, bottom - 0.065, unmuted + 0.2, bottom + 0.335, "m2", "m3")

    # output: the nfets' drain at the right, the pfets' shared drain in the middle
    right, middle = x + 1.385, x + 0.755
    via1(right, YN - wn / 2)
    via1(middle, YP + wp / 2)
    rect("m2", right - 0.13, YN - wn / 2, right + 0.13, BAR_Y)
    hop(middle, right, BAR_Y)
    rect("m2", middle - 0.13, BAR_Y, middle + 0.13, YP + wp / 2)
    return x - 0.2, right, unmuted


# STEERING CASCODES
# One row above the vdd tap: drains on vdd at the even strips, dp at the odd strips of the
# left ten fingers and dn at those of the right ten. dp and dn come from the cascode drain
# straps in met4 under the output straps' lower ends and rise between them, because met3
# must keep 1.34 um from the gate MIM.

STEER_X = -5.55
STEER_Y = VDD_Y + 1.05
STEER_W = 6.0
STEER_FINGERS = 20
STEER_SPAN = 0.25 + 0.43 * STEER_FINGERS
STEER_DP = (-1.7, -1.1)
STEER_DN = (1.1, 1.7)
OUT_CAP_W = 1.4
OUT_CAP_L = 7.15


def steering(steer):
    drains = {index: (VDD_Y + 0.1, STEER_Y + 1.0) for index in range(0, STEER_FINGERS + 1, 2)}
    strips = fet(STEER_X, STEER_Y, STEER_W, 0.15, STEER_FINGERS, bars=("top",), reach=drains)
    rect("nsdm", STEER_X - 0.125, STEER_Y - 0.125, STEER_X + STEER_SPAN + 0.125, STEER_Y + STEER_W + 0.125)

    # source buses
    y1, y2 = STEER_Y + 2.7, STEER_Y + 3.3
    half = STEER_FINGERS // 2
    for sources, (x1, x2) in ((strips[1:half:2], STEER_DP), (strips[half + 1::2], STEER_DN)):
        for centre in sources:
            via1(centre, (y1 + y2) / 2)
        left, right = min(sources[0] - 0.13, x1), max(sources[-1] + 0.13, x2)
        rect("m2", left, y1, right, y2)
        stack(x1, y1, x2, y2, "m2", "m4")

    # dp and dn from the cascode drain straps
    for side, (x1, x2) in (("A", STEER_DP), ("B", STEER_DN)):
        sx1, sx2 = strap_x("d" + side)
        rect("m4", min(sx1, x1), CY + 0.1, max(sx2, x2), CY + 1.3)
        rect("m4", x1, CY + 0.1, x2, y2)

    # gate bar to the steer driver in met3
    bar = STEER_Y + STEER_W + BAR_GAP
    via1(steer, bar + 0.135)
    stack(steer - 0.2, bar - 0.065, steer + 0.2, bar + 0.335, "m2", "m3")
    rect("m2", steer - 0.13, YP + 0.42, steer + 0.13, VDD_Y + 2.2)
    stack(steer - 0.2, VDD_Y + 1.8, steer + 0.2, VDD_Y + 2.2, "m2", "m3")
    rect("m3", steer - 0.15, VDD_Y + 1.8, steer + 0.15, bar + 0.335)

    # substrate tap above the row, down to the vss tap beside the row
    tap_y = bar + BAR + 0.4
    tap_strip(STEER_X - 0.1, tap_y, 4.0, tap_y + 0.41)
    rect("m1", 3.6, VSS_Y + 0.06, 3.9, tap_y + 0.35)

    # output MIMs under the output straps, plates on vdd
    for x1 in (-3.1, 1.7):
        capm_low, capm_high = CY + 7.89, CY + 7.89 + OUT_CAP_L
        rect("capm", x1, capm_low, x1 + OUT_CAP_W, capm_high)
        rect("m3", x1 - 0.14, capm_low - 0.14, x1 + OUT_CAP_W + 0.14, VDD_Y + 0.41)
        cuts("via3", x1 + 0.3, capm_low + 0.3, x1 + OUT_CAP_W - 0.3, capm_high - 0.3, space=0.8)
        # the contact's met1 takes in whole drain strips of the steering row
        contact = (-2.975, -1.855) if x1 < 0 else (1.9, 2.6)
        stack(contact[0], VDD_Y, contact[1], VDD_Y + 0.41, "m1", "m3")


def drivers():
    fc_in, fcb = inverter(-15.5, 0.42, 0.84, 1)
    fcb_in, fcd = inverter(-13.2, 0.42, 0.84, 1)
    bias_in, cgb, unmuted = nand(-10.9, 0.84, 0.84)
    cgb_in, cg = inverter(-8.6, 1.0, 2.0, 2)
    mute_in, muteb = inverter(-6.3, 0.42, 0.84, 1)
    steer_in, steer = inverter(-4.0, 0.42, 0.84, 1)
    hop(fcb, fcb_in, BAR_Y)
    hop(cgb, cgb_in, BAR_Y)
    hop(muteb, steer_in, BAR_Y)

    # muteb to the second nand input, under the row in met3
    low = YN - 1.115
    rect("m2", muteb - 0.13, low, muteb + 0.13, YN - 0.21)
    stack(muteb - 0.2, low - 0.2, muteb + 0.2, low + 0.2, "m2", "m3")
    rect("m3", unmuted - 0.2, low - 0.15, muteb + 0.2, low + 0.15)

    # ports and outputs
    for name, x in (("fc", fc_in), ("bias_on", bias_in), ("mute", mute_in)):
        rect("m2", x - 0.13, BAR_Y, x + 0.13, TOP)
        pin("m2", name, x - 0.13, TOP - 0.5, x + 0.13, TOP)
    rect("m2", cg - 0.13, CY + 6.69, cg + 0.13, YN - 0.5)
    rect("m2", fcd - 0.13, YP + 0.42, fcd + 0.13, FCD_Y + 0.5)
    stack(fcd - 0.2, FCD_Y, fcd + 0.2, FCD_Y + 0.5, "m2", "m3")

    steering(steer)

    # wells and rails
    rect("nwell", -15.9, YP - 0.18, 1.8, VDD_Y + 0.59)
    tap_strip(-15.7, VDD_Y, 1.6, VDD_Y + 0.41, "n")
    rect("m1", 1.5, VDD_Y + 0.06, STEER_X + STEER_SPAN, VDD_Y + 0.35)
    tap_strip(-19.0, VSS_Y, 19.0, VSS_Y + 0.41)
    pin("m1", "vdd", -15.0, VDD_Y + 0.06, -14.0, VDD_Y + 0.35)
    pin("m1", "vss", -18.8, VSS_Y + 0.06, -17.8, VSS_Y + 0.35)
    for x in (-17.2, 16.9):
        rect("m1", x, PAIR_TOP - 0.35, x + 0.3, VSS_Y + 0.35)
    return muteb


# CAPACITORS
# Each MIM's met3 plate carries its capacitance to the substrate, so it is put on the node
# that can best take it: Cin's on the input pad (inp), Cgs's on the source (sp), whose Ls is
# already shunted by it, and ccg's on vss. The gate nodes see only the top plates.

CIN = 22.2
CIN_X = 26.14
CIN_Y = 16.0
CGS = 7.0
CGS_Y = 1.0
CCG = 15.0


def input_caps(side):
    sign = -1 if side == "A" else 1
    inner = CIN_X
    xs = [inner, inner + CIN + 1.3]
    spine = sign * (inner + 0.4)
    for x in xs:
        for y in (CIN_Y, CIN_Y + CIN + 1.3):
            x1 = -(x + CIN) if side == "A" else x
            mim(x1, y, CIN, rows=(y + CIN / 2,), columns=(spine,) if x == inner else ())
    outer = inner + 2 * CIN + 1.3
    plate = sorted((sign * (inner - 0.14), sign * (outer + 0.14)))
    rect("m3", plate[0], CIN_Y - 0.14, plate[1], CIN_Y + 2 * CIN + 1.44)

    # top plates joined by the row strips and a spine along the inner edge
    topside = sorted((sign * (inner + 0.2), sign * (outer - 0.2)))
    for y in (CIN_Y, CIN_Y + CIN + 1.3):
        rect("m4", topside[0], y + CIN / 2 - 0.165, topside[1], y + CIN / 2 + 0.165)
    rect("m4", spine - 0.165, CIN_Y + 0.2, spine + 0.165, CIN_Y + 2 * CIN + 1.1)
    edge = sign * (outer + 0.14)
    name = "inp" if side == "A" else "inn"
    pin("m3", name, min(edge, edge - sign * 1.0), CIN_Y + 20.0, max(edge, edge - sign * 1.0), CIN_Y + 21.0)

    # gate strap to the top plates
    gx1, gx2 = strap_x("g" + side)
    rect("m4", min(gx1, spine), CIN_Y + 2.0, max(gx2, spine), CIN_Y + 4.0)


def source_caps(side):
    sign = -1 if side == "A" else 1
    x1 = -(CIN_X + CGS) if side == "A" else CIN_X
    top_edge = CGS_Y + CGS
    mim(x1, CGS_Y, CGS, rows=(top_edge - 0.5,))
    gx1, gx2 = strap_x("g" + side)
    sx1, sx2 = strap_x("s" + side)
    inner = sign * (CIN_X + 0.2)
    rect("m4", min(inner, gx1), top_edge - 1.0, max(inner, gx2), top_edge)
    rect("m4", gx1, top_edge - 1.0, gx2, AY + ROW_PITCH)
    plate = sign * (CIN_X - 0.14)
    rect("m3", min(plate, sx1), 0.86, max(plate, sx2), 2.5)
    stack(sx1, 0.86, sx2, 2.5, "m3", "m4")
    rect("m4", sx1, 0.86, sx2, AY + ROW_PITCH + 1.0)
    pin("m4", "sp" if side == "A" else "sn", sx1, 0.86, sx2, 1.86)


def gate_cap():
    x1, y1 = 4.6, YN - 0.5
    mim(x1, y1, CCG, rows=(y1 + 0.4,))

    # cg to the top plate, vss to the met3 plate
    rect("m2", 5.0, CY + 6.69, 6.0, CY + 7.6)
    stack(5.0, CY + 7.0, 6.0, CY + 7.6, "m2", "m4")
    rect("m4", 5.0, CY + 7.0, 6.0, y1 + 0.5)
    rect("m3", 10.0, VSS_Y, 12.0, y1)
    stack(10.0, VSS_Y, 12.0, VSS_Y + 0.41, "m1", "m3")


# GATE FEEDS
# Rb and the fast-charge switch sit between each input cap and the pair; vb and fcd come
# down from the lines along the top.

RB_Y = CY + 8.5
RB_L = 5.25


def feeds(side):
    def mirrored(x1, x2):
        return (x1, x2) if side == "A" else (-x2, -x1)

    def box(layer, x1, y1, x2, y2):
        a, b = mirrored(x1, x2)
        rect(layer, a, y1, b, y2)

    def vias(x1, y1, x2, y2, low, high):
        a, b = mirrored(x1, x2)
        stack(a, y1, b, y2, low, high)

    # resistor
    box("poly", -23.2, RB_Y - 2.08, -22.85, RB_Y + RB_L + 2.08)
    box("polyres", -23.2, RB_Y, -22.85, RB_Y + RB_L)
    box("rpm", -23.66, RB_Y - 2.28, -22.39, RB_Y + RB_L + 2.28)
    box("psdm", -23.66, RB_Y - 2.28, -22.39, RB_Y + RB_L + 2.28)
    box("npc", -23.295, RB_Y - 2.175, -22.755, RB_Y + RB_L + 2.175)
    for y1 in (RB_Y - 2.0, RB_Y + RB_L):
        box("licon", -23.12, y1, -22.93, y1 + 2.0)
        box("li", -23.2, y1 - 0.04, -22.85, y1 + 2.04)
        a, b = mirrored(-23.11, -22.94)
        for y in positions(y1 + 0.1, y1 + 1.9, 0.17, 0.19):
            rect("mcon", a, y, b, y + 0.17)
        box("m1", -23.2, y1 - 0.04, -22.85, y1 + 2.04)

    # fast-charge switch, its outer strips on gp, joined under the row, and its middle one on vb
    x0 = -23.4 if side == "A" else 22.29
    under = (CY - 2.0, CY - 1.7)
    fet(x0, CY - 1.5, 6.0, 0.15, 2, bars=("top",), reach={0: under, 2: under})
    rect("nsdm", x0 - 0.125, CY - 1.625, x0 + 1.235, CY + 4.625)
    rect("m1", x0 - 0.005, under[0], x0 + 1.115, under[1])

    # gp to the input cap's top plate
    for y1, y2 in ((CY + 3.1, CY + 3.9), (RB_Y - 1.4, RB_Y - 0.6)):
        vias(-24.7, y1, -23.9, y2, "m1", "m4")
        box("m4", -26.5, y1, -23.9, y2)
    box("m1", -23.9, CY + 3.3, -23.275 + 0.13, CY + 3.7)
    box("m1", -23.9, RB_Y - 1.2, -22.85, RB_Y - 0.8)

    # vb and fcd
    middle = -22.845 if side == "A" else 22.845
    via1(middle, CY + 3.1)
    box("m2", -22.975, CY + 2.94, -21.2, CY + 3.26)
    vias(-21.6, CY + 2.8, -21.2, CY + 3.4, "m2", "m3")
    box("m1", -23.2, RB_Y + RB_L + 0.8, -21.2, RB_Y + RB_L + 1.2)
    vias(-21.6, RB_Y + RB_L + 0.7, -21.2, RB_Y + RB_L + 1.3, "m1", "m3")
    box("m3", -21.6, CY + 2.8, -21.2, VB_Y + 0.5)
    box("m1", -25.3, CY + 4.63, -22.0, CY + 4.92)
    vias(-22.4, CY + 4.6, -22.0, CY + 5.2, "m1", "m3")
    box("m3", -22.4, CY + 4.6, -22.0, FCD_Y + 0.5)

    # fcd on down to the Rf bypass, around the switch and then beside Rf
    box("m1", -25.3, CY - 3.0, -25.0, CY + 4.92)
    box("m1", -25.3, CY - 3.0, -22.7, CY - 2.7)
    box("m1", -23.0, FA_Y + 1.13, -22.7, CY - 2.7)
    box("m1", -23.0, FA_Y + 1.13, -22.5, FA_Y + 1.42)


# STRAPS AND PORTS

def straps():
    for side in "AB":
        found = [each for row in range(ROWS) for each in sd_buses(row)]
        sources = [span for net, span in found if net == "s" + side]
        drains = [span for net, span in found if net == "d" + side]
        gates = [span for region in range(ROWS + 1) for net, span in gate_buses(region) if net == "g" + side]
        for net, spans, top_end in (("g", gates, None), ("s", sources, None), ("d", drains, CY + 4.9)):
            x1, x2 = strap_x(net + side)
            low = min(each[0] for each in spans)
            high = top_end or max(each[1] for each in spans)
            rect("m4", x1, low, x2, high)
        x1, x2 = out_strap_x(side)
        rect("m4", x1, CY + 1.65, x2, TOP)
        pin("m4", "outp" if side == "A" else "outn", x1, TOP - 1.0, x2, TOP)
    rect("m3", -21.6, VB_Y, 21.6, VB_Y + 0.5)
    rect("m3", -22.4, FCD_Y, 22.4, FCD_Y + 0.5)
    pin("m3", "vb", -0.5, VB_Y, 0.5, VB_Y + 0.5)


# AUXILIARY PAIR
# Ma sits below the input pair in the pair's own units, rows A, B, B, A of 24 fingers with
# a dummy unit at each end. Its drain buses reach the pair's drain straps, extended down,
# its sources a vss strap of their own, and its gate buses run in met3 to the Ca plate.

AUX_UNITS = 14
AUX_AY = -25.3
AUX_BOTTOM = AUX_AY - GATE_GAP
AUX_TOP = AUX_AY + (ROWS - 1) * ROW_PITCH + 3.0 + GATE_GAP
AUX_LEFT = unit_x(0, AUX_UNITS) - 0.81
AUX_STRAPS = {"d": STRAPS["d"], "s": (-15.4, -14.2), "g": (-26.14, -25.14)}
CA = 31.4
CA_Y = -2.2 - CA
CA_ROW = CA_Y + CA / 2
RF_X = -24.0
RF_Y = -26.0
RF_L = 10.5
FA_Y = -28.0
VAUX_Y = AUX_BOTTOM - 1.4


def aux_pair():
    for row, side in enumerate(ROW_SIDES):
        y = row_y(row, AUX_AY)
        up = gate_buses(row + 1, AUX_AY)[0][1]
        down = gate_buses(row, AUX_AY)[-1][1]
        for k in range(AUX_UNITS):
            x = unit_x(k, AUX_UNITS)
            strips = fet(x, y, 3.0, 0.15, 2, bars=("top", "bottom"), pieces=PAIR_PIECES)
            if k in (0, AUX_UNITS - 1):
                rect("m1", AUX_LEFT + 0.06 if k == 0 else x - 0.005, y - 0.42,
                     x + 1.115 if k == 0 else -AUX_LEFT - 0.06, y + 3.42)
                continue
            source, drain = strips[0::2], strips[1]
            for net, (y1, y2) in sd_buses(row, AUX_AY):
                for centre in (source if net[0] == "s" else [drain]):
                    via1(centre, (y1 + y2) / 2)
            left, right = x + 0.23, x + 0.88
            via_up, via_down = (up[0] + up[1]) / 2, (down[0] + down[1]) / 2
            rect("m1", left - 0.13, y + 3.13, left + 0.13, via_up + 0.16)
            via1(left, via_up)
            rect("m1", right - 0.13, via_down - 0.16, right + 0.13, y - 0.13)
            via1(right, via_down)

    for row in range(ROWS):
        for net, (y1, y2) in sd_buses(row, AUX_AY):
            bus(net, y1, y2, AUX_UNITS, AUX_STRAPS)
    for region in range(ROWS + 1):
        for net, (y1, y2) in gate_buses(region, AUX_AY):
            bus(net, y1, y2, AUX_UNITS, AUX_STRAPS, strapped=False)

    first = unit_x(0, AUX_UNITS)
    rect("nsdm", first - 0.125, AUX_AY - 0.125, -first + 0.125, row_y(ROWS - 1, AUX_AY) + 3.125)
    tap_ring(AUX_LEFT, AUX_BOTTOM, -AUX_LEFT, AUX_TOP)

    # the ring joins the pair's, and each source strap joins the pair's ring through a stack
    for x in (-4.0, 3.7):
        rect("m1", x, AUX_TOP - 0.35, x + 0.3, PAIR_BOTTOM + 0.35)
    for side in "AB":
        x1, x2 = strap_x("s" + side, AUX_STRAPS)
        rect("m4", x1, AUX_BOTTOM + 0.5, x2, PAIR_BOTTOM + 0.41)
        stack(x1, PAIR_BOTTOM, x2, PAIR_BOTTOM + 0.41, "m1", "m4")
        dx1, dx2 = strap_x("d" + side, AUX_STRAPS)
        rect("m4", dx1, AUX_BOTTOM + 0.5, dx2, AY + ROW_PITCH + 1.8)


def aux_gate(side):
    """Ca with its top plate on the gate strap and its met3 plate on the aux gate bar, and
    Rf and its fast-charge switch from the bar down to the vaux line."""
    sign = -1 if side == "A" else 1

    def mirrored(x1, x2):
        return (x1, x2) if side == "A" else (-x2, -x1)

    def box(layer, x1, y1, x2, y2):
        a, b = mirrored(x1, x2)
        rect(layer, a, y1, b, y2)

    # Ca, met4 only over its middle via3 row, which runs on to the gate strap
    x1 = -(CIN_X + CA) if side == "A" else CIN_X
    mim(x1, CA_Y, CA, rows=(CA_ROW,))
    gx1, gx2 = strap_x("g" + side)
    inner = sign * (CIN_X + 0.2)
    rect("m4", min(inner, gx1), CA_ROW - 0.5, max(inner, gx2), CA_ROW + 0.5)
    rect("m4", gx1, CA_ROW - 0.5, gx2, CGS_Y + CGS)

    # aux gate bar in met3, joined to the Ca plate
    gaux = "gauxp" if side == "A" else "gauxn"
    bx1, bx2 = strap_x("g" + side, AUX_STRAPS)
    rect("m3", bx1, AUX_BOTTOM + 0.3, bx2, AUX_TOP - 1.0)
    drawing.label("m3", gaux, (bx1 + bx2) / 2, CA_Y + CA / 2)

    # Rf, drawn as Rb
    box("poly", RF_X, RF_Y - 2.08, RF_X + 0.35, RF_Y + RF_L + 2.08)
    box("polyres", RF_X, RF_Y, RF_X + 0.35, RF_Y + RF_L)
    box("rpm", RF_X - 0.46, RF_Y - 2.28, RF_X + 0.81, RF_Y + RF_L + 2.28)
    box("psdm", RF_X - 0.46, RF_Y - 2.28, RF_X + 0.81, RF_Y + RF_L + 2.28)
    box("npc", RF_X - 0.095, RF_Y - 2.175, RF_X + 0.445, RF_Y + RF_L + 2.175)
    for y1 in (RF_Y - 2.0, RF_Y + RF_L):
        box("licon", RF_X + 0.08, y1, RF_X + 0.27, y1 + 2.0)
        box("li", RF_X, y1 - 0.04, RF_X + 0.35, y1 + 2.04)
        a, b = mirrored(RF_X + 0.09, RF_X + 0.26)
        for y in positions(y1 + 0.1, y1 + 1.9, 0.17, 0.19):
            rect("mcon", a, y, b, y + 0.17)
        box("m1", RF_X, y1 - 0.04, RF_X + 0.35, y1 + 2.04)

    # top end to the gate bar, bottom end to the vaux line
    head = RF_Y + RF_L + 0.6
    box("m1", AUX_STRAPS["g"][0], head, RF_X + 0.35, head + 0.8)
    a, b = mirrored(AUX_STRAPS["g"][0] + 0.1, AUX_STRAPS["g"][1] - 0.1)
    stack(a, head, b, head + 0.8, "m1", "m3")
    box("m1", RF_X, VAUX_Y, RF_X + 0.35, RF_Y - 1.0)
    a, b = mirrored(RF_X - 0.1, RF_X + 0.45)
    stack(a, VAUX_Y, b, VAUX_Y + 0.6, "m1", "m3")

    # fast-charge switch across Rf, its drain on the vaux line and its source up in met2 to
    # the side's lowest gate bus
    x0 = -22.6 if side == "A" else 21.92
    drain, source = (x0 + 0.125, x0 + 0.555) if side == "A" else (x0 + 0.555, x0 + 0.125)
    fet(x0, FA_Y, 1.0, 0.15, 1, bars=("top",), reach={0 if side == "A" else 1: (VAUX_Y, FA_Y + 0.5)})
    rect("nsdm", x0 - 0.125, FA_Y - 0.125, x0 + 0.805, FA_Y + 1.125)
    stack(drain - 0.3, VAUX_Y, drain + 0.3, VAUX_Y + 0.6, "m1", "m3")
    via1(source, FA_Y + 0.5)
    buses = [span for region in range(ROWS + 1) for net, span in gate_buses(region, AUX_AY) if net == "g" + side]
    rect("m2", source - 0.13, FA_Y + 0.34, source + 0.13, min(y2 for y1, y2 in buses))


def aux_straps():
    # vaux in met3, as vb is; the line's ends keep the 1.34 um from each Ca's capm that
    # other met3 must keep
    rect("m3", RF_X - 0.1, VAUX_Y, -RF_X + 0.1, VAUX_Y + 0.6)
    pin("m3", "vaux", -0.5, VAUX_Y, 0.5, VAUX_Y + 0.6)


def main(path):
    pair()
    for side in "AB":
        cascode(side)
        input_caps(side)
        source_caps(side)
        feeds(side)
    cascode_gates()
    drivers()
    gate_cap()
    straps()
    aux_pair()
    for side in "AB":
        aux_gate(side)
    aux_straps()
    drawing.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lna_core.py OUT.gds")
    main(sys.argv[1])
