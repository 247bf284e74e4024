import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.optimize import brentq

from .. import kit, spice
from .table import FOLDER, Table, TableError

LIMIT = 0.10
CLOSE = 0.05
QUANTITIES = ("id", "gm", "gds")
MISSES = Path("tests/cases/gmid_misses.txt")
PLATEAU_MISSES = Path("tests/cases/gmid_plateau_misses.txt")

# Each table's plateau is looked for on one curve per width and length, in saturation
PLATEAU_VDS = 1.0
PLATEAU_VSB = 0.0

# (corner, temperature): typical, slow and hot, fast and cold
POINTS = (("tt", 27), ("ss", 125), ("ff", -40))

# Off the table's own grid: VGS between 25 mV steps, VDS and VSB between points. The
# pfet's list starts higher because its threshold is about 0.2 V above the nfet's.
VGS = {"nfet": (0.5125, 0.7125, 0.9125, 1.1125, 1.5125, 2.2125, 3.0125),
       "pfet": (0.7125, 0.9125, 1.1125, 1.3125, 1.5125, 2.2125, 3.0125)}
VDS = (0.125, 1.125)
VSB = (0.0, 0.2)
LENGTHS = (0.5, 2.0, 8.0, 20.0)
UNTABLED_LENGTHS = (9.0, 18.0)
UNTABLED_WIDTHS = (0.42, 1.0, 2.0, 3.0, 5.0)
STACK = {"count": 3, "width": 0.42, "length": 20.0, "vgs": (1.5, 2.9), "vds": 0.3}

# The pfet's bulk sits on this node so that every terminal stays above ground
PFET_BULK = 3.4


class AccuracyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    temperature: int
    kind: str  # single, fingers, width, length or stack
    width: float  # one finger
    fingers: int
    length: float
    vgs: float
    vds: float
    vsb: float

    def key(self, quantity):
        return (f"{self.device} {self.corner} {self.temperature} {self.kind} w={self.width:g} nf={self.fingers} "
                f"l={self.length:g} vgs={self.vgs:g} vds={self.vds:g} vsb={self.vsb:g} {quantity}")


# CHECK GRID

def grid(widths):
    """The fixed list of check points for tables built at these finger widths."""
    points = []
    for device in kit.DEVICES:
        for corner, temperature in POINTS:
            base = dict(device=device, corner=corner, temperature=temperature)
            for width in widths:
                for length in LENGTHS:
                    for vgs in VGS[device]:
                        for vds in VDS:
                            for vsb in VSB:
                                points.append(Point(kind="single", width=width, fingers=1, length=length,
                                                    vgs=vgs, vds=vds, vsb=vsb, **base))
                points.append(Point(kind="fingers", width=width, fingers=2, length=2.0, vgs=1.5125,
                                    vds=1.125, vsb=0.0, **base))
            for width in UNTABLED_WIDTHS:
                if any(abs(width - tabled) < 1e-6 for tabled in widths):
                    continue
                for length in (1.0, 8.0, 20.0):
                    for vgs in (0.9125, 1.5125, 2.2125):
                        points.append(Point(kind="width", width=width, fingers=1, length=length, vgs=vgs,
                                            vds=1.125, vsb=0.0, **base))
            for length in UNTABLED_LENGTHS:
                for vgs in (0.9125, 1.5125, 2.2125):
                    points.append(Point(kind="length", width=min(widths), fingers=1, length=length, vgs=vgs,
                                        vds=1.125, vsb=0.0, **base))
            for vgs in STACK["vgs"]:
                points.append(Point(kind="stack", width=STACK["width"], fingers=STACK["count"],
                                    length=STACK["length"], vgs=vgs, vds=STACK["vds"], vsb=0.0, **base))
    return points


# SIMULATION

def terminals(point, vgs, vds, vsb):
    """Gate, drain and source voltages to ground for source-referred magnitudes."""
    if point.device == "nfet":
        return vsb + vgs, vsb + vds, vsb, 0.0
    source = PFET_BULK - vsb
    return source - vgs, source - vds, source, PFET_BULK


