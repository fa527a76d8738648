import sys
from pathlib import Path

import klayout.db as db

from kit import CUTS, ENCLOSURE, METALS, STACK, Drawing, nm, pins

# FLOORPLAN
# Coordinates are um from the centre of lna_core's input pair line; the cell is moved to the
# origin at the end. The outputs and inputs are mirror images about x = 0, the control logic
# sits at the lower left, away from the RF nodes.
LEFT, RIGHT, BOTTOM, TOP = -112.0, 95.0, -171.0, 130.0
BANK_X, BANK_Y = 24.0, 76.0            # inner edge of each bank, and their lower edge
DET_Y = 68.0
BIAS_TOP = -44.0
MUX_X = 44.0
SEQ_X, SEQ_Y = -100.0, -140.0

# SUPPLY RINGS
# vss on met4 outside, vdd on met5 inside, so that feeders from each cross the other freely
RING = 2.0
VSS_RING = 1.0
VDD_RING = 4.0

# least width of each metal, and the side of a square pad of the least area
LEAST = {"li": 0.17, "m1": 0.29, "m2": 0.26, "m3": 0.5, "m4": 0.5, "m5": 2.0}

# STRAP TRACKS
PITCH = 0.6
WIDE = 1.6                             # met5 least width
TOP_LINES = {name: 63.3 + 0.7 * index for index, name in enumerate(("trim0", "trim1", "trim2", "trim3", "fc", "mute", "bias_on"))}
RFOUT_Y = 61.3
LEFT_TRACKS = {"fc": -105.0, "mute": -104.0, "bias_on": -103.0, "boost": -102.0}
SEQ_TRACKS = ["lin_code0", "lin_code1", "lin_code2", "lin_on", "sel_det", "bias_on", "sel_vb",
              "en", "tsel0", "tsel1", "lin", "lin_trim0", "lin_trim1", "lin_trim2"]
SEQ_TRACK_X = -38.4
SEL_LINES = {"sel_det": -162.5, "sel_vb": -161.7}
VB_LEFT_X, VB_RIGHT_X, VB_MUX_X, DET_X = -86.0, 86.0, 29.6, 25.8
RFOUT_X = 21.7


def load(layout, path, name):
    """A cell read from a GDS file into layout, under the name given."""
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


class Top(Drawing):
    """The macro's drawing, with strap helpers."""

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return pins(child, trans)

    def h(self, layer, y, x1, x2, width=0.3):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def v(self, layer, x, y1, y2, width=0.3):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, low, high, size=None):
        """A via stack centred at x, y: one cut a level, each metal's pad as small as its cuts
        and its least width allow, or size across where given."""
        steps = STACK[METALS.index(low):METALS.index(high)]
        pads = {}
        for lower, cut, upper in steps:
            side, _ = CUTS[cut]
            below, above = ENCLOSURE[cut]
            pads[lower] = max(pads.get(lower, 0), side + 2 * below, LEAST[lower])
            pads[upper] = max(pads.get(upper, 0), side + 2 * above, LEAST[upper])
            half = side / 2
            self.rect(cut, x - half, y - half, x + half, y + half)
        for metal, span in pads.items():
            span = max(span, size or 0)
            self.rect(metal, x - span / 2, y - span / 2, x + span / 2, y + span / 2)

    def label_pin(self, layer, name, box):
        self.pin(layer, name, box.left, box.bottom, box.right, box.top)


def analog(layout, gds):
    top = Top("nemwakelna_analog", layout)
    cells = {name: load(layout, Path(gds) / f"{name}.gds", name)
             for name in ("lna_core", "trim_bank", "lna_bias", "peak_det", "test_mux")}

    # BLOCKS
    core = top.place(cells["lna_core"], 0, 0)
    bias_height = cells["lna_bias"].dbbox().height()
    bias = top.place(cells["lna_bias"], 0, BIAS_TOP - bias_height)
    bank_width = cells["trim_bank"].dbbox().right
    bank_p = top.place(cells["trim_bank"], -BANK_X - bank_width, BANK_Y)
    bank_n = top.place(cells["trim_bank"], BANK_X + bank_width, BANK_Y, mirror=True)
    det = top.place(cells["peak_det"], 0, DET_Y)
    mux = top.place(cells["test_mux"], MUX_X, BIAS_TOP - bias_height)

    rings(top)
    outputs(top, core, det, bank_p, bank_n)
    bias_nodes(top, core, bias, bank_p, bank_n, mux)
    detector(top, det, bias, mux)
    supplies(top, core, bias, bank_p, bank_n, det, mux)
    controls(top, core, bias, bank_p, bank_n, mux)
    inputs(top, core, bias, mux)
    return top, dict(core=core, bias=bias, bank_p=bank_p, bank_n=bank_n, det=det, mux=mux)


