import math

import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.montecarlo import main, misses, range_bottom, read_limits, read_samples, statistics, summary

FIELDS = ("f0_hz", "q", "idd_ua", "offset_a_mv", "offset_b_mv", "node_offset_mv", "cm_offset_mv")
BOUNDS = {"q": ("q_at_8k", 2.5974, 3.1746), "idd_ua": ("supply_current", -math.inf, 10.0),
          "node_offset_mv": ("node_offset", -math.inf, 150.0)}


def write_samples(folder, f0s):
    for number, f0 in enumerate(f0s, 1):
        path = folder / f"tt_sample_{number}"
        path.mkdir(parents=True)
        values = {"f0_hz": f0, "q": 2.9, "idd_ua": 3.9 + number / 10, "offset_a_mv": -number,
                  "offset_b_mv": 2 * number, "node_offset_mv": 2 * number, "cm_offset_mv": -number}
        path.joinpath("post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


@pytest.mark.parametrize("values", [[7900.0, 8000.0, 8300.0], [8300.0, 7900.0, 8000.0]])
def test_sigma_of_unequal_samples_in_both_orders(values):
    mean, sigma, share = statistics(values)
    assert mean == pytest.approx(8066.667, rel=1e-6)
    assert sigma == pytest.approx(math.sqrt(((7900 - mean) ** 2 + (8000 - mean) ** 2 + (8300 - mean) ** 2) / 2))
    assert share == pytest.approx(sigma / mean)


@pytest.mark.parametrize("f0s, low, high", [([7900.0, 8300.0, 8000.0], 1, 2), ([8300.0, 7900.0, 8000.0], 2, 1)])
def test_least_and_greatest_samples_in_both_orders(tmp_path, f0s, low, high):
    write_samples(tmp_path, f0s)
    row = summary(read_samples(tmp_path)[0])["f0_hz"]
    assert (row["low"], row["high"]) == (low, high)


def test_missing_garbled_and_too_few_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="0 samples"):
        read_samples(tmp_path)
    write_samples(tmp_path, [8000.0, 8100.0])
    (tmp_path / "tt_sample_2" / "post.log").write_text("f0_hz = 81x0\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_samples(tmp_path)
    (tmp_path / "tt_sample_2" / "post.log").write_text("f0_hz = 8100\n")
    with pytest.raises(MeasureError, match="no q"):
        read_samples(tmp_path)
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(MeasureError, match="cannot be read"):
        read_samples(tmp_path)


def test_a_sample_whose_run_stopped_is_listed_apart(tmp_path):
    write_samples(tmp_path, [8000.0, 8100.0, 8200.0])
    (tmp_path / "tt_sample_3" / "post.log").write_text(
        "mismatch: /some/run/tt_sample_3/mismatch_ac.txt: no peak inside the sweep\n")
    samples, failed = read_samples(tmp_path)
    assert sorted(samples) == [1, 2] and failed == {3: "mismatch_ac.txt: no peak inside the sweep"}


def test_report_compares_two_runs(tmp_path):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0, 8200.0])
    write_samples(tmp_path / "small", [7950.0, 8050.0])
    report = tmp_path / "report.md"
    assert main([str(tmp_path / "large"), str(report), "--compare", str(tmp_path / "small")]) == 0
    text = report.read_text()
    assert "## 4 samples" in text and "## The sign-off run's 2 samples" in text
    assert main([str(tmp_path / "missing"), str(report)]) == 1


def sample(**changes):
    values = {"f0_hz": 8000.0, "q": 2.9, "idd_ua": 4.0, "offset_a_mv": 1.0, "offset_b_mv": 2.0,
              "node_offset_mv": 2.0, "cm_offset_mv": 1.0}
    values.update(changes)
    return values


@pytest.mark.parametrize("change, listed", [
    ({"q": 2.5973}, True), ({"q": 2.5975}, False), ({"q": 3.1747}, True), ({"q": 3.1745}, False),
    ({"idd_ua": 10.001}, True), ({"idd_ua": 9.999}, False),
])
def test_a_sample_just_past_each_bound_is_listed(change, listed):
    found = misses({1: sample(), 2: sample(**change)}, {}, None, {}, BOUNDS)
    assert (2 in found) == listed and 1 not in found


def test_start_up_misses_are_listed_per_sample():
    samples = {1: sample(), 2: sample(), 3: sample()}
    started = {1: {"settled": 1, "supply_off_pct": 0.1, "node_off_mv": 0.2},
               2: {"settled": 0, "supply_off_pct": 0.1, "node_off_mv": 2600.0}}
    found = misses(samples, {4: "mismatch_ac.txt: no peak"}, started, {}, BOUNDS)
    assert sorted(found) == [2, 3, 4]
    assert "does not start" in found[2][0] and found[3] == ["start-up not run"]
    assert found[4][0].startswith("no figures") and found[4][1] == "start-up not run"
    found = misses(samples, {}, started, {3: "startup.txt: cannot be read"}, BOUNDS)
    assert found[3] == ["start-up gave no figures (startup.txt: cannot be read)"]


