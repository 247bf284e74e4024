import csv
import math

import numpy as np
import pytest
from scipy import signal

from tenon_sizer import synthesis
from tenon_sizer.synthesis import spec
from tenon_sizer.synthesis.bandpass import bandpass_zpk, quadratic_roots, zpk_response
from tenon_sizer.synthesis.prototype import SynthesisError, butterworth_poles
from tenon_sizer.synthesis.sections import cascade_response, pair_conjugates, sections_from_poles, synthesize

ORDERS = range(1, 9)
QS = (0.5, 1.0, 2.886, 10.0)
CENTRES = (1.0, 2 * math.pi * 8000)

SPECIFICATION = """\
[filter]
kind = "bandpass"
response = "butterworth"
order = 4
overall_q = 1.0
centre_frequency = 8000.0

[supply]
voltage = 3.3
current_budget = 10.0e-6

[biquad]
builds = "highest_q"
q = 2.886
centre_frequency = 8000.0
"""


def scipy_zpk(order, q, centre):
    return signal.lp2bp_zpk(*signal.buttap(order), wo=centre, bw=centre / q)


def scipy_sections(poles):
    """Frequency and Q of each section straight from scipy's poles, one per upper-half pole plus the real pair."""
    upper = [pole for pole in poles if pole.imag > 1e-9 * abs(pole)]
    real = [pole.real for pole in poles if abs(pole.imag) <= 1e-9 * abs(pole)]
    shapes = [(abs(pole), abs(pole) / (-2 * pole.real)) for pole in upper]
    if real:
        assert len(real) == 2
        frequency = math.sqrt(real[0] * real[1])
        shapes.append((frequency, frequency / -(real[0] + real[1])))
    return sorted(shapes)


def assert_same_poles(ours, theirs, tolerance):
    """Every pole of ours within tolerance (relative) of its own pole of theirs."""
    assert len(ours) == len(theirs)
    unmatched = list(theirs)
    for pole in ours:
        nearest = min(range(len(unmatched)), key=lambda index: abs(unmatched[index] - pole))
        assert abs(unmatched.pop(nearest) - pole) <= tolerance * abs(pole)


