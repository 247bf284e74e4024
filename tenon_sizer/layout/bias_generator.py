from .magic import Rect, snap
from .rows import (RING_MARGIN, TAP_WIDTH, WELL_GAP, ListedRows, Single, Stack, assign_tracks,
                   build_from_design)

CELL = "bias_generator"
PORTS = ("vdd", "vss", "vbn", "vbp")
PROBES = ("ref", "rs")

# FLOORPLAN

# Zones from the bottom of the cell up: routing channels c*, device rows r*, and
# the gap between the substrate ring (c0 to c5) and the well ring (c6 to c7).
ZONES = ("c0", "r0", "c1", "r1", "c2", "r2", "c3", "r3", "c4", "r4", "c5", "gap", "c6", "r5",
         "c7")
RAILS = {"vss": ("c0", "c5"), "vdd": ("c6", "c7")}
ROW_CHANNELS = {"r0": ("c0", "c1"), "r1": ("c1", "c2"), "r2": ("c2", "c3"), "r3": ("c3", "c4"),
                "r4": ("c4", "c5"), "r5": ("c6", "c7")}

# The reference and multiplied chains (MA at ref, MB at vbp) are split into pairs of letters, one
# pair of each in a row, so that every device has its partner of the same letter beside it. The
# pairs snake down from r4 to r2, and the replica (MR at rs) goes on in two rows of six below
# them. Two rows of each chain made the generator 222 um wide, over the column's 150 um.
PAIR = 2
REPLICA_SPLIT = 6
LONG = 16      # above any chain's device count

# Rows from left to right. Neighbours of one kind and width with the same gate
# net and side share one met1 gate strap. The nfet master and the start-up
# device end the beta multiplier's upper two rows.
ROWS = {
    "r0": (
        Stack("replica", "rs", "vss", "rs", "vdd", "top", "up", part=(REPLICA_SPLIT, LONG)),
    ),
    "r1": (
        Stack("replica", "rs", "vss", "vss", "vdd", "bottom", "down", part=(0, REPLICA_SPLIT)),
    ),
    "r2": (
        Stack("reference", "ref", "vss", "ref", "ref", "top", "up", part=(2 * PAIR, LONG)),
        Stack("multiplied", "vbp", "rs", "vbp", "ref", "top", "up", part=(2 * PAIR, LONG)),
    ),
    "r3": (
        Stack("reference", "ref", "vss", "vss", "ref", "top", "up", part=(PAIR, 2 * PAIR)),
        Stack("multiplied", "vbp", "rs", "rs", "ref", "top", "up", part=(PAIR, 2 * PAIR)),
        Stack("master_n", "vbn", "vss", "vss", "vbn", "top", "down"),
    ),
    "r4": (
        Stack("reference", "ref", "vss", "ref", "ref", "top", "down", part=(0, PAIR)),
        Stack("multiplied", "vbp", "rs", "vbp", "ref", "top", "down", part=(0, PAIR)),
        Single("startup_inject", 0, "ref", "vdd", "vbp", "top"),
    ),
    "r5": (
        Stack("mirror", "ref", "vdd", "vdd", "vbp", "bottom", "up", 1),
        Stack("mirror", "vbp", "vdd", "vdd", "vbp", "bottom", "up", 0),
        Stack("master_p", "vbn", "vdd", "vdd", "vbp", "bottom", "up"),
    ),
}

# The channel each net of a row's columns goes to
ROUTES = {
    "r0": {"vss": "down"},
    "r1": {"rs": "up"},
    "r2": {"vss": "down", "rs": "down"},
    "r3": {"vss": "down", "vbn": "up"},
    "r4": {"ref": "up", "vbp": "up", "vdd": "up"},
    "r5": {"vdd": "up", "vbp": "down", "ref": "down", "vbn": "down"},
}

# Split nodes that leave a row the other way from the rest of their chain's part
SPLIT_ROUTES = {
    "r3": {f"rma{2 * PAIR}": "down", f"rmb{2 * PAIR}": "down"},
}

# Nets that cross from a lower channel to an upper one, in order of placement.
# The start-up device's vdd goes first, while the rail in c6 has no pin yet, so
# that it rises at the device's own x and its track in c5 stays a stub.
FEEDTHROUGHS = (
    ("vdd", "c5", "c6"),
    ("vdd", "c1", "c6"),
    ("vss", "c0", "c2"),
    ("ref", "c3", "c4"),
    ("ref", "c4", "c5"),
    ("ref", "c5", "c6"),
    ("vbp", "c5", "c6"),
    ("vbn", "c4", "c6"),
    ("vss", "c0", "c3"),
)


class Floorplan(ListedRows):
    """Five nfet rows and a pfet row between horizontal met1 channels, left-aligned in the rings."""

    def __init__(self, groups):
        super().__init__(CELL, groups, ZONES, RAILS, ROWS, ROUTES, ROW_CHANNELS)

    # PLAN

    def plan(self):
        widths = [self.place_entries(row, entries) for row, entries in ROWS.items()]
        self.width = snap(max(widths) + RING_MARGIN)
        for row, nets in SPLIT_ROUTES.items():
            self.routes[row].update(nets)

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

    def draw(self):
        self.draw_devices()
        self.draw_bridges()

        # substrate and well rings
        nmos = Rect(0.0, self.zones["c0"][0], self.width, self.zones["c5"][1])
        pmos = Rect(0.0, self.zones["c6"][0], self.width, self.zones["c7"][1])
        substrate, well = self.draw_rings(nmos, pmos)

        for channel in self.channels.values():
            self.draw_channel(channel)

        # labels
        self.cell.label("vdd", well.sides["top"], "met1", use="power")
        self.cell.label("vss", substrate.sides["bottom"], "met1", use="ground")
        self.cell.label("vbn", self.track("vbn", ("c6",)), "met1")
        self.cell.label("vbp", self.track("vbp", ("c6",)), "met1")
        self.cell.label("ref", self.track("ref", ("c5",)), "met1", port=False)
        self.cell.label("rs", self.track("rs", ("c2",)), "met1", port=False)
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
