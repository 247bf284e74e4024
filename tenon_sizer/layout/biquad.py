import math
from dataclasses import dataclass
from pathlib import Path

from .. import design
from . import bias_generator, transconductor
from .capacitors import draw_array, left_bus_offset
from .magic import Cell, LayoutError, Rect, build, snap, um
from .router import PITCH, Router, Terminal, clockwise_ports

CELL = "biquad"
PORTS = ("vdd", "vss", "inp", "inn", "bpp", "bpn", "lpp", "lpn", "vcp", "vcn", "vcm")

# Read clockwise from the bottom-left corner, the edges hold the ports in the
# order of PORTS: up the left edge, down the right and leftward along the bottom.
PORT_EDGES = (
    ("left", ("vdd", "vss", "inp", "inn")),
    ("top", ()),
    ("right", ("bpp", "bpn", "lpp", "lpn")),
    ("bottom", ("vcp", "vcn", "vcm")),
)
PAIRS = (("bpp", "bpn"), ("lpp", "lpn"), ("vcp", "vcn"))

# INSTANCES

GM_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcp", "vcn", "vbn", "vbp", "cmfb")
CMFB_PORTS = ("vdd", "vss", "outp", "outn", "vcm", "vbn", "cmfb")
BIAS_PORTS = ("vdd", "vss", "vbn", "vbp")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


# From the bottom of the column up; the nets follow each cell's port order. The arrays' row lies
# between Gm2 and Gm3, beside node B's cells below and node A's above.
INSTANCES = (
    Instance("XBIAS", "bias_generator", ("vdd", "vss", "vbn", "vbp")),
    Instance("XCMB", "cmfb", ("vdd", "vss", "lpp", "lpn", "vcm", "vbn", "cmfbb")),
    Instance("XGM2", "transconductor",
             ("vdd", "vss", "bpp", "bpn", "lpp", "lpn", "vcp", "vcn", "vbn", "vbp", "cmfbb")),
    Instance("XGM3", "transconductor",
             ("vdd", "vss", "lpp", "lpn", "bpn", "bpp", "vcp", "vcn", "vbn", "vbp", "cmfba")),
    Instance("XCMA", "cmfb", ("vdd", "vss", "bpp", "bpn", "vcm", "vbn", "cmfba")),
    Instance("XGMQ", "transconductor_q",
             ("vdd", "vss", "bpp", "bpn", "bpn", "bpp", "vcp", "vcn", "vbn", "vbp", "cmfba")),
    Instance("XGM1", "transconductor_q",
             ("vdd", "vss", "inp", "inn", "bpp", "bpn", "vcp", "vcn", "vbn", "vbp", "cmfba")),
)
ARRAYS_ABOVE = "XGM2"

# Both arrays side by side in their row, from the left: nets, half-unit key and the cells that
# drive the node
ARRAYS = {
    "b": (("lpp", "lpn", "cmfbb"), "c2_half_units", ("XGM2", "XGM3")),
    "a": (("bpp", "bpn", "cmfba"), "c1_half_units", ("XGM3", "XCMA")),
}

# GEOMETRY

CELL_GAP = 3.0
ARRAY_GAP = 8.0
EDGE = 1.0
ACCESS_CLEARANCE = 0.2          # met2 spacing 0.14 and a margin
ACCESS_SPREAD = 2 * PITCH       # between two via stacks of one instance
STACK_MET2 = (0.28, 0.37)


def port_names(cell_name):
    return {"transconductor": GM_PORTS, "transconductor_q": GM_PORTS,
            "cmfb": CMFB_PORTS, "bias_generator": BIAS_PORTS}[cell_name]


def drawn_cells(sized):
    from . import cmfb

    return {
        "transconductor": transconductor.draw(sized),
        "transconductor_q": transconductor.draw(sized, variant="q"),
        "cmfb": cmfb.draw(sized),
        "bias_generator": bias_generator.draw(sized),
    }


def extent(cell):
    """Bounding box of everything a cell draws, its devices' outlines included."""
    shapes = [rect for _, rect in cell.painted] + [device.outline for device in cell.devices.values()]
    box = shapes[0]
    for rect in shapes[1:]:
        box = box.union(rect)
    return box


# PORT ACCESS

