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
LETTERS = "ABCDEFGH"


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
