import numpy as np
import pytest

from tenon_sizer.measure.swing import FREQUENCY, peak_to_peak, report
from tenon_sizer.measure.thd import MeasureError


def write(path, time, values):
    path.write_text("time v\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, values)))


def record(folder, amplitude=0.5, third=0.0):
    time = np.arange(0, 1.5e-3, 0.5e-6)
    phase = 2 * np.pi * FREQUENCY * time
    write(folder / "swing_out.txt", time, amplitude * (np.sin(phase) + third * np.sin(3 * phase)))
    write(folder / "swing_in.txt", time, 0.5 * np.sin(phase))


def figures(folder):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in report(folder)}


def test_a_known_third_harmonic_reads_back(tmp_path):
    record(tmp_path, third=0.01)
    found = figures(tmp_path)
    assert found["thd_pct"] == pytest.approx(1.0, rel=0.02)
    assert found["thd_in_pct"] < 1e-3
    assert found["swing_vpp"] == pytest.approx(1.0, rel=0.02)


def test_peak_to_peak_reads_the_last_periods_only():
    time = np.linspace(0, 1e-3, 4001)
    signal = np.where(time < 0.4e-3, 3.0, 0.5) * np.sin(2 * np.pi * FREQUENCY * time)
    assert peak_to_peak(time, signal) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("amplitude, passes", [(0.401, True), (0.399, False), (0.624, True), (0.626, False)])
def test_swing_must_be_about_one_volt(tmp_path, amplitude, passes):
    record(tmp_path, amplitude=amplitude)
    if passes:
        assert "thd_pct" in figures(tmp_path)
    else:
        with pytest.raises(MeasureError, match="not about 1 Vpp"):
            report(tmp_path)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        report(tmp_path)
    record(tmp_path)
    (tmp_path / "swing_in.txt").write_text("time v\n0 1 2\n")
    with pytest.raises(MeasureError, match="expected a time and a value"):
        report(tmp_path)
