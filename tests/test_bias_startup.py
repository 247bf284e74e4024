import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tenon_sizer import netlist

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# the five corners and the crossings the specification's ranges allow
CASES = {
    "tt": ("tt", 27, 3.3), "ss_hot": ("ss", 125, 3.0), "ff_cold": ("ff", -40, 3.6),
    "sf": ("sf", 27, 3.3), "fs": ("fs", 27, 3.3),
    "ss_cold_3v0": ("ss", -40, 3.0), "ff_hot_3v0": ("ff", 125, 3.0), "fs_cold_3v0": ("fs", -40, 3.0),
}

DECK = """* bias generator start-up from a supply ramp
.lib "{library}" {process}
.temp {temp}
.include {netlists}/bias_generator.spice
Vdd vdd 0 pwl(0 0 100u {vdd})
Xbias vdd 0 vbn vbp bias_generator
Vst vst 0 {vdd}
Xsteady vst 0 vbns vbps bias_generator
.control
op
let running = -i(vst)
print running
tran 1u 1m 0 1u uic
meas tran ramped find i(vdd) at=1m
.endc
.end
"""


def simulate(folder, netlists, case):
    process, temp, vdd = CASES[case]
    run = folder / case
    run.mkdir()
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (run / "startup.sp").write_text(DECK.format(library=LIBRARY, process=process, temp=temp, vdd=vdd,
                                                netlists=netlists))
    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=run, capture_output=True, text=True, timeout=300)
    running = re.search(r"^running = (\S+)", result.stdout, re.M)
    ramped = re.search(r"^ramped\s*=\s*(\S+)", result.stdout, re.M)
    assert running and ramped, result.stdout + result.stderr
    return float(running.group(1)), -float(ramped.group(1))


def test_generator_starts_from_a_ramp_at_every_corner(tmp_path):
    if shutil.which("ngspice") is None or not LIBRARY.is_file():
        pytest.fail("ngspice or the kit library is missing")
    netlists = tmp_path / "netlist"
    netlist.build(ROOT / "designs" / "biquad.json", netlists)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CASES, pool.map(lambda case: simulate(tmp_path, netlists, case), CASES)))
    # the branches run at a third of the pair's current (0.14 uA in all at ss_hot); a generator left in
    # its zero-current state draws leakage of a few nA
    for case, (running, ramped) in results.items():
        assert running > 0.05e-6, (case, running)
        assert ramped == pytest.approx(running, rel=0.05), (case, running, ramped)
