import math
import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import numeric, run

FREQUENCY = 1e3
PERIODS = 2
HARMONICS = 10
POINTS = ("low", "mid", "high")


class MeasureError(RuntimeError):
    pass


def read_waveform(path):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from error
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or (number == 1 and not numeric(fields[0])):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a time and a value")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def thd_percent(time, signal, frequency=FREQUENCY, periods=PERIODS, harmonics=HARMONICS):
    """THD of the last whole periods, from a uniform resampling and one FFT bin per harmonic."""
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"waveform covers {time[-1] - time[0]:.3g} s, less than {periods} periods")
    samples = 256 * periods * 2
    grid = time[-1] - span + np.arange(samples) * span / samples
    uniform = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean())) * 2 / samples
    if periods * (harmonics + 1) >= len(spectrum):
        raise MeasureError("too few samples for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental <= 0 or not math.isfinite(fundamental):
        raise MeasureError("no fundamental in the waveform")
    distortion = math.sqrt(sum(spectrum[periods * k] ** 2 for k in range(2, harmonics + 1)))
    return 100 * distortion / fundamental


def report(folder):
    values = {}
    for point in POINTS:
        time, current = read_waveform(Path(folder) / f"thd_{point}.txt")
        values[point] = thd_percent(time, current)
    lines = [f"thd_pct_{point} = {value:.6g}" for point, value in values.items()]
    lines.append(f"thd_pct = {max(values.values()):.6g}")
    return lines


def main(argv):
    return run("thd", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
