import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.characterisation import CORNERS, HEADER, controls, read_table, write_table
from tenon_sizer.measure.characterise import report

TABLE = "views/biquad_characterisation.csv"


def write_runs(folder, count=12, corners=CORNERS):
    for corner in corners:
        run = folder / corner
        run.mkdir(parents=True)
        lines = []
        for k, control in enumerate(np.linspace(-1.45, 1.3, count), 1):
            lines += [f"vc_{k} = {control:.6g}", f"f0_hz_{k} = {8000 * 2 ** control:.6g}", f"q_{k} = 2.886",
                      f"peak_gain_db_{k} = 0.1", f"idd_ua_{k} = 3.9"]
        (run / "post.log").write_text("\n".join(lines) + "\n")


def write_sweeps(folder, centres):
    frequency = np.logspace(np.log10(200), np.log10(200e3), 301)
    supply, controls_text = [], []
    for k, (control, f0) in enumerate(zip(controls(), centres), 1):
        s = 1j * frequency / f0
        response = 1.1 * (s / 2.886) / (s * s + s / 2.886 + 1)
        (folder / f"sweep_{k}.txt").write_text("frequency re im\n" + "".join(
            f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(frequency, response)))
        supply.append(f"sweep_{k} {control} 3.9e-06")
        controls_text.append(f"{k} {control}")
    (folder / "supply.txt").write_text("\n" + "\n".join(supply) + "\n")
    (folder / "controls.txt").write_text("\n" + "\n".join(controls_text) + "\n")


# POST

def test_post_reads_every_control(tmp_path):
    centres = [8000 * 2 ** control for control in controls()]
    write_sweeps(tmp_path, centres)
    found = dict(line.split(" = ") for line in report(tmp_path))
    assert float(found["vc_12"]) == pytest.approx(1.3)
    assert float(found["f0_hz_7"]) == pytest.approx(centres[6], rel=1e-3)
    assert float(found["q_7"]) == pytest.approx(2.886, rel=5e-3)
    assert float(found["peak_gain_db_7"]) == pytest.approx(20 * np.log10(1.1), abs=0.01)
    assert float(found["idd_ua_1"]) == pytest.approx(3.9)


def test_post_fails_without_a_sweep(tmp_path):
    write_sweeps(tmp_path, [8000 * 2 ** control for control in controls()])
    (tmp_path / "sweep_12.txt").unlink()
    with pytest.raises(MeasureError, match="11 sweep files"):
        report(tmp_path)


# TABLE WRITER

def test_table_holds_sixty_rows_in_order(tmp_path):
    write_runs(tmp_path / "runs")
    write_table(tmp_path / "runs", tmp_path / "table.csv", "make characterise", "abc123")
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[2:4] == ["# command: make characterise", "# commit: abc123"]
    assert lines[4] == HEADER
    assert [line.split(",")[0] for line in lines[5:]] == [corner for corner in CORNERS for _ in range(12)]
    table = read_table(tmp_path / "table.csv")
    assert [row[0] for row in table["sf"]] == controls()


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, corners=CORNERS[:-1])
    with pytest.raises(MeasureError, match="fs/post.log: cannot be read"):
        write_table(tmp_path, tmp_path / "table.csv", "make characterise", "abc123")
    assert not (tmp_path / "table.csv").exists()


@pytest.mark.parametrize("old, new, message", [
    ("f0_hz_3 = ", "f0_hz_3 = x", "is not a number"),
    ("q_5 = 2.886", "q_5 = nan", "not finite"),
    ("idd_ua_9 = 3.9", "", "no idd_ua_9"),
])
def test_garbled_or_missing_figure_fails(tmp_path, old, new, message):
    write_runs(tmp_path)
    log = tmp_path / "ss_hot" / "post.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        write_table(tmp_path, tmp_path / "table.csv", "make characterise", "abc123")


@pytest.mark.parametrize("count", [11, 13])
def test_wrong_control_count_fails(tmp_path, count):
    write_runs(tmp_path, count=count)
    with pytest.raises(MeasureError, match="expected 12 controls"):
        write_table(tmp_path, tmp_path / "table.csv", "make characterise", "abc123")


def test_committed_table_is_complete():
    lines = open(TABLE).read().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    assert lines[:len(comments)] == comments
    assert any(line.startswith("# command: make characterise") for line in comments)
    assert any(line.startswith("# commit: ") for line in comments)
    table = read_table(TABLE)
    assert list(table) == list(CORNERS)
    for rows in table.values():
        assert [row[0] for row in rows] == controls()
