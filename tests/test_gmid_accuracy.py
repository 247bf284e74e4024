from pathlib import Path

import pytest

from tenon_sizer.gmid import accuracy
from tenon_sizer.gmid.accuracy import Comparison, Point, Verdict

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"


def point(**changes):
    values = dict(device="nfet", corner="tt", temperature=27, kind="single", width=2.0, fingers=1, length=8.0,
                  vgs=1.5125, vds=1.125, vsb=0.0)
    values.update(changes)
    return Point(**values)


def comparison(error, quantity="gm", **changes):
    return Comparison(point(**changes), quantity, 1.0 + error, 1.0)


def test_just_past_ten_percent_is_a_miss():
    verdict = Verdict([comparison(0.1001), comparison(0.0999, vgs=2.2125), comparison(-0.1001, vgs=3.0125)], set())
    assert len(verdict.misses) == 2
    assert not verdict.passed


def test_listed_miss_passes_and_cured_miss_is_reported():
    missed = comparison(0.2)
    cured = comparison(0.01, vgs=2.2125)
    verdict = Verdict([missed, cured], {missed.key, cured.key})
    assert verdict.passed
    assert verdict.cured == [cured.key]
    assert any("remove it" in line for line in verdict.report())


def test_stale_listed_miss_fails():
    verdict = Verdict([comparison(0.0)], {point(vgs=0.7125).key("gm")})
    assert verdict.stale and not verdict.passed


def test_shares_count_both_limits():
    verdict = Verdict([comparison(0.0), comparison(0.07, vgs=2.2125), comparison(0.2, vgs=3.0125)], set())
    assert verdict.share(accuracy.LIMIT) == pytest.approx(2 / 3)
    assert verdict.share(accuracy.CLOSE) == pytest.approx(1 / 3)


def test_no_comparison_is_an_error():
    with pytest.raises(accuracy.AccuracyError):
        Verdict([], set()).share(accuracy.LIMIT)


def test_misses_file_missing_or_garbled(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match="missing"):
        accuracy.read_misses(tmp_path / "absent.txt")
    path = tmp_path / "misses.txt"
    path.write_text("# fine\nnfet tt 27 single w=2 nf=1 l=8 vgs=1.5125 vds=1.125\n")
    with pytest.raises(accuracy.AccuracyError, match="garbled"):
        accuracy.read_misses(path)


@pytest.mark.parametrize("axis", [(1.0, 2.0, 4.0), (4.0, 2.0, 1.0)])
def test_nearest_length_both_orders(axis):
    assert accuracy.nearest(axis, 2.9) == 2.0
    assert accuracy.nearest(axis, 3.1) == 4.0
    # a tie takes the shorter length whatever the order
    assert accuracy.nearest(axis, 3.0) == 2.0


class Widths:
    def __init__(self, width):
        self.width = width


@pytest.mark.parametrize("widths", [(0.42, 2.0), (2.0, 0.42)])
def test_table_width_both_orders(widths):
    table = Widths(widths)
    assert accuracy.table_width(table, 3.0) == 2.0
    assert accuracy.table_width(table, 1.0) == 0.42
    assert accuracy.table_width(table, 0.3) == 0.42


def test_pfet_terminals_are_below_the_bulk():
    gate, drain, source, bulk = accuracy.terminals(point(device="pfet"), 1.0, 0.5, 0.2)
    assert bulk - source == pytest.approx(0.2)
    assert source - gate == pytest.approx(1.0)
    assert source - drain == pytest.approx(0.5)


def test_tables_against_ngspice(tmp_path):
    if not (TABLES / "manifest.json").is_file():
        pytest.fail("the gm/ID tables are not built: run make tables first")
    verdict = accuracy.check(TABLES, ROOT / accuracy.MISSES, workers=2, work=tmp_path)
    print("\n".join(verdict.report()))
    assert not verdict.new, [item.line() for item in verdict.new[:5]]
    assert not verdict.stale
    assert verdict.share(accuracy.LIMIT) > 0.8