def rings(top):
    for layer, inset in (("m4", VSS_RING), ("m5", VDD_RING)):
        x1, y1, x2, y2 = LEFT + inset, BOTTOM + inset, RIGHT - inset, TOP - inset
        top.rect(layer, x1, y1, x2, y1 + RING)
        top.rect(layer, x1, y2 - RING, x2, y2)
        top.rect(layer, x1, y1, x1 + RING, y2)
        top.rect(layer, x2 - RING, y1, x2, y2)
    top.pin("m4", "vss", LEFT, 0.0, LEFT + VSS_RING + RING, 2.0)
    top.rect("m5", LEFT, 4.0, LEFT + VDD_RING + RING, 4.0 + WIDE)
    top.pin("m5", "vdd", LEFT, 4.0, LEFT + 1.0, 4.0 + WIDE)


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


# OUTPUTS
# Each output leaves the core on met5 to a column beside peak_det, which takes the bank's
# met4 and runs to the top edge; peak_det's inputs rise straight from the core's pins.
def outputs(top, core, det, bank_p, bank_n):
    for side, sign, bank in (("p", -1, bank_p), ("n", 1, bank_n)):
        _, pin = core["out" + side]
        _, target = det["in" + side]
        x, _ = centre(pin)
        top.rect("m4", pin.left, pin.bottom, pin.right, target.top)
        top.rect("m3", target.left, target.bottom, target.right, target.top)
        top.via(x, (target.bottom + target.top) / 2, "m3", "m4", 0.6)
        top.rect("m4", pin.left, pin.bottom, pin.right, RFOUT_Y + 0.6)
        top.via(x, RFOUT_Y, "m4", "m5")
        column = sign * RFOUT_X
        top.h("m5", RFOUT_Y, min(x, column), max(x, column), WIDE)
        _, out = bank["out"]
        top.rect("m4", min(out.left, column), out.bottom - 1.0, max(out.right, column), out.top)
        top.via(column, out.bottom - 0.3, "m4", "m5")
        exit_y = TOP - VDD_RING - RING - 3.0
        top.v("m5", column, RFOUT_Y - 0.8, exit_y + 1.0, WIDE)
        top.via(column, exit_y, "m3", "m5")
        top.v("m3", column, exit_y, TOP, 1.0)
        top.pin("m3", "rfout_" + side, column - 0.5, TOP - 1.0, column + 0.5, TOP)


# BIAS NODES
# vb leaves lna_bias into the gap under the core, climbs the centre on met5 to the core's vb
# bar, and reaches both banks and the test mux by met4 in the gap and met5 columns.
GAP_VB = BIAS_TOP + 3.5
GAP_VB_BRANCH = BIAS_TOP + 7.0
GAP_DET = BIAS_TOP + 1.5


