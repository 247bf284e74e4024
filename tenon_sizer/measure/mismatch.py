import sys
from pathlib import Path

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import MeasureError, f0_and_q, named, read_response, read_window


def worst_offset(offset_a, offset_b):
    """The larger differential offset of the two nodes, in volts, and its node."""
    return (abs(offset_a), "a") if abs(offset_a) >= abs(offset_b) else (abs(offset_b), "b")


def worst_common(common_a, common_b, vcm):
    """The node common mode farther from vcm, less vcm, in volts, with its sign."""
    a, b = common_a - vcm, common_b - vcm
    return a if abs(a) >= abs(b) else b


def report(folder):
    folder = Path(folder)
    path = folder / "mismatch_ac.txt"
    response = read_response(path)
    with named(path):
        f0, q = f0_and_q(*response)
    point = read_window(folder / "mismatch_supply.txt", ("idd", "cma", "cmb", "vcm"))
    supply = point["idd"]
    if supply <= 0:
        raise MeasureError(f"supply current {supply:.6g} A is not positive")
    offsets = read_window(folder / "mismatch_offset.txt", ("offset_a", "offset_b"))
    worst, node = worst_offset(offsets["offset_a"], offsets["offset_b"])
    return [f"f0_hz = {f0:.6g}", f"q = {q:.6g}", f"idd_ua = {1e6 * supply:.6g}",
            f"offset_a_mv = {1e3 * offsets['offset_a']:.6g}", f"offset_b_mv = {1e3 * offsets['offset_b']:.6g}",
            f"node_offset_mv = {1e3 * worst:.6g}",
            f"cm_a_mv = {1e3 * (point['cma'] - point['vcm']):.6g}",
            f"cm_b_mv = {1e3 * (point['cmb'] - point['vcm']):.6g}",
            f"cm_offset_mv = {1e3 * worst_common(point['cma'], point['cmb'], point['vcm']):.6g}"]


def main(argv):
    return run("mismatch", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
