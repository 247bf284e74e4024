import argparse
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy.special import expit

from tenon_sizer.gmid import report, table
from tenon_sizer.gmid.table import ReachError, Table, TableError

REAL_TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"

VGS = np.round(np.arange(133) * 0.025, 4)
VDS = np.round(np.concatenate([np.arange(1, 11) * 0.05, np.arange(3, 14) * 0.25]), 4)
VSB = np.array([0.0, 0.4, 0.8, 1.2])
LENGTHS = np.array([4.0, 8.0, 20.0])
WIDTHS = np.array([1.0, 5.0])
NOISE_VGS = np.round(np.arange(34) * 0.1, 4)

BOLTZMANN_OVER_CHARGE = 8.617333e-5
COX = 3.0e-3

# EKV-like model: threshold, slope factor and mobility times Cox in A/V^2
DEVICE_MODELS = {"nfet": (0.8, 1.4, 120e-6), "pfet": (1.0, 1.5, 40e-6)}
SLOW = {"nfet": ("ss", "sf"), "pfet": ("ss", "fs")}
LAMBDA = 0.05


# SYNTHETIC TABLES


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def model_of(device, corner="tt", temperature=27):
    threshold, slope, mobility_cox = DEVICE_MODELS[device]
    if corner in SLOW[device]:
        threshold += 0.1
    elif corner != "tt":
        threshold -= 0.1
    threshold -= 1e-3 * (temperature - 27)
    return threshold, slope, mobility_cox, thermal_voltage(temperature)


def ekv(model, width, length, vgs, vds, vsb):
    """Current, gm, gds and gmbs of the forward-reverse EKV model with channel-length modulation."""
    threshold, slope, mobility_cox, ut = model
    specific = 2 * slope * mobility_cox * width / length * ut**2
    pinch = (vgs + vsb - threshold) / slope
    forward = (pinch - vsb) / ut
    reverse = forward - vds / ut

    def shape(x):
        return np.logaddexp(0, x / 2) ** 2

    def slope_of_shape(x):
        return np.logaddexp(0, x / 2) * expit(x / 2)

    modulation = 1 + LAMBDA * vds
    current = specific * (shape(forward) - shape(reverse)) * modulation
    gm = specific * (slope_of_shape(forward) - slope_of_shape(reverse)) / (slope * ut) * modulation
    gds = specific * slope_of_shape(reverse) / ut * modulation + specific * (shape(forward) - shape(reverse)) * LAMBDA
    return current, gm, gds, gm * (slope - 1)


def plateau_of(model):
    return 1 / (model[1] * model[3])


def grid():
    return np.meshgrid(WIDTHS, LENGTHS, VSB, VDS, VGS, indexing="ij")


def ekv_arrays(device, corner, temperature):
    model = model_of(device, corner, temperature)
    width, length, vsb, vds, vgs = grid()
    current, gm, gds, gmbs = ekv(model, width, length, vgs, vds, vsb)
    threshold, slope, _, ut = model
    vth = threshold + (slope - 1) * vsb + 0 * vgs
    inversion = expit((vgs - vth) / (slope * ut))
    gate = COX * width * length * 1e-12
    arrays = {
        "id": current,
        "gm": gm,
        "gds": gds,
        "gmbs": gmbs,
        "vth": vth,
        "vdsat": 4 * ut + np.maximum(vgs - vth, 0) / slope,
        "cgg": gate * (0.3 + 0.7 * inversion),
        "cgs": gate * 0.6 * inversion,
        "cgd": gate * 0.05 + 0 * vgs,
        "cdd": gate * 0.1 + 0 * vgs,
    }
    noise_width, noise_length, noise_vgs = np.meshgrid(WIDTHS, LENGTHS, NOISE_VGS, indexing="ij")
    _, noise_gm, _, _ = ekv(model, noise_width, noise_length, noise_vgs, 1.0, 0.0)
    thermal = 4 * 1.380649e-23 * (temperature + 273.15) * 2 / 3 * noise_gm
    flicker = 1e-25 * noise_gm**2 / (noise_width * noise_length * 1e3)
    thermal[:, :, 0] = np.nan
    arrays.update(thermal=thermal, flicker=flicker)
    return arrays


