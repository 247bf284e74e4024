import math
from pathlib import Path

import pytest

from tenon_sizer.measure import worst

LIMITS = (Path(__file__).resolve().parent.parent / "signoff" / "biquad.limits.toml").read_text()


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def full_log(**overrides):
    values = {}
    for point in worst.POINTS:
        values.update({f"dc_gain_db_{point}": 70.0, f"phase_deg_{point}": -90.1, f"k_{point}": 1.5, f"a_dm_{point}": 0.35})
    values.update(overrides)
    return log(**values)


def reported(text):
    lines, problems = worst.report("transconductor_ac", text, LIMITS)
    assert not problems
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("values", [(-91.49, -88.49), (-88.49, -91.49)])
def test_window_picks_farthest_from_centre_both_orders(values):
    assert worst.worst(list(values), -91.5, -88.5) == -88.49


@pytest.mark.parametrize("values", [(70.0, 39.9), (39.9, 70.0)])
def test_lone_minimum_picks_least_both_orders(values):
    assert worst.worst(list(values), 40.0, None) == 39.9


@pytest.mark.parametrize("values", [(0.5, 1.01), (1.01, 0.5)])
def test_lone_maximum_picks_greatest_both_orders(values):
    assert worst.worst(list(values), None, 1.0) == 1.01


@pytest.mark.parametrize("values", [(0.95, 1.08), (1.08, 0.95)])
def test_ideal_picks_farthest_both_orders(values):
    assert worst.worst(list(values), ideal=1.0) == 1.08


def test_limits_read_from_locked_file():
    limits = worst.limits_of("transconductor_ac", LIMITS)
    assert limits["dc_gain_db"] == (40.0, None)
    assert limits["k"] == (1.25, 1.75)
    assert limits["phase_deg"] == (-91.5, -88.5)


def test_report_picks_worst_point_past_each_limit():
    text = full_log(dc_gain_db_mid=39.9, phase_deg_high=-91.51, k_low=1.76)
    figures = reported(text)
    assert float(figures["dc_gain_db"]) == 39.9
    assert float(figures["phase_deg"]) == -91.51
    assert float(figures["k"]) == 1.76


def test_gmi_ratio_from_source_gain_and_k():
    figures = reported(full_log(a_dm_high=0.3, k_high=1.5))
    assert math.isclose(float(figures["gmi_ratio"]), 0.75, rel_tol=1e-6)


def test_missing_point_leaves_only_that_figure_out():
    text = full_log()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("phase_deg_high"))
    lines, problems = worst.report("transconductor_ac", text, LIMITS)
    names = [line.split(" = ")[0] for line in lines]
    assert "phase_deg" not in names
    assert "dc_gain_db" in names and "k" in names
    assert any("phase_deg_high" in problem for problem in problems)


def test_missing_k_point_also_drops_gmi_ratio():
    text = full_log()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("k_mid"))
    lines, problems = worst.report("transconductor_ac", text, LIMITS)
    names = [line.split(" = ")[0] for line in lines]
    assert "k" not in names and "gmi_ratio" not in names


def test_garbled_value_fails():
    with pytest.raises(worst.MeasureError, match="dc_gain_db_low"):
        worst.report("transconductor_ac", full_log(dc_gain_db_low="7o.1"), LIMITS)


def test_not_finite_leaves_figure_out():
    lines, problems = worst.report("transconductor_ac", full_log(phase_deg_low="nan"), LIMITS)
    assert not any(line.startswith("phase_deg ") for line in lines)
    assert any("finite" in problem for problem in problems)


def test_empty_log_reports_nothing(tmp_path, monkeypatch, capsys):
    lines, problems = worst.report("transconductor_ac", "", LIMITS)
    assert lines == [] and len(problems) == 4
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    assert worst.main(["worst", "transconductor_ac"]) == 1


def test_main_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    assert worst.main(["worst", "transconductor_ac"]) == 1
    assert "run.log" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(full_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    assert worst.main(["worst", "transconductor_ac"]) == 0
    assert "k = 1.5" in capsys.readouterr().out