def bias_nodes(top, core, bias, bank_p, bank_n, mux):
    _, vb = bias["vb"]
    _, vaux = bias["vaux"]
    _, core_vaux = core["vaux"]
    _, core_vb = core["vb"]

    # vaux straight up
    top.rect("m3", vaux.left, vaux.top, vaux.right, core_vaux.top)

    # vb up the centre
    top.rect("m3", vb.left, vb.top, vb.right, GAP_VB + 0.2)
    top.h("m3", GAP_VB, vb.left, -0.45, 0.5)
    top.via(-0.7, GAP_VB, "m3", "m5")
    top.rect("m5", -1.5, GAP_VB - 0.8, 0.8, core_vb.top + 0.5)
    top.via(0.0, (core_vb.bottom + core_vb.top) / 2, "m3", "m5")

    # branches
    top.v("m4", -0.7, GAP_VB, GAP_VB_BRANCH, 1.2)
    top.h("m4", GAP_VB_BRANCH, VB_LEFT_X, VB_RIGHT_X, 1.0)
    for x in (VB_LEFT_X, VB_RIGHT_X, VB_MUX_X):
        top.via(x, GAP_VB_BRANCH, "m4", "m5")
    for x, bank in ((VB_LEFT_X, bank_p), (VB_RIGHT_X, bank_n)):
        _, pin = bank["vb"]
        y = (pin.bottom + pin.top) / 2
        top.v("m5", x, GAP_VB_BRANCH, y + 0.8, WIDE)
        top.via(x, y, "m3", "m5")
        top.rect("m3", min(x, pin.left), pin.bottom, max(x, pin.right), pin.top)
    _, pin = mux["vb"]
    y = (pin.bottom + pin.top) / 2
    top.v("m5", VB_MUX_X, y - 0.8, GAP_VB_BRANCH, WIDE)
    top.via(VB_MUX_X, y, "m3", "m5")
    top.rect("m3", VB_MUX_X, pin.bottom, pin.right, pin.top)


# DETECTOR
# det leaves peak_det on its left, runs down beside the core on met4 and then met5 to the gap,
# across on met4 and down the right of lna_bias on met5 to the bias leg and the test mux.
DET_LEFT_X = -12.7


def detector(top, det, bias, mux):
    _, pin = det["det"]
    y = (pin.bottom + pin.top) / 2
    top.rect("m3", DET_LEFT_X - 0.3, pin.bottom, pin.right, pin.top)
    top.via(DET_LEFT_X, y, "m3", "m4", 0.6)
    top.v("m4", DET_LEFT_X, 55.0, y + 0.3, 0.8)
    top.via(DET_LEFT_X, 55.6, "m4", "m5")
    top.v("m5", DET_LEFT_X, GAP_DET - 0.8, 55.6 + 0.8, WIDE)
    top.via(DET_LEFT_X, GAP_DET, "m4", "m5")
    top.h("m4", GAP_DET, DET_LEFT_X, DET_X, 1.0)
    top.via(DET_X, GAP_DET, "m4", "m5")
    for block in (bias, mux):
        _, pin = block["det"]
        y = (pin.bottom + pin.top) / 2
        top.via(DET_X, y, "m3", "m5")
        top.rect("m3", min(DET_X, pin.left), pin.bottom, max(DET_X, pin.right), pin.top)
    _, low = mux["det"]
    top.v("m5", DET_X, (low.bottom + low.top) / 2 - 0.8, GAP_DET, WIDE)


# SUPPLIES
# vss feeders are met4 from the outer ring, vdd feeders met5 from the inner ring or met4 that
# meets it by a via; each ends in a stack down to the block's met1.
def feeder_vss(top, x, y, ring_x):
    top.via(x, y, "m1", "m4")
    top.h("m4", y, min(x, ring_x), max(x, ring_x), 1.0)


def feeder_vdd(top, x, y, ring_x):
    top.via(x, y, "m1", "m5")
    top.h("m5", y, min(x, ring_x), max(x, ring_x), WIDE)


