import tomllib
from pathlib import Path

import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.overload_inrange import CONTROLS, RUNS, main, report
from test_overload import BURST_END, STOP, VDD, grid, ring, tone

ROOT = Path(__file__).resolve().parent.parent


def row(name):
    rows = tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


LIMIT = row("overload_in_range")["max"]


def write_bench(folder, extra=None):
    """Every burst ringing down, with extra[(control, run)] added to node A."""
    time = grid()
    for control in CONTROLS:
        for name, vpp in zip(RUNS, (0.6, 0.7, 1.0)):
            node_a, node_b = ring(time, vpp), ring(time, vpp / 2)
            node_a = node_a + (extra or {}).get((control, name), 0.0 * time)
            np.savetxt(folder / f"{control}_{name}.txt", np.column_stack([time, node_a, node_b]),
                       header="time da db", comments="")
        (folder / f"{control}_window.txt").write_text(
            f"f0 47900.0 burst_end {BURST_END} stop {STOP} vdd {VDD}\n")


def figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in report(folder))}


def test_the_row_is_the_overload_rows_window():
    rows = tomllib.loads((ROOT / "signoff" / "biquad.toml").read_text())["spec"]
    assert LIMIT == next(entry for entry in rows if entry["name"] == "overload_recovery")["max"]
    assert set(row("overload_in_range")["corners"]) == {"tt_cold", "ss_cold", "ff_cold_low_v", "tt_zero"}


def test_rings_that_decay_pass(tmp_path):
    write_bench(tmp_path)
    assert figures(tmp_path)["overload_vpp"] < 1e-6


@pytest.mark.parametrize("scale, fails", [(0.99, False), (1.01, True)])
def test_a_lasting_tone_either_side_of_the_limit(tmp_path, scale, fails):
    time = grid()
    write_bench(tmp_path, {("vc1p3", "burst_0p7"): tone(time, scale * LIMIT)})
    value = figures(tmp_path)["overload_vpp"]
    assert value == pytest.approx(scale * LIMIT, rel=2e-3)
    assert (value > LIMIT) is fails


@pytest.mark.parametrize("first, second, control", [(0.5, 0.3, 0), (0.3, 0.5, 1)])
def test_the_worst_control_in_both_orders(tmp_path, first, second, control):
    time = grid()
    write_bench(tmp_path, {("vc1p2", "burst_1p0"): tone(time, first), ("vc1p3", "burst_0p6"): tone(time, second)})
    result = figures(tmp_path)
    assert result["overload_vpp"] == pytest.approx(max(first, second), rel=2e-3)
    assert result["worst_control"] == control
    assert result["overload_hz"] == pytest.approx(17.5e3, rel=1e-2)


def test_a_missing_run_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "vc1p3_burst_1p0.txt").unlink()
    with pytest.raises(MeasureError):
        report(tmp_path)


def test_a_missing_window_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "vc1p2_window.txt").unlink()
    with pytest.raises(MeasureError):
        report(tmp_path)


def test_a_garbled_run_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "vc1p2_burst_0p6.txt").write_text("time da db\n0 0.1 nonsense\n")
    with pytest.raises(MeasureError):
        report(tmp_path)


def test_a_short_run_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "vc1p3_burst_0p7.txt"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[: len(data) // 2], header="time da db", comments="")
    with pytest.raises(MeasureError):
        report(tmp_path)


def test_the_command_exits_1_on_a_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    assert "overload_inrange" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason="listed miss: neither overload post checks that a burst reached the nodes, "
                   "so a run whose drive was never applied reads as settled")
def test_a_run_without_its_burst_fails(tmp_path):
    write_bench(tmp_path)
    time = grid()
    flat = np.column_stack([time, 0 * time, 0 * time])
    np.savetxt(tmp_path / "vc1p3_burst_1p0.txt", flat, header="time da db", comments="")
    with pytest.raises(MeasureError):
        report(tmp_path)
