from .magic import Rect, snap
from .rows import (RING_MARGIN, TAP_WIDTH, WELL_GAP, ListedRows, Single, Stack, assign_tracks,
                   build_from_design)

CELL = "bias_generator"
PORTS = ("vdd", "vss", "vbn", "vbp")
PROBES = ("ref", "rs")

# FLOORPLAN

# Zones from the bottom of the cell up: routing channels c*, device rows r*, and
# the gap between the substrate ring (c0 to c2) and the well ring (c3 to c4).
ZONES = ("c0", "r0", "c01", "r1", "c1", "r2", "c2", "gap", "c3", "r3", "c4")
RAILS = {"vss": ("c0", "c2"), "vdd": ("c3", "c4")}
ROW_CHANNELS = {"r0": ("c0", "c01"), "r1": ("c01", "c1"), "r2": ("c1", "c2"), "r3": ("c3", "c4")}

# The replica chain (MRA at rs) is split over two of the three substrate rows, and the reference
# and multiplied chains (MAA at ref, MBA at vbp) over the other two at one index, so that the two
# chains that must match sit side by side in both rows and no row is wider than the
# transconductor: with the multiplied ratio N = 4 and a replica of 12 devices, one row each made
# the generator 337 um wide
REPLICA_SPLIT = 9
STACK_SPLIT = 3
LONG = 16      # above any chain's device count

# Rows from left to right. Neighbours of one kind and width with the same gate
# net and side share one met1 gate strap. The long start-up device sits beside
# the replica and the NMOS master beside the beta multiplier.
ROWS = {
    "r0": (
        Stack("reference", "ref", "vss", "ref", "ref", "top", "up", part=(0, STACK_SPLIT)),
        Stack("multiplied", "vbp", "rs", "vbp", "ref", "top", "up", part=(0, STACK_SPLIT)),
        Stack("replica", "rs", "vss", "rs", "vdd", "top", "up", part=(REPLICA_SPLIT, LONG)),
    ),
    "r1": (
        Single("startup_inject", 0, "ref", "vdd", "vbp", "top"),
        Stack("replica", "rs", "vss", "vss", "vdd", "top", "down", part=(0, REPLICA_SPLIT)),
    ),
    "r2": (
        Stack("master_n", "vbn", "vss", "vss", "vbn", "top", "down"),
        Stack("reference", "ref", "vss", "vss", "ref", "top", "down", part=(STACK_SPLIT, LONG)),
        Stack("multiplied", "vbp", "rs", "vbp", "ref", "top", "down", part=(STACK_SPLIT, LONG)),
    ),
    "r3": (
        Stack("master_p", "vbn", "vdd", "vdd", "vbp", "bottom", "up"),
        Stack("mirror", "vbp", "vdd", "vdd", "vbp", "bottom", "up", 0),
        Stack("mirror", "ref", "vdd", "vdd", "vbp", "bottom", "up", 1),
    ),
}

# The channel each net of a row's columns goes to
ROUTES = {
    "r0": {"vss": "down", "vbp": "up", "ref": "up"},
    "r1": {"vss": "down", "ref": "up", "vdd": "up", "rs": "up"},
    "r2": {"vss": "up", "vbn": "up", "vbp": "up", "ref": "up", "rs": "down"},
    "r3": {"vdd": "up", "vbp": "down", "ref": "down", "vbn": "down"},
}

# Nets that cross from a lower channel to an upper one, in order of placement
FEEDTHROUGHS = (
    ("vdd", "c01", "c1"),
    ("ref", "c01", "c1"),
    ("vbp", "c01", "c1"),
    (f"rma{STACK_SPLIT}", "c01", "c1"),
    (f"rmb{STACK_SPLIT}", "c01", "c1"),
    ("vdd", "c1", "c3"),
    ("vbn", "c2", "c3"),
    ("vbp", "c1", "c3"),
    ("ref", "c1", "c2"),
    ("ref", "c2", "c3"),
)


class Floorplan(ListedRows):
    """Three rows between horizontal met1 channels, left-aligned in the rings."""

    def __init__(self, groups):
        super().__init__(CELL, groups, ZONES, RAILS, ROWS, ROUTES, ROW_CHANNELS)

    # PLAN

    def plan(self):
        widths = [self.place_entries(row, entries) for row, entries in ROWS.items()]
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
