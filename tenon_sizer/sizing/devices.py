import functools
import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from .. import kit
from ..gmid.table import TableError

# Lengths the tables hold; a stack or series device is read from these only
TABLED_LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0)
TABLED_WIDTHS = (0.42, 2.0)

# Gates on vdd reach 3.6 V, above the tables' 3.3 V; a triode conductance is carried on linearly
# in VGS from the last 100 mV that every VSB row still holds
EXTRAPOLATION_MARGIN = 0.15
EXTRAPOLATION_STEP = 0.1


class SizingError(ValueError):
    pass


# Interpolated curves are kept on the table they were read from, never keyed by id(): a freed
# table's id is handed to the next one, which then read another corner's curves
CURVES = "_interpolated_curves"


class Interpolated:
    """A table curve with its interpolants built once: PCHIP in ln(ID) and gm/ID over the last
    finite run of VGS, as the table reads them, and the rest linear."""

    def __init__(self, curve):
        self.curve = curve
        self.vgs = curve.vgs
        self.ln_id = curve.ln_id
        finite = np.isfinite(curve.ln_id) & np.isfinite(curve.gmid)
        if not finite.any():
            raise TableError(f"the table has no ID ({curve.where})")
        stop = int(np.flatnonzero(finite)[-1]) + 1
        start = stop - 1
        while start > 0 and finite[start - 1]:
            start -= 1
        self.low, self.high = float(curve.vgs[start]), float(curve.vgs[stop - 1])
        axis = curve.vgs[start:stop]
        self.smooth = {"ln_id": PchipInterpolator(axis, curve.ln_id[start:stop]),
                       "gmid": PchipInterpolator(axis, curve.gmid[start:stop])}
        self.linear = {name: (axis, np.asarray(values[start:stop], dtype=float))
                       for name, values in {**curve.ratios, **curve.linear}.items()}
        self.ratios = tuple(curve.ratios)

    def at(self, vgs):
        if not self.low - 1e-9 <= vgs <= self.high + 1e-9:
            raise TableError(f"VGS = {vgs:g} V is outside the table's run {self.low:g} to {self.high:g} V "
                             f"({self.curve.where})")
        current = math.exp(float(self.smooth["ln_id"](vgs)))
        gmid = float(self.smooth["gmid"](vgs))
        point = {"vgs": float(vgs), "id": current, "gm": gmid * current, "gmid": gmid}
        for name, (axis, values) in self.linear.items():
            value = float(np.interp(vgs, axis, values))
            point[name] = math.exp(value) * current if name in self.ratios else value
        return point

    def vgs_for_gmid(self, target):
        return self.curve.vgs_for_gmid(target)

# Lowest VGS a search reads; below it the currents are leakage
VGS_FLOOR = 0.1

# Surface potential 2 phi_F of the body-effect law that carries the tables past their last VSB row
SURFACE_POTENTIAL = 0.8


def body_shift(table, width, length, vsb):
    """Threshold rise from the last tabled VSB row to vsb, from gamma fitted to the rows' vth."""
    rows = [float(value) for value in table.vsb]
    gamma = _gamma(table, width, length)
    return gamma * (math.sqrt(SURFACE_POTENTIAL + vsb) - math.sqrt(SURFACE_POTENTIAL + rows[-1]))


@functools.cache
def _gamma(table, width, length):
    rows = [float(value) for value in table.vsb]
    thresholds = []
    for row in rows:
        curve = table.curve(width, length, float(table.vds[-1]), row)
        values = curve.linear["vth"]
        thresholds.append(float(np.median(values[np.isfinite(values)])))
    roots = [math.sqrt(SURFACE_POTENTIAL + row) - math.sqrt(SURFACE_POTENTIAL) for row in rows]
    return float(np.dot(roots, np.subtract(thresholds, thresholds[0])) / np.dot(roots, roots))


def table_width(finger_width):
    """The widest tabled finger not wider than the drawn one."""
    fitting = [width for width in TABLED_WIDTHS if width <= finger_width + 1e-9]
    if not fitting:
        raise SizingError(f"finger width {finger_width:g} um is below the narrowest tabled finger")
    return fitting[-1]


def equivalent_length(length):
    """A tabled length and the factor by which the drawn one is longer.

    A series chain of n equal devices of length L carries, at one VGS, the current of one device of
    length n L; a long-channel device of length k L carries 1/k of the current of one of length L.
    """
    for tabled in reversed(TABLED_LENGTHS):
        ratio = length / tabled
        if abs(ratio - round(ratio)) < 1e-6 and round(ratio) >= 1:
            return tabled, round(ratio)
    raise SizingError(f"length {length:g} um is neither tabled nor a whole multiple of a tabled length")


