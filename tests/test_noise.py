import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tenon_sizer.measure import noise
from tenon_sizer.measure.biquad import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ("biquad", "transconductor", "transconductor_q", "bias_generator", "cmfb")

F0 = 8000.0
Q = 2.886
FREQUENCY = np.linspace(6000, 10500, 91)
TEMPERATURE = 27.0
KT4 = 4 * noise.BOLTZMANN * (TEMPERATURE + 273.15)


# RAW FILES

def write_raw(path, vectors):
    """A binary ngspice raw file of one plot; complex when any vector is."""
    names = list(vectors)
    complex_data = any(np.iscomplexobj(vector) for vector in vectors.values())
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: none", "Plotname: test", f"Flags: {'complex' if complex_data else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.zeros((points, len(names), 2 if complex_data else 1))
    for index, name in enumerate(names):
        values = np.asarray(vectors[name])
        data[:, index, 0] = np.real(values)
        if complex_data:
            data[:, index, 1] = np.imag(values)
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def bandpass(frequency, f0=F0, q=Q):
    s = 1j * frequency / f0
    return s / q / (s ** 2 + s / q + 1)


# A FOLDER AS THE DECK LEAVES IT

DEVICES = {"x1": ("nfet", "input pair"), "x2": ("pfet", "fold"),
           "x3": ("nfet", "degeneration"), "x4": ("nfet", "degeneration"), "x5": ("pfet", "divider")}
ELEMENTS = [{"name": "inz1", "group": "degeneration", "nets": ["a", "b"], "tree": ["ser", ["x3", "x4"]]},
            {"name": "inz2", "group": "divider", "nets": ["c", "d"], "tree": "x5"}]
GDS = {"x3": 2e-6, "x4": 2e-6, "x5": 1e-6}


def vector(name):
    return f"onoise.m.xdut.{name}.msky130_fd_pr__{DEVICES[name][0]}_g5v0d10v5"


def record(folder, densities=None, control=0.1, ids=None, transfer=1e6, response=None):
    """Every file of a run: output densities in V2/Hz by device, flat unless given."""
    folder = Path(folder)
    gain = np.abs(bandpass(FREQUENCY) if response is None else response)
    densities = densities or {name: 1e-12 * gain ** 2 for name in DEVICES}
    plan = {"devices": {name: {"kind": kind, "group": group} for name, (kind, group) in DEVICES.items()},
            "elements": ELEMENTS, "temperature": TEMPERATURE}
    (folder / "noise_plan.json").write_text(json.dumps(plan))
    (folder / "noise_control.txt").write_text(f"final {control}\n")
    write_raw(folder / "noise_response.raw", {"frequency": FREQUENCY + 0j, "v(bpp)": 0.5 * gain + 0j,
                                               "v(bpn)": -0.5 * gain + 0j, "v(d)": np.ones(91) + 0j})
    total = sum(np.where(np.isfinite(value), value, 0.0) for value in densities.values())
    spectra = {"frequency": FREQUENCY, "inoise_spectrum": total / gain ** 2, "onoise_spectrum": total}
    spectra.update({vector(name): value for name, value in densities.items()})
    write_raw(folder / "noise_spectra.raw", spectra)
    ids = ids or {name: 0.0 for name in GDS}
    (folder / "noise_op.txt").write_text("".join(f"{name} {GDS[name]} {ids[name]}\n" for name in GDS))
    for element in ELEMENTS:
        write_raw(folder / f"noise_{element['name']}.raw",
                  {"frequency": FREQUENCY + 0j, "v(bpp)": 0.5 * transfer * gain + 0j,
                   "v(bpn)": -0.5 * transfer * gain + 0j})


def figures(folder):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in noise.report(folder)}


