import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import MeasureError, named, read_table, read_window

NODES = tuple(f"{node}_{point}" for node in ("a", "b") for point in ("low", "mid", "high"))
FINAL_SHARE = 0.05  # of the record, averaged for the final common mode
SETTLED_SHARE = 0.10  # of the record, which must lie inside the band


# LOOP GAIN

def loop_gain(vx, vy, current):
    """Return ratio from Middlebrook's voltage and current injections."""
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -vx / vy
        current_ratio = -current / (1 + current)
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain is zero or not finite at some frequency")
    return gain


def read_loop(folder, node):
    """Frequency and loop gain at one node's CMFB loop."""
    voltage_path = Path(folder) / f"loop_{node}_v.txt"
    current_path = Path(folder) / f"loop_{node}_i.txt"
    voltage = read_table(voltage_path, 5)
    current = read_table(current_path, 3)
    if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-6, atol=0):
        raise MeasureError(f"{voltage_path} and {current_path}: frequencies differ")
    frequency = voltage[:, 0]
    if frequency[0] <= 0:
        raise MeasureError(f"{voltage_path}: frequency is not positive")
    vx = voltage[:, 1] + 1j * voltage[:, 2]
    vy = voltage[:, 3] + 1j * voltage[:, 4]
    with named(voltage_path):
        gain = loop_gain(vx, vy, current[:, 1] + 1j * current[:, 2])
    return frequency, gain


# UNITY CROSSINGS

def crossings(frequency, gain):
    """Frequency, interpolated T and direction at each crossing of |T| = 1."""
    x = np.log10(frequency)
    level = 20 * np.log10(np.abs(gain))
    above = level >= 0
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = level[k] / (level[k] - level[k + 1])
        at = 10 ** (x[k] + share * (x[k + 1] - x[k]))
        found.append((at, gain[k] + share * (gain[k + 1] - gain[k]), bool(above[k])))
    if not found:
        raise MeasureError("|T| does not cross 1")
    return found


def unity_hz(frequency, gain):
    falling = [at for at, _, downward in crossings(frequency, gain) if downward]
    if not falling:
        raise MeasureError("|T| does not fall through 1")
    return max(falling)


def phase_margin_deg(frequency, gain):
    """Least of 180 - |angle T| over the crossings, angle wrapped into (-180, 180]."""
    # Phase that has run past -180 at a crossing wraps and reads as a positive margin.
    return min(180 - abs(np.degrees(np.angle(value))) for _, value, _ in crossings(frequency, gain))


# COMMON-MODE STEP

def settling_time(time, common, start, band):
    """Seconds from start until the common mode stays within band of its final value."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"step start {start:.6g} s is outside the record")
    if band <= 0:
        raise MeasureError(f"band {band:.6g} V is not positive")
    span = time[-1] - time[0]
    final = common[time >= time[-1] - FINAL_SHARE * span].mean()
    error = np.abs(common - final)

    tail = time >= time[-1] - SETTLED_SHARE * span
    if np.any(error[tail] > band):
        worst = 1e3 * error[tail].max()
        raise MeasureError(f"did not settle: {worst:.6g} mV off the final value in the last {SETTLED_SHARE:.0%} of the record")

    outside = np.nonzero((error > band) & (time >= start))[0]
    if not outside.size:
        return 0.0
    k = outside[-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return time[k] + share * (time[k + 1] - time[k]) - start


# REPORT

def report(folder, nodes=None):
    folder = Path(folder)
    nodes = NODES if nodes is None else nodes
    figures = []

    margins = []
    for node in nodes:
        frequency, gain = read_loop(folder, node)
        with named(folder / f"loop_{node}_v.txt"):
            unity = unity_hz(frequency, gain)
            margin = phase_margin_deg(frequency, gain)
        margins.append(margin)
        figures.append((f"cmfb_dc_gain_db_{node}", 20 * np.log10(abs(gain[0]))))
        figures.append((f"cmfb_unity_hz_{node}", unity))
        figures.append((f"cmfb_pm_deg_{node}", margin))
    figures.append(("cmfb_phase_margin_deg", min(margins)))

    window = read_window(folder / "step_window.txt", ("start", "size", "band"))
    settling = []
    for node in nodes:
        path = folder / f"step_{node}.txt"
        step = read_table(path, 2)
        with named(path):
            settling.append(1e6 * settling_time(step[:, 0], step[:, 1], window["start"], window["band"]))
        figures.append((f"cm_settling_us_{node}", settling[-1]))
    figures.append(("cm_settling_us", max(settling)))

    return [f"{name} = {value:.6g}" for name, value in figures]


def main(argv):
    return run("loop", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
