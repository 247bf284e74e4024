import math
from dataclasses import dataclass, field

from .magic import Cell, LayoutError, Rect, snap

# GEOMETRY

# Units sit 1.6 um apart both ways, because the next row's bottom plate must
# stay 1.34 um from a unit it does not surround (capm.11).
UNIT_GAP = 1.6
PLATE_SURROUND = 0.2
CONTACT_SURROUND = 0.2
TOP_SURROUND = 0.005
SHORT_VIA = 0.35                # dummy short via3 centre beyond the outer unit
PLATE_END = 0.7                 # plate beyond the outer unit, under that via
STRAP = 0.4
STUB = 0.6
BUS = 0.4
INNER_BUS = 1.6                 # met3 bus centre beyond the outer unit
OUTER_BUS = 2.8                 # met4 bus centres beyond the outer unit, both sides
RING_MARGIN = 1.0
TAP_WIDTH = 0.29
BUS_OUT = 2.0                   # buses past the ring's outer edge
VSS_OUT = 2.0
SPACE_TO_RING = 0.3
VSS_LANDING = 0.4            # via2 inside a vss plate's left end


@dataclass(frozen=True)
class Row:
    kind: str                   # dummy, hold, miller or half
    plate: str
    top: str | None
    units: int


@dataclass
class Array:
    name: str
    rows: list
    columns: int
    units: dict = field(default_factory=dict)       # (top, plate) -> count
    capm: list = field(default_factory=list)
    ring: object = None
    bounds: Rect = None
    keep_out: Rect = None
    terminals: dict = field(default_factory=dict)   # net -> [(layer, rect)]


def rows_of(half_units, miller_units, hold_units, nets):
    """Rows from the bottom up: dummies, hold, Miller, then the two halves ABBA, dummies.

    `nets` is (positive output, negative output, cmfb). A half that is
    positive-on-top has its bottom plate on the negative output, so each output
    sees the bottom plates of exactly one half.
    """
    positive, negative, cmfb = nets
    for what, count in (("half", half_units), ("Miller", miller_units), ("hold", hold_units)):
        if not isinstance(count, int) or count < 1:
            raise LayoutError(f"{what} unit count must be a positive integer, not {count!r}")
    first, second = math.ceil(half_units / 2), half_units // 2
    return [
        Row("dummy", "vss", None, 0),
        Row("hold", "vss", cmfb, hold_units),
        Row("miller", cmfb, negative, miller_units),
        Row("miller", cmfb, positive, miller_units),
        Row("half", negative, positive, first),
        Row("half", positive, negative, first),
        Row("half", positive, negative, second),
        Row("half", negative, positive, second),
        Row("dummy", "vss", None, 0),
    ]