class Device:
    """A drawn device (fingers of one width, optional series chain) read from one table."""

    def __init__(self, table, width, length, fingers=1, series=1, units=1):
        self.table = table
        self.finger_width = width
        self.tabled_width = table_width(width)
        self.tabled_length, self.stretch = equivalent_length(length * series)
        self.scale = fingers * units * width / self.tabled_width / self.stretch

    def curve(self, vds, vsb):
        """The table's curve at a VDS and VSB, and the VGS shift that carries VSB past its last row."""
        vds = _clip_vds(self.table, vds)
        shift = 0.0
        if vsb > self.table.vsb[-1]:
            shift = body_shift(self.table, self.tabled_width, self.tabled_length, vsb)
            vsb = float(self.table.vsb[-1])
        vsb = _clip_vsb(self.table, vsb)
        curves = vars(self.table).setdefault(CURVES, {})
        key = (self.tabled_width, self.tabled_length, round(vds, 6), round(vsb, 6))
        if key not in curves:
            curves[key] = Interpolated(self.table.curve(self.tabled_width, self.tabled_length, vds, vsb))
        return curves[key], shift

    def at(self, vgs, vds, vsb=0.0):
        curve, shift = self.curve(vds, vsb)
        point = curve.at(vgs - shift)
        point["vgs"] = vgs
        point["vth"] = point["vth"] + shift
        scaled = dict(point)
        for name in ("id", "gm", "gds", "gmbs"):
            scaled[name] = point[name] * self.scale
        # gate and drain capacitances of a longer chain grow with its area, not shrink
        for name in ("cgg", "cgs", "cgd", "cdd"):
            scaled[name] = point[name] * self.scale * self.stretch ** 2
        return scaled

    def current(self, vgs, vds, vsb=0.0):
        return self.at(vgs, vds, vsb)["id"]

    def vgs_for(self, current, vds, vsb=0.0):
        """The VGS at which the device carries a current, by bisection on ln(ID).

        Between two VSB rows the blend reads each row at equal overdrive, which leaves the ends of the
        VGS axis empty; the bracket is the part of a 50 mV grid that the blend still holds.
        """
        curve, shift = self.curve(vds, vsb)
        target = math.log(current / self.scale)
        grid = curve.vgs + shift
        inside = ((curve.vgs >= curve.low - 1e-9) & (curve.vgs <= curve.high + 1e-9) & np.isfinite(curve.ln_id)
                  & (grid >= VGS_FLOOR) & (grid <= float(self.table.vgs[-1])))
        if not inside.any():
            raise SizingError(f"{self.describe()} has no table values at VDS {vds:g} V, VSB {vsb:g} V")
        voltages = grid[inside]
        errors = curve.ln_id[inside] - target
        if errors[-1] < 0:
            raise SizingError(f"{self.describe()} cannot carry {current:.3g} A below VGS {voltages[-1]:.2f} V")
        if errors[0] > 0:
            raise SizingError(f"{self.describe()} carries more than {current:.3g} A at VGS {voltages[0]:.2f} V")
        upper = int(np.argmax(errors >= 0))
        if upper == 0:
            return float(voltages[0])
        smooth = curve.smooth["ln_id"]
        return brentq(lambda vgs: float(smooth(vgs - shift)) - target, float(voltages[upper - 1]),
                      float(voltages[upper]), xtol=1e-7)

    def conductance(self, vgs, vsb=0.0):
        """Small-signal conductance at VDS = 0 of a triode device carrying no DC current.

        The chord ID/VDS at the table's lowest VDS and the slope gds there bracket the value at
        zero; for a square-law device 2 chord - gds is exact.
        """
        vds = float(self.table.vds[0])
        top = float(self.table.vgs[-1]) - EXTRAPOLATION_MARGIN
        if vgs <= top:
            return self._conductance(vgs, vds, vsb)
        upper = self._conductance(top, vds, vsb)
        lower = self._conductance(top - EXTRAPOLATION_STEP, vds, vsb)
        return upper + (upper - lower) * (vgs - top) / EXTRAPOLATION_STEP

    def _conductance(self, vgs, vds, vsb):
        # each VSB row at the same VGS: deep in triode the body only shifts the overdrive a little
        rows = self.table.vsb
        vsb = float(np.clip(vsb, rows[0], rows[-1]))
        upper = int(np.clip(np.searchsorted(rows, vsb), 1, len(rows) - 1))
        fraction = (vsb - rows[upper - 1]) / (rows[upper] - rows[upper - 1])
        value = 0.0
        for index, weight in ((upper - 1, 1 - fraction), (upper, fraction)):
            if weight < 1e-9:
                continue
            point = self.at(vgs, vds, float(rows[index]))
            value += weight * (2 * point["id"] / vds - point["gds"])
        return value

    def describe(self):
        return (f"{self.table.device} {self.finger_width:g}/{self.tabled_length * self.stretch:g} "
                f"at {self.table.corner} {self.table.temperature} C")


