# ============================================================================
# islands.py  NWell islands of one cell and their nets
# ============================================================================

import os
import sys

import klayout.db as db

ACTIVE        = (1, 0)
GATE_POLY     = (5, 0)
CONTACT       = (6, 0)
P_SELECT      = (14, 0)
NWELL         = (31, 0)
METAL1        = [(8, 0), (8, 2)]
METAL1_TEXT   = (8, 25)
VIA1          = (19, 0)
METAL2        = [(10, 0), (10, 2)]
METAL2_TEXT   = (10, 25)
VIA2          = (29, 0)
METAL3        = [(30, 0)]
METAL3_TEXT   = (30, 25)
VIA3          = (49, 0)
METAL4        = [(50, 0)]
GDS_HEADER    = b"\x00\x06\x00\x02"


class CannotRead(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_cell(gds_path, cell):
    """The layout with the named cell flattened, and that cell."""
    if not os.path.isfile(gds_path):
        raise CannotRead("no file %s" % gds_path)

    # Check the first record, as KLayout reads OASIS, DXF and CIF as well.
    with open(gds_path, "rb") as channel:
        if channel.read(4) != GDS_HEADER:
            raise CannotRead("%s is no GDS file" % gds_path)
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as problem:
        raise CannotRead(str(problem).split("\n")[0])
    if not layout.has_cell(cell):
        raise CannotRead("%s holds no cell %s" % (gds_path, cell))
    top = layout.cell(cell)

    # Flatten the cell so that every net lies in one circuit.
    top.flatten(True)
    return layout, top


# ============================================================================
# Connectivity
# ============================================================================

def extract(layout, top):
    """The extracted connectivity, its NWell layer and its label layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(pairs, name):
        region = db.Region()
        for layer, datatype in pairs:
            region += l2n.make_polygon_layer(layout.layer(layer, datatype))
        l2n.register(region, name)
        return region

    def texts(pair, name):
        return l2n.make_text_layer(layout.layer(*pair), name)

    # Drawn layers
    active       = polygons([ACTIVE], "active")
    gate_poly    = polygons([GATE_POLY], "gate_poly")
    contact      = polygons([CONTACT], "contact")
    p_select     = polygons([P_SELECT], "p_select")
    nwell        = polygons([NWELL], "nwell")
    metal1       = polygons(METAL1, "metal1")
    via1         = polygons([VIA1], "via1")
    metal2       = polygons(METAL2, "metal2")
    via2         = polygons([VIA2], "via2")
    metal3       = polygons(METAL3, "metal3")
    via3         = polygons([VIA3], "via3")
    metal4       = polygons(METAL4, "metal4")
    labels       = [texts(METAL1_TEXT, "metal1_text"),
                    texts(METAL2_TEXT, "metal2_text"),
                    texts(METAL3_TEXT, "metal3_text")]

    # Diffusion parts
    diffusion    = active - gate_poly
    p_diffusion  = diffusion & p_select
    n_diffusion  = diffusion - p_select
    ntap         = n_diffusion & nwell
    l2n.register(p_diffusion, "p_diffusion")
    l2n.register(n_diffusion, "n_diffusion")
    l2n.register(ntap, "ntap")

    # Conductors
    for layer in (nwell, ntap, p_diffusion, n_diffusion, gate_poly, contact,
                  metal1, via1, metal2, via2, metal3, via3, metal4):
        l2n.connect(layer)

    # The well meets the ntap only: p+ in the well is a junction, not a tie.
    l2n.connect(nwell, ntap)

    # Join the ntap to the n+ it was cut from, which is one diffusion across
    # the well edge.
    l2n.connect(ntap, n_diffusion)

    # Contacts and the metal stack
    for layer in (ntap, p_diffusion, n_diffusion, gate_poly, metal1):
        l2n.connect(contact, layer)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal2, via2)
    l2n.connect(via2, metal3)
    l2n.connect(metal3, via3)
    l2n.connect(via3, metal4)

    # Labels
    l2n.connect(metal1, labels[0])
    l2n.connect(metal2, labels[1])
    l2n.connect(metal3, labels[2])

    l2n.extract_netlist()
    return l2n, nwell, labels


def net_labels(l2n, net, labels):
    """Sorted distinct label strings reached by a net."""
    strings = set()
    for layer in labels:
        shapes = db.Shapes()
        l2n.shapes_of_net(net, layer, True, shapes)
        for shape in shapes.each():
            if shape.is_text():
                strings.add(shape.text_string)
    return sorted(strings)


def find_islands(l2n, nwell, labels):
    """Every merged NWell polygon with the labels its net reaches."""
    islands = []
    circuit = l2n.netlist().top_circuit()
    if circuit is None:
        return islands
    for net in circuit.each_net():
        wells = l2n.shapes_of_net(net, nwell, True)
        if wells.is_empty():
            continue
        strings = net_labels(l2n, net, labels)
        for polygon in wells.merged().each():
            islands.append((polygon, strings))
    islands.sort(key=lambda island: (island[0].bbox().left, island[0].bbox().bottom,
                                     island[0].bbox().right, island[0].bbox().top))
    return islands


# ============================================================================
# Record
# ============================================================================

def record(cell, gds_path, islands, dbu):
    """The record lines, or the failure lines when an island has no one net."""
    lines = ["# islands.py  NWell islands of %s, read from %s" % (cell, gds_path),
             "cell %s islands %d" % (cell, len(islands))]
    failures = []
    for number, (polygon, strings) in enumerate(islands, 1):
        if not strings:
            failures.append("islands: %s: island %d carries no net label" % (cell, number))
            continue
        if len(strings) > 1:
            failures.append("islands: %s: island %d joins the nets %s and %s"
                            % (cell, number, ", ".join(strings[:-1]), strings[-1]))
            continue
        if len(strings[0].split()) != 1:
            failures.append("islands: %s: island %d carries the net label '%s', not one word"
                            % (cell, number, strings[0]))
            continue
        box = polygon.bbox()
        lines.append("island %d net %s area_um2 %.4f perimeter_um %.3f box %.3f %.3f %.3f %.3f"
                     % (number, strings[0], polygon.area() * dbu * dbu,
                        polygon.perimeter() * dbu, box.left * dbu, box.bottom * dbu,
                        box.right * dbu, box.top * dbu))
    return failures or lines, bool(failures)


def main(argv):
    if len(argv) != 2:
        print("islands: usage: islands.py CELL.gds")
        return 2
    gds_path = argv[1]
    cell = os.path.basename(gds_path).rsplit(".", 1)[0]
    try:
        layout, top = read_cell(gds_path, cell)
    except (CannotRead, OSError) as problem:
        print("islands: %s: cannot read: %s" % (cell, problem))
        return 1
    l2n, nwell, labels = extract(layout, top)
    islands = find_islands(l2n, nwell, labels)

    # Count the merged wells apart from the nets, so that a well the
    # extraction left out of every net fails rather than goes unlisted.
    wells = nwell.merged().count()
    if wells != len(islands):
        print("islands: %s: %d NWell polygons but %d traced islands"
              % (cell, wells, len(islands)))
        return 1
    lines, failed = record(cell, gds_path, islands, layout.dbu)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
