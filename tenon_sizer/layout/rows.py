from dataclasses import dataclass, field
from pathlib import Path

from .. import design
from .magic import Cell, LayoutError, Rect, build, snap

# GEOMETRY

DEVICE_GAP = 1.0
RING_MARGIN = 1.5
TAP_WIDTH = 0.29
WELL_GAP = 1.5
WIRE = 0.32
BRIDGE = 0.23
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.6
STUB_CLEARANCE = 0.6
SPAN_GAP = 0.8
FEED_STEP = 0.05
LETTERS = design.LETTERS


def fits(first, second):
    return first[1] + SPAN_GAP <= second[0] or second[1] + SPAN_GAP <= first[0]


def union(shapes):
    joined = shapes[0]
    for shape in shapes[1:]:
        joined = joined.union(shape)
    return joined


def around(wanted, steps, signs):
    """Snapped x from `wanted` outwards in FEED_STEP, each step tried in the order of `signs`."""
    for step in range(steps):
        for sign in signs:
            yield snap(wanted + sign * step * FEED_STEP)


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
    `middle` is the way ("up" or "down") its inner nodes go where they need a channel.
    `index` picks the chain's name among the group's devices. `part`, when given, draws only the
    chain's devices from the first index up to the second (A is 0; past the end is the end), so that
    a long chain can be split over two rows; the nodes where it is split go to a channel of each row."""

    group: str
    top: str
    bottom: str
    left: str
    gate: str
    gate_side: str
    middle: str
    index: int = 0
    part: tuple | None = None


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    nf: int
    x: float
    row: str
    columns: list
    gate: str
    gate_side: str
    gate_channel: str | None
    sketch: object
    mos: object = None


@dataclass
class Pin:
    net: str
    x: float
    channel: str
    side: str
    source: tuple
    track: str


@dataclass
class Channel:
    name: str
    x0: float
    x1: float
    rails: set
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    y0: float = 0.0

    @property
    def height(self):
        count = max(self.tracks.values(), default=0) + 1
        return 2 * CHANNEL_MARGIN + (count - 1) * TRACK_PITCH

    def track_y(self, track):
        return snap(self.y0 + CHANNEL_MARGIN + self.tracks[track] * TRACK_PITCH)


# TRACKS

def no_twin(track):
    return None


def assign_tracks(channel, mirror=no_twin):
    """Constrained left-edge assignment, from the bottom track up.

    A net whose stub rises from below next to another net's stub coming down
    from above must take the lower track. `mirror` names the track that may
    share a level with a given one (None for none).
    """
    spans = {}
    for pin in channel.pins:
        low, high = spans.get(pin.track, (pin.x, pin.x))
        spans[pin.track] = (min(low, pin.x), max(high, pin.x))
    for track in spans:
        if track in channel.rails:
            spans[track] = (channel.x0, channel.x1)

    lower = {track: set() for track in spans}
    for rising in channel.pins:
        for falling in channel.pins:
            if (rising.side == "below" and falling.side == "above"
                    and rising.track != falling.track
                    and abs(rising.x - falling.x) < STUB_CLEARANCE):
                lower[falling.track].add(rising.track)

    # a net and its mirror image share a track where they fit side by side
    pairs = {}
    for track in spans:
        twin = mirror(track)
        together = twin in spans and fits(spans[track], spans[twin])
        pairs[track] = (track, twin) if together else (track,)

    placed, level = set(), 0
    remaining = set(spans)
    while remaining:
        ready = sorted((track for track in remaining
                        if all(lower[member] <= placed for member in pairs[track])),
                       key=lambda track: (min(spans[member][0] for member in pairs[track]), track))
        chosen = []
        for track in ready:
            members = [member for member in pairs[track] if member not in chosen]
            if members and all(fits(spans[member], spans[other])
                               for member in members for other in chosen):
                chosen += members
        if not chosen:
            raise LayoutError(f"channel {channel.name}: the stubs of {sorted(remaining)} "
                              "cross; no track order fits")
        for track in chosen:
            channel.tracks[track] = level
        placed |= set(chosen)
        remaining -= set(chosen)
        level += 1


# FLOORPLAN

class RowFloorplan:
    """Rows of devices between horizontal met1 channels, inside a substrate ring
    below and a well ring above.

    Every terminal reaches its channel by a via1 and a vertical met2 stub, so
    met2 crosses devices and rings freely; nets that span rows cross in met2 too.
    `zone_names` lists channels c* and rows from the bottom up, and `rails` the
    channels each supply net runs the full width of.
    """

    def __init__(self, name, groups, zone_names, rails):
        self.groups = groups
        self.zone_names = zone_names
        self.rails = rails
        self.devices = {}
        self.channels = {}
        self.feeds = []
        self.zones = {}
        self.track_rects = {}
        self.sketches = Cell("sketch")
        self.cell = Cell(name)

    def group(self, key):
        if key not in self.groups:
            raise LayoutError(f"design has no {self.cell.name} group {key!r}")
        return self.groups[key]

    def core_width(self, kind, w, l, nf):
        probe = f"probe{len(self.sketches.devices)}"
        return self.sketches.mos(kind, probe, 0, 0, w, l, nf).core_width

    # PINS AND FEEDTHROUGHS

    def track_name(self, net, channel, x):
        """The track a pin of `net` at x joins in `channel`."""
        return net

    def pin(self, net, x, channel, side, source):
        return Pin(net, x, channel, side, source, self.track_name(net, channel, x))

    def side_of(self, channel, row):
        order = self.zone_names
        return "above" if order.index(row) > order.index(channel) else "below"

    def add_channels(self, x0, x1):
        for name in self.zone_names:
            if name.startswith("c"):
                rails = {net for net, where in self.rails.items() if name in where}
                self.channels[name] = Channel(name, x0, x1, rails)

    def collect_columns(self, device):
        for index, (net, channel) in enumerate(device.columns):
            if channel:
                self.channels[channel].pins.append(self.pin(
                    net, device.sketch.column_x(index), channel,
                    self.side_of(channel, device.row), ("column", device.name, index)))

    def stub_zones(self, name, pin):
        """The lowest and highest zone a pin's stub in channel `name` crosses."""
        here = self.zone_names.index(name)
        there = here - 1 if pin.side == "below" else here + 1
        return min(here, there), max(here, there)

    def occupied(self):
        """Every met2 vertical so far as (net, x, lowest zone, highest zone)."""
        spans = []
        for name, channel in self.channels.items():
            for pin in channel.pins:
                if pin.source[0] == "feed":
                    continue
                low, high = self.stub_zones(name, pin)
                spans.append((pin.net, pin.x, low, high))
        for net, x, low, high in self.feeds:
            spans.append((net, x, self.zone_names.index(low), self.zone_names.index(high)))
        return spans

    def feed(self, net, low, high, candidates):
        """Join a net's tracks in channels `low` and `high` by a met2 vertical at
        the first of the candidate x that is free."""
        first, last = self.zone_names.index(low), self.zone_names.index(high)
        spans = self.occupied()
        for x in candidates:
            # a stub of the same net may share the x but come no closer
            if all(abs(x - spot) >= STUB_CLEARANCE or top < first or bottom > last
                   or (other == net and abs(x - spot) < 1e-6)
                   for other, spot, bottom, top in spans):
                self.feeds.append((net, x, low, high))
                self.channels[low].pins.append(self.pin(net, x, low, "above", ("feed", high)))
                self.channels[high].pins.append(self.pin(net, x, high, "below", ("feed", low)))
                return x
        raise LayoutError(f"no free x for {net} from {low} to {high}")

    # PLAN

    def stack_zones(self, heights):
        """Give every zone its y span from the bottom up; rows take `heights`."""
        y = 0.0
        for name in self.zone_names:
            height = self.channels[name].height if name in self.channels else heights[name]
            self.zones[name] = (snap(y), snap(y + height))
            if name in self.channels:
                self.channels[name].y0 = snap(y)
            y += height

    # DRAWING

    def draw_device(self, device, low, high):
        device.mos = self.cell.mos(device.kind, device.name, device.x, snap((low + high) / 2),
                                   device.w, device.l, device.nf,
                                   gate_top=device.gate_side == "top",
                                   gate_bottom=device.gate_side == "bottom")

    def bridge(self, left, right):
        """Join the facing columns of two neighbours in met1."""
        start, end = left.column(left.nf), right.column(0)
        y = left.diffusion_y
        self.cell.rect("met1", Rect(start.x0, y - BRIDGE / 2, end.x1, y + BRIDGE / 2))

    def draw_rings(self, nmos, pmos):
        substrate = self.cell.ptap_ring(nmos, tap_width=TAP_WIDTH, metal_width=TAP_WIDTH)
        well = self.cell.ntap_ring(pmos, tap_width=TAP_WIDTH, metal_width=TAP_WIDTH)
        return substrate, well

    def terminal(self, pin):
        """Where a pin's stub starts, and the direction of its via there (None: no via)."""
        kind = pin.source[0]
        if kind == "column":
            return self.devices[pin.source[1]].mos.diffusion_y, "y"
        if kind == "gate":
            device = self.devices[pin.source[1]]
            return device.mos.gate(pin.source[2], device.gate_side).center[1], "x"
        other = pin.source[1]
        return self.channels[other].track_y(self.track_name(pin.net, other, pin.x)), None

    def draw_channel(self, channel):
        ends = {}
        for pin in channel.pins:
            low, high = ends.get(pin.track, (pin.x, pin.x))
            ends[pin.track] = (min(low, pin.x), max(high, pin.x))

        # tracks; rails run onto the ring sides
        for track, (low, high) in ends.items():
            y = channel.track_y(track)
            if track in channel.rails:
                rect = self.cell.rect("met1", Rect(channel.x0 - TAP_WIDTH / 2, y - WIRE / 2,
                                                   channel.x1 + TAP_WIDTH / 2, y + WIRE / 2))
            else:
                rect = self.cell.wire("met1", [(low, y), (high, y)], WIRE)[0]
            self.track_rects[(channel.name, track)] = rect

        # stubs; a feedthrough is drawn once, from its lower end
        for pin in channel.pins:
            y = channel.track_y(pin.track)
            self.cell.via("via1", pin.x, y)
            if pin.source[0] == "feed" and pin.side == "below":
                continue
            start, along = self.terminal(pin)
            if along:
                self.cell.via("via1", pin.x, start, along=along)
            self.cell.wire("met2", [(pin.x, start), (pin.x, y)], WIRE)

    def track(self, net, channels):
        """The met1 track of `net` in the first of `channels` that has one."""
        for name in channels:
            if (name, net) in self.track_rects:
                return self.track_rects[(name, net)]
        raise LayoutError(f"net {net} has no track in {', '.join(channels)} to label")