def deck(library, corner, temperature, points):
    lines = [f"* accuracy check {corner} {temperature} C", f'.lib "{library}" {corner}', f".temp {temperature}"]
    prints = []
    for index, point in enumerate(points):
        model = kit.model(point.device)
        gate, drain, source, bulk = terminals(point, point.vgs, point.vds, point.vsb)
        lines += [f"Vg{index} g{index} 0 {gate:.6f}", f"Vd{index} d{index} 0 {drain:.6f}",
                  f"Vs{index} s{index} 0 {source:.6f}", f"Vb{index} b{index} 0 {bulk:.6f}"]
        if point.kind == "stack":
            nodes = [f"d{index}"] + [f"n{index}_{k}" for k in range(1, point.fingers)] + [f"s{index}"]
            for k in range(point.fingers):
                lines.append(f"X{index}_{k} {nodes[k]} g{index} {nodes[k + 1]} b{index} {model} "
                             f"w={point.width:g} l={point.length:g}")
            prints.append(f"print i(vd{index})")
            continue
        multiplier = f" m={point.fingers}" if point.fingers > 1 else ""
        lines.append(f"X{index} d{index} g{index} s{index} b{index} {model} w={point.width:g} l={point.length:g}"
                     f"{multiplier}")
        prints.append(f"print i(vd{index})")
        for quantity in ("gm", "gds"):
            prints.append(f"print @m.x{index}.m{model}[{quantity}]")
    lines += [".control", "op"] + prints + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, points):
    values = {}
    for index, point in enumerate(points):
        current = re.search(rf"^i\(vd{index}\) = (\S+)", output, re.MULTILINE)
        if not current:
            raise AccuracyError(f"no current of check point {index} in the ngspice output")
        found = {"id": abs(float(current.group(1)))}
        if point.kind != "stack":
            model = kit.model(point.device)
            for quantity in ("gm", "gds"):
                match = re.search(rf"^@m\.x{index}\.m{model}\[{quantity}\] = (\S+)", output, re.MULTILINE)
                if not match:
                    raise AccuracyError(f"no {quantity} of check point {index} in the ngspice output")
                # ngspice reports a device with m > 1 whole
                found[quantity] = abs(float(match.group(1)))
        values[point] = found
    return values


def simulate(points, folder, workers=2, executor=None):
    library = kit.library()
    groups = {}
    for point in points:
        groups.setdefault((point.corner, point.temperature), []).append(point)

    def run(item):
        (corner, temperature), members = item
        output = spice.run(deck(library, corner, temperature, members),
                           Path(folder) / f"{corner}_{kit.temperature_tag(temperature)}")
        return parse(output, members)

    pool = executor or ThreadPoolExecutor(max_workers=workers)
    try:
        results = list(pool.map(run, groups.items()))
    finally:
        if executor is None:
            pool.shutdown()
    values = {}
    for result in results:
        values.update(result)
    return values


# TABLE ANSWERS

def nearest(axis, value):
    return float(min(axis, key=lambda entry: (abs(entry - value), entry)))


def table_width(table, width):
    """The tabled finger width an untabled finger is scaled from: the widest not above it, else the narrowest."""
    fitting = [entry for entry in table.width if entry <= width * (1 + 1e-6)]
    return float(max(fitting) if fitting else min(table.width))


def stack_current(table, point):
    """Current of a series stack from the table: each device's drop is solved from the bottom up."""
    low, high = float(table.vds[0]), float(table.vds[-1])
    tabled = table_width(table, point.width)

    def device(vgs, vds, vsb):
        return table.at(tabled, point.length, vgs, vds, vsb)["id"] * point.width / tabled

    def total_drop(current):
        source = 0.0
        for _ in range(point.fingers):
            # a drop past the table's VSB range means far too much current for this stack
            if source > table.vsb[-1]:
                return math.inf
            gate = point.vgs - source
            if device(gate, low, source) > current:
                raise TableError(f"the stack at {point.key('id')} needs a drop below the table's VDS range")
            if device(gate, high, source) < current:
                return math.inf
            source += brentq(lambda vds: device(gate, vds, source) - current, low, high, xtol=1e-7)
        return source

    smallest = device(point.vgs, low, 0.0)
    largest = device(point.vgs, min(point.vds, high), 0.0)

    def mismatch(current):
        drop = total_drop(current)
        return (drop if math.isfinite(drop) else 10 * high) - point.vds

    try:
        return brentq(mismatch, smallest, largest, xtol=1e-15, rtol=1e-6)
    except ValueError as error:
        raise TableError(f"the stack at {point.key('id')} has no solution in the table: {error}") from error


