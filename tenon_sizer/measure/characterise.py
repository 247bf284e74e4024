import math
import sys
from pathlib import Path

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import (MeasureError, _number, _records, f0_and_q, named, peak_level, read_controls,
                                        read_response, read_sweeps, vertex)

CONTROLS = 12


def read_currents(path, count):
    """Supply current in A of each sweep, in sweep order."""
    path = Path(path)
    currents = {}
    for number, fields in _records(path):
        if len(fields) != 3 or not fields[0].startswith("sweep_"):
            raise MeasureError(f"{path}:{number}: expected a sweep label, a control and a current")
        label = fields[0]
        if label in currents:
            raise MeasureError(f"{path}:{number}: repeated label {label!r}")
        current = _number(path, number, fields[2])
        if not math.isfinite(current) or current <= 0:
            raise MeasureError(f"{path}:{number}: supply current {fields[2]} A is not positive")
        currents[label] = current
    labels = [f"sweep_{k}" for k in range(1, count + 1)]
    if sorted(currents) != sorted(labels):
        missing = [label for label in labels if label not in currents] or sorted(set(currents) - set(labels))
        raise MeasureError(f"{path}: supply lines do not match the sweeps ({missing[0]})")
    return [currents[label] for label in labels]


def peak_gain_db(frequency, response):
    x, level, k = peak_level(frequency, response)
    return vertex(x[k - 1:k + 2], level[k - 1:k + 2])[1]


def report(folder):
    folder = Path(folder)
    sweeps = read_sweeps(folder)
    if len(sweeps) != CONTROLS:
        raise MeasureError(f"{folder}: {len(sweeps)} sweep files, expected {CONTROLS}")
    controls = read_controls(folder / "controls.txt", CONTROLS)
    currents = read_currents(folder / "supply.txt", CONTROLS)

    lines = []
    for k, (path, control, current) in enumerate(zip(sweeps, controls, currents), 1):
        response = read_response(path)
        with named(path):
            f0, q = f0_and_q(*response)
            gain = peak_gain_db(*response)
        lines += [f"vc_{k} = {control:.6g}", f"f0_hz_{k} = {f0:.6g}", f"q_{k} = {q:.6g}",
                  f"peak_gain_db_{k} = {gain:.6g}", f"idd_ua_{k} = {1e6 * current:.6g}"]
    return lines


def main(argv):
    return run("characterise", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
