import argparse
import sys
from pathlib import Path

from .. import design

# GDS LAYERS

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)

# A ring side of this length or more must hold at least one contact per pitch
CONTACT_PITCH = 2.0


class GuardError(RuntimeError):
    pass


def _db():
    try:
        import klayout.db as db
    except ImportError as error:
        raise GuardError("the klayout Python module is missing") from error
    return db


def read(path):
    db = _db()
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path}: cannot be read ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GuardError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    db = _db()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def gates_of(layout, top):
    return region(layout, top, POLY) & region(layout, top, DIFF)


def pair_box(layout, top, width, length, count):
    """Bounding box of the input pair's diffusion, found from gates of the pair's size."""
    db = _db()
    gates = gates_of(layout, top)
    unit = layout.dbu
    found = [
        gate.bbox() for gate in gates.each()
        if abs(gate.bbox().width() * unit - length) < 0.01 and abs(gate.bbox().height() * unit - width) < 0.01
    ]
    if len(found) != count:
        raise GuardError(f"expected {count} input pair gates of {width} x {length} um, found {len(found)}")
    box = db.Box()
    for gate in found:
        box += gate
    diffusion = region(layout, top, DIFF).interacting(db.Region(box))
    return diffusion.bbox()


def holds(polygon, box):
    db = _db()
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (hole & db.Region(box)).area() == box.area():
            return hole
    return None


def tap_ring(layout, top, box, count):
    """The tap polygon whose hole holds the pair and no other device.

    A larger ring, such as the cell's substrate ring, also holds the pair; it is
    not the pair's own guard ring and is passed over.
    """
    shapes = region(layout, top, TAP)
    gates = gates_of(layout, top)
    wider = False
    for polygon in shapes.each():
        hole = holds(polygon, box)
        if hole is None:
            continue
        if gates.interacting(hole).count() == count:
            return polygon
        wider = True
    if wider:
        raise GuardError("the only tap ring around the input pair also holds other devices")
    around = shapes & _db().Region(box.enlarged(int(20 / layout.dbu)))
    if around.is_empty():
        raise GuardError("no tap ring near the input pair")
    raise GuardError("the tap around the input pair is not a closed ring")


def strap(layout, top, layer, ring, box, name):
    """The layer's metal over the tap ring, which must itself close round the pair.

    The metal is clipped to the ring first, so wiring that joins the strap to the
    rails does not count and cannot close a broken strap.
    """
    db = _db()
    band = db.Region(ring).sized(int(0.05 / layout.dbu))
    clipped = (region(layout, top, layer) & band).merged()
    for polygon in clipped.each():
        if holds(polygon, box) is not None:
            return polygon
    if clipped.is_empty():
        raise GuardError(f"no {name} over the tap ring")
    raise GuardError(f"the {name} around the input pair is not a closed ring")


def contacts_on(layout, top, ring, contact_layer, name):
    db = _db()
    contacts = region(layout, top, contact_layer) & db.Region(ring)
    pitch = CONTACT_PITCH / layout.dbu
    for edge in db.Region(ring).edges().each():
        if edge.length() < 2 * pitch:
            continue
        strip = db.Region(edge.bbox().enlarged(int(0.2 / layout.dbu))) & db.Region(ring)
        held = (contacts & strip).count()
        if held < edge.length() / pitch - 1:
            raise GuardError(f"the ring side {edge} has {held} {name} contacts")
    return contacts.count()


def ring_net(layout, top, ring_point):
    """Name of the net that the tap ring is on, from the labels on met1 and met2."""
    db = _db()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, layer in (("tap", TAP), ("licon", LICON), ("li1", LI1), ("mcon", MCON), ("met1", MET1),
                        ("via", VIA), ("met2", MET2)):
        layers[name] = extractor.make_polygon_layer(layout.layer(*layer), name)
    labels1 = extractor.make_text_layer(layout.layer(*MET1_LABEL), "met1_label")
    labels2 = extractor.make_text_layer(layout.layer(*MET2_LABEL), "met2_label")
    chain = ("tap", "licon", "li1", "mcon", "met1", "via", "met2")
    for name in chain:
        extractor.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["met1"], labels1)
    extractor.connect(layers["met2"], labels2)
    extractor.extract_netlist()
    net = extractor.probe_net(layers["tap"], ring_point)
    if net is None:
        raise GuardError("the tap ring is on no net")
    return net.expanded_name()


def check(gds, sized, rail="vss"):
    pair = sized["transconductor"]["input_pair"]
    count = 2 * pair["series"] + 2 * pair["dummies"]
    layout, top = read(gds)
    box = pair_box(layout, top, pair["w"], pair["l"], count)
    rings = {"tap": tap_ring(layout, top, box, count)}
    for name, layer in (("li1", LI1), ("met1", MET1)):
        rings[name] = strap(layout, top, layer, rings["tap"], box, name)
    licons = contacts_on(layout, top, rings["tap"], LICON, "licon")
    mcons = contacts_on(layout, top, rings["li1"], MCON, "mcon")
    corner = rings["tap"].bbox()
    point = _db().DPoint((corner.left + 1) * layout.dbu, (corner.bottom + 1) * layout.dbu)
    net = ring_net(layout, top, point)
    if net != rail:
        raise GuardError(f"the tap ring is on net {net!r}, not {rail!r}")
    return {"pair": box, "ring": corner, "licon": licons, "mcon": mcons, "net": net, "dbu": layout.dbu}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.layout.guard")
    parser.add_argument("gds", type=Path, nargs="?", default=Path("build/gds/transconductor.gds"))
    parser.add_argument("--design", type=Path, default=Path("designs/biquad.json"))
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.gds, design.load(arguments.design))
    except (GuardError, design.DesignError) as error:
        print(f"guard: FAIL {arguments.gds}: {error}")
        return 1
    unit = result["dbu"]
    ring = result["ring"]
    print(f"guard: PASS {arguments.gds}: input pair ring {ring.width() * unit:.2f} x {ring.height() * unit:.2f} um "
          f"on {result['net']}, {result['licon']} licon and {result['mcon']} mcon contacts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
