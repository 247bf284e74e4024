import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tenon_sizer.measure import biquad

SWEEP_CENTRES = np.geomspace(3000, 24000, 9)
RANGE = (-1.4, 1.2)
FINAL = 0.137
VCM = 1.65


# SYNTHETIC DATA

def grid(per_decade, low, high):
    count = int(math.floor(per_decade * math.log10(high / low) + 1e-9))
    return low * 10 ** (np.arange(count + 1) / per_decade)


def sweep_grid():
    return grid(40, 100, 300e3)


def centre_grid():
    return grid(200, 1e3, 64e3)


def bandpass(frequency, f0, q):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def ringing(f0, q, phase=0.3, offset=0.004, pulse_end=10e-6, stop=1.5e-3, amplitude=0.05):
    time = np.arange(0, stop + 1e-12, 0.5e-6)
    w0 = 2 * math.pi * f0
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))
    since = np.clip(time - pulse_end, 0, None)
    signal = offset + amplitude * np.exp(-w0 * since / (2 * q)) * np.cos(wd * since + phase)
    signal[time < pulse_end] = offset + amplitude * time[time < pulse_end] / pulse_end
    return time, signal


def write_table(path, header, *columns):
    lines = [" " + " ".join(header)] if header else []
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_response(path, frequency, response):
    write_table(path, ("frequency", "h", "h"), frequency, response.real, response.imag)


def write_bench(folder, centres=SWEEP_CENTRES, q=2.886, currents=None, final=FINAL, centre_f0=8000.0,
                centre_q=2.886, kick=None, swing=None):
    """A complete, passing set of biquad deck outputs."""
    controls = np.linspace(*RANGE, len(centres))
    for k, f0 in enumerate(centres, 1):
        write_response(folder / f"sweep_{k}.txt", sweep_grid(), bandpass(sweep_grid(), f0, q))
    (folder / "controls.txt").write_text("".join(f"{k} {control:.4f}\n" for k, control in enumerate(controls, 1)))

    if currents is None:
        currents = [6e-6] * len(centres) + [5.5e-6]
    labels = [f"sweep_{k}" for k in range(1, len(centres) + 1)] + ["centre"]
    supply_controls = list(controls) + [final]
    (folder / "supply.txt").write_text("".join(
        f"{label} {control:.4f} {current:.6e}\n" for label, control, current in zip(labels, supply_controls, currents)))

    (folder / "trim.txt").write_text(
        f"step 1 -0.1 6500\nstep 2 0.55 nan\nstep 3 0.2 8100\n"
        f"range {RANGE[0]} {RANGE[1]}\nfinal {final}\n")
    write_response(folder / "centre.txt", centre_grid(), bandpass(centre_grid(), centre_f0, centre_q))

    time, signal = kick if kick is not None else ringing(centre_f0, centre_q)
    write_table(folder / "kick.txt", ("time", "vd"), time, signal)
    (folder / "kick_window.txt").write_text("pulse_end 1e-05\n")

    time, common_a, common_b = swing if swing is not None else swing_record(0.004, 0.006)
    write_table(folder / "swing.txt", ("time", "cma", "cmb"), time, common_a, common_b)
    (folder / "swing_window.txt").write_text(f"from 5e-04 vcm {VCM}\n")


def swing_record(peak_a, peak_b):
    """Common modes with a large start-up excursion before the window opens at 0.5 ms."""
    time = np.arange(0, 1e-3 + 1e-12, 1e-6)
    wobble = np.sin(2 * math.pi * 16e3 * time)
    early = np.where(time < 0.45e-3, 0.05, 0.0)
    return time, VCM + early + peak_a * wobble, VCM - early + peak_b * wobble


def figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in biquad.report(folder))}


# CENTRE FREQUENCY AND Q

