import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import run_deck
from tenon_sizer.measure.biquad import MeasureError, f0_and_q, named, peak_level, read_response, vertex
from tenon_sizer.views.veriloga import CORNERS, ModelError, compile_model, control_for, read_characterisation

TARGET_HZ = 8000.0
NAMES = ("low", "middle", "high")
SUPPLY_FIELDS = 4


# MEASUREMENT

def response_figures(frequency, response):
    """f0 (Hz), Q and the peak gain (dB) of a bandpass response."""
    f0, q = f0_and_q(frequency, response)
    x, level, k = peak_level(frequency, response)
    _, peak_db = vertex(x[k - 1:k + 2], level[k - 1:k + 2])
    return f0, q, peak_db


def errors(extracted, model):
    """Worst f0 and Q error (%) and gain error (dB) of the model over the controls.

    Each argument holds (f0, q, peak_db) for the same controls in the same order.
    """
    if len(extracted) != len(model) or not extracted:
        raise MeasureError(f"{len(extracted)} extracted and {len(model)} model responses")
    f0 = max(100 * abs(m[0] / e[0] - 1) for e, m in zip(extracted, model))
    q = max(100 * abs(m[1] / e[1] - 1) for e, m in zip(extracted, model))
    gain = max(abs(m[2] - e[2]) for e, m in zip(extracted, model))
    return {"model_f0_error": f0, "model_q_error": q, "model_gain_error": gain}


def read_supply(path):
    """Extracted and model supply currents (A) by control name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != SUPPLY_FIELDS or fields[0] not in NAMES or fields[0] in found:
            raise MeasureError(f"{path}:{number}: expected a control name, the control and two currents")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values[1:]):
            raise MeasureError(f"{path}:{number}: a supply current is not positive")
        found[fields[0]] = values[1:]
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {missing[0]}")
    return found


def report(folder):
    folder = Path(folder)
    extracted, model = [], []
    for name in NAMES:
        for side, kept in (("extracted", extracted), ("model", model)):
            path = folder / f"{side}_{name}.txt"
            response = read_response(path)
            with named(path):
                kept.append(response_figures(*response))

    lines = []
    for name, (first, second) in zip(NAMES, zip(extracted, model)):
        lines += [f"f0_hz_{name} = {first[0]:.6g}", f"model_f0_hz_{name} = {second[0]:.6g}",
                  f"q_{name} = {first[1]:.6g}", f"model_q_{name} = {second[1]:.6g}",
                  f"gain_db_{name} = {first[2]:.6g}", f"model_gain_db_{name} = {second[2]:.6g}"]
    supply = read_supply(folder / "supply.txt")
    worst = max(100 * abs(pair[1] / pair[0] - 1) for pair in supply.values())
    for name, value in errors(extracted, model).items():
        lines.append(f"{name} = {value:.6g}")
    lines.append(f"model_idd_error = {worst:.6g}")
    return lines


# RUN

def prepare(deck, model, table, corner, folder, header, netlist):
    """Compile the model into the folder and write run.sp; returns the 8 kHz control."""
    if corner not in CORNERS:
        raise MeasureError(f"corner {corner!r} is not in the model ({', '.join(CORNERS)})")
    try:
        rows = read_characterisation(table)[corner]
        middle = control_for(rows, TARGET_HZ)
        osdi = compile_model(model, Path(folder) / "biquad.osdi")
        body = Path(deck).read_text()
    except (ModelError, OSError) as error:
        raise MeasureError(str(error)) from None

    title, _, rest = body.partition("\n")
    rest = (rest.replace("@CORNER@", str(CORNERS.index(corner))).replace("@MIDDLE@", f"{middle:.6f}")
            .replace("@OSDI@", str(osdi.resolve())))
    if "@" in rest:
        raise MeasureError(f"{deck}: a marker is left after @CORNER@, @MIDDLE@ and @OSDI@")
    (Path(folder) / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    return middle


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.measure.model_error")
    parser.add_argument("deck", type=Path)
    parser.add_argument("model", type=Path)
    parser.add_argument("table", type=Path)
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_error: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        middle = prepare(arguments.deck, arguments.model, arguments.table, corner, folder, header, netlist)
    except MeasureError as error:
        print(f"model_error: {error}", file=sys.stderr)
        return 1
    print(f"model_error: {corner} at -1.45, {middle:.4f} and 1.3 V", file=sys.stderr)

    failure = run_deck(folder)
    if failure:
        print(f"model_error: {failure}", file=sys.stderr)
        return 1
    try:
        lines = report(folder)
    except MeasureError as error:
        print(f"model_error: {error}", file=sys.stderr)
        return 1
    print(f"vc_middle = {middle:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
