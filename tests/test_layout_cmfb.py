import json
from pathlib import Path

import pytest

from tenon_sizer import design, netlist
from tenon_sizer.layout.cmfb import CELL, PORTS, build_cell, draw
from tenon_sizer.layout.magic import GRID
from test_layout_bias_generator import COLUMN_WIDTH, schematic_devices
from test_layout_transconductor import gds_names

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "biquad.json"

# The biquad lands a via1 and via2 stack on each signal port's met1 track.
LANDING = 2.0
LANDING_CLEARANCE = 0.5


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def cell(sized):
    return draw(sized)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cell(DESIGN, tmp_path_factory.mktemp("cmfb") / "build")


def free_lengths(track, metal2):
    """Lengths of the stretches of a track that no met2 comes within the clearance of."""
    blocked = sorted((rect.x0 - LANDING_CLEARANCE, rect.x1 + LANDING_CLEARANCE)
                     for rect in metal2
                     if rect.y0 < track.y1 + LANDING_CLEARANCE
                     and rect.y1 > track.y0 - LANDING_CLEARANCE)
    lengths, start = [], track.x0
    for low, high in blocked:
        if start >= track.x1:
            break
        if low > start:
            lengths.append(min(low, track.x1) - start)
        start = max(start, high)
    if start < track.x1:
        lengths.append(track.x1 - start)
    return lengths


def centroid(cell, prefixes):
    centres = [device.diffusion.center for name, device in cell.devices.items()
               if any(name.startswith(prefix) and name[len(prefix):].isalpha()
                      for prefix in prefixes)]
    return (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))


# BUILD

def test_cell_builds_with_one_top_cell_and_every_port(built):
    assert built.gds.name == "cmfb.gds"
    assert built.mag.is_file()
    labels, references = gds_names(built.gds)
    tops = [name for name in labels if name not in references]
    assert tops == [CELL]
    assert set(PORTS) <= labels[CELL]


# SCHEMATIC

def test_ports_follow_the_schematic_order(sized, cell):
    subckt = next(line for line in netlist.render(CELL, sized).splitlines()
                  if line.startswith(".subckt"))
    assert list(cell.ports) == subckt.split()[2:] == list(PORTS)


def test_devices_match_the_schematic(sized, cell):
    expected = schematic_devices(sized, CELL)
    assert set(cell.devices) == set(expected)
    for name, (model, w, l, m) in expected.items():
        device = cell.devices[name]
        assert (device.model, device.w, device.l, device.nf) == (model, w, l, m), name


# MATCHING

def test_x_and_y_chains_share_a_centroid(sized, cell):
    first, second, third, fourth = sized[CELL]["sense"]["devices"]
    x_side = centroid(cell, (first, third))
    y_side = centroid(cell, (second, fourth))
    assert x_side == pytest.approx(y_side, abs=GRID)


def test_each_pair_shares_its_centroid_across_the_chains(sized, cell):
    first, second, third, fourth = sized[CELL]["sense"]["devices"]
    for x_side, y_side in ((first, second), (third, fourth)):
        assert centroid(cell, (x_side,))[0] == pytest.approx(centroid(cell, (y_side,))[0], abs=GRID)


# SIZE

def test_cell_fits_the_column(cell):
    from tenon_sizer.layout.biquad import extent
    assert extent(cell).width <= COLUMN_WIDTH


# PORTS AND LAYERS

def test_every_port_is_labelled_on_met1_of_the_cell(cell):
    labelled = {net: (layer, rect) for net, layer, rect in cell.labels}
    assert set(labelled) == set(PORTS)
    for net, (layer, rect) in labelled.items():
        assert layer == "met1", net
        assert ("met1", rect) in cell.painted, net


def test_signal_ports_have_a_free_landing(cell):
    metal2 = [rect for layer, rect in cell.painted if layer == "met2"]
    for net, _, track in cell.labels:
        if net in ("vdd", "vss"):
            continue
        assert max(free_lengths(track, metal2), default=0) >= LANDING, net


def test_no_layer_above_met2(cell):
    assert {layer for layer, _ in cell.painted} <= {"li1", "met1", "met2", "nwell"}


# DESIGN ERRORS

@pytest.mark.parametrize("edit, message", [
    (lambda data: data["cmfb"].pop("tail"), "cmfb.tail: missing"),
    (lambda data: data["cmfb"]["sense"].update(devices=["MC1", "MC2", "MC3"]), "names 3 chains"),
])
def test_bad_design_stops_before_magic(tmp_path, edit, message):
    data = json.loads(DESIGN.read_text())
    edit(data)
    broken = tmp_path / "biquad.json"
    broken.write_text(json.dumps(data))
    root = tmp_path / "build"
    stale = root / "gds" / "cmfb.gds"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"old layout")

    with pytest.raises(ValueError, match=message):
        build_cell(broken, root)
    assert not stale.exists()
