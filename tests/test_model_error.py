import itertools
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tenon_sizer.measure import model_error
from tenon_sizer.measure.biquad import MeasureError, read_response
from tenon_sizer.views import veriloga

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TABLE = CASES / "biquad_characterisation.csv"
DECK = ROOT / "benches" / "biquad_model.sp"
TOOLS = pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")),
                           reason="needs openvaf and ngspice")


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "biquad.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


LIMITS = {name: row_limit(name) for name in ("model_f0_error", "model_q_error", "model_gain_error")}


# SYNTHETIC RESPONSES

def deck_grid():
    """The deck's sweep, 400 points a decade from 100 Hz to 300 kHz."""
    count = int(math.floor(400 * math.log10(300e3 / 100) + 1e-9))
    return 100 * 10 ** (np.arange(count + 1) / 400)


def bandpass(frequency, f0, q, gain_db=0.0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return 10 ** (gain_db / 20) * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


@pytest.mark.parametrize("f0, q, gain_db", [(594, 3.02, 0.1), (8000, 2.886, -0.3), (34769, 2.6, 0.7)])
def test_sweep_resolves_f0_q_and_gain(f0, q, gain_db):
    frequency = deck_grid()
    measured = model_error.response_figures(frequency, bandpass(frequency, f0, q, gain_db))
    assert measured[0] == pytest.approx(f0, rel=2e-4)
    assert measured[1] == pytest.approx(q, rel=5e-4)
    assert measured[2] == pytest.approx(gain_db, abs=2e-3)


# AGAINST THE ROWS' LIMITS

EXTRACTED = [(2467.0, 2.83, 0.05), (8000.0, 2.85, 0.02), (18949.0, 2.95, -0.04)]


def off(figures, f0=0.0, q=0.0, gain=0.0):
    return (figures[0] * (1 + f0), figures[1] * (1 + q), figures[2] + gain)


@pytest.mark.parametrize("name, shift", [
    ("model_f0_error", {"f0": 0.0201}), ("model_f0_error", {"f0": -0.0201}),
    ("model_q_error", {"q": 0.0502}), ("model_q_error", {"q": -0.0502}),
    ("model_gain_error", {"gain": 0.502}), ("model_gain_error", {"gain": -0.502}),
])
def test_error_just_past_each_bound_fails(name, shift):
    model = [EXTRACTED[0], off(EXTRACTED[1], **shift), EXTRACTED[2]]
    assert model_error.errors(EXTRACTED, model)[name] > LIMITS[name]
    inside = {key: 0.99 * value for key, value in shift.items()}
    model = [EXTRACTED[0], off(EXTRACTED[1], **inside), EXTRACTED[2]]
    assert model_error.errors(EXTRACTED, model)[name] <= LIMITS[name]


@pytest.mark.parametrize("f0, inside", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_f0_just_either_side_from_sweeps(f0, inside):
    frequency = deck_grid()
    extracted = [model_error.response_figures(frequency, bandpass(frequency, *figures)) for figures in EXTRACTED]
    model = [model_error.response_figures(frequency, bandpass(frequency, EXTRACTED[0][0] * f0, *EXTRACTED[0][1:]))]
    model += extracted[1:]
    assert (model_error.errors(extracted, model)["model_f0_error"] <= LIMITS["model_f0_error"]) == inside


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_of_three_in_any_order(order):
    shifts = [{"f0": 0.004, "q": -0.03, "gain": 0.1}, {"f0": -0.015, "q": 0.01, "gain": -0.3},
              {"f0": 0.009, "q": 0.02, "gain": 0.2}]
    extracted = [EXTRACTED[k] for k in order]
    model = [off(EXTRACTED[k], **shifts[k]) for k in order]
    found = model_error.errors(extracted, model)
    assert found["model_f0_error"] == pytest.approx(1.5)
    assert found["model_q_error"] == pytest.approx(3.0)
    assert found["model_gain_error"] == pytest.approx(0.3)


def test_unequal_response_counts_fail():
    with pytest.raises(MeasureError):
        model_error.errors(EXTRACTED, EXTRACTED[:2])


# RUN FOLDER

def write_folder(folder, shift=0.0):
    frequency = deck_grid()
    for name, figures in zip(model_error.NAMES, EXTRACTED):
        for side, f0 in (("extracted", figures[0]), ("model", figures[0] * (1 + shift))):
            response = bandpass(frequency, f0, *figures[1:])
            rows = np.column_stack([frequency, response.real, response.imag])
            np.savetxt(folder / f"{side}_{name}.txt", rows, header="frequency h h", comments="")
    (folder / "supply.txt").write_text("\n".join(f"{name} 0 3.9e-06 3.95e-06" for name in model_error.NAMES) + "\n")


def test_report_prints_the_three_rows(tmp_path):
    write_folder(tmp_path, shift=0.012)
    figures = dict(line.split(" = ") for line in model_error.report(tmp_path))
    assert float(figures["model_f0_error"]) == pytest.approx(1.2, abs=0.02)
    assert float(figures["model_q_error"]) < 0.05
    assert float(figures["model_gain_error"]) < 0.005
    assert float(figures["model_idd_error"]) == pytest.approx(100 * (3.95 / 3.9 - 1), rel=1e-3)


def test_missing_response_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "model_middle.txt").unlink()
    with pytest.raises(MeasureError, match="model_middle.txt"):
        model_error.report(tmp_path)


# MODEL AND TABLE

def prepare(tmp_path, model, table=TABLE):
    return model_error.prepare(DECK, model, table, "tt", tmp_path, "header.spice", "netlist.spice")


@TOOLS
def test_prepare_writes_the_deck_with_the_tables_control(tmp_path):
    source, _ = veriloga.write(ROOT / "designs" / "biquad.json", TABLE, tmp_path / "model")
    middle = prepare(tmp_path, source)
    deck = (tmp_path / "run.sp").read_text()
    assert (tmp_path / "biquad.osdi").is_file()
    assert f"set controls = ( -1.45 {middle:.6f} 1.3 )" in deck
    assert "corner=0" in deck and "@" not in deck
    rows = veriloga.read_characterisation(TABLE)["tt"]
    assert math.exp(np.interp(middle, rows["vc"], np.log(rows["f0_hz"]))) == pytest.approx(8000, rel=0.01)


def test_missing_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="no Verilog-A model"):
        prepare(tmp_path, tmp_path / "absent.va")


