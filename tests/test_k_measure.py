import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tenon_sizer import netlist

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "")
LIBRARY = Path(PDK) / "sky130A/libs.tech/combined/sky130.lib.spice"


NFET = "msky130_fd_pr__nfet_g5v0d10v5"

OPERATING_POINT = """* K from the schematic's device parameters
.lib "{library}" tt
.include {netlists}/transconductor.spice
.include {netlists}/bias_generator.spice
Vdd vdd 0 3.3
Vcm vcm 0 1.8
Vcp vcp 0 0.625
Vcn vcn 0 0.375
Xbias vdd 0 vbn vbp bias_generator
Xdut vdd 0 vcm vcm outp outn vcp vcn vbn vbp cmo transconductor
Bcmo cmo 0 V = v(vbn) + 100*((v(outp)+v(outn))/2 - v(vcm))
.control
op
{prints}
.endc
.end
"""

# every device of one degeneration stack, as many as the design draws
STACK = len(json.loads((ROOT / "designs" / "biquad.json").read_text())["transconductor"]["degeneration"]["lengths"])
DEVICES = {"top": "xm1a", "bottom": "xm1b", "tail": "xm15"}
DEVICES.update({f"stack{index + 1}": f"xm3{'abcdefgh'[index]}" for index in range(STACK)})


def device_parameters(tmp_path):
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"no kit library under PDK_ROOT ({LIBRARY})")
    netlists = tmp_path / "netlist"
    netlist.build(ROOT / "designs/biquad.json", netlists)
    prints = []
    for role, device in DEVICES.items():
        for parameter in ("gm", "gmbs", "gds"):
            prints.append(f"print @m.xdut.{device}.{NFET}[{parameter}]")
    deck = tmp_path / "op.sp"
    deck.write_text(OPERATING_POINT.format(library=LIBRARY, netlists=netlists, prints="\n".join(prints)))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for role, device in DEVICES.items():
        for parameter in ("gm", "gmbs", "gds"):
            match = re.search(rf"@m\.xdut\.{device}\.{NFET}\[{parameter}\] = (\S+)", result.stdout)
            assert match, f"no {parameter} of {device} in the ngspice output"
            values[role, parameter] = float(match.group(1))
    return values


def reference_k(values):
    """g3 over the composite gm of the two series halves, with the top drain held."""
    gm_top, gmb_top, gds_top = (values["top", p] for p in ("gm", "gmbs", "gds"))
    gm_bottom, gmb_bottom, gds_bottom = (values["bottom", p] for p in ("gm", "gmbs", "gds"))
    total_top = gm_top + gmb_top + gds_top
    share = 1 + gds_bottom / total_top
    gm = (gm_bottom + gds_bottom * gm_top / total_top) / share
    gmb = (gm_bottom + gmb_bottom + gds_bottom) / share - gm
    stack = 1 / sum(1 / values[f"stack{index}", "gds"] for index in range(1, STACK + 1))
    return stack / gm, gmb / gm, values["tail", "gds"] / gm


def reference_gmi_ratios(values):
    """The stack's share and the whole input device's current over gm(int)/(1 + K), from device parameters.

    Per unit gm the source follows the gate by a = 1/(1 + eta + K + t), with t the tail's conductance.
    The stack carries K a, the input device (K + t) a, and the textbook gives K/(1 + K).
    """
    k, eta, tail = reference_k(values)
    follower = 1 / (1 + eta + k + tail)
    textbook = k / (1 + k)
    return k * follower / textbook, (k + tail) * follower / textbook


def bench_figures():
    result = subprocess.run(
        ["signoff", "sim", "signoff/biquad.toml", "transconductor_ac", "--corner", "tt", "--schematic"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"([a-z_]+)=(-?[0-9.eE+-]+)", result.stdout))
    return {name: float(value) for name, value in figures.items()}


def test_electrical_k_matches_device_parameters(tmp_path):
    parameters = device_parameters(tmp_path)
    k_reference, eta, tail = reference_k(parameters)
    figures = bench_figures()
    assert 1.0 < k_reference < 2.5
    assert 0.2 < eta < 0.5
    assert math.isclose(figures["k_mid"], k_reference, rel_tol=0.03), (figures["k_mid"], k_reference)
    # the V-I stage against the textbook, from the same device parameters; the bench's ratio counts
    # the stack's current, which leaves out the small share that the tail takes
    bench_ratio = figures["a_dm_mid"] * (1 + figures["k_mid"])
    stack_share, whole = reference_gmi_ratios(parameters)
    assert math.isclose(bench_ratio, stack_share, rel_tol=0.005), (bench_ratio, stack_share)
    assert 1 < whole / bench_ratio < 1.02

    # the common-mode source gain also carries the tail's own conductance
    eta_bench = (1 - figures["a_cm_mid"]) / figures["a_cm_mid"]
    assert math.isclose(eta_bench, eta + tail, rel_tol=0.02), (eta_bench, eta, tail)