def exponential_arrays():
    """ID exponential in VGS, VDS and VSB, so that ln(ID) is linear in all three."""
    width, length, vsb, vds, vgs = grid()
    current = 1e-20 * width / length * np.exp(vgs / 0.05 + 0.5 * vds - 0.3 * vsb)
    noise_shape = (len(WIDTHS), len(LENGTHS), len(NOISE_VGS))
    return {
        "id": current,
        "gm": current / 0.05,
        "gds": current * 0.5,
        "gmbs": current * 0.3,
        "vth": 0.7 + 0.2 * vsb + 0 * vgs,
        "vdsat": 0.1 + 0.5 * vgs + 0 * vds,
        "cgg": 1e-15 * (1 + vgs + 0.1 * vds + 0.2 * vsb) * width * length,
        "cgs": 1e-15 * (1 + 0.5 * vgs) * width + 0 * vds,
        "cgd": 1e-16 * (1 + vds) * width + 0 * vgs,
        "cdd": 2e-16 * (1 + vsb) * width + 0 * vgs,
        "thermal": np.full(noise_shape, 1e-24),
        "flicker": np.full(noise_shape, 1e-22),
    }


def write_table(folder, device, corner, temperature, quantities, changes=None):
    arrays = {
        "vgs": VGS,
        "vds": VDS,
        "vsb": VSB,
        "length": LENGTHS,
        "width": WIDTHS,
        "noise_vgs": NOISE_VGS,
        **quantities,
    }
    arrays = {name: np.asarray(values, dtype=np.float32) for name, values in arrays.items()}
    arrays.update(
        device=np.array(device),
        model=np.array(f"sky130_fd_pr__{device}_g5v0d10v5"),
        corner=np.array(corner),
        temperature=np.array(float(temperature)),
    )
    arrays.update(changes or {})
    path = table.table_path(folder, device, corner, temperature)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **{name: value for name, value in arrays.items() if value is not None})
    return path


@pytest.fixture(scope="module")
def ekv_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    for device in table.DEVICES:
        for corner in table.CORNERS:
            for temperature in table.TEMPERATURES:
                write_table(folder, device, corner, temperature, ekv_arrays(device, corner, temperature))
    return folder


@pytest.fixture(scope="module")
def nfet(ekv_folder):
    return Table.load("nfet", "tt", 27, ekv_folder)


@pytest.fixture(scope="module")
def exponential(tmp_path_factory):
    folder = tmp_path_factory.mktemp("exponential")
    write_table(folder, "nfet", "tt", 27, exponential_arrays())
    return Table.load("nfet", "tt", 27, folder)


# INTERPOLATION


def test_exponential_current_is_read_exactly_between_grid_points(exponential):
    vgs, vds, vsb = 1.2345, 0.6789, 0.5432
    point = exponential.at(1, 8, vgs, vds, vsb)
    current = 1e-20 / 8 * math.exp(vgs / 0.05 + 0.5 * vds - 0.3 * vsb)
    assert point["id"] == pytest.approx(current, rel=1e-5)
    assert point["gm"] == pytest.approx(current / 0.05, rel=1e-5)
    assert point["gmid"] == pytest.approx(20.0, rel=1e-6)
    assert point["gds"] == pytest.approx(current * 0.5, rel=1e-5)
    assert point["gmbs"] == pytest.approx(current * 0.3, rel=1e-5)
    assert point["cgg"] == pytest.approx(1e-15 * (1 + vgs + 0.1 * vds + 0.2 * vsb) * 8, rel=1e-5)
    assert point["vth"] == pytest.approx(0.7 + 0.2 * vsb, rel=1e-6)


def test_grid_point_gives_the_stored_values(nfet):
    model = model_of("nfet")
    point = nfet.at(5, 4, 1.1, 0.75, 0.4)
    current, gm, gds, gmbs = ekv(model, 5, 4, 1.1, 0.75, 0.4)
    assert point["id"] == pytest.approx(current, rel=1e-6)
    assert point["gm"] == pytest.approx(gm, rel=1e-6)
    assert point["gds"] == pytest.approx(gds, rel=1e-6)
    assert point["gmbs"] == pytest.approx(gmbs, rel=1e-6)


def test_ekv_between_grid_points_is_close(nfet):
    model = model_of("nfet")
    point = nfet.at(1, 8, 1.0125, 1.1, 0.2)
    current, gm, gds, _ = ekv(model, 1, 8, 1.0125, 1.1, 0.2)
    assert point["id"] == pytest.approx(current, rel=0.01)
    assert point["gm"] == pytest.approx(gm, rel=0.01)
    assert point["gds"] == pytest.approx(gds, rel=0.02)


