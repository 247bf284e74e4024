import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from tenon_sizer.sizing.devices import capacitor_coefficients, mim_capacitance

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
HEADER = "corner,vc,f0_hz,q,peak_gain_db,idd_ua"
CONTROLS = 12
TABLE = Path("views/biquad_characterisation.csv")
DESIGN = Path("designs/biquad.json")
OUT = Path("build/veriloga")

# The transconductor reads 0.52 to 0.66% THD at 0.5 V differential peak (doc/transconductor.md).
# A tanh stage gives a third harmonic of (v/V)^2/12, so 1.9 V puts it at 0.58%.
LIMIT_V = 1.9
COMMON_MODE_S = 1e-3  # ideal CMFB, seen by the common mode only


class ModelError(RuntimeError):
    pass


# CHARACTERISATION

def read_characterisation(path):
    """Rows of the characterisation by corner, each a dict of arrays in rising vc."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None

    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines) or lines[number].strip() != HEADER:
        raise ModelError(f"{path}:{number + 1}: expected the header {HEADER!r}")

    columns = HEADER.split(",")
    rows = {corner: [] for corner in CORNERS}
    for number, line in enumerate(lines[number + 1:], number + 2):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise ModelError(f"{path}:{number}: expected {len(columns)} fields, found {len(fields)}")
        corner = fields[0]
        if corner not in rows:
            raise ModelError(f"{path}:{number}: unknown corner {corner!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: a value is not finite")
        vc, f0, q, _, idd = values
        if f0 <= 0 or q <= 0 or idd <= 0:
            raise ModelError(f"{path}:{number}: f0, q and idd must be positive")
        rows[corner].append(values)

    expected = np.round(np.linspace(-1.45, 1.3, CONTROLS), 4)
    table = {}
    for corner, found in rows.items():
        found.sort()
        controls = np.array([row[0] for row in found])
        if len(found) != CONTROLS or not np.allclose(controls, expected, rtol=0, atol=1e-9):
            raise ModelError(f"{path}: corner {corner} needs one row at each of {', '.join(f'{v:g}' for v in expected)} V")
        data = np.array(found)
        table[corner] = dict(zip(columns[1:], data.T))
    return table


def read_capacitors(design_path):
    """C1 and C2 in F: each two antiparallel halves of whole MiM units, typical kit values."""
    design_path = Path(design_path)
    try:
        biquad = json.loads(design_path.read_text())["biquad"]
        side = float(biquad["capacitor_unit_side"])
        halves = int(biquad["c1_half_units"]), int(biquad["c2_half_units"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{design_path}: no capacitor units in the biquad ({error})") from None
    unit = mim_capacitance(side, capacitor_coefficients()["typical"])
    return tuple(2 * count * unit for count in halves)


# MODEL LAW

def law(rows, c1, c2):
    """Gm, GmQ and Gm1 in S at each table control."""
    gm = 2 * math.pi * rows["f0_hz"] * math.sqrt(c1 * c2)
    gmq = gm * math.sqrt(c1 / c2) / rows["q"]
    gm1 = gmq * 10 ** (rows["peak_gain_db"] / 20)
    return {"gm": gm, "gmq": gmq, "gm1": gm1}


def splines(rows, c1, c2):
    """Cubic splines in vc of ln Gm, Q, peak gain (dB) and supply current (A)."""
    vc = rows["vc"]
    gm = law(rows, c1, c2)["gm"]
    return {"log_gm": CubicSpline(vc, np.log(gm)), "q": CubicSpline(vc, rows["q"]),
            "gain_db": CubicSpline(vc, rows["peak_gain_db"]), "idd": CubicSpline(vc, 1e-6 * rows["idd_ua"])}


def control_for(rows, frequency):
    """The control at which the table's f0 passes frequency, on the model's own spline."""
    spline = CubicSpline(rows["vc"], np.log(rows["f0_hz"]))
    target = math.log(frequency)
    roots = [float(root) for root in spline.solve(target, extrapolate=False)
             if rows["vc"][0] <= root <= rows["vc"][-1]]
    if len(roots) != 1:
        raise ModelError(f"{frequency:g} Hz is reached {len(roots)} times over the table's control range")
    return roots[0]


# VERILOG-A

def _number(value):
    return f"{value:.9e}"


def _polynomial(coefficients, step, resolution):
    """u (c1 + u (c2 + u c3)) from the spline's coefficients, highest power first.

    Terms below resolution over the segment are dropped, because they are the solver's
    round-off and would make the written model differ from one numpy build to the next.
    """
    c3, c2, c1 = (0.0 if abs(value) * step ** power < resolution else float(f"{value:.6e}")
                  for value, power in zip(coefficients, (3, 2, 1)))
    return f"u * ({c1:.6e} + u * ({c2:.6e} + u * {c3:.6e}))"


def corner_block(rows, c1, c2):
    fits = splines(rows, c1, c2)
    vc = rows["vc"]
    gm = law(rows, c1, c2)["gm"]
    branches = []
    for k in range(len(vc) - 1):
        if k == 0:
            test = f"if (vc < {vc[1]:.4f}) begin"
        elif k < len(vc) - 2:
            test = f"else if (vc < {vc[k + 1]:.4f}) begin"
        else:
            test = "else begin"
        step = vc[k + 1] - vc[k]
        body = [
            f"u = vc - ({vc[k]:.4f});",
            f"gm = {_number(gm[k])} * exp({_polynomial(fits['log_gm'].c[:3, k], step, 1e-9)});",
            f"q = {_number(rows['q'][k])} + {_polynomial(fits['q'].c[:3, k], step, 1e-9)};",
            f"gain_db = {_number(rows['peak_gain_db'][k])} + {_polynomial(fits['gain_db'].c[:3, k], step, 1e-9)};",
            f"idd = {_number(1e-6 * rows['idd_ua'][k])} + {_polynomial(fits['idd'].c[:3, k], step, 1e-15)};",
        ]
        branches.append("      " + test + "".join(f"\n        {line}" for line in body) + "\n      end")
    return "\n".join(branches)


def verilog_a(table, c1, c2):
    low = min(rows["vc"][0] for rows in table.values())
    high = max(rows["vc"][-1] for rows in table.values())
    blocks = []
    for index, corner in enumerate(CORNERS):
        if index == 0:
            test = f"if (corner == {index})"
        elif index < len(CORNERS) - 1:
            test = f"else if (corner == {index})"
        else:
            test = "else"
        blocks.append(f"    {test} begin // {corner}\n{corner_block(table[corner], c1, c2)}\n    end")
    tables = "\n".join(blocks)
    return f"""// Gm-C bandpass biquad as two integrators in its own Gm and C, written from the characterisation table
