import math

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44), "hvtp": (78, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# CUT RULES
# cut size and least spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8),
}
STACK = [("li", "mcon", "m1"), ("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3", "m4"), ("m4", "via4", "m5")]
METALS = [lower for lower, _, _ in STACK] + ["m5"]
# least enclosure of each cut by the metal below and above
ENCLOSURE = {
    "mcon": (0.0, 0.06), "via1": (0.085, 0.085), "via2": (0.085, 0.065), "via3": (0.09, 0.065),
    "via4": (0.19, 0.31),
}


def snap(value):
    """The nearest point of the 5 nm grid, which Magic needs."""
    return math.floor(value * 200 + 0.5) / 200


def nm(value):
    return 5 * math.floor(value * 200 + 0.5)


def positions(low, high, size, space):
    """Lower edges of as many cuts as fit from low to high, centred."""
    count = max(1, int(math.floor((high - low - size) / (size + space) + 1e-6)) + 1)
    span = count * size + (count - 1) * space
    start = snap((low + high - span) / 2)
    return [start + i * (size + space) for i in range(count)]


def pins(cell, trans=db.Trans()):
    """Each pin labelled in a cell's top level, as its metal and pin box in um after trans. A pin
    is one box: a label on no box or on two, or a name labelled twice, fails rather than lose a
    shape."""
    layout = cell.layout()
    found = {}
    for metal, number in PINS.items():
        shapes = cell.shapes(layout.layer(*number))
        boxes = [shape.box for shape in shapes.each() if shape.is_box()]
        for shape in shapes.each():
            if shape.is_text():
                name = shape.text.string
                point = db.Point(shape.text.x, shape.text.y)
                hits = [box for box in boxes if box.contains(point)]
                if len(hits) != 1:
                    raise ValueError(f"{cell.name}: label {name} on {metal} lies on {len(hits)} pin shapes, not one")
                if name in found:
                    raise ValueError(f"{cell.name}: pin {name} is labelled twice")
                found[name] = (metal, (trans * hits[0]).to_dtype(layout.dbu))
    return found


class Drawing:
    """One cell of a layout, drawn in um on the 5 nm grid."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {layer: layout.layer(*number) for layer, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        number = self.layout.layer(*LABELS[layer])
        self.cell.shapes(number).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        """Metal, a pin shape and the net's name on both the label and the pin layer."""
        self.rect(layer, x1, y1, x2, y2)
        for table in (LABELS, PINS):
            number = self.layout.layer(*table[layer])
            self.cell.shapes(number).insert(db.Text(text, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))
        shape = self.layout.layer(*PINS[layer])
        self.cell.shapes(shape).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def cuts(self, layer, x1, y1, x2, y2, space=None):
        """An array of cuts filling the rectangle at the least spacing or the one given."""
        size, least = CUTS[layer]
        space = least if space is None else space
        for x in positions(x1, x2, size, space):
            for y in positions(y1, y2, size, space):
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Vias from metal low up to metal high over the rectangle, with each metal drawn."""
        for lower, cut, upper in STACK[METALS.index(low):METALS.index(high)]:
            margin = max(ENCLOSURE[cut])
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)
            self.rect(lower, x1, y1, x2, y2)
            self.rect(upper, x1, y1, x2, y2)

    def place(self, child, x, y, mirror=False):
        """An instance of another Drawing of the same layout, its origin at x, y, mirrored about
        its own y axis when asked."""
        rotation = db.Trans.M90 if mirror else db.Trans.R0
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(rotation, nm(x), nm(y))))

    def write(self, path):
        self.layout.write(path)