@pytest.mark.parametrize(
    "vgs, vds, vsb",
    [(-0.001, 1.0, 0.0), (3.301, 1.0, 0.0), (1.0, 0.049, 0.0), (1.0, 3.251, 0.0), (1.0, 1.0, -0.001), (1.0, 1.0, 1.201)],
)
def test_just_past_each_grid_edge_is_an_error(nfet, vgs, vds, vsb):
    with pytest.raises(TableError, match="outside the table"):
        nfet.at(1, 8, vgs, vds, vsb)


@pytest.mark.parametrize("vgs, vds, vsb", [(0.0, 0.05, 0.0), (3.3, 3.25, 1.2)])
def test_grid_ends_are_inside(nfet, vgs, vds, vsb):
    assert nfet.at(1, 8, vgs, vds, vsb)["id"] > 0


def test_vsb_rows_read_at_equal_overdrive_can_leave_the_vgs_axis(nfet):
    assert nfet.at(1, 8, 0.0, 1.0, 0.0)["id"] > 0
    with pytest.raises(TableError, match="equal VGS - vth"):
        nfet.at(1, 8, 0.0, 1.0, 0.2)


def test_untabled_length_names_the_tabled_lengths(nfet):
    with pytest.raises(TableError, match=r"length 18 um is not tabled \(tabled: 4, 8, 20\)"):
        nfet.at(1, 18, 1.0, 1.0, 0.0)


def test_untabled_width_names_the_tabled_widths(nfet):
    with pytest.raises(TableError, match=r"width 2 um is not tabled \(tabled: 1, 5\)"):
        nfet.at(2, 8, 1.0, 1.0, 0.0)


def test_noise_is_log_linear_and_nan_where_the_kit_gives_none(nfet):
    assert math.isnan(nfet.noise_at(1, 8, 0.05)["thermal"])
    low, high = nfet.noise_at(1, 8, 1.0)["flicker"], nfet.noise_at(1, 8, 1.1)["flicker"]
    assert nfet.noise_at(1, 8, 1.05)["flicker"] == pytest.approx(math.sqrt(low * high), rel=1e-6)


# LOADING


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(TableError, match="missing"):
        Table.load("nfet", "tt", 27, tmp_path)


@pytest.mark.parametrize(
    "device, corner, temperature, message",
    [("nmos", "tt", 27, "unknown device"), ("nfet", "xx", 27, "unknown corner"), ("nfet", "tt", 30, "no tables at 30")],
)
def test_unknown_point_is_an_error(tmp_path, device, corner, temperature, message):
    with pytest.raises(TableError, match=message):
        Table.load(device, corner, temperature, tmp_path)


def test_minus_forty_reads_the_m40_file(ekv_folder):
    assert (ekv_folder / "pfet_ff_m40.npz").is_file()
    assert Table.load("pfet", "ff", "m40", ekv_folder).temperature == -40


def test_corrupt_file_is_an_error(tmp_path):
    path = table.table_path(tmp_path, "nfet", "tt", 27)
    path.write_bytes(b"not a table" * 100)
    with pytest.raises(TableError, match="not a readable table"):
        Table.load("nfet", "tt", 27, tmp_path)


def test_truncated_file_is_an_error(tmp_path, exponential):
    path = write_table(tmp_path, "nfet", "tt", 27, exponential_arrays())
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(TableError, match="not a readable table"):
        Table.load("nfet", "tt", 27, tmp_path)


def test_missing_key_is_an_error(tmp_path):
    write_table(tmp_path, "nfet", "tt", 27, exponential_arrays(), {"gmbs": None})
    with pytest.raises(TableError, match="lacks gmbs"):
        Table.load("nfet", "tt", 27, tmp_path)


def test_wrong_shape_is_an_error(tmp_path):
    arrays = exponential_arrays()
    arrays["gds"] = arrays["gds"][:, :, :, :, :-1]
    write_table(tmp_path, "nfet", "tt", 27, arrays)
    with pytest.raises(TableError, match="gds has shape"):
        Table.load("nfet", "tt", 27, tmp_path)


def test_descending_axis_is_an_error(tmp_path):
    write_table(tmp_path, "nfet", "tt", 27, exponential_arrays(), {"vsb": np.array(VSB[::-1], dtype=np.float32)})
    with pytest.raises(TableError, match="vsb must be finite and strictly increasing"):
        Table.load("nfet", "tt", 27, tmp_path)


