from dataclasses import dataclass
from functools import partial

from .magic import LayoutError, Rect, snap
from .rows import (DEVICE_GAP, FEED_STEP, LETTERS, RING_MARGIN, TAP_WIDTH, WELL_GAP,
                   Channel, Device, RowFloorplan, around, assign_tracks, build_from_design, union)

CELL = "transconductor"
Q_CELL = "transconductor_q"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcp", "vcn", "vbn", "vbp", "cmfb")
PROBES = ("srcp", "srcn")

# ZONES

# Zones from the bottom of the cell up: routing channels c*, device rows r*, and
# the gap between the substrate ring and the well ring. The input pair's own
# channels, ib below it and it above it, lie inside r2 within its guard ring.
# Each variant adds its pfet rows above r4.
ZONES = ("c0", "r1", "c1", "r2", "c2", "r3", "c3", "gap", "c4", "r4", "c5")
INNER_CHANNELS = ("ib", "it")
RAILS = {"vss": ("c0", "c1", "c2", "c3"), "vdd": ("c4", "c5", "c6")}
ROW_CHANNELS = {"r1": ("c0", "c1"), "r2": ("c1", "c2"), "r3": ("c2", "c3"), "r4": ("c4", "c5"),
                "r5": ("c5", "c6"), "r6": ("c6", "c7")}
# a port is labelled on its first track in these
LABEL_CHANNELS = ("it", "c4", "c5", "c6", "c7", "c2", "c3")

# NETS

SIDE_TWO_NETS = {"d1": "d2", "x1": "x2", "srcp": "srcn", "inp": "inn", "f1": "f2",
                 "g11": "g12", "g13": "g14", "n1": "n2", "outn": "outp", "b1": "b2"}
MIRROR_NETS = {**SIDE_TWO_NETS, **{two: one for one, two in SIDE_TWO_NETS.items()}}

# Nets a channel carries as one track on each half. Each half joins a rail in
# another channel, so a track across the middle would only take up a level.
HALF_TRACKS = {"c3": ("vdd",)}

# Side-one devices of a row from the centre outwards: group, outer net, inner
# net, the route of each ("up" or "down" to a channel), gate net and gate side.
# Columns alternate between the outer and the inner net, so the wiring holds for
# any finger count.
BOOST_ROW = (
    ("bypass", "vdd", "d1", "down", "down", "vbp", "top"),
    ("boost_source", "b1", "vdd", "down", "down", "bt", "bottom"),
    ("boost_cascode", "g11", "b1", "down", "down", "bt", "bottom"),
)
FOLD_ROW = (
    ("fold", "vdd", "f1", "down", "down", "vbp", "bottom"),
    ("cascode_p", "outn", "f1", "down", "down", "g11", "bottom"),
)
LOAD = ("boost_load_p", "vdd", "g13", "down", "down", "vbp", "bottom")
NMOS_ROW = (
    ("sink", "n1", "vss", "up", "down", "cmfb", "bottom"),
    ("cascode_n", "outn", "n1", "up", "up", "g13", "top"),
    ("boost_n", "vss", "g13", "down", "up", "n1", "top"),
    ("boost_load_n", "vss", "g11", "down", "up", "vbn", "bottom"),
    ("boost_cap", "vss", "vss", "down", "down", "g11", "top"),
    ("boost_pair", "b1", "bt", "up", "up", "f1", "top"),
    ("boost_tail", "vss", "bt", "down", "up", "vbn", "bottom"),
)
# Groups drawn as one device of `series` gates in series on one diffusion: the columns between the
# gates are the chain's inner nodes and join no channel
SERIES = ("boost_source",)
# The clamp sits next to the pair's guard ring, because each of its devices joins g11 and g12 and
# the wires between the halves load the booster's outputs
TAILS = (
    ("boost_clamp", "g12", "g11", "up", "up", "g11", "top"),
    ("tail", "vss", "srcp", "down", "down", "vbn", "top"),
)

