import sys

from kit import Drawing

# FIXED TANK CAPACITOR
# Re-centred with the macro extracted, so that the trimmed peak sits inside its code's span at
# every corner and ff_hot clear of its carry. The schematic's xc0 has the same size.
XC0_SIZE = 19.34

# BANK ARRAY
UNIT = 3.85
CHANNEL = 2.7       # a tab and its line, 1.34 um from the facing top plate
ROW_GAP = 1.6       # keeps a neighbour's bottom plate 1.34 um from each top plate
ARRAY_Y = 23.3

# Bottom plates by the columns and rows they span, row 0 at the bottom. Units of one bit that
# touch share one met3 plate, so bK is mostly plate: bit 3 fills columns 0 and 3, bit 2 the
# middle of rows 0 and 3.
PLATES = {
    "b3_left": (0, 0, 0, 3),       # first and last column, first and last row
    "b3_right": (3, 3, 0, 3),
    "b2_low": (1, 2, 0, 0),
    "b2_high": (1, 2, 3, 3),
    "b1": (1, 1, 1, 2),
    "b0": (2, 2, 1, 1),
    "dummy": (2, 2, 2, 2),
}

# SWITCHES
# Two 4 um fingers a unit on both sides of a drain of its own, so that every unit sees the
# same junction. Neighbouring units share a source. Groups sit under the plate or line of their bit.
SWITCH_Y = 16.1
SWITCH_W = 4.0
DRAIN = 0.4
GATE_L = 0.15
GROUPS = [            # bit, left edge, units
    (3, 2.2, 4),
    (1, 7.65, 2),
    (2, 10.9, 4),
    (0, 19.25, 1),
    (3, 21.8, 4),
]

# ROUTING LEVELS
GATE_BUS_Y = {0: 13.2, 1: 13.8, 2: 14.4, 3: 15.0}     # met1, t0 to t3
DRAIN_BAR_Y = SWITCH_Y + 3.54                         # met2 across a group's drains
VSS_BUS_Y = 20.5
TIE_Y = 21.5                                          # met3 from bit 3's left plate to its right

# BIT BUFFERS AND BIAS SWITCHES
LOGIC_X = 1.2
LOGIC_Y = 1.0
SLICE = 6.5
SLICE_BITS = [3, 1, 2, 0]

# BIAS RESISTORS
# Each 50 um resistor is two 25 um halves joined at the far end, so that both heads sit under
# the bit's switches. Bit 0 is on top, nearest its switch, because its riser loads the smallest bit.
RES_HALF = 25.0
RES_W = 0.35
RES_NEAR = {3: 3.6, 1: 9.0, 2: 13.6, 0: 20.4}        # body start of both halves
RES_Y = {0: 12.1, 1: 10.1, 2: 8.1, 3: 6.1}            # bK half; the bias half is 1 um lower
RISER_X = {3: 3.15, 1: 8.45, 2: 13.4, 0: 20.0}

drawing = Drawing("trim_bank")
box, pin = drawing.rect, drawing.pin