@TOOLS
def test_model_that_does_not_compile_fails(tmp_path):
    source, _ = veriloga.write(ROOT / "designs" / "biquad.json", TABLE, tmp_path / "model")
    source.write_text(source.read_text().replace("I(lpp, lpn) <+", "I(lpp, lpn) <+ undeclared +"))
    with pytest.raises(MeasureError, match="openvaf failed"):
        prepare(tmp_path, source)
    assert not (tmp_path / "run.sp").exists()


@TOOLS
@pytest.mark.parametrize("row", ["tt,-0.2000,7000.0,2.85,0.1", "tt,-0.2000,abc,2.85,0.1,3.9",
                                 "tt,-0.2000,7000.0,2.85,0.1,nan", "typical,-0.2000,7000.0,2.85,0.1,3.9"])
def test_garbled_characterisation_row_fails(tmp_path, row):
    source, _ = veriloga.write(ROOT / "designs" / "biquad.json", TABLE, tmp_path / "model")
    lines = TABLE.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("tt,-0.2000,"))
    lines[index] = row
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        prepare(tmp_path, source, garbled)
    with pytest.raises(veriloga.ModelError):
        veriloga.write(ROOT / "designs" / "biquad.json", garbled, tmp_path / "again")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="not in the model"):
        model_error.prepare(DECK, tmp_path / "biquad.va", TABLE, "slow", tmp_path, "h", "n")


# HAND CALCULATION
# f0 = Gm / (2 pi sqrt(C1 C2)) with Gm and the capacitors read from the written model itself, at a
# table control, against the compiled model's AC peak in ngspice

HAND_DECK = """hand check
Vdd vdd 0 3.3
Vcm vcm 0 1.8
Vcp vcp 0 {vcp}
Vcn vcn 0 {vcn}
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5
Nmodel vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad_va
.model biquad_va biquad corner=0
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac dec 400 100 300k
let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata response.txt h
.endc
.end
"""


@TOOLS
def test_model_f0_matches_its_own_gm_and_capacitors(tmp_path):
    source, osdi = veriloga.write(ROOT / "designs" / "biquad.json", TABLE, tmp_path)
    text = source.read_text()
    c1 = float(re.search(r"parameter real c1 = (\S+);", text).group(1))
    c2 = float(re.search(r"parameter real c2 = (\S+);", text).group(1))
    tt = text.split("begin // tt\n")[1].split("begin // ss_hot\n")[0]
    gm = float(re.search(r"u = vc - \(0\.0500\);\s+gm = (\S+) \*", tt).group(1))
    expected = gm / (2 * math.pi * math.sqrt(c1 * c2))

    (tmp_path / "hand.sp").write_text(HAND_DECK.format(vcp=0.8 + 0.025, vcn=0.8 - 0.025, osdi=osdi.resolve()))
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    f0, _, _ = model_error.response_figures(*read_response(tmp_path / "response.txt"))
    assert f0 == pytest.approx(expected, rel=2e-3)
    rows = veriloga.read_characterisation(TABLE)["tt"]
    assert f0 == pytest.approx(rows["f0_hz"][list(rows["vc"]).index(0.05)], rel=2e-3)
