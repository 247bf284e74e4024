import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import run
from tenon_sizer.measure.thd import MeasureError, read_waveform, thd_percent

FREQUENCY = 8e3
PERIODS = 4
LEVEL = (0.8, 1.25)     # output peak-to-peak over the 1 Vpp asked, as a share


def peak_to_peak(time, signal, frequency=FREQUENCY, periods=PERIODS):
    window = time >= time[-1] - periods / frequency
    return float(np.ptp(signal[window]))


def report(folder):
    folder = Path(folder)
    time, output = read_waveform(folder / "swing_out.txt")
    level = peak_to_peak(time, output)
    if not LEVEL[0] <= level <= LEVEL[1]:
        raise MeasureError(f"output swing {level:.4g} Vpp is not about 1 Vpp")
    _, drive = read_waveform(folder / "swing_in.txt")
    return [f"swing_vpp = {level:.6g}",
            f"thd_in_pct = {thd_percent(time, drive, FREQUENCY, PERIODS):.6g}",
            f"thd_pct = {thd_percent(time, output, FREQUENCY, PERIODS):.6g}"]


def main(argv):
    return run("swing", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
