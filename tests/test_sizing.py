import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tenon_sizer import cli, design
from tenon_sizer.sizing import design_text, manifest_digest, model, operating, rules, size, specification
from tenon_sizer.sizing import bench_side, devices
from tenon_sizer.sizing.devices import SizingError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "biquad.toml"
DESIGN = ROOT / "designs" / "biquad.json"
TABLES = ROOT / "build" / "tables"
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.fixture(scope="module")
def tables():
    return size.load_tables(TABLES)


@pytest.fixture(scope="module")
def sized(tables):
    requirements = specification.load(SPEC)
    result = size.size(requirements, tables)
    result.capacitor["bench_side"] = bench_side(result.capacitor)
    return result


def spec_text(old=None, new=None):
    text = SPEC.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return text


# THE COMMITTED DESIGN

def test_step_reproduces_the_committed_design(sized):
    text = design_text(sized, f"tenon-sizer size specs/biquad.toml", manifest_digest(TABLES))
    assert text == DESIGN.read_text()


def test_design_names_its_command_and_tables_first():
    keys = list(json.loads(DESIGN.read_text()))
    assert keys[:2] == ["command", "tables"]
    assert json.loads(DESIGN.read_text())["tables"] == manifest_digest(TABLES)


def test_benches_follow_the_design():
    biquad = json.loads(DESIGN.read_text())["biquad"]
    low, high = biquad["control"]
    for bench in ("transconductor_ac.sp", "transconductor_thd.sp"):
        text = (ROOT / "benches" / bench).read_text()
        assert f"set controls = ( {low:g} 0 {high:g} )" in text, bench
    assert f".param cint_side={biquad['bench_capacitor_side']}\n" in (ROOT / "benches" / "transconductor_ac.sp").read_text()


def test_budget_meets_the_target(sized):
    worst, total = size.check_budget(sized.budget, sized.requirements)
    assert worst == "ff_cold"
    assert total <= rules.BUDGET_SHARE * sized.requirements.current_budget


def test_every_point_holds_the_frequency(sized):
    assert len(sized.tuning) == 15
    for row in sized.tuning:
        assert row["ratio"] >= 3 and row["f0_min_hz"] <= 8000 <= row["f0_max_hz"], row


# OPERATING POINTS AGAINST NGSPICE

def test_operating_points_against_ngspice(sized, tables, tmp_path, capsys):
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    misses = set(operating.compare(DESIGN, sized, tmp_path, tables))
    listed = operating.read_misses(ROOT / operating.MISSES)
    cured = sorted(listed - misses)
    if cured:
        print("listed misses that now agree within 10%, remove them:", cured)
    assert sorted(misses - listed) == []


