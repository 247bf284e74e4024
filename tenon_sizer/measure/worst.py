import math
import os
import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/biquad.limits.toml")
POINTS = ("low", "mid", "high")

# Figures measured at every control point, and the figures derived from them
BENCHES = {
    "transconductor_ac": {
        "measured": ("dc_gain_db", "phase_deg", "k", "a_dm"),
        "reported": ("dc_gain_db", "phase_deg", "k", "gmi_ratio"),
    },
}

# A figure with no limit is held to its ideal value
IDEAL = {"gmi_ratio": 1.0}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: {value!r}") from None
    return figures


def limits_of(bench, limits_text):
    limits = {}
    for row in tomllib.loads(limits_text).get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith(bench + "."):
            limits[figure.split(".", 1)[1]] = (row.get("min"), row.get("max"))
    return limits


def worst(values, low=None, high=None, ideal=None):
    """The value of a list that lies worst against its limits."""
    if not values:
        raise MeasureError("no values to judge")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"value {value} is not finite")
    if low is not None and high is not None:
        centre = (low + high) / 2
        return max(values, key=lambda value: abs(value - centre))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    if ideal is not None:
        return max(values, key=lambda value: abs(value - ideal))
    raise MeasureError("a figure with neither a limit nor an ideal value has no worst")


def point_values(figures, name):
    values = []
    for point in POINTS:
        key = f"{name}_{point}"
        if key not in figures:
            raise MeasureError(f"{key} is missing from the bench output")
        values.append(figures[key])
    return values


def derive(figures):
    derived = dict(figures)
    for point in POINTS:
        a_dm, k = figures.get(f"a_dm_{point}"), figures.get(f"k_{point}")
        if a_dm is not None and k is not None:
            # simulated V-I transconductance gm(1 - a(1 + eta)) over gm(int)/(1 + K) = K gm/(1 + K); gm cancels
            derived[f"gmi_ratio_{point}"] = a_dm * (1 + k)
    return derived


def report(bench, log_text, limits_text):
    """Lines for every figure found at all points, and the reason each other figure is left out."""
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench}")
    figures = derive(read_figures(log_text))
    limits = limits_of(bench, limits_text)
    lines, problems = [], []
    for name in BENCHES[bench]["reported"]:
        low, high = limits.get(name, (None, None))
        try:
            value = worst(point_values(figures, name), low, high, IDEAL.get(name))
        except MeasureError as error:
            problems.append(f"{name}: {error}")
            continue
        lines.append(f"{name} = {value:.6g}")
    return lines, problems


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tenon_sizer.measure.worst BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        log_text = (Path(folder) / "run.log").read_text()
        limits_text = LIMITS.read_text()
        lines, problems = report(argv[1], log_text, limits_text)
    except (OSError, MeasureError, tomllib.TOMLDecodeError) as error:
        print(f"worst: {error}", file=sys.stderr)
        return 1

    # A figure left out gives its row no value, which fails it
    for problem in problems:
        print(f"worst: {problem}", file=sys.stderr)
    if not lines:
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