def test_limits_come_from_the_configuration(tmp_path):
    bounds = read_limits()
    assert bounds["q"][1:] == (2.5974, 3.1746) and bounds["idd_ua"][2] == 10.0
    assert bounds["node_offset_mv"][2] == 150
    (tmp_path / "limits.toml").write_text("[[spec]]\nname = \"q_at_8k\"\n")
    (tmp_path / "own.toml").write_text("spec = [")
    with pytest.raises(MeasureError, match="cannot be read"):
        read_limits(tmp_path / "limits.toml", tmp_path / "own.toml")
    (tmp_path / "own.toml").write_text("")
    with pytest.raises(MeasureError, match="cannot be read"):
        read_limits(tmp_path / "limits.toml", tmp_path / "own.toml")
    (tmp_path / "own.toml").write_text("[[spec]]\nname = \"node_offset\"\nmax = 150\n")
    with pytest.raises(MeasureError, match="no single row q_at_8k"):
        read_limits(tmp_path / "limits.toml", tmp_path / "own.toml")


def test_report_lists_start_up_runs(tmp_path):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    for number, settled in ((1, 1), (2, 0), (3, 1)):
        folder = tmp_path / "startup" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text(f"settled = {settled}\nsupply_off_pct = 0.1\nnode_off_mv = 3\n"
                                               "run_ms = 1.2\nvc = 0\n")
    report = tmp_path / "report.md"
    assert main([str(tmp_path / "large"), str(report), "--startup", str(tmp_path / "startup")]) == 0
    text = report.read_text()
    assert "1 of 3 samples miss" in text and "- sample 2: does not start" in text
    assert "0 of the 3 samples with figures miss node_offset" in text


def test_node_offset_is_counted_not_listed(tmp_path):
    assert misses({1: sample(node_offset_mv=150.1)}, {}, None, {}, BOUNDS) == {}
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    (tmp_path / "large" / "tt_sample_3" / "post.log").write_text(
        (tmp_path / "large" / "tt_sample_3" / "post.log").read_text().replace("node_offset_mv = 6", "node_offset_mv = 150.1"))
    report = tmp_path / "report.md"
    assert main([str(tmp_path / "large"), str(report)]) == 0
    assert "1 of the 3 samples with figures miss node_offset" in report.read_text()


def write_starts(folder, settled, at="", control=0.0, length=1.2):
    for number, flag in settled.items():
        path = folder / f"tt{at}_sample_{number}"
        path.mkdir(parents=True)
        run = length[number - 1] if isinstance(length, list) else length
        path.joinpath("post.log").write_text(f"settled = {flag}\nsupply_off_pct = 0.1\nnode_off_mv = 3\n"
                                             f"run_ms = {run}\nvc = {control}\n")


def test_start_ups_at_two_controls_are_told_apart(tmp_path):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    write_starts(tmp_path / "own", {1: 1, 2: 1, 3: 0})
    write_starts(tmp_path / "bottom", {1: 0, 2: 1, 3: 0}, at="_stop_3m_vc_-1.45", control=-1.45, length=3)
    report = tmp_path / "report.md"
    assert main([str(tmp_path / "large"), str(report), "--startup", str(tmp_path / "own"),
                 "--startup", str(tmp_path / "bottom")]) == 0
    text = report.read_text()
    assert "at vc 0 V over 1.2 ms and at vc -1.45 V over 3 ms. 2 of 3 samples miss." in text
    assert "- sample 1: does not start at vc -1.45 V over 3 ms" in text
    assert "- sample 3: does not start at vc 0 V over 1.2 ms (supply" in text
    assert "; does not start at vc -1.45 V over 3 ms" in text


@pytest.mark.parametrize("length, status", [(3, 0), (2.99, 1), (1.2, 1)])
def test_a_start_up_at_the_bottom_must_run_3_ms(tmp_path, capsys, length, status):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    write_starts(tmp_path / "bottom", {1: 1, 2: 1, 3: 1}, control=-1.45, length=length)
    assert main([str(tmp_path / "large"), str(tmp_path / "report.md"), "--startup", str(tmp_path / "bottom")]) == status
    if status:
        assert f"runs {length:g} ms, under 3 ms" in capsys.readouterr().err


def test_start_up_samples_of_unequal_lengths_fail(tmp_path, capsys):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    write_starts(tmp_path / "own", {1: 1, 2: 1, 3: 1}, length=[1.2, 1.2, 3.0])
    assert main([str(tmp_path / "large"), str(tmp_path / "report.md"), "--startup", str(tmp_path / "own")]) == 1
    assert "2 controls or lengths" in capsys.readouterr().err


def test_a_start_up_run_missing_a_sample_fails(tmp_path, capsys):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    write_starts(tmp_path / "own", {1: 1, 3: 1})
    assert main([str(tmp_path / "large"), str(tmp_path / "report.md"), "--startup", str(tmp_path / "own")]) == 1
    assert "sample 2" in capsys.readouterr().err


def test_a_start_up_run_with_an_extra_sample_fails(tmp_path, capsys):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    write_starts(tmp_path / "own", {1: 1, 2: 1, 3: 1, 4: 1})
    assert main([str(tmp_path / "large"), str(tmp_path / "report.md"), "--startup", str(tmp_path / "own")]) == 1
    assert "sample 4" in capsys.readouterr().err


@pytest.mark.parametrize("expected, status", [(3, 0), (4, 1), (2, 1)])
def test_sample_count_is_held_to_the_expected(tmp_path, expected, status):
    write_samples(tmp_path / "large", [7900.0, 8000.0, 8100.0])
    assert main([str(tmp_path / "large"), str(tmp_path / "report.md"), "--expect", str(expected)]) == status


@pytest.mark.parametrize("text", [None, "[tuning]\ncentre = 0.8\n", "[tuning]\ncontrol = [\"low\", 1.3]\n"])
def test_a_missing_or_garbled_range_fails(tmp_path, text):
    path = tmp_path / "biquad.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match="no bottom of the control range"):
        range_bottom(path)
