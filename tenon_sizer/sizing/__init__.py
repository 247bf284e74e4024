import csv
import hashlib
import json
import math
import sys
from pathlib import Path

from ..gmid.table import FOLDER as TABLES, text_table
from ..netlist import write_atomic
from . import currents, mismatch, operating, rules, size, specification
from .devices import SizingError, mim_capacitance

DESIGN = Path("designs/biquad.json")
BUDGET = Path("build/size/budget.csv")

# The table files hold zip timestamps, so the digest is taken over what the set was built from
MANIFEST_INPUTS = ("format", "kit", "library_digest", "ngspice", "grid", "widths", "devices", "corners",
                   "temperatures", "compressed", "mantissa_bits", "tables")


def manifest_digest(folder):
    path = Path(folder) / "manifest.json"
    try:
        manifest = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"gm/ID tables: {path} cannot be read ({error.strerror}); build the tables first") from error
    except json.JSONDecodeError as error:
        raise SizingError(f"gm/ID tables: {path} is not valid JSON ({error.msg})") from error
    missing = [key for key in MANIFEST_INPUTS if key not in manifest]
    if missing:
        raise SizingError(f"gm/ID tables: {path} lacks {', '.join(missing)}")
    text = json.dumps({key: manifest[key] for key in MANIFEST_INPUTS}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def design_text(sized, command, digest):
    capacitor = sized.capacitor
    requirements = sized.requirements
    data = {
        "command": command,
        "tables": digest,
        "sized_by": "tenon-sizer size from the gm/ID tables; generated, do not edit",
        "units": "um",
        "transconductor": sized.design["transconductor"],
        "bias_generator": sized.design["bias_generator"],
        "cmfb": sized.design["cmfb"],
        "biquad": {
            "control": list(requirements.control),
            "control_centre": requirements.control_centre,
            "q_split": [1, rules.Q_SPLIT],
            "capacitor_unit_side": capacitor["unit_side"],
            "c1_half_units": capacitor["c1_half_units"],
            "c2_half_units": capacitor["c2_half_units"],
            "cmfb_miller_units": rules.CMFB_MILLER_UNITS,
            "cmfb_hold_units": rules.CMFB_HOLD_UNITS,
            "bench_capacitor_side": capacitor["bench_side"],
        },
    }
    return json.dumps(_rounded(data), indent=2) + "\n"


def _rounded(value):
    if isinstance(value, float):
        value = round(value, 4)
        return int(value) if value.is_integer() else value
    if isinstance(value, dict):
        return {key: _rounded(entry) for key, entry in value.items()}
    if isinstance(value, list):
        return [_rounded(entry) for entry in value]
    return value


def write_budget(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.partial")
    with open(temporary, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=("part", "branch", "corner", "current_a"))
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "current_a": f"{row['current_a']:.4e}"})
    temporary.replace(path)


# REPORT

def table(headers, rows):
    return text_table(list(headers), [[str(cell) for cell in row] for row in rows])