# The plain cell draws its divider at the centre of r5, inside the fold row.
PLAIN_DIVIDER_ROW = (
    ("tuning_dump", "d1", "dump", "down", "up", "vcp", "top"),
    ("tuning_pass", "f1", "d1", "down", "down", "vcn", "top"),
)

# The q variant's pass device is one pfet of one finger per unit, and its dump
# device has as many fingers, so each takes most of a row: the pass device leads
# r5 and the dump device r6. The outermost pass column is on the fold node, next
# to the fold device, and the rest alternate d1 and dump from there, which gives
# f1 one unit and dump the others, all adjacent and drawn alike. LVS merges the
# parallel dump fingers.
#
# The dump device's columns start from dump, so that each meets the pass column
# under it in c6 on the same net. This needs both devices of one length, as the
# design has them; otherwise the stubs in c6 may cross and planning stops.
DIVIDER = ("tuning_pass", "tuning_dump")
Q_PASS = ("tuning_pass", "dump", "d1", "up", "up", "vcn", "top")
Q_DUMP = ("tuning_dump", "dump", "d1", "down", "down", "vcp", "top")
FOLD_COLUMN = ("f1", "down")
MAX_UNITS = 8  # M5 and M5B to M5H in the netlist

# Side-one nets that cross device rows, from the lower channel to the upper one;
# each crosses at the free x nearest its pin in the lower channel that lies
# closest to its pins in the upper one. On side two the crossing starts from the
# mirror image of side one's pin where the twin net has a pin there. A net
# common to both halves crosses once on each, from its pins on that half.
FEEDTHROUGHS = (
    ("d1", "c2", "c4"),
    ("g11", "c2", "c3"),
    ("outn", "c3", "c5"),
    ("g11", "c3", "c4"),
    ("g11", "c4", "c5"),
    ("g13", "c3", "c5"),
    ("b1", "c3", "c4"),
    ("bt", "c3", "c4"),
    ("f1", "c3", "c5"),
)


# VARIANTS

@dataclass(frozen=True)
class Variant:
    cell: str
    zones: tuple
    pmos_rows: dict
    feedthroughs: tuple
    divided: bool


PLAIN = Variant(CELL, ZONES + ("r5", "c6"),
                {"r4": BOOST_ROW, "r5": PLAIN_DIVIDER_ROW + FOLD_ROW + (LOAD,)},
                FEEDTHROUGHS + (("d1", "c4", "c5"),), False)
Q = Variant(Q_CELL, ZONES + ("r5", "c6", "r6", "c7"),
            {"r4": BOOST_ROW, "r5": (Q_PASS,) + FOLD_ROW, "r6": (Q_DUMP, LOAD)},
            tuple(feed for feed in FEEDTHROUGHS if feed[0] != "g13")
            + (("g13", "c3", "c6"), ("d1", "c4", "c6"), ("vbp", "c5", "c6")), True)
VARIANTS = {"plain": PLAIN, "q": Q}


def side_net(net, side):
    return MIRROR_NETS.get(net, net) if side else net


def mirror_track(track):
    net, halved, half = track.partition(".")
    if halved:
        return f"{net}.{'left' if half == 'right' else 'right'}"
    return MIRROR_NETS.get(track)


def column_nets(outer, inner, nf, side):
    """Nets of columns 0 to nf; column 0 is outermost on side one and innermost on side two."""
    return [outer if (j if side == 0 else nf - j) % 2 == 0 else inner for j in range(nf + 1)]


def divider_nets(outer, inner, units, side):
    """Nets of the divider pass device's columns 0 to units, ordered as in column_nets,
    with the fold column outermost."""
    nets = [FOLD_COLUMN[0]] + [inner if j % 2 else outer for j in range(1, units + 1)]
    return nets[::-1] if side else nets


