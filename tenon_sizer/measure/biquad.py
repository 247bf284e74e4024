import math
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from tenon_sizer.measure import numeric, run

TARGET_HZ = 8000.0
TARGET_TOLERANCE = 0.02  # of TARGET_HZ
EDGE_V = 0.002  # trim that ends this near a range end hit the edge
CYCLES = 2
SWEEPS = 9  # fewest sweeps over the control range
SAMPLES = 16
SETTLE_PERIODS = 6  # ringing left after this many periods is taken as gone
SWEEP = re.compile(r"sweep_([1-9][0-9]*)\.txt")
TRIM_FIELDS = {"step": 4, "range": 3, "final": 2}


class MeasureError(RuntimeError):
    pass


# READERS

def read_table(path, columns):
    """Rows of a wrdata file whose first column, the scale, increases."""
    path = Path(path)
    scale = "scale"
    numbers = []
    rows = []
    for number, fields in _records(path):
        if number == 1 and not numeric(fields[0]):
            if len(fields) != columns:
                raise MeasureError(f"{path}:1: header has {len(fields)} names, expected {columns}")
            scale = fields[0]
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} fields, found {len(fields)}")
        row = [_number(path, number, field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        numbers.append(number)
        rows.append(row)

    if len(rows) < SAMPLES:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        line = numbers[int(np.argmax(steps <= 0)) + 1]
        raise MeasureError(f"{path}:{line}: {scale} does not increase")
    return data


def read_response(path):
    data = read_table(path, 3)
    if data[0, 0] <= 0:
        raise MeasureError(f"{path}: frequency is not positive")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_window(path, keys):
    """The one line of name and value pairs a deck echoes for a measurement window."""
    path = Path(path)
    records = list(_records(path))
    if len(records) != 1:
        raise MeasureError(f"{path}: expected one line, found {len(records)}")
    number, fields = records[0]
    names = fields[0::2]
    if tuple(names) != tuple(keys) or len(fields) != 2 * len(keys):
        raise MeasureError(f"{path}:{number}: expected '{' '.join(key + ' <value>' for key in keys)}'")
    values = {name: _number(path, number, field) for name, field in zip(names, fields[1::2])}
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    return values


def read_sweeps(folder):
    """Sweep files by number, which must run 1, 2, ... without a gap."""
    found = {}
    for path in Path(folder).glob("sweep_*.txt"):
        match = SWEEP.fullmatch(path.name)
        if match:
            found[int(match.group(1))] = path
    if len(found) < SWEEPS:
        raise MeasureError(f"{folder}: {len(found)} sweep files, expected at least {SWEEPS}")
    missing = [k for k in range(1, max(found) + 1) if k not in found]
    if missing:
        raise MeasureError(f"{folder}: sweep_{missing[0]}.txt is missing from the numbering")
    return [found[k] for k in sorted(found)]


def read_controls(path, count):
    path = Path(path)
    seen = []
    for number, fields in _records(path):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a sweep number and a control voltage")
        k, control = (_number(path, number, field) for field in fields)
        if k != len(seen) + 1 or not math.isfinite(control):
            raise MeasureError(f"{path}:{number}: expected sweep {len(seen) + 1} and a finite control")
        seen.append(control)
    if len(seen) != count:
        raise MeasureError(f"{path}: {len(seen)} controls for {count} sweeps")
    return seen


def read_supply(path, count):
    """Supply current in A by label, one for each sweep and one for the centre."""
    path = Path(path)
    labels = [f"sweep_{k}" for k in range(1, count + 1)] + ["centre"]
    currents = {}
    for number, fields in _records(path):
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected a label, a control and a current")
        label = fields[0]
        if label not in labels or label in currents:
            raise MeasureError(f"{path}:{number}: unexpected or repeated label {label!r}")
        control, current = (_number(path, number, field) for field in fields[1:])
        if not (math.isfinite(control) and math.isfinite(current)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if current <= 0:
            raise MeasureError(f"{path}:{number}: supply current {current:.6g} A is not positive")
        currents[label] = current
    missing = [label for label in labels if label not in currents]
    if missing:
        raise MeasureError(f"{path}: no line for {missing[0]}")
    return currents


def read_trim(path):
    """Declared control range and the control the trim settled on."""
    path = Path(path)
    found = {}
    for number, fields in _records(path):
        kind = fields[0]
        if len(fields) != TRIM_FIELDS.get(kind):
            raise MeasureError(f"{path}:{number}: not a step, range or final line")
        values = [_number(path, number, field) for field in fields[1:]]
        if kind == "step":
            # a step's last field, the phase at the target, may be nan
            if not all(math.isfinite(value) for value in values[:2]):
                raise MeasureError(f"{path}:{number}: step number or control is not finite")
            continue
        if kind in found:
            raise MeasureError(f"{path}:{number}: second {kind} line")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        found[kind] = values

    for kind in ("range", "final"):
        if kind not in found:
            raise MeasureError(f"{path}: no {kind} line")
    low, high = found["range"]
    if low >= high:
        raise MeasureError(f"{path}: range {low:.6g} to {high:.6g} is empty")
    return low, high, found["final"][0]


def _records(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from error
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        if fields:
            yield number, fields


def _number(path, number, field):
    try:
        return float(field)
    except ValueError:
        raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None


# PEAK AND BANDWIDTH

def vertex(u, y):
    """Abscissa and height of the parabola through three points."""
    scale = u[2] - u[0]
    a, b, c = np.polyfit((u - u[1]) / scale, y, 2)
    if a >= 0:
        raise MeasureError("three samples around a maximum are not concave")
    return u[1] - scale * b / (2 * a), c - b * b / (4 * a)


def peak_level(frequency, response):
    """Log frequency, level in dB and index of the largest |H|, which must lie inside the sweep."""
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError(f"response is zero at {frequency[np.argmin(magnitude)]:.6g} Hz")
    x = np.log10(frequency)
    level = 20 * np.log10(magnitude)
    k = int(np.argmax(level))
    if k == 0 or k == len(level) - 1:
        raise MeasureError(f"no peak inside the sweep (maximum at {frequency[k]:.6g} Hz)")
    return x, level, k


def f0_and_q(frequency, response):
    """Peak frequency of |H| and its Q from the -3 dB points."""
    x, level, k = peak_level(frequency, response)
    top, height = vertex(x[k - 1:k + 2], level[k - 1:k + 2])

    edge = height - 10 * math.log10(2)
    below = np.nonzero(level[:k] < edge)[0]
    above = np.nonzero(level[k + 1:] < edge)[0]
    if not below.size:
        raise MeasureError(f"-3 dB point below the peak at {10 ** top:.6g} Hz is outside the sweep")
    if not above.size:
        raise MeasureError(f"-3 dB point above the peak at {10 ** top:.6g} Hz is outside the sweep")
    low = _crossing(x, level, below[-1], edge)
    high = _crossing(x, level, k + above[0], edge)
    f0 = 10 ** top
    return f0, f0 / (10 ** high - 10 ** low)


def _crossing(x, level, k, edge):
    """Log frequency where level passes edge between samples k and k + 1."""
    share = (edge - level[k]) / (level[k + 1] - level[k])
    return x[k] + share * (x[k + 1] - x[k])


# RINGING

def decay_for_q(q, cycles=CYCLES):
    """Ratio of same-sign ringing peaks of a second-order bandpass, cycles periods apart."""
    return math.exp(-cycles * math.pi / (q * math.sqrt(1 - 1 / (4 * q * q))))


def decay(time, signal, pulse_end, f0, cycles=CYCLES):
    """Ratio of the ringing peak cycles periods after the first to the first."""
    period = 1 / f0
    quiet = pulse_end + SETTLE_PERIODS * period
    if time[-1] - quiet >= period:
        baseline = float(np.median(signal[time >= quiet]))
    else:
        baseline = float(signal[0])
    ringing = signal - baseline

    rising = ringing[1:-1] > ringing[:-2]
    falling = ringing[1:-1] >= ringing[2:]
    late = time[1:-1] > pulse_end + period / 4
    peaks = []
    for i in np.nonzero(rising & falling & late)[0] + 1:
        at, height = vertex(time[i - 1:i + 2], ringing[i - 1:i + 2])
        if height > 0:
            peaks.append((at, height))
    if not peaks:
        raise MeasureError("no positive ringing peak after the pulse")

    # the largest value a period wide about the expected peak, so that a growing or railed
    # oscillation, whose period drifts, still reads as a ratio above one
    first_time, first = peaks[0]
    target = first_time + cycles * period
    if target + period / 2 > time[-1]:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the window about {target:.6g} s")
    inside = np.nonzero(np.abs(time - target) <= period / 2)[0]
    k = inside[int(np.argmax(ringing[inside]))]
    second = ringing[k]
    if 0 < k < len(time) - 1 and inside[0] < k < inside[-1]:
        second = vertex(time[k - 1:k + 2], ringing[k - 1:k + 2])[1]
    return second / first


# CONTROL AND SWING

def trim_control(low, high, final):
    if final < low or final > high:
        raise MeasureError(f"trim final control {final:.6g} V is outside the range {low:.6g} to {high:.6g} V")
    if final - low <= EDGE_V or high - final <= EDGE_V:
        raise MeasureError(f"trim ended at the edge of the range: {final:.6g} V in {low:.6g} to {high:.6g} V")
    return final


def check_target(f0):
    if abs(f0 / TARGET_HZ - 1) > TARGET_TOLERANCE:
        raise MeasureError(f"trimmed f0 {f0:.6g} Hz is more than {TARGET_TOLERANCE:.0%} off {TARGET_HZ:.6g} Hz")
    return f0


def cm_error_mv(time, common_a, common_b, start, vcm):
    kept = time >= start
    if not np.any(kept):
        raise MeasureError(f"swing record ends before {start:.6g} s")
    deviation = np.maximum(np.abs(common_a[kept] - vcm), np.abs(common_b[kept] - vcm))
    return 1e3 * float(deviation.max())


# REPORT

def report(folder):
    folder = Path(folder)
    figures = []

    sweeps = read_sweeps(folder)
    read_controls(folder / "controls.txt", len(sweeps))
    measured = []
    for path in sweeps:
        response = read_response(path)
        with named(path):
            measured.append(f0_and_q(*response))
    centres = [f0 for f0, _ in measured]
    figures += [(f"f0_hz_{k}", f0) for k, f0 in enumerate(centres, 1)]
    figures += [("f0_min_hz", min(centres)), ("f0_max_hz", max(centres))]
    figures.append(("tuning_ratio", max(centres) / min(centres)))
    figures += [(f"q_{k}", q) for k, (_, q) in enumerate(measured, 1)]

    path = folder / "trim.txt"
    low, high, final = read_trim(path)
    with named(path):
        control = trim_control(low, high, final)
    path = folder / "centre.txt"
    response = read_response(path)
    with named(path):
        f0, q = f0_and_q(*response)
        check_target(f0)
    figures += [("f0_8k_hz", f0), ("q_8k", q), ("vc_8k", control)]

    currents = read_supply(folder / "supply.txt", len(sweeps))
    figures += [("idd_ua", 1e6 * max(currents.values())), ("idd_8k_ua", 1e6 * currents["centre"])]

    path = folder / "kick.txt"
    kick = read_table(path, 2)
    window = read_window(folder / "kick_window.txt", ("pulse_end",))
    with named(path):
        figures.append(("decay", decay(kick[:, 0], kick[:, 1], window["pulse_end"], f0)))

    path = folder / "swing.txt"
    swing = read_table(path, 3)
    window = read_window(folder / "swing_window.txt", ("from", "vcm"))
    with named(path):
        figures.append(("cm_error_mv", cm_error_mv(*swing.T, window["from"], window["vcm"])))

    return [f"{name} = {value:.6g}" for name, value in figures]


@contextmanager
def named(path):
    """Put the file's name in front of an error found in its data."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def main(argv):
    return run("biquad", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
