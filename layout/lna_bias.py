#!/usr/bin/env python3
import sys

from kit import Drawing, positions, snap

drawing = Drawing("lna_bias")
rect, pin, cuts, stack = drawing.rect, drawing.pin, drawing.cuts, drawing.stack

# The block runs from -HALF to HALF about its vertical centre line. Devices sit in bands, each
# a p-tap (or n-tap) strip, met2 tracks for sources and drains, one row of devices with their
# gates contacted on top, and met2 tracks for the gates. A net that leaves its band rises on a
# met3 spine of its own, which takes a via2 at every track of that net.
HALF = 23.6

# DEVICES
END = 0.265         # contact, its 0.04 enclosure and 0.055 to the gate
INNER = 0.28
SPLIT = 0.4         # between short gates of two nets, so that their heads keep poly and li spacing
BAR = 0.27
GAP = {"n": 0.14, "p": 0.185}   # pfet heads keep their contacts 0.235 from p diffusion
TRACK = 0.32
TRACK_PITCH = 0.7
SPINE = 0.4


class Band:
    """One row of devices between a tap strip and its tracks."""

    def __init__(self, bottom, tap, sd_tracks, gate_tracks, row_height, well=None):
        self.tap = tap
        self.well = well
        self.bottom = bottom
        self.sd = {}
        self.gates = {}
        self.vias = []
        y = bottom + 0.8
        for nets in sd_tracks:
            for net in nets:
                self.sd[net] = y
            y += TRACK_PITCH
        self.row = y - TRACK_PITCH + 0.65
        y = self.row + row_height + GAP["p"] + BAR + 0.55
        for nets in gate_tracks:
            for net in nets:
                self.gates[net] = y
            y += TRACK_PITCH
        self.top = y - TRACK_PITCH + 0.45
        self.tracks = [self.sd, self.gates]
        self.islands = []


TRACKS = []          # (net, y, x) of every via1 on a track
SPINE_TAPS = []      # (net, y) of every tap strip tied to a spine
LOCAL = {"lin_mid", "detsink"}


def strip_centres(x0, l, gates):
    """Centres of the source and drain strips and of the gates of one island."""
    hw = max(l / 2, 0.165)
    x = x0 + END
    centres = [x0 + 0.125]
    gate_x = []
    for index, net in enumerate(gates):
        gate_x.append(x + l / 2)
        x += l
        if index + 1 < len(gates):
            width = SPLIT if net != gates[index + 1] and hw > l / 2 else INNER
            centres.append(x + width / 2)
            x += width
    x += END
    centres.append(x - 0.125)
    return centres, gate_x, x