@pytest.mark.parametrize("q", [2.6, 2.886, 3.2])
@pytest.mark.parametrize("frequency", [sweep_grid(), centre_grid()], ids=["sweep", "centre"])
def test_exact_bandpass_gives_f0_and_q(frequency, q):
    step = math.log10(frequency[1] / frequency[0])
    for share in np.linspace(0, 1, 5, endpoint=False):
        f0 = 8000 * 10 ** (share * step)
        found_f0, found_q = biquad.f0_and_q(frequency, bandpass(frequency, f0, q))
        assert found_f0 == pytest.approx(f0, rel=0.002)
        assert found_q == pytest.approx(q, rel=0.005)


@pytest.mark.parametrize("f0", [90.0, 400e3], ids=["first", "last"])
def test_peak_at_sweep_end_fails(f0):
    frequency = sweep_grid()
    with pytest.raises(biquad.MeasureError, match="no peak inside the sweep"):
        biquad.f0_and_q(frequency, bandpass(frequency, f0, 2.886))


@pytest.mark.parametrize("f0, side", [(110.0, "below"), (280e3, "above")])
def test_band_edge_outside_sweep_fails(f0, side):
    frequency = sweep_grid()
    with pytest.raises(biquad.MeasureError, match=f"-3 dB point {side}"):
        biquad.f0_and_q(frequency, bandpass(frequency, f0, 2.886))


def test_band_edge_outside_sweep_names_file(tmp_path):
    centres = list(SWEEP_CENTRES)
    centres[4] = 110.0
    write_bench(tmp_path, centres=centres)
    with pytest.raises(biquad.MeasureError, match="sweep_5.txt: -3 dB point below"):
        biquad.report(tmp_path)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_tuning_range_either_order(tmp_path, order):
    centres = SWEEP_CENTRES if order == "rising" else SWEEP_CENTRES[::-1]
    write_bench(tmp_path, centres=centres)
    values = figures(tmp_path)
    assert values["f0_min_hz"] == pytest.approx(3000, rel=0.002)
    assert values["f0_max_hz"] == pytest.approx(24000, rel=0.002)
    assert values["tuning_ratio"] == pytest.approx(8, rel=0.004)
    assert values["f0_hz_1"] == pytest.approx(centres[0], rel=0.002)
    assert values["q_9"] == pytest.approx(2.886, rel=0.005)


def test_report_names_and_values(tmp_path):
    write_bench(tmp_path)
    values = figures(tmp_path)
    names = [f"f0_hz_{k}" for k in range(1, 10)] + ["f0_min_hz", "f0_max_hz", "tuning_ratio"]
    names += [f"q_{k}" for k in range(1, 10)]
    names += ["f0_8k_hz", "q_8k", "vc_8k", "idd_ua", "idd_8k_ua", "decay", "cm_error_mv"]
    assert list(values) == names
    assert values["f0_8k_hz"] == pytest.approx(8000, rel=0.002)
    assert values["q_8k"] == pytest.approx(2.886, rel=0.005)
    assert values["vc_8k"] == pytest.approx(FINAL)
    assert values["idd_8k_ua"] == pytest.approx(5.5)
    assert values["decay"] == pytest.approx(biquad.decay_for_q(2.886), rel=0.01)


# TRIM AND TARGET

@pytest.mark.parametrize("margin, fails", [(0.0019, True), (0.0021, False), (0.0, True)])
@pytest.mark.parametrize("end", ["low", "high"])
def test_trim_at_range_edge(tmp_path, end, margin, fails):
    final = RANGE[0] + margin if end == "low" else RANGE[1] - margin
    write_bench(tmp_path, final=final)
    if fails:
        with pytest.raises(biquad.MeasureError, match="trim.txt: trim ended at the edge"):
            biquad.report(tmp_path)
    else:
        assert figures(tmp_path)["vc_8k"] == pytest.approx(final)


