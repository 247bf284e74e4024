import json
import struct
from pathlib import Path

import pytest

from tenon_sizer import design, netlist
from tenon_sizer.layout.transconductor import PORTS, PROBES, build_cell, draw

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "biquad.json"

GDS_STRUCTURE_NAME = 0x06
GDS_REFERENCE_NAME = 0x12
GDS_STRING = 0x19


def gds_names(path):
    """Structures, the names they reference, and each structure's text labels."""
    data = Path(path).read_bytes()
    references, labels = set(), {}
    current = None
    offset = 0
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4:
            break
        text = data[offset + 4:offset + length].rstrip(b"\0").decode("ascii", "replace")
        if kind == GDS_STRUCTURE_NAME:
            current = text
            labels[current] = set()
        elif kind == GDS_REFERENCE_NAME:
            references.add(text)
        elif kind == GDS_STRING and current:
            labels[current].add(text)
        offset += length
    return labels, references


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cell(DESIGN, tmp_path_factory.mktemp("transconductor") / "build")


def test_cell_builds_from_the_design_file(built):
    assert built.gds.name == "transconductor.gds"
    assert built.gds.stat().st_size > 0
    assert built.mag.is_file()


def test_gds_has_one_top_cell_with_every_port_label(built):
    labels, references = gds_names(built.gds)
    tops = [name for name in labels if name not in references]
    assert tops == ["transconductor"]
    assert set(PORTS) | set(PROBES) <= labels["transconductor"]


def test_halves_are_mirrored_and_the_pair_is_common_centroid():
    sized = design.load(DESIGN)
    cell = draw(sized)
    groups = {key: group for key, group in sized["transconductor"].items()
              if key != "input_pair"}
    checked = 0
    for group in groups.values():
        first, second = group["devices"]
        for name, device in cell.devices.items():
            suffix = name[len(first):]
            if name.startswith(first) and (suffix == "" or suffix.isalpha()):
                twin = cell.devices[second + suffix]
                assert (twin.x, twin.y) == pytest.approx((-device.x, device.y))
                checked += 1
    assert checked == sum(len(group.get("lengths", [0])) for group in groups.values())

    first, second = sized["transconductor"]["input_pair"]["devices"]
    for device in (first, second):
        centre = cell.devices[device + "A"].x + cell.devices[device + "B"].x
        assert centre == pytest.approx(0)


@pytest.mark.parametrize("edit, message", [
    (lambda cell: cell.pop("tail"), "transconductor.tail: missing"),
    (lambda cell: cell["input_pair"].update(w="wide"), "input_pair.w: expected a number"),
    (lambda cell: cell["input_pair"].update(series=3), "two series halves"),
])
def test_bad_design_stops_before_magic(tmp_path, edit, message):
    data = json.loads(DESIGN.read_text())
    edit(data["transconductor"])
    broken = tmp_path / "biquad.json"
    broken.write_text(json.dumps(data))
    root = tmp_path / "build"
    stale = root / "gds" / "transconductor.gds"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"old layout")

    with pytest.raises(ValueError, match=message):
        build_cell(broken, root)
    assert not stale.exists()
    assert not (root / "layout" / "transconductor.tcl").exists()


def test_ports_follow_the_schematic_order():
    sized = design.load(DESIGN)
    subckt = next(line for line in netlist.render("transconductor", sized).splitlines()
                  if line.startswith(".subckt"))
    assert list(draw(sized).ports) == subckt.split()[2:]
