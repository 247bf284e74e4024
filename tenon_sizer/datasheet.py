import csv
import math
import statistics
import tomllib
from pathlib import Path

from .measure.biquad import MeasureError
from .measure.characterisation import CORNERS, read_table

CONFIGURATION = Path("signoff/biquad.toml")
VIEWS = Path("views")
VALUES = Path("build/signoff/biquad/spec/values.csv")
OUT = Path("doc/datasheet_biquad.md")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SIGNOFF_COMMAND = "signoff run signoff/biquad.toml"
TARGET_HZ = 8000.0

PINS = (
    ("vdd, vss", "supply", "3.3 V nominal, 3.0 to 3.6 V over the corners"),
    ("inp, inn", "in", "differential input, common mode at vcm"),
    ("bpp, bpn", "out", "bandpass output"),
    ("lpp, lpn", "out", "lowpass output"),
    ("vcp, vcn", "in", "tuning control, vcp = 0.8 V + vc/2 and vcn = 0.8 V - vc/2, vc from -1.45 to 1.3 V"),
    ("vcm", "in", "signal common-mode reference, 1.8 V"),
)

# Every plot is optional except the tuning law, and a missing table is reported in the datasheet
RESPONSE = ("biquad_response.csv", ["vc", "frequency_hz", "gain_db", "phase_deg"])
DISTORTION = ("biquad_distortion.csv", ["input_vpp", "output_vpp", "thd_in_pct", "thd_pct"])
MISMATCH = ("biquad_mismatch.csv", ["sample", "f0_hz", "q", "idd_ua"])


class DatasheetError(RuntimeError):
    pass


# READERS

def provenance(lines):
    """Command and commit from a generated file's leading comment lines."""
    found = {}
    for line in lines:
        if not line.startswith("#"):
            break
        key, _, value = line[1:].strip().partition(":")
        if key in ("command", "commit") and value.strip():
            found[key] = value.strip()
    return found


