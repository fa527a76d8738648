import sys

import klayout.db as db

from kit import LAYERS, pins

# LEF LAYERS
LEF_NAMES = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}

# PIN USE AND DIRECTION
POWER = {"vdd": "POWER", "vss": "GROUND"}
OUTPUTS = {"rfout_p", "rfout_n", "atest", "ready"}
INOUTS = {"g_p", "g_n", "s_p", "s_n"}


def um(value):
    return f"{value / 1000:.3f}"


def rects(region):
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            yield f"{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}"


def abstract(gds, path):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    size = cell.bbox()
    if size.left != 0 or size.bottom != 0:
        raise SystemExit(f"{gds}: the cell's lower left corner is at {size.left}, {size.bottom} nm, not at the origin")

    try:
        found = pins(cell)
    except ValueError as error:
        raise SystemExit(f"{gds}: {error}") from None
    if not found:
        raise SystemExit(f"{gds}: no pins")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell.name}",
             "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {um(size.width())} BY {um(size.height())} ;"]
    for name in sorted(found):
        direction = "OUTPUT" if name in OUTPUTS else "INOUT" if name in INOUTS or name in POWER else "INPUT"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(name, 'SIGNAL')} ;", "    PORT"]
        metal, box = found[name]
        lines += [f"      LAYER {LEF_NAMES[metal]} ;",
                  f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        lines += ["    END", f"  END {name}"]

    # obstructions: all other metal of each layer
    lines.append("  OBS")
    for metal, name in LEF_NAMES.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        for pin_metal, box in found.values():
            if pin_metal == metal:
                region -= db.Region(box.to_itype(layout.dbu))
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        lines += [f"      RECT {each} ;" for each in rects(region)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: abstract.py CELL.gds CELL.lef")
    abstract(sys.argv[1], sys.argv[2])
