from pathlib import Path

import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.boost_loop import CELLS, CONTROLS, open_copy, report

from test_measure_loop import assert_deck_matches_return_ratio, grid, row_limit, second_pole_for, two_pole, write_loop

CASES = Path(__file__).resolve().parent / "cases" / "boost_loop"


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}


# OPENING THE LOOP

def test_only_the_pair_gates_leave_the_fold_nodes():
    text, moved = open_copy((CASES / "flat_excerpt.spice").read_text(), cells=("xgm1",))
    assert moved == {"xgm1_f1": 1, "xgm1_f2": 1}
    found = lines_of(text)
    assert text.splitlines()[0].split()[-4:] == ["xgm1_f1", "xgm1_p1", "xgm1_f2", "xgm1_p2"]
    assert found["X2"][1:4] == ["xgm1_b2", "xgm1_p2", "xgm1_bt"]
    assert found["X23"][1:4] == ["xgm1_bt", "xgm1_p1", "xgm1_b1"] and "ps=16.58" in found["X23"]
    # the cascodes' sources, the fold source, a gate on the fold node that is not the pair, the
    # divider's pass device and the wiring stay on the fold nodes
    assert found["X38"][1] == "xgm1_f1" and found["X18"][3] == "xgm1_f2"
    assert found["X40"][1] == "xgm1_f1" and found["X41"][2] == "xgm1_f2" and found["X50"][3] == "xgm1_f1"
    assert found["Cw1"][1:3] == ["xgm1_b1", "xgm1_f1"] and found["Cw2"][1] == "xgm1_f2"


def test_every_cell_must_have_its_pair():
    with pytest.raises(MeasureError, match="no booster pair device with its gate on xgm2_f1"):
        open_copy((CASES / "flat_excerpt.spice").read_text())


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt biquad"),
    (".subckt biquad vdd vss xgm1_f1\n.ends\n", "is a port"),
    # a schematic keeps the fold nodes inside the transconductor's subcircuit
    (".subckt biquad vdd vss\nXgm1 vdd vss a b c d e f g h i transconductor\n.ends\n", "flat extraction"),
    (".subckt biquad vdd vss\nX1 xgm1_b1 xgm1_f1 xgm1_bt vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4\n.ends\n",
     "gate on xgm1_f2"),
])
def test_netlists_it_cannot_open_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        open_copy(text, cells=("xgm1",))


# MARGINS

def write_all(folder, margins):
    frequency = grid(low=1.0, high=1e8)
    for cell in CELLS:
        for control in CONTROLS:
            margin = margins.get((cell, control), 60.0)
            write_loop(folder, f"{cell}_{control}", frequency,
                       two_pole(frequency, 3000, 300.0, second_pole_for(margin, dc=3000, first=300.0)))


def figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in report(folder))}


@pytest.mark.parametrize("low, high", [(("xgm2", "low"), ("xgmq", "high")), (("xgmq", "high"), ("xgm2", "low"))])
def test_least_margin_over_cells_and_controls_in_both_orders(tmp_path, low, high):
    write_all(tmp_path, {low: 50.0, high: 55.0})
    found = figures(tmp_path)
    assert found["boost_phase_margin_deg"] == pytest.approx(50.0, abs=0.2)
    assert found[f"boost_pm_deg_{low[0]}_{low[1]}"] == pytest.approx(50.0, abs=0.2)
    assert len([name for name in found if name.startswith("boost_pm_deg_")]) == len(CELLS) * len(CONTROLS)


@pytest.mark.parametrize("margin, inside", [(44.7, False), (45.3, True)])
def test_margin_just_either_side_of_the_row(tmp_path, margin, inside):
    write_all(tmp_path, {("xgm3", "mid"): margin})
    measured = figures(tmp_path)["boost_phase_margin_deg"]
    assert (measured >= row_limit("boost_phase_margin", "min")) == inside, measured


def test_missing_and_garbled_records_fail(tmp_path):
    write_all(tmp_path, {})
    (tmp_path / "loop_xgm1_mid_i.txt").unlink()
    with pytest.raises(MeasureError):
        report(tmp_path)
    write_all(tmp_path, {})
    path = tmp_path / "loop_xgm3_high_v.txt"
    lines = path.read_text().splitlines()
    lines[3] = " 1.0e+01 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        report(tmp_path)


# ANTIPHASE INJECTION AGAINST THE RETURN RATIO

def test_antiphase_injection_matches_the_return_ratio(tmp_path):
    """Two sides of a differential gain of -1000 through RC dividers: the differential half circuit is
    the single-ended RC loop, whose return ratio is known."""
    assert_deck_matches_return_ratio(CASES / "diff_loop.sp", tmp_path)


def test_wire_pieces_of_the_fold_node_open_at_the_pair():
    text = (CASES / "flat_excerpt.spice").read_text()
    text = text.replace("X23 xgm1_bt xgm1_f1 xgm1_b1", "X23 xgm1_bt xgm1_f1__t2 xgm1_b1__t0")
    text = text.replace("X2 xgm1_b2 xgm1_f2 xgm1_bt", "X2 xgm1_b2__t1 xgm1_f2__t4 xgm1_bt")
    opened, moved = open_copy(text, cells=("xgm1",))
    assert moved == {"xgm1_f1": 1, "xgm1_f2": 1}
    found = lines_of(opened)
    assert found["X23"][1:4] == ["xgm1_bt", "xgm1_p1", "xgm1_b1__t0"]
    assert found["X2"][1:4] == ["xgm1_b2__t1", "xgm1_p2", "xgm1_bt"]