def series_nets(outer, inner, count, side):
    """Columns of a series chain of `count` gates: its two ends and None for each inner node,
    ordered as in column_nets."""
    nets = [outer] + [None] * (count - 1) + [inner]
    return nets if side == 0 else nets[::-1]


def divider_units(sized):
    """Units of the q divider from the design's biquad.q_split, which must be [1, n]."""
    split = sized.get("biquad", {}).get("q_split")
    if (not isinstance(split, (list, tuple)) or len(split) != 2 or split[0] != 1
            or split[1] not in range(1, MAX_UNITS + 1)):
        raise LayoutError(f"the q divider is drawn for a q_split of [1, n] with n up to "
                          f"{MAX_UNITS}, not {split!r}")
    return int(split[1])


# FLOORPLAN

class Floorplan(RowFloorplan):
    """Rows of devices between horizontal met1 channels, mirrored about x = 0,
    with the input pair in a guard ring of its own."""

    def __init__(self, groups, variant=PLAIN, units=1):
        super().__init__(variant.cell, groups, variant.zones, RAILS)
        self.variant = variant
        self.units = units
        self.pair_dummies = []
        self.pair_names = set()
        if variant.divided and int(self.group("tuning_pass").get("fingers", 1)) != 1:
            raise LayoutError("the q divider draws pass units of one finger each")

    # PLACEMENT

    def add(self, name, kind, w, l, nf, x, row, columns, gate, gate_side, gate_channel):
        # A sketch is the device at y = 0, for its x geometry before rows have heights.
        sketch = self.sketches.mos(kind, name, snap(x), 0, w, l, nf,
                                   gate_top=gate_side == "top", gate_bottom=gate_side == "bottom")
        device = Device(name, kind, w, l, nf, sketch.x, row, columns, gate, gate_side,
                        gate_channel, sketch)
        self.devices[name] = device
        return device

    def fingers(self, key):
        group = self.group(key)
        if key in SERIES:
            if int(group.get("fingers", 1)) != 1:
                raise LayoutError(f"{key} is drawn as one series chain of one finger per device")
            return int(group["series"])
        nf = int(group.get("fingers", 1))
        return nf * self.units if key in DIVIDER else nf

    def place_row(self, row, entries, edge=DEVICE_GAP / 2):
        """Place side-one devices from `edge` outwards and mirror them; returns the outer edge."""
        below, above = ROW_CHANNELS[row]
        for key, outer, inner, outer_route, inner_route, gate, gate_side in entries:
            group = self.group(key)
            nf = self.fingers(key)
            width = self.core_width(group["type"], group["w"], group["l"], nf)
            offset = edge + width / 2
            edge += width + DEVICE_GAP
            routes = {outer: outer_route, inner: inner_route}
            nets = column_nets
            if self.variant.divided and key == "tuning_pass":
                routes[FOLD_COLUMN[0]] = FOLD_COLUMN[1]
                nets = divider_nets
            elif key in SERIES:
                routes[None] = None
                nets = series_nets
            for side, sign in ((0, -1), (1, 1)):
                columns = [(side_net(net, side), above if routes[net] == "up" else below)
                           if routes[net] else (None, None)
                           for net in nets(outer, inner, nf, side)]
                self.add(group["devices"][side], group["type"], group["w"], group["l"], nf,
                         sign * offset, row, columns, side_net(gate, side), gate_side,
                         above if gate_side == "top" else below)
        return edge - DEVICE_GAP

    def place_degeneration(self):
        """The resistor chain srcp to mid to srcn, mid at the centre, gates on vdd."""
        group = self.group("degeneration")
        lengths = group["lengths"]
        count = len(lengths)
        if count > len(LETTERS):
            raise LayoutError(f"degeneration has {count} devices; at most {len(LETTERS)} are named")
        nets = ["srcp"] + [f"rp{index}" for index in range(1, count)] + ["mid"]
        mirror = {"srcp": "srcn", "mid": "mid"}
        mirror.update({f"rp{index}": f"rn{count - index}" for index in range(1, count)})
        edge = DEVICE_GAP / 2
        for index in reversed(range(count)):
            width = self.core_width(group["type"], group["w"], lengths[index], 1)
            offset = edge + width / 2
            edge += width + DEVICE_GAP
            outer = (nets[index], "c1" if index == 0 else None)
            inner = (nets[index + 1], None)
            self.add(group["devices"][0] + LETTERS[index], group["type"], group["w"],
                     lengths[index], 1, -offset, "r1", [outer, inner], "vdd", "bottom", "c0")
            self.add(group["devices"][1] + LETTERS[index], group["type"], group["w"],
                     lengths[index], 1, offset, "r1",
                     [(mirror[net], channel) for net, channel in (inner, outer)],
                     "vdd", "bottom", "c0")
        return edge - DEVICE_GAP

    def place_pair(self):
        """One row: dummies, then ABBA, then dummies; returns its half width."""
        group = self.group("input_pair")
        if group["series"] != 2 or group.get("fingers", 1) != 1:
            raise LayoutError("the ABBA row draws an input pair of two series halves "
                              "of one finger each")
        kind, w, l = group["type"], group["w"], group["l"]
        first, second = group["devices"]
        halves = [
            (f"{first}A", ("d1", "c2"), ("x1", "ib"), "inp"),
            (f"{second}A", ("d2", "c2"), ("x2", "ib"), "inn"),
            (f"{second}B", ("x2", "ib"), ("srcn", "c1"), "inn"),
            (f"{first}B", ("x1", "ib"), ("srcp", "c1"), "inp"),
        ]
        dummies = int(group["dummies"])
        slots = [None] * dummies + halves + [None] * dummies
        width = self.core_width(kind, w, l, 1)
        pitch = width + DEVICE_GAP
        middle = (len(slots) - 1) / 2
        for index, slot in enumerate(slots):
            x = (index - middle) * pitch
            if slot is None:
                dummy = self.add(f"{first}{second}D{index}", kind, w, l, 1, x, "r2",
                                 [("vss", None), ("vss", None)], "vss", "top", None)
                self.pair_dummies.append(dummy)
                self.pair_names.add(dummy.name)
            else:
                name, left, right, gate = slot
                self.add(name, kind, w, l, 1, x, "r2", [left, right], gate, "top", "it")
                self.pair_names.add(name)
        return middle * pitch + width / 2

    def in_pair(self, device):
        return device.name in self.pair_names

    # PINS AND FEEDTHROUGHS

    def track_name(self, net, channel, x):
        """The track a pin at x joins: its net, or the net's track on that half."""
        if net in HALF_TRACKS.get(channel, ()):
            return f"{net}.{'right' if x > 0 else 'left'}"
        return net

    def side_of(self, channel, row):
        if channel in INNER_CHANNELS:
            return "above" if channel == "ib" else "below"
        return super().side_of(channel, row)

    def collect_pins(self):
        for device in self.devices.values():
            self.collect_columns(device)

            # the gate stub leaves from the outermost finger, so the halves stay mirrored
            if device.gate_channel:
                finger = device.nf - 1 if device.x > 0 else 0
                self.channels[device.gate_channel].pins.append(self.pin(
                    device.gate, device.sketch.finger_x(finger), device.gate_channel,
                    self.side_of(device.gate_channel, device.row),
                    ("gate", device.name, finger)))

        # guard ring to the vss rails on both sides
        for dummy in self.pair_dummies:
            self.channels["c1"].pins.append(
                self.pin("vss", dummy.x, "c1", "above", ("guard", "bottom")))
            self.channels["c2"].pins.append(
                self.pin("vss", dummy.x, "c2", "below", ("guard", "top")))

    def stub_zones(self, name, pin):
        if name in INNER_CHANNELS:
            return ZONES.index("r2"), ZONES.index("r2")
        return super().stub_zones(name, pin)

    def feedthrough(self, net, low, high, wanted):
        """Join a net's tracks in two channels by a met2 vertical at the free x
        nearest `wanted`, trying the outer side first so the halves stay mirrored."""
        limit = self.half_width - RING_MARGIN / 3
        outwards = -1 if wanted < 0 else 1
        candidates = around(wanted, int(2 * limit / FEED_STEP), (outwards, -outwards))
        return self.feed(net, low, high, (x for x in candidates if abs(x) <= limit))

    # PLAN

    def plan(self):
        degeneration_half = self.place_degeneration()
        pair_half = self.place_pair()
        self.guard_half_width = pair_half + RING_MARGIN
        tail_half = self.place_row("r2", TAILS, self.guard_half_width + TAP_WIDTH + DEVICE_GAP)
        cascode_half = self.place_row("r3", NMOS_ROW)
        pmos_halves = [self.place_row(row, entries)
                       for row, entries in self.variant.pmos_rows.items()]
        self.half_width = snap(max(degeneration_half, tail_half, cascode_half, *pmos_halves)
                               + RING_MARGIN)

        # channels and tracks
        self.add_channels(-self.half_width, self.half_width)
        for name in INNER_CHANNELS:
            self.channels[name] = Channel(name, -self.guard_half_width,
                                          self.guard_half_width, set())
        self.collect_pins()
        crossings = {}
        for side in (0, 1):
            for net, low, high in self.variant.feedthroughs:
                net = side_net(net, side)
                pins, targets = ([pin.x for pin in self.channels[channel].pins if pin.net == net
                                  and (net in MIRROR_NETS or (pin.x > 0) == (side == 1))]
                                 for channel in (low, high))
                nearest = min(pins, key=lambda x: min((abs(x - target) for target in targets),
                                                      default=0))
                twin = crossings.get((MIRROR_NETS.get(net), low, high))
                wanted = next((x for x in pins if twin is not None and abs(x + twin) < 1e-6),
                              nearest)
                crossings[(net, low, high)] = wanted
                self.feedthrough(net, low, high, wanted)
        for sign in (-1, 1):
            self.feedthrough("vdd", "c0", "c4", sign * (self.half_width - RING_MARGIN / 2))
        for channel in self.channels.values():
            assign_tracks(channel, mirror=mirror_track)

        # heights
        heights = {}
        for row in (zone for zone in self.zone_names if zone.startswith("r") and zone != "r2"):
            heights[row] = max(device.sketch.outline.height
                               for device in self.devices.values() if device.row == row)
        pair_height = max(device.sketch.outline.height
                          for device in self.devices.values() if self.in_pair(device))
        guard_height = (self.channels["ib"].height + pair_height
                        + self.channels["it"].height + 2 * TAP_WIDTH)
        heights["r2"] = max([guard_height] + [device.sketch.outline.height
                                              for device in self.devices.values()
                                              if device.row == "r2"])
        heights["gap"] = 2 * TAP_WIDTH + WELL_GAP

        self.stack_zones(heights)

        # inside the guard ring
        bottom = snap(sum(self.zones["r2"]) / 2 - guard_height / 2 + TAP_WIDTH)
        self.channels["ib"].y0 = bottom
        self.pair_row = (snap(bottom + self.channels["ib"].height),
                         snap(bottom + self.channels["ib"].height + pair_height))
        self.channels["it"].y0 = self.pair_row[1]
        self.guard_inner = Rect(-self.guard_half_width, bottom, self.guard_half_width,
                                snap(self.pair_row[1] + self.channels["it"].height))

    # DRAWING

    def draw_devices(self):
        for device in self.devices.values():
            low, high = self.pair_row if self.in_pair(device) else self.zones[device.row]
            self.draw_device(device, low, high)
            if device.nf > 1:
                pads = [device.mos.gate(index, device.gate_side) for index in range(device.nf)]
                self.cell.rect("met1", union(pads))

    def draw_bridges(self):
        """Join the facing columns of neighbours in the degeneration chain."""
        row = sorted((device for device in self.devices.values() if device.row == "r1"),
                     key=lambda device: device.x)
        for left, right in zip(row, row[1:]):
            if left.columns[-1][0] != right.columns[0][0]:
                raise LayoutError(f"{left.name} and {right.name} share no node")
            self.bridge(left.mos, right.mos)

    def guard_metal(self, which):
        """A side of the guard ring's met1, known before the ring is drawn."""
        metal = self.guard_inner.grown(TAP_WIDTH)
        if which == "bottom":
            return Rect(metal.x0, metal.y0, metal.x1, self.guard_inner.y0)
        if which == "top":
            return Rect(metal.x0, self.guard_inner.y1, metal.x1, metal.y1)
        return metal

    def draw_dummies(self):
        """Cover each end's dummies in met1 out to the guard ring: gate, source and drain on vss."""
        metal = self.guard_metal("outer")
        for end in (-1, 1):
            shapes = []
            for dummy in self.pair_dummies:
                if dummy.x * end > 0:
                    shapes += [dummy.mos.column(0), dummy.mos.column(1), dummy.mos.gate(0, "top")]
            if not shapes:
                continue
            block = union(shapes)
            if end < 0:
                block = Rect(metal.x0, block.y0, block.x1, block.y1)
            else:
                block = Rect(block.x0, block.y0, metal.x1, block.y1)
            self.cell.rect("met1", block)

    def terminal(self, pin):
        if pin.source[0] == "guard":
            return self.guard_metal(pin.source[1]).center[1], "x"
        return super().terminal(pin)

    def draw(self):
        self.draw_devices()
        self.draw_bridges()
        self.draw_dummies()

        # input pair guard ring
        self.cell.ptap_ring(self.guard_inner, tap_width=TAP_WIDTH, metal_width=TAP_WIDTH)

        # substrate and well rings
        nmos = Rect(-self.half_width, self.zones["c0"][0], self.half_width, self.zones["c3"][1])
        pmos = Rect(-self.half_width, self.zones["c4"][0], self.half_width,
                    self.zones[self.zone_names[-1]][1])
        substrate, well = self.draw_rings(nmos, pmos)

        for channel in self.channels.values():
            self.draw_channel(channel)

        # labels
        rings = {"vdd": well.sides["top"], "vss": substrate.sides["bottom"]}
        uses = {"vdd": "power", "vss": "ground"}
        for net in PORTS:
            rect = rings.get(net) or self.track(net, LABEL_CHANNELS)
            self.cell.label(net, rect, "met1", use=uses.get(net))
        for net in PROBES:
            self.cell.label(net, self.track(net, ("c1",)), "met1", port=False)
        return self.cell


# ENTRY POINTS

def plan(sized, variant="plain"):
    """The planned floorplan of a variant from a loaded design (tenon_sizer.design.load)."""
    if variant not in VARIANTS:
        raise LayoutError(f"transconductor variant is plain or q, not {variant!r}")
    units = divider_units(sized) if VARIANTS[variant].divided else 1
    floorplan = Floorplan(sized["transconductor"], VARIANTS[variant], units)
    floorplan.plan()
    return floorplan


def draw(sized, variant="plain"):
    """The transconductor cell, or with variant "q" the transconductor_q cell,
    whose divider follows biquad.q_split."""
    return plan(sized, variant).draw()


def build_cell(design_path="designs/biquad.json", root="build"):
    """Build ROOT/gds/transconductor.gds from the design file."""
    return build_from_design(CELL, draw, design_path, root)


def build_q_cell(design_path="designs/biquad.json", root="build"):
    """Build ROOT/gds/transconductor_q.gds from the design file."""
    return build_from_design(Q_CELL, partial(draw, variant="q"), design_path, root)