def report(sized, stream=sys.stdout):
    design = sized.design
    pair = design["transconductor"]["input_pair"]
    print(f"input pair {pair['w']}/{pair['l']} x {pair['series']} in series, "
          f"degeneration {design['transconductor']['degeneration']['lengths']}, "
          f"replica {design['bias_generator']['replica']['lengths']}", file=stream)

    print("\nbudget (A):", file=stream)
    totals = currents.budget_totals(sized.budget)
    parts = {}
    for row in sized.budget:
        key = (row["part"] if row["part"] not in rules.CELLS else "4 transconductors", row["corner"])
        parts[key] = parts.get(key, 0.0) + row["current_a"]
    names = sorted({part for part, _ in parts}, key=lambda name: (name != "4 transconductors", name))
    corners = list(totals)
    lines = [[name] + [f"{parts[name, corner]:.3e}" for corner in corners] for name in names]
    lines.append(["total"] + [f"{totals[corner]:.3e}" for corner in corners])
    print(table(["part"] + corners, lines), file=stream)

    print("\ntuning range (biquad f0 at the ends of the declared control, wiring included):", file=stream)
    lines = [[row["corner"], row["temperature"], f"{row['vdd']:g}", row["cap"], f"{row['f0_min_hz']:.0f}",
              f"{row['f0_max_hz']:.0f}", f"{row['ratio']:.2f}", f"{row['alpha_min']:.3f}", f"{row['alpha_max']:.3f}"]
             for row in sized.tuning]
    print(table(["corner", "T", "vdd", "cap", "f0_min", "f0_max", "ratio", "alpha_min", "alpha_max"], lines), file=stream)

    print("\nK, gmi and the fold node at mid control, and the fold against the signal current at the top:",
          file=stream)
    lines = []
    top = sized.requirements.control[1]
    for (corner, temperature), (point, bias, cells) in sized.evaluation.items():
        cell = cells[0.0]
        lines.append([corner, temperature, f"{cell.k:.3f}", f"{cell.eta:.3f}", f"{cell.gmi * 1e6:.3f}",
                      f"{bias.current * 1e9:.1f}", f"{point.vdd - cell.nodes['f1']:.3f}",
                      f"{size.fold_over_peak(cells[top], sized.requirements):.2f}",
                      "starved" if any(entry.starved for entry in cells.values()) else ""])
    print(table(["corner", "T", "K", "eta", "gmi_uS", "I_gen_nA", "vdd-f1", "fold/peak", "note"], lines),
          file=stream)

    print("\nQ budget at the 8 kHz control (fractions of Q):", file=stream)
    capacitor = sized.capacitor
    print(f"C1:C2 = 2 x {capacitor['c1_half_units']} : 2 x {capacitor['c2_half_units']} units of {capacitor['unit_side']} um "
          f"({capacitor['unit_f'] * 1e15:.1f} fF typical), divider split 1:{rules.Q_SPLIT}; with node A's "
          f"extra load and the extraction's excess the ratio is {size.check_ratio(sized.q_budget):+.2%} off at tt", file=stream)
    lines = [[row["corner"], row["temperature"], f"{row['lag_deg']:.3f}", f"{row['gain_db']:.1f}",
              f"{row['unit_ratio']:+.4f}", f"{row['phase_lag']:+.4f}", f"{row['finite_gain']:+.4f}",
              f"{row['node_loading']:+.4f}", f"{row['extraction']:+.4f}", f"{row['total']:+.4f}",
              "starved" if row["starved"] else ""]
             for row in sized.q_budget]
    print(table(["corner", "T", "lag_deg", "gain_dB", "units", "lag", "gain", "loading", "extraction", "total",
                 "note"], lines),
          file=stream)

    print("\nheadroom, least margin of each group over 15 points and both supply ends:", file=stream)
    lines = []
    for name in dict.fromkeys(row["group"] for row in sized.headroom):
        worst = min((row for row in sized.headroom if row["group"] == name), key=lambda row: row["margin"])
        lines.append([name, "gated" if worst["gated"] else "printed", worst["corner"], worst["temperature"],
                      f"{worst['vdd']:g}", f"{worst['vds']:.3f}", f"{worst['vdsat']:.3f}", f"{worst['margin']:+.3f}"])
    print(table(["group", "check", "corner", "T", "vdd", "vds", "vdsat", "margin"], lines), file=stream)

    print("\nnode offset at the bottom of the range and at the centre frequency's control "
          "(from the kit's threshold mismatch):", file=stream)
    lines = [[row["corner"], row["temperature"], f"{row['alpha']:.4f}", f"{row['sigma_current'] * 1e12:.0f}",
              f"{row['sigma_v'] * 1e3:.1f}", f"{row['three_sigma_v'] * 1e3:.0f}",
              f"{row['three_sigma_centre_v'] * 1e3:.0f}"] for row in sized.offset]
    print(table(["corner", "T", "alpha", "sigma_I_pA", "sigma_mV", "3sigma_mV", "3sigma_at_f0_mV"], lines),
          file=stream)


def command_size(arguments):
    command = f"tenon-sizer size {arguments.specification}"
    requirements = specification.load(arguments.specification)
    digest = manifest_digest(arguments.tables)
    tables = size.load_tables(arguments.tables)
    sized = size.size(requirements, tables)
    sized.capacitor["bench_side"] = bench_side(sized.capacitor)
    report(sized)
    text = design_text(sized, command, digest)
    if arguments.mismatch:
        budget = mismatch.budget(sized, text, arguments.op_folder.parent / "mismatch")
        mismatch.report(budget, table)
        for row in mismatch.check(budget.rows, advisory=arguments.mismatch_advisory):
            print(f"advisory, not gated: {mismatch.gate_message(row)}")
    write_budget(sized.budget, arguments.budget)
    write_atomic(arguments.out, text)
    print(f"\nwrote {arguments.out} and {arguments.budget}")
    if arguments.operating_point:
        misses = operating.compare(arguments.out, sized, arguments.op_folder, tables)
        print(f"\n{len(misses)} of the predicted figures differ from ngspice by more than "
              f"{operating.TOLERANCE:.0%}")


def bench_side(capacitor):
    """The square MiM of the transconductor bench that equals C2 at the typical corner: its units,
    the wiring between node B's sides and half of one side's wiring to the other nets."""
    coefficients = size.capacitor_coefficients()["typical"]
    total = (capacitor["c2_units"] * mim_capacitance(capacitor["unit_side"], coefficients)
             + rules.NODE_COUPLING["b"] + rules.NODE_WIRING["b"] / 2)
    side = math.sqrt(total / coefficients["area"]) - coefficients["bias"]
    return round(side, 2)


def register(commands):
    parser = commands.add_parser("size", help="size the biquad's cells from the gm/ID tables")
    parser.add_argument("specification", type=Path)
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--out", type=Path, default=DESIGN)
    parser.add_argument("--budget", type=Path, default=BUDGET)
    parser.add_argument("--op-folder", type=Path, default=Path("build/size/op"))
    parser.add_argument("--no-operating-point", dest="operating_point", action="store_false",
                        help="skip the comparison with ngspice operating points")
    parser.add_argument("--no-mismatch", dest="mismatch", action="store_false",
                        help="skip the mismatch budget (about a minute of ngspice)")
    parser.add_argument("--mismatch-advisory", action="store_true",
                        help="print the mismatch targets that miss and write the design anyway")
    parser.set_defaults(run=command_size)
    return parser