def read_values(path):
    """Sign-off values by row as (where, value) pairs, and the run's command and commit if the file names them."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from error
    run = provenance(lines)
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    reader = csv.reader(body)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for fields in reader:
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: {','.join(fields)!r} has {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}: row {fields[0]} at {fields[1]} has value {fields[2]!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: row {fields[0]} at {fields[1]} is not finite")
        values.setdefault(fields[0], []).append((fields[1], value))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values, run


def read_rows(configuration):
    """Spec rows and corners of the sign-off configuration and the files it includes, limits file first."""
    configuration = Path(configuration)
    own = tomllib.loads(configuration.read_text())
    included = own.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows, corners = [], []
    for path in [Path(name) for name in included] + [configuration]:
        data = own if path == configuration else tomllib.loads(path.read_text())
        rows += data.get("spec", [])
        corners += data.get("corner", [])
    return rows, corners


def read_view(folder, name, columns):
    """Rows of a generated table under views, or None when it has not been made."""
    path = Path(folder) / name
    if not path.exists():
        return None, {}
    lines = path.read_text().splitlines()
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    reader = csv.reader(body)
    if next(reader, None) != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for fields in reader:
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}: {','.join(fields)!r} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}: {','.join(fields)!r} holds a field that is not a number") from None
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows, provenance(lines)


# SPECIFICATION TABLE

def number(value):
    if value is None:
        return "-"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def summarise(row, found):
    """Least, typical and greatest of a row, and the figures its limit is judged on."""
    values = [value for _, value in found]
    statistic = row.get("statistic")
    if statistic in ("sigma", "sigma/mean", "mean"):
        return None, values[0], None, values
    if statistic == "3sigma":
        low, high = min(values), max(values)
        return low, (low + high) / 2, high, values
    if row.get("samples"):
        return min(values), statistics.fmean(values), max(values), values
    typical = [value for where, value in found if where == "tt" or len(found) == 1]
    return min(values), typical[0] if len(typical) == 1 else None, max(values), values


def status(row, judged):
    low, high = row.get("min"), row.get("max")
    missed = any((low is not None and value < low) or (high is not None and value > high) for value in judged)
    if low is None and high is None:
        verdict = "measured"
    else:
        verdict = "missed" if missed else "met"
    return f"{verdict} (stretch)" if row.get("stretch") else verdict


def specification_table(rows, values):
    lines = ["| Row | Unit | Min | Typ | Max | Limit | Status |", "|---|---|---|---|---|---|---|"]
    unmeasured = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            unmeasured.append(row)
            lines.append(f"| {row['name']} | {row.get('unit', '-')} | - | - | - | {limit_text(row)} | not measured |")
            continue
        low, typical, high, judged = summarise(row, found)
        lines.append(f"| {row['name']} | {row.get('unit', '-')} | {number(low)} | {number(typical)} | {number(high)} "
                     f"| {limit_text(row)} | {status(row, judged)} |")
    return lines, unmeasured


# PLOTS

def figure_path(out, name):
    return out.parent / out.stem / f"{name}.png"


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})


def plot_tuning(table, path, pyplot):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        rows = table[corner]
        left.semilogy([row[0] for row in rows], [row[1] for row in rows], marker=".", label=corner)
        right.plot([row[0] for row in rows], [row[2] for row in rows], marker=".", label=corner)
    left.axhline(TARGET_HZ, color="grey", linewidth=0.8, linestyle="--")
    left.set_xlabel("vc (V)")
    left.set_ylabel("f0 (Hz)")
    right.set_xlabel("vc (V)")
    right.set_ylabel("Q")
    left.legend(fontsize=7)
    left.grid(True, which="both", linewidth=0.3)
    right.grid(True, linewidth=0.3)
    save(figure, path)
    pyplot.close(figure)


def plot_response(rows, path, pyplot):
    figure, axis = pyplot.subplots(figsize=(6, 3.2))
    for control in sorted({row[0] for row in rows}):
        points = [row for row in rows if row[0] == control]
        axis.semilogx([row[1] for row in points], [row[2] for row in points], label=f"vc = {control:g} V")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("bpp-bpn over inp-inn (dB)")
    axis.set_ylim(-40, 5)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, path)
    pyplot.close(figure)


def plot_distortion(rows, limit, path, pyplot):
    figure, axis = pyplot.subplots(figsize=(6, 3.2))
    axis.semilogy([row[0] for row in rows], [row[3] for row in rows], marker="o", label="bandpass output")
    if limit is not None:
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--", label=f"{limit:g}% at 1 Vpp")
    axis.set_xlabel("differential input (Vpp)")
    axis.set_ylabel("THD (%)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, path)
    pyplot.close(figure)


def plot_mismatch(rows, q_limits, path, pyplot):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    left.hist([row[1] for row in rows], bins=10)
    right.hist([row[2] for row in rows], bins=10)
    for bound in q_limits:
        if bound is not None:
            right.axvline(bound, color="grey", linewidth=0.8, linestyle="--")
    left.set_xlabel("f0 (Hz)")
    right.set_xlabel("Q")
    left.set_ylabel("samples")
    save(figure, path)
    pyplot.close(figure)


def made_by(run, source):
    return f"From `{source}`, made by `{run.get('command', 'an unnamed command')}` at commit {run.get('commit', 'unknown')}."


# DOCUMENT

def build(values_path, out=OUT, views=VIEWS, configuration=CONFIGURATION, command=None, commit=None):
    """Write the datasheet and its plots; returns the paths written."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out, views = Path(out), Path(views)
    values, run = read_values(values_path)
    signoff_run = {"command": command or run.get("command", SIGNOFF_COMMAND),
                   "commit": commit or run.get("commit", "unknown")}
    rows, corners = read_rows(configuration)
    by_name = {row["name"]: row for row in rows}
    try:
        table_path = views / "biquad_characterisation.csv"
        table = read_table(table_path)
        table_run = provenance(table_path.read_text().splitlines())
    except (MeasureError, OSError) as error:
        raise DatasheetError(str(error)) from error
    response, response_run = read_view(views, *RESPONSE)
    distortion, distortion_run = read_view(views, *DISTORTION)
    mismatch, mismatch_run = read_view(views, *MISMATCH)

    written = [out]
    lines = ["# Biquad datasheet", ""]
    lines += [
        "The biquad is a Gm-C bandpass filter with Q = 2.886, tuned to 8 kHz by the differential control vc "
        "over -1.45 to 1.3 V, and built from SKY130's 5 V devices. Every figure here is simulated on the "
        "extracted netlists with wire resistance at the five sign-off corners.",
        "",
        f"The specification table is read from the sign-off's `spec/values.csv` of `{signoff_run['command']}` at "
        f"commit {signoff_run['commit']}. The characterisation is read from `views/biquad_characterisation.csv`, "
        f"made by `{table_run.get('command', 'an unnamed command')}` at commit {table_run.get('commit', 'unknown')}.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
    ]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS]

    lines += ["", "## Corners", "", "| Corner | Process | vdd (V) | Temperature (C) | R and C |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {corner.get('res', 'typical')} |")

    table_lines, unmeasured = specification_table(rows, values)
    lines += [
        "", "## Specification", "",
        "Min and Max are the least and greatest over the corners, and Typ is the value at tt. For a row under "
        "mismatch with a 3 sigma statistic, Min and Max are the mean minus and plus 3 sigma and Typ is the mean. "
        "For a row judged on every sample, they are the extreme samples and the mean. A row marked stretch "
        "gates nothing.",
        "",
    ] + table_lines + [
        "",
        "The project's own runs at the crossings that the specification's ranges allow beyond these corners show "
        "binding rows missed at -40 C and 3.0 V: the transconductor's THD at both ends of the control range with "
        "ss and ff devices and at the top with tt devices (also at 0 C), and its dc_gain and integrator phase at the bottom of "
        "the range with ss devices, where the pass devices are off. There an input at f0 smaller than the THD "
        "row's 1 Vpp, or a start from railed nodes, in the upper part of the range can also leave the biquad "
        "oscillating until its supply is cycled, which at the five corners above it does not. At 3.0 V this is "
        "not confined to -40 C: with tt devices it happens at 0 C as well. At ss, 125 C and 3.0 V with low capacitance the integrator's phase at the top of the "
        "range lags past its limit (Design review, findings D9, D10, C1 and C5).",
    ]

    lines += ["", "## Characterisation", "",
              "At each corner, the ends of the control range and the control nearest 8 kHz:", "",
              "| Corner | f0 at -1.45 V (Hz) | f0 at 1.3 V (Hz) | vc nearest 8 kHz (V) | f0 there (Hz) | Q there "
              "| Peak gain there (dB) | Supply current (uA) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        rows_here = table[corner]
        nearest = min(rows_here, key=lambda row: abs(math.log(row[1] / TARGET_HZ)))
        currents = [row[4] for row in rows_here]
        lines.append(f"| {corner} | {number(rows_here[0][1])} | {number(rows_here[-1][1])} | {nearest[0]:g} "
                     f"| {number(nearest[1])} | {number(nearest[2])} | {number(nearest[3])} "
                     f"| {number(min(currents))} to {number(max(currents))} |")

    path = figure_path(out, "tuning")
    plot_tuning(table, path, pyplot)
    written.append(path)
    lines += ["", "### Tuning law", "",
              "Centre frequency and Q against vc at every corner. The dashed line is 8 kHz.", "",
              f"![Tuning law]({path.relative_to(out.parent).as_posix()})", "",
              made_by(table_run, "views/biquad_characterisation.csv")]

    lines += ["", "### Response", ""]
    if response is None:
        lines.append("The response at three controls is not plotted yet, because `views/biquad_response.csv` "
                     "has not been made.")
    else:
        path = figure_path(out, "response")
        plot_response(response, path, pyplot)
        written.append(path)
        lines += ["Bandpass gain at tt at the two ends of the control range and at the control nearest 8 kHz.", "",
                  f"![Response]({path.relative_to(out.parent).as_posix()})", "",
                  made_by(response_run, "views/biquad_response.csv")]

    lines += ["", "### Distortion", ""]
    if distortion is None:
        lines.append("THD against input amplitude is not plotted yet, because `views/biquad_distortion.csv` "
                     "has not been made.")
    else:
        path = figure_path(out, "distortion")
        plot_distortion(distortion, by_name.get("thd_at_f0", {}).get("max"), path, pyplot)
        written.append(path)
        lines += ["THD of the bandpass output at tt with an 8 kHz sine and the control trimmed to 8 kHz, "
                  f"against the differential input amplitude. The drive's own THD is at most "
                  f"{number(max(row[2] for row in distortion))}%, so it does not limit the measurement.", "",
                  f"![Distortion]({path.relative_to(out.parent).as_posix()})", "",
                  made_by(distortion_run, "views/biquad_distortion.csv")]

    lines += ["", "### Monte Carlo", ""]
    if mismatch is None:
        lines.append("The Monte Carlo spread is not plotted yet, because `views/biquad_mismatch.csv` has not "
                     "been made.")
    else:
        path = figure_path(out, "mismatch")
        q_row = by_name.get("q_spread", {})
        plot_mismatch(mismatch, (q_row.get("min"), q_row.get("max")), path, pyplot)
        written.append(path)
        centres = [row[1] for row in mismatch]
        qualities = [row[2] for row in mismatch]
        lines += [f"f0 and Q of {len(mismatch)} mismatch samples at tt, at the control that gives 8 kHz "
                  f"without mismatch. f0 has a mean of {number(statistics.fmean(centres))} Hz and a sigma of "
                  f"{number(statistics.stdev(centres))} Hz, and Q a mean of {number(statistics.fmean(qualities))} "
                  f"and a sigma of {number(statistics.stdev(qualities))}. The dashed lines are the q_spread limits.",
                  "", f"![Monte Carlo]({path.relative_to(out.parent).as_posix()})", "",
                  made_by(mismatch_run, "views/biquad_mismatch.csv")]

    lines += ["", "## Not measured yet", ""]
    for row in unmeasured:
        lines.append(f"- {row['name']}: the sign-off run gave no value for this row.")
    if "input_noise" in values:
        lines.append("- Noise: only the input-referred noise integrated over the -3 dB band at 8 kHz is measured "
                     "(the input_noise row). Its spectral density is not plotted and it has no limit yet.")
    else:
        lines.append("- Noise: the input-referred noise is not measured yet.")
    lines.append("- Every figure here is simulated. None is measured on silicon.")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return written


def register(commands):
    parser = commands.add_parser("datasheet", help="write a block's datasheet from the characterisation and sign-off")
    parser.add_argument("block", choices=["biquad"])
    parser.add_argument("--values", type=Path, default=VALUES, help="the sign-off run's spec/values.csv")
    parser.add_argument("--views", type=Path, default=VIEWS)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--signoff-command", help="the command of the sign-off run, if values.csv does not name it")
    parser.add_argument("--signoff-commit", help="the commit of the sign-off run, if values.csv does not name it")
    parser.set_defaults(run=command)
    return parser


def command(arguments):
    for path in build(arguments.values, arguments.out, arguments.views, command=arguments.signoff_command,
                      commit=arguments.signoff_commit):
        print(path)
