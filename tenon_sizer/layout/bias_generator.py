from dataclasses import dataclass

from .magic import LayoutError, Rect, snap
from .rows import (DEVICE_GAP, FEED_STEP, LETTERS, RING_MARGIN, TAP_WIDTH, WELL_GAP,
                   Device, RowFloorplan, around, assign_tracks, build_from_design, union)

CELL = "bias_generator"
PORTS = ("vdd", "vss", "vbn", "vbp")
PROBES = ("ref", "rs")

# FLOORPLAN

# Zones from the bottom of the cell up: routing channels c*, device rows r*, and
# the gap between the substrate ring (c0 to c2) and the well ring (c3 to c4).
ZONES = ("c0", "r1", "c1", "r2", "c2", "gap", "c3", "r3", "c4")
RAILS = {"vss": ("c0", "c2"), "vdd": ("c3", "c4")}
ROW_CHANNELS = {"r1": ("c0", "c1"), "r2": ("c1", "c2"), "r3": ("c3", "c4")}


@dataclass(frozen=True)
class Single:
    """One device of a group; its columns alternate between the outer and the inner net."""

    group: str
    index: int
    outer: str
    inner: str
    gate: str
    gate_side: str


@dataclass(frozen=True)
class Stack:
    """A series chain, device A at the top net, drawn from `left` to the other end;
    `middle` is the way ("up" or "down") its inner nodes go where they need a channel."""

    group: str
    top: str
    bottom: str
    left: str
    gate: str
    gate_side: str
    middle: str


# Rows from left to right. Neighbours of one kind and width with the same gate
# net and side share one met1 gate strap. The long start-up device sits beside
# the replica and the NMOS master beside the beta multiplier, which evens out
# the widths of the two substrate rows.
ROWS = {
    "r1": (
        Single("startup_inject", 0, "ref", "vdd", "vbp", "top"),
        Stack("replica", "rs", "vss", "vss", "vdd", "top", "down"),
    ),
    "r2": (
        Single("master_n", 0, "vss", "vbn", "vbn", "top"),
        Stack("reference", "ref", "vss", "vss", "ref", "top", "down"),
        Stack("multiplied", "vbp", "rs", "vbp", "ref", "top", "down"),
    ),
    "r3": (
        Single("mirror", 2, "vdd", "vbn", "vbp", "bottom"),
        Single("mirror", 0, "vdd", "vbp", "vbp", "bottom"),
        Single("mirror", 1, "vdd", "ref", "vbp", "bottom"),
    ),
}

# The channel each net of a row's columns goes to
ROUTES = {
    "r1": {"vss": "down", "ref": "up", "vdd": "up", "rs": "up"},
    "r2": {"vss": "up", "vbn": "up", "vbp": "up", "ref": "up", "rs": "down"},
    "r3": {"vdd": "up", "vbp": "down", "ref": "down", "vbn": "down"},
}

# Nets that cross from a lower channel to an upper one, in order of placement
FEEDTHROUGHS = (
    ("vdd", "c1", "c3"),
    ("vbn", "c2", "c3"),
    ("vbp", "c1", "c2"),
    ("vbp", "c2", "c3"),
    ("ref", "c1", "c2"),
    ("ref", "c2", "c3"),
)