def test_flat_input_density_integrates_over_the_band(tmp_path):
    record(tmp_path)
    found = figures(tmp_path)
    width = F0 / Q
    assert found["band_high_hz"] - found["band_low_hz"] == pytest.approx(width, rel=0.005)
    assert math.sqrt(found["band_low_hz"] * found["band_high_hz"]) == pytest.approx(F0, rel=0.002)
    assert found["vn_in_uvrms"] == pytest.approx(1e6 * math.sqrt(5e-12 * width), rel=0.005)
    assert found["vn_in_nv_rthz"] == pytest.approx(1e9 * math.sqrt(5e-12), rel=1e-3)
    assert found["noise_degeneration_uvrms"] == pytest.approx(1e6 * math.sqrt(2e-12 * width), rel=0.005)
    assert found["degeneration_replaced"] == 0 and found["divider_replaced"] == 0


def test_thermal_figure_of_an_element_is_four_kt_g_times_its_transfer(tmp_path):
    record(tmp_path, transfer=2e5)
    found = figures(tmp_path)
    width = F0 / Q
    # x3 and x4 in series give 1 uS; the transfer over the gain is 2e5 ohm everywhere
    expected = math.sqrt(KT4 * 1e-6 * 4e10 * width)
    assert found["noise_degeneration_4ktg_uvrms"] == pytest.approx(1e6 * expected, rel=0.005)
    assert found["noise_divider_4ktg_uvrms"] == pytest.approx(1e6 * expected, rel=0.005)


@pytest.mark.parametrize("value, fails", [(-1e-30, True), (0.0, False), (float("nan"), True)])
def test_a_negative_density_of_another_group_fails(tmp_path, value, fails):
    gain = np.abs(bandpass(FREQUENCY))
    densities = {name: 1e-12 * gain ** 2 for name in DEVICES}
    densities["x2"] = densities["x2"].copy()
    densities["x2"][40] = value
    record(tmp_path, densities=densities)
    if fails:
        with pytest.raises(MeasureError, match="x2 of the fold group"):
            noise.report(tmp_path)
    else:
        assert figures(tmp_path)["noise_fold_uvrms"] > 0


def test_a_negative_density_of_a_triode_group_is_replaced(tmp_path):
    gain = np.abs(bandpass(FREQUENCY))
    densities = {name: 1e-12 * gain ** 2 for name in DEVICES}
    densities["x4"] = -1e-30 * np.ones_like(FREQUENCY)
    record(tmp_path, densities=densities, transfer=2e5)
    found = figures(tmp_path)
    assert found["degeneration_replaced"] == 1 and found["divider_replaced"] == 0
    assert found["noise_degeneration_uvrms"] == found["noise_degeneration_4ktg_uvrms"]
    assert found["noise_divider_uvrms"] == found["noise_divider_kit_uvrms"]


@pytest.mark.parametrize("current, fails", [(49.9e-9, False), (50.1e-9, True), (-50.1e-9, True)])
def test_a_replaced_group_must_carry_no_current(tmp_path, current, fails):
    # x5 at 1 uS, so 50 nA is the 50 mV bound on id/gds
    densities = {name: 1e-12 * np.abs(bandpass(FREQUENCY)) ** 2 for name in DEVICES}
    densities["x5"] = np.full_like(FREQUENCY, np.nan)
    ids = {"x3": 0.0, "x4": 0.0, "x5": current}
    record(tmp_path, densities=densities, ids=ids)
    if fails:
        with pytest.raises(MeasureError, match="carries current"):
            noise.report(tmp_path)
    else:
        assert figures(tmp_path)["divider_replaced"] == 1


def test_a_missing_generator_fails_the_sum(tmp_path):
    record(tmp_path)
    spectra = noise.read_plot(tmp_path / "noise_spectra.raw")
    spectra["onoise_spectrum"] = spectra["onoise_spectrum"] * 1.01
    write_raw(tmp_path / "noise_spectra.raw", spectra)
    with pytest.raises(MeasureError, match="differs from onoise_spectrum"):
        noise.report(tmp_path)


def test_a_band_edge_outside_the_sweep_fails(tmp_path):
    record(tmp_path, response=bandpass(FREQUENCY, q=1.0))
    with pytest.raises(MeasureError, match="outside the sweep"):
        noise.report(tmp_path)


