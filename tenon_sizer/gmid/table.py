import argparse
import math
import re
import zipfile
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from ..design import MIN_WIDTH

DEVICES = ("nfet", "pfet")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
FOLDER = Path("build/tables")

AXES = ("width", "length", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
NOISE = ("thermal", "flicker")
LABELS = ("device", "model", "corner", "temperature")
REQUIRED = AXES + QUANTITIES + ("noise_vgs",) + NOISE + LABELS

# Read in VGS, VDS and VSB as logarithms of their ratios to ID, then multiplied by the interpolated ID
RATIOS = ("gds", "gmbs")
SMOOTH = ("ln_id", "gmid")
LINEAR = ("vth", "vdsat", "cgg", "cgs", "cgd", "cdd")

# The axes are float32, so a decimal query such as VDS = 0.05 meets its grid point within this
VOLTAGE_TOLERANCE = 1e-6
SIZE_TOLERANCE = 1e-5

GRID = 0.005

PLATEAU_TOLERANCE = 0.03
PLATEAU_DECADES = 2
PLATEAU_POINTS = 3


class TableError(ValueError):
    pass


class ReachError(TableError):
    """A question that one (corner, temperature) point cannot answer though its table is sound."""


# FILES


def temperature_name(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def check_point(device, corner, temperature):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    if isinstance(temperature, str):
        text = temperature.strip()
        try:
            temperature = -float(text[1:]) if text.startswith("m") else float(text)
        except ValueError:
            raise TableError(f"temperature {text!r} is not a number") from None
    if temperature not in TEMPERATURES:
        known = ", ".join(str(value) for value in TEMPERATURES)
        raise TableError(f"no tables at {temperature:g} C (tabled: {known})")
    return device, corner, int(temperature)


def table_path(folder, device, corner, temperature):
    device, corner, temperature = check_point(device, corner, temperature)
    return Path(folder) / f"{device}_{corner}_{temperature_name(temperature)}.npz"


# RESULTS


@dataclass
class Sizing:
    device: str
    corner: str
    temperature: int
    length: float
    width: float
    fingers: int
    finger_width: float
    table_width: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gmid: float
    gds: float
    gmbs: float
    vth: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    note: str = ""

    def row(self):
        return asdict(self)


@dataclass
class Stack:
    device: str
    corner: str
    temperature: int
    length: float
    width: float
    fingers: int
    finger_width: float
    table_width: float
    series: int
    vgs: float
    vds: float
    vsb: float
    wanted: float
    conductance: float
    unit_conductance: float
    gds: float
    note: str = ""

    def row(self):
        return asdict(self)


@dataclass
class Plateau:
    gmid: float
    vgs_low: float
    vgs_high: float
    current_low: float
    current_high: float
    points: int

    @property
    def exists(self):
        return self.points >= PLATEAU_POINTS


RESULTS = {"size_gmid": Sizing, "size_current": Sizing, "stack": Stack}


# GRID HELPERS


def _weights(axis, value, name):
    """Grid indices and linear weights for a value on an axis; outside the axis is an error."""
    low, high = axis[0], axis[-1]
    if not math.isfinite(value) or value < low - VOLTAGE_TOLERANCE or value > high + VOLTAGE_TOLERANCE:
        raise TableError(f"{name} = {value:g} V is outside the table ({low:g} to {high:g} V); tables are not extrapolated")
    if len(axis) == 1:
        return [(0, 1.0)]
    upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
    lower = upper - 1
    if abs(axis[lower] - value) <= VOLTAGE_TOLERANCE:
        return [(lower, 1.0)]
    if abs(axis[upper] - value) <= VOLTAGE_TOLERANCE:
        return [(upper, 1.0)]
    fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
    return [(lower, 1.0 - fraction), (upper, fraction)]


def _resample(axis, values, points, smooth):
    """Values read at other points of their axis, PCHIP or linear within each finite run, NaN outside."""
    result = np.full(len(points), np.nan)
    finite = np.concatenate([[0], np.isfinite(values).astype(int), [0]])
    edges = np.flatnonzero(np.diff(finite))
    for start, stop in zip(edges[::2], edges[1::2]):
        inside = (points >= axis[start] - VOLTAGE_TOLERANCE) & (points <= axis[stop - 1] + VOLTAGE_TOLERANCE)
        clipped = np.clip(points[inside], axis[start], axis[stop - 1])
        if stop - start == 1:
            result[inside] = values[start]
        elif smooth:
            result[inside] = PchipInterpolator(axis[start:stop], values[start:stop])(clipped)
        else:
            result[inside] = np.interp(clipped, axis[start:stop], values[start:stop])
    return result


def _finite_run(values, index):
    finite = np.isfinite(values)
    start = stop = index
    while start > 0 and finite[start - 1]:
        start -= 1
    while stop < len(values) - 1 and finite[stop + 1]:
        stop += 1
    return start, stop + 1


def _fingers(total, table_width):
    """Equal fingers no narrower than the tabled finger width, each snapped to the drawing grid.

    The models are binned in W, so a finger is scaled up from the table's finger, by less than two,
    rather than cut down below it.
    """
    fingers = max(1, math.floor(total / table_width + SIZE_TOLERANCE))
    finger_width = max(GRID, round(total / fingers / GRID) * GRID)
    note = ""
    if finger_width < MIN_WIDTH - SIZE_TOLERANCE:
        note = f"width {finger_width:.3f} um is below the kit's minimum {MIN_WIDTH} um"
    return fingers, finger_width, note


def _series(ratio):
    """The whole number of series devices nearest to a conductance ratio, judged on a log scale."""
    low = max(1, math.floor(ratio))
    high = max(1, math.ceil(ratio))
    return min((low, high), key=lambda count: abs(math.log(ratio / count)))


def find_plateau(vgs, current, gmid, tolerance=PLATEAU_TOLERANCE, decades=PLATEAU_DECADES):
    """The low-VGS run of gm/ID within tolerance of its greatest value over the lowest decades of ID."""
    vgs, current, gmid = (np.asarray(values, dtype=float) for values in (vgs, current, gmid))
    order = np.argsort(vgs, kind="stable")
    vgs, current, gmid = vgs[order], current[order], gmid[order]

    valid = np.isfinite(current) & (current > 0) & np.isfinite(gmid)
    if not valid.any():
        raise TableError("no positive current to find a gm/ID plateau in")
    region = valid & (current <= current[valid].min() * 10**decades)
    peak = int(np.flatnonzero(region)[np.argmax(gmid[region])])

    # The plateau is the run of flat points around the peak, in VGS order
    flat = region & (gmid >= (1 - tolerance) * gmid[peak])
    start = stop = peak
    while start > 0 and flat[start - 1]:
        start -= 1
    while stop < len(flat) - 1 and flat[stop + 1]:
        stop += 1
    return Plateau(
        gmid=float(gmid[peak]),
        vgs_low=float(vgs[start]),
        vgs_high=float(vgs[stop]),
        current_low=float(current[start]),
        current_high=float(current[stop]),
        points=stop - start + 1,
    )


# CURVE


class Curve:
    """Blended quantities on the VGS grid at one width, length, VDS and VSB."""

    def __init__(self, vgs, ln_id, gmid, ratios, linear, where, shifted=False):
        self.vgs = vgs
        self.ln_id = ln_id
        self.gmid = gmid
        self.ratios = ratios
        self.linear = linear
        self.where = where
        self.shifted = shifted

    def _missing(self, name, index):
        message = f"the table has no {name} at VGS = {self.vgs[index]:g} V ({self.where})"
        if self.shifted:
            message += "; between VSB rows each row is read at equal VGS - vth, which can leave the VGS axis"
        return TableError(message)

    def _smooth(self, values, vgs, weights, name):
        for index, _ in weights:
            if not np.isfinite(values[index]):
                raise self._missing(name, index)
        if len(weights) == 1:
            return float(values[weights[0][0]])
        start, stop = _finite_run(values, weights[0][0])
        return float(PchipInterpolator(self.vgs[start:stop], values[start:stop])(vgs))

    def _linear(self, values, weights, name):
        value = sum(weight * values[index] for index, weight in weights)
        if not np.isfinite(value):
            raise self._missing(name, weights[0][0])
        return float(value)

    def at(self, vgs):
        weights = _weights(self.vgs, vgs, "VGS")
        current = math.exp(self._smooth(self.ln_id, vgs, weights, "ID"))
        gmid = self._smooth(self.gmid, vgs, weights, "gm/ID")
        point = {"vgs": float(vgs), "id": current, "gm": gmid * current, "gmid": gmid}
        for name, ratio in self.ratios.items():
            point[name] = math.exp(self._linear(ratio, weights, name)) * current
        for name, values in self.linear.items():
            point[name] = self._linear(values, weights, name)
        return point

    def vgs_for_gmid(self, target):
        """The highest VGS at which gm/ID equals the target.

        A curve can cross one gm/ID more than once: the 5 V nfet's gm/ID dips and rises again in
        moderate inversion. The highest crossing carries the most current per width, so it is taken.
        """
        valid = np.isfinite(self.gmid) & np.isfinite(self.ln_id)
        if not valid.any():
            raise TableError(f"the table has no gm/ID ({self.where})")
        start, stop = _finite_run(np.where(valid, self.gmid, np.nan), int(np.flatnonzero(valid)[-1]))
        values = self.gmid[start:stop]
        greatest = start + int(np.argmax(values))
        last = stop - 1

        if target > self.gmid[greatest]:
            raise ReachError(
                f"gm/ID {target:g} /V is above the table's greatest, {self.gmid[greatest]:.4g} /V "
                f"at VGS = {self.vgs[greatest]:g} V ({self.where})"
            )
        if target < self.gmid[last]:
            raise ReachError(
                f"gm/ID {target:g} /V is below the strongest inversion in the table, "
                f"{self.gmid[last]:.4g} /V at VGS = {self.vgs[last]:g} V ({self.where})"
            )
        crossing = start + int(np.flatnonzero(values >= target)[-1])
        if crossing == last:
            return float(self.vgs[last])
        curve = PchipInterpolator(self.vgs[start:stop], values)
        return float(brentq(lambda vgs: curve(vgs) - target, self.vgs[crossing], self.vgs[crossing + 1], xtol=1e-9))

    def plateau(self):
        return find_plateau(self.vgs, np.exp(self.ln_id), self.gmid)


# TABLE


class Table:
    """One device at one corner and temperature; values per finger of the tabled finger width."""

    def __init__(self, arrays, source):
        self.source = source
        self.device, self.model, self.corner = (_label(arrays[name]) for name in ("device", "model", "corner"))
        temperature = float(arrays["temperature"])
        self.temperature = int(temperature) if temperature.is_integer() else temperature
        for name in AXES:
            setattr(self, name, np.asarray(arrays[name], dtype=float))
        self.noise_vgs = np.asarray(arrays["noise_vgs"], dtype=float)
        self.quantities = {name: arrays[name] for name in QUANTITIES}
        self.noise = {name: arrays[name] for name in NOISE}

    def __repr__(self):
        return f"Table({self.device} {self.corner} {self.temperature} C)"

    # LOADING

    @classmethod
    def load(cls, device, corner, temperature, folder=FOLDER):
        device, corner, temperature = check_point(device, corner, temperature)
        path = table_path(folder, device, corner, temperature)
        if not path.is_file():
            raise TableError(f"no table for {device} {corner} {temperature} C: {path} is missing; build the tables first")
        table = cls.read(path)
        if (table.device, table.corner, table.temperature) != (device, corner, temperature):
            raise TableError(
                f"{path} holds {table.device} {table.corner} {table.temperature} C, "
                f"not {device} {corner} {temperature} C"
            )
        return table

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as archive:
                if not isinstance(archive, np.lib.npyio.NpzFile):
                    raise TableError(f"{path} is a single array, not a table archive")
                missing = [name for name in REQUIRED if name not in archive.files]
                if missing:
                    raise TableError(f"{path} lacks {', '.join(missing)}")
                arrays = {name: archive[name] for name in REQUIRED}
        except TableError:
            raise
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a readable table ({type(error).__name__}: {error})") from error
        _check_arrays(arrays, path)
        return cls(arrays, path)

    @classmethod
    def corners(cls, device, folder=FOLDER):
        """Every (corner, temperature) table of a device, keyed in corner then temperature order."""
        return {
            (corner, temperature): cls.load(device, corner, temperature, folder)
            for corner in CORNERS
            for temperature in TEMPERATURES
        }

    # POINT QUERIES

    def _tabled(self, name, value):
        axis = getattr(self, name)
        matches = np.flatnonzero(np.abs(axis - value) <= SIZE_TOLERANCE * max(1.0, abs(value)))
        if not len(matches):
            listed = ", ".join(f"{entry:g}" for entry in axis)
            raise TableError(f"{name} {value:g} um is not tabled (tabled: {listed}); tables are not interpolated in {name}")
        return int(matches[0])

    def curve(self, width, length, vds, vsb=0.0):
        """ln(ID), gm/ID and the other quantities on the VGS grid at one width, length, VDS and VSB.

        Rows are blended linearly in VDS at equal VGS. Between two VSB rows the blend is linear too, but
        each row is read at the same gate overdrive VGS - vth rather than at the same VGS: VSB acts mainly
        as a threshold shift, and at equal VGS a 0.4 V step of VSB leaves ID in moderate inversion tens
        of percent off a straight line.
        """
        w = self._tabled("width", width)
        l = self._tabled("length", length)
        vds_weights = _weights(self.vds, vds, "VDS")
        vsb_weights = _weights(self.vsb, vsb, "VSB")

        local = {name: np.asarray(self.quantities[name][w, l], dtype=float) for name in QUANTITIES}
        with np.errstate(divide="ignore", invalid="ignore"):
            current = np.where(local["id"] > 0, local["id"], np.nan)
            forms = {"ln_id": np.log(current), "gmid": local["gm"] / current}
            # gds and gmbs fall off exponentially with VDS in weak inversion and in saturation
            forms.update({name: np.log(np.where(local[name] > 0, local[name], np.nan) / current) for name in RATIOS})
        forms.update({name: local[name] for name in LINEAR})
        rows = {
            index: {form: sum(weight * values[index, j] for j, weight in vds_weights) for form, values in forms.items()}
            for index, _ in vsb_weights
        }

        # Threshold shift between VSB rows
        if len(vsb_weights) == 1:
            blended = rows[vsb_weights[0][0]]
        else:
            thresholds = {}
            for index, _ in vsb_weights:
                finite = rows[index]["vth"][np.isfinite(rows[index]["vth"])]
                if not len(finite):
                    raise TableError(f"the table has no vth at VSB = {self.vsb[index]:g} V to blend VSB rows with")
                thresholds[index] = float(np.median(finite))
            threshold = sum(weight * thresholds[index] for index, weight in vsb_weights)
            blended = {
                form: sum(
                    weight * _resample(self.vgs, rows[index][form], self.vgs + thresholds[index] - threshold, form in SMOOTH)
                    for index, weight in vsb_weights
                )
                for form in forms
            }

        where = f"{self.device} {self.corner} {self.temperature} C, W {width:g} L {length:g} VDS {vds:g} VSB {vsb:g}"
        ratios = {name: blended[name] for name in RATIOS}
        linear = {name: blended[name] for name in LINEAR}
        return Curve(self.vgs, blended["ln_id"], blended["gmid"], ratios, linear, where, shifted=len(vsb_weights) > 1)

    def at(self, width, length, vgs, vds, vsb=0.0):
        """Every quantity of one tabled finger at one bias point."""
        return self.curve(width, length, vds, vsb).at(vgs)

    def noise_at(self, width, length, vgs):
        """Thermal and flicker drain current noise densities (A^2/Hz at 1 kHz) of one finger, log-linear in VGS."""
        w = self._tabled("width", width)
        l = self._tabled("length", length)
        weights = _weights(self.noise_vgs, vgs, "noise VGS")
        densities = {}
        for name in NOISE:
            values = np.asarray(self.noise[name][w, l], dtype=float)
            picked = [values[index] for index, _ in weights]
            if not all(np.isfinite(value) and value > 0 for value in picked):
                densities[name] = math.nan
                continue
            densities[name] = math.exp(sum(weight * math.log(value) for value, (_, weight) in zip(picked, weights)))
        return densities

    def plateau(self, width, length, vds, vsb=0.0):
        return self.curve(width, length, vds, vsb).plateau()

    def plateaus(self):
        """The weak-inversion plateau at every tabled width, length, VSB and VDS."""
        current = np.asarray(self.quantities["id"], dtype=float)
        with np.errstate(divide="ignore", invalid="ignore"):
            gmid = np.asarray(self.quantities["gm"], dtype=float) / current
        rows = []
        for index in np.ndindex(current.shape[:-1]):
            plateau = find_plateau(self.vgs, current[index], gmid[index])
            w, l, b, d = index
            row = {"width": self.width[w], "length": self.length[l], "vsb": self.vsb[b], "vds": self.vds[d]}
            row.update(asdict(plateau), exists=plateau.exists)
            rows.append(row)
        return pd.DataFrame(rows)

    # SIZING

    def _table_width(self, total, tabled=None):
        """The tabled finger width the data come from: the given one, else the widest not above the device."""
        if tabled is not None:
            return float(self.width[self._tabled("width", tabled)])
        fitting = self.width[self.width <= total * (1 + SIZE_TOLERANCE)]
        return float(fitting.max() if len(fitting) else self.width.min())

    def _sizing(self, point, table_width, total, length, vds, vsb):
        fingers, finger_width, note = _fingers(total, table_width)
        scale = fingers * finger_width / table_width
        scaled = {name: point[name] * scale for name in ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")}
        return Sizing(
            device=self.device,
            corner=self.corner,
            temperature=self.temperature,
            length=float(length),
            width=fingers * finger_width,
            fingers=fingers,
            finger_width=finger_width,
            table_width=table_width,
            vgs=point["vgs"],
            vds=float(vds),
            vsb=float(vsb),
            gmid=point["gmid"],
            vth=point["vth"],
            vdsat=point["vdsat"],
            note=note,
            **scaled,
        )

    def size_gmid(self, gmid, length, vds, vsb=0.0, gm=None, current=None, width=None):
        """The device that gives gm (or carries the current) at a gm/ID, from the tabled finger data."""
        if (gm is None) == (current is None):
            raise TableError("give either gm or the current")
        wanted = gm if gm is not None else current
        if not (wanted > 0 and gmid > 0):
            raise TableError("gm, current and gm/ID must be positive")

        def attempt(table_width):
            curve = self.curve(table_width, length, vds, vsb)
            point = curve.at(curve.vgs_for_gmid(gmid))
            per_finger = point["gm"] if gm is not None else point["id"]
            return point, wanted / per_finger * table_width

        table_width = self._table_width(None, width) if width is not None else float(self.width.min())
        point, total = attempt(table_width)
        chosen = self._table_width(total, width)
        if chosen != table_width:
            table_width = chosen
            point, total = attempt(table_width)
        return self._sizing(point, table_width, total, length, vds, vsb)

    def size_current(self, vgs, current, length, vds, vsb=0.0, width=None):
        """The device that carries a current at a VGS."""
        if not current > 0:
            raise TableError("the current must be positive")

        def attempt(table_width):
            point = self.at(table_width, length, vgs, vds, vsb)
            return point, current / point["id"] * table_width

        table_width = self._table_width(None, width) if width is not None else float(self.width.min())
        point, total = attempt(table_width)
        chosen = self._table_width(total, width)
        if chosen != table_width:
            table_width = chosen
            point, total = attempt(table_width)
        return self._sizing(point, table_width, total, length, vds, vsb)

    def stack(self, conductance, vgs, length, width=None, vds=None, vsb=0.0):
        """Series triode devices of one width and length for a wanted conductance.

        The conductance of one device is ID/VDS at a small VDS, the table's lowest unless given. A stack of
        n devices is taken as 1/n of one device, which leaves out the body effect and the lower VGS of
        the upper devices. Without a width, one device is sized instead.
        """
        if not conductance > 0:
            raise TableError("the conductance must be positive")
        vds = float(self.vds[0]) if vds is None else float(vds)

        def per_width(table_width):
            point = self.at(table_width, length, vgs, vds, vsb)
            return point["id"] / vds / table_width, point["gds"] / table_width

        if width is not None:
            table_width = self._table_width(width)
            chord, slope = per_width(table_width)
            total = width
        else:
            table_width = float(self.width.min())
            chord, slope = per_width(table_width)
            total = conductance / chord
            chosen = self._table_width(total)
            if chosen != table_width:
                table_width = chosen
                chord, slope = per_width(table_width)
                total = conductance / chord

        fingers, finger_width, note = _fingers(total, table_width)
        drawn = fingers * finger_width
        one = chord * drawn
        if width is None:
            series = 1
        else:
            ratio = one / conductance
            if ratio < 1 / math.sqrt(2):
                raise ReachError(
                    f"one {drawn:g}/{length:g} device conducts {engineering(one, 'S')} at VGS {vgs:g} V, "
                    f"well short of {engineering(conductance, 'S')}; it needs W = {conductance / chord:.3g} um"
                )
            series = _series(ratio)
        return Stack(
            device=self.device,
            corner=self.corner,
            temperature=self.temperature,
            length=float(length),
            width=drawn,
            fingers=fingers,
            finger_width=finger_width,
            table_width=table_width,
            series=series,
            vgs=float(vgs),
            vds=vds,
            vsb=float(vsb),
            wanted=float(conductance),
            conductance=one / series,
            unit_conductance=one,
            gds=slope * drawn,
            note=note,
        )

    # CORNERS

    def ask(self, question, **arguments):
        if question not in RESULTS:
            raise TableError(f"unknown question {question!r} (known: {', '.join(RESULTS)})")
        return getattr(self, question)(**arguments)

    @classmethod
    def corner_query(cls, device, question, folder=FOLDER, **arguments):
        """One sizing question at every (corner, temperature) point of a device, one row per point."""
        return corner_frame(cls.corners(device, folder), question, **arguments)


def corner_frame(tables, question, **arguments):
    """One row per table for a sizing question.

    A point that cannot reach the answer gets a row with its reason in note and ok false; any other
    error, such as an untabled length, is raised.
    """
    if question not in RESULTS:
        raise TableError(f"unknown question {question!r} (known: {', '.join(RESULTS)})")
    rows = []
    for table in tables.values():
        try:
            row = table.ask(question, **arguments).row()
        except ReachError as error:
            row = {"device": table.device, "corner": table.corner, "temperature": table.temperature}
            row.update(note=str(error), ok=False)
        else:
            row["ok"] = True
        rows.append(row)
    columns = [field.name for field in fields(RESULTS[question])] + ["ok"]
    return pd.DataFrame(rows, columns=columns)


def _label(value):
    value = np.asarray(value).item()
    return value.decode() if isinstance(value, bytes) else str(value)


def _check_arrays(arrays, path):
    for name in LABELS:
        if np.asarray(arrays[name]).shape != ():
            raise TableError(f"{path}: {name} must be a single value")
    try:
        float(arrays["temperature"])
    except (TypeError, ValueError):
        raise TableError(f"{path}: temperature {arrays['temperature']!r} is not a number") from None

    for name in AXES + ("noise_vgs",):
        axis = np.asarray(arrays[name])
        if axis.ndim != 1 or len(axis) == 0 or axis.dtype.kind not in "fiu":
            raise TableError(f"{path}: axis {name} must be a non-empty list of numbers")
        if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"{path}: axis {name} must be finite and strictly increasing")

    shape = tuple(len(arrays[name]) for name in AXES)
    for name in QUANTITIES:
        if arrays[name].shape != shape or arrays[name].dtype.kind != "f":
            raise TableError(f"{path}: {name} has shape {arrays[name].shape}, expected {shape} of floats")
    noise_shape = (len(arrays["width"]), len(arrays["length"]), len(arrays["noise_vgs"]))
    for name in NOISE:
        if arrays[name].shape != noise_shape or arrays[name].dtype.kind != "f":
            raise TableError(f"{path}: {name} has shape {arrays[name].shape}, expected {noise_shape} of floats")


# UNITS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(meg|[fpnuµmkg])?\s*$", re.IGNORECASE)
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}


def quantity(text):
    """A number with an optional SPICE suffix: 1.3u, 20n, 2meg. As in SPICE, m is milli."""
    match = NUMBER.match(text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number with an optional suffix (f p n u m k meg g)")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def engineering(value, unit="", digits=3):
    if value is None or not math.isfinite(value):
        return "-"
    if value == 0:
        return f"0 {unit}".rstrip()
    exponent = min(9, max(-15, 3 * math.floor(math.log10(abs(value)) / 3)))
    scaled = value / 10**exponent
    if abs(float(f"{scaled:.{digits}g}")) >= 1000 and exponent < 9:
        exponent += 3
        scaled = value / 10**exponent
    return f"{scaled:.{digits}g} {PREFIXES[exponent]}{unit}".rstrip()


# DISPLAY

SIZING_COLUMNS = (
    ("corner", "corner", str),
    ("T (C)", "temperature", lambda value: f"{value:g}"),
    ("W (um)", "width", lambda value: f"{value:.3f}"),
    ("fingers", "fingers", lambda value: f"{value:g}"),
    ("finger W (um)", "finger_width", lambda value: f"{value:.3f}"),
    ("VGS (V)", "vgs", lambda value: f"{value:.3f}"),
    ("ID", "id", lambda value: engineering(value, "A")),
    ("gm", "gm", lambda value: engineering(value, "S")),
    ("gm/ID (/V)", "gmid", lambda value: f"{value:.2f}"),
    ("gds", "gds", lambda value: engineering(value, "S")),
    ("gmbs", "gmbs", lambda value: engineering(value, "S")),
    ("vth (V)", "vth", lambda value: f"{value:.3f}"),
    ("vdsat (V)", "vdsat", lambda value: f"{value:.3f}"),
    ("cgg", "cgg", lambda value: engineering(value, "F")),
    ("cgs", "cgs", lambda value: engineering(value, "F")),
    ("cgd", "cgd", lambda value: engineering(value, "F")),
    ("cdd", "cdd", lambda value: engineering(value, "F")),
    ("note", "note", str),
)

STACK_COLUMNS = (
    ("corner", "corner", str),
    ("T (C)", "temperature", lambda value: f"{value:g}"),
    ("series", "series", lambda value: f"{value:g}"),
    ("W (um)", "width", lambda value: f"{value:.3f}"),
    ("fingers", "fingers", lambda value: f"{value:g}"),
    ("L (um)", "length", lambda value: f"{value:g}"),
    ("one device", "unit_conductance", lambda value: engineering(value, "S")),
    ("stack", "conductance", lambda value: engineering(value, "S")),
    ("stack / wanted", "ratio", lambda value: f"{value:.3f}"),
    ("gds of one", "gds", lambda value: engineering(value, "S")),
    ("note", "note", str),
)


def display(frame, question):
    """Headers and formatted rows of a query frame."""
    columns = STACK_COLUMNS if question == "stack" else SIZING_COLUMNS
    if question == "stack":
        frame = frame.assign(ratio=frame["conductance"] / frame["wanted"])
    headers = [header for header, _, _ in columns]
    rows = []
    for record in frame.to_dict("records"):
        row = []
        for _, key, form in columns:
            value = record.get(key)
            if value is None or (isinstance(value, float) and math.isnan(value)):
                row.append("" if key == "note" else "-")
            else:
                row.append(form(value))
        rows.append(row)
    return headers, rows


def text_table(headers, rows):
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [headers, *rows]]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def markdown_table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "|".join("---" for _ in headers) + "|"]
    lines += ["| " + " | ".join(cell.replace("|", "/") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# COMMAND


def register(commands):
    """Add `device` to the subcommands of the tenon-sizer command line."""
    parser = commands.add_parser(
        "device",
        help="size one device from the gm/ID tables",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=(
            "Size one device from the gm/ID tables. Lengths and widths are in um and must be tabled;\n"
            "currents, conductances and gm take suffixes (1.3u, 200n).\n\n"
            "  from gm and gm/ID:     tenon-sizer device nfet --gm 1.3u --gmid 5 --l 12 --vds 1 --vsb 0.2 --corner all\n"
            "  from current and gm/ID: tenon-sizer device pfet --id 0.3u --gmid 8 --l 8 --vds 0.3\n"
            "  from VGS and current:   tenon-sizer device pfet --vgs 0.9 --id 0.3u --l 8 --vds 0.3\n"
            "  triode stack:           tenon-sizer device nfet --conductance 1.6u --vgs 2.9 --l 20 --w 0.42"
        ),
    )
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("--l", type=float, required=True, help="length in um, a tabled value")
    parser.add_argument("--gm", type=quantity, help="transconductance in S")
    parser.add_argument("--gmid", type=quantity, help="gm/ID in /V")
    parser.add_argument("--id", type=quantity, help="drain current in A")
    parser.add_argument("--vgs", type=quantity, help="gate-source voltage in V (a magnitude for the pfet)")
    parser.add_argument("--conductance", type=quantity, help="wanted triode conductance in S")
    parser.add_argument("--w", type=float, help="device width in um for a triode stack")
    parser.add_argument("--vds", type=quantity, help="drain-source voltage in V; a stack defaults to the lowest tabled")
    parser.add_argument("--vsb", type=quantity, default=0.0, help="source-bulk voltage in V, VBS for the pfet (default 0)")
    parser.add_argument("--table-width", type=float, help="tabled finger width to size from")
    parser.add_argument("--corner", default="tt", help="tt, ss, ff, sf, fs or all (default tt)")
    parser.add_argument("--temp", help="temperature in C with a single corner: -40, 27 or 125 (default 27)")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder of the tables (default build/tables)")
    parser.set_defaults(run=command_device)
    return parser


def question_of(arguments):
    """The sizing question and its keyword arguments that a set of device options asks."""
    if arguments.conductance is not None:
        if arguments.vgs is None or arguments.gm is not None or arguments.gmid is not None or arguments.id is not None:
            raise TableError("a triode stack takes --conductance and --vgs (and optionally --w and --vds)")
        options = {"conductance": arguments.conductance, "vgs": arguments.vgs, "length": arguments.l, "vsb": arguments.vsb}
        options.update(width=arguments.w, vds=arguments.vds)
        return "stack", options

    if arguments.vds is None:
        raise TableError("sizing needs --vds")
    if arguments.w is not None:
        raise TableError("--w is for a triode stack; a sized device takes --table-width for its finger data")
    common = {"length": arguments.l, "vds": arguments.vds, "vsb": arguments.vsb, "width": arguments.table_width}
    if arguments.gmid is not None and arguments.vgs is None and (arguments.gm is None) != (arguments.id is None):
        return "size_gmid", dict(common, gmid=arguments.gmid, gm=arguments.gm, current=arguments.id)
    if arguments.vgs is not None and arguments.id is not None and arguments.gm is None and arguments.gmid is None:
        return "size_current", dict(common, vgs=arguments.vgs, current=arguments.id)
    raise TableError("give --gmid with --gm or --id, --vgs with --id, or --conductance with --vgs")


TITLES = {"size_gmid": "sized from gm/ID", "size_current": "sized from VGS and ID", "stack": "triode stack"}


def conditions(options):
    parts = []
    for name, value in options.items():
        if value is None:
            continue
        if name in ("gm", "conductance"):
            parts.append(f"{name} {engineering(value, 'S')}")
        elif name == "current":
            parts.append(f"ID {engineering(value, 'A')}")
        elif name == "gmid":
            parts.append(f"gm/ID {value:g} /V")
        elif name == "length":
            parts.append(f"L {value:g} um")
        elif name == "width":
            parts.append(f"W {value:g} um")
        else:
            parts.append(f"{name.upper()} {value:g} V")
    return ", ".join(parts)


def command_device(arguments):
    try:
        question, options = question_of(arguments)
        if arguments.corner == "all":
            if arguments.temp is not None:
                raise TableError("--corner all covers every temperature; leave out --temp")
            frame = Table.corner_query(arguments.device, question, arguments.folder, **options)
        else:
            temperature = arguments.temp if arguments.temp is not None else 27
            table = Table.load(arguments.device, arguments.corner, temperature, arguments.folder)
            frame = pd.DataFrame([dict(table.ask(question, **options).row(), ok=True)])
    except TableError as error:
        raise SystemExit(f"tenon-sizer device: {error}") from error

    print(f"{arguments.device}, {TITLES[question]}: {conditions(options)}")
    print(text_table(*display(frame, question)))
    if not frame["ok"].all():
        raise SystemExit(1)
