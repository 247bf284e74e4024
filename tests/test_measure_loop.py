import math
import tomllib
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tenon_sizer.measure import loop

CASES = Path(__file__).parent / "cases" / "measure_loop"
RO = 1e3  # driver output resistance of the synthetic loop
RIN = 100e3  # load at y

PAIR = ("a", "b")


# SYNTHETIC LOOPS

def grid(per_decade=20, low=10.0, high=1e9):
    count = int(math.floor(per_decade * math.log10(high / low) + 1e-9))
    return low * 10 ** (np.arange(count + 1) / per_decade)


def two_pole(frequency, dc, first, second):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def dipping(frequency):
    """Loop that falls through 1, rises through 1 on three zeros at a steep phase lead, and falls again."""
    s = 2j * math.pi * frequency
    zeros = (1 + s / (2 * math.pi * 1e6)) ** 3
    poles = (1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 100e6)) ** 3
    return 10 * zeros / poles


def injections(gain):
    """Node voltages and Vj current of a unilateral driver, gain -A from y, RO into x, RIN at y."""
    drive = gain * (RIN + RO) / RIN
    vy = -1 / (1 + drive + RO / RIN)
    vx = vy + 1
    common = 1 / (1 / RIN + (drive + 1) / RO)
    current = -(drive + 1) * common / RO
    return vx, vy, current


