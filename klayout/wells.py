# ============================================================================
# wells.py  NWell spacing of yt cells against the template
# ============================================================================
#
# Usage: wells.py EDGE_UM SPACE_UM CELL.gds:CELL.lef [...]
#
# The kit's DRC deck checks NW.b1 only between NWells of different nets, and
# it joins a load island to VDD through its load's channel, so it takes every
# island for a VDD well. This script measures the template's promise by
# geometry alone: every NWell keeps EDGE_UM from every edge of the outline,
# and any two NWells keep SPACE_UM apart.

import sys

import klayout.db as db

NWELL = (31, 0)


# ============================================================================
# Reading
# ============================================================================

def read_outline(lef_path, cell):
    """Width and height of the MACRO's SIZE in the LEF."""
    inside = False
    with open(lef_path) as channel:
        for line in channel:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError("%s: SIZE line is not 'SIZE W BY H'" % lef_path)
                return float(words[1]), float(words[3].rstrip(";"))
            elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
                break
    raise ValueError("%s: no SIZE for MACRO %s" % (lef_path, cell))


def read_wells(gds_path, cell):
    """Merged NWell polygons of the named cell, in micrometres."""
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.cell(cell)
    if top is None:
        raise ValueError("%s: no cell %s" % (gds_path, cell))
    index = layout.find_layer(*NWELL)
    if index is None:
        return [], layout.dbu
    region = db.Region(top.begin_shapes_rec(index)).merged()
    return list(region.each()), layout.dbu


# ============================================================================
# Measuring
# ============================================================================

def measure(wells, dbu, width, height):
    """Least distance of a well to an outline edge, and least well spacing.

    The separation check is asked for every pair closer than the outline's
    span, so that it reports the closest edges of any two wells in the cell.
    """
    edge = None
    for well in wells:
        box = well.bbox()
        for distance in (box.left * dbu, box.bottom * dbu,
                         width - box.right * dbu, height - box.top * dbu):
            edge = distance if edge is None else min(edge, distance)
    span = int(round((width + height) / dbu))
    space = None
    for first in range(len(wells)):
        for second in range(first + 1, len(wells)):
            pairs = db.Region(wells[first]).separation_check(
                db.Region(wells[second]), span)
            for pair in pairs.each():
                distance = pair.distance() * dbu
                space = distance if space is None else min(space, distance)
    return edge, space


def main(argv):
    if len(argv) < 4:
        print("wells: usage: wells.py EDGE_UM SPACE_UM CELL.gds:CELL.lef [...]")
        return 2
    edge_limit = float(argv[1])
    space_limit = float(argv[2])
    failed = 0
    for pair in argv[3:]:
        gds_path, _, lef_path = pair.partition(":")
        cell = gds_path.rsplit("/", 1)[-1].rsplit(".", 1)[0]
        try:
            width, height = read_outline(lef_path, cell)
            wells, dbu = read_wells(gds_path, cell)
        except (OSError, RuntimeError, ValueError) as problem:
            print("wells: %s: cannot read: %s" % (cell, problem))
            failed += 1
            continue
        edge, space = measure(wells, dbu, width, height)
        words = ["wells: %s" % cell, "nwells = %d" % len(wells)]
        words.append("edge_um = %s" % ("none" if edge is None else "%.3f" % edge))
        words.append("space_um = %s" % ("none" if space is None else "%.3f" % space))
        verdict = "pass"
        if edge is not None and edge < edge_limit - 1e-6:
            verdict = "fail: an NWell lies %.3f um from the outline, under %.3f um" % (
                edge, edge_limit)
        elif space is not None and space < space_limit - 1e-6:
            verdict = "fail: two NWells lie %.3f um apart, under %.3f um" % (
                space, space_limit)
        if verdict != "pass":
            failed += 1
        print("  ".join(words + [verdict]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
