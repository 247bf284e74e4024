import math
import numbers
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kit

GRID = 0.005
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

LAYERS = {
    "li1": "locali",
    "met1": "metal1",
    "met2": "metal2",
    "met3": "metal3",
    "met4": "metal4",
    "met5": "metal5",
    "poly": "poly",
    "nwell": "nwell",
    "capm": "mimcap",
    "mimcc": "mimcc",
}

NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class LayoutError(ValueError):
    pass


class MagicError(RuntimeError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


# GEOMETRY

def on_grid(value, what="coordinate"):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{what} {value} is off the {GRID} um grid")
    return round(steps) * GRID


def snap(value):
    return round(value / GRID) * GRID


def half(value):
    """Half of a length as the generator's box grow makes it, a half step away from zero."""
    steps = value / 2 / GRID
    whole = math.floor(abs(steps) + 0.5 + 1e-6)
    return math.copysign(whole * GRID, steps)


def um(value):
    return f"{snap(value):.3f}um"


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for field in ("x0", "y0", "x1", "y1"):
            value = getattr(self, field)
            if not isinstance(value, numbers.Real) or math.isnan(value):
                raise LayoutError(f"rectangle {field} is not a number: {value!r}")
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"rectangle has negative size: {self}")

    @classmethod
    def centered(cls, x, y, width, height):
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def snapped(self):
        return Rect(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


# VIAS

@dataclass(frozen=True)
class Via:
    bottom: str
    top: str
    paint: str
    size: float
    bottom_enclosure: tuple
    top_enclosure: tuple


# Enclosures are (across, along) beyond Magic's own contact square, which already
# holds the cut's minimum enclosure; the along side takes the larger value.
VIAS = {
    "mcon": Via("li1", "met1", "mcon", 0.17, (0.0, 0.0), (0.03, 0.06)),
    "via1": Via("met1", "met2", "via1", 0.26, (0.0, 0.03), (0.0, 0.03)),
    "via2": Via("met2", "met3", "via2", 0.28, (0.0, 0.045), (0.025, 0.025)),
    "via3": Via("met3", "met4", "via3", 0.32, (0.0, 0.03), (0.005, 0.005)),
}

STACK = ["li1", "met1", "met2", "met3", "met4"]


# DEVICES

@dataclass(frozen=True)
class MosKind:
    generator: str
    model: str
    gate_to_poly_contact: float
    well: bool


MOS_KINDS = {
    "nfet": MosKind("sky130::sky130_fd_pr__nfet_g5v0d10v5",
                    "sky130_fd_pr__nfet_g5v0d10v5", 0.275, False),
    "pfet": MosKind("sky130::sky130_fd_pr__pfet_g5v0d10v5",
                    "sky130_fd_pr__pfet_g5v0d10v5", 0.32, True),
}

CONTACT = 0.17
DIFF_SURROUND = 0.06
POLY_SURROUND = 0.08
LI_SURROUND = 0.08
GATE_TO_DIFF_CONTACT = 0.145
GATE_EXTENSION = 0.13
WELL_SURROUND = 0.18
TAP_SPACE = 0.38
HALF_FINGER_EXTRA = GATE_TO_DIFF_CONTACT + CONTACT / 2 + DIFF_SURROUND


@dataclass(frozen=True)
class Mos:
    """A 5 V MOSFET drawn by the kit's generator as a subcell of its own.

    Terminal rectangles are computed here from the generator's rules in
    sky130A.tcl (mos_device, mos_draw), so that routing can be planned in Python
    before Magic runs; the device is placed with its generator origin, the centre
    of its poly and contact outline, at (x, y), and a test that runs Magic checks
    these rectangles against the drawn ones.
    """

    name: str
    kind: str
    x: float
    y: float
    w: float
    l: float
    nf: int
    guard: bool
    gate_top: bool
    gate_bottom: bool
    source_via: int
    drain_via: int
    gate_via: int
    diff_cover: int
    poly_cover: int

    @property
    def model(self):
        return MOS_KINDS[self.kind].model

    @property
    def pitch(self):
        return self.l + 2 * HALF_FINGER_EXTRA - (2 * DIFF_SURROUND + CONTACT)

    @property
    def core_width(self):
        return (self.nf - 1) * self.pitch + self.l + 2 * HALF_FINGER_EXTRA

    def _reach(self, contact):
        gate_to_poly = MOS_KINDS[self.kind].gate_to_poly_contact
        if contact:
            return self.w / 2 + gate_to_poly + CONTACT / 2 + POLY_SURROUND
        return self.w / 2 + GATE_EXTENSION

    @property
    def diffusion_y(self):
        return self.y + half(self._reach(self.gate_bottom) - self._reach(self.gate_top))

    @property
    def outline(self):
        height = self._reach(self.gate_top) + self._reach(self.gate_bottom)
        return Rect.centered(self.x, self.y, self.core_width, height).snapped()

    @property
    def diffusion(self):
        return Rect.centered(self.x, self.diffusion_y, self.core_width, self.w).snapped()

    @property
    def well(self):
        """The nwell the generator draws for a pfet; it meets only the 1.8 V
        enclosure, so a 5 V pfet needs the cell's own nwell 0.33 past its diffusion."""
        if not MOS_KINDS[self.kind].well:
            return None
        if self.guard:
            tap_edge = self.guard_ring.grown(DIFF_SURROUND)
            return tap_edge.grown(NWELL_OVER_MV_TAP).snapped()
        gate_to_poly = MOS_KINDS[self.kind].gate_to_poly_contact
        top = self.w / 2 + (gate_to_poly if self.gate_top else GATE_EXTENSION)
        bottom = self.w / 2 + (gate_to_poly if self.gate_bottom else GATE_EXTENSION)
        return Rect(self.x - self.core_width / 2, self.diffusion_y - bottom,
                    self.x + self.core_width / 2, self.diffusion_y + top
                    ).grown(WELL_SURROUND).snapped()

    def column_x(self, index):
        return self.x + (index - self.nf / 2) * self.pitch

    def finger_x(self, index):
        return self.x + (index - (self.nf - 1) / 2) * self.pitch

    @property
    def drain_columns(self):
        return list(range(0, self.nf + 1, 2))

    @property
    def source_columns(self):
        return list(range(1, self.nf + 1, 2))

    def column(self, index, layer="met1"):
        """Contact column `index` (0 to nf) on li1, or on met1 where it has vias.

        Even columns are the generator's drains and odd ones its sources.
        """
        if not 0 <= index <= self.nf:
            raise LayoutError(f"{self.name} has columns 0 to {self.nf}, not {index}")
        if layer not in ("li1", "met1"):
            raise LayoutError(f"columns are on li1 or met1, not {layer}")
        x = self.column_x(index)
        y = self.diffusion_y
        full = self.w - 2 * DIFF_SURROUND
        cover = self.drain_via if index % 2 == 0 else self.source_via
        via = half(max(full * cover / 100, CONTACT)) if cover else 0.0
        if layer == "li1":
            reach = max(half(max(full * self.diff_cover / 100, CONTACT)) + LI_SURROUND, via)
            return Rect(x - CONTACT / 2, y - reach, x + CONTACT / 2, y + reach).snapped()
        if cover == 0:
            raise LayoutError(f"{self.name} column {index} has no met1 (via cover 0)")
        return Rect(x - CONTACT / 2 - 0.03, y - via - 0.06,
                    x + CONTACT / 2 + 0.03, y + via + 0.06).snapped()

    def gate(self, index, side="top", layer="met1"):
        """Poly contact pad of finger `index` on li1 or met1, above or below."""
        if not 0 <= index < self.nf:
            raise LayoutError(f"{self.name} has fingers 0 to {self.nf - 1}, not {index}")
        if side not in ("top", "bottom"):
            raise LayoutError(f"gate side is top or bottom, not {side}")
        if not (self.gate_top if side == "top" else self.gate_bottom):
            raise LayoutError(f"{self.name} has no gate contact at the {side}")
        gate_to_poly = MOS_KINDS[self.kind].gate_to_poly_contact
        offset = self.w / 2 + gate_to_poly
        y = self.diffusion_y + (offset if side == "top" else -offset)
        if layer not in ("li1", "met1"):
            raise LayoutError(f"gate pads are on li1 or met1, not {layer}")
        x = self.finger_x(index)
        full = self.l - 2 * POLY_SURROUND
        via = half(max(full * self.gate_via / 100, CONTACT)) if self.gate_via else 0.0
        if layer == "li1":
            reach = max(half(max(full * self.poly_cover / 100, CONTACT)) + LI_SURROUND, via)
            return Rect(x - reach, y - CONTACT / 2, x + reach, y + CONTACT / 2).snapped()
        if self.gate_via == 0:
            raise LayoutError(f"{self.name} gate has no met1 (via cover 0)")
        return Rect(x - via - 0.06, y - CONTACT / 2 - 0.03,
                    x + via + 0.06, y + CONTACT / 2 + 0.03).snapped()

    @property
    def guard_ring(self):
        """Outer edge of the li1 of the generator's own guard ring, if drawn; the
        ring has no met1 and is tied by the cell."""
        if not self.guard:
            return None
        height = self._reach(self.gate_top) + self._reach(self.gate_bottom)
        ring_width = self.core_width + 2 * (TAP_SPACE + DIFF_SURROUND) + CONTACT
        ring_height = height + 2 * (TAP_SPACE + DIFF_SURROUND) + CONTACT
        return Rect.centered(self.x, self.y, ring_width + CONTACT,
                             ring_height + CONTACT).snapped()

    def gencell_parameters(self):
        return {
            "w": f"{self.w:.3f}",
            "l": f"{self.l:.3f}",
            "m": "1",
            "nf": str(self.nf),
            "guard": str(int(self.guard)),
            "topc": str(int(self.gate_top)),
            "botc": str(int(self.gate_bottom)),
            "viasrc": str(self.source_via),
            "viadrn": str(self.drain_via),
            "viagate": str(self.gate_via),
            "diffcov": str(self.diff_cover),
            "polycov": str(self.poly_cover),
            "full_metal": "1",
        }


# RINGS

@dataclass(frozen=True)
class Ring:
    kind: str
    inner: Rect
    outer: Rect
    metal: Rect
    sides: dict
    well: Rect | None


TAP_TYPES = {
    ("ptap", True): ("mvpsd", "mvpsc"),
    ("ptap", False): ("psd", "psc"),
    ("ntap", True): ("mvnsd", "mvnsc"),
    ("ntap", False): ("nsd", "nsc"),
}

# Contacts stop this far from the ring's corners so that the strips of two
# sides keep licon and mcon spacing across the corner.
RING_CORNER_CLEAR = 0.35
NWELL_OVER_MV_TAP = 0.33
NWELL_OVER_LV_TAP = 0.18


def ring_sides(left, bottom, right, top, reach):
    """Four rectangles along the centre lines of a ring, `reach` each side of them."""
    return {
        "bottom": Rect(left - reach, bottom - reach, right + reach, bottom + reach),
        "top": Rect(left - reach, top - reach, right + reach, top + reach),
        "left": Rect(left - reach, bottom - reach, left + reach, top + reach),
        "right": Rect(right - reach, bottom - reach, right + reach, top + reach),
    }


# CELL

class Cell:
    def __init__(self, name):
        if not NAME_PATTERN.match(name):
            raise LayoutError(f"bad cell name {name!r}")
        self.name = name
        self.devices = {}
        self.ports = {}
        self.labels = []
        self.painted = []
        self.search_path = []
        self._body = []

    def _emit(self, *lines):
        self._body.extend(lines)

    def tcl(self, *lines):
        """Add Magic Tcl lines as they are, for what this writer does not cover."""
        self._emit(*lines)

    def _paint(self, layer_type, rect):
        rect = Rect(on_grid(rect.x0), on_grid(rect.y0), on_grid(rect.x1), on_grid(rect.y1))
        if rect.width <= 0 or rect.height <= 0:
            raise LayoutError(f"empty {layer_type} rectangle {rect}")
        self._emit(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}",
                   f"paint {layer_type}")
        return rect

    # DRAWING

    def rect(self, layer, x0, y0=None, x1=None, y1=None):
        """Paint a rectangle on li1, met1 to met5, poly or nwell."""
        if layer not in LAYERS:
            raise LayoutError(f"unknown layer {layer!r}; use one of {sorted(LAYERS)}")
        rect = x0 if isinstance(x0, Rect) else Rect(x0, y0, x1, y1)
        rect = self._paint(LAYERS[layer], rect)
        self.painted.append((layer, rect))
        return rect

    def wire(self, layer, points, width):
        """Paint a path of horizontal and vertical segments, ends extended by width/2."""
        if width <= 0:
            raise LayoutError(f"wire width must be positive, not {width}")
        if len(points) < 2:
            raise LayoutError("a wire needs two points or more")
        rects = []
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"wire segment ({xa}, {ya}) to ({xb}, {yb}) is not straight")
            segment = Rect(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))
            rects.append(self.rect(layer, segment.grown(width / 2)))
        return rects

    def via(self, kind, x, y, along="y", width=None, height=None):
        """Paint a via centred at (x, y) with its metals; returns (bottom, top) pads.

        A width or height above the cut size gives an array of cuts. The pads are
        only the enclosure: join them to a wire for minimum area.
        """
        if kind not in VIAS:
            raise LayoutError(f"unknown via {kind!r}; use one of {sorted(VIAS)}")
        if along not in ("x", "y"):
            raise LayoutError(f"via direction is x or y, not {along!r}")
        via = VIAS[kind]
        width = via.size if width is None else width
        height = via.size if height is None else height
        if width < via.size - 1e-6 or height < via.size - 1e-6:
            raise LayoutError(f"{kind} must be at least {via.size} um square")
        cut = Rect.centered(x, y, width, height)
        pads = []
        for layer, (across, further) in ((via.bottom, via.bottom_enclosure),
                                         (via.top, via.top_enclosure)):
            grow = (across, further) if along == "y" else (further, across)
            pads.append(self.rect(layer, cut.grown(*grow)))
        self._paint(via.paint, cut)
        return tuple(pads)

    def stack(self, x, y, bottom, top, along="y"):
        """Vias from one layer up to another at one point; returns the top pad."""
        if bottom not in STACK or top not in STACK or STACK.index(top) <= STACK.index(bottom):
            raise LayoutError(f"no via stack from {bottom} to {top}")
        kinds = [kind for kind, via in VIAS.items()
                 if STACK.index(bottom) <= STACK.index(via.bottom) < STACK.index(top)]
        pad = None
        for kind in kinds:
            pad = self.via(kind, x, y, along=along)[1]
        return pad

    # DEVICES

    def mos(self, kind, name, x, y, w, l, nf=1, guard=False, gate_top=True,
            gate_bottom=True, source_via=100, drain_via=100, gate_via=100,
            diff_cover=100, poly_cover=100):
        """Place a 5 V nfet or pfet by magic::gencell, generator origin at (x, y).

        w is the width of one finger. In the schematic the device is w = nf * w
        with nf fingers: LVS sums the fingers and does not multiply by nf.
        """
        if kind not in MOS_KINDS:
            raise LayoutError(f"unknown device kind {kind!r}; use nfet or pfet")
        if not NAME_PATTERN.match(name):
            raise LayoutError(f"bad instance name {name!r}")
        if name in self.devices:
            raise LayoutError(f"instance {name} is placed twice")
        if not isinstance(nf, int) or nf < 1:
            raise LayoutError(f"nf must be a positive integer, not {nf!r}")
        for key, value, least in (("w", w, 0.42), ("l", l, 0.5)):
            if value < least:
                raise LayoutError(f"{key} = {value} is below the 5 V minimum {least}")
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise LayoutError(f"{key} = {value} must be a multiple of 0.01 um")
        if not (gate_top or gate_bottom):
            raise LayoutError("a device needs a gate contact at the top or the bottom")
        for key, value in (("source_via", source_via), ("drain_via", drain_via),
                           ("gate_via", gate_via)):
            if not isinstance(value, int) or not (value == 0 or 20 <= value <= 100):
                raise LayoutError(f"{key} must be 0 or 20 to 100, not {value!r}")
        for key, value in (("diff_cover", diff_cover), ("poly_cover", poly_cover)):
            if not isinstance(value, int) or not 20 <= value <= 100:
                raise LayoutError(f"{key} must be 20 to 100, not {value!r}")
        device = Mos(name, kind, on_grid(x), on_grid(y), round(w, 2), round(l, 2), nf,
                     bool(guard), bool(gate_top), bool(gate_bottom), source_via,
                     drain_via, gate_via, diff_cover, poly_cover)
        parameters = " ".join(f"{key} {value}"
                              for key, value in device.gencell_parameters().items())
        self._emit("box values 0 0 0 0",
                   f"magic::gencell {MOS_KINDS[kind].generator} {name} {parameters}",
                   f"tenon_place {name} {um(device.x)} {um(device.y)}")
        self.devices[name] = device
        return device

    def nfet(self, name, x, y, w, l, nf=1, **options):
        return self.mos("nfet", name, x, y, w, l, nf, **options)

    def pfet(self, name, x, y, w, l, nf=1, **options):
        return self.mos("pfet", name, x, y, w, l, nf, **options)

    # RINGS

    def tap_ring(self, kind, inner, tap_width=0.29, metal_width=0.29, high_voltage=True):
        """Closed tap ring whose diffusion starts at the edge of `inner`.

        A ptap ties the substrate; an ntap also paints nwell over the ring and all
        it encloses.
        """
        if kind not in ("ptap", "ntap"):
            raise LayoutError(f"ring kind is ptap or ntap, not {kind!r}")
        if tap_width < CONTACT + 2 * DIFF_SURROUND - 1e-6:
            raise LayoutError(f"tap width must be at least {CONTACT + 2 * DIFF_SURROUND:.2f}")
        if metal_width < CONTACT + 2 * 0.03 - 1e-6:
            raise LayoutError(f"ring metal must be at least {CONTACT + 2 * 0.03:.2f} wide")
        diff_type, contact_type = TAP_TYPES[(kind, high_voltage)]
        outer = inner.grown(tap_width)
        left, bottom = inner.x0 - tap_width / 2, inner.y0 - tap_width / 2
        right, top = inner.x1 + tap_width / 2, inner.y1 + tap_width / 2
        if min(right - left, top - bottom) - 2 * RING_CORNER_CLEAR < CONTACT:
            raise LayoutError(f"ring around {inner} is too small for its contacts")

        well = None
        if kind == "ntap":
            surround = NWELL_OVER_MV_TAP if high_voltage else NWELL_OVER_LV_TAP
            well = self.rect("nwell", outer.grown(surround))

        # diffusion
        for side in (Rect(outer.x0, outer.y0, outer.x1, inner.y0),
                     Rect(outer.x0, inner.y1, outer.x1, outer.y1),
                     Rect(outer.x0, inner.y0, inner.x0, inner.y1),
                     Rect(inner.x1, inner.y0, outer.x1, inner.y1)):
            self._paint(diff_type, side)

        # local interconnect
        for side in ring_sides(left, bottom, right, top, CONTACT / 2).values():
            self.rect("li1", side)

        # contacts and mcon
        clear = RING_CORNER_CLEAR
        reach = CONTACT / 2
        strips = (Rect(left + clear, bottom - reach, right - clear, bottom + reach),
                  Rect(left + clear, top - reach, right - clear, top + reach),
                  Rect(left - reach, bottom + clear, left + reach, top - clear),
                  Rect(right - reach, bottom + clear, right + reach, top - clear))
        for area in strips:
            self._paint(contact_type, area)
            self._paint("mcon", area)

        # metal ring
        sides = {name: self.rect("met1", side) for name, side in
                 ring_sides(left, bottom, right, top, metal_width / 2).items()}
        metal = Rect(left, bottom, right, top).grown(metal_width / 2)
        return Ring(kind, inner, outer, metal, sides, well)

    def ptap_ring(self, inner, **options):
        return self.tap_ring("ptap", inner, **options)

    def ntap_ring(self, inner, **options):
        return self.tap_ring("ntap", inner, **options)

    # LABELS

    def label(self, net, rect, layer="met1", port=True, use=None):
        """Label `net` on metal in this cell; ports are numbered in order of first label."""
        if not NAME_PATTERN.match(net):
            raise LayoutError(f"bad net name {net!r}")
        if layer not in LAYERS or layer in ("poly", "nwell", "capm", "mimcc"):
            raise LayoutError(f"labels go on li1 or metal, not {layer!r}")
        if use not in (None, "signal", "power", "ground", "analog"):
            raise LayoutError(f"port use {use!r} is not signal, power, ground or analog")
        rect = Rect(on_grid(rect.x0), on_grid(rect.y0), on_grid(rect.x1), on_grid(rect.y1))
        self._emit(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}",
                   f"label {net} c {LAYERS[layer]}")
        if port:
            index = self.ports.setdefault(net, len(self.ports) + 1)
            self._emit(f"port make {index}")
            if use:
                self._emit(f"port use {use}")
        self.labels.append((net, layer, rect))
        return rect

    # SCRIPT

    def _check_labels(self):
        for net, layer, rect in self.labels:
            if not any(painted == layer and area.touches(rect)
                       for painted, area in self.painted):
                raise LayoutError(f"label {net} on {layer} at {rect} lies on no "
                                  f"{layer} drawn in {self.name}")

    def script(self, drc=False):
        """The whole Magic Tcl script; it writes NAME.mag, its subcells and NAME.gds
        in Magic's working folder and prints TENON OK at the end."""
        self._check_labels()
        lines = [
            "proc tenon_place {instance x y} {",
            "    set definition [instance list celldef $instance]",
            "    select cell $instance",
            "    delete",
            "    box position $x $y",
            "    getcell $definition child 0 0",
            "    identify $instance",
            "    select clear",
            "}",
            "",
        ]
        lines += [f"addpath {path}" for path in self.search_path]
        lines += [
            f"load {self.name} -silent",
            "if {[catch {",
        ]
        lines += ["    " + line for line in self._body]
        lines += [
            "    select top cell",
        ]
        if drc:
            lines += [
                "    drc style drc(full)",
                "    drc check",
                "    drc catchup",
                "    puts stdout \"TENON DRC [drc list count total]\"",
                "    foreach {why boxes} [drc listall why] {",
                "        puts stdout \"TENON WHY [llength $boxes] $why\"",
                "    }",
            ]
        lines += [
            f"    writeall force {{*}}[concat {self.name} [cellname list children {self.name}]]",
            f"    gds write {self.name}.gds",
            "    for {set entry 1} {$entry <= [feedback count]} {incr entry} {",
            "        feedback find $entry",
            "    }",
            "} message]} {",
            "    puts stderr \"tenon: $message\"",
            "    exit 1",
            "}",
            "puts stdout \"TENON OK\"",
            "quit -noprompt",
            "",
        ]
        return "\n".join(lines)