def test_file_holding_another_point_is_an_error(tmp_path):
    write_table(tmp_path, "nfet", "tt", 27, exponential_arrays(), {"corner": np.array("ss")})
    with pytest.raises(TableError, match="holds nfet ss 27 C"):
        Table.load("nfet", "tt", 27, tmp_path)


# WEAK INVERSION


def test_plateau_of_the_ekv_table_is_its_slope_factor(nfet):
    plateau = nfet.plateau(1, 8, 1.0, 0.0)
    assert plateau.exists
    assert plateau.gmid == pytest.approx(plateau_of(model_of("nfet")), rel=1e-3)
    assert plateau.vgs_low == 0.0
    assert plateau.current_high / plateau.current_low <= 100 * (1 + 1e-6)


@pytest.mark.parametrize("descending", [False, True])
def test_plateau_search_in_both_orders(descending):
    vgs = np.arange(10) * 0.025
    current = 1e-12 * 10 ** (np.arange(10) * 0.4)
    gmid = np.array([20.0, 25.0, 25.4, 25.2, 25.0, 24.8, 24.0, 20.0, 15.0, 10.0])
    if descending:
        vgs, current, gmid = vgs[::-1], current[::-1], gmid[::-1]
    plateau = table.find_plateau(vgs, current, gmid)
    assert plateau.gmid == 25.4
    assert (plateau.vgs_low, plateau.vgs_high) == (0.025, 0.125)
    assert plateau.points == 5 and plateau.exists


def test_no_plateau_when_gmid_falls_at_once():
    vgs = np.arange(10) * 0.025
    current = 1e-12 * 10 ** (np.arange(10) * 0.4)
    gmid = 30.0 * 0.9 ** np.arange(10)
    assert not table.find_plateau(vgs, current, gmid).exists


def test_every_synthetic_table_has_a_plateau(ekv_folder):
    for device in table.DEVICES:
        plateaus = Table.load(device, "ss", -40, ekv_folder).plateaus()
        assert plateaus["exists"].all()


def test_every_real_table_has_a_plateau_or_a_listed_miss():
    from tenon_sizer.gmid import accuracy

    if not (REAL_TABLES / "manifest.json").is_file():
        pytest.fail("the real tables are not built: run make tables first")
    missing = accuracy.plateau_misses(REAL_TABLES)
    known = accuracy.read_plateau_misses(REAL_TABLES.parent.parent / accuracy.PLATEAU_MISSES)
    new = [key for key in missing if key not in known]
    assert not new, f"{len(new)} curves without a gm/ID plateau that are not listed: {new[:5]}"


# SIZING


def analytic_sizing(model, vgs, length, vds, vsb, gm):
    current, gm_per_um, _, _ = ekv(model, 1.0, length, vgs, vds, vsb)
    return gm_per_um / current, gm / gm_per_um


@pytest.mark.parametrize("vgs", [0.7125, 1.0125, 1.6])
def test_size_from_gm_and_gmid_matches_the_analytic_width(nfet, vgs):
    gmid, width = analytic_sizing(model_of("nfet"), vgs, 8, 1.0, 0.2, 2e-6)
    sized = nfet.size_gmid(gmid, 8, 1.0, 0.2, gm=2e-6)
    assert sized.vgs == pytest.approx(vgs, abs=1e-3)
    assert sized.width == pytest.approx(width, rel=0.01)
    assert sized.gm == pytest.approx(2e-6, rel=0.01)
    assert sized.gmid == pytest.approx(gmid, rel=1e-3)


def test_size_from_current_and_gmid(nfet):
    gmid, width = analytic_sizing(model_of("nfet"), 1.0125, 8, 1.0, 0.2, 2e-6)
    sized = nfet.size_gmid(gmid, 8, 1.0, 0.2, current=2e-6 / gmid)
    assert sized.width == pytest.approx(width, rel=0.01)


def test_size_from_vgs_and_current(nfet):
    current, _, _, _ = ekv(model_of("nfet"), 1.0, 8, 1.2, 1.0, 0.0)
    sized = nfet.size_current(1.2, 3 * current, 8, 1.0)
    assert sized.width == pytest.approx(3.0, rel=0.01)
    assert (sized.fingers, sized.table_width) == (3, 1.0)