def island(band, x0, w, l, strips, gates, kind="n", lvt=False, tie=False, lift=0.0):
    """One diffusion with len(gates) fingers; strips names the net of each source and drain.
    lift raises the diffusion above the band's row."""
    y0 = band.row + lift
    centres, gate_x, x1 = strip_centres(x0, l, gates)
    assert len(centres) == len(strips)
    rect("diff", x0, y0, x1, y0 + w)
    if lvt:
        rect("lvtn", x0 - 0.3, y0 - 0.43, x1 + 0.3, y0 + w + 0.43)

    # SOURCES AND DRAINS
    rows = positions(y0 + 0.1, y0 + w - 0.1, 0.17, 0.17)
    low, high = rows[0] - 0.08, rows[-1] + 0.25
    for centre, net in zip(centres, strips):
        for y in rows:
            rect("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        rect("li", centre - 0.085, low, centre + 0.085, high)
        contacts = positions(max(low + 0.06, rows[0]), min(high - 0.06, rows[-1] + 0.17), 0.17, 0.19)
        top = contacts[-1] + 0.23
        if net in LOCAL:
            continue
        for y in contacts:
            rect("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
        if net == band.tap:
            rect("m1", centre - 0.13, band.bottom + 0.1, centre + 0.13, top)
        else:
            track = band.sd[net]
            rect("m1", centre - 0.13, track - 0.16, centre + 0.13, top)
            TRACKS.append((net, track, centre))

    # GATES
    bar = y0 + w + GAP[kind]
    contact = bar + 0.05
    hw = max(l / 2, 0.165)
    start = 0
    for index in range(len(gates) + 1):
        if index < len(gates) and gates[index] == gates[start]:
            continue
        first, last = gate_x[start], gate_x[index - 1]
        rect("poly", first - hw, bar, last + hw, bar + BAR)
        rect("li", first - 0.165, contact, last + 0.165, contact + 0.17)
        start = index
    for x, net in zip(gate_x, gates):
        rect("poly", x - l / 2, y0 - 0.13, x + l / 2, bar)
        rect("licon", x - 0.085, contact, x + 0.085, contact + 0.17)
        if tie:
            continue
        rect("mcon", x - 0.085, contact, x + 0.085, contact + 0.17)
        track = band.gates[net]
        rect("m1", x - 0.13, contact - 0.06, x + 0.13, track + 0.16)
        TRACKS.append((net, track, x))
    rect("npc", gate_x[0] - 0.185, contact - 0.1, gate_x[-1] + 0.185, contact + 0.27)

    # a dummy's gate joins its first strip in li
    if tie:
        centre = centres[0]
        rect("li", centre - 0.085, high - 0.1, centre + 0.085, contact + 0.17)
        rect("li", centre - 0.085, contact, gate_x[0], contact + 0.17)
    band.islands.append((x0, x1, y0 + w, kind))
    return x1


def resistor(band, x0, w, l, left, right):
    """A res_high_po lying along x, its body from x0 to x0 + l, each head down to its track."""
    y0 = band.row
    rect("poly", x0 - 2.08, y0, x0 + l + 2.08, y0 + w)
    rect("polyres", x0, y0, x0 + l, y0 + w)
    rect("rpm", x0 - 2.28, y0 - 0.46, x0 + l + 2.28, y0 + w + 0.46)
    rect("psdm", x0 - 2.28, y0 - 0.46, x0 + l + 2.28, y0 + w + 0.46)
    rect("npc", x0 - 2.175, y0 - 0.095, x0 + l + 2.175, y0 + w + 0.095)
    if w < 0.5:
        slots = [(y0 + w / 2 - 0.095, y0 + w / 2 + 0.095)]
    else:
        slots = [(y0 + 0.08, y0 + 0.27), (y0 + w - 0.27, y0 + w - 0.08)]
    for head, net in ((x0 - 2.0, left), (x0 + l, right)):
        for y1, y2 in slots:
            rect("licon", head, y1, head + 2.0, y2)
        rect("li", head - 0.04, y0, head + 2.04, y0 + w)
        for x in positions(head + 0.1, head + 1.9, 0.17, 0.19):
            for y in positions(y0 + 0.1, y0 + w - 0.1, 0.17, 0.19):
                rect("mcon", x, y, x + 0.17, y + 0.17)
        rect("m1", head - 0.04, y0, head + 2.04, y0 + w)
        centre = snap(head + 1.0)
        track = band.sd[net]
        rect("m1", centre - 0.13, track - 0.16, centre + 0.13, y0 + 0.1)
        TRACKS.append((net, track, centre))


def tap_strip(band, x1, x2, net):
    """A tap strip at the band's foot, covered in li and met1."""
    y1, y2 = band.bottom, band.bottom + 0.41
    kind = "psdm" if band.well is None else "nsdm"
    rect("tap", x1, y1, x2, y2)
    rect(kind, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    rect("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    rect("m1", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    SPINE_TAPS.append((net, (y1 + y2) / 2))


def place(band, x, specs, gap=0.7):
    """Islands left to right from x, each spec the arguments of island after band and x0."""
    for spec in specs:
        args, options = (spec[:-1], spec[-1]) if isinstance(spec[-1], dict) else (spec, {})
        x = island(band, x, *args, **options) + gap
    return x


# BANDS, FROM THE BOTTOM
CAP = 20.0
CAP_X = 1.56        # inner edge of each MIM, so that iref passes between the plates at 1.2 um
CAP_Y = 1.2
CAP_TOP = CAP_Y + CAP

res_band = Band(CAP_TOP + 2.1, "vss", [["vbc", "iref", "vaux", "xc"], ["bfeed", "xgate"], ["vb", "xdrain"]], [], 1.0)
mirror_band = Band(res_band.top + 0.5, "cs", [["cp"], ["xgate"], ["cg", "crd"]], [["cp"]], 20.0, well="cs")
pfet_band = Band(mirror_band.top + 0.5, "vdd",
                 [["vbm", "boostd", "lin_off", "cstart", "bfeed", "xdrain"], ["vb", "vaux"],
                  ["bias_off", "lin_en", "pgate", "axm"], ["boostb", "det"], ["cs"]],
                 [["vbm", "bias_on", "cg", "pgate", "axm"], ["boost", "sel_det"], ["boostb"], ["lin_off"],
                  ["lin_en"], ["lin_on"]], 5.0, well="vdd")
nfet_band = Band(pfet_band.top + 0.5, "vss",
                 [["vb", "xdrain"], ["iref", "cn", "repd"], ["bias_off", "lin_off", "vaux", "crd"],
                  ["boostb", "det"], ["boostd", "cg", "pgate"], ["lin_en", "cstart", "bdrain"], ["cp"]],
                 [["boost", "cstart"], ["bias_on", "cg"], ["lin_on", "vb"], ["sel_det"], ["bias_off", "lin_off"],
                  ["boostd"], ["lin_en"], ["boostb"]], 8.0)
sink_band = Band(nfet_band.top + 0.5, "vss",
                 [["sk2", "vbm"], ["ck2"], ["vaux"], ["cn"], ["sk1"], ["ck1"], ["sk0"], ["ck0"], ["vb"]],
                 [["vb"], ["iref"], ["lin_code0"], ["lin_code1"], ["lin_code2"]], 4.0)
ref_band = Band(sink_band.top + 0.5, "vss",
                [["bdrain"], ["xdrain"], ["iref", "repd"], ["vb", "vaux"], ["vbm", "axm"]],
                [["vb"], ["xgate"], ["iref", "xdrain"]], 4.0)
TOP = ref_band.top
BANDS = [res_band, mirror_band, pfet_band, nfet_band, sink_band, ref_band]

# SPINES
# xgate and xdrain, inside the vaux amplifier's loop, keep 1.2 um or more from other spines
SPINES = {
    "vss": -23.2, "vbm": -20.8, "vbc": -20.0, "bias_off": -15.6, "boost": -14.8, "boostb": -14.0,
    "boostd": -13.2, "lin_en": -12.4, "bias_on": -11.6, "lin_off": -10.8, "lin_on": -10.0, "sel_det": -9.2,
    "cg": -4.8, "cstart": -4.0, "bfeed": -2.0, "vb": -1.2, "iref": 0.0, "vaux": 1.2, "cp": 2.0, "xgate": 5.6,
    "cn": 8.8, "cs": 9.6, "bdrain": 10.0, "pgate": 12.0, "repd": 14.4, "crd": 16.2, "xdrain": 17.8,
    "xc": 20.0, "axm": 20.6, "det": 23.2,
}

# PINS ON MET2 AT THE LEFT EDGE, each on one band's gate track
LEFT_PINS = {"bias_on": nfet_band, "boost": nfet_band, "lin_on": nfet_band, "sel_det": nfet_band,
             "lin_code0": sink_band, "lin_code1": sink_band, "lin_code2": sink_band}


# REFERENCE ARRAY
# Every unit is one 2.5 um finger on a diffusion of its own, drawn in the same orientation, so
# that no unit differs from another by its neighbours' junctions or its source side. The two
# reference units sit on the centre line nearest the top edge, the boost's twenty around them,
# the offset reference's four and the replica beyond, and dummies at the ends. The units are
# lifted so that their tops line up with the 4 um amplifier row beside them.
REF_UNITS = ["d", "d", "x", "x"] + ["b"] * 10 + ["r", "r"] + ["b"] * 10 + ["x", "x", "p", "d"]
REF_NETS = {"d": ("vss", "vss"), "x": ("xdrain", "xgate"), "b": ("bdrain", "vb"), "r": ("iref", "vb"),
            "p": ("repd", "vb")}
VB_AMP_X = -19.9

for k, unit in enumerate(REF_UNITS):
    drain, gate = REF_NETS[unit]
    island(ref_band, (k - 14.5) - 0.34, 2.5, 0.15, ["vss", drain], [gate], tie=unit == "d", lift=1.5)

# vb amplifier's sense device (A, gate iref) and diode (B), ABBA over BAAB
island(ref_band, VB_AMP_X, 4.0, 0.5, ["vbm", "vss", "vb", "vss", "vbm"], ["iref", "vb", "vb", "iref"])
island(sink_band, VB_AMP_X, 4.0, 0.5, ["vb", "vss", "vbm", "vss", "vb"], ["vb", "iref", "iref", "vb"])

# vaux amplifier's sense device (gate xdrain) and its lower device (gate xgate), ABBA
island(ref_band, 16.3, 2.5, 0.15, ["axm", "vss", "vaux", "vss", "axm"], ["xdrain", "xgate", "xgate", "xdrain"],
       lift=1.5)


# OFFSET SINKS AND THEIR COPY
# Eighteen units of 0.5 um, one finger each in the same orientation, between two dummies. Each
# sink and its copy take mirrored places about the row's centre, so a gradient along the row
# moves both alike; the single units of code 0 sit at the centre.
SINK_UNITS = ["d", "s2", "c2", "sb", "cb", "s2", "c2", "s1", "c1", "s0",
              "c0", "c1", "s1", "c2", "s2", "cb", "sb", "c2", "s2", "d"]
SINK_NETS = {"d": "vss", "s2": "sk2", "c2": "ck2", "sb": "vaux", "cb": "cn", "s1": "sk1", "c1": "ck1",
             "s0": "sk0", "c0": "ck0"}
for k, unit in enumerate(SINK_UNITS):
    island(sink_band, (k - 9.5) - 0.34, 0.5, 0.15, ["vss", SINK_NETS[unit]], ["vss" if unit == "d" else "vb"],
           tie=unit == "d")

# the code switches of the sinks and of the copy
CODES = ["lin_code0", "lin_code1", "lin_code1"] + ["lin_code2"] * 4
place(sink_band, 11.0, [
    (1.0, 0.15, ["sk0", "vaux", "sk1", "vaux", "sk2", "vaux", "sk2", "vaux"], CODES),
    (1.0, 0.15, ["ck0", "cn", "ck1", "cn", "ck2", "cn", "ck2", "cn"], CODES),
], gap=0.5)


# NFETS: LOGIC, POWER-DOWN, DETECTOR LEG, BOOST SWITCH, CASCODE
place(nfet_band, -16.5, [
    (1.0, 0.15, ["vb", "vss", "iref"], ["bias_off", "bias_off"]),            # xpd, xpdr
    (0.42, 0.15, ["bias_off", "vss", "boostb"], ["bias_on", "boost"]),       # xpdi1n, xbi1n
    (0.42, 0.15, ["boostd", "vss", "lin_en"], ["boostb", "lin_off"]),        # xbi2n, xleni1n
    (0.42, 0.15, ["lin_off", "lin_mid", "vss"], ["lin_on", "bias_on"]),      # xlen1n, xlen2n
    (4.0, 0.15, ["vaux", "vss"], ["lin_off"]),                               # xvpd
    (3.0, 0.15, ["vss", "detsink", "det"], ["vb", "sel_det"]),               # xmdet, xdetsw
    (0.42, 0.15, ["cg", "vss", "cstart"], ["lin_off", "cg"]),                # xcpd, xcsn
    (0.42, 0.5, ["cp", "vss"], ["cstart"]),                                  # xcs
])
place(nfet_band, 2.0, [
    (8.0, 1.0, ["cn", "cp", "cn", "cp", "cn"], ["cg"] * 4, {"lvt": True}),  # xcc
    (8.0, 1.0, ["cg", "vaux"], ["cg"], {"lvt": True}),                     # xcr
], gap=0.5)
place(nfet_band, 10.5, [
    (5.0, 0.15, ["bdrain", "vb", "bdrain"], ["boostd", "boostd"]),           # xbsw
    (1.0, 0.15, ["xdrain", "vss"], ["lin_off"]),                             # xxpd
    (2.0, 0.15, ["repd", "pgate", "crd"], ["lin_en", "lin_en"]),             # xrepsw, xcrsw
])


# PFETS ON VDD
# The vb amplifier's mirror interleaves its diode (vbm) and output (vb) fingers as d o o d d o o d,
# and the vaux amplifier's as d o o d.
place(pfet_band, -20.3, [
    (5.0, 0.35, ["vbm", "vdd", "vb", "vdd", "vbm", "vdd", "vb", "vdd", "vbm"], ["vbm"] * 8, {"kind": "p"}),
    (0.84, 0.35, ["bias_off", "vdd", "boostb"], ["bias_on", "boost"], {"kind": "p"}),   # xpdi1p, xbi1p
    (0.84, 0.35, ["boostd", "vdd", "lin_en"], ["boostb", "lin_off"], {"kind": "p"}),    # xbi2p, xleni1p
    (0.84, 0.35, ["lin_off", "vdd", "lin_off"], ["lin_on", "bias_on"], {"kind": "p"}),  # xlen1p, xlen2p
    (0.84, 0.35, ["pgate", "vdd"], ["lin_en"], {"kind": "p"}),                          # xpoff
    (1.0, 0.35, ["det", "vdd"], ["sel_det"], {"kind": "p"}),                            # xdpark
    (0.42, 2.0, ["cstart", "cs"], ["cg"], {"kind": "p"}),                               # xcsp
    (5.0, 0.35, ["vdd", "bfeed", "vdd"], ["boostb"] * 2, {"kind": "p"}),                # xbsrc
    (5.0, 0.5, ["vdd", "xdrain", "vdd", "xdrain", "vdd", "pgate", "vdd", "xdrain", "vdd", "xdrain", "vdd"],
     ["pgate"] * 10, {"kind": "p"}),                                                    # xmpd, xmpo
    (5.0, 0.35, ["vdd", "cs", "vdd"], ["lin_off"] * 2, {"kind": "p"}),                  # xcen
], gap=0.6)
island(pfet_band, 17.0, 5.0, 0.35, ["axm", "vdd", "vaux", "vdd", "axm"], ["axm"] * 4, kind="p")


# LOW-THRESHOLD COPY MIRROR
# Ten 20 um fingers on cs: the cascode's diode unit (cg), the diode's four (cp) and the
# output's four (xgate) as d d o o o o d d between them, and the replica's unit (crd).
MIRROR_X = -11.525
mirror_end = island(mirror_band, MIRROR_X, 20.0, 2.0,
                    ["cg", "cs", "cp", "cs", "xgate", "cs", "xgate", "cs", "cp", "cs", "crd"], ["cp"] * 10,
                    kind="p", lvt=True)


# RESISTORS
resistor(res_band, -19.0, 1.0, 8.0, "vbc", "iref")          # xrcvb
resistor(res_band, -5.5, 1.0, 5.3, "bfeed", "vb")           # xrboost
resistor(res_band, 5.3, 0.35, 2.94, "vaux", "xgate")        # xroff
resistor(res_band, 13.8, 1.0, 6.0, "xdrain", "xc")          # xrcx


# IMPLANTS
# one rectangle a band over every island of its kind, so that no two islands' implants leave a gap
for band in BANDS:
    for kind, layer in (("n", "nsdm"), ("p", "psdm")):
        found = [each for each in band.islands if each[3] == kind]
        if found:
            rect(layer, min(each[0] for each in found) - 0.125, band.row - 0.125,
                 max(each[1] for each in found) + 0.125, max(each[2] for each in found) + 0.125)


# TAPS AND WELLS
for band in (ref_band, sink_band, nfet_band, res_band):
    tap_strip(band, -HALF + 0.2, HALF - 0.2, "vss")
tap_strip(pfet_band, -HALF + 0.2, HALF - 0.2, "vdd")
rect("nwell", -HALF, pfet_band.bottom - 0.18, HALF, pfet_band.row + 5.0 + 0.18)
# The mirror's 20 um fingers also get a tap strip up each end, because the top of a finger
# would otherwise lie more than 15 um from its well's tap.
tap_strip(mirror_band, MIRROR_X - 1.0, mirror_end + 1.0, "cs")
for x in (MIRROR_X - 1.0, mirror_end + 0.59):
    rect("tap", x, mirror_band.bottom, x + 0.41, mirror_band.row + 20.0)
    rect("nsdm", x - 0.125, mirror_band.bottom, x + 0.535, mirror_band.row + 20.125)
    cuts("licon", x + 0.12, mirror_band.bottom + 0.6, x + 0.29, mirror_band.row + 19.88)
    cuts("mcon", x + 0.12, mirror_band.bottom + 0.6, x + 0.29, mirror_band.row + 19.88)
    rect("li", x + 0.04, mirror_band.bottom + 0.04, x + 0.37, mirror_band.row + 19.96)
    rect("m1", x + 0.06, mirror_band.bottom + 0.06, x + 0.35, mirror_band.row + 19.94)
rect("nwell", MIRROR_X - 1.18, mirror_band.bottom - 0.18, mirror_end + 1.18, mirror_band.row + 20.18)

# the MIMs' bottom plates sit on this rail
RAIL_Y = 0.15
rail = Band(RAIL_Y, "vss", [], [], 0.0)
tap_strip(rail, -HALF + 0.2, HALF - 0.2, "vss")


# COMPENSATION MIMS
# Top plates (vbc, xc) through one via3 row along the top edge under a met4 strip, which runs
# up to its spine; bottom plates on vss, extended down over the rail for their stacks.
STACK_Y = CAP_TOP + 1.4
for x1, net in ((-CAP_X - CAP, "vbc"), (CAP_X, "xc")):
    rect("capm", x1, CAP_Y, x1 + CAP, CAP_TOP)
    rect("m3", x1 - 0.14, 0.0, x1 + CAP + 0.14, CAP_TOP + 0.14)
    row = CAP_TOP - 0.5
    for x in positions(x1 + 0.3, x1 + CAP - 0.3, 0.2, 0.8):
        rect("via3", x, row - 0.1, x + 0.2, row + 0.1)
    rect("m4", x1 + 0.2, row - 0.165, x1 + CAP - 0.2, row + 0.165)
    spine = SPINES[net]
    rect("m4", spine - 0.25, row - 0.165, spine + 0.25, STACK_Y + 0.5)
    stack(spine - 0.25, STACK_Y, spine + 0.25, STACK_Y + 0.5, "m3", "m4")
    for x in positions(x1 + 0.5, x1 + CAP - 0.5, 0.5, 2.0):
        stack(x, RAIL_Y + 0.06, x + 0.5, RAIL_Y + 0.35, "m1", "m3")


# TRACKS
def spans():
    """Each net's extent on each track: its vias, its spine and its pin."""
    found = {}
    for net, y, x in TRACKS:
        found.setdefault((y, net), []).append(x)
    extents = {}
    for (y, net), xs in found.items():
        if net in SPINES:
            xs.append(SPINES[net])
        low, high = min(xs) - 0.3, max(xs) + 0.3
        if net in LEFT_PINS and LEFT_PINS[net].gates.get(net) == y:
            low = -HALF
        extents[(y, net)] = (low, high)
    return extents


EXTENTS = spans()
by_track = {}
for (y, net), (low, high) in EXTENTS.items():
    rect("m2", low, y - TRACK / 2, high, y + TRACK / 2)
    by_track.setdefault(y, []).append((low, high, net))
for y, pieces in by_track.items():
    pieces.sort()
    for (_, high, net), (low, _, other) in zip(pieces, pieces[1:]):
        if low - high < 0.3:
            sys.exit(f"tracks of {net} and {other} at y = {y:.2f} are {low - high:.2f} um apart")
for net, y, x in TRACKS:
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
for net, band in LEFT_PINS.items():
    y = band.gates[net]
    pin("m2", net, -HALF, y - TRACK / 2, -HALF + 0.6, y + TRACK / 2)


# SPINES
ENDS = {"vb": (None, TOP), "vaux": (None, TOP), "iref": (0.0, None), "vbc": (STACK_Y, None), "xc": (STACK_Y, None)}
reach = {}
for net, x in SPINES.items():
    ys = [y for (y, other) in EXTENTS if other == net] + [y for other, y in SPINE_TAPS if other == net]
    low, high = min(ys) - 0.3, max(ys) + 0.3
    bottom, top = ENDS.get(net, (None, None))
    low = low if bottom is None else bottom
    high = high if top is None else top
    rect("m3", x - SPINE / 2, low, x + SPINE / 2, high)
    reach[net] = (x, low, high)
    for (y, other) in EXTENTS:
        if other == net:
            rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for other, y in SPINE_TAPS:
        if other == net:
            stack(x - 0.2, y - 0.145, x + 0.2, y + 0.145, "m1", "m3")
for net, (x, low, high) in reach.items():
    for other, (x2, low2, high2) in reach.items():
        if net < other and abs(x - x2) < SPINE + 0.3 and low < high2 and low2 < high:
            sys.exit(f"spines of {net} and {other} overlap")


# PORTS
pin("m3", "vb", SPINES["vb"] - 0.2, TOP - 1.0, SPINES["vb"] + 0.2, TOP)
pin("m3", "vaux", SPINES["vaux"] - 0.2, TOP - 1.0, SPINES["vaux"] + 0.2, TOP)
pin("m3", "iref", -0.2, 0.0, 0.2, 1.0)
det_y = nfet_band.sd["det"]
pin("m3", "det", SPINES["det"] - 0.2, det_y - 0.5, HALF, det_y + 0.5)
# the rails run the whole width, so the top cell can strap them at either edge
for net, y in (("vss", RAIL_Y), ("vdd", pfet_band.bottom)):
    rect("m1", -HALF, y + 0.06, HALF, y + 0.35)
    pin("m1", net, -HALF, y + 0.06, -HALF + 1.0, y + 0.35)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lna_bias.py OUT.gds")
    drawing.write(sys.argv[1])
