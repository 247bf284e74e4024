import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.overload import RUNS, main, peak_to_peak, report

ROOT = Path(__file__).resolve().parent.parent
STOP = 3e-3
BURST_END = 0.5e-3
WINDOW = 2.5e-3
VDD = 3.3
Q = 2.886


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "biquad.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


LIMIT = row_limit("overload_recovery")


# SYNTHETIC RUNS

def grid(stop=STOP, step=1e-6):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def ring(time, vpp, frequency=8e3, q=Q):
    """vpp peak-to-peak up to the burst's end, then falling by exp(-pi f t / Q)."""
    envelope = np.exp(-np.pi * frequency * np.clip(time - BURST_END, 0, None) / q)
    return vpp / 2 * envelope * np.sin(2 * np.pi * frequency * time)


def tone(time, vpp, frequency=17.5e3):
    return vpp / 2 * np.sin(2 * np.pi * frequency * time)


def railed(time, sign):
    return sign * VDD * np.exp(-time / 50e-6)


def quiet(time):
    """Every run ringing down: the bursts from 1.5 and 1 Vpp, the release from the rails."""
    return {"burst_f0": (ring(time, 1.5), ring(time, 1.0)),
            "burst_8k": (ring(time, 2.0), ring(time, 1.2)),
            "release": (railed(time, 1) + ring(time, 0.5), railed(time, -1) + ring(time, 0.5))}


def write_bench(folder, time=None, runs=None, window=None):
    time = grid() if time is None else time
    waves = quiet(time)
    waves.update(runs or {})
    for name, (node_a, node_b) in waves.items():
        rows = np.column_stack([time, node_a, node_b])
        np.savetxt(folder / f"{name}.txt", rows, header="time da db", comments="")
    fields = dict(f0=18912.0, burst_end=BURST_END, stop=STOP, vdd=VDD)
    fields.update(window or {})
    (folder / "overload_window.txt").write_text(" ".join(f"{key} {value}" for key, value in fields.items()) + "\n")


def figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in report(folder))}


def with_extra(time, name, node, wave):
    """The quiet runs with one node's wave added."""
    node_a, node_b = quiet(time)[name]
    return {name: (node_a + wave, node_b) if node == "a" else (node_a, node_b + wave)}


# FIGURES

def test_a_decaying_ring_passes(tmp_path):
    write_bench(tmp_path)
    result = figures(tmp_path)
    assert result["overload_vpp"] < 1e-6 < LIMIT
    assert result["f0_hz"] == 18912 and result["window_ms"] == pytest.approx(2.5)


def test_a_sustained_oscillation_fails(tmp_path):
    time = grid()
    write_bench(tmp_path, time, with_extra(time, "burst_f0", "a", tone(time, 3.5)))
    result = figures(tmp_path)
    assert result["overload_vpp"] > LIMIT
    assert result["burst_f0_a_vpp"] == pytest.approx(3.5, rel=1e-3)
    assert result["overload_hz"] == pytest.approx(17.5e3, rel=2e-3)


@pytest.mark.parametrize("share, inside", [(0.995, True), (1.005, False)])
def test_just_either_side_of_the_row(tmp_path, share, inside):
    time = grid()
    write_bench(tmp_path, time, with_extra(time, "release", "b", tone(time, share * LIMIT, 8e3)))
    measured = figures(tmp_path)["overload_vpp"]
    assert (measured <= LIMIT) == inside, measured


@pytest.mark.parametrize("name", RUNS)
@pytest.mark.parametrize("node", ["a", "b"])
def test_the_worst_run_and_node_is_taken(tmp_path, name, node):
    # every other node oscillates at 0.1 Vpp and 8 kHz, the worst at 0.3 Vpp and 12 kHz
    time = grid()

    def extra(run, which):
        return tone(time, 0.3, 12e3) if (run, which) == (name, node) else tone(time, 0.1, 8e3)

    runs = {}
    for other in RUNS:
        node_a, node_b = quiet(time)[other]
        runs[other] = (node_a + extra(other, "a"), node_b + extra(other, "b"))
    write_bench(tmp_path, time, runs)
    result = figures(tmp_path)
    assert result["overload_vpp"] == pytest.approx(0.3, rel=1e-3)
    assert result[f"{name}_{node}_vpp"] == result["overload_vpp"]
    assert result["overload_hz"] == pytest.approx(12e3, rel=2e-3)
    others = [key for key in result if key.endswith("_vpp") and key not in ("overload_vpp", f"{name}_{node}_vpp")]
    assert len(others) == 5 and all(result[key] == pytest.approx(0.1, rel=1e-3) for key in others)