def supplies(top, core, bias, bank_p, bank_n, det, mux):
    left_vss, right_vss = LEFT + VSS_RING + RING / 2, RIGHT - VSS_RING - RING / 2
    left_vdd, right_vdd = LEFT + VDD_RING + RING / 2, RIGHT - VDD_RING - RING / 2

    # core, from the left over its top
    _, pin = core["vss"]
    x, y = centre(pin)
    top.via(x, y, "m1", "m4")
    top.v("m4", x, y, 63.5, 0.8)
    top.h("m4", 63.0, left_vss, x + 0.4, 1.0)
    _, pin = core["vdd"]
    x, y = centre(pin)
    top.via(x, y, "m1", "m4")
    top.v("m4", x, y, 67.5, 0.8)
    top.h("m4", 67.0, left_vdd, x + 0.4, 1.0)
    top.via(left_vdd, 67.0, "m4", "m5")

    # peak_det, from the right
    rails = det["vdd"][1], det["vss"][1]
    top.rect("m1", 11.0, 68.5, 13.2, 69.5)
    top.via(12.6, 69.0, "m1", "m4")
    top.h("m4", 69.0, 12.6, right_vdd, 1.0)
    top.via(right_vdd, 69.0, "m4", "m5")
    top.rect("m1", 11.0, rails[1].bottom, 14.6, rails[1].top)
    feeder_vss(top, 14.3, 73.3, right_vss)

    # banks, from their outer edges
    for sign, bank in ((-1, bank_p), (1, bank_n)):
        _, vss = bank["vss"]
        _, vdd = bank["vdd"]
        edge = vss.left if sign < 0 else vss.right
        x = sign * (BANK_X + 48.5 + 2.0)
        y = (vss.bottom + vss.top) / 2
        top.rect("m1", min(x, edge), vss.bottom, max(x, edge), vss.top)
        feeder_vss(top, x, y, left_vss if sign < 0 else right_vss)
        x = sign * (BANK_X + 48.5 + 4.0)
        y = (vdd.bottom + vdd.top) / 2
        top.rect("m1", min(x, edge), vdd.bottom, max(x, edge), vdd.top)
        top.v("m1", x, vdd.bottom, 82.2, 0.4)
        feeder_vdd(top, x, 82.0, left_vdd if sign < 0 else right_vdd)

    # lna_bias: vss from the left under the sequencer, vdd from the right; the test mux's vss
    # rail meets the bias's
    _, vss = bias["vss"]
    y = (vss.bottom + vss.top) / 2
    top.rect("m1", -25.6, vss.bottom, vss.right + 0.1, vss.top)
    feeder_vss(top, -25.3, y, left_vss)
    _, mux_vss = mux["vss"]
    top.rect("m1", 23.0, vss.bottom, mux_vss.left + 0.5, vss.top)
    _, vdd = bias["vdd"]
    y = (vdd.bottom + vdd.top) / 2
    top.rect("m1", 23.0, vdd.bottom, 24.6, vdd.top)
    top.via(24.3, y, "m1", "m4")
    top.h("m4", y, 24.3, right_vdd, 1.0)
    top.via(right_vdd, y, "m4", "m5")
    _, vdd = mux["vdd"]
    top.rect("m1", vdd.right - 0.5, vdd.bottom, 57.2, vdd.bottom + 0.4)
    top.v("m1", 57.0, vdd.bottom - 2.2, vdd.bottom + 0.4, 0.4)
    feeder_vdd(top, 57.0, vdd.bottom - 2.0, right_vdd)


# CONTROLS
def drop(top, x, y_pin, y_line):
    """A met2 drop from a line on met3 to a pin at the edge of a block."""
    top.v("m2", x, min(y_pin, y_line), max(y_pin, y_line), 0.26)
    top.via(x, y_line, "m2", "m3")


def seq_track(name):
    return SEQ_TRACK_X + SEQ_TRACKS.index(name) * 0.9


