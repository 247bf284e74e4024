import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from tenon_sizer.measure.biquad import MeasureError

FIGURES = ("f0_hz", "q", "idd_ua", "offset_a_mv", "offset_b_mv", "node_offset_mv", "cm_offset_mv")
STARTUP = ("settled", "supply_off_pct", "node_off_mv", "run_ms", "vc")
# At the bottom of the range f0 is near 2.5 kHz with Q near 2.9, so the ringing after the ramp falls
# with a time constant of about 0.37 ms and a shorter run calls slow settling a latch
BOTTOM_RUN_MS = 3.0
COUNTED = ("node_offset_mv",)   # rows of the project's own that nearly every sample misses
SAMPLE = re.compile(r"^(?P<corner>\w+?)(?:_(?P<at>\w+_[-+.\w]+))?_sample_(?P<number>\d+)$")
LINE = re.compile(r"^(\w+) = (\S+)$")
LIMITS = Path("signoff/biquad.limits.toml")
SPECIFICATION = Path("specs/biquad.toml")
OWN = Path("signoff/biquad.toml")


def read_samples(folder, figures=FIGURES, bench="mismatch"):
    """Every sample's figures from a mismatch run's folders (BENCH/CORNER_sample_N/post.log), and
    the message of each sample whose post-processing stopped on its data."""
    folder = Path(folder)
    samples, failed = {}, {}
    for path in sorted(folder.glob("*_sample_*")):
        match = SAMPLE.match(path.name)
        if not match:
            continue
        log = path / "post.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MeasureError(f"{log}: cannot be read ({error.strerror})") from error
        values = {}
        for number, line in enumerate(text.splitlines(), 1):
            found = LINE.match(line.strip())
            if not found or found.group(1) not in figures:
                continue
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise MeasureError(f"{log}:{number}: {found.group(2)!r} is not a number") from None
        if not values and text.startswith(f"{bench}: "):
            message = text.strip().splitlines()[0][len(f"{bench}: "):]
            failed[int(match.group("number"))] = re.sub(r"\S*/([^/\s]+)", r"\1", message)
            continue
        missing = [name for name in figures if name not in values]
        if missing:
            raise MeasureError(f"{log}: no {', '.join(missing)}")
        if not all(math.isfinite(value) for value in values.values()):
            raise MeasureError(f"{log}: a figure is not finite")
        samples[int(match.group("number"))] = values
    if len(samples) < 2:
        raise MeasureError(f"{folder}: {len(samples)} samples, at least 2 are needed")
    return samples, failed


def statistics(values):
    """Mean, sample sigma and sigma over mean of a list of numbers."""
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, sigma / abs(mean) if mean else math.inf


def summary(samples):
    rows = {}
    for name in ("f0_hz", "q", "idd_ua", "node_offset_mv", "cm_offset_mv"):
        values = [sample[name] for sample in samples.values()]
        mean, sigma, share = statistics(values)
        low = min(samples, key=lambda number: samples[number][name])
        high = max(samples, key=lambda number: samples[number][name])
        rows[name] = {"mean": mean, "sigma": sigma, "share": share, "low": low, "high": high}
    return rows


def table(rows, samples):
    lines = ["| figure | mean | sigma | sigma/mean | least (sample) | greatest (sample) |",
             "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        lines.append(f"| {name} | {row['mean']:.4g} | {row['sigma']:.4g} | {100 * row['share']:.2f}% | "
                     f"{samples[row['low']][name]:.4g} ({row['low']}) | "
                     f"{samples[row['high']][name]:.4g} ({row['high']}) |")
    return lines


def section(title, samples, failed):
    lines = ["", f"## {title}", ""] + table(summary(samples), samples)
    if failed:
        lines += ["", f"{len(failed)} of {len(samples) + len(failed)} samples gave no figures, "
                  "and the statistics above leave them out:", ""]
        lines += [f"- sample {number}: {message}" for number, message in sorted(failed.items())]
    return lines


def read_limits(limits=LIMITS, own=OWN):
    """The bounds that one sample can miss on its own: the Q and supply rows, and node_offset,
    which is counted but not listed sample by sample."""
    bounds = {}
    try:
        rows = tomllib.loads(Path(limits).read_text())["spec"] + tomllib.loads(Path(own).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"the rows' limits cannot be read ({error})") from None
    for row, figure in (("q_at_8k", "q"), ("supply_current", "idd_ua"), ("node_offset", "node_offset_mv")):
        found = [entry for entry in rows if entry.get("name") == row]
        if len(found) != 1 or not ({"min", "max"} & set(found[0])):
            raise MeasureError(f"no single row {row} with a bound")
        bounds[figure] = (row, found[0].get("min", -math.inf), found[0].get("max", math.inf))
    return bounds