def _clip_vds(table, vds):
    return float(np.clip(vds, table.vds[0], table.vds[-1]))


def _clip_vsb(table, vsb):
    # below a millivolt the VSB blend only shifts the VGS axis off its top
    if vsb < 1e-3:
        return float(table.vsb[0])
    return float(np.clip(vsb, table.vsb[0], table.vsb[-1]))


def stack_conductance(table, width, lengths, vgs, vsb):
    """Series triode chain with no DC current: every node sits at one voltage, so 1/g adds."""
    resistance = sum(1.0 / Device(table, width, length).conductance(vgs, vsb) for length in lengths)
    return 1.0 / resistance


def stack_for(table, width, conductance, vgs, vsb, choices=(20.0, 16.0, 12.0, 8.0, 6.0, 4.0), most=6):
    """The chain of tabled lengths, longest first, nearest a conductance; fewer devices break ties."""
    unit = {length: 1.0 / Device(table, width, length).conductance(vgs, vsb) for length in choices}
    wanted = 1.0 / conductance
    best = None

    def search(prefix, total, start):
        nonlocal best
        if prefix:
            key = (round(abs(math.log(total / wanted)), 2), len(prefix))
            if best is None or key < best[0]:
                best = (key, list(prefix))
        if len(prefix) == most or total > wanted * 1.05:
            return
        for index in range(start, len(choices)):
            length = choices[index]
            search(prefix + [length], total + unit[length], index)

    search([], 0.0, 0)
    return best[1]


def mirror_device(table, current, vgs, vds, length, vsb=0.0):
    """One finger of a mirror output that carries a current at the master's VGS, or None where
    even 0.42 um carries more. The finger is read from the widest tabled finger under it."""
    total = 0.42
    for _ in range(4):
        device = Device(table, total, length)
        total = total * current / device.current(vgs, vds, vsb)
        if total < 0.42 - 1e-9:
            return None
    return 1, round(total, 2)


# KIT COEFFICIENTS

MISMATCH = re.compile(r"sw_mm_vth0_sky130_fd_pr__(nfet|pfet)_g5v0d10v5\s*=\s*([0-9.eE+-]+)")
CAPACITOR = {
    "ca": re.compile(r"\.param\s+sw_cap_mim_ca\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}"),
    "dw": re.compile(r"\.param\s+sw_cap_mim_dw\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}"),
}
CAPACITOR_FILES = {"typical": "nom", "high": "high", "low": "low"}
COMBINED = "sky130A/libs.tech/combined"


def mismatch_coefficients():
    """Threshold mismatch of both 5 V devices in V um (sigma of one device times sqrt(W L))."""
    path = kit.pdk_file(f"{COMBINED}/continuous/models_global.spice", "global model parameters")
    found = dict((device, float(value)) for device, value in MISMATCH.findall(path.read_text()))
    if set(found) != {"nfet", "pfet"}:
        raise SizingError(f"{path.name}: no threshold mismatch coefficient of both 5 V devices")
    return found


def capacitor_coefficients():
    """MiM area capacitance (F/um2) and width bias (um) at each capacitance corner."""
    coefficients = {}
    for corner, name in CAPACITOR_FILES.items():
        path = kit.pdk_file(f"{COMBINED}/continuous/parameters_cap_{name}.spice", "capacitor parameters")
        text = path.read_text()
        values = {}
        for key, pattern in CAPACITOR.items():
            match = pattern.search(text)
            if not match:
                raise SizingError(f"{path.name}: no sw_cap_mim_{key}")
            values[key] = float(match.group(1)) + float(match.group(2))
        coefficients[corner] = {"area": values["ca"], "bias": values["dw"] * 1e6}
    return coefficients


def mim_capacitance(side, coefficients):
    """One square cap_mim_m3_1 of a side in um, as the kit's model computes it."""
    effective = side + coefficients["bias"]
    return coefficients["area"] * effective * effective
