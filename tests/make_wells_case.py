# ============================================================================
# make_wells_case.py  Writes a small NWell layout and LEF for tests
# ============================================================================
#
# Usage: make_wells_case.py FOLDER CELL WIDTH HEIGHT X1,Y1,X2,Y2 [...]

import sys

import klayout.db as db


def main(argv):
    folder, cell, width, height = argv[1], argv[2], float(argv[3]), float(argv[4])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    nwell = layout.layer(31, 0)
    for text in argv[5:]:
        x1, y1, x2, y2 = (float(value) for value in text.split(","))
        top.shapes(nwell).insert(db.DBox(x1, y1, x2, y2))
    layout.write("%s/%s.gds" % (folder, cell))
    with open("%s/%s.lef" % (folder, cell), "w") as channel:
        channel.write("MACRO %s\n  CLASS BLOCK ;\n  SIZE %.3f BY %.3f ;\nEND %s\n"
                      % (cell, width, height, cell))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