def test_wide_device_takes_the_widest_finger_not_above_it(nfet):
    gmid, width = analytic_sizing(model_of("nfet"), 1.0125, 8, 1.0, 0.0, 2e-6)
    sized = nfet.size_gmid(gmid, 8, 1.0, 0.0, gm=2e-6 * 12 / width)
    assert sized.table_width == 5.0
    assert sized.fingers == 2
    assert sized.finger_width == pytest.approx(6.0, abs=0.005)
    assert sized.width == pytest.approx(12.0, rel=0.01)


def test_narrow_device_is_one_finger_and_noted_below_minimum(nfet):
    gmid, width = analytic_sizing(model_of("nfet"), 1.0125, 8, 1.0, 0.0, 1e-7)
    sized = nfet.size_gmid(gmid, 8, 1.0, 0.0, gm=1e-7)
    assert sized.fingers == 1 and sized.table_width == 1.0
    assert sized.width == pytest.approx(width, abs=0.003)
    assert "below the kit's minimum" in sized.note


@pytest.mark.parametrize("total, fingers, finger_width",
                         [(0.9, 1, 0.9), (1.0, 1, 1.0), (1.999, 1, 2.0), (2.0, 2, 1.0), (2.7, 2, 1.35)])
def test_finger_rule(total, fingers, finger_width):
    assert table._fingers(total, 1.0)[:2] == (fingers, pytest.approx(finger_width))


def test_gmid_above_the_plateau_is_an_error(nfet):
    with pytest.raises(ReachError, match="above the table's greatest"):
        nfet.size_gmid(plateau_of(model_of("nfet")) * 1.02, 8, 1.0, 0.0, gm=1e-6)


@pytest.mark.parametrize(
    "gmid, low, high",
    [
        ([30.0, 25.0, 20.0, 22.0, 24.0, 18.0, 10.0, 5.0], 0.4, 0.5),
        ([20.0, 25.0, 30.0, 22.0, 19.0, 21.0, 10.0, 5.0], 0.5, 0.6),
    ],
)
def test_gmid_crossed_more_than_once_takes_the_highest_vgs(gmid, low, high):
    vgs = np.arange(8) * 0.1
    curve = table.Curve(vgs, np.log(1e-9) + vgs * 10, np.array(gmid), {}, {}, "a made-up curve")
    assert low < curve.vgs_for_gmid(20.5) < high
    assert curve.vgs_for_gmid(30.0) == pytest.approx(vgs[gmid.index(30.0)])


def test_gmid_below_strongest_inversion_is_an_error(nfet):
    with pytest.raises(ReachError, match="below the strongest inversion"):
        nfet.size_gmid(0.5, 8, 1.0, 0.0, gm=1e-6)


def test_size_needs_exactly_one_of_gm_and_current(nfet):
    with pytest.raises(TableError, match="either gm or the current"):
        nfet.size_gmid(10, 8, 1.0, 0.0, gm=1e-6, current=1e-7)


# TRIODE STACKS


def one_device_conductance(width, length, vgs, vsb=0.0):
    current, _, _, _ = ekv(model_of("nfet"), width, length, vgs, 0.05, vsb)
    return current / 0.05


def test_stack_count_for_a_conductance(nfet):
    one = one_device_conductance(0.42, 20, 2.9, 0.4)
    stack = nfet.stack(one / 3, 2.9, 20, width=0.42, vsb=0.4)
    assert stack.series == 3
    assert stack.unit_conductance == pytest.approx(one, rel=0.01)
    assert stack.conductance == pytest.approx(one / 3, rel=0.01)
    assert stack.vds == pytest.approx(0.05)


@pytest.mark.parametrize("ratio, series", [(2.4, 2), (2.5, 3), (1.3, 1), (1.5, 2)])
def test_stack_count_rounds_on_a_log_scale_both_sides(nfet, ratio, series):
    one = one_device_conductance(0.42, 20, 2.9)
    assert nfet.stack(one / ratio, 2.9, 20, width=0.42).series == series


def test_stack_too_weak_for_the_conductance_is_an_error(nfet):
    one = one_device_conductance(0.42, 20, 2.9)
    with pytest.raises(ReachError, match="it needs W = "):
        nfet.stack(one * 1.5, 2.9, 20, width=0.42)


