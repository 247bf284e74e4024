import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.point import report


def write_response(folder, f0=8000.0, q=2.9):
    frequency = np.logspace(np.log10(200), np.log10(200e3), 1201)
    s = 1j * frequency / f0
    response = (s / q) / (s * s + s / q + 1)
    (folder / "point.txt").write_text(
        "frequency re im\n" + "".join(f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(frequency, response)))


@pytest.mark.parametrize("f0, q", [(6641.0, 2.885), (8004.0, 2.745)])
def test_f0_and_q_read_back(tmp_path, f0, q):
    write_response(tmp_path, f0, q)
    found = dict(line.split(" = ") for line in report(tmp_path))
    assert float(found["f0_point_hz"]) == pytest.approx(f0, rel=1e-3)
    assert float(found["q_point"]) == pytest.approx(q, rel=5e-3)


def test_missing_and_garbled_responses_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        report(tmp_path)
    (tmp_path / "point.txt").write_text("frequency re im\n1 2\n")
    with pytest.raises(MeasureError):
        report(tmp_path)