def test_trim_outside_range_fails(tmp_path):
    write_bench(tmp_path, final=RANGE[1] + 0.1)
    with pytest.raises(biquad.MeasureError, match="outside the range"):
        biquad.report(tmp_path)


@pytest.mark.parametrize("offset, fails", [(0.021, True), (0.019, False), (-0.021, True), (-0.019, False)])
def test_trimmed_f0_tolerance(tmp_path, offset, fails):
    write_bench(tmp_path, centre_f0=8000 * (1 + offset))
    if fails:
        with pytest.raises(biquad.MeasureError, match="centre.txt: trimmed f0 .* off 8000 Hz"):
            biquad.report(tmp_path)
    else:
        assert figures(tmp_path)["f0_8k_hz"] == pytest.approx(8000 * (1 + offset), rel=0.002)


@pytest.mark.parametrize("drop", ["range", "final"])
def test_trim_without_range_or_final_fails(tmp_path, drop):
    write_bench(tmp_path)
    path = tmp_path / "trim.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(drop)))
    with pytest.raises(biquad.MeasureError, match=f"trim.txt: no {drop} line"):
        biquad.report(tmp_path)


@pytest.mark.parametrize("line", ["final 0.1 0.2", "range -1.4", "stop 3", "final x", "range 1.2 -1.4"])
def test_garbled_trim_fails(tmp_path, line):
    write_bench(tmp_path)
    path = tmp_path / "trim.txt"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(biquad.MeasureError, match="trim.txt"):
        biquad.report(tmp_path)


# SUPPLY

@pytest.mark.parametrize("where", ["first", "centre"])
def test_supply_takes_largest_either_order(tmp_path, where):
    currents = [6e-6] * 9 + [5.5e-6]
    currents[0 if where == "first" else -1] = 9.5e-6
    write_bench(tmp_path, currents=currents)
    values = figures(tmp_path)
    assert values["idd_ua"] == pytest.approx(9.5)
    assert values["idd_8k_ua"] == pytest.approx(9.5 if where == "centre" else 5.5)


def test_supply_missing_label_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "supply.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("sweep_4 ")))
    with pytest.raises(biquad.MeasureError, match="supply.txt: no line for sweep_4"):
        biquad.report(tmp_path)


@pytest.mark.parametrize("line", ["sweep_2 0.1 7e-6", "centre 0.1", "sweep_10 0.1 7e-6", "centre 0.1 -5e-6"])
def test_garbled_supply_fails(tmp_path, line):
    write_bench(tmp_path)
    path = tmp_path / "supply.txt"
    text = path.read_text()
    label = line.split()[0]
    kept = [row for row in text.splitlines() if row.split()[0] != label or label == "sweep_2"]
    path.write_text("\n".join(kept + [line]) + "\n")
    with pytest.raises(biquad.MeasureError, match="supply.txt"):
        biquad.report(tmp_path)


# RINGING

@pytest.mark.parametrize("q", [2.6, 2.886, 3.2])
@pytest.mark.parametrize("phase", [0.0, 1.2, 2.5, -2.0])
def test_decay_matches_second_order_ringing(q, phase):
    time, signal = ringing(8000, q, phase=phase)
    assert biquad.decay(time, signal, 10e-6, 8000) == pytest.approx(biquad.decay_for_q(q), rel=0.01)


def test_decay_baseline_from_start_on_short_record():
    time, signal = ringing(8000, 2.886, stop=0.7e-3)
    assert biquad.decay(time, signal, 10e-6, 8000) == pytest.approx(biquad.decay_for_q(2.886), rel=0.01)


def test_growing_response_reads_above_one():
    time, signal = ringing(8000, -5.0, amplitude=0.001)
    assert biquad.decay(time, signal, 10e-6, 8000) > 1


def test_decay_for_q_hand_value():
    expected = math.exp(-2 * math.pi / (2.886 * math.sqrt(1 - 1 / (4 * 2.886 ** 2))))
    assert biquad.decay_for_q(2.886) == pytest.approx(expected)
    assert biquad.decay_for_q(2.886, cycles=1) ** 2 == pytest.approx(expected)


