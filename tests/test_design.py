import json
import shutil
from pathlib import Path

import pytest

from tenon_sizer import design, netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "biquad.json"


def edited(tmp_path, change):
    data = json.loads(DESIGN.read_text())
    change(data)
    path = tmp_path / "biquad.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_design_loads():
    sized = design.load(DESIGN)
    assert sized["transconductor"]["input_pair"].series == 2
    assert sized["bias_generator"]["replica"].lengths


@pytest.mark.parametrize(
    "change, named",
    [
        (lambda d: d["transconductor"].pop("tail"), "transconductor.tail"),
        (lambda d: d["transconductor"]["cascode_p"].pop("l"), "transconductor.cascode_p.l"),
        (lambda d: d["transconductor"]["fold"].update(w="3u"), "transconductor.fold.w"),
        (lambda d: d["transconductor"]["sink"].update(type="nmos"), "transconductor.sink.type"),
        (lambda d: d["transconductor"]["degeneration"].update(lengths=[20, 20.5]), "degeneration.lengths[1]"),
        (lambda d: d["transconductor"]["bypass"].update(fingers=1.5), "transconductor.bypass.fingers"),
        (lambda d: d["transconductor"]["input_pair"].update(w=0.41), "transconductor.input_pair.w"),
        (lambda d: d["transconductor"].update(extra={}), "transconductor.extra"),
        (lambda d: d.pop("bias_generator"), "bias_generator"),
        (lambda d: d.pop("sized_by"), "sized_by"),
        (lambda d: d["bias_generator"]["mirror"].pop("units"), "bias_generator.mirror.units"),
        (lambda d: d["bias_generator"]["mirror"].update(series=17), "mirror.series: 17 is above 16"),
        (lambda d: d["bias_generator"]["replica"].update(lengths=[20] * 17), "17 devices in series, at most 16"),
    ],
)
def test_bad_key_is_named(tmp_path, change, named):
    with pytest.raises(design.DesignError, match=named.replace("[", r"\[").replace("]", r"\]")):
        design.load(edited(tmp_path, change))


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "biquad.json"
    path.write_text(DESIGN.read_text()[:-40])
    with pytest.raises(design.DesignError, match="not valid JSON"):
        design.load(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="cannot be read"):
        design.load(tmp_path / "absent.json")


def test_bad_design_writes_no_netlist(tmp_path):
    path = edited(tmp_path, lambda d: d["transconductor"]["tail"].pop("w"))
    out = tmp_path / "netlist"
    with pytest.raises(design.DesignError, match="transconductor.tail.w"):
        netlist.build(path, out)
    assert not out.exists() or not any(out.iterdir())


def test_netlist_takes_sizes_from_design(tmp_path):
    def change(data):
        data["transconductor"]["tail"].update(w=2.5, l=8, fingers=2)
        data["transconductor"]["degeneration"].update(lengths=[20, 20, 12])

    path = edited(tmp_path, change)
    written = netlist.build(path, tmp_path / "netlist")
    text = written[0].read_text()
    assert "XM15 srcp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=8 m=2" in text
    # 30 devices outside the booster and 16 in it: the pair, two tail halves, two sources of two
    # series devices, two cascodes, two loads, two gate capacitors and the two clamp diodes
    assert text.count("sky130_fd_pr__") == 46
    assert "XM3C rp2 vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12" in text
    assert "XM30A b1 bt rm301 vdd" in text and "XM30B rm301 bt vdd vdd" in text


def test_cli_names_the_key(tmp_path, capsys):
    from tenon_sizer import cli

    path = edited(tmp_path, lambda d: d["transconductor"]["boost_pair"].pop("w"))
    status = cli.main(["netlist", "biquad", "--design", str(path), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "transconductor.boost_pair.w" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_longest_chains_are_named_to_the_last_letter(tmp_path):
    def longest(data):
        data["bias_generator"]["replica"]["lengths"] = [20] * design.MOST_IN_SERIES
        data["bias_generator"]["mirror"]["series"] = design.MOST_IN_SERIES
    text = netlist.render("bias_generator", design.load(edited(tmp_path, longest)))
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert "XMRP" in names and "XMP1P" in names and "XMP2P" in names and "XMRQ" not in names
    assert len(names) == len(set(names))