# LISTED ROWS

class ListedRows(RowFloorplan):
    """Rows given as Single and Stack entries and placed from left to right.

    Neighbours in a row of one kind and width with the same gate net and side
    share one met1 gate strap, and the facing columns of a chain are bridged.
    `routes` gives, for each row, the channel ("up" or "down") each net of its
    columns goes to.
    """

    def __init__(self, name, groups, zone_names, rails, rows, routes, row_channels):
        super().__init__(name, groups, zone_names, rails)
        self.rows = rows
        self.row_channels = row_channels
        self.routes = {row: dict(nets) for row, nets in routes.items()}
        self.bridges = []
        self.straps = []

    # PLACEMENT

    def add(self, row, edge, name, group, l, nf, nets, gate, gate_side):
        """Place one device with its left edge at `edge`; returns its right edge."""
        width = self.core_width(group["type"], group["w"], l, nf)
        x = snap(edge + width / 2)
        sketch = self.sketches.mos(group["type"], name, x, 0, group["w"], l, nf,
                                   gate_top=gate_side == "top",
                                   gate_bottom=gate_side == "bottom")
        gate_channel = self.row_channels[row][1 if gate_side == "top" else 0]
        self.devices[name] = Device(name, group["type"], group["w"], l, nf, x, row,
                                    [[net, None] for net in nets], gate, gate_side,
                                    gate_channel, sketch)
        return edge + width

    def place_single(self, row, edge, entry):
        group = self.group(entry.group)
        names = group["devices"]
        if entry.index >= len(names):
            raise LayoutError(f"{self.cell.name}.{entry.group} names {len(names)} devices, "
                              f"not {entry.index + 1}")
        nf = int(group.get("fingers", 1))
        nets = [entry.outer if column % 2 == 0 else entry.inner for column in range(nf + 1)]
        return self.add(row, edge, names[entry.index], group, group["l"], nf, nets,
                        entry.gate, entry.gate_side)

    def place_stack(self, row, edge, entry):
        """Series devices of `units` fingers each, bridged in met1 where facing
        columns share a node; with an even finger count only pairs can be."""
        group = self.group(entry.group)
        names = group["devices"]
        if entry.index >= len(names):
            raise LayoutError(f"{self.cell.name}.{entry.group} names {len(names)} chains, "
                              f"not {entry.index + 1}")
        prefix = names[entry.index]
        lengths = group.get("lengths") or [group["l"]] * int(group.get("series", 1))
        if len(lengths) > len(LETTERS):
            raise LayoutError(f"{self.cell.name}.{entry.group} has {len(lengths)} devices "
                              f"in series; at most {len(LETTERS)} are named")
        if entry.left not in (entry.top, entry.bottom):
            raise LayoutError(f"stack {entry.group} starts at {entry.left}, not at an end")
        units = int(group.get("units", 1))
        nodes = ([entry.top] + [f"r{prefix.lower()}{index}" for index in range(1, len(lengths))]
                 + [entry.bottom])
        order = list(range(len(lengths)))
        if entry.left == entry.bottom:
            order.reverse()
        chain = list(order)
        if entry.part is not None:
            first, stop = entry.part
            if not 0 <= first < min(stop, len(lengths)):
                raise LayoutError(f"{self.cell.name}.{entry.group}: part {entry.part} holds none "
                                  f"of the {len(lengths)} devices of {prefix}")
            order = [index for index in order if first <= index < stop]
        for index in order:
            for node in nodes[index:index + 2]:
                if node not in (entry.top, entry.bottom):
                    self.routes[row][node] = entry.middle

        previous = None
        for index in order:
            position = chain.index(index)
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

    def place_entries(self, row, entries, edge=RING_MARGIN):
        """Place a row's entries from `edge` rightwards; returns the right edge of the last."""
        for entry in entries:
            place = self.place_stack if isinstance(entry, Stack) else self.place_single
            edge = place(row, edge, entry)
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
            below, above = self.row_channels[device.row]
            routes = self.routes[device.row]
            for index, column in enumerate(device.columns):
                net = column[0]
                if (device.name, index) in bridged:
                    continue
                if pieces[net] < 2 and net not in self.rails:
                    continue
                if net not in routes:
                    raise LayoutError(f"{device.name} column {index} on {net} has no route "
                                      f"in row {device.row}")
                column[1] = above if routes[net] == "up" else below

    def find_straps(self):
        """Runs of neighbours in a row that share gate net, side, kind and width."""
        for row in self.rows:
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


# ENTRY POINTS

def build_from_design(name, draw, design_path, root):
    """Draw a cell from the design file and build ROOT/gds/NAME.gds with Magic.

    A design or floorplan error stops before Magic runs; the cell's old GDS and
    .mag are removed then too, so no layout of an earlier design is left behind.
    """
    root = Path(root)
    try:
        cell = draw(design.load(design_path))
    except (design.DesignError, LayoutError):
        (root / "gds" / f"{name}.gds").unlink(missing_ok=True)
        (root / "layout" / f"{name}.mag").unlink(missing_ok=True)
        raise
    return build(cell, root)