def misses(samples, failed, started, start_failed, bounds, where=""):
    """Each sample's misses, {number: [words]}: no response, a binding row, or no start."""
    found = {}
    for number, message in failed.items():
        found.setdefault(number, []).append(f"no figures ({message})")
    for number, values in samples.items():
        for figure, (row, low, high) in bounds.items():
            if figure in COUNTED:
                continue
            if not low <= values[figure] <= high:
                found.setdefault(number, []).append(f"{row} ({figure} = {values[figure]:.4g})")
    if started is not None:
        for number in sorted(set(samples) | set(failed)):
            if number in start_failed:
                found.setdefault(number, []).append(f"start-up{where} gave no figures ({start_failed[number]})")
            elif number not in started:
                found.setdefault(number, []).append(f"start-up{where} not run")
            elif started[number]["settled"] != 1:
                values = started[number]
                found.setdefault(number, []).append(
                    f"does not start{where} (supply {values['supply_off_pct']:.3g}% and a node "
                    f"{values['node_off_mv']:.4g} mV off its operating point)")
    return found


def miss_section(found, count, starts, samples, bounds):
    lines = ["", "## Samples that miss", ""]
    checks = "the Q window of q_at_8k (at the fixed control, not the trimmed one) and supply_current"
    if starts:
        checks += ", and the start-up bench on the same sample" + " and".join(starts)
    lines.append(f"Each sample is held to {checks}. {len(found)} of {count} samples miss.")
    for figure in COUNTED:
        row, low, high = bounds[figure]
        over = sum(1 for values in samples.values() if not low <= values[figure] <= high)
        lines.append(f"{over} of the {len(samples)} samples with figures miss {row}, which is not listed "
                     "sample by sample.")
    if found:
        lines += [""] + [f"- sample {number}: {'; '.join(words)}" for number, words in sorted(found.items())]
    return lines


def range_bottom(path=SPECIFICATION):
    try:
        return float(tomllib.loads(Path(path).read_text())["tuning"]["control"][0])
    except (OSError, KeyError, IndexError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: no bottom of the control range ({error})") from None


def start_label(started, folder, bottom):
    """' at vc -1.45 V over 3 ms' for a start-up run whose samples all ran at that control for that
    long; a run at the bottom of the range must last BOTTOM_RUN_MS."""
    runs = {(values["vc"], values["run_ms"]) for values in started.values()}
    if len(runs) != 1:
        raise MeasureError(f"{folder}: its samples ran at {len(runs)} controls or lengths")
    control, length = runs.pop()
    if abs(control - bottom) < 1e-6 and length < BOTTOM_RUN_MS:
        raise MeasureError(f"{folder}: a start-up at the bottom of the range runs {length:g} ms, "
                           f"under {BOTTOM_RUN_MS:g} ms")
    return f" at vc {control:g} V over {length:g} ms"


def write_report(large, small, path, command, startups=(), bounds=None, expected=None):
    big, big_failed = read_samples(large)
    numbers = set(big) | set(big_failed)
    if expected is not None and len(numbers) != expected:
        raise MeasureError(f"{large}: {len(numbers)} samples, {expected} expected")
    lines = ["# Monte Carlo of the biquad", "",
             f"Generated by `python3 -m tenon_sizer.measure.montecarlo` from the run `{command}`; "
             "do not edit. Every sample is the extracted biquad at tt with the kit's mismatch, "
             "at the fixed control that gives 8 kHz without mismatch, and at the bottom of the range "
             "for the nodes' DC offset."]
    lines += section(f"{len(big) + len(big_failed)} samples", big, big_failed)
    bounds = read_limits() if bounds is None else bounds
    found = misses(big, big_failed, None, {}, bounds)
    wheres = []
    bottom = range_bottom() if startups else None
    for startup in startups:
        started, start_failed = read_samples(startup, STARTUP, "startup")
        others = set(started) | set(start_failed)
        if others != numbers:
            absent = sorted(numbers - others) or sorted(others - numbers)
            raise MeasureError(f"{startup}: its samples are not the mismatch run's (sample {absent[0]})")
        where = start_label(started, startup, bottom)
        wheres.append(where)
        for number, words in misses(big, big_failed, started, start_failed, {}, where).items():
            found.setdefault(number, []).extend(words[1:] if number in big_failed else words)
    lines += miss_section(found, len(big) + len(big_failed), wheres, big, bounds)
    if small is not None:
        few, few_failed = read_samples(small)
        lines += section(f"The sign-off run's {len(few) + len(few_failed)} samples", few, few_failed)
    Path(path).write_text("\n".join(lines) + "\n")
    return big


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.measure.montecarlo")
    parser.add_argument("samples", type=Path, help="folder of the mismatch bench's sample runs")
    parser.add_argument("report", type=Path)
    parser.add_argument("--compare", type=Path, help="folder of the sign-off run's samples")
    parser.add_argument("--startup", type=Path, action="append", default=[],
                        help="folder of the start-up bench's runs of the same samples; may be given again")
    parser.add_argument("--command", default="make mc300")
    parser.add_argument("--expect", type=int, help="number of samples the mismatch run must hold")
    arguments = parser.parse_args(argv)
    try:
        big = write_report(arguments.samples, arguments.compare, arguments.report, arguments.command,
                           arguments.startup, expected=arguments.expect)
    except MeasureError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.report} from {len(big)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