def write(tmp_path, text, name="filter.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# KNOWN VALUES


def test_order_four_q_one_matches_the_specification():
    sections = synthesize(4, 1.0)

    expected_q = (2.886, 1.107, 1.107, 2.886)
    expected_ratio = (1 / 1.574, 1 / 1.237, 1.237, 1.574)
    for section, q, ratio in zip(sections, expected_q, expected_ratio, strict=True):
        assert section.q == pytest.approx(q, rel=0.005)
        assert section.ratio == pytest.approx(ratio, rel=0.005)


def test_order_four_pairs_sit_reciprocal_about_the_centre():
    sections = synthesize(4, 1.0, 8000.0)

    assert sections[0].ratio * sections[3].ratio == pytest.approx(1, rel=1e-12)
    assert sections[1].ratio * sections[2].ratio == pytest.approx(1, rel=1e-12)
    assert sections[0].frequency == pytest.approx(5084.0, abs=0.1)
    assert sections[3].frequency == pytest.approx(12588.5, abs=0.1)


def test_order_one_is_a_single_section_of_the_overall_q():
    for q in QS + (0.3,):
        (section,) = synthesize(1, q, 8000.0)

        assert section.ratio == pytest.approx(1, rel=1e-12)
        assert section.frequency == pytest.approx(8000.0, rel=1e-12)
        assert section.q == pytest.approx(q, rel=1e-12)
        assert section.peak_gain == pytest.approx(1, rel=1e-12)
        assert section.coefficient == pytest.approx(8000.0 / q, rel=1e-12)


# SECOND CALCULATION


def test_prototype_poles_match_scipy():
    for order in ORDERS:
        _, theirs, _ = signal.buttap(order)
        assert_same_poles(butterworth_poles(order), theirs, 1e-12)


@pytest.mark.parametrize("centre", CENTRES)
@pytest.mark.parametrize("q", QS)
@pytest.mark.parametrize("order", ORDERS)
def test_poles_and_sections_match_scipy(order, q, centre):
    _, ours, gain = bandpass_zpk(order, q, centre)
    _, theirs, their_gain = scipy_zpk(order, q, centre)

    assert len(ours) == 2 * order
    assert_same_poles(ours, theirs, 1e-9)
    assert gain == pytest.approx(their_gain, rel=1e-12)

    sections = synthesize(order, q, centre)
    assert len(sections) == order
    for section, (frequency, section_q) in zip(sections, scipy_sections(theirs), strict=True):
        assert section.frequency == pytest.approx(frequency, rel=1e-9)
        assert section.q == pytest.approx(section_q, rel=1e-9)


@pytest.mark.parametrize("q", QS)
@pytest.mark.parametrize("order", ORDERS)
def test_cascade_equals_the_full_transfer_function(order, q):
    centre = 2 * math.pi * 8000
    frequencies = centre * np.logspace(-1, 1, 50)
    sections = synthesize(order, q, centre)

    _, full = signal.freqs_zpk(*scipy_zpk(order, q, centre), worN=frequencies)
    cascade = cascade_response(sections, 1j * frequencies)

    np.testing.assert_allclose(cascade, full, rtol=1e-9, atol=0)
    np.testing.assert_allclose(zpk_response(*bandpass_zpk(order, q, centre), 1j * frequencies), full, rtol=1e-9)


# GAIN SPLIT


@pytest.mark.parametrize("q", QS)
@pytest.mark.parametrize("order", ORDERS)
def test_cascade_peaks_at_zero_db_at_the_centre(order, q):
    sections = synthesize(order, q)

    assert abs(cascade_response(sections, 1j)) == pytest.approx(1, abs=1e-12)
    assert np.abs(cascade_response(sections, 1j * np.logspace(-2, 2, 2001))).max() <= 1 + 1e-12
    for section in sections:
        assert abs(section.response(1j)) == pytest.approx(1, rel=1e-12)
        assert section.centre_gain == pytest.approx(1, rel=1e-12)


@pytest.mark.parametrize("q", QS)
@pytest.mark.parametrize("order", ORDERS)
def test_peak_gain_is_section_q_over_overall_q(order, q):
    for section in synthesize(order, q):
        assert section.peak_gain == pytest.approx(section.q / q, rel=1e-9)
        assert abs(section.response(1j * section.frequency)) == pytest.approx(section.peak_gain, rel=1e-12)


# ORDER OF INPUT


@pytest.mark.parametrize("order", (3, 4, 7))
def test_sections_do_not_depend_on_the_order_of_the_poles(order):
    _, poles, gain = bandpass_zpk(order, 1.0)
    forward = sections_from_poles(poles, 1.0, gain)
    backward = sections_from_poles(poles[::-1], 1.0, gain)
    shuffled = sections_from_poles(np.random.default_rng(7).permutation(poles), 1.0, gain)

    assert forward == backward == shuffled
    assert [section.frequency for section in forward] == sorted(section.frequency for section in forward)


def test_real_poles_pair_with_each_other_in_either_order():
    _, poles, gain = bandpass_zpk(3, 0.3)
    real = [pole for pole in poles if pole.imag == 0]
    assert len(real) == 2

    forward = pair_conjugates(poles)
    backward = pair_conjugates(poles[::-1])
    assert forward == backward
    assert sorted(real, key=lambda pole: pole.real) in [sorted(pair, key=lambda pole: pole.real) for pair in forward]


def test_highest_q_in_either_order(tmp_path):
    specification = spec.load(write(tmp_path, SPECIFICATION))
    sections = synthesize(4, 1.0, 8000.0)

    assert spec.highest_q(specification, sections) == spec.highest_q(specification, sections[::-1])
    assert spec.highest_q(specification, sections) == pytest.approx(2.886, rel=0.005)


def test_double_root_keeps_every_digit():
    assert quadratic_roots(2.0, 1.0) == (-1.0, -1.0)
    first, second = quadratic_roots(16000.0, 8000.0**2)
    assert first == second == -8000.0


def test_unpaired_poles_are_refused():
    with pytest.raises(SynthesisError, match="no conjugate"):
        pair_conjugates([-1 + 1j, -2 - 1j])
    with pytest.raises(SynthesisError, match="cannot be grouped"):
        pair_conjugates([-1 + 1j, -1 - 1j, -3])


# BAD INPUT


@pytest.mark.parametrize("order", (0, -2, 2.5, True))
def test_bad_order(order):
    with pytest.raises(SynthesisError, match="order"):
        synthesize(order, 1.0)


@pytest.mark.parametrize("q", (0, -1.0, float("nan"), "1"))
def test_bad_q(q):
    with pytest.raises(SynthesisError, match="q"):
        synthesize(4, q)


def test_specification_file_reads(tmp_path):
    specification = spec.load(write(tmp_path, SPECIFICATION))

    assert (specification.kind, specification.response, specification.order) == ("bandpass", "butterworth", 4)
    assert specification.overall_q == 1.0
    assert specification.centre_frequency == 8000.0
    assert specification.supply_voltage == 3.3
    assert specification.current_budget == 10e-6
    assert (specification.biquad_builds, specification.biquad_q) == ("highest_q", 2.886)


def test_project_specification_reads():
    specification = spec.load("specs/biquad.toml")

    assert specification.order == 4
    assert spec.highest_q(specification, synthesize(4, specification.overall_q)) == pytest.approx(2.886, rel=0.005)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("order = 4\n", "", r"filter\.order: missing"),
        ("voltage = 3.3\n", "", r"supply\.voltage: missing"),
        ("overall_q = 1.0", 'overall_q = "one"', r"filter\.overall_q: expected a number, found 'one'"),
        ("order = 4", "order = 4.5", r"filter\.order: expected a whole number"),
        ("order = 4", "order = 0", r"filter\.order: 0 is not a positive number"),
        ("overall_q = 1.0", "overall_q = -1.0", r"filter\.overall_q: -1.0 is not a positive number"),
        ("overall_q = 1.0", "overall_q = 0.0", r"filter\.overall_q: 0.0 is not a positive number"),
        ("current_budget = 10.0e-6", "current_budget = true", r"supply\.current_budget: expected a number"),
        ('kind = "bandpass"', 'kind = "notch"', r"filter\.kind: unknown value 'notch'"),
        ('response = "butterworth"', 'response = "chebyshev"', r"filter\.response: unknown value 'chebyshev'"),
        ('builds = "highest_q"', 'builds = "lowest_q"', r"biquad\.builds: unknown value 'lowest_q'"),
        ("order = 4\n", "order = 4\nripple = 0.5\n", r"filter\.ripple: unknown key"),
        ("[supply]", "[load]\nohms = 1.0\n\n[supply]", r"load: unknown table"),
        ("[biquad]\n", "", r"supply\.builds: unknown key"),
        ("overall_q = 1.0", "overall_q = 1.0 1.0", r"not valid TOML"),
    ],
)
def test_bad_specification_names_the_key_and_the_file(tmp_path, old, new, message):
    assert old in SPECIFICATION
    path = write(tmp_path, SPECIFICATION.replace(old, new, 1))

    with pytest.raises(SynthesisError, match=message) as raised:
        spec.load(path)
    assert str(path) in str(raised.value)


