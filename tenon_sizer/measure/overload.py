import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import SAMPLES, MeasureError, read_table, read_window

SETTLE = 2.0e-3         # from the burst's end to the window's start, in s
RUNS = ("burst_f0", "burst_8k", "release")
NODES = ("a", "b")      # differential outputs of nodes A and B, the files' second and third columns
RAILED = 0.9            # of vdd, the least difference of each node at the release's first point
WINDOW_KEYS = ("f0", "burst_end", "stop", "vdd")


def peak_to_peak(time, signal, start):
    return float(np.ptp(signal[time >= start]))


def frequency(time, signal):
    """Rate of rising crossings of the signal's mean, 0 with fewer than two."""
    centred = signal - np.mean(signal)
    rising = np.flatnonzero((centred[:-1] < 0) & (centred[1:] >= 0))
    if len(rising) < 2:
        return 0.0
    share = -centred[rising] / (centred[rising + 1] - centred[rising])
    crossings = time[rising] + share * (time[rising + 1] - time[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def read_run(path, start, stop):
    data = read_table(path, 1 + len(NODES))
    time = data[:, 0]
    # a transient that gave up early would judge a short window
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {1e3 * time[-1]:.6g} ms, before its stop time of "
                           f"{1e3 * stop:.6g} ms")
    if time[0] > start:
        raise MeasureError(f"{path}: the run starts at {1e3 * time[0]:.6g} ms, after the window opens at "
                           f"{1e3 * start:.6g} ms")
    inside = int(np.count_nonzero(time >= start))
    if inside < SAMPLES:
        raise MeasureError(f"{path}: only {inside} samples in the window from {1e3 * start:.6g} ms")
    return data


def read_bench(folder, window_name="overload_window.txt"):
    """The window file's values and the start of the judged window."""
    window = read_window(Path(folder) / window_name, WINDOW_KEYS)
    for key in ("f0", "stop", "vdd"):
        if window[key] <= 0:
            raise MeasureError(f"{key} {window[key]:.6g} is not positive")
    start = window["burst_end"] + SETTLE
    if start >= window["stop"]:
        raise MeasureError(f"the window opens at {1e3 * start:.6g} ms, not before the stop time of "
                           f"{1e3 * window['stop']:.6g} ms")
    return window, start


def judge(folder, runs, window, start, prefix=""):
    """Each run's peak-to-peak of both nodes in the window, and the largest with its frequency."""
    figures = {}
    worst = None
    for name in runs:
        data = read_run(Path(folder) / f"{prefix}{name}.txt", start, window["stop"])
        for column, node in enumerate(NODES, start=1):
            level = peak_to_peak(data[:, 0], data[:, column], start)
            figures[f"{prefix}{name}_{node}_vpp"] = level
            if worst is None or level > worst[0]:
                inside = data[:, 0] >= start
                worst = (level, frequency(data[inside, 0], data[inside, column]))
        if name == "release":
            # Without its .ic the release starts at the operating point and passes by default
            first_a, first_b = data[0, 1:]
            if first_a < RAILED * window["vdd"] or first_b > -RAILED * window["vdd"]:
                raise MeasureError(f"the release starts with node A at {first_a:.4g} V and node B at "
                                   f"{first_b:.4g} V, not at +-{window['vdd']:.4g} V")
    return worst, figures


def report(folder):
    window, start = read_bench(folder)
    worst, figures = judge(folder, RUNS, window, start)
    lines = [f"overload_vpp = {worst[0]:.6g}", f"overload_hz = {worst[1]:.6g}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"f0_hz = {window['f0']:.6g}", f"window_ms = {1e3 * start:.6g}"]
    return lines


def main(argv):
    return run("overload", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