# RUNNING MAGIC

@dataclass
class Built:
    gds: Path
    mag: Path
    script: Path
    log: str
    warnings: list
    drc_count: int | None = None
    drc_messages: list | None = None


FAILING_OUTPUT = re.compile(
    r"Unrecognized layer|must be|couldn't be read|^Error|error:|not found|Cannot|Can't",
    re.IGNORECASE)
FEEDBACK = re.compile(r"^Feedback #\d+: (.*)$")

# Magic builds HVI cell by cell and reports where a gencell's HVI and the
# parent's differ; the GDS keeps the union, which the KLayout deck and Magic's
# full DRC pass, so these entries are kept as warnings.
HARMLESS_FEEDBACK = re.compile(r"CIF error in cell \S+, layer HVI: parent and child disagree")


def magicrc():
    try:
        return kit.pdk_file(MAGICRC, "magicrc")
    except kit.KitError as error:
        raise MagicError(str(error)) from error


def run_magic(script_text, workdir, rcfile=None, timeout=600):
    """Run a Tcl script in batch Magic in `workdir`; returns (exit code, stdout, stderr)."""
    workdir = Path(workdir)
    script = workdir / "run.tcl"
    script.write_text(script_text)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile or magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as timed_out:
        raise MagicError(f"Magic took over {timeout} s", str(timed_out.stdout or "")) from None
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    return result.returncode, result.stdout, result.stderr