def test_stack_without_width_sizes_one_device(nfet):
    per_um = one_device_conductance(1.0, 4, 2.0)
    stack = nfet.stack(per_um * 2.5, 2.0, 4)
    assert stack.series == 1
    assert stack.width == pytest.approx(2.5, abs=0.005)
    assert stack.conductance == pytest.approx(per_um * 2.5, rel=0.01)


# CORNERS


def test_corner_query_has_one_row_per_point(ekv_folder):
    frame = Table.corner_query("nfet", "size_gmid", ekv_folder, gmid=10, gm=1e-6, length=8, vds=1.0, vsb=0.0)
    assert len(frame) == 15 and frame["ok"].all()
    assert set(zip(frame["corner"], frame["temperature"])) == {
        (corner, temperature) for corner in table.CORNERS for temperature in table.TEMPERATURES
    }
    by_point = frame.set_index(["corner", "temperature"])
    assert by_point.loc[("ss", 27), "vgs"] == pytest.approx(by_point.loc[("ff", 27), "vgs"] + 0.2, abs=0.01)
    for row in frame.itertuples():
        vgs_width = analytic_sizing(model_of("nfet", row.corner, row.temperature), row.vgs, 8, 1.0, 0.0, 1e-6)
        assert row.width == pytest.approx(vgs_width[1], rel=0.01)


def test_corner_query_marks_points_that_cannot_reach(ekv_folder):
    hot = plateau_of(model_of("nfet", "tt", 125))
    frame = Table.corner_query("nfet", "size_gmid", ekv_folder, gmid=hot * 1.05, gm=1e-6, length=8, vds=1.0)
    failed = frame[~frame["ok"]]
    assert set(failed["temperature"]) == {125} and len(failed) == 5
    assert failed["note"].str.contains("above the table's greatest").all()
    assert failed["width"].isna().all()


def test_corner_query_raises_for_an_untabled_length(ekv_folder):
    with pytest.raises(TableError, match="tabled: 4, 8, 20"):
        Table.corner_query("nfet", "size_gmid", ekv_folder, gmid=10, gm=1e-6, length=18, vds=1.0)


# COMMAND LINE


def run_device(argv):
    parser = argparse.ArgumentParser(prog="tenon-sizer")
    table.register(parser.add_subparsers(dest="command", required=True))
    arguments = parser.parse_args(["device", *argv])
    arguments.run(arguments)


@pytest.mark.parametrize("text, value", [("1.3u", 1.3e-6), ("5", 5.0), ("200n", 2e-7), ("2meg", 2e6), ("1e-6", 1e-6), ("3m", 3e-3)])
def test_engineering_suffixes(text, value):
    assert table.quantity(text) == pytest.approx(value)


def test_unknown_suffix_is_refused():
    with pytest.raises(argparse.ArgumentTypeError):
        table.quantity("1.3x")


def test_device_command_prints_all_corners(ekv_folder, capsys):
    run_device(["nfet", "--gm", "1.3u", "--gmid", "5", "--l", "8", "--vds", "1", "--vsb", "0.2", "--corner", "all", "--folder", str(ekv_folder)])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 + 15
    assert lines[1].split()[:3] == ["corner", "T", "(C)"]


def test_device_command_one_point_and_stack(ekv_folder, capsys):
    run_device(["pfet", "--id", "0.3u", "--gmid", "8", "--l", "8", "--vds", "0.3", "--corner", "ff", "--temp", "-40", "--folder", str(ekv_folder)])
    run_device(["nfet", "--conductance", "1.6u", "--vgs", "2.9", "--l", "20", "--w", "0.42", "--folder", str(ekv_folder)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[3].startswith("ff") and "series" in lines[5]


def test_device_command_refuses_an_untabled_length(ekv_folder):
    with pytest.raises(SystemExit, match="tabled: 4, 8, 20"):
        run_device(["nfet", "--gm", "1.3u", "--gmid", "5", "--l", "18", "--vds", "1", "--corner", "all", "--folder", str(ekv_folder)])


# REPORT


def test_sizing_report_has_a_corner_table_per_group(ekv_folder, tmp_path):
    text = report.sizing_report(ekv_folder, tmp_path / "no_design.json")
    sections = text.split("\n## ")[1:]
    assert [section.splitlines()[0] for section in sections] == [query.title for query in report.QUERIES]
    for section in sections:
        rows = [line for line in section.splitlines() if line.startswith("| ")]
        assert len(rows) == 1 + 15
