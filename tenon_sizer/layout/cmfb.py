from .magic import LayoutError, Rect, snap
from .rows import (DEVICE_GAP, FEED_STEP, RING_MARGIN, TAP_WIDTH, WELL_GAP, WIRE, ListedRows,
                   Single, Stack, around, assign_tracks, build_from_design)

CELL = "cmfb"
PORTS = ("vdd", "vss", "outp", "outn", "vcm", "vbn", "cmfb")

# ZONES

# Zones from the bottom of the cell up: routing channels c*, device rows r*, and
# the gap between the substrate ring (c0 to c6) and the well ring (c7 to c8).
ZONES = ("c0", "r0", "c1", "r1", "c2", "r2", "c3", "r3", "c4", "r4", "c5", "r5", "c6", "gap",
         "c7", "r6", "c8")
RAILS = {"vss": ("c0", "c6"), "vdd": ("c8",)}
ROW_CHANNELS = {"r0": ("c0", "c1"), "r1": ("c1", "c2"), "r2": ("c2", "c3"), "r3": ("c3", "c4"),
                "r4": ("c4", "c5"), "r5": ("c5", "c6"), "r6": ("c7", "c8")}

# ROWS

# The first six devices of each sense chain take a row, MC1, MC2, MC4, MC3 from
# the bottom up, all drawn from x or y on the left. Their gate sides are mirrored
# about c3, so the x side (MC1, MC3) and the y side (MC2, MC4) share a centroid
# as long as c2 and c4 are of one height. The last two devices of each pair's
# chains sit in the row beyond, G and H in the order ABBA, against the right
# side of the ring under the chains' ends. One row each made the cell 176 um wide.
SPLIT = 6


def chain_ends(outer, inner, source, outer_gate, gate_side, middle):
    """The last two devices of a pair's chains in the order H G G H, x side (`outer`)
    outside; the two H share the source column, and the outer G ends under the
    chain's first part."""
    last, second = (SPLIT + 1, SPLIT + 2), (SPLIT, SPLIT + 1)
    return (
        Stack("sense", "x", source, "x", outer_gate, gate_side, middle, outer, last),
        Stack("sense", "y", source, source, "vcm", gate_side, middle, inner, last),
        Stack("sense", "y", source, source, "vcm", gate_side, middle, inner, second),
        Stack("sense", "x", source, source, outer_gate, gate_side, middle, outer, second),
    )


ROWS = {
    "r0": (Single("tail", 0, "vss", "s1", "vbn", "top"),),
    "r1": (Stack("sense", "x", "s1", "x", "outp", "bottom", "down", 0, (0, SPLIT)),),
    "r2": (Stack("sense", "y", "s1", "y", "vcm", "top", "down", 1, (0, SPLIT)),),
    "r3": (Stack("sense", "y", "s2", "y", "vcm", "bottom", "up", 3, (0, SPLIT)),),
    "r4": (Stack("sense", "x", "s2", "x", "outn", "top", "up", 2, (0, SPLIT)),),
    "r5": (
        Single("mirror", 1, "cmfb", "vss", "z", "top"),
        Single("mirror", 0, "vss", "z", "z", "top"),
        Single("tail", 1, "vss", "s2", "vbn", "top"),
    ),
    "r6": (
        Single("load", 1, "cmfb", "vdd", "x", "bottom"),
        Single("load", 0, "vdd", "x", "x", "bottom"),
        Single("load", 2, "y", "vdd", "y", "bottom"),
        Single("load", 3, "vdd", "z", "y", "bottom"),
    ),
}

# Placed against the right side of the ring, under and over the chains' split ends
RIGHT_ROWS = {
    "r0": chain_ends(0, 1, "s1", "outp", "top", "up"),
    "r5": chain_ends(2, 3, "s2", "outn", "bottom", "down"),
}

# The channel each net of a row's columns goes to
ROUTES = {
    "r0": {"vss": "down", "s1": "down"},
    "r1": {"x": "down"},
    "r2": {"y": "up"},
    "r3": {"y": "down"},
    "r4": {"x": "up"},
    "r5": {"s2": "up", "vss": "up", "z": "up", "cmfb": "up"},
    "r6": {"vdd": "up", "x": "down", "y": "down", "z": "down", "cmfb": "down"},
}

# Nets that cross from a lower channel to an upper one, in order of placement
FEEDTHROUGHS = (
    (f"rmc2{SPLIT}", "c1", "c2"),
    (f"rmc4{SPLIT}", "c4", "c5"),
    ("vcm", "c1", "c3"),
    ("vcm", "c3", "c5"),
    ("x", "c1", "c5"),
    ("x", "c5", "c7"),
    ("y", "c3", "c7"),
    ("z", "c6", "c7"),
    ("cmfb", "c6", "c7"),
    ("vbn", "c1", "c6"),
)

# PORTS

# The channel whose track carries each signal port's label. The biquad lands a
# via1 and via2 stack on that track, so the track gets a stretch LANDING long
# with no met2 of the cell closer than LANDING_CLEARANCE.
PORT_CHANNELS = {"outp": "c1", "outn": "c5", "vcm": "c3", "vbn": "c6", "cmfb": "c6"}
LANDING = 2.0
LANDING_CLEARANCE = 0.5

# Channels that must be of one height for the sense rows to stay symmetric
TWIN_CHANNELS = (("c2", "c4"),)