@pytest.mark.parametrize("drift", [0.2, -0.2])
def test_second_peak_found_off_the_centre_frequency(drift):
    q = 2.886
    ringing_hz = 8000 / (1 + drift / 2) / math.sqrt(1 - 1 / (4 * q * q))
    time, signal = ringing(ringing_hz, q)
    assert biquad.decay(time, signal, 10e-6, 8000) == pytest.approx(biquad.decay_for_q(q), rel=0.01)


def test_railed_oscillation_reads_near_one():
    time = np.arange(0, 1.5e-3, 0.5e-6)
    signal = np.clip(0.05 * np.exp(time / 1e-4) * np.sin(2 * math.pi * 7200 * time), -0.5, 0.5)
    assert biquad.decay(time, signal, 10e-6, 8000) > 1


def test_record_ending_before_second_peak_fails():
    time, signal = ringing(8000, 2.886, stop=0.2e-3)
    with pytest.raises(biquad.MeasureError, match="record ends"):
        biquad.decay(time, signal, 10e-6, 8000)


def test_no_positive_peak_fails():
    time = np.arange(0, 1.5e-3, 0.5e-6)
    signal = -np.exp(-time / 1e-4)
    with pytest.raises(biquad.MeasureError, match="no positive ringing peak"):
        biquad.decay(time, signal, 10e-6, 8000)


# COMMON MODE UNDER SWING

@pytest.mark.parametrize("peaks", [(0.004, 0.006), (0.006, 0.004)])
def test_cm_error_takes_worse_node_after_window(tmp_path, peaks):
    write_bench(tmp_path, swing=swing_record(*peaks))
    assert figures(tmp_path)["cm_error_mv"] == pytest.approx(6.0, rel=1e-3)


def test_cm_window_after_record_fails():
    time, common_a, common_b = swing_record(0.004, 0.006)
    with pytest.raises(biquad.MeasureError, match="ends before"):
        biquad.cm_error_mv(time, common_a, common_b, 2e-3, VCM)


# MISSING AND GARBLED FILES

@pytest.mark.parametrize("name", ["controls.txt", "supply.txt", "trim.txt", "centre.txt", "kick.txt",
                                  "kick_window.txt", "swing.txt", "swing_window.txt"])
def test_missing_file_fails(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(biquad.MeasureError, match=name):
        biquad.report(tmp_path)


def test_sweep_numbering_gap_fails(tmp_path):
    write_bench(tmp_path, centres=np.geomspace(3000, 24000, 10))
    (tmp_path / "sweep_6.txt").unlink()
    with pytest.raises(biquad.MeasureError, match="sweep_6.txt is missing"):
        biquad.report(tmp_path)


def test_too_few_sweeps_fails(tmp_path):
    write_bench(tmp_path, centres=np.geomspace(3000, 24000, 8))
    with pytest.raises(biquad.MeasureError, match="8 sweep files"):
        biquad.report(tmp_path)


def test_controls_not_matching_sweeps_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "controls.txt"
    path.write_text(path.read_text().replace("3 ", "4 ", 1))
    with pytest.raises(biquad.MeasureError, match="controls.txt:3"):
        biquad.report(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], r":6: expected 3 fields"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], r":6: .* is not a number"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0] + " nan"] + lines[6:], r":6: a value is not finite"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0] + " inf"] + lines[6:], r":6: a value is not finite"),
    (lambda lines: lines[:6] + [lines[4]] + lines[7:], r":7: frequency does not increase"),
    (lambda lines: lines[:15], r": only 14 samples"),
    (lambda lines: [lines[0] + " h"] + lines[1:], r":1: header has 4 names"),
])
def test_garbled_sweep_fails(tmp_path, edit, message):
    write_bench(tmp_path)
    path = tmp_path / "sweep_3.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(biquad.MeasureError, match="sweep_3.txt" + message):
        biquad.report(tmp_path)


