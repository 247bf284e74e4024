import ast
import hashlib
import math
import os
import re
import shutil
import statistics
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from tenon_sizer import spice
from tenon_sizer.sizing import currents, mismatch, rules, size, specification
from tenon_sizer.sizing.devices import SizingError, mismatch_coefficients

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "biquad.toml"
DESIGN = ROOT / "designs" / "biquad.json"
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases" / "mismatch_budget_mc.txt"
MONTE_CARLO = ROOT / "doc" / "monte_carlo.md"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined"
GLOBAL = KIT / "continuous" / "models_global.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def kit_coefficient(kind):
    """The kit's threshold matching constant of a device, read with one plain pattern from models_global.spice."""
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_g5v0d10v5\s*=\s*([0-9.eE+-]+)", GLOBAL.read_text())
    return float(found.group(1))


# KIT COEFFICIENTS

@pytest.mark.parametrize("kind, w, l, mult", [("nfet", 0.42, 10, 1), ("nfet", 3, 8, 3), ("pfet", 3, 8, 1),
                                              ("pfet", 6.58, 12, 1)])
def test_single_device_sigma_against_the_kit_coefficient(kind, w, l, mult):
    vth, beta = mismatch.device_sigma(kind, w, l, mult)
    assert vth == pytest.approx(kit_coefficient(kind) / math.sqrt(w * l * mult), rel=1e-9)
    assert beta == 0.0


def test_existing_offset_coefficients_agree():
    """The offset budget's coefficients (sw_mm_vth0 alone) are the whole threshold mismatch of this kit."""
    for kind, coefficient in mismatch_coefficients().items():
        assert mismatch.device_sigma(kind, 1.0, 1.0)[0] == pytest.approx(coefficient, rel=1e-9)


def test_kit_description_names_one_draw_and_no_current_factor():
    lines = mismatch.describe_kit()
    assert any(line.startswith("nfet: delvto has 1 AGAUSS draw(s) of 8.20 mV um") for line in lines)
    assert all("no current-factor mismatch (deltox commented out)" in line for line in lines)


def monte_carlo_deck(count):
    header = mismatch.library_header("tt", "nom").replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    assert ".param MC_MM_SWITCH=1" in header
    lines = ["* one device's threshold over many instances, each its own mismatch draw", header,
             ".option seed=7", "Vg g 0 1.5", "Vd d 0 1.5"]
    prints = []
    for index in range(count):
        lines += [f"Xn{index} d g 0 0 {NFET} w=0.42 l=10", f"Xm{index} d g 0 0 {NFET} w=3 l=8 m=3",
                  f"Xp{index} 0 0 d d {PFET} w=3 l=8"]
        prints.append(f"print @m.xn{index}.m{NFET}[vth] @m.xm{index}.m{NFET}[vth] @m.xp{index}.m{PFET}[vth]")
    return "\n".join(lines + [".control", "op"] + prints + [".endc", ".end"]) + "\n"