def two_pole_unity(dc, first, second):
    """Unity frequency and phase margin of a two-pole loop, in closed form."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc * dc
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, margin


def write_table(path, header, *columns):
    lines = [" " + " ".join(header)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, node, frequency, gain):
    vx, vy, current = injections(gain)
    write_table(folder / f"loop_{node}_v.txt", ("frequency", "vx", "vx", "vy", "vy"),
                frequency, vx.real, vx.imag, vy.real, vy.imag)
    write_table(folder / f"loop_{node}_i.txt", ("frequency", "i", "i"), frequency, current.real, current.imag)


def step_record(tau, ripple=0.0, start=20e-6, size=0.1, band=1e-3, stop=200e-6):
    time = np.arange(0, round(stop / 20e-9) + 1) * 20e-9
    rise = np.where(time >= start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)
    return time, 1.6 + size * rise + ripple * band * np.sin(2 * math.pi * time / 2e-6)


def write_steps(folder, tau_a=2e-6, tau_b=1e-6, ripple=0.0):
    for node, tau in (("a", tau_a), ("b", tau_b)):
        write_table(folder / f"step_{node}.txt", ("time", "cm"), *step_record(tau, ripple))
    (folder / "step_window.txt").write_text("start 2e-05 size 0.1 band 0.001\n")


def write_bench(folder, second_a=2e6, second_b=600e3):
    frequency = grid()
    write_loop(folder, "a", frequency, two_pole(frequency, 1000, 1e3, second_a))
    write_loop(folder, "b", frequency, two_pole(frequency, 1000, 1e3, second_b))
    write_steps(folder)


def figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in loop.report(folder, nodes=PAIR))}


# LOOP GAIN

def test_injections_invert_to_the_chosen_loop():
    frequency = grid()
    gain = two_pole(frequency, 1000, 1e3, 2e6)
    assert np.allclose(loop.loop_gain(*injections(gain)), gain, rtol=1e-9, atol=0)


@pytest.mark.parametrize("second", [2e6, 600e3, 200e3])
def test_two_pole_unity_and_margin(tmp_path, second):
    frequency = grid()
    write_loop(tmp_path, "a", frequency, two_pole(frequency, 1000, 1e3, second))
    frequency, gain = loop.read_loop(tmp_path, "a")
    unity, margin = two_pole_unity(1000, 1e3, second)
    assert loop.unity_hz(frequency, gain) == pytest.approx(unity, rel=0.01)
    assert loop.phase_margin_deg(frequency, gain) == pytest.approx(margin, abs=0.5)


def test_margin_takes_least_crossing_either_direction():
    frequency = grid(high=1e10)
    gain = dipping(frequency)
    found = loop.crossings(frequency, gain)
    assert [downward for _, _, downward in found] == [True, False, True]

    margins = []
    for at, _, _ in found:
        low, high = at / 1.2, at * 1.2
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(dipping(low)) >= 1) == (abs(dipping(middle)) >= 1):
                low = middle
            else:
                high = middle
        margins.append(180 - abs(math.degrees(np.angle(dipping(low)))))
    assert margins.index(min(margins)) == 1
    assert loop.phase_margin_deg(frequency, gain) == pytest.approx(min(margins), abs=0.5)
    assert loop.unity_hz(frequency, gain) == pytest.approx(found[2][0])


def test_no_unity_crossing_fails():
    frequency = grid()
    with pytest.raises(loop.MeasureError, match="does not cross 1"):
        loop.phase_margin_deg(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_rising_only_crossing_has_no_unity_frequency():
    frequency = grid()
    gain = 1j * frequency / 1e5
    with pytest.raises(loop.MeasureError, match="does not fall through 1"):
        loop.unity_hz(frequency, gain)


@pytest.mark.parametrize("seconds", [(2e6, 600e3), (600e3, 2e6)])
def test_report_takes_least_margin_either_order(tmp_path, seconds):
    write_bench(tmp_path, *seconds)
    values = figures(tmp_path)
    worse = "a" if seconds[0] < seconds[1] else "b"
    _, margin = two_pole_unity(1000, 1e3, 600e3)
    assert values["cmfb_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert values["cmfb_phase_margin_deg"] == values[f"cmfb_pm_deg_{worse}"]
    assert values["cmfb_dc_gain_db_a"] == pytest.approx(60, abs=0.01)


def test_report_names(tmp_path):
    write_bench(tmp_path)
    assert list(figures(tmp_path)) == [
        "cmfb_dc_gain_db_a", "cmfb_unity_hz_a", "cmfb_pm_deg_a",
        "cmfb_dc_gain_db_b", "cmfb_unity_hz_b", "cmfb_pm_deg_b",
        "cmfb_phase_margin_deg", "cm_settling_us_a", "cm_settling_us_b", "cm_settling_us"]


def test_report_no_crossing_names_node(tmp_path):
    write_bench(tmp_path)
    frequency = grid()
    write_loop(tmp_path, "b", frequency, two_pole(frequency, 0.5, 1e3, 1e6))
    with pytest.raises(loop.MeasureError, match="loop_b_v.txt: .*does not cross 1"):
        loop.report(tmp_path, nodes=PAIR)


def test_frequencies_differing_between_runs_fail(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "loop_a_i.txt"
    lines = path.read_text().splitlines()
    lines = lines[:1] + lines[2:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.MeasureError, match="frequencies differ"):
        loop.report(tmp_path, nodes=PAIR)


# COMMON-MODE SETTLING

def test_settling_time_of_first_order_step():
    time, common = step_record(2e-6)
    expected = 2e-6 * math.log(0.1 / 1e-3)
    assert loop.settling_time(time, common, 20e-6, 1e-3) == pytest.approx(expected, rel=0.005)


def test_settling_just_inside_band():
    time, common = step_record(2e-6, ripple=0.99)
    assert 0 < loop.settling_time(time, common, 20e-6, 1e-3) < 20e-6


def test_settling_just_outside_band_fails():
    time, common = step_record(2e-6, ripple=1.01)
    with pytest.raises(loop.MeasureError, match="did not settle"):
        loop.settling_time(time, common, 20e-6, 1e-3)


@pytest.mark.parametrize("taus", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_report_takes_longest_settling_either_order(tmp_path, taus):
    write_bench(tmp_path)
    write_steps(tmp_path, *taus)
    values = figures(tmp_path)
    assert values["cm_settling_us"] == pytest.approx(2 * math.log(100), rel=0.005)
    slower = "a" if taus[0] > taus[1] else "b"
    assert values["cm_settling_us"] == values[f"cm_settling_us_{slower}"]


@pytest.mark.parametrize("start", [-1e-6, 300e-6])
def test_step_start_outside_record_fails(start):
    time, common = step_record(2e-6)
    with pytest.raises(loop.MeasureError, match="outside the record"):
        loop.settling_time(time, common, start, 1e-3)


# MISSING AND GARBLED FILES

@pytest.mark.parametrize("name", ["loop_a_v.txt", "loop_a_i.txt", "loop_b_v.txt", "loop_b_i.txt",
                                  "step_a.txt", "step_b.txt", "step_window.txt"])
def test_missing_file_fails(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(loop.MeasureError, match=name):
        loop.report(tmp_path, nodes=PAIR)


@pytest.mark.parametrize("name, row, message", [
    ("loop_a_v.txt", " 1e3 1 0 1", r":6: expected 5 fields"),
    ("loop_b_i.txt", " 1e3 1 O.5", r":6: .* is not a number"),
    ("loop_b_i.txt", " 1e3 1 nan", r":6: a value is not finite"),
    ("step_a.txt", " 1e-9 1.6", r":6: time does not increase"),
])
def test_garbled_line_fails(tmp_path, name, row, message):
    write_bench(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[5] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.MeasureError, match=name + message):
        loop.report(tmp_path, nodes=PAIR)


@pytest.mark.parametrize("text", ["start 2e-05 size 0.1\n", "start 2e-05 size 0.1 band x\n",
                                  "start 2e-05 size 0.1 band 0\n"])
def test_garbled_step_window_fails(tmp_path, text):
    write_bench(tmp_path)
    (tmp_path / "step_window.txt").write_text(text)
    with pytest.raises(loop.MeasureError, match="step_window.txt|band"):
        loop.report(tmp_path, nodes=PAIR)


# COMMAND LINE

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    monkeypatch.setattr(loop, "NODES", PAIR)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["loop"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("cm_settling_us = ")


def test_main_fails_without_printing_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    write_steps(tmp_path, ripple=1.01)
    monkeypatch.setattr(loop, "NODES", PAIR)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["loop"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("loop: ") and "did not settle" in captured.err


# NGSPICE

def rc_return_ratio(frequency):
    """Return ratio of the RC loop deck: gain 1000 into 1 kOhm, 10 kOhm || 1 nF, and 100 kOhm || 10 nF."""
    s = 2j * math.pi * frequency
    divider = 1 / (1 / 10e3 + s * 1e-9)
    load = 1 / (1 / 100e3 + s * 10e-9)
    both = 1 / (1 / divider + 1 / load)
    return 1000 * both / (1e3 + both)


def assert_deck_matches_return_ratio(deck, folder):
    """Run a loop deck that writes loop_a_*.txt and hold its T to the RC loop's return ratio at 100 Hz and 1 MHz."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(deck, folder / deck.name)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, gain = loop.read_loop(folder, "a")
    exact = rc_return_ratio(frequency)
    for target in (100.0, 1e6):
        k = int(np.argmin(np.abs(np.log10(frequency / target))))
        assert gain[k] == pytest.approx(exact[k], rel=0.01)