def controls(top, core, bias, bank_p, bank_n, mux):
    # lines over the core's top, from the left channel and the trim pins
    for name, y in TOP_LINES.items():
        if name.startswith("trim"):
            top.h("m3", y, LEFT, BANK_X + 48.5, 0.3)
            top.pin("m3", name, LEFT, y - 0.15, LEFT + 0.5, y + 0.15)
            for bank in (bank_p, bank_n):
                _, pin = bank[name]
                x, y_pin = centre(pin)
                top.rect("m1", pin.left, y_pin - 0.16, pin.right, y_pin + 0.16)
                top.via(x, y_pin, "m1", "m2")
                drop(top, x, y_pin, y)
        else:
            _, pin = core[name]
            x, _ = centre(pin)
            top.h("m3", y, LEFT_TRACKS[name], x, 0.3)
            drop(top, x, pin.top - 0.1, y)
            top.v("m2", LEFT_TRACKS[name], 0, y, 0.26)
            top.via(LEFT_TRACKS[name], y, "m2", "m3")

    # the sequencer's left edge: fc, mute and boost
    seq_left = SEQ_X + 0.66
    for name, y_seq in (("fc", 30.26), ("mute", 31.62), ("boost", 27.54)):
        y = SEQ_Y + y_seq
        track = LEFT_TRACKS[name]
        top.h("m3", y, track, seq_left, 0.3)
        top.via(track, y, "m2", "m3")
        high = 0 if name != "boost" else bias["boost"][1].top
        top.v("m2", track, y, max(high, y), 0.26)
        top.pin("m3", name, seq_left - 0.4, y - 0.15, seq_left, y + 0.15)

    # lna_bias's left edge, from the left channel and the sequencer's right edge
    # vias alternate between two columns, because the pins lie 0.7 um apart
    for index, name in enumerate(("boost", "bias_on", "lin_on", "sel_det", "lin_code0", "lin_code1", "lin_code2")):
        _, pin = bias[name]
        y = (pin.bottom + pin.top) / 2
        x = -24.35 - 0.85 * (index % 2)
        top.rect("m2", x - 0.25, pin.bottom, pin.right, pin.top)
        top.via(x, y, "m2", "m3")
        source = LEFT_TRACKS[name] if name in ("boost", "bias_on") else seq_track(name)
        top.h("m3", y, source, x, 0.3)
        top.via(source, y, "m2", "m3")
    top.v("m2", LEFT_TRACKS["bias_on"], bias["bias_on"][1].bottom, 0, 0.26)
    seq_right = SEQ_X + 59.14
    seq_pins = {"lin_code0": 35.7, "lin_code1": 30.26, "lin_code2": 24.82, "lin_on": 37.06, "sel_det": 34.34,
                "bias_on": 38.42, "sel_vb": 22.1}
    for name, y_seq in seq_pins.items():
        y = SEQ_Y + y_seq
        track = seq_track(name)
        top.h("m3", y, seq_right, track, 0.3)
        top.via(track, y, "m2", "m3")
        top.pin("m3", name, seq_right, y - 0.15, seq_right + 0.4, y + 0.15)
        ends = [y]
        if name in bias:
            _, pin = bias[name]
            ends.append((pin.bottom + pin.top) / 2)
        if name in SEL_LINES:
            ends.append(SEL_LINES[name])
        top.v("m2", track, min(ends), max(ends), 0.26)
    top.via(seq_track("bias_on"), (bias["bias_on"][1].bottom + bias["bias_on"][1].top) / 2, "m2", "m3")

    # the test mux's selects under lna_bias
    for name, y in SEL_LINES.items():
        _, pin = mux[name]
        x, _ = centre(pin)
        top.h("m3", y, seq_track(name), x, 0.3)
        top.via(seq_track(name), y, "m2", "m3")
        drop(top, x, pin.top, y)


# RF AND REFERENCE PINS
def inputs(top, core, bias, mux):
    _, pin = mux["atest"]
    top.rect("m3", pin.left, pin.bottom, RIGHT, pin.top)
    top.pin("m3", "atest", RIGHT - 1.0, pin.bottom, RIGHT, pin.top)
    for name, edge in (("inp", LEFT), ("inn", RIGHT)):
        _, pin = core[name]
        top.rect("m3", min(edge, pin.left), pin.bottom, max(edge, pin.right), pin.top)
        x = edge + 0.5 if edge < 0 else edge - 0.5
        top.pin("m3", "g_p" if name == "inp" else "g_n", x - 0.5, pin.bottom, x + 0.5, pin.top)
    for name in ("sp", "sn"):
        _, pin = core[name]
        x, y = centre(pin)
        top.via(x, y, "m4", "m5")
        exit_y = BOTTOM + 10.5
        top.v("m5", x, exit_y - 0.8, y + 0.8, WIDE)
        top.via(x, exit_y, "m2", "m5")
        top.v("m2", x, BOTTOM, exit_y, 0.4)
        top.pin("m2", "s_p" if name == "sp" else "s_n", x - 0.2, BOTTOM, x + 0.2, BOTTOM + 1.0)
    _, pin = bias["iref"]
    x, _ = centre(pin)
    top.via(x, pin.bottom + 0.3, "m2", "m3")
    top.v("m2", x, BOTTOM, pin.bottom + 0.3, 0.4)
    top.pin("m2", "iref", x - 0.2, BOTTOM, x + 0.2, BOTTOM + 1.0)


