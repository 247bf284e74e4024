import json
import math
import re
from pathlib import Path

import pytest

from tenon_sizer import design, netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "biquad.json"
BENCHES = ROOT / "benches"
KIT_DEVICES = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1"}
CELLS = {"transconductor", "transconductor_q", "bias_generator", "cmfb", "biquad"}


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def texts(sized):
    return {cell: netlist.render(cell, sized) for cell in netlist.CELLS}


def instances(text):
    """Instance name, nodes and model of every X line."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        names = [field for field in fields[1:] if "=" not in field]
        found[fields[0]] = (names[:-1], names[-1], dict(field.split("=") for field in fields if "=" in field))
    return found


# ELEMENTS

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_only_kit_devices_and_cells(texts, cell):
    for line in texts[cell].splitlines():
        if not line.strip() or line.startswith(("*", ".subckt", ".ends")):
            continue
        assert line.startswith("X"), f"{cell}: not an instance: {line}"
        _, model, _ = instances(line)[line.split()[0]]
        assert model in KIT_DEVICES | CELLS, f"{cell}: {model} is neither a kit device nor a cell"


def test_biquad_ports_follow_the_plan(texts):
    header = next(line for line in texts["biquad"].splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["vdd", "vss", "inp", "inn", "bpp", "bpn", "lpp", "lpn", "vcp", "vcn", "vcm"]


# SIGNS

def test_two_integrator_loop_signs(texts):
    found = instances(texts["biquad"])
    # vdd vss inp inn outp outn ...
    assert found["XGM1"][0][2:6] == ["inp", "inn", "bpp", "bpn"]
    assert found["XGM2"][0][2:6] == ["bpp", "bpn", "lpp", "lpn"]
    assert found["XGM3"][0][2:6] == ["lpp", "lpn", "bpn", "bpp"]
    assert found["XGMQ"][0][2:6] == ["bpp", "bpn", "bpn", "bpp"]
    assert found["XGM1"][1] == found["XGMQ"][1] == "transconductor_q"
    assert found["XGM2"][1] == found["XGM3"][1] == "transconductor"


# CAPACITORS

@pytest.mark.parametrize("node, plus, minus, key", [
    ("1", "bpp", "bpn", "c1_half_units"),
    ("2", "lpp", "lpn", "c2_half_units"),
])
def test_capacitor_halves_are_antiparallel_and_equal(texts, sized, node, plus, minus, key):
    found = instances(texts["biquad"])
    first, second = found[f"XC{node}P"], found[f"XC{node}N"]
    assert first[0] == [plus, minus] and second[0] == [minus, plus]
    assert first[2] == second[2]
    assert int(first[2]["m"]) == sized["biquad"][key]
    side = sized["biquad"]["capacitor_unit_side"]
    assert float(first[2]["w"]) == float(first[2]["l"]) == side


def test_miller_capacitors_are_equal_on_both_outputs(texts, sized):
    found = instances(texts["biquad"])
    for node, (plus, minus), cmfb in (("1", ("bpp", "bpn"), "cmfba"), ("2", ("lpp", "lpn"), "cmfbb")):
        assert found[f"XCM{node}P"][0] == [plus, cmfb]
        assert found[f"XCM{node}N"][0] == [minus, cmfb]
        assert found[f"XCM{node}P"][2] == found[f"XCM{node}N"][2]
        assert int(found[f"XCM{node}P"][2]["m"]) == sized["biquad"]["cmfb_miller_units"]
        assert found[f"XCH{node}"][0] == [cmfb, "vss"]


# Q SPLIT

def pass_units(text, drain):
    return [(name, nodes) for name, (nodes, _, _) in instances(text).items()
            if nodes[0] == drain and nodes[1] == "vcn"]


@pytest.mark.parametrize("drain, output", [("d1", "f1"), ("d2", "f2")])
def test_variant_sends_one_of_three_matched_units_out(texts, sized, drain, output):
    split = sized["biquad"]["q_split"]
    units = pass_units(texts["transconductor_q"], drain)
    assert len(units) == split[1]
    assert sum(nodes[2] == output for _, nodes in units) == split[0]
    assert all(nodes[2] in (output, "dump") for _, nodes in units)
    shapes = {tuple(sorted(instances(texts["transconductor_q"])[name][2].items())) for name, _ in units}
    assert len(shapes) == 1
    dump = [entry for entry in instances(texts["transconductor_q"]).values()
            if entry[0][:2] == [drain, "vcp"]]
    assert len(dump) == 1 and int(dump[0][2]["m"]) == split[1]


def test_plain_cell_keeps_one_pass_unit(texts):
    assert len(pass_units(texts["transconductor"], "d1")) == 1
    assert "m=" not in next(line for line in texts["transconductor"].splitlines() if line.startswith("XM6 "))


def test_variant_differs_from_the_plain_cell_only_in_the_divider(texts):
    plain = instances(texts["transconductor"])
    variant = instances(texts["transconductor_q"])
    divider = {name for name in variant if re.match(r"XM[5-8]", name)}
    assert {name: entry for name, entry in plain.items() if name not in divider} == \
           {name: entry for name, entry in variant.items() if name not in divider}


def test_q_from_units_is_near_target(sized):
    split = sized["biquad"]["q_split"]
    ratio = split[1] / split[0] * math.sqrt(sized["biquad"]["c1_half_units"] / sized["biquad"]["c2_half_units"])
    # node A's extra device, CMFB and wiring load and the extraction's excess make up the rest
    # (8.8 percent with 2 x 10 : 2 x 13); the sizing step holds the sum to 0.5 percent
    assert 0.88 * 2.886 < ratio < 2.886


# LOOP BREAK

def test_loop_bench_opens_the_biquad_netlist_at_each_cmfb_output(texts):
    """On the schematic the break moves only the CMFB cells' outputs; every other
    use of cmfba and cmfbb moves to the capacitor side."""
    from tenon_sizer.measure.cmfb_loop import open_copy

    text, moved = open_copy(texts["biquad"])
    assert moved == {"cmfba": 1, "cmfbb": 1}
    biquad = instances(texts["biquad"])
    opened = instances(text)
    assert set(opened) == set(biquad)
    for name, (nodes, model, parameters) in biquad.items():
        expected = [{"cmfba": "ga", "cmfbb": "gb"}.get(node, node) for node in nodes]
        if name in ("XCMA", "XCMB"):
            expected[-1] = {"XCMA": "ca", "XCMB": "cb"}[name]
        assert opened[name] == (expected, model, parameters), name
    assert text.splitlines()[0].split()[-4:] == ["ca", "ga", "cb", "gb"]


def test_bench_controls_follow_the_design(sized):
    low, high = sized["biquad"]["control"]
    ac = (BENCHES / "biquad_ac.sp").read_text()
    controls = re.search(r"set controls = \(([^)]*)\)", ac).group(1).split()
    assert len(controls) >= 9
    assert float(controls[0]) == low and float(controls[-1]) == high
    assert f"set lower = {low:g}" in ac and f"echo \"range {low:g} {high:g}\"" in ac
    cmfb = (BENCHES / "biquad_cmfb.sp").read_text()
    assert re.search(r"set controls = \(([^)]*)\)", cmfb).group(1).split() == [f"{low:g}", "0", f"{high:g}"]
    swing = (BENCHES / "biquad_swing.sp").read_text()
    assert f"set lower = {low:g}" in swing and f"set upper = {high:g}" in swing
    assert f"alterparam vc = {low:g}" in (BENCHES / "mismatch.sp").read_text()


def test_committed_design_has_the_biquad_keys():
    data = json.loads(DESIGN.read_text())
    assert data["biquad"]["c1_half_units"] >= 1 and data["biquad"]["c2_half_units"] >= 1


@pytest.mark.parametrize("change, named", [
    (lambda data: data["biquad"].pop("c1_half_units"), "c1_half_units: missing"),
    (lambda data: data["biquad"].update(q_split=[3, 3]), "q_split"),
    (lambda data: data["biquad"].update(q_split=[1, 9]), "q_split[1]: 9 is above 8"),
    (lambda data: data["biquad"].update(control=[1.2, -1.6]), "control"),
    (lambda data: data["biquad"].update(cmfb_miller_units=2.5), "cmfb_miller_units"),
    (lambda data: data["cmfb"].pop("sense"), "cmfb.sense: missing"),
    (lambda data: data.pop("biquad"), "biquad: missing"),
])
def test_bad_biquad_key_is_named(tmp_path, change, named):
    data = json.loads(DESIGN.read_text())
    change(data)
    path = tmp_path / "biquad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(design.DesignError, match=re.escape(named)):
        design.load(path)


def test_generator_mirror_and_masters_are_arrays_of_the_unit(texts, sized):
    """MP1 and MP2, MP3 and MN3: series chains of parallel units, each chain between its own nets,
    with its group's series and units."""
    generator = sized["bias_generator"]
    lines = [line.split() for line in texts["bias_generator"].splitlines() if line.startswith("XM")]
    for name, group, drain, source in (("MP1", "mirror", "vbp", "vdd"), ("MP2", "mirror", "ref", "vdd"),
                                       ("MP3", "master_p", "vbn", "vdd"), ("MN3", "master_n", "vbn", "vss")):
        array = generator[group]
        chain = [words for words in lines if re.fullmatch(rf"X{name}[A-P]", words[0])]
        assert len(chain) == array["series"], name
        assert chain[0][1] == drain and chain[-1][3] == source, name
        for words in chain:
            assert f"w={array['w']:g}" in words and f"l={array['l']:g}" in words, name
            assert (f"m={array['units']}" in words) == (array["units"] > 1), name
