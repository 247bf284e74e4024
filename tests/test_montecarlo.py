import math

import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.montecarlo import main, read_samples, statistics, summary

FIELDS = ("f0_hz", "q", "idd_ua", "offset_a_mv", "offset_b_mv", "node_offset_mv")


def write_samples(folder, f0s):
    for number, f0 in enumerate(f0s, 1):
        path = folder / f"tt_sample_{number}"
        path.mkdir(parents=True)
        values = {"f0_hz": f0, "q": 2.9, "idd_ua": 3.9 + number / 10, "offset_a_mv": -number,
                  "offset_b_mv": 2 * number, "node_offset_mv": 2 * number}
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
