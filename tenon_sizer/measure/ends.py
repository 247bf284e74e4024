import sys
from pathlib import Path

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import MeasureError, named, peak_level, read_response, read_window, vertex

STAND = 6.0     # dB of the peak over both ends of the sweep


def peak(frequency, response):
    """Frequency of the largest |H|, refined by a parabola in log f. Unlike f0_and_q it needs no
    -3 dB point inside the sweep, only a peak that stands STAND dB above both ends of it."""
    x, level, k = peak_level(frequency, response)
    if level[k] - max(level[0], level[-1]) < STAND:
        raise MeasureError(f"no response: the largest gain, {level[k]:.4g} dB at {frequency[k]:.6g} Hz, "
                           f"stands less than {STAND} dB above the sweep's ends")
    return 10 ** vertex(x[k - 1:k + 2], level[k - 1:k + 2])[0]


def end(folder, name):
    """f0 and the supply current in A at one end of the range."""
    path = folder / f"ends_{name}.txt"
    response = read_response(path)
    with named(path):
        f0 = peak(*response)
    supply = read_window(folder / f"ends_{name}_supply.txt", ("idd",))["idd"]
    if supply <= 0:
        raise MeasureError(f"ends_{name}_supply.txt: supply current {supply:.6g} A is not positive")
    return f0, supply


def report(folder):
    folder = Path(folder)
    low, low_supply = end(folder, "low")
    high, high_supply = end(folder, "high")
    if high <= low:
        raise MeasureError(f"f0 at the top of the range ({high:.6g} Hz) is not above the bottom's ({low:.6g} Hz)")
    return [f"f0_min_hz = {low:.6g}", f"f0_max_hz = {high:.6g}",
            f"idd_low_ua = {1e6 * low_supply:.6g}", f"idd_high_ua = {1e6 * high_supply:.6g}",
            f"idd_ua = {1e6 * max(low_supply, high_supply):.6g}"]


def main(argv):
    return run("mismatch_ends", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
