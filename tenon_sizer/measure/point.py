import sys
from pathlib import Path

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import MeasureError, f0_and_q, named, read_response


def report(folder):
    path = Path(folder) / "point.txt"
    response = read_response(path)
    with named(path):
        f0, q = f0_and_q(*response)
    return [f"f0_point_hz = {f0:.6g}", f"q_point = {q:.6g}"]


def main(argv):
    return run("point", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
