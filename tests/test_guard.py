import json
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

from tenon_sizer import design
from tenon_sizer.layout import guard

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = design.load(ROOT / "designs" / "biquad.json")

# the committed design with the pair length of the drawn fixture below
SIZED = design.load(ROOT / "designs" / "biquad.json")
SIZED["transconductor"]["input_pair"]["l"] = 9

# ring drawn 1 um outside a row of six 9 x 0.42 um gates
RING_INNER = (-2.0, -2.0, 66.0, 3.0)
RING_WIDTH = 0.29


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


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


def make_gds(path, gap=0.0, skip=None, label="vss", move=0.0, contacts=True, gap_layer="all", ring=True,
             outer=False, intruder=False, neighbour=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("transconductor")
    layer = {key: layout.layer(*value) for key, value in {
        "diff": guard.DIFF, "poly": guard.POLY, "tap": guard.TAP, "licon": guard.LICON,
        "li1": guard.LI1, "mcon": guard.MCON, "met1": guard.MET1, "label": guard.MET1_LABEL}.items()}

    # six gates of the pair and its dummies
    for index in range(6):
        x = index * 11.0
        top.shapes(layer["diff"]).insert(box(x - 0.5, 0.0, x + 9.5, 0.42))
        top.shapes(layer["poly"]).insert(box(x, -0.3, x + 9.0, 0.72))

    # a device that sits inside the ring but is not part of the pair
    if intruder:
        top.shapes(layer["diff"]).insert(box(20.0, 2.0, 21.0, 2.5))
        top.shapes(layer["poly"]).insert(box(20.3, 1.8, 20.7, 2.7))

    # a device beside the pair, outside its ring
    if neighbour:
        top.shapes(layer["diff"]).insert(box(20.0, 5.0, 21.0, 5.5))
        top.shapes(layer["poly"]).insert(box(20.3, 4.8, 20.7, 5.7))

    # a wide substrate ring round everything, as the cell has
    if outer:
        for name in ("tap", "li1", "met1"):
            for shape in ring_sides((-8.0, -8.0, 72.0, 9.0), RING_WIDTH):
                top.shapes(layer[name]).insert(box(*shape))

    inner = tuple(value + move if index % 2 == 0 else value for index, value in enumerate(RING_INNER))
    for name in ("tap", "li1", "met1"):
        if not ring:
            break
        this_gap = gap if gap_layer in ("all", name) else 0.0
        for shape in ring_sides(inner, RING_WIDTH, this_gap, skip):
            top.shapes(layer[name]).insert(box(*shape))
    if contacts:
        x0, y0, x1, y1 = inner
        step = 0.5
        x = x0 + 0.2
        while x < x1 - 0.2:
            for y in (y0 - RING_WIDTH / 2, y1 + RING_WIDTH / 2):
                for name in ("licon", "mcon"):
                    top.shapes(layer[name]).insert(box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
            x += step
        y = y0 + 0.2
        while y < y1 - 0.2:
            for x in (x0 - RING_WIDTH / 2, x1 + RING_WIDTH / 2):
                for name in ("licon", "mcon"):
                    top.shapes(layer[name]).insert(box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
            y += step
    if label:
        top.shapes(layer["label"]).insert(db.Text(label, db.Trans(um(inner[0] + 5), um(inner[1] - RING_WIDTH / 2))))
    layout.write(str(path))
    return path


def test_built_cell_passes():
    gds = ROOT / "build" / "gds" / "transconductor.gds"
    if not gds.is_file():
        pytest.fail("build/gds/transconductor.gds is missing: run make layout first")
    result = guard.check(gds, COMMITTED)
    assert result["net"] == "vss"


def test_clean_ring_passes(tmp_path):
    result = guard.check(make_gds(tmp_path / "clean.gds"), SIZED)
    assert result["net"] == "vss"
    assert result["licon"] > 100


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
        guard.check(make_gds(tmp_path / "vdd.gds", label="vdd"), SIZED)


def test_untied_ring_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="net"):
        guard.check(make_gds(tmp_path / "untied.gds", label=None), SIZED)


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


def test_main_exit_codes(tmp_path, capsys):
    data = json.loads((ROOT / "designs" / "biquad.json").read_text())
    data["transconductor"]["input_pair"]["l"] = 9
    fixture = tmp_path / "biquad.json"
    fixture.write_text(json.dumps(data))
    assert guard.main([str(make_gds(tmp_path / "clean.gds")), "--design", str(fixture)]) == 0
    assert "PASS" in capsys.readouterr().out
    assert guard.main([str(make_gds(tmp_path / "open.gds", skip="top")), "--design", str(fixture)]) == 1
    assert "FAIL" in capsys.readouterr().out
