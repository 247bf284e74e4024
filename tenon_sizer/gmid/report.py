import json
import sys
from dataclasses import dataclass
from pathlib import Path

from .table import FOLDER, Table, TableError, corner_frame, display, markdown_table

DESIGN = Path("designs/biquad.json")
REPORT = Path("doc/gmid_sizing.md")


@dataclass(frozen=True)
class Query:
    group: str
    title: str
    device: str
    question: str
    arguments: dict
    lengths: tuple
    conditions: str


# One question per transconductor group; the first tabled length of each list is taken
QUERIES = (
    Query(
        "input_pair",
        "Input pair",
        "nfet",
        "size_gmid",
        {"gm": 1.0e-6, "gmid": 3.5, "vds": 1.5, "vsb": 0.35},
        (20, 16, 12, 8),
        "gm 1.0 uS at gm/ID 3.5 /V, VDS 1.5 V, VSB 0.35 V; the drawn pair is two series halves.",
    ),
    Query(
        "degeneration",
        "Degeneration stack",
        "nfet",
        "stack",
        {"conductance": 1.6e-6, "vgs": 2.9, "width": 0.42, "vsb": 0.35},
        (20,),
        "1.6 uS per side from 0.42 um devices with the gates on vdd (VGS 2.9 V), VSB 0.35 V, "
        "conductance ID/VDS at the lowest tabled VDS.",
    ),
    Query(
        "tuning_pass",
        "Divider unit",
        "pfet",
        "stack",
        {"conductance": 1.2e-6, "vgs": 1.6, "vsb": 0.3},
        (16, 8, 4),
        "One triode pfet of 1.2 uS at VSG 1.6 V, VBS 0.3 V (source about 0.3 V below vdd), "
        "conductance ID/VSD at the lowest tabled VSD.",
    ),
    Query(
        "bypass",
        "Bypass",
        "pfet",
        "size_gmid",
        {"current": 0.3e-6, "gmid": 8, "vds": 0.3, "vsb": 0.0},
        (8,),
        "0.3 uA at gm/ID 8 /V, VSD 0.3 V, source and body on vdd.",
    ),
    Query(
        "cascode_p",
        "Pfet cascode",
        "pfet",
        "size_gmid",
        {"current": 0.15e-6, "gmid": 12, "vds": 0.5, "vsb": 0.3},
        (4,),
        "0.15 uA at gm/ID 12 /V, VSD 0.5 V, source on f1 about 0.3 V below vdd (VBS 0.3 V).",
    ),
)

INTRODUCTION = """\
Each table below answers one sizing question for a device group of the transconductor at all fifteen \
(corner, temperature) points of the gm/ID tables. The tables hold one finger of each tabled width; a \
device is sized on the widest tabled finger not wider than itself and split into equal fingers no narrower \
than that, so its currents, conductances and capacitances scale with width from the tabled finger. \
ln(ID) and gm/ID are read in VGS with monotone cubic (PCHIP) interpolation, gds and gmbs as logarithms of \
their ratios to ID and the rest linearly. All of them are linear in VDS and in VSB, where the two VSB rows are read at equal \
VGS - vth; lengths are never interpolated. \
A triode stack of n devices is taken as 1/n of one device. For the pfet every voltage and current is a \
magnitude. A note names a width below the kit's minimum or the reason a point has no answer.

Written by `python3 -m tenon_sizer.gmid.report` from the tables in `{folder}` ({models})."""


def _drawn(group):
    if "lengths" in group:
        size = f"W {group['w']:g} um, L {' + '.join(f'{length:g}' for length in group['lengths'])} um in series"
    else:
        size = f"W {group['w']:g} um, L {group['l']:g} um"
    for key in ("fingers", "series"):
        if group.get(key, 1) != 1:
            size += f", {key} {group[key]}"
    return f"Drawn now ({', '.join(group['devices'])}): {size}."


def _length(query, tables):
    lengths = next(iter(tables.values())).length
    for length in query.lengths:
        if any(abs(length - tabled) < 1e-6 for tabled in lengths):
            return length
    listed = ", ".join(f"{value:g}" for value in lengths)
    raise TableError(f"{query.title}: none of the lengths {query.lengths} is tabled (tabled: {listed})")


def sizing_report(folder=FOLDER, design=DESIGN):
    """Markdown of one corner table per transconductor device group."""
    tables = {device: Table.corners(device, folder) for device in sorted({query.device for query in QUERIES})}
    groups = {}
    if Path(design).is_file():
        groups = json.loads(Path(design).read_text()).get("transconductor", {})
    models = ", ".join(sorted({next(iter(points.values())).model for points in tables.values()}))

    lines = ["# gm/ID sizing of the transconductor", "", INTRODUCTION.format(folder=folder, models=models)]
    for query in QUERIES:
        length = _length(query, tables[query.device])
        frame = corner_frame(tables[query.device], query.question, length=length, **query.arguments)
        lines += ["", f"## {query.title}", ""]
        if query.group in groups:
            lines += [_drawn(groups[query.group]), ""]
        lines += [f"{query.device}, L {length:g} um: {query.conditions}", ""]
        lines.append(markdown_table(*display(frame, query.question)))
    return "\n".join(lines) + "\n"


def write_report(folder=FOLDER, path=REPORT, design=DESIGN):
    Path(path).write_text(sizing_report(folder, design))
    return Path(path)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else FOLDER
    path = Path(argv[2]) if len(argv) > 2 else REPORT
    try:
        print(write_report(folder, path))
    except TableError as error:
        print(f"gmid report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
