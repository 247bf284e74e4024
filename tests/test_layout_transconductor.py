import copy
import json
import re
import struct
from collections import Counter
from pathlib import Path

import pytest

from tenon_sizer import design, netlist
from tenon_sizer.layout import guard
from tenon_sizer.layout.biquad import extent
from tenon_sizer.layout.magic import LayoutError
from tenon_sizer.layout.transconductor import (PORTS, PROBES, build_cell, build_q_cell, draw,
                                               plan)

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "biquad.json"
CELLS = {"plain": "transconductor", "q": "transconductor_q"}
SIGNALS = tuple(port for port in PORTS if port not in ("vdd", "vss"))
MAX_WIDTH = 150.0  # um, the biquad's column of cells

# The biquad drops a via1 and via2 stack onto each signal port's met1 track
LANDING = 2.0
LANDING_CLEARANCE = 0.5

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


def schematic_fingers(text):
    """Fingers of a deck's devices by kind, w, l, gate net and diffusion nets. A series chain's
    inner node (rm301 between M30A and M30B) is None, as the layout draws the chain as one device
    whose inner columns join no channel."""
    fingers = Counter()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        drain, gate, source, _, model = fields[1:6]
        values = dict(field.split("=") for field in fields[6:])
        kind = "nfet" if "nfet" in model else "pfet"
        ends = frozenset(None if re.fullmatch(r"rm\d+", net) else net for net in (drain, source))
        key = (kind, float(values["w"]), float(values["l"]), gate, ends)
        fingers[key] += int(values.get("m", 1))
    return fingers


def layout_fingers(floorplan):
    """The same count from the floorplan's columns; shorted dummies are left out."""
    fingers = Counter()
    for device in floorplan.devices.values():
        nets = [net for net, _ in device.columns]
        for index in range(device.nf):
            ends = frozenset(nets[index:index + 2])
            if device.gate == "vss" and ends == {"vss"}:
                continue
            fingers[(device.kind, device.w, device.l, device.gate, ends)] += 1
    return fingers


def longest_landing(cell, net):
    """Longest stretch of a port's labelled met1 track with no met2 near it."""
    track = next(rect for name, layer, rect in cell.labels if name == net and layer == "met1")
    blocked = sorted((rect.x0 - LANDING_CLEARANCE, rect.x1 + LANDING_CLEARANCE)
                     for layer, rect in cell.painted
                     if layer == "met2" and rect.grown(LANDING_CLEARANCE).overlaps(track))
    longest, x = 0.0, track.x0
    for low, high in blocked:
        longest = max(longest, low - x)
        x = max(x, high)
    return max(longest, track.x1 - x)


def with_split(sized, split):
    edited = copy.deepcopy(sized)
    edited["biquad"]["q_split"] = split
    return edited


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cell(DESIGN, tmp_path_factory.mktemp("transconductor") / "build")


@pytest.fixture(scope="module")
def built_q(tmp_path_factory):
    return build_q_cell(DESIGN, tmp_path_factory.mktemp("transconductor_q") / "build")


# BUILD

@pytest.mark.parametrize("variant", CELLS)
def test_cell_builds_from_the_design_file(request, variant):
    built = request.getfixturevalue("built" if variant == "plain" else "built_q")
    assert built.gds.name == f"{CELLS[variant]}.gds"
    assert built.gds.stat().st_size > 0
    assert built.mag.is_file()


@pytest.mark.parametrize("variant", CELLS)
def test_gds_has_one_top_cell_with_every_port_label(request, variant):
    built = request.getfixturevalue("built" if variant == "plain" else "built_q")
    labels, references = gds_names(built.gds)
    tops = [name for name in labels if name not in references]
    assert tops == [CELLS[variant]]
    assert set(PORTS) | set(PROBES) <= labels[CELLS[variant]]


def test_q_input_pair_keeps_its_guard_ring(built_q, sized):
    pytest.importorskip("klayout.db")
    assert guard.check(built_q.gds, sized)["net"] == "vss"


# DEVICES

@pytest.mark.parametrize("variant", CELLS)
def test_device_fingers_match_the_schematic(sized, variant):
    floorplan = plan(sized, variant)
    assert floorplan.cell.name == CELLS[variant]
    assert layout_fingers(floorplan) == schematic_fingers(netlist.render(CELLS[variant], sized))