class Floorplan(RowFloorplan):
    """Three rows between horizontal met1 channels, left-aligned in the rings."""

    def __init__(self, groups):
        super().__init__(CELL, groups, ZONES, RAILS)
        self.bridges = []
        self.straps = []
        self.routes = {row: dict(routes) for row, routes in ROUTES.items()}

    # PLACEMENT

    def add(self, row, edge, name, group, l, nf, nets, gate, gate_side):
        """Place one device with its left edge at `edge`; returns its right edge."""
        width = self.core_width(group["type"], group["w"], l, nf)
        x = snap(edge + width / 2)
        sketch = self.sketches.mos(group["type"], name, x, 0, group["w"], l, nf,
                                   gate_top=gate_side == "top",
                                   gate_bottom=gate_side == "bottom")
        gate_channel = ROW_CHANNELS[row][1 if gate_side == "top" else 0]
        self.devices[name] = Device(name, group["type"], group["w"], l, nf, x, row,
                                    [[net, None] for net in nets], gate, gate_side,
                                    gate_channel, sketch)
        return edge + width

    def place_single(self, row, edge, entry):
        group = self.group(entry.group)
        names = group["devices"]
        if entry.index >= len(names):
            raise LayoutError(f"bias_generator.{entry.group} names {len(names)} devices, "
                              f"not {entry.index + 1}")
        nf = int(group.get("fingers", 1))
        nets = [entry.outer if column % 2 == 0 else entry.inner for column in range(nf + 1)]
        return self.add(row, edge, names[entry.index], group, group["l"], nf, nets,
                        entry.gate, entry.gate_side)

    def place_stack(self, row, edge, entry):
        """Series devices of `units` fingers each, bridged in met1 where facing
        columns share a node; with an even finger count only pairs can be."""
        group = self.group(entry.group)
        prefix = group["devices"][0]
        lengths = group.get("lengths") or [group["l"]] * int(group.get("series", 1))
        if len(lengths) > len(LETTERS):
            raise LayoutError(f"bias_generator.{entry.group} has {len(lengths)} devices "
                              f"in series; at most {len(LETTERS)} are named")
        if entry.left not in (entry.top, entry.bottom):
            raise LayoutError(f"stack {entry.group} starts at {entry.left}, not at an end")
        units = int(group.get("units", 1))
        nodes = ([entry.top] + [f"r{prefix.lower()}{index}" for index in range(1, len(lengths))]
                 + [entry.bottom])
        for node in nodes[1:-1]:
            self.routes[row][node] = entry.middle
        order = list(range(len(lengths)))
        if entry.left == entry.bottom:
            order.reverse()

        previous = None
        for position, index in enumerate(order):
            left, right = nodes[index], nodes[index + 1]
            if entry.left == entry.bottom:
                left, right = right, left
            if units % 2:
                nets = [left if column % 2 == 0 else right for column in range(units + 1)]
            else:
                outer = right if position % 2 == 0 else left
                inner = left if position % 2 == 0 else right
                nets = [outer if column % 2 == 0 else inner for column in range(units + 1)]
            name = prefix + LETTERS[index]
            edge = self.add(row, edge, name, group, lengths[index], units, nets,
                            entry.gate, entry.gate_side)
            if previous and self.devices[previous].columns[-1][0] == nets[0]:
                self.bridges.append((previous, name))
            previous = name
            edge += DEVICE_GAP
        return edge - DEVICE_GAP

    # ROUTES

    def route_columns(self):
        """Send a column to its row's channel unless a bridge already joins all of its net.

        Of two bridged columns only the left one gets a stub.
        """
        pieces = {}
        for device in self.devices.values():
            for net, _ in device.columns:
                pieces[net] = pieces.get(net, 0) + 1
        for left, right in self.bridges:
            pieces[self.devices[left].columns[-1][0]] -= 1
        for strap in self.straps:
            net = strap[0].gate
            pieces[net] = pieces.get(net, 0) + 1

        bridged = {(right, 0) for _, right in self.bridges}
        for device in self.devices.values():
            below, above = ROW_CHANNELS[device.row]
            routes = self.routes[device.row]
            for index, column in enumerate(device.columns):
                net = column[0]
                if (device.name, index) in bridged:
                    continue
                if pieces[net] < 2 and net not in RAILS:
                    continue
                if net not in routes:
                    raise LayoutError(f"{device.name} column {index} on {net} has no route "
                                      f"in row {device.row}")
                column[1] = above if routes[net] == "up" else below

    def find_straps(self):
        """Runs of neighbours in a row that share gate net, side, kind and width."""
        for row in ROWS:
            run = []
            for device in sorted((device for device in self.devices.values()
                                  if device.row == row), key=lambda device: device.x):
                if run and (device.gate, device.gate_side, device.kind, device.w) != (
                        run[-1].gate, run[-1].gate_side, run[-1].kind, run[-1].w):
                    self.straps.append(run)
                    run = []
                run.append(device)
            if run:
                self.straps.append(run)

    def collect_pins(self):
        for device in self.devices.values():
            self.collect_columns(device)

        # one gate stub per strap, from the finger nearest its middle
        for strap in self.straps:
            middle = (strap[0].sketch.outline.x0 + strap[-1].sketch.outline.x1) / 2
            device, finger = min(((device, finger) for device in strap
                                  for finger in range(device.nf)),
                                 key=lambda pair: abs(pair[0].sketch.finger_x(pair[1]) - middle))
            channel = device.gate_channel
            self.channels[channel].pins.append(self.pin(
                device.gate, device.sketch.finger_x(finger), channel,
                self.side_of(channel, device.row), ("gate", device.name, finger)))

    def feedthrough(self, net, low, high):
        """Join a net's tracks in two channels by a met2 vertical at the free x
        nearest the middle of the closest pair of its pins in the two."""
        lower = [pin.x for pin in self.channels[low].pins if pin.net == net]
        upper = [pin.x for pin in self.channels[high].pins if pin.net == net]

        # a rail reaches every x
        if net in self.channels[low].rails:
            lower = lower or upper
        if net in self.channels[high].rails:
            upper = upper or lower
        if not lower or not upper:
            raise LayoutError(f"{net} has no pin in {low if not lower else high} to feed")
        first, second = min(((a, b) for a in lower for b in upper),
                            key=lambda pair: abs(pair[0] - pair[1]))
        wanted = (first + second) / 2

        least, most = RING_MARGIN / 3, self.width - RING_MARGIN / 3
        candidates = around(wanted, int(self.width / FEED_STEP), (1, -1))
        return self.feed(net, low, high, (x for x in candidates if least <= x <= most))

    # PLAN

    def plan(self):
        widths = []
        for row, entries in ROWS.items():
            edge = RING_MARGIN
            for entry in entries:
                place = self.place_stack if isinstance(entry, Stack) else self.place_single
                edge = place(row, edge, entry)
                edge += DEVICE_GAP
            widths.append(edge - DEVICE_GAP)
        self.width = snap(max(widths) + RING_MARGIN)

        self.find_straps()
        self.route_columns()
        self.add_channels(0.0, self.width)
        self.collect_pins()
        for net, low, high in FEEDTHROUGHS:
            self.feedthrough(net, low, high)
        for channel in self.channels.values():
            assign_tracks(channel)

        heights = {row: max(device.sketch.outline.height for device in self.devices.values()
                            if device.row == row) for row in ROWS}
        heights["gap"] = 2 * TAP_WIDTH + WELL_GAP
        self.stack_zones(heights)

    # DRAWING

    def draw_devices(self):
        for device in self.devices.values():
            self.draw_device(device, *self.zones[device.row])
        for strap in self.straps:
            pads = [device.mos.gate(finger, device.gate_side)
                    for device in strap for finger in range(device.nf)]
            if len(pads) > 1:
                self.cell.rect("met1", union(pads))

    def draw_bridges(self):
        for left_name, right_name in self.bridges:
            left, right = self.devices[left_name].mos, self.devices[right_name].mos
            if abs(left.diffusion_y - right.diffusion_y) > 1e-6:
                raise LayoutError(f"{left_name} and {right_name} differ in height; "
                                  "no straight bridge joins them")
            self.bridge(left, right)

    def draw(self):
        self.draw_devices()
        self.draw_bridges()

        # substrate and well rings
        nmos = Rect(0.0, self.zones["c0"][0], self.width, self.zones["c2"][1])
        pmos = Rect(0.0, self.zones["c3"][0], self.width, self.zones["c4"][1])
        substrate, well = self.draw_rings(nmos, pmos)

        for channel in self.channels.values():
            self.draw_channel(channel)

        # labels
        self.cell.label("vdd", well.sides["top"], "met1", use="power")
        self.cell.label("vss", substrate.sides["bottom"], "met1", use="ground")
        self.cell.label("vbn", self.track("vbn", ("c3",)), "met1")
        self.cell.label("vbp", self.track("vbp", ("c3",)), "met1")
        self.cell.label("ref", self.track("ref", ("c2",)), "met1", port=False)
        self.cell.label("rs", self.track("rs", ("c1",)), "met1", port=False)
        return self.cell


# ENTRY POINTS

def draw(sized):
    """The bias generator cell from a loaded design (tenon_sizer.design.load)."""
    floorplan = Floorplan(sized["bias_generator"])
    floorplan.plan()
    return floorplan.draw()


def build_cell(design_path="designs/biquad.json", root="build"):
    """Build ROOT/gds/bias_generator.gds from the design file."""
    return build_from_design(CELL, draw, design_path, root)