def access_points(cell, net, offset, taken, router, wanted):
    """Places for a via stack onto a port, nearest `wanted` first, as (x, y, layer)
    in the top cell: grid x on the port's met1 label (via1 and via2), or along a
    met2 stub that meets the label (via2 only) where the label is only a via."""
    dx, dy = offset
    met2 = [rect for layer, rect in cell.painted if layer == "met2"]
    found = []

    def free(x, y, others):
        stack = Rect.centered(x, y, *STACK_MET2).grown(ACCESS_CLEARANCE)
        if any(stack.overlaps(other) for other in others):
            return False
        return not any(abs(x + dx - other_x) < ACCESS_SPREAD and abs(y + dy - other_y) < 1.5
                       for other_x, other_y, _ in taken)

    for label_net, layer, rect in cell.labels:
        if label_net != net or layer != "met1":
            continue
        y = snap((rect.y0 + rect.y1) / 2)
        first = int((rect.x0 + dx + 0.3 - router.x0) // PITCH) + 1
        last = int((rect.x1 + dx - 0.3 - router.x0) // PITCH)
        for i in range(first, last + 1):
            x = router.point(i, 0)[0] - dx
            if free(x, y, met2):
                found.append((snap(x + dx), snap(y + dy), "met1"))

        # stubs that the label's via joins
        for stub in met2:
            if not stub.touches(rect) or stub.height < stub.width:
                continue
            joined = [other for other in met2 if other.touches(stub)]
            others = [other for other in met2 if other not in joined]
            x = snap((stub.x0 + stub.x1) / 2)
            steps = int((stub.height - STACK_MET2[1]) / 0.05)
            for step in range(steps + 1):
                y = snap(stub.y0 + STACK_MET2[1] / 2 + step * 0.05)
                if free(x, y, others):
                    found.append((snap(x + dx), snap(y + dy), "met2"))
    if not found:
        raise LayoutError(f"{cell.name}: no free place for a via stack on {net}")
    return sorted(found, key=lambda point: (point[2] != "met1", abs(point[0] - wanted)))


# FLOORPLAN

class Floorplan:
    def __init__(self, sized):
        self.sized = sized
        self.biquad = sized["biquad"]
        self.cells = drawn_cells(sized)
        self.extents = {name: extent(cell) for name, cell in self.cells.items()}
        self.cell = Cell(CELL)
        self.offsets = {}
        self.arrays = {}
        self.ring_ports = set()
        self.stacks = {}

    def place(self):
        y = 0.0
        for instance in INSTANCES:
            box = self.extents[instance.cell]
            dx = snap(-(box.x0 + box.x1) / 2)
            dy = snap(y - box.y0)
            self.offsets[instance.name] = (dx, dy)
            y = snap(y + box.height + CELL_GAP)
            if instance.name == ARRAYS_ABOVE:
                y = self.place_arrays(y)
        top = y - CELL_GAP
        half = max(box.width for box in self.extents.values()) / 2
        for array in self.arrays.values():
            half = max(half, -array.bounds.x0, array.bounds.x1)
        self.column = Rect(-half, 0.0, half, top)

    def place_arrays(self, y):
        """Both arrays side by side and centred, each left bus on the routing grid; returns the
        height above them where the next cell may start."""
        unit = self.biquad["capacitor_unit_side"]
        miller, hold = self.biquad["cmfb_miller_units"], self.biquad["cmfb_hold_units"]
        probes = {name: draw_array(Cell("probe"), name, unit, self.biquad[key], miller, hold, nets, 0.0, 0.0)
                  for name, (nets, key, _) in ARRAYS.items()}
        total = sum(probe.bounds.width for probe in probes.values()) + ARRAY_GAP * (len(probes) - 1)
        left = -total / 2
        top = y
        for name, (nets, key, _) in ARRAYS.items():
            bounds = probes[name].bounds
            bus = math.ceil((left - bounds.x0 + left_bus_offset()) / PITCH - 1e-6) * PITCH
            x = snap(bus - left_bus_offset())
            self.arrays[name] = draw_array(self.cell, name, unit, self.biquad[key], miller, hold,
                                           nets, x, snap(y - bounds.y0), grid=PITCH)
            left = self.arrays[name].bounds.x1 + ARRAY_GAP
            top = max(top, self.arrays[name].bounds.y1)
        return snap(top + CELL_GAP)

    def instance_box(self, name):
        instance = next(item for item in INSTANCES if item.name == name)
        dx, dy = self.offsets[name]
        return self.extents[instance.cell].moved(dx, dy)

    def area(self):
        box = self.column
        for array in self.arrays.values():
            box = box.union(array.bounds)
        return box.grown(EDGE)

    # ROUTING

    def terminals(self, router):
        """Add every port's terminal to the router, trying its places in turn."""
        found = []
        for instance in INSTANCES:
            cell = self.cells[instance.cell]
            offset = self.offsets[instance.name]
            box = self.instance_box(instance.name)
            taken = []
            for port, net in zip(port_names(instance.cell), instance.nets):
                wanted = box.x1 if net not in ("vdd", "vss") else (box.x0 + box.x1) / 2
                for x, y, layer in access_points(cell, port, offset, taken, router, wanted):
                    terminal = Terminal(net, "met3", x, y)
                    try:
                        router.add_terminal(terminal)
                    except LayoutError:
                        continue
                    break
                else:
                    raise LayoutError(f"{instance.name}.{port}: every via stack place is crowded")
                label = next(rect for name, _, rect in cell.labels if name == port)
                if label.height < 0.32:
                    self.ring_ports.add((instance.name, port))
                self.stacks[(instance.name, port)] = layer
                taken.append((x, y, layer))
                found.append((instance.name, port, terminal))

        # array terminals on grid nodes inside each bus, past the ring
        for array in self.arrays.values():
            for net, shapes in array.terminals.items():
                layer, rect = shapes[0]
                if rect.width > rect.height:
                    i = math.ceil((rect.x0 + 0.3 - router.x0) / PITCH - 1e-6)
                    j = round(((rect.y0 + rect.y1) / 2 - router.y0) / PITCH)
                else:
                    i = round(((rect.x0 + rect.x1) / 2 - router.x0) / PITCH)
                    j = math.floor((rect.y1 - 0.3 - router.y0) / PITCH + 1e-6)
                x, y = router.point(i, j)
                if not (rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1):
                    raise LayoutError(f"array {array.name}: no grid node inside its {net} terminal")
                terminal = Terminal(net, layer, x, y)
                router.add_terminal(terminal)
                found.append((array.name, net, terminal))

        router.add_ports(PORT_EDGES)
        return found

    def route(self):
        router = Router(self.area())
        for array in self.arrays.values():
            router.block_area(array.keep_out)
            for net, shapes in array.terminals.items():
                for layer, rect in shapes:
                    router.block(layer, rect, net)
        self.placed = self.terminals(router)

        # pairs first, on the straightest tracks
        paired = [net for pair in PAIRS for net in pair]
        for first, second in PAIRS:
            router.pair(first, second)
        others = sorted((net for net in router.terminals if net not in paired),
                        key=lambda net: len(router.terminals[net]))
        for net in paired + others:
            if len(router.terminals[net]) > 1:
                router.route(net)
        for first, second in PAIRS:
            router.match(first, second)
        self.router = router
        return router

    def pair_lengths(self):
        return {pair: tuple(self.router.length(net) for net in pair) for pair in PAIRS}

    # DRAWING

    def draw(self):
        self.place()
        self.route()
        for instance in INSTANCES:
            dx, dy = self.offsets[instance.name]
            self.cell.tcl(f"box position {um(dx)} {um(dy)}",
                          f"getcell {instance.cell} child 0 0",
                          f"identify {instance.name}")
        for where, port, terminal in self.placed:
            if where.startswith("X"):
                along = "y" if (where, port) not in self.ring_ports else "x"
                self.cell.stack(terminal.x, terminal.y, self.stacks[(where, port)], "met3",
                                along=along)
        self.router.draw(self.cell)

        # ports on the edges, checked in order
        for net in PORTS:
            self.cell.label(net, *self.router.port_label(net),
                            use={"vdd": "power", "vss": "ground"}.get(net))
        order = clockwise_ports([label for label in self.cell.labels if label[0] in PORTS],
                                self.boundary())
        if order != list(PORTS):
            raise LayoutError(f"ports read {', '.join(order)} clockwise from the bottom-left "
                              f"corner, not {', '.join(PORTS)}")
        return self.cell

    def boundary(self):
        """Bounding box of the biquad as drawn: its instances and its own shapes."""
        box = extent(self.cell) if self.cell.painted else None
        for instance in INSTANCES:
            placed = self.instance_box(instance.name)
            box = placed if box is None else box.union(placed)
        return box


# ENTRY POINTS

def draw(sized):
    return Floorplan(sized).draw()


def build_cell(design_path="designs/biquad.json", root="build"):
    """Build ROOT/gds/biquad.gds; the cells it places must be built already."""
    root = Path(root)
    try:
        floorplan = Floorplan(design.load(design_path))
        cell = floorplan.draw()
    except (design.DesignError, LayoutError):
        (root / "gds" / f"{CELL}.gds").unlink(missing_ok=True)
        (root / "layout" / f"{CELL}.mag").unlink(missing_ok=True)
        raise
    cell.search_path.append("../layout")
    built = build(cell, root)
    built.floorplan = floorplan
    return built
