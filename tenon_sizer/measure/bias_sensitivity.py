import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from tenon_sizer import kit
from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.sizing.devices import mismatch_coefficients

# Gate shifts of the bias generator's devices: name, devices whose gate moves, the net they
# leave, and the matched area (W x L summed over the devices in um2) that sets their sigma.
SHIFTS = (
    ("stack_a", ("XMA",), "ref", "nfet", 6 * 0.42 * 10),
    ("stack_b", ("XMB",), "ref", "nfet", 12 * 0.42 * 10),
    ("mirror_out", ("XMP2 ",), "vbp", "pfet", 3 * 8),
    ("mirror_in", ("XMP1 ",), "vbp", "pfet", 3 * 8),
    ("master_p", ("XMP3 ",), "vbp", "pfet", 3 * 8),
    ("master_n", ("XMN3 ",), "vbn", "nfet", 3 * 8),
)
STEP = 0.002            # V of gate shift for each run
NETLISTS = ("transconductor", "transconductor_q", "cmfb", "biquad")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

DECK = """* f0 and supply current with one gate of the bias generator shifted
.lib "{library}" tt
.include bias.spice
{includes}
.temp 27
.param vcm=1.8 vcc=0.8 vc={control}
Vdd vdd 0 3.3
Vcm vcm 0 {{vcm}}
Vcp vcp 0 {{vcc+vc/2}}
Vcn vcn 0 {{vcc-vc/2}}
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5
Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad
.control
op
let idd = -i(vdd)
echo "idd $&idd"
ac dec 400 3k 20k
let ph = 180/pi*cph((v(bpp)-v(bpn))/(v(inp)-v(inn)))
meas ac f0 when ph=0
echo "f0 $&f0"
.endc
.end
"""


def shifted(netlist, devices, net, shift):
    """The bias generator with the gates of `devices` moved `shift` volts above `net`."""
    out, moved = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if any(line.startswith(prefix) for prefix in devices):
            if words[2] != net:
                raise MeasureError(f"{words[0]} has its gate on {words[2]}, not {net}")
            words[2] = f"{net}_shifted"
            moved += 1
            line = " ".join(words)
        elif line.startswith(".ends"):
            out.append(f"Vshift {net}_shifted {net} {shift}")
        out.append(line)
    if not moved:
        raise MeasureError(f"no device {' '.join(devices)} in the bias generator")
    return "\n".join(out) + "\n"


def simulate(netlists, bias, control):
    library = kit.pdk_file(LIBRARY, "combined library")
    includes = "\n".join(f".include {Path(netlists).resolve() / name}.spice" for name in NETLISTS)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "bias.spice").write_text(bias)
        Path(folder, "run.sp").write_text(DECK.format(library=library, includes=includes, control=control))
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = dict(re.findall(r"^(idd|f0) (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or set(values) != {"idd", "f0"}:
        raise MeasureError(f"ngspice gave no f0 and supply current (exit {result.returncode})")
    return float(values["f0"]), float(values["idd"])


def budget(base, runs, coefficients, step=STEP):
    """Per shift: d ln f0 / dV, d ln idd / dV, the kit's sigma and the two contributions;
    then the totals in quadrature. `runs` maps a shift's name to its (f0, idd)."""
    rows = {}
    for name, _, _, kind, area in SHIFTS:
        f0, idd = runs[name]
        sigma = coefficients[kind] / math.sqrt(area)
        f0_slope = math.log(f0 / base[0]) / step
        idd_slope = math.log(idd / base[1]) / step
        rows[name] = {"sigma_mv": 1e3 * sigma, "f0_per_v": f0_slope, "idd_per_v": idd_slope,
                      "f0_pct": 100 * abs(f0_slope) * sigma, "idd_pct": 100 * abs(idd_slope) * sigma}
    totals = {key: math.sqrt(sum(row[key] ** 2 for row in rows.values())) for key in ("f0_pct", "idd_pct")}
    return rows, totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.measure.bias_sensitivity")
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"))
    parser.add_argument("--control", type=float, required=True, help="vc that gives 8 kHz on these netlists")
    arguments = parser.parse_args(argv)
    try:
        netlist = (arguments.netlists / "bias_generator.spice").read_text()
        base = simulate(arguments.netlists, netlist, arguments.control)
        runs = {name: simulate(arguments.netlists, shifted(netlist, devices, net, STEP), arguments.control)
                for name, devices, net, _, _ in SHIFTS}
        rows, totals = budget(base, runs, mismatch_coefficients())
    except (OSError, MeasureError, kit.KitError) as error:
        print(f"bias_sensitivity: {error}", file=sys.stderr)
        return 1
    print(f"f0 {base[0]:.6g} Hz, supply {1e6 * base[1]:.6g} uA at vc = {arguments.control:g} V")
    print("shift       sigma_mV  dlnf0/dV  dlnI/dV  f0_pct  idd_pct")
    for name, row in rows.items():
        print(f"{name:<11} {row['sigma_mv']:8.3f}  {row['f0_per_v']:8.2f}  {row['idd_per_v']:7.2f}  "
              f"{row['f0_pct']:6.2f}  {row['idd_pct']:7.2f}")
    print(f"total                                      {totals['f0_pct']:6.2f}  {totals['idd_pct']:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
