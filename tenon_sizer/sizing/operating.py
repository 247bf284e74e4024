import re
from pathlib import Path

from .. import design, kit, netlist, spice
from . import model, size

TOLERANCE = 0.10
POINTS = (("tt", 27, "voltage"), ("ff", -40, "maximum"))
MISSES = Path("tests/cases/sizing_op_misses.txt")

# Representative instance of each group and the figures that compare: a series chain's halves do not
# each carry the chain's gm, and a triode device without DC current has only its conductance
GROUPS = {
    "transconductor": {
        "input_pair": ("m1a", ("id",)),
        "degeneration": ("m3a", ("gds",)),
        "tail": ("m15", ("id", "gm", "gds")),
        "bypass": ("m9", ("id", "gm", "gds")),
        "tuning_pass": ("m5", ("gds",)),
        "tuning_dump": ("m6", ("gds",)),
        "fold": ("m17", ("id", "gm", "gds")),
        "cascode_p": ("m11", ("id", "gm", "gds")),
        "cascode_n": ("m13", ("id", "gm", "gds")),
        "sink": ("m19", ("id", "gm", "gds")),
        "boost_pair": ("m21", ("id", "gm", "gds")),
        "boost_tail": ("m29", ("id", "gm", "gds")),
        "boost_source": ("m30a", ("id",)),
        "boost_cascode": ("m32", ("id", "gm", "gds")),
        "boost_load_n": ("m23", ("id", "gm", "gds")),
        "boost_n": ("m25", ("id", "gm", "gds")),
        "boost_load_p": ("m27", ("id", "gm", "gds")),
    },
    "bias_generator": {
        "reference": ("maa", ("id",)),
        "multiplied": ("mba", ("id",)),
        "mirror": ("mp1a", ("id",)),
        "master_p": ("mp3a", ("id",)),
        "master_n": ("mn3a", ("id",)),
    },
}

DECK = """* operating point of one transconductor and the bias generator
.lib "{library}" {process}
.temp {temperature}
.include {folder}/bias_generator.spice
.include {folder}/transconductor.spice
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {centre}
Vcn vcn 0 {centre}
Xbias vdd 0 vbn vbp bias_generator
Xdut vdd 0 vcm vcm outp outn vcp vcn vbn vbp vbn transconductor
Vop outp vcm 0
Von outn vcm 0
.control
op
{prints}
.endc
.end
"""

LINE = re.compile(r"^@m\.(x\w+)\.(x\w+)\.msky130_fd_pr__(nfet|pfet)_g5v0d10v5\[(\w+)\]\s*=\s*(\S+)", re.M)


def _model_name(kind):
    return f"msky130_fd_pr__{kind}_g5v0d10v5"


def deck(sized_design, point, requirements, folder):
    prints = []
    for cell, instance in (("transconductor", "xdut"), ("bias_generator", "xbias")):
        for name, (device, figures) in GROUPS[cell].items():
            kind = sized_design[cell][name]["type"]
            for figure in figures:
                prints.append(f"print @m.{instance}.x{device}.{_model_name(kind)}[{figure}]")
    return DECK.format(library=kit.library(), process=point.corner, temperature=point.temperature, vdd=point.vdd,
                       vcm=requirements.vcm, centre=requirements.control_centre, folder=folder,
                       prints="\n".join(prints))


def simulate(design_path, sized, run):
    """ngspice's figures of each group at both points, {(corner, group, figure): value}."""
    loaded = design.load(design_path)
    netlists = Path(run) / "netlist"
    netlist.build(design_path, netlists)
    results = {}
    for corner, temperature, end in POINTS:
        point = size.point_at({(corner, temperature): (None, None)}, corner, temperature,
                              size.supply(sized.requirements, end))
        folder = Path(run) / f"{corner}_{temperature}"
        output = spice.run(deck(loaded, point, sized.requirements, netlists.resolve()), folder, "op.sp")
        found = {(instance, device, figure): float(value) for instance, device, _, figure, value in LINE.findall(output)}
        for cell, instance in (("transconductor", "xdut"), ("bias_generator", "xbias")):
            for name, (device, figures) in GROUPS[cell].items():
                for figure in figures:
                    key = (instance, f"x{device}", figure)
                    if key not in found:
                        raise spice.SpiceError(f"ngspice printed no {figure} of {device} in {folder}")
                    results[corner, name, figure] = abs(found[key])
    return results


def predict(sized, tables):
    """The table model's figures of each group in the deck's conditions: outputs at vcm, sinks on vbn."""
    requirements = sized.requirements
    predictions = {}
    for corner, temperature, end in POINTS:
        point = size.point_at(tables, corner, temperature, size.supply(requirements, end))
        bias = model.generator(point, sized.design)
        cell = model.transconductor(point, sized.design, bias, requirements.vcm, 0.0, requirements.control_centre,
                                    sink_gate=bias.vgs_n)
        groups = {**cell.groups, **bias.groups}
        for cell_name, entries in GROUPS.items():
            for name, (_, figures) in entries.items():
                for figure in figures:
                    predictions[corner, name, figure] = abs(groups[name][figure])
    return predictions


def comparison(predicted, simulated):
    rows = []
    for key in predicted:
        error = predicted[key] / simulated[key] - 1 if simulated[key] else float("inf")
        rows.append((*key, predicted[key], simulated[key], error))
    return rows


def read_misses(path=MISSES):
    listed = set()
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            corner, group, figure = line.split()
            listed.add((corner, group, figure))
    return listed


def compare(design_path, sized, run, tables, stream=None):
    rows = comparison(predict(sized, tables), simulate(design_path, sized, run))
    print("\npredicted against ngspice (generated netlist, outputs at vcm, sinks on vbn):", file=stream)
    lines = [[corner, group, figure, f"{value:.4g}", f"{spiced:.4g}", f"{error:+.1%}",
              "miss" if abs(error) > TOLERANCE else ""] for corner, group, figure, value, spiced, error in rows]
    from . import table
    print(table(["corner", "group", "figure", "tables", "ngspice", "error", ""], lines), file=stream)
    return [(corner, group, figure) for corner, group, figure, _, _, error in rows if abs(error) > TOLERANCE]