def test_peak_to_peak_of_a_sine_on_an_uneven_grid():
    # 0.35 V amplitude is 0.7 Vpp; steps of 0.3, 1.0 and 1.7 us in turn
    steps = np.resize([0.3e-6, 1.0e-6, 1.7e-6], 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    signal = 0.35 * np.sin(2 * np.pi * 8e3 * time + 0.4)
    assert peak_to_peak(time, signal, 1e-3) == pytest.approx(0.7, rel=2e-4)
    # a larger swing before the window is left out
    signal[time < 1e-3] *= 4
    assert peak_to_peak(time, signal, 1e-3) == pytest.approx(0.7, rel=2e-4)


def test_report_on_an_uneven_grid(tmp_path):
    steps = np.resize([0.3e-6, 1.0e-6, 1.7e-6], int(STOP / 1e-6))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= STOP]
    time[-1] = STOP
    write_bench(tmp_path, time, with_extra(time, "burst_8k", "b", tone(time, 0.7, 8e3)))
    assert figures(tmp_path)["burst_8k_b_vpp"] == pytest.approx(0.7, rel=2e-4)


# FAILURES

@pytest.mark.parametrize("name", ["overload_window", *RUNS])
def test_a_missing_file_fails(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(MeasureError, match="cannot be read"):
        report(tmp_path)


@pytest.mark.parametrize("bad, message", [("2.6e-3 x 0.1", "not a number"), ("2.6e-3 0.1", "expected 3 fields"),
                                          ("2.6e-3 nan 0.1", "not finite"), ("2.6e-3 inf 0.1", "not finite")])
def test_a_garbled_line_fails(tmp_path, bad, message):
    write_bench(tmp_path)
    path = tmp_path / "burst_8k.txt"
    lines = path.read_text().splitlines()
    lines[2601] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        report(tmp_path)


def test_time_that_does_not_increase_fails(tmp_path):
    time = grid()
    time[2700] = time[2699]
    write_bench(tmp_path, time)
    with pytest.raises(MeasureError, match="time does not increase"):
        report(tmp_path)


@pytest.mark.parametrize("end", [2.9e-3, 1.0e-3])
def test_a_short_run_fails(tmp_path, end):
    write_bench(tmp_path, grid(end))
    with pytest.raises(MeasureError, match="before its stop time of 3 ms"):
        report(tmp_path)


def test_a_window_that_the_run_does_not_cover_fails(tmp_path):
    write_bench(tmp_path, window={"burst_end": 1e-3})
    with pytest.raises(MeasureError, match="window opens at 3 ms"):
        report(tmp_path)
    write_bench(tmp_path, grid(step=50e-6))
    with pytest.raises(MeasureError, match="only 11 samples in the window"):
        report(tmp_path)
    time = grid()
    write_bench(tmp_path, time[time >= 2.6e-3])
    with pytest.raises(MeasureError, match="after the window opens"):
        report(tmp_path)


@pytest.mark.parametrize("value", [0.0, -18912.0])
def test_an_f0_that_is_not_positive_fails(tmp_path, value):
    write_bench(tmp_path, window={"f0": value})
    with pytest.raises(MeasureError, match="f0 .* is not positive"):
        report(tmp_path)


def test_a_missing_or_garbled_window_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "overload_window.txt"
    path.write_text(f"burst_end {BURST_END} stop {STOP} vdd {VDD}\n")
    with pytest.raises(MeasureError, match="expected 'f0 <value>"):
        report(tmp_path)
    path.write_text(f"f0 nan burst_end {BURST_END} stop {STOP} vdd {VDD}\n")
    with pytest.raises(MeasureError, match="f0 is not finite"):
        report(tmp_path)


def test_a_release_that_does_not_start_at_the_rails_fails(tmp_path):
    time = grid()
    write_bench(tmp_path, time, {"release": (ring(time, 0.5), ring(time, 0.5))})
    with pytest.raises(MeasureError, match=r"not at \+-3.3 V"):
        report(tmp_path)


def test_a_failure_exits_with_status_one(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, window={"f0": 0.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    assert capsys.readouterr().err.startswith("overload: f0 0 is not positive")
    write_bench(tmp_path)
    assert main([]) == 0
    assert math.isfinite(float(capsys.readouterr().out.splitlines()[0].split(" = ")[1]))
