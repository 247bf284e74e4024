import math

import numpy as np
import pytest

from tenon_sizer.measure import thd


def waveform(second=0.0, third=0.0, start=1e-3, stop=5e-3, samples=4001, jitter=False):
    time = np.linspace(start, stop, samples)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, samples - 2) * (time[1] - time[0])
    phase = 2 * math.pi * 1e3 * time
    return time, 1e-7 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase))


def write(path, time, signal, header=True):
    lines = [" time current"] if header else []
    lines += [f" {t:.10e} {s:.10e}" for t, s in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")


def test_hand_calculation():
    expected = 100 * math.hypot(0.005, 0.01)
    assert thd.thd_percent(*waveform(second=0.005, third=0.01)) == pytest.approx(expected, rel=1e-3)


def test_uneven_time_steps():
    expected = 100 * 0.01
    assert thd.thd_percent(*waveform(third=0.01, jitter=True)) == pytest.approx(expected, rel=0.02)


def test_pure_sine_reads_near_zero():
    assert thd.thd_percent(*waveform()) < 1e-3


def test_just_past_one_percent():
    assert thd.thd_percent(*waveform(third=0.0101)) > 1.0


def test_too_short_fails():
    with pytest.raises(thd.MeasureError, match="periods"):
        thd.thd_percent(*waveform(stop=2.5e-3))


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_report_takes_greatest_both_orders(tmp_path, order):
    worse, better = order
    write(tmp_path / f"thd_{worse}.txt", *waveform(third=0.02))
    write(tmp_path / f"thd_{better}.txt", *waveform(third=0.005))
    write(tmp_path / "thd_mid.txt", *waveform(third=0.01))
    lines = dict(line.split(" = ") for line in thd.report(tmp_path))
    assert float(lines["thd_pct"]) == pytest.approx(2.0, rel=1e-3)
    assert float(lines[f"thd_pct_{worse}"]) == pytest.approx(2.0, rel=1e-3)


def test_missing_point_fails(tmp_path):
    write(tmp_path / "thd_low.txt", *waveform())
    write(tmp_path / "thd_mid.txt", *waveform())
    with pytest.raises(thd.MeasureError, match="thd_high"):
        thd.report(tmp_path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "thd_low.txt"
    write(path, *waveform())
    path.write_text(path.read_text().replace("e-04", "e-O4", 1) + " 1.0 x\n")
    with pytest.raises(thd.MeasureError, match="not a number|expected"):
        thd.read_waveform(path)


def test_time_going_back_fails(tmp_path):
    time, signal = waveform()
    time[10] = time[5]
    path = tmp_path / "thd_low.txt"
    write(path, time, signal)
    with pytest.raises(thd.MeasureError, match="time"):
        thd.read_waveform(path)


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main(["thd"]) == 1
    assert "thd_low" in capsys.readouterr().err


def test_agrees_with_ngspice_fourier(tmp_path):
    import re
    import shutil
    import subprocess

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "nonlinear.sp"
    deck.write_text("""* second calculation of THD
Vin in 0 sin(0 0.5 1k)
Bout out 0 V = tanh(1.2*v(in)) + 0.05*v(in)*v(in)
Rload out 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1u 4m 0 1u
fourier 1k v(out)
linearize
wrdata wave.txt v(out)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    match = re.search(r"THD: (\S+) %", result.stdout)
    assert match, result.stdout
    ours = thd.thd_percent(*thd.read_waveform(tmp_path / "wave.txt"))
    assert ours == pytest.approx(float(match.group(1)), rel=0.03)