def magic_faults(code, stdout, stderr):
    """Faults and warnings in a Magic run: any stderr line, an error message on
    stdout, a GDS feedback entry, a non-zero exit or a script cut short."""
    faults, warnings = [], []
    if code != 0:
        faults.append(f"Magic exited with {code}")
    faults += [line.strip() for line in stderr.splitlines() if line.strip()]
    for line in stdout.splitlines():
        feedback = FEEDBACK.match(line)
        if feedback:
            target = warnings if HARMLESS_FEEDBACK.search(feedback.group(1)) else faults
            target.append(line.strip())
        elif not line.startswith("TENON ") and FAILING_OUTPUT.search(line):
            faults.append(line.strip())
    if "TENON OK" not in stdout.splitlines():
        faults.append("the script did not reach its end")
    return faults, warnings


def build(cell, build_dir="build", rcfile=None, timeout=600, drc=False):
    """Run the cell's script and leave build/layout/NAME.mag and build/gds/NAME.gds.

    Magic writes into a temporary folder, and the files move into place only when
    Magic exits cleanly with no error in its output; on any fault the old outputs
    of the cell are gone too and MagicError carries Magic's messages.
    """
    build_dir = Path(build_dir)
    layout_dir = build_dir / "layout"
    gds_dir = build_dir / "gds"
    layout_dir.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{cell.name}.gds"
    mag = layout_dir / f"{cell.name}.mag"
    for stale in (gds, mag):
        stale.unlink(missing_ok=True)

    text = cell.script(drc=drc)
    script = layout_dir / f"{cell.name}.tcl"
    script.write_text(text)

    workdir = Path(tempfile.mkdtemp(prefix=f".{cell.name}.", dir=build_dir))
    try:
        code, stdout, stderr = run_magic(text, workdir, rcfile, timeout)
        log = stdout + stderr
        (layout_dir / f"{cell.name}.log").write_text(log)
        faults, warnings = magic_faults(code, stdout, stderr)
        written = workdir / f"{cell.name}.gds"
        if not faults and (not written.is_file() or written.stat().st_size == 0):
            faults.append(f"Magic wrote no {written.name}")
        if faults:
            raise MagicError(f"Magic failed on {cell.name}:\n  " + "\n  ".join(faults), log)

        for path in workdir.glob("*.mag"):
            os.replace(path, layout_dir / path.name)
        os.replace(written, gds)
    finally:
        shutil.rmtree(workdir, ignore_errors=True)

    built = Built(gds, mag, script, log, warnings)
    if drc:
        counts = re.findall(r"^TENON DRC (\d+)$", stdout, re.MULTILINE)
        built.drc_count = int(counts[-1]) if counts else None
        built.drc_messages = re.findall(r"^TENON WHY (.*)$", stdout, re.MULTILINE)
    return built