@pytest.mark.parametrize("variant", CELLS)
def test_booster_source_is_one_series_chain(sized, variant):
    floorplan = plan(sized, variant)
    one, two = (floorplan.devices[name] for name in sized["transconductor"]["boost_source"]["devices"])
    assert one.nf == two.nf == 2
    assert one.columns == [("b1", "c4"), (None, None), ("vdd", "c4")]
    assert two.columns == [("vdd", "c4"), (None, None), ("b2", "c4")]


def test_booster_source_of_two_fingers_is_refused(sized):
    changed = copy.deepcopy(sized)
    changed["transconductor"]["boost_source"]["fingers"] = 2
    with pytest.raises(LayoutError, match="one series chain"):
        plan(changed, "plain")


def test_q_pass_device_columns(sized):
    floorplan = plan(sized, "q")
    one, two = (floorplan.devices[name]
                for name in sized["transconductor"]["tuning_pass"]["devices"])
    assert one.columns == [("f1", "c5"), ("d1", "c6"), ("dump", "c6"), ("d1", "c6")]
    assert two.columns == [("d2", "c6"), ("dump", "c6"), ("d2", "c6"), ("f2", "c5")]
    assert (one.row, one.gate, two.gate) == ("r5", "vcn", "vcn")


def test_q_dump_columns_meet_the_pass_columns_on_their_nets(sized):
    floorplan = plan(sized, "q")
    passes = sized["transconductor"]["tuning_pass"]["devices"]
    dumps = sized["transconductor"]["tuning_dump"]["devices"]
    for pass_name, dump_name in zip(passes, dumps):
        lower, upper = floorplan.devices[pass_name], floorplan.devices[dump_name]
        assert (lower.row, upper.row) == ("r5", "r6")
        for index, (net, channel) in enumerate(upper.columns):
            assert upper.sketch.column_x(index) == pytest.approx(lower.sketch.column_x(index))
            if lower.columns[index][1] == "c6":
                assert (net, channel) == lower.columns[index]


@pytest.mark.parametrize("units", range(1, 9))
def test_q_divider_gives_f1_one_unit_of_any_split(sized, units):
    floorplan = plan(with_split(sized, [1, units]), "q")
    passes = sized["transconductor"]["tuning_pass"]["devices"]
    dumps = sized["transconductor"]["tuning_dump"]["devices"]
    for side, (name, fold, drain) in enumerate(zip(passes, ("f1", "f2"), ("d1", "d2"))):
        device = floorplan.devices[name]
        nets = [net for net, _ in device.columns]
        ends = Counter(frozenset(nets[index:index + 2]) for index in range(device.nf))
        assert device.nf == units
        assert ends == Counter({frozenset((drain, fold)): 1,
                                frozenset((drain, "dump")): units - 1})
        assert nets[0 if side == 0 else -1] == fold
        assert floorplan.devices[dumps[side]].nf == units
    assert floorplan.cell.name == "transconductor_q"


@pytest.mark.parametrize("split", [[2, 3], [1, 9], [1, 0], [1, 2.5], [3], "1:3", None])
def test_q_split_outside_the_drawn_form_is_refused(sized, split):
    with pytest.raises(LayoutError, match="q_split"):
        draw(with_split(sized, split), "q")


def test_q_pass_units_of_several_fingers_are_refused(sized):
    edited = copy.deepcopy(sized)
    edited["transconductor"]["tuning_pass"]["fingers"] = 2
    with pytest.raises(LayoutError, match="one finger each"):
        draw(edited, "q")


def test_unknown_variant_is_refused(sized):
    with pytest.raises(LayoutError, match="plain or q"):
        draw(sized, "qq")


# FLOORPLAN

def test_q_cell_is_no_wider_than_the_plain_cell(sized):
    assert plan(sized, "q").half_width <= plan(sized).half_width


@pytest.mark.parametrize("variant", CELLS)
def test_cell_is_at_most_150_um_wide(sized, variant):
    assert extent(draw(sized, variant)).width <= MAX_WIDTH