`include "constants.vams"
`include "disciplines.vams"

module biquad(vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm);
  inout vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm;
  electrical vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm;

  parameter integer corner = 0 from [0:{len(CORNERS) - 1}]; // {' '.join(CORNERS)}
  parameter real c1 = {_number(c1)}; // node A, floating
  parameter real c2 = {_number(c2)}; // node B, floating
  parameter real limit = {LIMIT_V}; // input stage tanh limit (V)
  parameter real gcm = {COMMON_MODE_S}; // common-mode conductance to vcm

  real vc, u, gm, q, gain_db, idd, gmq, gm1, vin, va, vb, cma, cmb;

  analog begin
    vc = min(max(V(vcp, vcn), {low:.4f}), {high:.4f});

    // CHARACTERISED LAW
{tables}

    gmq = gm * sqrt(c1 / c2) / q;
    gm1 = gmq * pow(10, gain_db / 20);

    // INTEGRATORS
    vin = V(inp, inn);
    va = V(bpp, bpn);
    vb = V(lpp, lpn);
    I(bpp, bpn) <+ c1 * ddt(va) + gmq * va + gm * vb - gm1 * limit * tanh(vin / limit);
    I(lpp, lpn) <+ c2 * ddt(vb) - gm * va;

    // COMMON MODE
    cma = (V(bpp) + V(bpn)) / 2 - V(vcm);
    cmb = (V(lpp) + V(lpn)) / 2 - V(vcm);
    I(bpp, vcm) <+ gcm * cma;
    I(bpn, vcm) <+ gcm * cma;
    I(lpp, vcm) <+ gcm * cmb;
    I(lpn, vcm) <+ gcm * cmb;

    // SUPPLY
    I(vdd, vss) <+ idd;
  end
endmodule
"""


# BUILD

def compile_model(source, target):
    """OpenVAF's build of a Verilog-A file; raises ModelError with its message when it fails."""
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise ModelError(f"{source}: no Verilog-A model")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        message = " ".join((result.stderr or result.stdout).split())[:400]
        raise ModelError(f"{source}: openvaf failed (exit {result.returncode}): {message}")
    return target


def write(design_path, table_path, out_folder):
    """Write biquad.va into out_folder and compile it to biquad.osdi beside it."""
    table = read_characterisation(table_path)
    c1, c2 = read_capacitors(design_path)
    folder = Path(out_folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "biquad.va"
    source.write_text(verilog_a(table, c1, c2))
    return source, compile_model(source, folder / "biquad.osdi")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.views.veriloga")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    try:
        written = write(arguments.design, arguments.table, arguments.out)
    except ModelError as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1
    print("\n".join(str(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
