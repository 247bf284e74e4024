import shutil
import subprocess

import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.startup import report, settled

from test_faults import LIBRARY, ROOT, apply, project_copy

VCM = 1.8
RUNNING = 4e-6


def ramp(supply_end=RUNNING, common_a_end=VCM, common_b_end=VCM, late=None):
    """A run of 1.2 ms that reaches its end values at 0.6 ms; `late` puts an excursion at 1.0 ms."""
    time = np.linspace(0, 1.2e-3, 1201)
    rise = np.clip(time / 0.6e-3, 0, 1)
    supply = supply_end * rise
    common_a = common_a_end * rise
    common_b = common_b_end * rise
    if late:
        name, value = late
        target = {"supply": supply, "a": common_a, "b": common_b}[name]
        target[(time > 0.99e-3) & (time < 1.01e-3)] = value
    return time, supply, common_a, common_b


def flag(*arguments, **options):
    return settled(*ramp(*arguments, **options), RUNNING, VCM)[0]


@pytest.mark.parametrize("share, expected", [(1.049, 1), (1.051, 0), (0.951, 1), (0.949, 0)])
def test_supply_just_either_side_of_the_band(share, expected):
    assert flag(supply_end=share * RUNNING) == expected


@pytest.mark.parametrize("share, expected", [(1.049, 1), (1.051, 0), (0.951, 1), (0.949, 0)])
def test_common_mode_just_either_side_of_the_band(share, expected):
    assert flag(common_a_end=share * VCM) == expected
    assert flag(common_b_end=share * VCM) == expected


@pytest.mark.parametrize("node", ["a", "b"])
def test_worst_common_mode_in_both_orders(node):
    _, _, common = settled(*ramp(common_a_end=VCM * (1.03 if node == "a" else 1.01),
                                 common_b_end=VCM * (1.01 if node == "a" else 1.03)), RUNNING, VCM)
    assert common == pytest.approx(0.03)


def test_an_excursion_in_the_last_quarter_unsettles():
    assert flag(late=("b", 0.5)) == 0
    assert flag(late=("supply", 2 * RUNNING)) == 0


def test_the_ramp_itself_is_before_the_last_quarter():
    assert flag() == 1


def test_no_running_current_cannot_be_judged():
    with pytest.raises(MeasureError, match="not positive"):
        settled(*ramp(), 0.0, VCM)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        report(tmp_path)
    (tmp_path / "startup_op.txt").write_text(f"idd {RUNNING} vcm {VCM}\n")
    (tmp_path / "startup.txt").write_text("time idd cma cmb\n0 1 2\n")
    with pytest.raises(MeasureError, match="expected 4 fields"):
        report(tmp_path)
    (tmp_path / "startup_op.txt").write_text("idd x vcm 1.8\n")
    with pytest.raises(MeasureError):
        report(tmp_path)


# SIMULATION

def run_startup(folder, netlists):
    bench = (ROOT / "benches" / "startup.sp").read_text()
    title, _, body = bench.partition("\n")
    includes = "".join(f".include {netlists / name}.spice\n"
                       for name in ("bias_generator", "transconductor", "transconductor_q", "cmfb", "biquad"))
    header = f'.lib "{LIBRARY}" tt\n.param vdd=3.3\n.temp 27\n{includes}'
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return dict(line.split(" = ") for line in report(folder))


@pytest.mark.parametrize("patched", [False, True], ids=["as_drawn", "startup_removed"])
def test_biquad_starts_only_with_its_startup_device(tmp_path, patched):
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    copy = project_copy(tmp_path)
    if patched:
        apply(ROOT / "tests" / "cases" / "startup_removed.patch", copy)
    result = subprocess.run(["python3", "-m", "tenon_sizer.cli", "netlist", "biquad"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    netlists = copy / "build" / "netlist"
    assert ("XMS1" in (netlists / "bias_generator.spice").read_text()) != patched
    folder = tmp_path / "run"
    folder.mkdir()
    figures = run_startup(folder, netlists)
    assert figures["settled"] == ("0" if patched else "1"), figures