@pytest.mark.parametrize("variant", CELLS)
def test_pfet_rows_are_no_wider_than_the_nfet_cascode_row(sized, variant):
    devices = plan(sized, variant).devices.values()

    def reach(chosen):
        return max(max(-device.sketch.outline.x0, device.sketch.outline.x1) for device in chosen)

    assert reach(device for device in devices if device.kind == "pfet") <= reach(
        device for device in devices if device.row == "r3")


@pytest.mark.parametrize("variant, rows", [("plain", {"r4", "r5"}), ("q", {"r4", "r5", "r6"})])
def test_pfet_rows_share_the_well_ring(sized, variant, rows):
    floorplan = plan(sized, variant)
    assert {device.row for device in floorplan.devices.values() if device.kind == "pfet"} == rows
    assert min(floorplan.zone_names.index(row) for row in rows) > floorplan.zone_names.index("gap")


@pytest.mark.parametrize("variant", CELLS)
def test_halves_are_mirrored_and_the_pair_is_common_centroid(sized, variant):
    cell = draw(sized, variant)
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
                assert (twin.nf, twin.w, twin.l) == (device.nf, device.w, device.l)
                checked += 1
    assert checked == sum(len(group.get("lengths", [0])) for group in groups.values())

    first, second = sized["transconductor"]["input_pair"]["devices"]
    for device in (first, second):
        centre = cell.devices[device + "A"].x + cell.devices[device + "B"].x
        assert centre == pytest.approx(0)


def test_q_divider_feeds_are_mirrored(sized):
    feeds = plan(sized, "q").feeds
    for net, twin in (("d1", "d2"), ("f1", "f2")):
        one = sorted((round(x, 3), low, high) for name, x, low, high in feeds if name == net)
        two = sorted((round(-x, 3), low, high) for name, x, low, high in feeds if name == twin)
        if net == "d1":
            # the c2 crossings follow the ABBA pair, which is not mirrored
            one = [feed for feed in one if feed[1] != "c2"]
            two = [feed for feed in two if feed[1] != "c2"]
        assert one == two


# PORTS AND LAYERS

@pytest.mark.parametrize("variant", CELLS)
@pytest.mark.parametrize("port", SIGNALS)
def test_signal_port_track_has_room_for_a_via_stack(sized, variant, port):
    assert longest_landing(draw(sized, variant), port) >= LANDING


@pytest.mark.parametrize("variant", CELLS)
def test_cell_draws_on_li1_to_met2_only(sized, variant):
    cell = draw(sized, variant)
    assert {layer for layer, _ in cell.painted} <= {"li1", "met1", "met2", "nwell"}
    assert not re.search(r"^\s*paint (metal[3-5]|via[2-4])$", cell.script(), re.MULTILINE)


@pytest.mark.parametrize("variant", CELLS)
def test_ports_follow_the_schematic_order(sized, variant):
    subckt = next(line for line in netlist.render(CELLS[variant], sized).splitlines()
                  if line.startswith(".subckt"))
    assert list(draw(sized, variant).ports) == subckt.split()[2:]


# DESIGN ERRORS

@pytest.mark.parametrize("build, edit, message", [
    (build_cell, lambda data: data["transconductor"].pop("tail"), "transconductor.tail: missing"),
    (build_cell, lambda data: data["transconductor"]["input_pair"].update(w="wide"),
     "input_pair.w: expected a number"),
    (build_cell, lambda data: data["transconductor"]["input_pair"].update(series=3),
     "two series halves"),
    (build_q_cell, lambda data: data["biquad"].update(q_split=[2, 3]), "q_split of \\[1, n\\]"),
])
def test_bad_design_stops_before_magic(tmp_path, build, edit, message):
    data = json.loads(DESIGN.read_text())
    edit(data)
    broken = tmp_path / "biquad.json"
    broken.write_text(json.dumps(data))
    root = tmp_path / "build"
    name = "transconductor_q" if build is build_q_cell else "transconductor"
    stale = root / "gds" / f"{name}.gds"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"old layout")

    with pytest.raises(ValueError, match=message):
        build(broken, root)
    assert not stale.exists()
    assert not (root / "layout" / f"{name}.tcl").exists()