@pytest.mark.parametrize("f0", [6100.0, 10300.0])
def test_band_finds_a_peak_near_either_end(f0):
    frequency = np.linspace(6000, 10500, 451)
    found, low, high = noise.band(frequency, np.abs(bandpass(frequency, f0=f0, q=40)))
    assert found == pytest.approx(f0, abs=10)
    assert high - low == pytest.approx(f0 / 40, rel=0.02)


@pytest.mark.parametrize("control, fails", [(1.2985, True), (1.297, False), (-1.4485, True), (-1.447, False)])
def test_a_trim_at_the_range_edge_fails(tmp_path, control, fails):
    record(tmp_path, control=control)
    if fails:
        with pytest.raises(MeasureError, match="range's edge"):
            noise.report(tmp_path)
    else:
        assert "vn_in_uvrms" in figures(tmp_path)


@pytest.mark.parametrize("name", ["noise_plan.json", "noise_op.txt", "noise_spectra.raw", "noise_inz2.raw",
                                  "noise_control.txt"])
def test_missing_records_fail(tmp_path, name):
    record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="cannot be read"):
        noise.report(tmp_path)


@pytest.mark.parametrize("name, text, message", [
    ("noise_op.txt", "x3 2e-6\n", "expected a device"),
    ("noise_op.txt", "x3 2e-6 0\nx4 abc 0\nx5 1e-6 0\n", "holds no numbers"),
    ("noise_op.txt", "x3 2e-6 0\nx4 -2e-6 0\nx5 1e-6 0\n", "not positive"),
    ("noise_op.txt", "x3 2e-6 0\nx5 1e-6 0\n", "no operating point of x4"),
    ("noise_plan.json", "{\"devices\": {}", "garbled"),
    ("noise_spectra.raw", "Title: cut\n", "no binary section"),
])
def test_garbled_records_fail(tmp_path, name, text, message):
    record(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(MeasureError, match=message):
        noise.report(tmp_path)


# NETLIST AND GROUPS

def test_every_transistor_of_the_biquad_has_a_group():
    text = "".join((ROOT / "build/netlist" / f"{cell}.spice").read_text() for cell in CELLS)
    layout, probe = noise.plan(text)
    groups = {device["group"] for device in layout["devices"].values()}
    assert "unassigned" not in groups
    assert {"input pair", "degeneration", "divider", "boost amplifiers", "CMFB", "bias generator"} <= groups
    # one degeneration element and three divider elements in each of the four transconductors
    found = [(element["group"], tuple(sorted(element["nets"]))) for element in layout["elements"]]
    for instance in ("xgm1", "xgm2", "xgm3", "xgmq"):
        assert ("degeneration", (f"{instance}_srcn", f"{instance}_srcp")) in found
        for pair in ("d1 d2", "d1 f1", "d2 f2"):
            a, b = pair.split()
            assert ("divider", (f"{instance}_{a}", f"{instance}_{b}")) in found
    assert len(found) == 16
    assert probe.startswith(f".subckt {noise.PROBE} vdd vss inp inn")
    assert probe.count("\nInz") == 16


def test_series_and_parallel_steps_reduce_a_stack_and_a_bundle():
    devices = {"m1": ("nfet", "a", "vdd", "n1", "vss"), "m2": ("nfet", "n1", "vdd", "b", "vss"),
               "m3": ("pfet", "c", "vcp", "d", "vdd"), "m4": ("pfet", "d", "vcp", "c", "vdd"),
               "other": ("nfet", "a", "g", "c", "vss"), "other2": ("nfet", "b", "g", "d", "vss")}
    found = noise.elements({"m1", "m2", "m3", "m4"}, devices, ports=[])
    assert [(a, b) for a, b, _ in found] == [("a", "b"), ("c", "d")]
    gds = {"m1": 1.0, "m2": 3.0, "m3": 2.0, "m4": 5.0}
    assert noise.conductance(found[0][2], gds) == pytest.approx(0.75)
    assert noise.conductance(found[1][2], gds) == pytest.approx(7.0)


def test_a_bridge_is_not_reduced():
    devices = {"m1": ("nfet", "a", "vdd", "p", "vss"), "m2": ("nfet", "a", "vdd", "q", "vss"),
               "m3": ("nfet", "p", "vdd", "q", "vss"), "m4": ("nfet", "p", "vdd", "b", "vss"),
               "m5": ("nfet", "q", "vdd", "b", "vss"), "other": ("nfet", "a", "g", "b", "vss")}
    with pytest.raises(MeasureError, match="not a series-parallel network"):
        noise.elements(set(devices) - {"other"}, devices, ports=[])


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="no .subckt biquad"):
        noise.plan(".subckt other a b\nR1 a b 1k\n.ends other\n")