@pytest.mark.parametrize("samples, fails", [(15, True), (16, False)])
def test_sample_count_limit(tmp_path, samples, fails):
    path = tmp_path / "short.txt"
    write_table(path, ("time", "vd"), np.arange(samples) * 1e-6, np.zeros(samples))
    if fails:
        with pytest.raises(biquad.MeasureError, match="only 15 samples"):
            biquad.read_table(path, 2)
    else:
        assert biquad.read_table(path, 2).shape == (16, 2)


@pytest.mark.parametrize("name, text", [
    ("kick_window.txt", "pulse_end\n"),
    ("kick_window.txt", "pulse_start 1e-05\n"),
    ("kick_window.txt", "pulse_end 1e-05\npulse_end 2e-05\n"),
    ("swing_window.txt", "from 5e-04 vcm\n"),
    ("swing_window.txt", "from 5e-04 vcm 1.6x\n"),
    ("swing_window.txt", "from nan vcm 1.65\n"),
])
def test_garbled_window_fails(tmp_path, name, text):
    write_bench(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(biquad.MeasureError, match=name):
        biquad.report(tmp_path)


def test_garbled_swing_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "swing.txt"
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(biquad.MeasureError, match="swing.txt:41: expected 3 fields"):
        biquad.report(tmp_path)


# COMMAND LINE

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert biquad.main(["biquad"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0].startswith("f0_hz_1 = ")
    assert output[-1].startswith("cm_error_mv = ")


def test_main_fails_without_printing_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, final=RANGE[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert biquad.main(["biquad"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("biquad: ") and "trim.txt" in captured.err


# AGAINST THE ROWS' LIMITS
# The rows are judged by the sign-off; these cases show the figures resolve each limit.

def row_limits(path, name):
    rows = tomllib.loads((ROOT / path).read_text())["spec"]
    row = next(row for row in rows if row["name"] == name)
    return row["min"], row["max"]


ROOT = Path(__file__).resolve().parent.parent
Q_LIMITS = row_limits("signoff/biquad.limits.toml", "q_at_8k")
DECAY_LIMITS = row_limits("signoff/biquad.toml", "decay")


@pytest.mark.parametrize("q, inside", [(3.165, True), (3.185, False), (2.605, True), (2.590, False)])
def test_q_just_either_side_of_ten_percent(tmp_path, q, inside):
    write_bench(tmp_path, centre_q=q, kick=ringing(8000, 2.886))
    measured = figures(tmp_path)["q_8k"]
    assert (Q_LIMITS[0] <= measured <= Q_LIMITS[1]) == inside, measured


@pytest.mark.parametrize("top, inside", [(2.996, False), (3.004, True)])
def test_tuning_ratio_just_either_side_of_three(tmp_path, top, inside):
    write_bench(tmp_path, centres=np.geomspace(2700, 2700 * top, 9))
    assert (figures(tmp_path)["tuning_ratio"] >= 3.0) == inside


@pytest.mark.parametrize("q, inside", [(3.19, True), (3.21, False), (2.61, True), (2.59, False)])
def test_decay_just_either_side_of_its_window(q, inside):
    time, signal = ringing(8000, q)
    measured = biquad.decay(time, signal, 10e-6, 8000)
    assert (DECAY_LIMITS[0] <= measured <= DECAY_LIMITS[1]) == inside, measured


def test_decay_row_is_the_window_of_q_from_2_6_to_3_2():
    """The row's ends, rounded inwards, are what Q = 2.6 and Q = 3.2 give."""
    assert 0 <= DECAY_LIMITS[0] - biquad.decay_for_q(2.6) < 1e-4
    assert 0 <= biquad.decay_for_q(3.2) - DECAY_LIMITS[1] < 1e-4
