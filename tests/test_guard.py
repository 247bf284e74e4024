import copy
import json
import random
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

from tenon_sizer import design
from tenon_sizer.layout import guard

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = design.load(ROOT / "designs" / "biquad.json")

# the committed design with the pair length of the drawn fixtures below
SIZED = design.load(ROOT / "designs" / "biquad.json")
SIZED["transconductor"]["input_pair"]["l"] = 9

# ring drawn 1 um outside a row of six 9 x 0.42 um gates
RING_INNER = (-2.0, -2.0, 66.0, 3.0)
RING_WIDTH = 0.29

# MiM units of the biquad fixture
UNIT = 3.35
UNIT_PITCH = 4.55
ARRAY_MARGIN = 1.5
SPINE = (-14.0, -10.0, -12.0, 100.0)  # met4 vss rail of the biquad fixture

LAYERS = {
    "diff": guard.DIFF, "poly": guard.POLY, "tap": guard.TAP, "licon": guard.LICON, "li1": guard.LI1,
    "mcon": guard.MCON, "met1": guard.MET1, "via": guard.VIA, "met2": guard.MET2, "via2": guard.VIA2,
    "met3": guard.MET3, "via3": guard.VIA3, "met4": guard.MET4, "capm": guard.CAPM,
}


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def square(x, y, half):
    return box(x - half, y - half, x + half, y + half)


def draw(layout, cell, name, shape):
    cell.shapes(layout.layer(*LAYERS[name])).insert(shape)


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(um(x), um(y))))


# DRAWING

def ring_sides(inner, width, gap=0.0, skip=None):
    x0, y0, x1, y1 = inner
    sides = {
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
        "left": (x0 - width, y0 - width, x0, y1 + width),
        "right": (x1, y0 - width, x1 + width, y1 + width),
    }
    shapes = []
    for name, (a, b, c, d) in sides.items():
        if name == skip:
            continue
        if name == "bottom" and gap:
            middle = (a + c) / 2
            shapes += [(a, b, middle - gap / 2, d), (middle + gap / 2, b, c, d)]
        else:
            shapes.append((a, b, c, d))
    return shapes


def draw_ring(layout, cell, inner, gap=0.0, skip=None, gap_layer="all", contacts=True):
    for name in ("tap", "li1", "met1"):
        this_gap = gap if gap_layer in ("all", name) else 0.0
        for shape in ring_sides(inner, RING_WIDTH, this_gap, skip):
            draw(layout, cell, name, box(*shape))
    if not contacts:
        return
    x0, y0, x1, y1 = inner
    step = 0.5
    x = x0 + 0.2
    while x < x1 - 0.2:
        for y in (y0 - RING_WIDTH / 2, y1 + RING_WIDTH / 2):
            for name in ("licon", "mcon"):
                draw(layout, cell, name, square(x, y, 0.085))
        x += step
    y = y0 + 0.2
    while y < y1 - 0.2:
        for x in (x0 - RING_WIDTH / 2, x1 + RING_WIDTH / 2):
            for name in ("licon", "mcon"):
                draw(layout, cell, name, square(x, y, 0.085))
        y += step


def draw_gates(layout, cell, count=6, y=0.0):
    for index in range(count):
        x = index * 11.0
        draw(layout, cell, "diff", box(x - 0.5, y, x + 9.5, y + 0.42))
        draw(layout, cell, "poly", box(x, y - 0.3, x + 9.0, y + 0.72))


def draw_transistor(layout, cell, x, y):
    draw(layout, cell, "diff", box(x, y, x + 1.0, y + 0.5))
    draw(layout, cell, "poly", box(x + 0.3, y - 0.2, x + 0.7, y + 0.7))


def draw_stack(layout, cell, x, y, to_x):
    """Via stack from met1 at (x, y) up to a met4 strip running to to_x."""
    draw(layout, cell, "via", square(x, y, 0.075))
    draw(layout, cell, "met2", square(x, y, 0.15))
    draw(layout, cell, "via2", square(x, y, 0.1))
    draw(layout, cell, "met3", square(x, y, 0.2))
    draw(layout, cell, "via3", square(x, y, 0.1))
    draw(layout, cell, "met4", box(min(x, to_x) - 0.2, y - 0.2, max(x, to_x) + 0.2, y + 0.2))


