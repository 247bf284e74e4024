import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import MeasureError, read_table, read_window

BAND = 0.05             # of the running value
TAIL = 0.25             # of the run, which must stay inside the band


def settled(time, supply, common_a, common_b, running, vcm, band=BAND, tail=TAIL):
    """1 when supply current and both common modes end inside the band about the running
    operating point and vcm, and have stayed inside it over the last `tail` of the run.
    Returns the flag and the worst distances over the tail as shares."""
    if running <= 0:
        raise MeasureError(f"running supply current {running:.6g} A is not positive")
    if vcm <= 0:
        raise MeasureError(f"vcm {vcm:.6g} V is not positive")
    window = time >= time[-1] - tail * (time[-1] - time[0])
    supply_error = np.abs(supply[window] - running) / running
    common_error = np.maximum(np.abs(common_a[window] - vcm), np.abs(common_b[window] - vcm)) / vcm
    worst_supply, worst_common = float(supply_error.max()), float(common_error.max())
    flag = int(worst_supply <= band and worst_common <= band)
    return flag, worst_supply, worst_common


def report(folder):
    folder = Path(folder)
    point = read_window(folder / "startup_op.txt", ("idd", "vcm"))
    path = folder / "startup.txt"
    data = read_table(path, 4)
    flag, supply, common = settled(*data.T, point["idd"], point["vcm"])
    return [f"settled = {flag}", f"idd_running_ua = {1e6 * point['idd']:.6g}",
            f"idd_end_ua = {1e6 * data[-1, 1]:.6g}", f"supply_off_pct = {100 * supply:.6g}",
            f"cm_off_pct = {100 * common:.6g}"]


def main(argv):
    return run("startup", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
