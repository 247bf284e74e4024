import sys
from pathlib import Path

from tenon_sizer.measure import run
from tenon_sizer.measure.swing import FREQUENCY, PERIODS, peak_to_peak
from tenon_sizer.measure.thd import MeasureError, read_waveform, thd_percent


def report(folder):
    folder = Path(folder)
    time, output = read_waveform(folder / "swing_out.txt")
    _, drive = read_waveform(folder / "swing_in.txt")
    return [f"input_vpp = {peak_to_peak(time, drive):.6g}",
            f"output_vpp = {peak_to_peak(time, output):.6g}",
            f"thd_in_pct = {thd_percent(time, drive, FREQUENCY, PERIODS):.6g}",
            f"thd_pct = {thd_percent(time, output, FREQUENCY, PERIODS):.6g}"]


def main(argv):
    return run("distortion", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
