from pathlib import Path

import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.cmfb_loop import logical_lines, open_copy

CASES = Path(__file__).resolve().parent / "cases"


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}


def test_flat_netlist_moves_drains_and_sources_but_not_gates():
    text, moved = open_copy((CASES / "extracted_biquad_excerpt.spice").read_text())
    assert moved == {"cmfba": 2, "cmfbb": 1}
    found = lines_of(text)
    assert found["X10"][1:5] == ["vss", "xcma_z", "ca", "vss"]
    assert found["X324"][1:5] == ["vdd", "xcma_x", "ca", "vdd"]
    assert "ps=1.42" in found["X324"]
    assert found["X304"][1:5] == ["vss", "ga", "net_1", "vss"]
    assert found["X40"][1:5] == ["cb", "xcmb_z", "vss", "vss"]
    assert found["X41"][2] == "gb"
    assert found["X12"][1:3] == ["bpn", "ga"] and found["X29"][1:3] == ["ga", "vss"]
    assert found["C0"][1:3] == ["ga", "vss"] and found["C1"][1:3] == ["gb", "bpp"]


def test_continuation_lines_are_joined():
    assert logical_lines("X1 a b\n+ c d\nX2 e") == ["X1 a b c d", "X2 e"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt biquad"),
    (".subckt biquad vdd vss\nX1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n", "has no .ends"),
    (".subckt biquad vdd vss cmfba\n.ends\n", "is a port"),
    (".subckt biquad vdd vss\nX1 vss cmfba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
     "X2 vss cmfbb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n", "no CMFB output terminal"),
    (".subckt biquad vdd vss\nX1 cmfba g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n",
     "no CMFB output terminal found on cmfbb"),
])
def test_netlists_it_cannot_open_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        open_copy(text)


def test_wire_pieces_of_the_net_open_at_the_drains():
    text = "\n".join([
        ".subckt biquad vdd vss bpp bpn",
        "X1 cmfba__t0 xcma_z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1",
        "X2 vss cmfba__t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1",
        "X3 cmfbb xcmb_z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1",
        "Rw0 cmfba cmfba__t0 300",
        "Rw1 cmfba cmfba__t1 250",
        ".ends",
    ]) + "\n"
    opened, moved = open_copy(text)
    assert moved == {"cmfba": 1, "cmfbb": 1}
    found = lines_of(opened)
    assert found["X1"][1] == "ca" and found["X2"][2] == "cmfba__t1"
    assert found["Rw0"][1:3] == ["ga", "cmfba__t0"] and found["Rw1"][1:3] == ["ga", "cmfba__t1"]
