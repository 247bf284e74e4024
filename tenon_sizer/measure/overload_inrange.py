"""Recovery after bursts at f0 under the THD row's 1 Vpp, at two controls in the upper part of the
range: the largest differential peak-to-peak of nodes A and B in the window of the overload bench."""
import sys

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.overload import judge, read_bench

CONTROLS = ("vc1p2", "vc1p3")        # the files' prefixes: vc = 1.2 and 1.3 V
RUNS = ("burst_0p6", "burst_0p7", "burst_1p0")


def report(folder):
    worst = None
    lines = []
    for control in CONTROLS:
        window, start = read_bench(folder, f"{control}_window.txt")
        level, figures = judge(folder, RUNS, window, start, prefix=f"{control}_")
        if worst is None or level[0] > worst[0]:
            worst = (level[0], level[1], control)
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
        lines += [f"{control}_f0_hz = {window['f0']:.6g}", f"{control}_window_ms = {1e3 * start:.6g}"]
    return [f"overload_vpp = {worst[0]:.6g}", f"overload_hz = {worst[1]:.6g}",
            f"worst_control = {CONTROLS.index(worst[2])}"] + lines


def main(argv):
    return run("overload_inrange", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