def cuts(layer, x0, y0, x1, y1, size, pitch):
    """Centred array of square cuts whose outer edges stay inside the given area."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def poly_contact(x, y):
    """Gate contact centred at (x, y): poly pad, licon, npc and li pad."""
    box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.085, y - 0.18, x + 0.085, y + 0.18)


def column_x(column):
    return CHANNEL + column * (UNIT + CHANNEL)


def row_y(row):
    return ARRAY_Y + row * (UNIT + ROW_GAP)


def channel_left(channel):
    return channel * (UNIT + CHANNEL)


# UNIT CAPACITORS
# The top plate (capm) is on out and the bottom plate (met3) on the switch side bK, so the
# plate's capacitance to substrate sits on the switched node, not on the tank. A unit's top
# plate takes one row of via3 under the out strip below. Met4 covers no more of a plate than
# that strip, because the extraction counts met4 over capm as met4-to-met3 capacitance.
STRIP = 0.6         # met4 over a row or column of via3
ROW_STRIP = 2.5     # from a unit's bottom edge
for row in range(4):
    for column in range(4):
        x = column_x(column)
        y = row_y(row)
        box("capm", x, y, x + UNIT, y + UNIT)
        if (row, column) == (2, 2):
            box("m4", x + 0.1, y + 0.1, x + UNIT - 0.1, y + UNIT - 0.1)
            cuts("via3", x + 0.6, y + 0.6, x + UNIT - 0.6, y + UNIT - 0.6, 0.2, 0.8)
        else:
            cuts("via3", x + 0.6, y + ROW_STRIP, x + UNIT - 0.6, y + ROW_STRIP + STRIP, 0.2, 0.8)

for name, (first, last, low, high) in PLATES.items():
    box("m3", column_x(first) - 0.14, row_y(low) - 0.14, column_x(last) + UNIT + 0.14, row_y(high) + UNIT + 0.14)

# LINES IN THE CHANNELS
# Bit 1 reaches channel 1 and bit 0 channel 3 with a tab; the via2 keeps 0.25 um from the
# top plate. Bit 2's two plates span channel 2 and meet there.
ch1 = channel_left(1) + CHANNEL
ch3 = channel_left(3)
ch2 = channel_left(2) + CHANNEL / 2
b1_line = (ch1 - 0.5, ch1 - 0.2)
b0_line = (ch3 + 0.2, ch3 + 0.5)
vss_line = (ch3 + 0.9, ch3 + 1.2)
b2_line = (ch2 - 0.15, ch2 + 0.15)

# bit 1 down channel 1
y = row_y(1)
box("m3", b1_line[0] - 0.065, y + 0.5, ch1, y + 1.1)
via2(b1_line[0] + 0.15, y + 0.8)
box("m2", b1_line[0], DRAIN_BAR_Y, b1_line[1], y + 1.0)

# bit 0 down channel 3
y = row_y(1)
box("m3", ch3, y + 0.5, b0_line[1] + 0.065, y + 1.1)
via2(b0_line[0] + 0.15, y + 0.8)
box("m2", b0_line[0], DRAIN_BAR_Y, b0_line[1], y + 1.0)

# bit 2 from its upper plate to its lower one and on to its switches
for row in (0, 3):
    via2(ch2, row_y(row) + UNIT / 2)
box("m2", b2_line[0], DRAIN_BAR_Y, b2_line[1], row_y(3) + UNIT / 2 + 0.2)

# dummy: both plates to the vss line, the top plate through a via3 on the tab
y = row_y(2)
box("m3", ch3, y + 0.5, vss_line[1] + 0.065, y + 1.1)
via2(vss_line[0] + 0.15, y + 0.8)
box("via3", ch3 + 0.3, y + 0.7, ch3 + 0.5, y + 0.9)
box("m4", ch3 - 0.5, y + 0.635, ch3 + 0.565, y + 0.965)
box("m2", vss_line[0], VSS_BUS_Y, vss_line[1], y + 1.0)
via1(vss_line[0] + 0.15, VSS_BUS_Y + 0.25)

# OUT ON MET4
# Rows run to xc0's first strip over the upper part of each unit, clear of the tabs; row 2
# skips the dummy. Columns 0 and 3 tie the rows.
xc0_x = channel_left(4) + CHANNEL
XC0_STRIPS = 4
xc0_pitch = round((XC0_SIZE - 1.2 - STRIP) / (XC0_STRIPS - 1), 1)
xc0_first = xc0_x + 0.6
for row in range(4):
    y = row_y(row) + ROW_STRIP
    if row == 2:
        box("m4", column_x(0) + 0.1, y, column_x(1) + UNIT - 0.1, y + STRIP)
        box("m4", column_x(3) + 0.1, y, xc0_first + STRIP, y + STRIP)
    else:
        box("m4", column_x(0) + 0.1, y, xc0_first + STRIP, y + STRIP)
for column in (0, 3):
    middle_x = column_x(column) + UNIT / 2
    box("m4", middle_x - STRIP / 2, row_y(0) + ROW_STRIP, middle_x + STRIP / 2, row_y(3) + ROW_STRIP + STRIP)

# FIXED CAPACITOR
# Top plate on out, bottom plate on vss, which takes its capacitance to substrate.
box("capm", xc0_x, ARRAY_Y, xc0_x + XC0_SIZE, ARRAY_Y + XC0_SIZE)
box("m3", xc0_x - 0.14, ARRAY_Y - 0.8, xc0_x + XC0_SIZE + 0.14, ARRAY_Y + XC0_SIZE + 0.14)
# Four columns of via3, each under a met4 strip, and a cross strip at the top that carries the pin
for strip in range(XC0_STRIPS):
    x = xc0_first + strip * xc0_pitch
    # the strip reaches the top row's out line, so no notch is left between them
    box("m4", x, ARRAY_Y + 0.6, x + STRIP, max(ARRAY_Y + XC0_SIZE - 0.6, row_y(3) + ROW_STRIP))
    cuts("via3", x, ARRAY_Y + 0.6, x + STRIP, ARRAY_Y + XC0_SIZE - 0.6, 0.2, 0.8)
box("m4", xc0_first, ARRAY_Y + XC0_SIZE - 1.6, xc0_first + (XC0_STRIPS - 1) * xc0_pitch + STRIP,
    ARRAY_Y + XC0_SIZE - 1.0)
middle = xc0_x + XC0_SIZE / 2
box("m4", middle - 1.0, ARRAY_Y + XC0_SIZE - 1.6, middle + 1.0, ARRAY_Y + XC0_SIZE - 0.6)
pin("m4", "out", middle - 1.0, ARRAY_Y + XC0_SIZE - 1.6, middle + 1.0, ARRAY_Y + XC0_SIZE - 0.6)

right_edge = xc0_x + XC0_SIZE + 0.14
for x in (xc0_x + 1.5, middle - 0.15, xc0_x + XC0_SIZE - 1.8):
    box("m2", x, VSS_BUS_Y, x + 0.3, ARRAY_Y - 0.315)
    via2(x + 0.15, ARRAY_Y - 0.5)
    via1(x + 0.15, VSS_BUS_Y + 0.25)

# BIT 3 PLATES DOWN TO THEIR SWITCHES, TIED BELOW THE ARRAY
for column in (0, 3):
    box("m3", column_x(column) - 0.14, DRAIN_BAR_Y - 0.09, column_x(column) + UNIT + 0.14, row_y(0))
box("m3", column_x(0), TIE_Y, column_x(3) + UNIT, TIE_Y + 0.4)

# SWITCHES
pitch = DRAIN + GATE_L
for bit, left, units in GROUPS:
    regions = 2 * units + 1
    end = left + regions * DRAIN + (regions - 1) * GATE_L
    box("diff", left, SWITCH_Y, end, SWITCH_Y + SWITCH_W)
    drains = []
    for region in range(regions):
        rx = left + region * pitch
        cuts("licon", rx + 0.115, SWITCH_Y + 0.1, rx + 0.285, SWITCH_Y + SWITCH_W - 0.1, 0.17, 0.34)
        box("li", rx + 0.115, SWITCH_Y + 0.135, rx + 0.285, SWITCH_Y + SWITCH_W - 0.135)
        cuts("mcon", rx + 0.115, SWITCH_Y + 0.2, rx + 0.285, SWITCH_Y + SWITCH_W - 0.2, 0.17, 0.36)
        if region % 2 == 0:
            box("m1", rx + 0.055, SWITCH_Y + 0.1, rx + 0.345, VSS_BUS_Y + 0.5)
        else:
            box("m1", rx + 0.055, SWITCH_Y + 0.1, rx + 0.345, SWITCH_Y + 3.95)
            via1(rx + 0.2, SWITCH_Y + 3.7)
            drains.append(rx + 0.2)
    for gate in range(regions - 1):
        gx = left + DRAIN + gate * pitch
        centre = gx + GATE_L / 2
        box("poly", gx, SWITCH_Y - 0.23, gx + GATE_L, SWITCH_Y + SWITCH_W + 0.13)
        poly_contact(centre, SWITCH_Y - 0.365)
        bus = GATE_BUS_Y[bit]
        box("li", centre - 0.085, bus, centre + 0.085, SWITCH_Y - 0.3)
        box("mcon", centre - 0.085, bus + 0.065, centre + 0.085, bus + 0.235)
    box("nsdm", left - 0.125, SWITCH_Y - 0.125, end + 0.125, SWITCH_Y + SWITCH_W + 0.125)
    box("npc", left + DRAIN - 0.11, SWITCH_Y - 0.55, left + (regions - 1) * pitch + 0.11, SWITCH_Y - 0.18)
    box("m2", min(drains) - 0.2, DRAIN_BAR_Y, max(drains) + 0.2, DRAIN_BAR_Y + 0.5)
    if bit == 3:
        for x in drains:
            via2(x, DRAIN_BAR_Y + 0.3)

# SUBSTRATE TAP AND VSS BUS ABOVE THE SWITCHES
box("m1", 0.3, VSS_BUS_Y, right_edge, VSS_BUS_Y + 0.5)
box("tap", 0.4, VSS_BUS_Y + 0.05, right_edge - 0.1, VSS_BUS_Y + 0.45)
box("psdm", 0.275, VSS_BUS_Y - 0.075, right_edge + 0.025, VSS_BUS_Y + 0.575)
box("li", 0.4, VSS_BUS_Y + 0.05, right_edge - 0.1, VSS_BUS_Y + 0.45)
cuts("licon", 0.6, VSS_BUS_Y + 0.165, right_edge - 0.3, VSS_BUS_Y + 0.335, 0.17, 0.5)
cuts("mcon", 0.6, VSS_BUS_Y + 0.165, right_edge - 0.3, VSS_BUS_Y + 0.335, 0.17, 0.5)

# vss strap from the buffer rail to the switch bus
box("m2", 0.3, LOGIC_Y - 0.9, 0.6, VSS_BUS_Y + 0.5)
via1(0.45, LOGIC_Y - 0.65)
via1(0.45, VSS_BUS_Y + 0.25)

# GATE BUSES
for bit, y in GATE_BUS_Y.items():
    gates = [left + DRAIN + GATE_L / 2 + gate * pitch
             for b, left, units in GROUPS if b == bit for gate in range(2 * units)]
    slice_x = LOGIC_X + SLICE_BITS.index(bit) * SLICE + 3.225
    box("m1", min(gates + [slice_x]) - 0.2, y, max(gates + [slice_x]) + 0.2, y + 0.3)

# BIT BUFFERS AND BIAS SWITCHES
# Each slice holds the two inverters (trim to tb, tb to t) and the pair that connects the
# bit's bias node to vb (gate tb) or vss (gate t).
y0 = LOGIC_Y
last = LOGIC_X + 3 * SLICE
box("nwell", LOGIC_X - 0.38, y0 + 1.02, last + 6.4, y0 + 3.03)
box("tap", LOGIC_X - 0.2, y0 + 2.45, last + 6.2, y0 + 2.85)
box("nsdm", LOGIC_X - 0.325, y0 + 2.325, last + 6.325, y0 + 2.975)
box("li", LOGIC_X - 0.2, y0 + 2.45, last + 6.2, y0 + 2.85)
cuts("licon", LOGIC_X + 0.05, y0 + 2.565, last + 5.95, y0 + 2.735, 0.17, 0.5)
cuts("mcon", LOGIC_X + 0.05, y0 + 2.565, last + 5.95, y0 + 2.735, 0.17, 0.5)
box("m1", LOGIC_X - 0.3, y0 + 2.4, last + 6.3, y0 + 2.9)
pin("m1", "vdd", LOGIC_X, y0 + 2.4, LOGIC_X + 1.0, y0 + 2.9)

box("tap", 0.4, y0 - 0.85, last + 6.2, y0 - 0.45)
box("psdm", 0.275, y0 - 0.975, last + 6.325, y0 - 0.325)
box("li", 0.4, y0 - 0.85, last + 6.2, y0 - 0.45)
cuts("licon", 0.85, y0 - 0.735, last + 5.95, y0 - 0.565, 0.17, 0.5)
cuts("mcon", 0.85, y0 - 0.735, last + 5.95, y0 - 0.565, 0.17, 0.5)
box("m1", 0.3, y0 - 0.9, last + 6.3, y0 - 0.4)
pin("m1", "vss", LOGIC_X, y0 - 0.9, LOGIC_X + 1.0, y0 - 0.4)

box("nsdm", LOGIC_X + 0.375, y0 - 0.125, last + 6.225, y0 + 0.545)
box("psdm", LOGIC_X + 0.275, y0 + 1.075, last + 3.575, y0 + 2.165)
box("m3", LOGIC_X + 5.72, y0 + 1.35, last + 6.05, y0 + 1.75)
pin("m3", "vb", LOGIC_X + 6.0, y0 + 1.35, LOGIC_X + 7.0, y0 + 1.75)


def inverter(x):
    """nfet of 0.42 um and pfet of 0.84 um by 0.35 um, input pad in the gap, output on the right."""
    box("diff", x, y0, x + 1.0, y0 + 0.42)
    box("diff", x - 0.1, y0 + 1.2, x + 1.05, y0 + 2.04)
    box("poly", x + 0.4, y0 - 0.13, x + 0.55, y0 + 0.7)
    box("poly", x + 0.3, y0 + 0.9, x + 0.65, y0 + 2.17)
    poly_contact(x + 0.475, y0 + 0.81)
    box("licon", x + 0.12, y0 + 0.125, x + 0.29, y0 + 0.295)
    box("licon", x + 0.74, y0 + 0.125, x + 0.91, y0 + 0.295)
    for y in (1.33, 1.74):
        box("licon", x + 0.06, y0 + y, x + 0.23, y0 + y + 0.17)
        box("licon", x + 0.74, y0 + y, x + 0.91, y0 + y + 0.17)
    box("li", x + 0.12, y0 - 0.45, x + 0.29, y0 + 0.375)
    box("li", x + 0.06, y0 + 1.25, x + 0.23, y0 + 2.45)
    box("li", x + 0.74, y0 + 0.045, x + 0.91, y0 + 1.99)


for position, bit in enumerate(SLICE_BITS):
    xs = LOGIC_X + position * SLICE

    inverter(xs + 0.5)
    inverter(xs + 2.4)

    # trim pin on the first input
    box("li", xs, y0 + 0.725, xs + 1.06, y0 + 0.895)
    box("mcon", xs + 0.05, y0 + 0.725, xs + 0.22, y0 + 0.895)
    box("m1", xs - 0.05, y0 + 0.695, xs + 0.4, y0 + 0.925)
    pin("m1", f"trim{bit}", xs - 0.05, y0 + 0.695, xs + 0.4, y0 + 0.925)

    # tb on met1 to the second inverter and the vb switch
    box("m1", xs + 1.18, y0 + 0.695, xs + 5.67, y0 + 0.925)
    for x in (xs + 1.24, xs + 2.79, xs + 5.44):
        box("mcon", x, y0 + 0.725, x + 0.17, y0 + 0.895)

    # t on li to the vss switch, and up on met2 to its gate bus
    box("li", xs + 3.14, y0 + 0.725, xs + 4.86, y0 + 0.895)
    box("mcon", xs + 3.14, y0 + 1.74, xs + 3.31, y0 + 1.91)
    box("m1", xs + 3.08, y0 + 1.6, xs + 3.37, y0 + 2.0)
    via1(xs + 3.225, y0 + 1.8)
    bus = GATE_BUS_Y[bit]
    box("m2", xs + 3.075, y0 + 1.64, xs + 3.375, bus + 0.31)
    via1(xs + 3.225, bus + 0.15)

    # bias pair: vss, gate t, bias, gate tb, vb
    box("diff", xs + 4.3, y0, xs + 6.1, y0 + 0.42)
    for x, centre in ((xs + 4.7, xs + 4.775), (xs + 5.45, xs + 5.525)):
        box("poly", x, y0 - 0.13, x + 0.15, y0 + 0.7)
        poly_contact(centre, y0 + 0.81)
    box("licon", xs + 4.415, y0 + 0.125, xs + 4.585, y0 + 0.295)
    box("li", xs + 4.415, y0 - 0.45, xs + 4.585, y0 + 0.375)
    box("licon", xs + 5.065, y0 + 0.125, xs + 5.235, y0 + 0.295)
    box("li", xs + 5.065, y0 + 0.045, xs + 5.235, y0 + 0.375)
    box("mcon", xs + 5.065, y0 + 0.125, xs + 5.235, y0 + 0.295)
    box("m1", xs + 5.0, y0 + 0.03, xs + 5.3, y0 + 0.39)
    via1(xs + 5.15, y0 + 0.21)
    box("licon", xs + 5.8, y0 + 0.125, xs + 5.97, y0 + 0.295)
    box("li", xs + 5.8, y0 + 0.045, xs + 5.97, y0 + 1.44)
    box("mcon", xs + 5.8, y0 + 1.19, xs + 5.97, y0 + 1.36)
    box("m1", xs + 5.72, y0 + 1.1, xs + 6.05, y0 + 1.44)
    via1(xs + 5.885, y0 + 1.27)
    box("m2", xs + 5.72, y0 + 1.1, xs + 6.05, y0 + 1.75)
    via2(xs + 5.885, y0 + 1.55)

    # bias node up to the bias half of its resistor, then along it on met1 to the head
    stripe = RES_Y[bit] - 1.0
    box("m2", xs + 5.0, y0 + 0.03, xs + 5.3, stripe + 0.16)
    via1(xs + 5.15, stripe)
    box("m1", RES_NEAR[bit] - 2.07, stripe - 0.15, xs + 5.4, stripe + 0.15)

# BIAS RESISTORS
# 46 kOhm res_high_po, 0.35 um by 50 um in two halves joined by li at the far end.
for bit, near in RES_NEAR.items():
    far = near + RES_HALF
    for y in (RES_Y[bit], RES_Y[bit] - 1.0):
        box("polyres", near, y - RES_W / 2, far, y + RES_W / 2)
        box("poly", near - 2.1, y - RES_W / 2, far + 2.1, y + RES_W / 2)
        for head in (near - 2.02, far + 0.02):
            box("licon", head, y - 0.095, head + 2.0, y + 0.095)
        box("li", near - 2.1, y - RES_W / 2, near + 0.06, y + RES_W / 2)
        for k in range(5):
            box("mcon", near - 1.9 + 0.36 * k, y - 0.085, near - 1.73 + 0.36 * k, y + 0.085)
    box("li", far - 0.06, RES_Y[bit] - 1.0 - RES_W / 2, far + 2.1, RES_Y[bit] + RES_W / 2)

    # bK head up to the drains of its switches
    y = RES_Y[bit]
    x = RISER_X[bit]
    box("m1", near - 2.07, y - 0.175, max(near + 0.035, x + 0.25), y + 0.175)
    via1(x, y)
    box("m2", x - 0.15, y - 0.16, x + 0.15, DRAIN_BAR_Y + 0.32)

low = min(RES_Y.values()) - 1.0
high = max(RES_Y.values())
first = min(RES_NEAR.values())
final = max(RES_NEAR.values()) + RES_HALF
box("psdm", first - 2.21, low - 0.285, final + 2.21, high + 0.285)
box("npc", first - 2.195, low - 0.27, final + 2.195, high + 0.27)
box("rpm", first - 2.3, low - 0.465, final + 2.3, high + 0.465)

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: trim_bank.py OUT.gds")
    drawing.write(sys.argv[1])