class Floorplan(ListedRows):
    """Four sense chains, the tails and the nfet mirror in the substrate ring, and
    the pfet loads in the well ring above them."""

    def __init__(self, groups):
        super().__init__(CELL, groups, ZONES, RAILS, ROWS, ROUTES, ROW_CHANNELS)
        self.landings = {}

    # PLACEMENT

    def entry_width(self, entry):
        group = self.group(entry.group)
        if isinstance(entry, Single):
            return self.core_width(group["type"], group["w"], group["l"],
                                   int(group.get("fingers", 1)))
        lengths = group.get("lengths") or [group["l"]] * int(group.get("series", 1))
        first, stop = entry.part or (0, len(lengths))
        drawn = lengths[first:stop]
        units = int(group.get("units", 1))
        return (sum(self.core_width(group["type"], group["w"], length, units) for length in drawn)
                + DEVICE_GAP * (len(drawn) - 1))

    def place(self):
        widths = [self.place_entries(row, entries) for row, entries in ROWS.items()]
        self.width = snap(max(widths) + RING_MARGIN)
        for row, entries in RIGHT_ROWS.items():
            span = sum(self.entry_width(entry) for entry in entries)
            span += DEVICE_GAP * (len(entries) - 1)
            edge = self.width - RING_MARGIN - span
            if edge < widths[list(ROWS).index(row)] + DEVICE_GAP:
                raise LayoutError(f"row {row} is too full for its right-hand devices")
            self.place_entries(row, entries, edge)

    # PORT LANDINGS

    def reserve_landing(self, net, name):
        """Stretch the net's track in channel `name` over the free span nearest its pins.

        Two pins of source "landing" mark the span for the track assignment; they
        are taken out again before drawing, since they have no stub.
        """
        channel = self.channels[name]
        here = ZONES.index(name)
        near = [x for _, x, low, high in self.occupied() if low <= here + 1 and high >= here - 1]
        pins = [pin.x for pin in channel.pins if pin.net == net]
        if not pins:
            raise LayoutError(f"port {net} has no pin in {name}")

        reach = snap(LANDING / 2 + LANDING_CLEARANCE + WIRE / 2 + FEED_STEP)
        least, most = RING_MARGIN + LANDING / 2, self.width - RING_MARGIN - LANDING / 2
        start = sum(pins) / len(pins)
        for middle in around(start, int(self.width / FEED_STEP), (1, -1)):
            if least <= middle <= most and all(abs(x - middle) >= reach for x in near):
                break
        else:
            raise LayoutError(f"no free stretch on the {net} track in {name}")

        marks = [self.pin(net, snap(middle + sign * LANDING / 2), name, None, ("landing",))
                 for sign in (-1, 1)]
        channel.pins += marks
        self.landings[name] = self.landings.get(name, []) + marks

    def balance(self):
        for twins in TWIN_CHANNELS:
            levels = {name: max(self.channels[name].tracks.values(), default=0) for name in twins}
            top = max(levels.values())
            for name, level in levels.items():
                if level < top:
                    # an empty level, which only the channel's height reads
                    self.channels[name].tracks[("spare", name)] = top

    # PLAN

    def plan(self):
        self.place()
        self.find_straps()
        self.route_columns()
        self.add_channels(0.0, self.width)
        self.collect_pins()
        for net, low, high in FEEDTHROUGHS:
            self.feedthrough(net, low, high)
        for net, name in PORT_CHANNELS.items():
            self.reserve_landing(net, name)
        for channel in self.channels.values():
            assign_tracks(channel)
        self.balance()
        for name in self.landings:
            self.channels[name].pins = [pin for pin in self.channels[name].pins
                                        if pin.source[0] != "landing"]

        heights = {row: max(device.sketch.outline.height for device in self.devices.values()
                            if device.row == row) for row in ROWS}
        heights["gap"] = 2 * TAP_WIDTH + WELL_GAP
        self.stack_zones(heights)

    # DRAWING

    def draw_landings(self, name):
        channel = self.channels[name]
        for track in {pin.track for pin in self.landings.get(name, ())}:
            ends = [pin.x for pin in channel.pins + self.landings[name] if pin.track == track]
            y = channel.track_y(track)
            rect = self.cell.wire("met1", [(min(ends), y), (max(ends), y)], WIRE)[0]
            self.track_rects[(name, track)] = rect

    def draw(self):
        self.draw_devices()
        self.draw_bridges()

        # substrate and well rings
        nmos = Rect(0.0, self.zones["c0"][0], self.width, self.zones["c6"][1])
        pmos = Rect(0.0, self.zones["c7"][0], self.width, self.zones["c8"][1])
        substrate, well = self.draw_rings(nmos, pmos)

        for name, channel in self.channels.items():
            self.draw_channel(channel)
            self.draw_landings(name)

        # labels
        self.cell.label("vdd", well.sides["top"], "met1", use="power")
        self.cell.label("vss", substrate.sides["bottom"], "met1", use="ground")
        for net in PORTS[2:]:
            self.cell.label(net, self.track(net, (PORT_CHANNELS[net],)), "met1")
        return self.cell


# ENTRY POINTS

def draw(sized):
    """The CMFB cell from a loaded design (tenon_sizer.design.load)."""
    floorplan = Floorplan(sized["cmfb"])
    floorplan.plan()
    return floorplan.draw()


def build_cell(design_path="designs/biquad.json", root="build"):
    """Build ROOT/gds/cmfb.gds from the design file."""
    return build_from_design(CELL, draw, design_path, root)
