import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.ends import report


def write_end(folder, name, f0, idd, q=2.9):
    frequency = np.logspace(1, np.log10(2e5), 178)
    s = 1j * frequency / f0
    response = (s / q) / (s * s + s / q + 1)
    (folder / f"ends_{name}.txt").write_text(
        "frequency re im\n" + "".join(f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(frequency, response)))
    (folder / f"ends_{name}_supply.txt").write_text(f"idd {idd}\n")


def figures(folder):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in report(folder)}


def test_both_ends_read_back(tmp_path):
    write_end(tmp_path, "low", 2437.0, 3.8e-6)
    write_end(tmp_path, "high", 18177.0, 3.9e-6)
    found = figures(tmp_path)
    assert found["f0_min_hz"] == pytest.approx(2437, rel=2e-3)
    assert found["f0_max_hz"] == pytest.approx(18177, rel=2e-3)


@pytest.mark.parametrize("low, high", [(3.9e-6, 4.1e-6), (4.1e-6, 3.9e-6)])
def test_supply_is_the_larger_end_in_both_orders(tmp_path, low, high):
    write_end(tmp_path, "low", 2437.0, low)
    write_end(tmp_path, "high", 18177.0, high)
    assert figures(tmp_path)["idd_ua"] == pytest.approx(4.1)


@pytest.mark.parametrize("f0, limit_side", [(7990.0, "under"), (8010.0, "over")])
def test_bottom_either_side_of_8_khz(tmp_path, f0, limit_side):
    write_end(tmp_path, "low", f0, 7e-6)
    write_end(tmp_path, "high", 30000.0, 7e-6)
    found = figures(tmp_path)["f0_min_hz"]
    assert (found < 8000) == (limit_side == "under")


def test_a_broad_peak_near_the_sweep_start_reads(tmp_path):
    write_end(tmp_path, "low", 60.0, 4e-6, q=0.5)
    write_end(tmp_path, "high", 10000.0, 4e-6)
    assert figures(tmp_path)["f0_min_hz"] == pytest.approx(60.0, rel=0.02)


@pytest.mark.parametrize("rise, fails", [(5.9, True), (6.1, False)])
def test_a_flat_response_is_no_response(tmp_path, rise, fails):
    # a peak at 1 kHz that stands `rise` dB above the sweep's ends, as a railed sample gives
    frequency = np.logspace(1, np.log10(2e5), 178)
    level = -90 + rise * np.exp(-np.log10(frequency / 1e3) ** 2 / 0.05)
    response = 10 ** (level / 20)
    write_end(tmp_path, "high", 10000.0, 4e-6)
    write_end(tmp_path, "low", 1000.0, 18e-6)
    (tmp_path / "ends_low.txt").write_text(
        "frequency re im\n" + "".join(f"{f:.9e} {h:.9e} 0\n" for f, h in zip(frequency, response)))
    if fails:
        with pytest.raises(MeasureError, match="no response"):
            report(tmp_path)
    else:
        assert figures(tmp_path)["f0_min_hz"] == pytest.approx(1000, rel=0.02)


def test_a_top_below_the_bottom_fails(tmp_path):
    write_end(tmp_path, "low", 9000.0, 4e-6)
    write_end(tmp_path, "high", 8000.0, 4e-6)
    with pytest.raises(MeasureError, match="not above"):
        report(tmp_path)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        report(tmp_path)
    write_end(tmp_path, "low", 2437.0, 3.8e-6)
    write_end(tmp_path, "high", 18177.0, 3.9e-6)
    (tmp_path / "ends_high_supply.txt").write_text("idd\n")
    with pytest.raises(MeasureError, match="expected"):
        report(tmp_path)
    write_end(tmp_path, "high", 18177.0, -1e-9)
    with pytest.raises(MeasureError, match="not positive"):
        report(tmp_path)
    write_end(tmp_path, "high", 1e6, 3.9e-6)
    with pytest.raises(MeasureError, match="no peak inside the sweep"):
        report(tmp_path)