def test_rc_loop_matches_return_ratio(tmp_path):
    assert_deck_matches_return_ratio(CASES / "rc_loop.sp", tmp_path)


def test_bench_names_every_node_at_three_controls(tmp_path):
    frequency = np.logspace(0, 8, 161)
    for node in loop.NODES:
        write_loop(tmp_path, node, frequency, two_pole(frequency, 1000, 1e3, 2e6))
        write_table(tmp_path / f"step_{node}.txt", ("time", "cm"), *step_record(2e-6))
    (tmp_path / "step_window.txt").write_text("start 2e-05 size 0.1 band 0.001\n")
    names = [line.split(" = ")[0] for line in loop.report(tmp_path)]
    assert "cmfb_pm_deg_b_high" in names and "cm_settling_us_a_low" in names
    assert len(loop.NODES) == 6


# AGAINST THE ROWS' LIMITS
# The rows are judged by the sign-off; these cases show the figures resolve each limit.

def row_limit(name, key):
    rows = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "biquad.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)[key]


def second_pole_for(margin, dc=1000, first=1e3):
    low, high = 1e3, 1e9
    for _ in range(80):
        middle = math.sqrt(low * high)
        if two_pole_unity(dc, first, middle)[1] < margin:
            low = middle
        else:
            high = middle
    return middle


@pytest.mark.parametrize("margin, inside", [(44.7, False), (45.3, True)])
def test_margin_just_either_side_of_the_row(margin, inside):
    limit = row_limit("cmfb_phase_margin", "min")
    frequency = grid()
    measured = loop.phase_margin_deg(frequency, two_pole(frequency, 1000, 1e3, second_pole_for(margin)))
    assert (measured >= limit) == inside, measured


@pytest.mark.parametrize("tau, inside", [(10.1e-6, True), (10.35e-6, False)])
def test_settling_just_either_side_of_the_row(tau, inside):
    limit = row_limit("cm_settling", "max")
    band = 1e-3
    # an exponential reaches band after tau ln(size / band): 0.05 V to 1 mV is 3.91 tau
    time, common = step_record(tau, size=0.05, band=band, stop=400e-6)
    measured = 1e6 * loop.settling_time(time, common, 20e-6, band)
    assert (measured <= limit) == inside, measured
