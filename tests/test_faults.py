import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PATCHES = sorted(FAULTS.glob("*.patch"))


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("templates", "tenon_sizer", "designs", "signoff", "benches"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def apply(patch, folder):
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_fault_has_a_patch_entry():
    config = (ROOT / "signoff" / "biquad.toml").read_text()
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in config


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_bug_and_applies(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    apply(patch, project_copy(tmp_path))


def test_triode_widened_leaves_the_replica_alone(tmp_path):
    import json

    copy = project_copy(tmp_path)
    apply(FAULTS / "triode_widened.patch", copy)
    before = json.loads((ROOT / "designs" / "biquad.json").read_text())
    after = json.loads((copy / "designs" / "biquad.json").read_text())
    assert after["bias_generator"] == before["bias_generator"]
    assert after["transconductor"]["degeneration"]["w"] == pytest.approx(3 * before["transconductor"]["degeneration"]["w"])


OPERATING_POINT = """* boost_removed: gain left
.lib "{library}" tt
.include {netlists}/transconductor.spice
.include {netlists}/bias_generator.spice
Vdd vdd 0 3.3
Vcm vcm 0 1.8
Vcp vcp 0 0.8
Vcn vcn 0 0.8
Xbias vdd 0 vbn vbp bias_generator
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5
Xopen vdd 0 inp inn outp outn vcp vcn vbn vbp cmo transconductor
Bcmo cmo 0 V = v(vbn) + 100*((v(outp)+v(outn))/2 - v(vcm))
Xshort vdd 0 inp inn shp shn vcp vcn vbn vbp vbn transconductor
Vshp shp vcm 0
Vshn shn vcm 0
.control
op
{prints}
ac dec 10 1m 10m
let gain = abs(v(outp)-v(outn))
let gm = abs(real(i(vshp)))
meas ac gain_left find gain at=2m
meas ac gm_left find gm at=2m
.endc
.end
"""


def test_boost_removed_gain_matches_hand_calculation(tmp_path):
    """With the cascodes gone the divider's pass device sits at the output common mode.

    The gain left is 2 Gm / G, where Gm is the short-circuit transconductance of the
    patched cell and G the conductance at an output: the fold source M17, the sink M19
    and the pass device M5 into the divider node, whose other side is held low by M6.
    """
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    copy = project_copy(tmp_path)
    apply(FAULTS / "boost_removed.patch", copy)
    result = subprocess.run(["python3", "-m", "tenon_sizer.cli", "netlist", "biquad"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    netlists = copy / "build" / "netlist"
    assert "M11" not in (netlists / "transconductor.spice").read_text()

    devices = {"fold": ("xm17", "pfet"), "sink": ("xm19", "nfet"), "pass": ("xm5", "pfet")}
    prints = []
    for device, kind in devices.values():
        for parameter in ("gds", "vth", "vgs"):
            prints.append(f"print @m.xopen.{device}.msky130_fd_pr__{kind}_g5v0d10v5[{parameter}]")
    deck = tmp_path / "gain.sp"
    deck.write_text(OPERATING_POINT.format(library=LIBRARY, netlists=netlists, prints="\n".join(prints)))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr

    def value(pattern):
        match = re.search(pattern + r"\s*=\s*(\S+)", run.stdout)
        assert match, pattern
        return float(match.group(1))

    conductance = sum(value(rf"@m\.xopen\.{device}\.msky130_fd_pr__{kind}_g5v0d10v5\[gds\]")
                      for device, kind in devices.values())
    gm = value(r"gm_left\s*")
    gain = value(r"gain_left\s*")
    hand = 2 * gm / conductance

    # the pass device is held off: its gate drive is below its threshold
    vgs_pass = value(r"@m\.xopen\.xm5\.msky130_fd_pr__pfet_g5v0d10v5\[vgs\]")
    vth_pass = value(r"@m\.xopen\.xm5\.msky130_fd_pr__pfet_g5v0d10v5\[vth\]")
    assert abs(vgs_pass) < abs(vth_pass)

    assert gain < 100, gain
    assert hand == pytest.approx(gain, rel=0.2), (hand, gain)
