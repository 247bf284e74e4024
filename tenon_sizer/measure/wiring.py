import argparse
import sys
from pathlib import Path

from tenon_sizer.measure.biquad import MeasureError

NODES = {"a": ("bpp", "bpn"), "b": ("lpp", "lpn")}
PAIRS = {**NODES, "vc": ("vcp", "vcn")}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    """A capacitor value such as 6.3e-14 or 12.5f."""
    scale = SUFFIXES.get(text[-1:].lower(), 1.0) if text[-1:].isalpha() else 1.0
    number = text[:-1] if text[-1:].isalpha() else text
    try:
        value = float(number) * scale
    except ValueError:
        raise MeasureError(f"capacitor value {text!r} is not a number") from None
    if value < 0:
        raise MeasureError(f"capacitor value {text!r} is negative")
    return value


def capacitors(text):
    """Every two-terminal capacitor of a netlist as ((net, net), farads); kit devices are passed over."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise MeasureError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
        found.append(((words[1], words[2]), farads(words[3])))
    if not found:
        raise MeasureError("the netlist holds no wiring capacitor")
    return found


def node_wiring(text, nodes=NODES):
    """For each node (or any differential pair): each side's wiring to every other net, and
    the wiring between its sides.

    Every net but the node's other side is an AC ground for the differential signal, cmfb
    included, because the loops hold it still for a differential signal.
    """
    found = capacitors(text)
    report = {}
    for node, (plus, minus) in nodes.items():
        sides = {plus: 0.0, minus: 0.0}
        between = 0.0
        for (first, second), value in found:
            if {first, second} == {plus, minus}:
                between += value
            elif first == second:
                continue
            else:
                for net in (first, second):
                    if net in sides:
                        sides[net] += value
        if not any(sides.values()):
            raise MeasureError(f"node {node}: no wiring on {plus} or {minus}")
        report[node] = {"sides": sides, "between": between,
                        "larger": max(sides.values()), "mean": sum(sides.values()) / 2,
                        "mismatch": abs(sides[plus] - sides[minus]) / max(sides.values())}
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.measure.wiring")
    parser.add_argument("netlist", type=Path, nargs="?", default=Path("build/extracted/biquad.spice"))
    arguments = parser.parse_args(argv)
    try:
        report = node_wiring(arguments.netlist.read_text(), PAIRS)
    except (OSError, MeasureError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for node, values in report.items():
        for net, value in values["sides"].items():
            print(f"wiring_ff_{net} = {1e15 * value:.2f}")
        print(f"between_ff_{node} = {1e15 * values['between']:.2f}")
        print(f"mean_side_ff_{node} = {1e15 * values['mean']:.2f}")
        print(f"mismatch_pct_{node} = {100 * values['mismatch']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
