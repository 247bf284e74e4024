import shutil
from pathlib import Path

import pytest

from tenon_sizer.datasheet import DatasheetError, build

VALUES = Path("tests/fixtures/biquad_values.csv")
DATASHEET = Path("doc/datasheet_biquad.md")


def test_datasheet_regenerates_from_the_committed_tables(tmp_path):
    written = build(VALUES, tmp_path / "datasheet_biquad.md")
    assert (tmp_path / "datasheet_biquad.md").read_text() == DATASHEET.read_text()
    for path in written[1:]:
        committed = DATASHEET.parent / path.relative_to(tmp_path)
        assert committed.exists()
        assert path.stat().st_size < 100_000


def test_every_row_has_a_line():
    text = DATASHEET.read_text()
    for name in ("tuning_ratio", "q_at_8k", "supply_current", "thd_at_f0", "decay", "q_spread", "input_noise"):
        assert f"| {name} |" in text


def garble(tmp_path, source, old, new):
    path = tmp_path / Path(source).name
    text = Path(source).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,netlist", "header"),
    (",layout\n", "\n", "has 4 fields"),
    ("tuning_ratio,tt,", "tuning_ratio,tt,x", "is not a number|has value"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    path = garble(tmp_path, VALUES, old, new)
    with pytest.raises(DatasheetError, match=message):
        build(path, tmp_path / "out.md")


@pytest.mark.parametrize("old, new, message", [
    ("corner,vc,f0_hz,q,peak_gain_db,idd_ua", "corner,vc,f0_hz,q,idd_ua", "header"),
    ("tt,-1.45,", "tt,-1.45,abc", "not a number"),
    ("\nfs,1.3,", "\nxx,1.3,", "corner fs has 11 rows"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    views = tmp_path / "views"
    shutil.copytree("views", views)
    garble(views, "views/biquad_characterisation.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        build(VALUES, tmp_path / "out.md", views)


def test_missing_table_fails(tmp_path):
    views = tmp_path / "views"
    shutil.copytree("views", views)
    (views / "biquad_characterisation.csv").unlink()
    with pytest.raises(DatasheetError, match="No such file"):
        build(VALUES, tmp_path / "out.md", views)