def answer(tables, point):
    table = tables[(point.device, point.corner, point.temperature)]
    if point.kind == "stack":
        return {"id": stack_current(table, point)}
    if point.kind == "length":
        length = nearest(table.length, point.length)
    else:
        length = point.length
    tabled = table_width(table, point.width)
    values = table.at(tabled, length, point.vgs, point.vds, point.vsb)
    scale = point.width / tabled * point.fingers
    return {quantity: values[quantity] * scale for quantity in QUANTITIES}


# COMPARISON

@dataclass(frozen=True)
class Comparison:
    point: Point
    quantity: str
    table: float
    simulated: float

    @property
    def error(self):
        if self.simulated == 0:
            return math.inf
        return self.table / self.simulated - 1

    @property
    def key(self):
        return self.point.key(self.quantity)

    def line(self):
        return f"{self.key} table={self.table:.4g} ngspice={self.simulated:.4g} error={100 * self.error:+.1f}%"


def compare(tables, values):
    comparisons = []
    for point, simulated in values.items():
        predicted = answer(tables, point)
        for quantity, value in predicted.items():
            if not math.isfinite(value):
                raise AccuracyError(f"the table gives no {quantity} at {point.key(quantity)}")
            comparisons.append(Comparison(point, quantity, value, simulated[quantity]))
    return comparisons


def read_misses(path):
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path}: the list of known misses is missing")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 11:
            raise AccuracyError(f"{path}:{number}: garbled miss line {line!r}")
        keys.add(text)
    return keys


@dataclass
class Verdict:
    comparisons: list
    known: set

    @property
    def misses(self):
        return [item for item in self.comparisons if abs(item.error) > LIMIT]

    @property
    def new(self):
        return [item for item in self.misses if item.key not in self.known]

    @property
    def cured(self):
        missed = {item.key for item in self.misses}
        checked = {item.key for item in self.comparisons}
        return sorted(key for key in self.known if key in checked and key not in missed)

    @property
    def stale(self):
        checked = {item.key for item in self.comparisons}
        return sorted(key for key in self.known if key not in checked)

    def share(self, limit):
        if not self.comparisons:
            raise AccuracyError("no comparison was made")
        return sum(abs(item.error) <= limit for item in self.comparisons) / len(self.comparisons)

    @property
    def passed(self):
        return not self.new and not self.stale

    def report(self):
        lines = [item.line() for item in self.misses]
        lines.append(f"compared {len(self.comparisons)} figures: {100 * self.share(LIMIT):.1f}% within 10%, "
                     f"{100 * self.share(CLOSE):.1f}% within 5%")
        by_kind = {}
        for item in self.comparisons:
            by_kind.setdefault(item.point.kind, []).append(abs(item.error) <= LIMIT)
        for kind, results in by_kind.items():
            lines.append(f"  {kind}: {sum(results)} of {len(results)} within 10%")
        for item in self.new:
            lines.append(f"new miss: {item.key}")
        for key in self.cured:
            lines.append(f"listed miss now within 10%, remove it: {key}")
        for key in self.stale:
            lines.append(f"listed miss is no longer a check point, remove it: {key}")
        lines.append("accuracy: PASS" if self.passed else "accuracy: FAIL")
        return lines


MISSES_HEADER = """\
# Known misses of the gm/ID accuracy check: figures whose table answer lies more than 10%
# from an ngspice operating point. Written by `python3 -m tenon_sizer.gmid.accuracy --write-misses`
# from the tables of the last build; a new miss fails the check, a listed miss that comes back
# within 10% is reported for removal.
#
# single: off-grid bias at a tabled width and length: mostly gds in triode (VDS = 0.125 V), and
#   id, gm and gds between the VSB rows (VSB = 0.2 V) in weak and moderate inversion.
# width: an untabled finger width scaled from a tabled one; the models are binned in W.
# length: an untabled length read at the nearest tabled length; the tables are not interpolated
#   in length, so every such figure is off by the length ratio.
"""


