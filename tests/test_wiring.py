from pathlib import Path

import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.wiring import PAIRS, capacitors, farads, main, node_wiring

CASES = Path(__file__).parent / "cases"

NETLIST = """* wiring of a small extraction
.subckt biquad vdd vss bpp bpn lpp lpn
X1 bpp bpn sky130_fd_pr__cap_mim_m3_1 l=3.35 w=3.35
Cw0 bpn bpp 6.0e-14
Cw1 bpp vss 1.0e-13
Cw2 bpn vss 80f
Cw3 bpn cmfba 2.0e-14
Cw4 lpp lpn 5.0e-14
Cw5 lpp vss 9.0e-14
Cw6 lpn vdd 1.1e-13
Cw7 vdd vss 3.0e-13
Cw8 vcp vcn 2.0e-14
Cw9 vcp vdd 1.0e-13
Cw10 vcn vdd 1.05e-13
.ends
"""


def test_each_side_and_the_wiring_between():
    report = node_wiring(NETLIST)
    assert report["a"]["between"] == pytest.approx(60e-15)
    assert report["a"]["sides"] == pytest.approx({"bpp": 100e-15, "bpn": 100e-15})
    assert report["b"]["sides"] == pytest.approx({"lpp": 90e-15, "lpn": 110e-15})
    assert report["b"]["mean"] == pytest.approx(100e-15)


@pytest.mark.parametrize("first, second", [("9.0e-14", "1.1e-13"), ("1.1e-13", "9.0e-14")])
def test_larger_side_in_both_orders(first, second):
    text = f"Cw1 lpp vss {first}\nCw2 lpn vss {second}\nCw3 bpp vss 1e-15\n"
    assert node_wiring(text)["b"]["larger"] == pytest.approx(110e-15)


def test_every_pair_with_its_mismatch():
    report = node_wiring(NETLIST, PAIRS)
    assert list(report) == ["a", "b", "vc"]
    assert report["vc"]["sides"] == pytest.approx({"vcp": 100e-15, "vcn": 105e-15})
    assert report["vc"]["between"] == pytest.approx(20e-15)
    assert report["vc"]["mismatch"] == pytest.approx(5 / 105)
    assert report["a"]["mismatch"] == pytest.approx(0.0, abs=1e-9)


def test_the_total_is_each_capacitor_once():
    assert sum(value for _, value in capacitors(NETLIST)) == pytest.approx(1035e-15)


def test_one_side_agrees_with_magics_own_sum():
    # Magic's node record holds the net's capacitance to substrate and its cap records the
    # coupling to every other node, both in aF (label8x is vcp, the ninth port)
    substrate, coupling = 0.0, 0.0
    for line in (CASES / "extracted_vcp_ext.txt").read_text().splitlines():
        words = line.split()
        if words[0] == "node":
            substrate += float(words[3])
        elif words[0] == "cap":
            coupling += float(words[3])
    report = node_wiring((CASES / "extracted_vcp.spice").read_text(), {"vc": ("vcp", "vcn")})
    side = report["vc"]["sides"]["vcp"] + report["vc"]["between"]
    assert 1e15 * side == pytest.approx((substrate + coupling) / 1000, rel=1e-4)


def test_suffixes():
    assert farads("12.5f") == pytest.approx(12.5e-15)
    assert farads("1.5p") == pytest.approx(1.5e-12)
    assert farads("3e-15") == pytest.approx(3e-15)


@pytest.mark.parametrize("text, message", [
    ("", "no wiring capacitor"),
    ("Cw0 bpp vss\n", "two nets and a value"),
    ("Cw0 bpp vss 1x3\n", "not a number"),
    ("Cw0 bpp vss -1e-15\n", "negative"),
    ("Cw0 vdd vss 1e-15\n", "no wiring on bpp or bpn"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        node_wiring(text)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "biquad.spice"
    path.write_text(NETLIST)
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "between_ff_a = 60.00" in out
    assert "wiring_ff_vcn = 105.00" in out
    assert "mismatch_pct_b = 18.18" in out
    assert main([str(tmp_path / "missing.spice")]) == 1