def test_single_device_monte_carlo_against_the_budget(tmp_path):
    """200 instances of each device with the kit's mismatch switch on, as signoff's mismatch runs
    write it; sigma of 200 samples is good to about 5%, so 15% holds it at three of those. An m=3
    instance is one draw: the kit divides by sqrt(l w mult), and m is not mult."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    output = spice.run(monte_carlo_deck(200), tmp_path, "devices.sp")
    for prefix, kind, w, l, mult in (("xn", "nfet", 0.42, 10, 1), ("xm", "nfet", 3, 8, 1), ("xp", "pfet", 3, 8, 1)):
        values = [float(value) for value in re.findall(rf"@m\.{prefix}\d+\.\S+\[vth\] = (\S+)", output)]
        assert len(values) == 200
        expected = kit_coefficient(kind) / math.sqrt(w * l * mult)
        assert expected == pytest.approx(mismatch.device_sigma(kind, w, l, mult)[0])
        assert statistics.pstdev(values) == pytest.approx(expected, rel=0.15), prefix


# A KIT THAT IS NOT THE ONE

def fake_kit(tmp_path, monkeypatch, global_edit=None, fet_edit=None):
    combined = tmp_path / "pdk" / "sky130A/libs.tech/combined"
    (combined / "continuous").mkdir(parents=True)
    shutil.copy(KIT / "sky130.lib.spice", combined / "sky130.lib.spice")
    shutil.copy(KIT / "continuous" / "parameters_fet_tt.spice", combined / "continuous")
    text = GLOBAL.read_text()
    if global_edit:
        old, new = global_edit
        assert old in text
        text = text.replace(old, new, 1)
    (combined / "continuous" / "models_global.spice").write_text(text)
    fet = (KIT / "continuous" / "models_fet.spice").read_text()
    blocks = "\n".join(mismatch._subckt(fet, device) for device in (NFET, PFET)) + "\n"
    if fet_edit:
        old, new = fet_edit
        assert old in blocks
        blocks = blocks.replace(old, new, 1)
    (combined / "continuous" / "models_fet.spice").write_text(blocks)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_fake_kit_with_the_real_files_reads_the_same(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    assert mismatch.device_sigma("nfet", 0.42, 10) == pytest.approx((0.0082 / math.sqrt(4.2), 0.0))


@pytest.mark.parametrize("edit, named", [
    (("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT, data 11.6/sqrt(2)\n", ""),
     r"sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 is not defined"),
    (("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2x-03"),
     r"sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = '8.2x-03' is not an expression"),
    (("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = {1.2e-2*}"),
     r"sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = '1.2e-2\*' is not an expression"),
])
def test_missing_or_garbled_global_coefficient_fails(tmp_path, monkeypatch, edit, named):
    fake_kit(tmp_path, monkeypatch, global_edit=edit)
    with pytest.raises(SizingError, match=named):
        mismatch.kit_mismatch()


@pytest.mark.parametrize("edit, named", [
    (("+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "}"),
     "delvto carries no AGAUSS mismatch term"),
    (("*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n* + mulvsat = sw_vsat_sky130_fd_pr__nfet_g5v0d10v5",
      "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n+ mulvsat = {1+0.01*AGAUSS(0,1.0,1)}"),
     "mulvsat carries mismatch that the budget does not model"),
    (("*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "*AGAUSS(0,1.0,1/sqrt(l*w*mult)}"), "is not an expression"),
])
def test_garbled_device_mismatch_fails(tmp_path, monkeypatch, edit, named):
    fake_kit(tmp_path, monkeypatch, fet_edit=edit)
    with pytest.raises(SizingError, match=named):
        mismatch.kit_mismatch()


def test_a_second_draw_in_swx_vth_adds_in_quadrature(tmp_path, monkeypatch):
    """The form in which the nfet's swx_vth carries a draw of its own, which delvto scales by its W/L
    factor and to which it adds its own draw."""
    fake_kit(tmp_path, monkeypatch, fet_edit=(
        "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc}",
        "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor"
        "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc}"))
    w, l = 0.42, 10.0
    factor = (0.10 * 8 / l + 0.90) * (0.045 * 7 / w + 0.955) * (-0.0007 * 56 / (l * w) + 1.0007)
    one = 0.0082 / math.sqrt(w * l)
    assert mismatch.device_sigma("nfet", w, l)[0] == pytest.approx(one * math.hypot(1.0, factor), rel=1e-9)
    assert mismatch.device_sigma("pfet", w, l)[0] == pytest.approx(0.012 / math.sqrt(w * l), rel=1e-9)


def test_an_active_oxide_draw_is_a_current_factor(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, fet_edit=(
        "* + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom) + sw_tox_hv_mc + sw_mm_tox_hv * mismatch_factor"
        "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
        "+ deltox = {sw_mm_tox_hv*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"))
    assert mismatch.device_sigma("nfet", 2.0, 2.0)[1] == pytest.approx(5.8e-3 / 2.0, rel=1e-9)


def test_a_kit_named_nokit_fails():
    with pytest.raises(SizingError, match=r"unknown kit 'nokit'"):
        mismatch.kit_mismatch("nokit")
    with pytest.raises(SizingError, match=r"unknown kit 'nokit'"):
        mismatch.device_sigma("nfet", 1, 1, kit_name="nokit")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")
    with pytest.raises(SizingError, match="no model library"):
        mismatch.kit_mismatch()


# GATES

def fake_sized(bottom=7000.0, top=10500.0, supply=7.7e-6, q=2.93):
    requirements = SimpleNamespace(frequency=8000.0, current_budget=10e-6, q=2.886)
    q_budget = [{"corner": "tt", "temperature": -40, "total": 0.5},
                {"corner": "tt", "temperature": 27, "total": q / 2.886 - 1}]
    tuning = [{"corner": "ff", "temperature": -40, "f0_min_hz": bottom / rules.BOTTOM_READS_LOW, "f0_max_hz": 2e4},
              {"corner": "ss", "temperature": 125, "f0_min_hz": 1e3, "f0_max_hz": top}]
    budget = [{"part": "x", "branch": "y", "corner": "ff_cold", "current_a": supply},
              {"part": "x", "branch": "y", "corner": "tt", "current_a": supply / 2}]
    return SimpleNamespace(requirements=requirements, tuning=tuning, budget=budget, q_budget=q_budget)


NOMINAL = {"cm_a": 0.004, "cm_b": -0.002, "q_8k": 2.75}
TARGETS = ["bias current sigma/mean", "range bottom mean + 3.9 sigma", "range top mean - 3.9 sigma",
           "supply mean + 3.9 sigma", "Q sigma/mean at 8 kHz", "Q mean + 3.9 sigma", "Q mean - 3.9 sigma",
           "node A offset at the bottom, 3 sigma", "node B offset at the bottom, 3 sigma",
           "node A common mode |mean| + 3.9 sigma from vcm", "node B common mode |mean| + 3.9 sigma from vcm"]


# a Q mean near one end of the window, so that this end binds before the 1.8% sigma target
Q_MEANS = {"Q mean + 3.9 sigma": 3.05, "Q mean - 3.9 sigma": 2.70}


def rows_with(name, scale, figure=None):
    """Rows with every figure at zero sigma but one target's, put at scale times the sigma that
    just meets it."""
    sized = fake_sized(q=Q_MEANS.get(name, 2.93))
    zero = {figure: 0.0 for figure, *_ in mismatch.FIGURES}
    allowed = {row["name"]: (row["figure"], row["allowed"]) for row in mismatch.target_rows(zero, NOMINAL, sized)}
    totals = dict(zero)
    key, value = allowed[name]
    totals[figure or key] = scale * value
    return mismatch.target_rows(totals, NOMINAL, sized)


@pytest.mark.parametrize("name", TARGETS)
def test_target_just_past_its_bound_stops_the_step(name):
    mismatch.check(rows_with(name, 1 - 1e-6))
    with pytest.raises(SizingError, match=re.escape(f"mismatch budget: {name} is")):
        mismatch.check(rows_with(name, 1 + 1e-6))


def test_bias_target_gates_the_larger_of_its_corners():
    rows = rows_with("bias current sigma/mean", 1 + 1e-6, figure="bias_ff")
    with pytest.raises(SizingError, match="bias current sigma/mean is 4.00% at ff_cold, over 4.00%"):
        mismatch.check(rows)


def test_the_f0_stretch_target_is_printed_and_not_gated():
    rows = rows_with("f0 sigma/mean at the 8 kHz control", 3.0)
    row = next(row for row in rows if row["stretch"])
    assert mismatch.missed(row) and row["value"] == pytest.approx(0.06)
    assert mismatch.check(rows) == []


def test_advisory_returns_the_misses_and_the_worst_names_the_step():
    sized = fake_sized()
    totals = {figure: 0.0 for figure, *_ in mismatch.FIGURES}
    totals.update(q_8k=0.02, bias_tt=0.10)
    rows = mismatch.target_rows(totals, NOMINAL, sized)
    assert [row["name"] for row in mismatch.check(rows, advisory=True)] == [
        "bias current sigma/mean", "Q sigma/mean at 8 kHz"]
    with pytest.raises(SizingError, match=r"bias current sigma/mean is 10.00% at tt, over 4.00%; 1 more"):
        mismatch.check(rows)


def test_means_of_the_range_and_supply_come_from_the_model():
    sized = fake_sized(bottom=7000.0, top=10500.0, supply=7.7e-6)
    totals = {figure: 0.0 for figure, *_ in mismatch.FIGURES}
    totals.update(bottom_ff=0.02, top_ss=0.05, supply_ff=0.1)
    rows = {row["name"]: row for row in mismatch.target_rows(totals, NOMINAL, sized)}
    assert rows["range bottom mean + 3.9 sigma"]["value"] == pytest.approx(7000 * 1.078)
    assert rows["range top mean - 3.9 sigma"]["value"] == pytest.approx(10500 * 0.805)
    assert rows["supply mean + 3.9 sigma"]["value"] == pytest.approx(7.7e-6 * 1.39)
    assert rows["node A common mode |mean| + 3.9 sigma from vcm"]["value"] == pytest.approx(0.004)
    # Q's mean is the step's model at tt 27 C, not the schematic's 2.75 or the cold point
    assert rows["Q mean + 3.9 sigma"]["value"] == pytest.approx(2.93)
    assert rows["Q mean + 3.9 sigma"]["bound"] == pytest.approx(3.1746)
    assert rows["Q mean - 3.9 sigma"]["bound"] == pytest.approx(2.5974)


def spread_rows(**shares):
    """Rows with every figure at zero sigma but the named ones, each at that share of the sigma that
    puts the row exactly 3.9 sigma inside its bound."""
    sized = fake_sized()
    zero = {figure: 0.0 for figure, *_ in mismatch.FIGURES}
    allowed = {row["figure"]: row["allowed"] for row in mismatch.target_rows(zero, NOMINAL, sized)
               if row["name"].endswith("3.9 sigma") or "3.9 sigma from" in row["name"]}
    totals = dict(zero, **{figure: share * allowed[figure] for figure, share in shares.items()})
    return mismatch.target_rows(totals, NOMINAL, sized)


def test_spread_rows_are_held_at_3_9_sigma_not_3():
    # bottom at 7000 Hz: 3 sigma of 4% meets 8 kHz (7840 Hz), 3.9 sigma of it does not (8092 Hz)
    sized = fake_sized()
    totals = {figure: 0.0 for figure, *_ in mismatch.FIGURES}
    totals["bottom_ff"] = 0.04
    with pytest.raises(SizingError, match="range bottom mean \\+ 3.9 sigma is 8092 Hz at ff_cold, over 8000 Hz"):
        mismatch.check(mismatch.target_rows(totals, NOMINAL, sized))
    assert mismatch.check(spread_rows(bottom_ff=1 - 1e-6)) == []
    with pytest.raises(SizingError, match="range bottom mean"):
        mismatch.check(spread_rows(bottom_ff=1 + 1e-6))


@pytest.mark.parametrize("first, second", [("bottom_ff", "cm_b"), ("cm_b", "bottom_ff")])
def test_two_spread_misses_name_the_larger_in_both_orders(first, second):
    names = {"bottom_ff": "range bottom mean + 3.9 sigma", "cm_b": "node B common mode |mean| + 3.9 sigma from vcm"}
    assert mismatch.check(spread_rows(**{first: 1 - 1e-6, second: 1 - 1e-6})) == []
    rows = spread_rows(**{first: 1.5, second: 1 + 1e-6})
    assert [row["name"] for row in mismatch.check(rows, advisory=True)] == [
        names["bottom_ff"], names["cm_b"]]
    with pytest.raises(SizingError, match=re.escape(names[first] + " is") + ".*; 1 more target"):
        mismatch.check(rows)


def imported_names(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            names.add((node.module or "").split(".")[-1])
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[-1] for alias in node.names)
    return names


@pytest.mark.parametrize("module, other", [("mismatch", "size"), ("size", "mismatch")])
def test_the_budget_and_the_step_do_not_import_each_other(module, other):
    assert other not in imported_names(ROOT / "tenon_sizer" / "sizing" / f"{module}.py")


# SHARES AND AREAS

@pytest.mark.parametrize("order", [("small", "large", "middle"), ("large", "middle", "small"),
                                   ("middle", "small", "large")])
def test_largest_share_from_unequal_groups_in_any_order(order):
    values = {"small": 1.0, "middle": 3.0, "large": 6.0}
    name, share = mismatch.largest_share({key: values[key] for key in order})
    assert name == "large" and share == pytest.approx(0.6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_equal_shares_go_to_the_first_name(order):
    assert mismatch.largest_share({key: 2.0 for key in order}) == ("a", pytest.approx(0.5))


def test_no_group_fails():
    with pytest.raises(SizingError):
        mismatch.largest_share({})


def test_needed_areas_against_the_closed_form():
    """Without floors area_g = sqrt(k_g) sum sqrt(k) / allowed; a group that needs less keeps its area."""
    variances, areas = {"a": 4.0, "b": 1.0}, {"a": 1.0, "b": 1.0}
    needed = mismatch.needed_areas(variances, areas, 1.0)
    assert needed["a"] == pytest.approx(2 * 3) and needed["b"] == pytest.approx(1 * 3)
    assert sum(variances[g] * areas[g] / needed[g] for g in needed) == pytest.approx(1.0)
    needed = mismatch.needed_areas({"a": 4.0, "b": 0.01}, {"a": 1.0, "b": 10.0}, 1.0)
    assert needed["b"] == 10.0
    assert 4.0 / needed["a"] + 0.01 * 10.0 / 10.0 == pytest.approx(1.0)
    assert mismatch.needed_areas(variances, areas, 10.0) == areas
    assert mismatch.needed_areas(variances, areas, -1.0) == {"a": None, "b": None}


def test_fit_recovers_an_ideal_bandpass():
    f0, q = 8123.0, 2.9
    frequencies = [6800.0, 7500.0, 8100.0, 8800.0, 9500.0]
    inverse = [complex(1.3, 1.3 * q * (f / f0 - f0 / f)) for f in frequencies]
    assert mismatch.fit_f0_q(frequencies, inverse) == (pytest.approx(f0), pytest.approx(q))


def test_shifted_netlists_move_only_the_first_side():
    texts = {"transconductor": ".subckt transconductor a\n"
                               "XM17 f1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.58 l=12\n"
                               "XM18 f2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.58 l=12\n.ends transconductor\n",
             "biquad": ".subckt biquad a\nXGM2 a transconductor\nXGM3 a transconductor\n.ends biquad\n"}
    saved = mismatch.GROUPS
    try:
        mismatch.GROUPS = (mismatch.Group("fold", ("transconductor",), r"XM17", 2, "fold"),)
        out, runs = mismatch.shifted_netlists(texts)
    finally:
        mismatch.GROUPS = saved
    lines = out["transconductor"].splitlines()
    assert lines[1].split()[2] == "vbp__sh_fold_0" and lines[2].split()[2] == "vbp"
    assert lines[3] == "Vsh_fold_0 vbp__sh_fold_0 vbp dc 0"
    assert [run.instance for run in runs] == ["xgm2", "xgm3"]
    assert runs[0].sources == ["v.xdut.xgm2.vsh_fold_0"]
    assert runs[0].sigma == pytest.approx(0.012 / math.sqrt(6.58 * 12))


# THE COMMITTED DESIGN

@pytest.fixture(scope="module")
def budget(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    requirements = specification.load(SPEC)
    sized = size.size(requirements, size.load_tables(TABLES))
    start = time.monotonic()
    result = mismatch.budget(sized, DESIGN.read_text(), tmp_path_factory.mktemp("mismatch"))
    result.seconds = time.monotonic() - start
    result.sized = sized
    return result


def test_budget_runs_within_its_count(budget):
    # held by the number of perturbed points, which sets its cost, not by the seconds of a loaded machine
    print(f"mismatch budget: {len(budget.runs)} perturbed points in {budget.seconds:.1f} s")
    assert len(budget.runs) <= 100


def test_budget_trims_the_control_and_reads_the_schematic(budget):
    assert budget.nominal["f0_8k"] == pytest.approx(8000, rel=0.005)
    # the step's own operating-point tolerance (operating.TOLERANCE)
    assert budget.nominal["supply_tt"] == pytest.approx(currents.budget_totals(budget.sized.budget)["tt"], rel=0.10)


def test_budget_control_against_biquad_ac(budget):
    # biquad_ac's vc_8k on the committed design's schematic at tt: -0.3043 V
    # (signoff sim signoff/biquad.toml biquad_ac --corner tt --schematic)
    assert budget.control == pytest.approx(-0.304, abs=0.02)


def test_generator_mirror_sets_the_bias_current(budget):
    """The beta multiplier's pfet mirror carries most of the bias current's spread, as the earlier
    perturbed budget of the generator found (doc/biquad.md)."""
    name, share = mismatch.largest_share(budget.contributions["bias_tt"])
    assert name.startswith("generator mirror") and share > 0.4


def mc_cases():
    cases = []
    for line in CASES.read_text().splitlines():
        line = line.split("#", 1)[0].split()
        if line:
            name, figure, sigma, samples, *source = line
            miss = source[-1] == "miss"
            cases.append((name, figure, float(sigma), int(samples), miss))
    return cases


def test_case_file_follows_the_monte_carlo_report():
    text = MONTE_CARLO.read_text()
    tables = text.split("## ")
    figures = {}
    for part in tables:
        samples = 300 if part.startswith("300 samples") else 30 if part.startswith("The sign-off") else None
        for match in re.finditer(r"^\| (\w+) \| (\S+) \| (\S+) \| (\S+)%", part, re.M):
            figures[match.group(1), samples] = (float(match.group(2)), float(match.group(3)))
    for name, figure, sigma, samples, _ in mc_cases():
        if name in ("f0", "q", "idd"):
            mean, spread = figures[{"f0": "f0_hz", "q": "q", "idd": "idd_ua"}[name], samples]
            assert sigma == pytest.approx(spread / mean, abs=1e-4), (name, samples)
        elif name == "node":
            mean, spread = figures["node_offset_mv", samples]
            assert sigma == pytest.approx(math.hypot(mean, spread) / 1e3, abs=1e-4), samples


def mc_design():
    return re.search(r"^# design (\w+)", CASES.read_text(), re.M).group(1)


@pytest.mark.parametrize("case", mc_cases(), ids=lambda case: f"{case[0]}-{case[3]}")
def test_budget_against_the_monte_carlo(budget, case):
    name, figure, sigma, samples, miss = case
    digest = hashlib.sha256(DESIGN.read_bytes()).hexdigest()[:16]
    if digest != mc_design():
        pytest.fail(f"the Monte Carlo figures are of design {mc_design()}, not {digest}: rerun make mc300 and "
                    f"update {CASES.name} and doc/sizing.md")
    ratio = budget.totals[figure] / sigma
    print(f"{name} ({samples} samples): budget {budget.totals[figure]:.4g} against {sigma:.4g}, {ratio - 1:+.0%}")
    assert (abs(ratio - 1) > 0.30) == miss, "update the miss column and doc/sizing.md"


def test_todays_design_stops_the_step(budget):
    with pytest.raises(SizingError, match=r"^mismatch budget: .* is .* over .*; \d+ more target\(s\) missed$"):
        mismatch.check(budget.rows)
    # the nodes' offset at the bottom is out of reach of area (doc/sizing.md); the other misses of
    # the committed design are listed there and move as the design is resized
    failing = {row["name"] for row in mismatch.check(budget.rows, advisory=True)}
    assert "node B offset at the bottom, 3 sigma" in failing


def test_report_prints_every_group_and_target(budget, capsys):
    from tenon_sizer.sizing import table
    mismatch.report(budget, table)
    out = capsys.readouterr().out
    for group in mismatch.GROUPS:
        assert f"\n{group.name} " in out
    for row in budget.rows:
        assert row["name"] in out


@pytest.mark.parametrize("advisory", [False, True])
def test_step_stops_on_a_miss_and_writes_nothing_unless_advisory(budget, monkeypatch, tmp_path, capsys, advisory):
    from tenon_sizer import cli
    monkeypatch.setattr(size, "size", lambda requirements, tables: budget.sized)
    monkeypatch.setattr(mismatch, "budget", lambda sized, text, folder: budget)
    monkeypatch.chdir(ROOT)
    out, budget_csv = tmp_path / "biquad.json", tmp_path / "budget.csv"
    arguments = ["size", "specs/biquad.toml", "--tables", str(TABLES), "--out", str(out), "--budget", str(budget_csv),
                 "--no-operating-point"] + (["--mismatch-advisory"] if advisory else [])
    status = cli.main(arguments)
    captured = capsys.readouterr()
    if advisory:
        assert status == 0 and out.is_file() and budget_csv.is_file()
        assert "advisory, not gated: mismatch budget: node B offset at the bottom" in captured.out
    else:
        assert status == 1 and not out.exists() and not budget_csv.exists()
        error = captured.err.strip()
        assert len(error.splitlines()) == 1
        assert error.startswith("tenon-sizer size: mismatch budget: node B offset at the bottom, 3 sigma is ")