# THE METHOD AGAINST AN IDEAL RESISTOR

STACK = """* zero-current triode stack against a resistor of its conductance
.lib "{library}" tt
.temp 27
Vdd vdd 0 3.3
Vin in 0 dc 0 ac 1
R1 in a 200k
XM1 a vdd n1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XM2 n1 vdd b 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 m=2
R2 b 0 300k
Iz a b dc 0 ac 0
.control
set sqrnoise
op
let g1 = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let g2 = @m.xm2.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "gds $&g1 $&g2"
noise v(b) vin lin 3 7k 9k 1
setplot previous
let kit = onoise.m.xm1.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xm2.msky130_fd_pr__nfet_g5v0d10v5
let kit1 = kit[1]
echo "kit $&kit1"
alter @iz[acmag] = 1
alter @vin[acmag] = 0
ac lin 3 7k 9k
let z = mag(v(b))
let z1 = z[1]
echo "transfer $&z1"
.endc
.end
"""

RESISTOR = """* the resistor
.temp 27
Vin in 0 dc 0 ac 1
R1 in a 200k
Rs a b {resistance}
R2 b 0 300k
.control
set sqrnoise
noise v(b) vin lin 3 7k 9k 1
setplot previous
let r1 = onoise_rs[1]
echo "resistor $&r1"
.endc
.end
"""


def ngspice(folder, name, text):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def test_four_kt_g_of_a_stack_equals_an_ideal_resistor(tmp_path):
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    output = ngspice(tmp_path, "stack.sp", STACK.format(library=LIBRARY))
    g1, g2 = map(float, re.search(r"^gds (\S+) (\S+)", output, re.M).groups())
    transfer = float(re.search(r"^transfer (\S+)", output, re.M).group(1))
    devices = {"xm1": ("nfet", "a", "vdd", "n1", "0"), "xm2": ("nfet", "n1", "vdd", "b", "0"),
               "r1": ("nfet", "in", "x", "a", "0"), "r2": ("nfet", "b", "x", "0", "0")}
    (a, b, tree), = noise.elements({"xm1", "xm2"}, devices, ports=[])
    conductance = noise.conductance(tree, {"xm1": g1, "xm2": g2})
    method = KT4 * conductance * transfer ** 2

    resistor = ngspice(tmp_path, "resistor.sp", RESISTOR.format(resistance=1 / conductance))
    reference = float(re.search(r"^resistor (\S+)", resistor, re.M).group(1))
    assert method == pytest.approx(reference, rel=0.005)
    # the kit's own figure for the stack, for the record only
    kit = float(re.search(r"^kit (\S+)", output, re.M).group(1))
    assert math.isfinite(kit)


def test_wire_pieces_group_by_their_net():
    text = "\n".join([
        ".subckt biquad vdd vss bpp bpn",
        "X1 xgm1_srcp__t0 vdd__t3 xgm1_rp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20",
        "Rw0 xgm1_srcp xgm1_srcp__t0 300",
        ".ends",
    ]) + "\n"
    devices, lines = noise.flatten(noise.read_cells(text))
    assert devices["x1"] == ("nfet", "xgm1_srcp", "vdd", "xgm1_rp1", "vss")
    assert noise.group_of(devices["x1"]) == "degeneration"
    assert lines[0].split()[1] == "xgm1_srcp__t0"