def draw_array(layout, cell, x, y, columns=3, rows=3):
    """A block of MiM units with its bottom left capm corner at (x, y); returns its extent."""
    for column in range(columns):
        for row in range(rows):
            left, bottom = x + column * UNIT_PITCH, y + row * UNIT_PITCH
            draw(layout, cell, "met3", box(left - 0.2, bottom - 0.2, left + UNIT + 0.2, bottom + UNIT + 0.2))
            draw(layout, cell, "capm", box(left, bottom, left + UNIT, bottom + UNIT))
            draw(layout, cell, "via3", square(left + UNIT / 2, bottom + UNIT / 2, 0.1))
            draw(layout, cell, "met4", box(left + 0.5, bottom + 0.5, left + UNIT - 0.5, bottom + UNIT - 0.5))
    return (x, y, x + (columns - 1) * UNIT_PITCH + UNIT, y + (rows - 1) * UNIT_PITCH + UNIT)


def grown(extent, margin):
    x0, y0, x1, y1 = extent
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# FIXTURES

def make_gds(path, gap=0.0, skip=None, label_net="vss", move=0.0, contacts=True, gap_layer="all", ring=True,
             outer=False, intruder=False, neighbour=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("transconductor")
    draw_gates(layout, top)

    # a device that sits inside the ring but is not part of the pair
    if intruder:
        draw_transistor(layout, top, 20.0, 2.0)

    # a device beside the pair, outside its ring
    if neighbour:
        draw_transistor(layout, top, 20.0, 5.0)

    # a wide substrate ring round everything, as the cell has
    if outer:
        for name in ("tap", "li1", "met1"):
            for shape in ring_sides((-8.0, -8.0, 72.0, 9.0), RING_WIDTH):
                draw(layout, top, name, box(*shape))

    inner = tuple(value + move if index % 2 == 0 else value for index, value in enumerate(RING_INNER))
    if ring:
        draw_ring(layout, top, inner, gap, skip, gap_layer, contacts=contacts)
    if label_net:
        label(layout, top, guard.MET1_LABEL, label_net, inner[0] + 5, inner[1] - RING_WIDTH / 2)
    layout.write(str(path))
    return path


def make_biquad(path, array_gap=0.0, array_net="vss", array_transistor=False, one_ring=False, bare="",
                label_layer=guard.MET4_LABEL, array_cell=False, array_strap=True):
    """Four transconductor instances, a bias decoy and two MiM arrays, each ring tied to a met4 vss spine.

    `bare` names the transconductor cell drawn without its pair ring. With `array_cell` the arrays and
    their rings sit in a subcell, and `array_strap` False leaves that subcell's vss off the spine.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("biquad")

    # transconductors, two of each kind
    for name, offsets in (("transconductor", (0.0, 20.0)), ("transconductor_q", (40.0, 60.0))):
        cell = layout.create_cell(name)
        draw_gates(layout, cell)
        if name != bare:
            draw_ring(layout, cell, RING_INNER)
        label(layout, cell, guard.MET1_LABEL, "vss", RING_INNER[0] + 5, RING_INNER[1] - RING_WIDTH / 2)
        for offset in offsets:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, um(offset))))
            draw_stack(layout, top, RING_INNER[0] - RING_WIDTH / 2, offset + 0.5, SPINE[2])

    # reference devices of the pair's size, in another number and with no ring of their own
    bias = layout.create_cell("bias_generator")
    draw_gates(layout, bias, y=0.0)
    draw_gates(layout, bias, y=3.0)
    top.insert(db.CellInstArray(bias.cell_index(), db.Trans(0, um(80.0))))

    # capacitor arrays
    holder = top
    if array_cell:
        holder = layout.create_cell("arrays")
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    second = 20.45 if one_ring else 25.0
    extents = [draw_array(layout, holder, 100.0, 0.0), draw_array(layout, holder, 100.0, second)]
    if one_ring:
        rings = [grown((extents[0][0], extents[0][1], extents[1][2], extents[1][3]), ARRAY_MARGIN)]
    else:
        rings = [grown(extent, ARRAY_MARGIN) for extent in extents]
    for index, inner in enumerate(rings):
        draw_ring(layout, holder, inner, gap=array_gap if index == 0 else 0.0, gap_layer="tap")
        x, y = inner[0] - RING_WIDTH / 2, (inner[1] + inner[3]) / 2
        if array_cell:
            label(layout, holder, guard.MET1_LABEL, "vss", x, inner[1] + 1)
            draw_stack(layout, holder, x, y, x - 1)
            if array_strap:
                draw(layout, top, "met4", box(SPINE[2] - 0.2, y - 0.2, x - 1, y + 0.2))
        elif index == 0 and array_net != "vss":
            draw_stack(layout, holder, x, y, 90.0)
            label(layout, top, guard.MET4_LABEL, array_net, 90.0, y)
        else:
            draw_stack(layout, holder, x, y, SPINE[2])
    if array_transistor:
        draw_transistor(layout, holder, extents[0][2] + 0.3, extents[0][1] + 2.0)

    draw(layout, top, "met4", box(*SPINE))
    label(layout, top, label_layer, "vss", (SPINE[0] + SPINE[2]) / 2, 50.0)
    layout.write(str(path))
    return path


# SINGLE CELL

def test_built_cell_passes():
    gds = ROOT / "build" / "gds" / "transconductor.gds"
    if not gds.is_file():
        pytest.fail("build/gds/transconductor.gds is missing: run make layout first")
    result = guard.check(gds, COMMITTED)
    assert result["net"] == "vss"
    assert not result["biquad"]


def test_clean_ring_passes(tmp_path):
    result = guard.check(make_gds(tmp_path / "clean.gds"), SIZED)
    assert result["net"] == "vss"
    assert result["licon"] > 100
    assert not result["biquad"]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_missing_side_fails(tmp_path, side):
    with pytest.raises(guard.GuardError, match="not a closed ring"):
        guard.check(make_gds(tmp_path / "open.gds", skip=side), SIZED)


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_gap_just_over_zero_fails(tmp_path, layer):
    with pytest.raises(guard.GuardError, match=f"{layer} around the input pair is not a closed ring"):
        guard.check(make_gds(tmp_path / "gap.gds", gap=0.005, gap_layer=layer), SIZED)


def test_cell_ring_does_not_stand_for_the_pair_ring(tmp_path):
    with pytest.raises(guard.GuardError, match="tap ring around the input pair also holds other devices"):
        guard.check(make_gds(tmp_path / "outer.gds", ring=False, outer=True, neighbour=True), SIZED)


def test_pair_ring_inside_cell_ring_passes(tmp_path):
    assert guard.check(make_gds(tmp_path / "both.gds", outer=True, neighbour=True), SIZED)["net"] == "vss"


def test_ring_holding_another_device_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="also holds other devices"):
        guard.check(make_gds(tmp_path / "intruder.gds", intruder=True), SIZED)


def test_ring_away_from_pair_fails(tmp_path):
    with pytest.raises(guard.GuardError):
        guard.check(make_gds(tmp_path / "moved.gds", move=30.0), SIZED)


def test_ring_on_wrong_net_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="'vdd'"):
        guard.check(make_gds(tmp_path / "vdd.gds", label_net="vdd"), SIZED)


def test_untied_ring_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="net"):
        guard.check(make_gds(tmp_path / "untied.gds", label_net=None), SIZED)


def test_ring_without_contacts_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="licon"):
        guard.check(make_gds(tmp_path / "bare.gds", contacts=False), SIZED)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="no such GDS"):
        guard.check(tmp_path / "absent.gds", SIZED)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(make_gds(tmp_path / "good.gds").read_bytes()[:300])
    with pytest.raises(guard.GuardError, match="cannot be read|top cell|gates"):
        guard.check(path, SIZED)


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(guard.GuardError, match="cannot be read|top cell|gates"):
        guard.check(path, SIZED)


# BIQUAD

def test_design_counts():
    assert guard.expected_pairs(COMMITTED) == 4
    assert guard.expected_arrays(COMMITTED) == 2


def test_biquad_passes(tmp_path):
    result = guard.check(make_biquad(tmp_path / "biquad.gds"), SIZED)
    assert result["biquad"]
    assert len(result["pairs"]) == 4
    assert len(result["arrays"]) == 2
    assert {ring["net"] for ring in result["pairs"] + result["arrays"]} == {"vss"}


def test_biquad_label_on_pin_purpose_passes(tmp_path):
    assert len(guard.check(make_biquad(tmp_path / "pin.gds", label_layer=(71, 16)), SIZED)["arrays"]) == 2


def test_arrays_in_a_subcell_pass(tmp_path):
    assert len(guard.check(make_biquad(tmp_path / "sub.gds", array_cell=True), SIZED)["arrays"]) == 2


def test_array_net_stopping_in_its_cell_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="stops inside arrays"):
        guard.check(make_biquad(tmp_path / "loose.gds", array_cell=True, array_strap=False), SIZED)


def test_array_ring_with_one_gap_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="capacitor array at .*tap around the capacitor array is not a closed"):
        guard.check(make_biquad(tmp_path / "gap.gds", array_gap=RING_WIDTH), SIZED)


def test_array_ring_on_wrong_net_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="capacitor array at .*'vcm', not 'vss'"):
        guard.check(make_biquad(tmp_path / "vcm.gds", array_net="vcm"), SIZED)


def test_array_ring_holding_a_transistor_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="capacitor array also holds a transistor"):
        guard.check(make_biquad(tmp_path / "device.gds", array_transistor=True), SIZED)


def test_one_ring_round_two_arrays_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="capacitor array also holds another array"):
        guard.check(make_biquad(tmp_path / "shared.gds", one_ring=True), SIZED)


def test_one_instance_without_pair_ring_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="transconductor_q at .*input pair"):
        guard.check(make_biquad(tmp_path / "bare.gds", bare="transconductor_q"), SIZED)


def test_biquad_with_too_few_arrays_fails(tmp_path):
    sized = copy.deepcopy(SIZED)
    sized["biquad"]["c3_half_units"] = 10
    with pytest.raises(guard.GuardError, match="expected 3 capacitor arrays, found 2"):
        guard.check(make_biquad(tmp_path / "biquad.gds"), sized)


# COMMAND LINE

def design_fixture(tmp_path):
    data = json.loads((ROOT / "designs" / "biquad.json").read_text())
    data["transconductor"]["input_pair"]["l"] = 9
    fixture = tmp_path / "biquad.json"
    fixture.write_text(json.dumps(data))
    return fixture


def test_main_exit_codes(tmp_path, capsys):
    fixture = design_fixture(tmp_path)
    assert guard.main([str(make_gds(tmp_path / "clean.gds")), "--design", str(fixture)]) == 0
    assert "PASS" in capsys.readouterr().out
    assert guard.main([str(make_gds(tmp_path / "open.gds", skip="top")), "--design", str(fixture)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_main_on_biquad(tmp_path, capsys):
    fixture = design_fixture(tmp_path)
    assert guard.main([str(make_biquad(tmp_path / "biquad.gds")), "--design", str(fixture)]) == 0
    assert "guard: PASS" in capsys.readouterr().out
    assert guard.main([str(make_biquad(tmp_path / "gap.gds", array_gap=RING_WIDTH)),
                       "--design", str(fixture)]) == 1
    assert "guard: FAIL" in capsys.readouterr().out


def test_main_on_missing_and_random_gds(tmp_path, capsys):
    fixture = design_fixture(tmp_path)
    assert guard.main([str(tmp_path / "absent.gds"), "--design", str(fixture)]) == 1
    assert "guard: FAIL" in capsys.readouterr().out
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    assert guard.main([str(path), "--design", str(fixture)]) == 1
    assert "guard: FAIL" in capsys.readouterr().out
