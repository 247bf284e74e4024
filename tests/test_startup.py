import shutil
import subprocess

import numpy as np
import pytest

from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.measure.startup import NODES, report, settled

from test_faults import LIBRARY, ROOT, apply, project_copy

VCM = 1.8
RUNNING = {"idd": 4e-6, "vcm": VCM, "cma": 1.79, "cmb": 1.81, "da": 0.012, "db": -0.3}


def ramp(late=None, **ends):
    """A run of 1.2 ms that reaches its end values (the running point's unless given) at 0.6 ms;
    `late` puts an excursion of one waveform at 1.0 ms."""
    time = np.linspace(0, 1.2e-3, 1201)
    rise = np.clip(time / 0.6e-3, 0, 1)
    waves = {name: ends.get(name, RUNNING[name]) * rise for name in ("idd",) + NODES}
    if late:
        name, value = late
        waves[name][(time > 0.99e-3) & (time < 1.01e-3)] = value
    return time, waves["idd"], {name: waves[name] for name in NODES}


def flag(late=None, **ends):
    return settled(*ramp(late, **ends), RUNNING)[0]


@pytest.mark.parametrize("share, expected", [(1.049, 1), (1.051, 0), (0.951, 1), (0.949, 0)])
def test_supply_just_either_side_of_the_band(share, expected):
    assert flag(idd=share * RUNNING["idd"]) == expected


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("offset, expected", [(0.0899, 1), (0.0901, 0), (-0.0899, 1), (-0.0901, 0)])
def test_each_node_just_either_side_of_the_band(node, offset, expected):
    # the band is 5% of vcm, 90 mV, about the same netlist's operating point
    assert flag(**{node: RUNNING[node] + offset}) == expected


def test_common_modes_are_held_to_the_operating_point_not_to_vcm():
    # node B's common mode 93 mV above vcm, as a sample of a second draw ended, passes when its
    # own operating point puts it there
    point = dict(RUNNING, cmb=VCM + 0.093)
    time, supply, nodes = ramp(cmb=VCM + 0.093)
    assert settled(time, supply, nodes, point)[0] == 1


def test_a_latch_with_opposite_rails_keeps_its_common_mode_and_fails():
    # lpp at 3.10 V and lpn at 0.50 V: the common mode is vcm, the difference is 2.6 V
    time, supply, nodes = ramp(cmb=(3.10 + 0.50) / 2, db=3.10 - 0.50)
    result = settled(time, supply, nodes, dict(RUNNING, cmb=VCM))
    assert result[0] == 0
    assert result[3] == "db" and result[2] == pytest.approx(2.6 + 0.3)


@pytest.mark.parametrize("first, second", [("da", "db"), ("db", "da")])
def test_worst_node_in_both_orders(first, second):
    ends = {first: RUNNING[first] + 0.03, second: RUNNING[second] + 0.01}
    _, _, distance, node = settled(*ramp(**ends), RUNNING)
    assert node == first and distance == pytest.approx(0.03)


def test_an_excursion_in_the_last_quarter_unsettles():
    assert flag(late=("cmb", 0.5)) == 0
    assert flag(late=("idd", 2 * RUNNING["idd"])) == 0


def test_the_ramp_itself_is_before_the_last_quarter():
    assert flag() == 1


def test_no_running_current_cannot_be_judged():
    with pytest.raises(MeasureError, match="not positive"):
        settled(*ramp(), dict(RUNNING, idd=0.0))


# BOTTOM OF THE RANGE
# f0 near 2.5 kHz with Q near 2.9 there, so the ringing's envelope falls with 2Q/w0, about 0.37 ms

def ringing(stop, inside=2.0e-3, frequency=2.5e3, q=2.9):
    """A damped ringing of node A's differential output whose envelope falls into the 90 mV band at
    `inside`, on a run cut at `stop`."""
    time = np.linspace(0, stop, int(stop / 1e-6) + 1)
    envelope = np.minimum(0.09 * np.exp(-(time - inside) * 2 * np.pi * frequency / (2 * q)), 1.0)
    waves = {name: np.full_like(time, RUNNING[name]) for name in ("idd",) + NODES}
    waves["da"] = RUNNING["da"] + envelope * np.cos(2 * np.pi * frequency * time)
    return time, waves["idd"], {name: waves[name] for name in NODES}


def test_slow_ringing_settles_in_the_long_window_only():
    assert settled(*ringing(3.0e-3), RUNNING)[0] == 1
    flag, _, distance, node = settled(*ringing(1.2e-3), RUNNING)
    assert (flag, node) == (0, "da") and distance > 0.5


def test_a_railed_latch_fails_in_the_long_window():
    time, supply, nodes = ringing(3.0e-3)
    nodes["cmb"] = np.full_like(time, (3.10 + 0.50) / 2)
    nodes["db"] = np.full_like(time, 3.10 - 0.50)
    result = settled(time, supply, nodes, dict(RUNNING, cmb=VCM))
    assert result[0] == 0 and result[3] == "db"


def write_run(folder, stop, end):
    point = dict(RUNNING, vc=-1.45, stop=stop)
    (folder / "startup_op.txt").write_text(" ".join(f"{name} {value}" for name, value in point.items()) + "\n")
    time, supply, nodes = ringing(end)
    rows = np.column_stack([time, supply] + [nodes[name] for name in NODES])
    np.savetxt(folder / "startup.txt", rows, header="time idd cma cmb da db", comments="")


def test_report_of_a_long_run_at_the_bottom(tmp_path):
    write_run(tmp_path, 3e-3, 3e-3)
    figures = dict(line.split(" = ") for line in report(tmp_path))
    assert figures["settled"] == "1" and figures["run_ms"] == "3" and figures["vc"] == "-1.45"


def test_a_stop_time_that_is_not_positive_fails(tmp_path):
    write_run(tmp_path, 0.0, 3e-3)
    with pytest.raises(MeasureError, match="stop time 0 s is not positive"):
        report(tmp_path)


@pytest.mark.parametrize("end", [2.9e-3, 1.2e-3])
def test_a_run_cut_short_fails(tmp_path, end):
    write_run(tmp_path, 3e-3, end)
    with pytest.raises(MeasureError, match="before its stop time of 3 ms"):
        report(tmp_path)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        report(tmp_path)
    point = " ".join(f"{name} {value}" for name, value in dict(RUNNING, vc=0.0, stop=1.2e-3).items())
    (tmp_path / "startup_op.txt").write_text(point + "\n")
    (tmp_path / "startup.txt").write_text("time idd cma cmb da db\n0 1 2 3 4\n")
    with pytest.raises(MeasureError, match="expected 6 fields"):
        report(tmp_path)
    (tmp_path / "startup_op.txt").write_text("idd 4e-6 vcm 1.8 cma 1.8 cmb 1.8\n")
    with pytest.raises(MeasureError, match="expected"):
        report(tmp_path)
    (tmp_path / "startup_op.txt").write_text(point.replace("-0.3", "x") + "\n")
    with pytest.raises(MeasureError, match="not a number"):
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