def short_circuit_gm(tmp_path, control):
    """Gm of one cell with its outputs held at vcm, from ngspice, at tt."""
    netlists = tmp_path / "netlist"
    from tenon_sizer import netlist

    netlist.build(DESIGN, netlists)
    deck = f"""* short-circuit transconductance
.lib "{LIBRARY}" tt
.include {netlists}/bias_generator.spice
.include {netlists}/transconductor.spice
Vdd vdd 0 3.3
Vcm vcm 0 1.8
Vcp vcp 0 {0.8 + control / 2}
Vcn vcn 0 {0.8 - control / 2}
Xbias vdd 0 vbn vbp bias_generator
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5
Xdut vdd 0 inp inn outp outn vcp vcn vbn vbp vbn transconductor
Vop outp vcm 0
Von outn vcm 0
.control
ac lin 1 1 1
let gm = real(i(vop))
print gm
.endc
.end
"""
    folder = tmp_path / f"gm_{control:+.1f}"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "gm.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"^gm = (\S+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    return abs(float(found.group(1)))


@pytest.mark.parametrize("control", [-1.45, 0.0, 1.3])
def test_predicted_gm_against_ngspice(sized, tmp_path, control):
    """The tuning range rests on Gm = alpha gmi / 2; a second simulation holds it to 10%."""
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    point, bias, cells = sized.evaluation["tt", 27]
    predicted = cells[control].transconductance
    assert predicted == pytest.approx(short_circuit_gm(tmp_path, control), rel=0.10)


# HAND CALCULATIONS

def test_stack_conductance_against_ngspice(tables, tmp_path):
    """A triode stack with 1 mV across it at the pair's source level, read by ngspice."""
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    lengths = json.loads(DESIGN.read_text())["transconductor"]["degeneration"]["lengths"]
    nfet, _ = tables["tt", 27]
    source = 0.33
    predicted = devices.stack_conductance(nfet, 0.42, lengths, 3.3 - source, source)
    nodes = ["d"] + [f"n{index}" for index in range(1, len(lengths))] + ["s"]
    lines = [f"X{index} {nodes[index]} g {nodes[index + 1]} 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={length}"
             for index, length in enumerate(lengths)]
    deck = "\n".join([f'* stack\n.lib "{LIBRARY}" tt', "Vg g 0 3.3", f"Vs s 0 {source}",
                      f"Vd d 0 {source + 1e-3}", *lines, ".control", "op", "let g = -i(vd) / 1e-3", "print g",
                      ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "stack.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.search(r"^g = (\S+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    assert predicted == pytest.approx(float(found.group(1)), rel=0.05)


def test_a_freed_tables_curves_do_not_reach_the_next_table(monkeypatch):
    """CPython hands a freed object's id to the next one, and curves cached by id() gave one
    corner's table another's currents (CI on 138524f). Every id made equal here stands for that
    reuse, so a cache keyed by id() fails at once."""
    from tenon_sizer.gmid.table import Table

    monkeypatch.setattr(devices, "id", lambda value: 1, raising=False)
    first = {}
    for turn in range(4):
        corner = ("tt", "ff")[turn % 2]
        table = Table.load("pfet", corner, 27, TABLES)
        current = devices.Device(table, 2.0, 8.0).current(1.0, 1.0)
        assert current == first.setdefault(corner, current), (turn, corner)
    assert first["ff"] > 1.5 * first["tt"]


def test_offset_against_hand_calculation(sized):
    """sigma(Vt) = A / sqrt(W L) times gm for fold and sink, two sides halved, over Gm."""
    cell = sized.design["transconductor"]
    coefficients = devices.mismatch_coefficients()
    row = next(row for row in sized.offset if (row["corner"], row["temperature"]) == ("tt", 27))
    _, _, cells = sized.evaluation["tt", 27]
    bottom = cells[sized.requirements.control[0]]
    fold = cell["fold"]
    sink = cell["sink"]
    sigma_fold = coefficients["pfet"] / math.sqrt(fold["w"] * fold["l"]) * bottom.groups["fold"]["gm"]
    sigma_sink = coefficients["nfet"] / math.sqrt(sink["w"] * sink["l"]) * bottom.groups["sink"]["gm"]
    by_hand = math.hypot(sigma_fold, sigma_sink) / math.sqrt(2) / bottom.transconductance
    assert row["sigma_v"] == pytest.approx(by_hand, rel=1e-6)
    assert coefficients == {"nfet": pytest.approx(8.2e-3), "pfet": pytest.approx(12e-3)}


def test_half_counts_hold_the_ratio_best(sized):
    """One half unit more or less on C1 moves Q off further than the chosen count."""
    chosen = sized.capacitor
    error = size.effective_ratio(sized.evaluation, sized.requirements, size.capacitor_coefficients(), chosen)
    assert abs(error) <= 0.005
    for step in (-1, 1):
        other = dict(chosen, c1_units=chosen["c1_units"] + 2 * step)
        worse = size.effective_ratio(sized.evaluation, sized.requirements, size.capacitor_coefficients(), other)
        assert abs(worse) > abs(error)
    assert chosen["c1_units"] == 2 * chosen["c1_half_units"] and chosen["c2_units"] == 2 * chosen["c2_half_units"]


def test_cmfb_supply_is_four_tails(sized, tables):
    point = size.signoff_point(tables, sized.requirements, "tt", 27)
    bias = model.generator(point, sized.design)
    cmfb = model.cmfb(point, sized.design, bias, sized.requirements.vcm)
    tail = model._device(point, sized.design["cmfb"]["tail"]).current(bias.vgs_n, 0.6)
    assert cmfb.supply == pytest.approx(4 * cmfb.tail)
    assert cmfb.tail == pytest.approx(tail, rel=0.1)


def test_unit_ratio_term(sized):
    units = sized.capacitor["c1_units"] / sized.capacitor["c2_units"]
    assert sized.q_budget[0]["unit_ratio"] == pytest.approx(3 * math.sqrt(units) / 2.886 - 1)


def q_row(unit_ratio, loading, extraction=0.0):
    return {"corner": "tt", "temperature": 27, "unit_ratio": unit_ratio, "node_loading": loading,
            "extraction": extraction}


@pytest.mark.parametrize("unit_ratio, loading", [(0.0051, 0.0), (0.0, -0.0051), (-0.02, 0.014)])
def test_ratio_just_past_half_a_percent_fails(unit_ratio, loading):
    with pytest.raises(SizingError, match="Q ratio"):
        size.check_ratio([q_row(unit_ratio, loading)])


def test_ratio_just_inside_passes():
    assert size.check_ratio([q_row(-0.02, 0.0163)]) == pytest.approx(0.98 * 1.0163 - 1)


@pytest.mark.parametrize("extraction, passes", [(0.0441, True), (0.0445, False)])
def test_extraction_excess_counts_in_the_ratio(extraction, passes):
    row = q_row(-0.04, 0.0025, extraction)
    if passes:
        assert size.check_ratio([row]) == pytest.approx(0.96 * 1.0025 * (1 + extraction) - 1)
    else:
        with pytest.raises(SizingError, match="Q ratio"):
            size.check_ratio([row])


def test_capacitor_unit_against_kit_formula():
    typical = devices.capacitor_coefficients()["typical"]
    assert devices.mim_capacitance(4.0, typical) == pytest.approx(2e-15 * 4.15 ** 2)


# CHECKS AT THEIR LIMITS

def budget(tt, ff):
    return [{"part": "Gm1", "branch": "x", "corner": "tt", "current_a": tt},
            {"part": "Gm1", "branch": "x", "corner": "ff_cold", "current_a": ff}]


def test_budget_just_past_the_target_fails(sized):
    requirements = sized.requirements
    with pytest.raises(SizingError, match=r"current budget too small: .* 8\.00 uA at ff_cold"):
        size.check_budget(budget(4e-6, 8.001e-6), requirements)
    assert size.check_budget(budget(4e-6, 7.999e-6), requirements)[0] == "ff_cold"


@pytest.mark.parametrize("tt, ff, worst", [(4e-6, 7e-6, "ff_cold"), (7.5e-6, 7e-6, "tt")])
def test_budget_worst_in_both_orders(sized, tt, ff, worst):
    assert size.check_budget(budget(tt, ff), sized.requirements)[0] == worst


def tuning_rows(ratio_at_fs):
    rows = [{"corner": "tt", "temperature": 27, "f0_min_hz": 4000.0, "f0_max_hz": 16000.0, "ratio": 4.0},
            {"corner": "fs", "temperature": 27, "f0_min_hz": 8000.0 / 1.5, "f0_max_hz": 8000.0 / 1.5 * ratio_at_fs,
             "ratio": ratio_at_fs}]
    return rows


def test_range_just_short_of_three_fails(sized):
    with pytest.raises(SizingError, match=r"2\.999:1 at fs 27 C"):
        size.check_tuning(tuning_rows(2.999), sized.requirements)
    size.check_tuning(tuning_rows(3.001), sized.requirements)


def test_range_that_misses_the_frequency_fails(sized):
    rows = [{"corner": "ff", "temperature": -40, "f0_min_hz": 8001.0, "f0_max_hz": 30000.0, "ratio": 3.75}]
    with pytest.raises(SizingError, match="misses 8000 Hz"):
        size.check_tuning(rows, sized.requirements)


def headroom_row(group, margin, gated=True):
    return {"corner": "ff", "temperature": -40, "vdd": 3.6, "group": group, "vds": 0.1 + margin,
            "vdsat": 0.1, "margin": margin, "gated": gated}


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_names_the_worst_in_both_orders(order):
    rows = [headroom_row("tail", -0.02), headroom_row("sink", -0.05)][::order]
    with pytest.raises(SizingError, match="headroom: sink"):
        size.check_headroom(rows)


def test_headroom_just_inside_passes_and_printed_rows_do_not_gate():
    size.check_headroom([headroom_row("tail", 0.0005), headroom_row("fold", -0.1, gated=False)])
    with pytest.raises(SizingError, match="headroom: tail"):
        size.check_headroom([headroom_row("tail", -0.0005)])


# BAD INPUT

def run_step(tmp_path, spec=None, tables=TABLES):
    path = tmp_path / "spec.toml"
    path.write_text(spec if spec is not None else spec_text())
    out = tmp_path / "out" / "biquad.json"
    budget_csv = tmp_path / "out" / "budget.csv"
    status = cli.main(["size", str(path), "--tables", str(tables), "--out", str(out), "--budget", str(budget_csv),
                       "--no-operating-point"])
    return status, out, budget_csv


@pytest.mark.parametrize("old, new, named", [
    ("centre = 0.8\n", "", r"tuning\.centre: missing"),
    ("ratio = 3.0", "ratio = \"three\"", r"tuning\.ratio: expected a positive number"),
    ("control = [-1.45, 1.3]", "control = [1.3, -1.45]", r"tuning\.control: expected two rising numbers"),
    ('kit = "sky130"', 'kit = "nokit"', r"unknown kit 'nokit'"),
    ('nfet = "sky130_fd_pr__nfet_g5v0d10v5"', 'nfet = "sky130_fd_pr__nfet_01v8"', r"process\.nfet: unknown device"),
    ("[signal]", "[signal", r"not valid TOML"),
])
def test_bad_specification_stops_the_step(tmp_path, capsys, old, new, named):
    status, out, budget_csv = run_step(tmp_path, spec_text(old, new))
    error = capsys.readouterr().err.strip()
    assert status == 1
    assert len(error.splitlines()) == 1 and re.search(named, error), error
    assert not out.exists() and not budget_csv.exists()


def test_missing_tables_stop_the_step(tmp_path, capsys):
    status, out, _ = run_step(tmp_path, tables=tmp_path / "absent")
    error = capsys.readouterr().err.strip()
    assert status == 1 and "build the tables first" in error and len(error.splitlines()) == 1
    assert not out.exists()


def test_damaged_table_stops_the_step(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.iterdir():
        (folder / path.name).symlink_to(path)
    (folder / "pfet_sf_125.npz").unlink()
    (folder / "pfet_sf_125.npz").write_bytes(b"not a table")
    status, out, _ = run_step(tmp_path, tables=folder)
    error = capsys.readouterr().err.strip()
    assert status == 1 and "pfet_sf_125.npz" in error and len(error.splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("old, new, named", [
    ("current_budget = 10.0e-6", "current_budget = 9.5e-6", r"current budget too small: the biquad takes 7\.67 uA"),
    ("ratio = 3.0", "ratio = 40.0", r"tuning range too wide to reach: \d+\.\d+:1 at"),
])
def test_specification_that_cannot_close_stops_the_step(tmp_path, capsys, old, new, named):
    status, out, budget_csv = run_step(tmp_path, spec_text(old, new))
    error = capsys.readouterr().err.strip()
    assert status == 1
    assert len(error.splitlines()) == 1 and re.search(named, error), error
    assert not out.exists() and not budget_csv.exists()


def test_failing_run_leaves_the_design_untouched(tmp_path, capsys):
    out = tmp_path / "biquad.json"
    out.write_text("committed\n")
    path = tmp_path / "spec.toml"
    path.write_text(spec_text("centre = 0.8\n", ""))
    assert cli.main(["size", str(path), "--out", str(out), "--no-operating-point"]) == 1
    assert out.read_text() == "committed\n"


def test_garbled_manifest_fails(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "manifest.json").write_text("{not json")
    with pytest.raises(SizingError, match="not valid JSON"):
        manifest_digest(folder)


def test_committed_design_loads():
    sized_design = design.load(DESIGN)
    assert sized_design["bias_generator"]["reference"]["series"] == rules.PAIR_HALVES * rules.GENERATOR_DIVIDE


def test_misses_list_reads_and_rejects_a_garbled_line(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# comment\ntt fold id\n\nff sink gds  # note\n")
    assert operating.read_misses(listed) == {("tt", "fold", "id"), ("ff", "sink", "gds")}
    listed.write_text("tt fold\n")
    with pytest.raises(ValueError):
        operating.read_misses(listed)
    with pytest.raises(OSError):
        operating.read_misses(tmp_path / "absent.txt")


# UNIT CHOICE

def candidate(error, c1, c2, side):
    return (error, c1, c2, {"unit_side": side})


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_array_wins_inside_half_the_tolerance(order):
    small = candidate(0.0024, 11, 13, 3.4)
    large = candidate(-0.0001, 17, 20, 3.05)
    assert size.pick_units([small, large][::order]) is small


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_wins_once_outside_half_the_tolerance(order):
    small = candidate(0.0026, 11, 13, 3.4)
    large = candidate(-0.0001, 17, 20, 3.05)
    assert size.pick_units([small, large][::order]) is large


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_wins_when_none_is_close(order):
    first = candidate(0.004, 8, 10, 3.85)
    second = candidate(-0.003, 16, 19, 3.05)
    assert size.pick_units([first, second][::order]) is second


@pytest.mark.parametrize("order", [1, -1])
def test_unit_under_the_least_side_never_wins(order):
    under = candidate(0.0, 14, 19, rules.UNIT_SIDE_LEAST - 0.05)
    over = candidate(0.0024, 8, 11, rules.UNIT_SIDE_LEAST)
    assert size.pick_units([under, over][::order]) is over


def test_only_units_under_the_least_side_fail():
    with pytest.raises(SizingError, match="no capacitor unit of 3 um or more"):
        size.pick_units([candidate(0.0, 14, 19, rules.UNIT_SIDE_LEAST - 0.05)])


def test_no_candidate_fails():
    with pytest.raises(SizingError, match="no capacitor unit counts"):
        size.pick_units([])


def test_generator_array_against_one_unit_in_ngspice(tmp_path):
    """The generator's mirror array of 3/8 um units at one VSG carries within 8% of one unit in ngspice
    (5.7% less for 2 x 2 at 1.15 V): the chain's upper devices sit above vdd's body."""
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    array = json.loads(DESIGN.read_text())["bias_generator"]["mirror"]
    w, l, series, units = array["w"], array["l"], array["series"], array["units"]
    vsg = vsd = 1.15
    nodes = ["d"] + [f"n{index}" for index in range(1, series)] + ["vdd"]
    lines = [f"XA{index} {nodes[index]} g {nodes[index + 1]} vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} m={units}"
             for index in range(series)]
    lines.append(f"XU u g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}")
    deck = "\n".join([f'* array\n.lib "{LIBRARY}" tt', "Vdd vdd 0 3.3", f"Vg g 0 {3.3 - vsg}", f"Vd d 0 {3.3 - vsd}",
                      f"Vu u 0 {3.3 - vsd}", *lines, ".control", "op", "print -i(vd)", "print -i(vu)", ".endc", ".end",
                      ""])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "array.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "array.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^-i\((v[du])\) = (\S+)", result.stdout, re.M))
    assert set(found) == {"vd", "vu"}, result.stdout + result.stderr
    chain, unit = abs(float(found["vd"])), abs(float(found["vu"]))
    assert unit * (units / series) * 0.92 < chain < unit * (units / series)


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_bypass_over_tail_from_the_generator(tmp_path, corner):
    """The committed generator with one bypass (3 units of 3/8 um at 2.0 V) and one tail (3 units at
    1.0 V) on its vbp and vbn: the doubled array MP3 over two units of MN3 puts the bypass at 1.004 of
    the tail at tt and 1.007 at sf, as the single array over one unit did (rules.MASTER_P_ARRAY)."""
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    from tenon_sizer import netlist
    netlist.build(DESIGN, tmp_path / "netlist")
    unit = rules.MIRROR_UNIT
    deck = "\n".join([f'* bypass over tail\n.lib "{LIBRARY}" {corner}', ".temp 27",
                      f".include {tmp_path}/netlist/bias_generator.spice", "Vdd vdd 0 3.3",
                      "Xbias vdd 0 vbn vbp bias_generator",
                      f"XB db vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={unit['w']} l={unit['l']} m=3", "VB db 0 2.0",
                      f"XT dt vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={unit['w']} l={unit['l']} m=3", "VT dt 0 1.0",
                      ".control", "op", "print i(vb)", "print i(vt)", ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "ratio.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^i\((v[bt])\) = (\S+)", result.stdout, re.M))
    assert set(found) == {"vb", "vt"}, result.stdout + result.stderr
    ratio = abs(float(found["vb"])) / abs(float(found["vt"]))
    assert ratio == pytest.approx({"tt": 1.004, "sf": 1.007}[corner], abs=0.003)
