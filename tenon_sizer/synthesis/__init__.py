import argparse
import csv
import math
import sys
from pathlib import Path

from . import spec
from .bandpass import bandpass_zpk, quadratic_roots, transform_poles, zpk_response
from .prototype import SynthesisError, butterworth_poles
from .sections import Section, cascade_response, pair_conjugates, sections_from_poles, synthesize

__all__ = [
    "Section",
    "SynthesisError",
    "bandpass_zpk",
    "butterworth_poles",
    "cascade_response",
    "main",
    "pair_conjugates",
    "quadratic_roots",
    "register",
    "sections_from_poles",
    "synthesize",
    "transform_poles",
    "zpk_response",
]

FOLDER = Path("build/synth")

# Header, CSV name, value and display format of each column
COLUMNS = (
    ("section", "section", lambda index, section: index, "d"),
    ("ratio", "ratio", lambda index, section: section.ratio, ".4f"),
    ("f (Hz)", "frequency_hz", lambda index, section: section.frequency, ".1f"),
    ("Q", "q", lambda index, section: section.q, ".4f"),
    ("Gm/GmQ", "gm_over_gmq", lambda index, section: section.q, ".4f"),
    ("peak gain", "peak_gain", lambda index, section: section.peak_gain, ".4f"),
    ("peak (dB)", "peak_gain_db", lambda index, section: decibels(section.peak_gain), ".2f"),
    ("at f0 (dB)", "centre_gain_db", lambda index, section: decibels(section.centre_gain), ".2f"),
)


# TABLE AND FILE


def decibels(gain):
    return round(20 * math.log10(gain), 9) + 0.0


def values(sections):
    return [[value(index, section) for _, _, value, _ in COLUMNS] for index, section in enumerate(sections, 1)]


def rows(sections):
    return [[format(value, style) for value, (_, _, _, style) in zip(line, COLUMNS)] for line in values(sections)]


def text_table(headers, lines):
    widths = [max(len(cell) for cell in column) for column in zip(headers, *lines)]
    text = ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [headers, *lines]]
    text.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(text)


def write_csv(sections, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sections.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([name for _, name, _, _ in COLUMNS])
        writer.writerows(values(sections))
    return path


def report(order, q, centre, sections):
    lines = [
        f"Butterworth bandpass, order {order}: {2 * order} poles in {len(sections)} sections, "
        f"overall Q {q:g}, centre {centre:g} Hz",
        "Each section gives 0 dB at the centre; its peak gain is Gm_in/GmQ.",
        "",
        text_table([header for header, _, _, _ in COLUMNS], rows(sections)),
    ]
    return "\n".join(lines)


# COMMAND


def command_synth(arguments):
    options = {"--order": arguments.order, "--q": arguments.q, "--f0": arguments.f0}
    given = [name for name, value in options.items() if value is not None]
    if arguments.spec and given:
        raise SynthesisError(
            f"give a specification file or {', '.join(options)}, not both ({given[0]} with {arguments.spec})"
        )
    if not arguments.spec and len(given) < len(options):
        missing = [name for name in options if name not in given]
        raise SynthesisError(f"without a specification file, {', '.join(missing)} must be given")

    if arguments.spec:
        specification = spec.load(arguments.spec)
        order, q, centre = specification.order, specification.overall_q, specification.centre_frequency
    else:
        specification = None
        order, q, centre = arguments.order, arguments.q, arguments.f0

    sections = synthesize(order, q, centre)
    print(report(order, q, centre, sections))
    if specification:
        greatest = spec.highest_q(specification, sections)
        print(
            f"\nThe biquad builds Q {greatest:.4f} at {specification.biquad_frequency:g} Hz "
            f"from a {specification.supply_voltage:g} V supply with {specification.current_budget * 1e6:g} uA."
        )
    print(f"\n{write_csv(sections, arguments.out)}")


def register(commands):
    """Add `synth` to the subcommands of the tenon-sizer command line."""
    from ..gmid.table import quantity

    parser = commands.add_parser(
        "synth",
        help="split a Butterworth bandpass into second-order sections",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=(
            "Split a Butterworth bandpass into second-order sections, from a specification file\n"
            "or from the order, overall Q and centre frequency.\n\n"
            "  tenon-sizer synth specs/biquad.toml\n"
            "  tenon-sizer synth --order 4 --q 1 --f0 8k"
        ),
    )
    parser.add_argument("spec", nargs="?", type=Path, help="specification file (TOML)")
    parser.add_argument("--order", type=int, help="order of the low-pass prototype")
    parser.add_argument("--q", type=float, help="overall Q, centre frequency over 3 dB bandwidth")
    parser.add_argument("--f0", type=quantity, help="centre frequency in Hz (8k, 8000)")
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder of sections.csv (default build/synth)")
    parser.set_defaults(run=command_synth)
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.synthesis")
    commands = parser.add_subparsers(dest="command", required=True)
    register(commands)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except SynthesisError as error:
        print(f"tenon-sizer {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
