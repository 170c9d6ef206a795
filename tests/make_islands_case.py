# ============================================================================
# make_islands_case.py  Writes a small well and tie layout for tests
# ============================================================================

import sys

import klayout.db as db

LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "metal1":      (8, 0),
    "metal1_pin":  (8, 2),
    "metal1_text": (8, 25),
    "metal2":      (10, 0),
    "metal2_pin":  (10, 2),
    "metal2_text": (10, 25),
    "psd":         (14, 0),
    "via1":        (19, 0),
    "via2":        (29, 0),
    "metal3":      (30, 0),
    "metal3_text": (30, 25),
    "nwell":       (31, 0),
    "via3":        (49, 0),
    "metal4":      (50, 0),
}


def insert(layout, top, shape):
    """Inserts a box LAYER:X1,Y1,X2,Y2 or a label LAYER:TEXT@X,Y."""
    name, _, figures = shape.partition(":")
    if name not in LAYERS:
        raise ValueError("no layer named '%s'" % name)
    shapes = top.shapes(layout.layer(*LAYERS[name]))
    if "@" in figures:
        text, _, place = figures.partition("@")
        x, y = (float(value) for value in place.split(","))
        shapes.insert(db.DText(text, db.DTrans(x, y)))
    else:
        x1, y1, x2, y2 = (float(value) for value in figures.split(","))
        shapes.insert(db.DBox(x1, y1, x2, y2))


def main(argv):
    if len(argv) < 3:
        print("make_islands_case: usage: make_islands_case.py FOLDER CELL [SHAPE ...]")
        return 2
    folder, cell = argv[1], argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for shape in argv[3:]:
        insert(layout, top, shape)
    layout.write("%s/%s.gds" % (folder, cell))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