def write_misses(verdict, path):
    groups = {}
    for item in verdict.misses:
        groups.setdefault(item.point.kind, []).append(item.key)
    lines = [MISSES_HEADER]
    for kind in sorted(groups):
        lines.append(f"# {kind}")
        lines += sorted(groups[kind])
        lines.append("")
    Path(path).write_text("\n".join(lines))


PLATEAU_HEADER = """\
# Curves without their own low-VGS plateau of gm/ID (within 3% of the greatest gm/ID over the
# two lowest decades of ID), at VDS = 1.0 V and VSB = 0. Written by
# `python3 -m tenon_sizer.gmid.accuracy --write-misses` from the tables of the last build.
# They are nfets of L 1.5 to 6 um whose gm/ID is greatest within 25 mV of VGS = 0, with femtoamps
# to tens of picoamps of drain current: the plateau lies below the table's VGS range.
"""


def plateau_misses(folder=FOLDER):
    """Keys of the curves, one per device, corner, temperature, width and length, with no plateau."""
    missing = []
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            for temperature in kit.TEMPERATURES:
                table = Table.load(device, corner, temperature, folder)
                for width in table.width:
                    for length in table.length:
                        if not table.plateau(width, length, PLATEAU_VDS, PLATEAU_VSB).exists:
                            missing.append(f"{device} {corner} {temperature} w={width:.4g} l={length:g}")
    return missing


def read_plateau_misses(path):
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path}: the list of curves without a plateau is missing")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 5:
            raise AccuracyError(f"{path}:{number}: garbled plateau line {line!r}")
        keys.add(text)
    return keys


def check(folder=FOLDER, misses=MISSES, workers=2, work=None):
    tables = {}
    for device in kit.DEVICES:
        for corner, temperature in POINTS:
            tables[(device, corner, temperature)] = Table.load(device, corner, temperature, folder)
    widths = sorted({float(width) for table in tables.values() for width in table.width})
    points = grid(widths)
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        values = simulate(points, scratch, workers)
    return Verdict(compare(tables, values), read_misses(misses))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.gmid.accuracy")
    parser.add_argument("--tables", type=Path, default=FOLDER)
    parser.add_argument("--misses", type=Path, default=MISSES)
    parser.add_argument("--plateau-misses", type=Path, default=PLATEAU_MISSES)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--write-misses", action="store_true",
                        help="write every miss of this run to the list of known misses")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write_misses:
            arguments.misses.parent.mkdir(parents=True, exist_ok=True)
            arguments.misses.write_text("")
        verdict = check(arguments.tables, arguments.misses, arguments.workers)
    except (AccuracyError, TableError, spice.SpiceError, kit.KitError) as error:
        print(f"accuracy: FAIL: {error}")
        return 1
    if arguments.write_misses:
        write_misses(verdict, arguments.misses)
        verdict = Verdict(verdict.comparisons, read_misses(arguments.misses))
    print("\n".join(verdict.report()))

    # plateaus
    try:
        missing = plateau_misses(arguments.tables)
        if arguments.write_misses:
            arguments.plateau_misses.write_text(PLATEAU_HEADER + "\n".join(missing) + "\n")
        known = read_plateau_misses(arguments.plateau_misses)
    except (AccuracyError, TableError) as error:
        print(f"plateaus: FAIL: {error}")
        return 1
    new = [key for key in missing if key not in known]
    cured = sorted(known - set(missing))
    for key in new:
        print(f"new curve without a plateau: {key}")
    for key in cured:
        print(f"listed curve now has a plateau, remove it: {key}")
    print(f"plateaus: {len(missing)} curves without one, {len(new)} not listed")
    print("plateaus: PASS" if not new else "plateaus: FAIL")
    return 0 if verdict.passed and not new else 1


if __name__ == "__main__":
    sys.exit(main())
