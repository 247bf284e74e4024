import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.wiring import capacitors, farads, main, node_wiring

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


def test_the_total_is_each_capacitor_once():
    assert sum(value for _, value in capacitors(NETLIST)) == pytest.approx(810e-15)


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
    assert "between_ff_a = 60.00" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.spice")]) == 1