# MACRO
# The analog top, the routed sequencer and the sequencer's own pins. Each strap ends 0.2 um
# over the end of the sequencer's met3 wire at its pin.
SEQ_INPUTS = {"en": 20.74, "tsel0": 31.62, "tsel1": 32.98, "lin": 28.9, "lin_trim0": 27.54, "lin_trim1": 26.18,
              "lin_trim2": 23.46}
SEQ_OUTPUTS = {"clk": 32.98, "ready": 28.9}
SEQ_VDD, SEQ_VSS = 32.64, 19.04
SEQ_STRIPE = (5.52, 54.28)


def macro(layout, analog_top, sequencer):
    top = Top("nemwakelna", layout)
    top.cell.insert(db.CellInstArray(analog_top.cell.cell_index(), db.Trans(0, 0)))
    seq = load(layout, sequencer, "wake_seq")
    top.cell.insert(db.CellInstArray(seq.cell_index(), db.Trans(nm(SEQ_X), nm(SEQ_Y))))

    # inputs from the lower edge, up their tracks to the sequencer's right edge
    for name, y_seq in SEQ_INPUTS.items():
        y = SEQ_Y + y_seq
        x = seq_track(name)
        top.v("m2", x, BOTTOM, y, 0.26)
        top.via(x, y, "m2", "m3")
        top.h("m3", y, SEQ_X + 59.14, x, 0.3)
        top.pin("m2", name, x - 0.13, BOTTOM, x + 0.13, BOTTOM + 1.0)

    # clock and ready to the left edge
    for name, y_seq in SEQ_OUTPUTS.items():
        y = SEQ_Y + y_seq
        top.h("m3", y, LEFT, SEQ_X + 0.66, 0.3)
        top.pin("m3", name, LEFT, y - 0.15, LEFT + 1.0, y + 0.15)

    # the sequencer's met5 stripes to the rings
    left_vdd = LEFT + VDD_RING + RING / 2
    y = SEQ_Y + SEQ_VDD
    top.h("m5", y, left_vdd, SEQ_X + SEQ_STRIPE[0] + 1.0, WIDE)
    y = SEQ_Y + SEQ_VSS
    top.h("m5", y, LEFT + VDD_RING + RING + 4.0, SEQ_X + SEQ_STRIPE[0] + 1.0, WIDE)
    top.via(LEFT + VDD_RING + RING + 4.0, y, "m4", "m5")
    top.h("m4", y, LEFT + VSS_RING, LEFT + VDD_RING + RING + 4.0, 1.0)

    # the analog top's pins on the macro's edge
    for name, (metal, box) in pins(analog_top.cell, db.Trans()).items():
        if box.left <= LEFT or box.right >= RIGHT or box.bottom <= BOTTOM or box.top >= TOP:
            top.pin(metal, name, box.left, box.bottom, box.right, box.top)

    # lower left corner at the origin, with the outline on the boundary layer
    top.rect("boundary", LEFT, BOTTOM, RIGHT, TOP)
    top.cell.transform(db.Trans(nm(-LEFT), nm(-BOTTOM)))
    return top


def main(gds, sequencer):
    layout = db.Layout()
    layout.dbu = 0.001
    analog_top, _ = analog(layout, gds)
    analog_top.write(str(Path(gds) / "nemwakelna_analog.gds"))
    full = macro(layout, analog_top, sequencer)
    options = db.SaveLayoutOptions()
    options.select_cell(full.cell.cell_index())
    layout.write(str(Path(gds) / "nemwakelna.gds"), options)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: nemwakelna.py GDS_FOLDER SEQUENCER.gds")
    main(sys.argv[1], sys.argv[2])
