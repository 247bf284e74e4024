import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.mismatch import report, worst_common, worst_offset


def write_run(folder, f0=8000.0, q=2.9, idd=3.9e-6, offsets=(0.05, -0.08), commons=(1.79, 1.83)):
    frequency = np.logspace(np.log10(2e3), np.log10(32e3), 241)
    s = 1j * frequency / f0
    response = (s / q) / (s * s + s / q + 1)
    (folder / "mismatch_ac.txt").write_text(
        "frequency re im\n" + "".join(f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(frequency, response)))
    (folder / "mismatch_supply.txt").write_text(f"idd {idd} cma {commons[0]} cmb {commons[1]} vcm 1.8\n")
    (folder / "mismatch_offset.txt").write_text(f"offset_a {offsets[0]} offset_b {offsets[1]}\n")


def figures(folder):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in report(folder)}


def test_f0_q_and_offsets_read_back(tmp_path):
    write_run(tmp_path)
    found = figures(tmp_path)
    assert found["f0_hz"] == pytest.approx(8000, rel=1e-3)
    assert found["q"] == pytest.approx(2.9, rel=5e-3)
    assert found["idd_ua"] == pytest.approx(3.9)
    assert found["node_offset_mv"] == pytest.approx(80)
    assert found["cm_a_mv"] == pytest.approx(-10) and found["cm_b_mv"] == pytest.approx(30)
    assert found["cm_offset_mv"] == pytest.approx(30)


@pytest.mark.parametrize("a, b, worst", [(1.75, 1.83, -0.05), (1.83, 1.75, -0.05), (1.849, 1.752, 0.049),
                                         (1.752, 1.849, 0.049)])
def test_worst_common_mode_in_both_orders_keeps_its_sign(a, b, worst):
    assert worst_common(a, b, 1.8) == pytest.approx(worst)


@pytest.mark.parametrize("a, b, worst", [(0.05, -0.08, (0.08, "b")), (-0.08, 0.05, (0.08, "a")),
                                         (0.151, 0.149, (0.151, "a")), (0.149, -0.151, (0.151, "b"))])
def test_worst_offset_in_both_orders(a, b, worst):
    assert worst_offset(a, b)[1] == worst[1]
    assert worst_offset(a, b)[0] == pytest.approx(worst[0])


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        report(tmp_path)
    write_run(tmp_path)
    (tmp_path / "mismatch_offset.txt").write_text("offset_a 0.1\n")
    with pytest.raises(MeasureError, match="expected"):
        report(tmp_path)
    write_run(tmp_path)
    (tmp_path / "mismatch_supply.txt").write_text("idd 3.9e-6\n")
    with pytest.raises(MeasureError, match="expected"):
        report(tmp_path)
    write_run(tmp_path, idd=-1e-9)
    with pytest.raises(MeasureError, match="not positive"):
        report(tmp_path)
