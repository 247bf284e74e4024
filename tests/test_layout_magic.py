from pathlib import Path

import pytest

from tenon_sizer.layout.magic import Cell, LayoutError, MagicError, Rect, build


def read_mag(path):
    scale = 0.01
    layers, uses = {}, []
    layer = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if line.startswith("magscale"):
            scale = 0.01 * int(words[1]) / int(words[2])
        elif line.startswith("<< "):
            layer = words[1]
        elif words[:1] == ["rect"] and layer:
            x0, y0, x1, y1 = (round(int(word) * scale, 4) for word in words[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
        elif words[:1] == ["use"]:
            uses.append({"cell": words[1], "instance": words[2]})
        elif words[:1] == ["transform"]:
            uses[-1]["offset"] = (int(words[3]) * scale, int(words[6]) * scale)
    return layers, uses


def bound(rects):
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def same(first, second):
    return all(abs(a - b) < 1e-4 for a, b in zip(
        (first.x0, first.y0, first.x1, first.y1), (second.x0, second.y0, second.x1, second.y1)))


def drawn_shape(rects, expected):
    touching = [rect for rect in rects if rect.overlaps(expected)]
    return bound(touching) if touching else None


def small_cell(name="unit"):
    cell = Cell(name)
    device = cell.nfet("M1", 0, 0, w=1, l=1, nf=2)
    ring = cell.ptap_ring(device.outline.grown(0.6))
    drain = cell.rect("met1", device.column(0))
    cell.label("d", drain, "met1")
    cell.label("vss", ring.sides["bottom"], "met1", use="ground")
    return cell


# SCRIPT TEXT

def test_script_has_the_expected_commands():
    cell = Cell("toy")
    cell.nfet("M1", 1.0, 2.0, w=1, l=8, nf=2, gate_bottom=False, source_via=50)
    cell.rect("met2", 0, 0, 1, 0.3)
    cell.via("via1", 0.5, 0.15)
    top_pad = cell.stack(4.0, 4.0, "li1", "met3")
    ring = cell.ptap_ring(Rect(-10, -3, 10, 3))
    cell.label("vss", ring.sides["top"], "met1", use="ground")
    cell.label("vss", ring.sides["bottom"], "met1")
    script = cell.script()

    assert ("magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 M1 w 1.000 l 8.000 m 1 nf 2 "
            "guard 0 topc 1 botc 0 viasrc 50 viadrn 100") in script
    assert "tenon_place M1 1.000um 2.000um" in script
    assert "box values 0.000um 0.000um 1.000um 0.300um\n    paint metal2" in script
    assert "paint via1" in script
    assert "paint mcon" in script and "paint via2" in script
    assert top_pad == Rect(3.835, 3.835, 4.165, 4.165)
    for layer in ("mvpsd", "mvpsc", "mcon", "locali", "metal1"):
        assert f"paint {layer}\n" in script
    assert script.count("label vss c metal1\n    port make 1") == 2
    assert "port use ground" in script
    assert "gds write toy.gds" in script
    assert script.rstrip().endswith("quit -noprompt")


def test_pfet_and_ntap_ring_commands():
    cell = Cell("well")
    cell.pfet("MP", 0, 0, w=1, l=4, gate_top=False)
    ring = cell.ntap_ring(Rect(-3, -2, 3, 2))
    script = cell.script()
    assert "sky130::sky130_fd_pr__pfet_g5v0d10v5 MP" in script
    assert "paint mvnsd" in script and "paint mvnsc" in script
    assert ring.well == ring.outer.grown(0.33)


def test_bad_input_raises():
    cell = Cell("bad")
    with pytest.raises(LayoutError, match="unknown layer"):
        cell.rect("met9", 0, 0, 1, 1)
    with pytest.raises(LayoutError, match="negative size"):
        cell.rect("met1", 0, 0, -1, 1)
    with pytest.raises(LayoutError, match="negative size"):
        Rect(0, 2, 1, 1)
    with pytest.raises(LayoutError, match="off the"):
        cell.rect("met1", 0, 0, 1.003, 1)
    with pytest.raises(LayoutError, match="unknown via"):
        cell.via("via9", 0, 0)
    with pytest.raises(LayoutError, match="below the 5 V minimum"):
        cell.nfet("M1", 0, 0, w=0.3, l=1)
    with pytest.raises(LayoutError, match="nf must be"):
        cell.nfet("M1", 0, 0, w=1, l=1, nf=0)
    with pytest.raises(LayoutError, match="bad net name"):
        cell.label("a[0]", Rect(0, 0, 1, 1))
    cell.nfet("M1", 0, 0, w=1, l=1)
    with pytest.raises(LayoutError, match="placed twice"):
        cell.nfet("M1", 5, 0, w=1, l=1)


def test_label_must_lie_on_top_level_metal():
    cell = Cell("floating")
    device = cell.nfet("M1", 0, 0, w=1, l=1)
    cell.label("d", device.column(0), "met1")
    with pytest.raises(LayoutError, match="lies on no met1"):
        cell.script()


# MAGIC RUNS

def test_computed_terminals_match_magic(tmp_path):
    cell = Cell("geometry")
    devices = [
        cell.nfet("MA", 3.0, 7.5, w=3.37, l=0.5, nf=3, gate_bottom=False,
                  source_via=50, gate_via=45, diff_cover=80, poly_cover=60),
        cell.pfet("MB", 40.0, -5.0, w=2.37, l=2.76, nf=2, gate_top=False),
        cell.pfet("MC", 80.0, 0.0, w=0.42, l=1.0, nf=1, guard=True),
    ]
    cell.rect("met1", 0, 0, 1, 1)
    built = build(cell, tmp_path / "build")

    layers, uses = read_mag(built.mag)
    for device, use in zip(devices, uses):
        assert use["instance"] == device.name
        assert use["offset"] == pytest.approx((device.x, device.y))
        child, _ = read_mag(built.mag.parent / f"{use['cell']}.mag")
        metal = [rect.moved(device.x, device.y) for rect in child["metal1"]]
        local = [rect.moved(device.x, device.y)
                 for layer in ("locali", "viali", "mvndiffc", "mvpdiffc", "polycont")
                 for rect in child.get(layer, [])]
        diffusion = [rect.moved(device.x, device.y)
                     for layer in ("mvndiff", "mvpdiff", "mvnmos", "mvpmos", "mvndiffc", "mvpdiffc")
                     for rect in child.get(layer, [])]

        for index in range(device.nf + 1):
            assert same(drawn_shape(metal, device.column(index)), device.column(index))
            column = device.column(index, "li1")
            assert same(drawn_shape(local, column), column)
        for index in range(device.nf):
            for side in ("top", "bottom"):
                if getattr(device, f"gate_{side}"):
                    pad = device.gate(index, side)
                    assert same(drawn_shape(metal, pad), pad)
        assert same(bound(diffusion), device.diffusion)
        if device.well:
            well = bound([rect.moved(device.x, device.y) for rect in child["nwell"]])
            assert same(well, device.well)
        if device.guard:
            assert same(bound(local), device.guard_ring)


def test_good_build_writes_mag_and_gds(tmp_path):
    built = build(small_cell(), tmp_path / "build", drc=True)
    assert built.gds == tmp_path / "build" / "gds" / "unit.gds"
    assert built.gds.stat().st_size > 0
    assert built.mag.is_file()
    assert built.drc_count == 0, built.drc_messages
    labels = built.mag.read_text()
    assert "rlabel metal1" in labels and "port 1" in labels and "port 2" in labels


@pytest.mark.parametrize("line, message", [
    ("garbled_command 1 2", 'invalid command name "garbled_command"'),
    ("paint nonsense", "Unrecognized layer"),
    ("puts {", "did not reach its end"),
])
def test_magic_failure_stops_and_leaves_no_gds(tmp_path, line, message):
    build_dir = tmp_path / "build"
    build(small_cell(), build_dir)
    assert (build_dir / "gds" / "unit.gds").is_file()

    broken = small_cell()
    broken.tcl(line)
    with pytest.raises(MagicError, match="Magic failed on unit") as failure:
        build(broken, build_dir)
    assert message in str(failure.value)
    assert not (build_dir / "gds" / "unit.gds").exists()
    assert not (build_dir / "layout" / "unit.mag").exists()
    assert not list(build_dir.glob(".unit.*"))
