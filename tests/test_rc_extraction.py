from pathlib import Path

import pytest

from tenon_sizer.layout import resistance
from tenon_sizer.layout.resistance import ResistanceError

CASES = Path(__file__).parent / "cases" / "rc"
PORTS = ["vdd", "vss", "in", "out"]
NAMES = {"a_10_20#": "gate"}


def texts(wired="pair_wired.spice"):
    return {"lumped": (CASES / "pair_lumped.spice").read_text(), "wired": (CASES / wired).read_text()}


def pair_netlist():
    text, _, _ = resistance.assemble("pair", PORTS, texts(), NAMES, 200.0)
    return text


def write_gds(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("out", 500, 500))
    layout.write(str(path))


# NETLIST

def test_pair_keeps_ports_names_and_the_long_wire():
    text = pair_netlist()
    assert ".subckt pair vdd vss in out" in text
    assert "X0 out__t0 in vss vss sky130_fd_pr__nfet_g5v0d10v5" in text
    assert "X1 out__t1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5" in text
    wires = sorted(line.split()[1:] for line in text.splitlines() if line.startswith("Rw"))
    assert wires == [["out", "out__t0", "400"], ["out", "out__t1", "600"]]
    assert "Cw0 gate vdd 2e-15" in text
    assert resistance.check_netlist(text, "pair", PORTS) == (2, 2)


def test_tolerance_over_every_wire_leaves_no_resistor():
    _, count, _ = resistance.assemble("pair", PORTS, texts(), NAMES, 1e4)
    assert count == 0


def test_netlist_without_resistors_fails():
    text = "\n".join(line for line in pair_netlist().splitlines() if not line.startswith("Rw"))
    with pytest.raises(ResistanceError, match="no wire resistor"):
        resistance.check_netlist(text, "pair", PORTS)


def test_port_order_unlike_the_schematic_fails():
    text = pair_netlist().replace(".subckt pair vdd vss in out", ".subckt pair vss vdd in out")
    with pytest.raises(ResistanceError, match="the schematic vdd vss in out"):
        resistance.check_netlist(text, "pair", resistance.schematic_ports(CASES / "pair_schematic.spice", "pair"))


# MAGIC'S OUTPUT

def test_garbled_magic_output_fails():
    with pytest.raises(ResistanceError):
        resistance.read_subckt((CASES / "garbled.spice").read_text(), "pair")


def test_magic_output_without_resistors_fails():
    with pytest.raises(ResistanceError, match="no resistor"):
        resistance.assemble("pair", PORTS, texts("pair_lumped.spice"), NAMES, 200.0)


def test_empty_magic_output_fails(tmp_path, monkeypatch):
    def quiet_magic(script, folder, timeout):
        for name in ("lumped", "lvs", "wired"):
            (Path(folder) / f"{name}.spice").write_text("")
        return 0, "TENON OK\n", ""

    monkeypatch.setattr(resistance, "run_magic", quiet_magic)
    with pytest.raises(ResistanceError, match="wrote no lumped.spice"):
        resistance.extract_magic(tmp_path, "pair")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ResistanceError, match="no layout"):
        resistance.extract("pair", tmp_path / "pair.gds", [CASES / "pair_schematic.spice"],
                           tmp_path / "pair.spice", tmp_path / "work")


def test_missing_magic_fails(tmp_path, monkeypatch):
    write_gds(tmp_path / "pair.gds")
    rcfile = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResistanceError, match="magic is not on PATH"):
        resistance.extract("pair", tmp_path / "pair.gds", [CASES / "pair_schematic.spice"],
                           tmp_path / "pair.spice", tmp_path / "work")
    assert not (tmp_path / "pair.spice").exists()


def test_gds_digest_ignores_the_dates(tmp_path):
    write_gds(tmp_path / "a.gds")
    data = bytearray((tmp_path / "a.gds").read_bytes())
    data[10:22] = bytes(range(1, 13))  # BGNLIB's modification date, after the HEADER record
    (tmp_path / "b.gds").write_bytes(data)
    assert resistance.gds_digest(tmp_path / "a.gds") == resistance.gds_digest(tmp_path / "b.gds")


def test_capacitors_of_an_unlabelled_net_land_on_one_of_its_pieces():
    cases = texts()
    cases["wired"] = cases["wired"].replace("R9 a_10_20# a_10_20.t0 5\n", "")
    text, _, _ = resistance.assemble("pair", PORTS, cases, NAMES, 200.0)
    assert "X1 out__t1 gate vdd vdd" in text and "Cw0 gate vdd 2e-15" in text
    assert "Rfloat" not in text