def test_missing_table_and_missing_file(tmp_path):
    path = write(tmp_path, SPECIFICATION.split("[biquad]")[0])
    with pytest.raises(SynthesisError, match=r"biquad: missing table"):
        spec.load(path)
    with pytest.raises(SynthesisError, match="cannot be read"):
        spec.load(tmp_path / "absent.toml")


def test_biquad_q_must_agree_with_the_synthesis(tmp_path):
    path = write(tmp_path, SPECIFICATION.replace("q = 2.886", "q = 2.95"))
    specification = spec.load(path)

    with pytest.raises(SynthesisError, match=r"biquad\.q: 2\.95 differs") as raised:
        spec.highest_q(specification, synthesize(4, 1.0))
    assert str(path) in str(raised.value)


# COMMAND


def read_csv(path):
    with path.open() as handle:
        return list(csv.DictReader(handle))


def test_command_from_the_specification(tmp_path, capsys):
    path = write(tmp_path, SPECIFICATION)

    assert synthesis.main(["synth", str(path), "--out", str(tmp_path / "synth")]) == 0
    printed = capsys.readouterr().out
    assert "Gm/GmQ" in printed
    assert "The biquad builds Q 2.8863 at 8000 Hz" in printed

    table = read_csv(tmp_path / "synth" / "sections.csv")
    assert [float(row["q"]) for row in table] == pytest.approx([2.8863, 1.1070, 1.1070, 2.8863], rel=1e-4)
    assert [float(row["frequency_hz"]) for row in table] == pytest.approx([5084.0, 6466.2, 9897.6, 12588.5], abs=0.1)


def test_command_from_options(tmp_path):
    assert synthesis.main(["synth", "--order", "4", "--q", "1", "--f0", "8k", "--out", str(tmp_path)]) == 0

    table = read_csv(tmp_path / "sections.csv")
    assert len(table) == 4
    assert [float(row["gm_over_gmq"]) for row in table] == [float(row["q"]) for row in table]
    assert all(float(row["centre_gain_db"]) == 0.0 for row in table)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--order", "4", "--q", "1"], "--f0 must be given"),
        (["--order", "0", "--q", "1", "--f0", "8k"], "order: 0 is below 1"),
        (["--order", "4", "--q", "-1", "--f0", "8k"], "q: -1.0 is not a positive number"),
        (["specs/biquad.toml", "--order", "4"], "not both"),
    ],
)
def test_command_refuses_bad_arguments(tmp_path, capsys, arguments, message):
    assert synthesis.main(["synth", *arguments, "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "sections.csv").exists()
