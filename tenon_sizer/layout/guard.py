import argparse
import re
import sys
from pathlib import Path

from .. import design, netlist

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
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

# Magic writes port texts on the .5 purpose and pin boxes on .16. A text on either names the metal's net.
LABELS = {
    "met1": (MET1_LABEL, (68, 16)),
    "met2": (MET2_LABEL, (69, 16)),
    "met3": (MET3_LABEL, (70, 16)),
    "met4": (MET4_LABEL, (71, 16)),
}

# A ring side of this length or more must hold at least one contact per pitch
CONTACT_PITCH = 2.0

# MiM units closer than this belong to one array
ARRAY_SPACING = 5.0

# Tap this close to a pair or array that no closed ring holds is reported as an open ring
NEAR = 5.0

# Schematic cells whose instances each carry one input pair
TRANSCONDUCTORS = ("transconductor", "transconductor_q")

CAPACITOR_KEY = re.compile(r"c\d+_half_units")  # one integrating capacitor, and array, per node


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
        raise GuardError("no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"cannot be read ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GuardError(f"expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, layer):
    db = _db()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def gates_of(layout, cell):
    return region(layout, cell, POLY) & region(layout, cell, DIFF)


class Chip:
    """Flat layers of the top cell and its extracted connectivity, each built once."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.unit = layout.dbu
        self._regions = {}
        self._gates = None
        self._extractor = None

    def region(self, layer):
        if layer not in self._regions:
            self._regions[layer] = region(self.layout, self.top, layer)
        return self._regions[layer]

    def gates(self):
        if self._gates is None:
            self._gates = self.region(POLY) & self.region(DIFF)
        return self._gates

    def dbu(self, microns):
        return int(round(microns / self.unit))

    def where(self, point):
        return f"({point.x * self.unit:.2f}, {point.y * self.unit:.2f}) um"

    def net(self, ring):
        """The labelled net at a point inside the tap ring, and the cell whose circuit holds it."""
        db = _db()
        if self._extractor is None:
            self._extractor = extract(self.layout, self.top)
        extractor, tap = self._extractor
        corners = list(ring.decompose_trapezoids()[0].each_point())
        x = sum(point.x for point in corners) / len(corners)
        y = sum(point.y for point in corners) / len(corners)
        net = extractor.probe_net(tap, db.DPoint(x * self.unit, y * self.unit))
        if net is None:
            raise GuardError("the tap ring is on no net")
        if not net.name:
            inside = sorted({
                f"{pin.subcircuit().circuit_ref().name}:"
                f"{pin.subcircuit().circuit_ref().net_for_pin(pin.pin_id()).expanded_name()}"
                for pin in net.each_subcircuit_pin()
            })
            reached = f", it reaches only {', '.join(inside)}" if inside else ""
            raise GuardError(f"the tap ring is on no labelled net of {net.circuit().name}{reached}")
        return net.expanded_name(), net.circuit().name


def extract(layout, top):
    """Connectivity from tap up to met4, with the labels on met1 to met4.

    A via3 over capm lands on the capacitor's top plate, not on the met3 below it,
    so via3 is split in two to avoid shorting every unit's plates together.
    """
    db = _db()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
    layers = (TAP, LICON, LI1, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4, CAPM)
    found = {name: extractor.make_polygon_layer(layout.layer(*layer), name) for name, layer in zip(names, layers)}
    found["via3_met3"] = found["via3"] - found["capm"]
    found["via3_capm"] = found["via3"] & found["capm"]
    extractor.register(found["via3_met3"], "via3_met3")
    extractor.register(found["via3_capm"], "via3_capm")

    # conductors
    chain = ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3_met3", "met4")
    for name in chain + ("capm", "via3_capm"):
        extractor.connect(found[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(found[lower], found[upper])
    extractor.connect(found["capm"], found["via3_capm"])
    extractor.connect(found["via3_capm"], found["met4"])

    # labels
    for metal, purposes in LABELS.items():
        for layer in purposes:
            texts = extractor.make_text_layer(layout.layer(*layer), f"{metal}_label_{layer[1]}")
            extractor.connect(found[metal], texts)

    extractor.extract_netlist()
    return extractor, found["tap"]


# INPUT PAIRS

def pair_gates(layout, cell, width, length):
    unit = layout.dbu
    return [
        gate.bbox() for gate in gates_of(layout, cell).each()
        if abs(gate.bbox().width() * unit - length) < 0.01 and abs(gate.bbox().height() * unit - width) < 0.01
    ]


def pair_box(layout, cell, width, length, count):
    """Bounding box of the input pair's diffusion, found from gates of the pair's size."""
    db = _db()
    found = pair_gates(layout, cell, width, length)
    if len(found) != count:
        raise GuardError(f"expected {count} input pair gates of {width} x {length} um, found {len(found)}")
    box = db.Box()
    for gate in found:
        box += gate
    diffusion = region(layout, cell, DIFF).interacting(db.Region(box))
    return diffusion.bbox()


def pair_cells(layout, top, width, length, count):
    """Cells that hold exactly one input pair.

    A cell qualifies when its hierarchy holds exactly `count` gates of the pair's size
    and none of its subcells qualifies. The bias generator's reference devices share
    the pair's size but come in other numbers, so they are passed over.
    """
    holding = {
        cell.cell_index() for cell in layout.each_cell()
        if len(pair_gates(layout, cell, width, length)) == count
    }
    cells = [layout.cell(index) for index in holding
             if not holding.intersection(layout.cell(index).called_cells())]
    if not cells:
        found = len(pair_gates(layout, top, width, length))
        raise GuardError(f"expected {count} input pair gates of {width} x {length} um, found {found}")
    return cells


def placements(layout, cell, targets, trans=None):
    """Every placement of the target cells below `cell`, with its transformation to the top."""
    db = _db()
    trans = trans or db.ICplxTrans()
    if cell.cell_index() in targets:
        yield cell, trans
        return
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for each in instance.cell_inst.each_cplx_trans():
            yield from placements(layout, child, targets, trans * each)


def holds(polygon, inside):
    """The hole of `polygon` that holds all of region `inside`, or None."""
    db = _db()
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (inside - hole).is_empty():
            return hole
    return None


def pair_ring(chip, box, count):
    """The tap polygon whose hole holds the pair and no other device.

    A larger ring, such as the cell's substrate ring, also holds the pair; it is
    not the pair's own guard ring and is passed over.
    """
    db = _db()
    taps = chip.region(TAP)
    wider = False
    for polygon in taps.each():
        hole = holds(polygon, db.Region(box))
        if hole is None:
            continue
        if chip.gates().interacting(hole).count() == count:
            return polygon
        wider = True
    if wider:
        raise GuardError("the only tap ring around the input pair also holds other devices")
    if (taps & db.Region(box.enlarged(chip.dbu(NEAR)))).is_empty():
        raise GuardError("no tap ring near the input pair")
    raise GuardError("the tap around the input pair is not a closed ring")


# CAPACITOR ARRAYS

def arrays(chip):
    """The capm of each array, ordered from the bottom left."""
    db = _db()
    capm = chip.region(CAPM)
    grown = capm.sized(chip.dbu(ARRAY_SPACING / 2)).merged()
    found = [capm.interacting(db.Region(polygon)) for polygon in grown.each()]
    return sorted(found, key=lambda cluster: (cluster.bbox().bottom, cluster.bbox().left))


def array_ring(chip, array):
    """The tap polygon whose hole holds every capm of the array, no gate and no other array."""
    taps = chip.region(TAP)
    others = chip.region(CAPM) - array
    reasons = set()
    for polygon in taps.each():
        hole = holds(polygon, array)
        if hole is None:
            continue
        held = []
        if not (chip.gates() & hole).is_empty():
            held.append("a transistor")
        if not (others & hole).is_empty():
            held.append("another array")
        if not held:
            return polygon
        reasons.update(held)
    if reasons:
        raise GuardError(f"the only tap ring around the capacitor array also holds {' and '.join(sorted(reasons))}")
    if (taps & array.sized(chip.dbu(NEAR))).is_empty():
        raise GuardError("no tap ring near the capacitor array")
    raise GuardError("the tap around the capacitor array is not a closed ring")


# RING CHECKS

def strap(chip, layer, ring, inside, name, what):
    """The layer's metal over the tap ring, which must itself close round `inside`.

    The metal is clipped to the ring first, so wiring that joins the strap to the
    rails does not count and cannot close a broken strap.
    """
    db = _db()
    band = db.Region(ring).sized(chip.dbu(0.05))
    clipped = (chip.region(layer) & band).merged()
    for polygon in clipped.each():
        if holds(polygon, inside) is not None:
            return polygon
    if clipped.is_empty():
        raise GuardError(f"no {name} over the tap ring")
    raise GuardError(f"the {name} around {what} is not a closed ring")


def contacts_on(chip, ring, contact_layer, name):
    db = _db()
    contacts = chip.region(contact_layer) & db.Region(ring)
    pitch = CONTACT_PITCH / chip.unit
    for edge in db.Region(ring).edges().each():
        if edge.length() < 2 * pitch:
            continue
        strip = db.Region(edge.bbox().enlarged(chip.dbu(0.2))) & db.Region(ring)
        held = (contacts & strip).count()
        if held < edge.length() / pitch - 1:
            raise GuardError(f"the ring side {edge} has {held} {name} contacts")
    return contacts.count()


def ring_checks(chip, tap, inside, what, rail):
    """Straps, contacts and net of a tap ring already found round `inside`."""
    rings = {"tap": tap}
    for name, layer in (("li1", LI1), ("met1", MET1)):
        rings[name] = strap(chip, layer, tap, inside, name, what)
    licons = contacts_on(chip, tap, LICON, "licon")
    mcons = contacts_on(chip, rings["li1"], MCON, "mcon")
    net, circuit = chip.net(tap)
    if net != rail:
        raise GuardError(f"the tap ring is on net {net!r}, not {rail!r}")
    if circuit != chip.top.name:
        raise GuardError(f"the tap ring's net {net} stops inside {circuit} and never reaches {chip.top.name}")
    return {"ring": tap.bbox(), "licon": licons, "mcon": mcons, "net": net}


def located(where, step, *arguments):
    try:
        return step(*arguments)
    except GuardError as error:
        if where is None:
            raise
        raise GuardError(f"{where}: {error}") from error


# WHOLE CHECK

def expected_pairs(sized):
    """Transconductor instances in the biquad netlist, one input pair each."""
    text = netlist.render("biquad", sized)
    return sum(1 for line in text.splitlines()
               if line.upper().startswith("X") and line.split()[-1] in TRANSCONDUCTORS)


def expected_arrays(sized):
    return sum(1 for key in sized["biquad"] if CAPACITOR_KEY.fullmatch(key))


def check(gds, sized, rail="vss"):
    db = _db()
    pair = sized["transconductor"]["input_pair"]
    count = 2 * pair["series"] + 2 * pair["dummies"]
    layout, top = read(gds)
    chip = Chip(layout, top)

    cells = pair_cells(layout, top, pair["w"], pair["l"], count)
    found = list(placements(layout, top, {cell.cell_index() for cell in cells}))
    biquad = len(found) > 1 or not chip.region(CAPM).is_empty()

    # counts against the design
    if biquad:
        wanted = expected_pairs(sized)
        if len(found) != wanted:
            names = sorted({cell.name for cell, _ in found})
            raise GuardError(f"expected {wanted} transconductor input pairs, found {len(found)} in "
                             f"{', '.join(names) or 'no cell'}")
        capacitors = arrays(chip)
        wanted = expected_arrays(sized)
        if len(capacitors) != wanted:
            where = ", ".join(chip.where(array.bbox().p1) for array in capacitors)
            raise GuardError(f"expected {wanted} capacitor arrays, found {len(capacitors)}"
                             + (f" at {where}" if where else ""))
    else:
        capacitors = []

    # input pair rings
    pairs = []
    boxes = {}
    for cell, trans in found:
        if cell.cell_index() not in boxes:
            boxes[cell.cell_index()] = pair_box(layout, cell, pair["w"], pair["l"], count)
        box = boxes[cell.cell_index()].transformed(trans)
        where = f"{cell.name} at {chip.where(trans.disp)}" if biquad else None
        tap = located(where, pair_ring, chip, box, count)
        result = located(where, ring_checks, chip, tap, db.Region(box), "the input pair", rail)
        pairs.append(dict(result, pair=box, name=where or cell.name))

    # capacitor array rings
    rings = []
    for array in capacitors:
        where = f"capacitor array at {chip.where(array.bbox().p1)}"
        tap = located(where, array_ring, chip, array)
        result = located(where, ring_checks, chip, tap, array, "the capacitor array", rail)
        rings.append(dict(result, array=array.bbox(), name=where))

    first = pairs[0]
    return {
        "biquad": biquad, "pairs": pairs, "arrays": rings, "dbu": layout.dbu, "net": rail,
        "pair": first["pair"], "ring": first["ring"],
        "licon": sum(each["licon"] for each in pairs + rings),
        "mcon": sum(each["mcon"] for each in pairs + rings),
    }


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
    contacts = f"{result['licon']} licon and {result['mcon']} mcon contacts"
    if result["biquad"]:
        print(f"guard: PASS {arguments.gds}: {len(result['pairs'])} input pair rings and "
              f"{len(result['arrays'])} capacitor array rings on {result['net']}, {contacts}")
        return 0
    unit = result["dbu"]
    ring = result["ring"]
    print(f"guard: PASS {arguments.gds}: input pair ring {ring.width() * unit:.2f} x {ring.height() * unit:.2f} um "
          f"on {result['net']}, {contacts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
