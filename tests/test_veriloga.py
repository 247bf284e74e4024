import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tenon_sizer.views import veriloga

ROOT = Path(__file__).resolve().parent.parent
TABLE = Path(__file__).resolve().parent / "cases" / "biquad_characterisation.csv"
DESIGN = ROOT / "designs" / "biquad.json"


def edited(tmp_path, change):
    lines = TABLE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_table_reads_five_corners_of_twelve_controls():
    table = veriloga.read_characterisation(TABLE)
    assert tuple(table) == veriloga.CORNERS
    for rows in table.values():
        assert list(rows["vc"]) == list(np.round(np.linspace(-1.45, 1.3, 12), 4))


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("corner,")], "header"),
    (lambda lines: [line.replace("idd_ua", "idd") for line in lines], "header"),
    (lambda lines: [line for line in lines if not line.startswith("sf,1.3000")], "corner sf"),
    (lambda lines: lines + [next(line for line in lines if line.startswith("fs,"))], "corner fs"),
    (lambda lines: [line.replace("fs,0.0500,", "fs,0.0600,") for line in lines], "corner fs"),
    (lambda lines: [line.replace("tt,0.0500,", "tt,0.0500,-") for line in lines], "positive"),
])
def test_malformed_tables_fail(tmp_path, change, message):
    with pytest.raises(veriloga.ModelError, match=message):
        veriloga.read_characterisation(edited(tmp_path, change))


def test_law_gives_the_tables_f0_q_and_gain():
    c1, c2 = 5e-13, 6.5e-13
    rows = veriloga.read_characterisation(TABLE)["ss_hot"]
    law = veriloga.law(rows, c1, c2)
    f0 = law["gm"] / (2 * math.pi * math.sqrt(c1 * c2))
    q = law["gm"] * math.sqrt(c1 / c2) / law["gmq"]
    assert np.allclose(f0, rows["f0_hz"]) and np.allclose(q, rows["q"])
    assert np.allclose(20 * np.log10(law["gm1"] / law["gmq"]), rows["peak_gain_db"])


def test_capacitors_are_whole_units_of_both_halves():
    c1, c2 = veriloga.read_capacitors(DESIGN)
    assert c2 / c1 == pytest.approx(13 / 10)
    assert c1 == pytest.approx(20 * 25.92e-15, rel=1e-3)


@pytest.mark.skipif(not shutil.which("openvaf"), reason="needs openvaf")
def test_written_model_is_the_same_each_time(tmp_path):
    first, osdi = veriloga.write(DESIGN, TABLE, tmp_path / "first")
    second, _ = veriloga.write(DESIGN, TABLE, tmp_path / "second")
    assert osdi.is_file()
    assert first.read_text() == second.read_text()
    assert first.read_text().count("begin // ") == len(veriloga.CORNERS)
