import shutil
from pathlib import Path

import pytest

from tenon_sizer.design import DesignError
from tenon_sizer.views import ViewError, lef, port_table, ports, symbol

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "biquad.json"
SCHEMATIC = ROOT / "tests" / "cases" / "biquad_symbol.sch"
GDS = ROOT / "build" / "gds" / "biquad.gds"

needs_xschem = pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not on PATH")
needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")


@pytest.fixture(scope="module")
def table():
    return port_table("biquad", DESIGN)


def names(table):
    return [name for name, _ in table]


# PORT TABLE

def test_table_follows_the_subcircuit(table):
    assert names(table) == ["vdd", "vss", "inp", "inn", "bpp", "bpn", "lpp", "lpn", "vcp", "vcn", "vcm"]


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot be read"):
        port_table("biquad", tmp_path / "missing.json")


@pytest.mark.parametrize("change", ["drop", "add"])
def test_table_must_name_every_port_once(change):
    kinds = dict(ports.KINDS["biquad"])
    if change == "drop":
        del kinds["vcm"]
    else:
        kinds["vref"] = "input"
    with pytest.raises(ViewError, match="vcm" if change == "drop" else "vref"):
        port_table("biquad", DESIGN, kinds)


# SYMBOL

def test_committed_symbol_is_current(table):
    assert (ROOT / "xschem" / "biquad.sym").read_text() == symbol.text("biquad", table)


@needs_xschem
def test_xschem_lists_the_pins_in_subcircuit_order(table, tmp_path):
    symbol.write("biquad", table, tmp_path / "biquad.sym")
    assert symbol.check_order(SCHEMATIC, tmp_path, names(table)) == names(table)


@needs_xschem
def test_swapped_pins_fail(table, tmp_path):
    lines = symbol.text("biquad", table).splitlines(keepends=True)
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    inp, inn = pins[2], pins[3]
    lines[inp], lines[inn] = lines[inn], lines[inp]
    (tmp_path / "biquad.sym").write_text("".join(lines))
    with pytest.raises(ViewError, match="not the subcircuit's"):
        symbol.check_order(SCHEMATIC, tmp_path, names(table))


# LEF

def test_lef_needs_the_gds(table, tmp_path):
    written = tmp_path / "lef" / "biquad.lef"
    with pytest.raises(ViewError, match="no GDS"):
        lef.write("biquad", table, tmp_path / "gds" / "biquad.gds", written)
    assert not written.exists()


# The committed LEF is compared with a fresh one by the sign-off's rebuilt check
@needs_magic
@pytest.mark.skipif(not GDS.is_file(), reason="the biquad is not laid out")
def test_lef_pins_take_the_table_kinds(table, tmp_path):
    text = lef.write("biquad", table, GDS, tmp_path / "biquad.lef").read_text()
    assert "CLASS BLOCK ;" in text
    assert lef.pins(text) == names(table)
    for name, kind in table:
        block = text[text.index(f"PIN {name}\n"):text.index(f"END {name}\n")]
        assert f"DIRECTION {lef.CLASSES[kind].upper()} ;" in block
        assert f"USE {lef.USES[kind].upper()} ;" in block