class ArrayDrawer:
    """One node's MiM units in rows that share a met3 bottom plate, a dummy at
    both ends of every row and a dummy row above and below, with vertical buses
    at the sides and a ptap ring round it all."""

    def __init__(self, cell, name, unit, rows, nets, x0, y0, grid=None):
        self.cell = cell
        self.unit = unit
        self.nets = nets
        self.positive, self.negative, self.cmfb = nets
        self.columns = max(row.units for row in rows)
        self.array = Array(name, rows, self.columns)
        self.pitch = snap(unit + UNIT_GAP)
        self.slots = self.columns + 2
        self.width = snap(self.slots * self.pitch - UNIT_GAP)

        # the ring's inner edge sits at (x0, y0)
        self.start = snap(x0 + RING_MARGIN + BUS / 2 + OUTER_BUS)
        self.base = snap(y0 + RING_MARGIN + PLATE_SURROUND)
        self.end = snap(self.start + self.width)
        self.left_bus = snap(self.start - OUTER_BUS)
        self.inner_bus = snap(self.end + INNER_BUS)
        self.right_bus = snap(self.end + OUTER_BUS)

        # buses on the routing grid, where one is given, so routes meet them straight
        if grid:
            if abs(self.left_bus / grid - round(self.left_bus / grid)) > 1e-6:
                raise LayoutError(f"left bus at {self.left_bus} is off the {grid} um grid")
            self.inner_bus = snap(math.ceil(self.inner_bus / grid - 1e-6) * grid)
            self.right_bus = snap(math.ceil(self.right_bus / grid - 1e-6) * grid)

        # a second cmfb bus mirrors the first, so that both outputs see the same neighbours
        self.left_inner_bus = snap(self.left_bus + self.right_bus - self.inner_bus)

    # GEOMETRY

    def unit_rect(self, row, slot):
        x = self.start + slot * self.pitch
        y = self.base + row * self.pitch
        return Rect(x, y, x + self.unit, y + self.unit).snapped()

    def row_band(self, row):
        rect = self.unit_rect(row, 0)
        return rect.y0, rect.y1

    def strap_y(self, row):
        return snap(self.row_band(row)[1] + UNIT_GAP / 2)

    def top_pad(self, rect):
        return rect.grown(-(CONTACT_SURROUND - TOP_SURROUND))

    # UNITS

    def draw_unit(self, rect):
        self.cell.rect("capm", rect)
        self.cell.rect("mimcc", rect.grown(-CONTACT_SURROUND))
        self.array.capm.append(rect)
        return self.cell.rect("met4", self.top_pad(rect))

    def draw_row(self, index, row):
        low, high = self.row_band(index)
        middle = snap((low + high) / 2)
        active = set(range(1, row.units + 1))

        # bottom plate, out to the shorting vias at both ends
        plate = Rect(self.start - PLATE_END, low - PLATE_SURROUND,
                     self.end + PLATE_END, high + PLATE_SURROUND)
        self.cell.rect("met3", plate)

        pads = {}
        for slot in range(self.slots):
            pads[slot] = self.draw_unit(self.unit_rect(index, slot))

        # dummies join the plate through a via3 past each end of the row
        dummies = [slot for slot in range(self.slots) if slot not in active]
        left_via = snap(self.start - SHORT_VIA)
        right_via = snap(self.end + SHORT_VIA)
        left_block = [slot for slot in dummies if slot < min(active, default=self.slots)]
        right_block = [slot for slot in dummies if slot not in left_block]
        for block, via_x in ((left_block, left_via), (right_block, right_via)):
            if not block:
                continue
            self.cell.via("via3", via_x, middle)
            xs = [pads[slot].x0 for slot in block] + [pads[slot].x1 for slot in block] + [via_x]
            self.cell.rect("met4", Rect(min(xs), middle - STUB / 2, max(xs), middle + STUB / 2))

        # top plates to a strap in the gap above
        if row.top is not None:
            y = self.strap_y(index)
            for slot in sorted(active):
                pad = pads[slot]
                x = snap((pad.x0 + pad.x1) / 2)
                self.cell.rect("met4", Rect(x - STUB / 2, pad.y1 - STUB, x + STUB / 2, y))
            first, last = pads[min(active)], pads[max(active)]
            if row.top == self.positive:
                span = (self.left_bus, last.x1)
            elif row.top == self.negative:
                span = (first.x0, self.right_bus)
            else:
                span = (first.x0, self.inner_bus)
                self.cell.via("via3", self.inner_bus, y)
            self.cell.rect("met4", Rect(span[0], y - STRAP / 2, span[1], y + STRAP / 2))
            key = (row.top, row.plate)
            self.array.units[key] = self.array.units.get(key, 0) + row.units

        # bottom plates to their buses
        if row.plate == self.positive:
            self.cell.rect("met4", Rect(self.left_bus, middle - STUB / 2, left_via, middle + STUB / 2))
        elif row.plate == self.negative:
            self.cell.rect("met4", Rect(right_via, middle - STUB / 2, self.right_bus, middle + STUB / 2))
        elif row.plate == self.cmfb:
            self.cell.rect("met3", Rect(plate.x1, middle - STUB / 2, self.inner_bus, middle + STUB / 2))
            self.cell.rect("met3", Rect(self.left_inner_bus, middle - STUB / 2, plate.x0, middle + STUB / 2))
        return plate

    # ARRAY

    def draw(self):
        rows = self.array.rows
        plates = [self.draw_row(index, row) for index, row in enumerate(rows)]
        top_edge = max(plates[-1].y1, max(self.strap_y(index) + STRAP / 2
                                           for index, row in enumerate(rows) if row.top))
        inner = Rect(self.left_bus - BUS / 2 - RING_MARGIN, plates[0].y0 - RING_MARGIN,
                     self.right_bus + BUS / 2 + RING_MARGIN, top_edge + RING_MARGIN).snapped()
        self.array.ring = self.cell.ptap_ring(inner, tap_width=TAP_WIDTH, metal_width=TAP_WIDTH)
        outer = self.array.ring.metal

        # the vss plates reach the ring's left side on met2, under the second cmfb bus
        ring_x = snap(inner.x0 - TAP_WIDTH / 2)
        for plate, row in zip(plates, rows):
            if row.plate != "vss":
                continue
            y = snap((plate.y0 + plate.y1) / 2)
            landing = snap(plate.x0 + VSS_LANDING)
            self.cell.stack(ring_x, y, "met1", "met3" if plate is plates[0] else "met2")
            self.cell.via("via2", landing, y, along="x")
            self.cell.rect("met2", Rect(ring_x, y - STUB / 2, landing, y + STUB / 2))
        bottom = plates[0]
        vss = self.cell.rect("met3", Rect(outer.x0 - VSS_OUT, bottom.y0, ring_x, bottom.y1))

        # buses run past the ring at both ends
        low, high = outer.y0 - BUS_OUT, outer.y1 + BUS_OUT
        buses = {
            self.positive: ("met4", Rect(self.left_bus - BUS / 2, low, self.left_bus + BUS / 2, high)),
            self.negative: ("met4", Rect(self.right_bus - BUS / 2, low, self.right_bus + BUS / 2, high)),
            self.cmfb: ("met3", Rect(self.inner_bus - BUS / 2, low, self.inner_bus + BUS / 2, high)),
        }
        for net, (layer, rect) in buses.items():
            self.cell.rect(layer, rect)
            self.array.terminals[net] = [(layer, rect)]
        inside = inner.grown(-TAP_WIDTH)
        self.cell.rect("met3", Rect(self.left_inner_bus - BUS / 2, inside.y0 + SPACE_TO_RING,
                                    self.left_inner_bus + BUS / 2, inside.y1 - SPACE_TO_RING))
        self.array.terminals["vss"] = [("met3", vss)]
        self.array.keep_out = outer
        self.array.bounds = outer.union(Rect(outer.x0 - VSS_OUT, low, outer.x1, high))
        return self.array


def left_bus_offset():
    """The left bus's x beyond the ring's inner corner."""
    return snap(RING_MARGIN + BUS / 2)


def draw_array(cell, name, unit, half_units, miller_units, hold_units, nets, x0, y0, grid=None):
    """Draw one node's capacitor array into `cell` with its ring's inner corner at (x0, y0)."""
    if unit < 1.0:
        raise LayoutError(f"MiM unit side {unit} is below the 1 um minimum")
    rows = rows_of(half_units, miller_units, hold_units, nets)
    return ArrayDrawer(cell, name, unit, rows, nets, x0, y0, grid).draw()


def size_of(unit, half_units, miller_units, hold_units):
    """Width and height of an array's ring metal, for floorplanning."""
    probe = Cell("probe")
    array = draw_array(probe, "probe", unit, half_units, miller_units, hold_units,
                       ("p", "n", "c"), 0.0, 0.0)
    return array.keep_out.width, array.keep_out.height
