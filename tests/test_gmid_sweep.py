import re
import shutil

import numpy as np
import pytest

from tenon_sizer import kit, spice
from tenon_sizer.gmid import sweep

# One length and width on a coarse grid; the noise pass sits at VDS = 50 mV, deep in
# triode, where the kit's nfet gives negative channel thermal noise at full gate drive.
TINY = sweep.Grid(vgs=(0.0, 3.3, 0.1), vds=((0.05, 0.45, 0.2), (1.0, 3.0, 1.0)), vsb=(0.0, 0.8),
                  lengths=(0.5,), noise_vgs=(0.3, 3.3, 1.0), noise_vds=0.05)

OPTIONS = {"widths": (1.0,), "grid": TINY, "corners": ("tt",), "temperatures": (27,)}

DIVIDER = """* divider
Vin in 0 0
R1 in out 1k
R2 out 0 3k
.control
set filetype=binary
dc vin 0 2 0.5
write divider.raw
.endc
.end
"""

OPERATING_POINT = """* one point of each device
.lib "{library}" tt
Vgn gn 0 1.5
Vdn dn 0 1
Vbn bn 0 -0.8
Xn dn gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Vgp gp 0 -1.5
Vdp dp 0 -1
Vbp bp 0 0.8
Xp dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.control
op
print @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id]
.endc
.end
"""


class RefusingExecutor:
    def submit(self, *arguments, **options):
        raise AssertionError("an unchanged set was rebuilt")


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    summary = sweep.build(folder, workers=2, **OPTIONS)
    assert summary["status"] == "built"
    return folder


def point(table, vgs, vds, vsb):
    indices = [int(np.argmin(np.abs(table[name] - value))) for name, value in (("vsb", vsb), ("vds", vds), ("vgs", vgs))]
    return float(table["id"][(0, 0, *indices)])


# RAW FILES

def test_raw_reader_reads_a_real_run(tmp_path):
    spice.run(DIVIDER, tmp_path)
    plot, = spice.read_raw(tmp_path / "divider.raw")
    np.testing.assert_allclose(plot["v(out)"], 0.75 * plot["v(v-sweep)"], rtol=1e-12)
    assert len(plot["v(out)"]) == 5


def test_raw_reader_refuses_a_truncated_file(tmp_path):
    spice.run(DIVIDER, tmp_path)
    path = tmp_path / "divider.raw"
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(spice.SpiceError, match="cut short"):
        spice.read_raw(path)


def test_runner_reports_the_ngspice_error(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run("* bad\nR1 a 0 1k\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n", tmp_path)


# KIT

def test_unknown_kit_is_an_error(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.library("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        sweep.build(tmp_path, kit_name="nokit", **OPTIONS)


def test_missing_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.library()


# TABLES

def test_tables_hold_the_promised_arrays(tiny):
    shape = (1, 1, 2, 6, 34)
    for device in ("nfet", "pfet"):
        with np.load(tiny / f"{device}_tt_27.npz") as table:
            for name in sweep.QUANTITIES:
                assert table[name].shape == shape and table[name].dtype == np.float32, name
            for name in ("thermal", "flicker"):
                assert table[name].shape == (1, 1, 4)
            assert table["vds"].tolist() == pytest.approx([0.05, 0.25, 0.45, 1.0, 2.0, 3.0])
            assert str(table["device"]) == device
            assert str(table["model"]) == kit.model(device)
            assert str(table["corner"]) == "tt" and float(table["temperature"]) == 27


def test_current_agrees_with_an_operating_point(tiny, tmp_path):
    output = spice.run(OPERATING_POINT.format(library=kit.library()), tmp_path)
    currents = [float(value) for value in re.findall(r"\[id\] = (\S+)", output)]
    assert len(currents) == 2
    for device, current in zip(("nfet", "pfet"), currents):
        with np.load(tiny / f"{device}_tt_27.npz") as table:
            assert point(table, 1.5, 1.0, 0.8) == pytest.approx(abs(current), rel=0.01)


def test_pfet_values_are_magnitudes(tiny):
    with np.load(tiny / "pfet_tt_27.npz") as table:
        for name in ("id", "vth", "vdsat", "gm"):
            assert np.all(table[name] >= 0), name
        assert point(table, 3.3, 1.0, 0.0) > 10 * point(table, 1.0, 1.0, 0.0)


def test_negative_thermal_noise_is_flagged_not_clipped(tiny):
    with np.load(tiny / "nfet_tt_27.npz") as table:
        assert table["noise_vgs"][-1] == pytest.approx(3.3)
        assert table["thermal_spice"][0, 0, -1] < 0
        assert np.isnan(table["thermal"][0, 0, -1])
        assert table["thermal_flag"][0, 0, -1] == sweep.FLAG_NEGATIVE
        assert np.all(np.isfinite(table["flicker"]))


# MANIFEST

def test_unchanged_manifest_skips_the_build(tiny):
    summary = sweep.build(tiny, executor=RefusingExecutor(), **OPTIONS)
    assert summary["status"] == "unchanged"


def test_damaged_table_is_reported_not_rebuilt(tiny, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tiny, folder)
    damaged = folder / "pfet_tt_27.npz"
    damaged.write_bytes(damaged.read_bytes()[:1000])
    with pytest.raises(sweep.TablesError, match="pfet_tt_27.npz: digest mismatch"):
        sweep.build(folder, executor=RefusingExecutor(), **OPTIONS)
    assert damaged.stat().st_size == 1000
