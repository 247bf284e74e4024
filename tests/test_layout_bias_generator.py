import json
from pathlib import Path

import pytest

from tenon_sizer import design, netlist
from tenon_sizer.layout.rows import Stack
from tenon_sizer.layout.bias_generator import CELL, PORTS, PROBES, build_cell, draw
from test_layout_transconductor import gds_names

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "biquad.json"

# Width of the biquad's column of cells, with margin under its 150 um
COLUMN_WIDTH = 148.0


def schematic_devices(sized, cell=CELL):
    """Each device line of the rendered schematic as name: (model, w, l, m)."""
    devices = {}
    for line in netlist.render(cell, sized).splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            devices[words[0][1:]] = (words[5], float(values["w"]), float(values["l"]),
                                     int(values.get("m", 1)))
    return devices


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cell(DESIGN, tmp_path_factory.mktemp("bias_generator") / "build")


def test_cell_builds_from_the_design_file(built):
    assert built.gds.name == "bias_generator.gds"
    assert built.gds.stat().st_size > 0
    assert built.mag.is_file()


def test_gds_has_one_top_cell_with_ports_and_probes(built):
    labels, references = gds_names(built.gds)
    tops = [name for name in labels if name not in references]
    assert tops == [CELL]
    assert set(PORTS) | set(PROBES) <= labels[CELL]


def test_ports_follow_the_schematic_order():
    sized = design.load(DESIGN)
    subckt = next(line for line in netlist.render(CELL, sized).splitlines()
                  if line.startswith(".subckt"))
    assert list(draw(sized).ports) == subckt.split()[2:]


def test_devices_match_the_schematic_finger_for_finger():
    sized = design.load(DESIGN)
    cell = draw(sized)
    expected = schematic_devices(sized)
    assert set(cell.devices) == set(expected)
    for name, (model, w, l, m) in expected.items():
        device = cell.devices[name]
        assert (device.model, device.w, device.l, device.nf) == (model, w, l, m), name


def test_reference_and_multiplied_share_their_rows_and_orientation():
    """The two chains of the beta multiplier are split into pairs of letters over three rows, so
    that each of their devices has its partner of the same letter beside it in the same row."""
    sized = design.load(DESIGN)
    cell = draw(sized)
    groups = sized[CELL]
    reference, multiplied = groups["reference"]["devices"][0], groups["multiplied"]["devices"][0]
    letters = "ABCDEF"[:groups["reference"]["series"]]
    for letter in letters:
        pair = [cell.devices[reference + letter], cell.devices[multiplied + letter]]
        assert len({(device.y, device.gate_top, device.gate_bottom) for device in pair}) == 1, letter
    rows = [cell.devices[reference + letter].y for letter in letters]
    assert len(set(rows)) == 3
    assert all(rows[index] == rows[index + 1] for index in range(0, len(letters), 2))
    replica = [name for name in cell.devices if name.startswith(groups["replica"]["devices"][0])]
    assert len(replica) == len(groups["replica"]["lengths"])
    assert len({cell.devices[name].y for name in replica}) == 2


def test_generator_fits_the_column():
    """The biquad's column is as wide as its widest cell; every cell must fit COLUMN_WIDTH."""
    from tenon_sizer.layout.biquad import extent
    assert extent(draw(design.load(DESIGN))).width <= COLUMN_WIDTH


def test_chain_part_past_the_end_is_refused(monkeypatch):
    from tenon_sizer.layout import bias_generator
    from tenon_sizer.layout.magic import LayoutError
    rows = dict(bias_generator.ROWS)
    rows["r0"] = rows["r0"][:2] + (Stack("replica", "rs", "vss", "rs", "vdd", "top", "up", part=(20, 30)),)
    monkeypatch.setattr(bias_generator, "ROWS", rows)
    with pytest.raises(LayoutError, match="holds none of the"):
        bias_generator.Floorplan(design.load(DESIGN)[CELL]).plan()


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("bias_generator"), "bias_generator: missing"),
    (lambda data: data.update(bias_generator="garbled"), "expected a table of device groups"),
    (lambda data: data["bias_generator"].pop("multiplied"), "bias_generator.multiplied: missing"),
    (lambda data: data["bias_generator"]["mirror"].update(w="wide"), "mirror.w: expected a number"),
])
def test_bad_design_stops_before_magic(tmp_path, edit, message):
    data = json.loads(DESIGN.read_text())
    edit(data)
    broken = tmp_path / "biquad.json"
    broken.write_text(json.dumps(data))
    root = tmp_path / "build"
    stale = root / "gds" / "bias_generator.gds"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"old layout")

    with pytest.raises(ValueError, match=message):
        build_cell(broken, root)
    assert not stale.exists()
    assert not (root / "layout" / "bias_generator.tcl").exists()
