import math

import pytest

from tenon_sizer.measure.bias_sensitivity import SHIFTS, STEP, budget, main, shifted
from tenon_sizer.measure.biquad import MeasureError

NETLIST = """.subckt bias_generator vdd vss vbn vbp
XMAA ref ref rma1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10
XMAB rma1 ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10
XMP2 ref vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8
.ends bias_generator
"""
COEFFICIENTS = {"nfet": 0.0082, "pfet": 0.012}


def test_shift_moves_only_the_named_gates():
    text = shifted(NETLIST, ("XMA",), "ref", 0.002)
    lines = text.splitlines()
    assert lines[1].split()[:3] == ["XMAA", "ref", "ref_shifted"]
    assert lines[2].split()[2] == "ref_shifted"
    assert lines[3].split()[2] == "vbp"
    assert "Vshift ref_shifted ref 0.002" in lines[4]
    assert lines[5].startswith(".ends")


def test_a_gate_on_another_net_or_a_missing_device_fails():
    with pytest.raises(MeasureError, match="gate on vbp, not ref"):
        shifted(NETLIST, ("XMP2 ",), "ref", 0.002)
    with pytest.raises(MeasureError, match="no device XMN3"):
        shifted(NETLIST, ("XMN3 ",), "vbn", 0.002)


def test_budget_against_closed_form():
    base = (8000.0, 4e-6)
    runs = {name: (8000.0 * math.exp((-2.0 if index % 2 else 1.0) * STEP),
                   4e-6 * math.exp(10.0 * STEP)) for index, (name, *_) in enumerate(SHIFTS)}
    rows, totals = budget(base, runs, COEFFICIENTS)
    first = rows[SHIFTS[0][0]]
    assert first["f0_per_v"] == pytest.approx(1.0)
    assert first["idd_per_v"] == pytest.approx(10.0)
    assert first["sigma_mv"] == pytest.approx(8.2 / math.sqrt(6 * 0.42 * 10))
    expected = math.sqrt(sum((100 * (2.0 if index % 2 else 1.0) * COEFFICIENTS[kind] / math.sqrt(area)) ** 2
                             for index, (_, _, _, kind, area) in enumerate(SHIFTS)))
    assert totals["f0_pct"] == pytest.approx(expected)


def test_missing_netlists_fail(tmp_path, capsys):
    assert main(["--netlists", str(tmp_path), "--control", "0"]) == 1
    assert "bias_sensitivity:" in capsys.readouterr().err
