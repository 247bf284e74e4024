import math
from dataclasses import dataclass

import numpy as np

from ..gmid.table import CORNERS, TEMPERATURES, Table, TableError
from . import model, rules
from .currents import budget_totals
from .devices import (Device, SizingError, capacitor_coefficients, mim_capacitance, mirror_device,
                      mismatch_coefficients, stack_for)

# Supply and capacitance corner of each process at its sign-off extreme
PAIRING = {"ss": ("minimum", "high"), "ff": ("maximum", "low")}
BUDGET_POINTS = (("tt", 27, "voltage"), ("ff", -40, "maximum"))

# Tails, sinks and the booster's nfets must stay saturated. The pfets on the fold node hang from
# a level that the table model places 40 to 60 mV too near vdd at fs and cold, so they are printed only
GATED = ("tail", "sink", "cascode_n", "boost_load_n", "boost_tail")


@dataclass
class Sized:
    design: dict
    requirements: object
    evaluation: dict
    capacitor: dict
    budget: list
    headroom: list
    q_budget: dict
    offset: list
    tuning: list


# TABLES

def load_tables(folder):
    tables = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            try:
                tables[corner, temperature] = (Table.load("nfet", corner, temperature, folder),
                                               Table.load("pfet", corner, temperature, folder))
            except TableError as error:
                raise SizingError(f"gm/ID tables: {error}") from error
    return tables


def supply(requirements, end):
    return {"voltage": requirements.vdd, "minimum": requirements.vdd_minimum,
            "maximum": requirements.vdd_maximum}[end]


def point_at(tables, corner, temperature, vdd, cap="typical"):
    nfet, pfet = tables[corner, temperature]
    return model.Point(corner, temperature, vdd, nfet, pfet, cap)


def signoff_point(tables, requirements, corner, temperature):
    end, cap = PAIRING.get(corner, ("voltage", "typical"))
    return point_at(tables, corner, temperature, supply(requirements, end), cap)


# GROUPS

def group(devices, kind, **sizes):
    entry = {"devices": list(devices), "type": kind}
    entry.update(sizes)
    return entry


def first_design(current, pair_length, requirements):
    """Every group at its rule size; the fitted groups are filled in by the steps that follow."""
    half = pair_length / rules.PAIR_HALVES
    unit = dict(rules.MIRROR_UNIT)
    divide = rules.GENERATOR_DIVIDE
    transconductor = {
        "input_pair": group(["M1", "M2"], "nfet", w=rules.PAIR_WIDTH, l=half, fingers=1,
                            series=rules.PAIR_HALVES, dummies=1),
        "degeneration": group(["M3", "M4"], "nfet", w=rules.STACK_WIDTH, lengths=[20.0, 20.0, 16.0], gate="vdd"),
        "tuning_pass": group(["M5", "M7"], "pfet", w=rules.DIVIDER["w"], l=rules.DIVIDER["l"], fingers=1, gate="vcn"),
        "tuning_dump": group(["M6", "M8"], "pfet", w=round(rules.DIVIDER["w"] * rules.DUMP_RATIO, 2),
                             l=rules.DIVIDER["l"], fingers=1, gate="vcp"),
        "bypass": group(["M9", "M10"], "pfet", w=unit["w"], l=unit["l"], fingers=divide, gate="vbp"),
        "tail": group(["M15", "M16"], "nfet", w=unit["w"], l=unit["l"], fingers=divide, gate="vbn"),
        "fold": group(["M17", "M18"], "pfet", w=3.0, l=rules.OUTPUT_LENGTH, fingers=1, gate="vbp"),
        "sink": group(["M19", "M20"], "nfet", w=3.0, l=rules.OUTPUT_LENGTH, fingers=1, gate="cmfb"),
        "cascode_p": group(["M11", "M12"], "pfet", fingers=1, **rules.CASCODE),
        "cascode_n": group(["M13", "M14"], "nfet", fingers=1, **rules.CASCODE),
        "boost_pair": group(["M21", "M22"], "nfet", fingers=1, **rules.BOOST_PAIR),
        "boost_tail": group(["M29", "M36"], "nfet", w=1.0, l=rules.BOOST_TAIL_LENGTH, fingers=1, gate="vbn"),
        "boost_source": group(["M30", "M31"], "pfet", fingers=1, gate="bt", **rules.BOOST_SOURCE),
        "boost_cascode": group(["M32", "M33"], "pfet", fingers=1, gate="bt", **rules.BOOST_CASCODE),
        "boost_load_n": group(["M23", "M24"], "nfet", w=1.0, l=rules.BOOST_LOAD_LENGTHS[0], fingers=1, gate="vbn"),
        "boost_cap": group(["M34", "M35"], "nfet", fingers=1, **rules.BOOST_CAP),
        "boost_clamp": group(["M37", "M38"], "nfet", fingers=1, **rules.BOOST_CLAMP),
        "boost_n": group(["M25", "M26"], "nfet", fingers=1, **rules.BOOST_N),
        "boost_load_p": group(["M27", "M28"], "pfet", w=0.42, l=16.0, fingers=1, gate="vbp"),
    }
    generator = {
        "reference": group(["MA"], "nfet", w=rules.PAIR_WIDTH, l=half, series=rules.PAIR_HALVES * divide, units=1),
        "multiplied": group(["MB"], "nfet", w=rules.PAIR_WIDTH, l=half, series=rules.PAIR_HALVES * divide,
                            units=rules.BETA_RATIO),
        "replica": group(["MR"], "nfet", w=rules.STACK_WIDTH, lengths=[20.0, 20.0, 20.0, 20.0, 16.0], gate="vdd"),
        "mirror": group(["MP1", "MP2"], "pfet", w=unit["w"], l=unit["l"], **rules.GENERATOR_ARRAY),
        "master_p": group(["MP3"], "pfet", w=unit["w"], l=unit["l"], **rules.MASTER_P_ARRAY),
        "master_n": group(["MN3"], "nfet", w=unit["w"], l=unit["l"], **rules.MASTER_N_ARRAY),
        "startup_inject": group(["MS1"], "nfet", **rules.START_UP),
    }
    cmfb = {
        "sense": group(["MC1", "MC2", "MC3", "MC4"], "nfet", fingers=1, **rules.CMFB_SENSE),
        "tail": group(["MT1", "MT2"], "nfet", w=0.42, l=rules.CMFB_TAIL_LENGTH, fingers=1, gate="vbn"),
        "load": group(["MP1", "MP2", "MP3", "MP4"], "pfet", fingers=1, **rules.CMFB_LOAD),
        "mirror": group(["MN1", "MN2"], "nfet", fingers=1, **rules.CMFB_LOAD),
    }
    return {"transconductor": transconductor, "bias_generator": generator, "cmfb": cmfb}


# STEPS

def pair_current(point, requirements):
    """The least current at which the longest tabled pair keeps the THD rule's gm/ID."""
    length = rules.PAIR_LENGTHS[0]
    pair = Device(point.nfet, rules.PAIR_WIDTH, length)
    source = 0.35
    for _ in range(4):
        curve, shift = pair.curve(rules.PAIR_VDS, source)
        vgs = curve.vgs_for_gmid(rules.PAIR_GMID) + shift
        current = pair.current(vgs, rules.PAIR_VDS, source)
        source = requirements.vcm - vgs
    return math.ceil(current / rules.CURRENT_STEP) * rules.CURRENT_STEP, length


def fit_replica(point, design, current):
    """Replica lengths that put the beta multiplier's branches at the wanted current."""
    cell = design["bias_generator"]
    reference = model._device(point, cell["reference"])
    multiplied = model._device(point, cell["multiplied"])
    vgs_a = reference.vgs_for(current, vds=1.0)
    vgs_a = reference.vgs_for(current, vds=vgs_a)
    rs = 0.1
    for _ in range(8):
        rs = vgs_a - multiplied.vgs_for(current, vds=1.0, vsb=rs)
    cell["replica"]["lengths"] = stack_for(point.nfet, rules.STACK_WIDTH, current / rs, point.vdd - rs / 2, rs / 2,
                                           choices=rules.STACK_CHOICES, most=rules.REPLICA_MOST)


def fit_mirrors(point, design, bias, pair):
    cell = design["transconductor"]

    def fitted(name, kind, current, gate, vds, lengths):
        table = point.nfet if kind == "nfet" else point.pfet
        for length in lengths:
            sized = mirror_device(table, current, gate, vds, length)
            if sized is not None:
                cell[name].update(w=sized[1], l=length, fingers=sized[0])
                return
        raise SizingError(f"{name}: no tabled length carries {current:.3g} A on a 0.42 um device at {point.name}")

    fold = rules.FOLD_SHARE * pair
    fitted("fold", "pfet", fold, bias.vsg_p, rules.FOLD_HEADROOM, (rules.OUTPUT_LENGTH,))
    fitted("sink", "nfet", fold, bias.vgs_n, 0.6, (rules.OUTPUT_LENGTH,))
    fitted("boost_load_n", "nfet", rules.BOOST_LOAD_SHARE * pair, bias.vgs_n, 1.8, rules.BOOST_LOAD_LENGTHS)
    fitted("boost_load_p", "pfet", rules.BOOST_N_SHARE * pair, bias.vsg_p, 1.6, rules.LOAD_LENGTHS)
    # the tail is two halves, one each side of the cell's axis
    fitted("boost_tail", "nfet", rules.BOOST_TAIL_SHARE * pair / 2, bias.vgs_n, 1.7, (rules.BOOST_TAIL_LENGTH,))


def fit_cmfb(point, design, bias, pair):
    current = rules.CMFB_TAIL_SHARE * pair
    sized = mirror_device(point.nfet, current, bias.vgs_n, 0.6, rules.CMFB_TAIL_LENGTH)
    if sized is None:
        raise SizingError(f"cmfb tail: 0.42 um carries more than {current:.3g} A at {point.name}")
    design["cmfb"]["tail"].update(w=sized[1], fingers=sized[0])


def fit_degeneration(point, design, bias, requirements, target):
    cell = model.transconductor(point, design, bias, requirements.vcm, 0.0, requirements.control_centre)
    source = cell.nodes["src"]
    design["transconductor"]["degeneration"]["lengths"] = stack_for(
        point.nfet, rules.STACK_WIDTH, target * cell.gm, point.vdd - source, source, choices=rules.STACK_CHOICES,
        most=rules.STACK_MOST)


def k_spread(tables, requirements, design):
    values = []
    for corner, temperature in tables:
        point = signoff_point(tables, requirements, corner, temperature)
        bias = model.generator(point, design)
        cell = model.transconductor(point, design, bias, requirements.vcm, 0.0, requirements.control_centre)
        values.append(cell.k)
    return min(values), max(values)


def size_cells(tables, requirements):
    typical = point_at(tables, "tt", 27, requirements.vdd)
    current, length = pair_current(typical, requirements)
    design = first_design(current, length, requirements)
    target = sum(requirements.k_window) / 2
    branch = current / rules.GENERATOR_DIVIDE
    for _ in range(3):
        fit_replica(typical, design, branch)
        bias = model.generator(typical, design)
        pair = model.transconductor(typical, design, bias, requirements.vcm, 0.0, requirements.control_centre)
        fit_mirrors(typical, design, bias, current)
        fit_cmfb(typical, design, bias, current)
        fit_degeneration(typical, design, bias, requirements, target)

        # the tails' own VDS moves their current off the mirror ratio; the generator takes it back
        branch *= current / pair.currents["tail"]

        # centre the corners' K in the window
        low, high = k_spread(tables, requirements, design)
        pair = model.transconductor(typical, design, model.generator(typical, design), requirements.vcm, 0.0,
                                    requirements.control_centre)
        ratios = (low / pair.k, high / pair.k)
        target = sum(requirements.k_window) / sum(ratios)
    return design, current


# EVALUATION

def evaluate(tables, requirements, design):
    """Bias, K and the control-range ends at every point, at its sign-off supply and capacitance."""
    evaluation = {}
    low, high = requirements.control
    for corner, temperature in tables:
        point = signoff_point(tables, requirements, corner, temperature)
        bias = model.generator(point, design)
        cells = {control: model.transconductor(point, design, bias, requirements.vcm, control,
                                               requirements.control_centre)
                 for control in (low, 0.0, high)}
        load = model.cmfb(point, design, bias, requirements.vcm).sense_cgg
        for cell in cells.values():
            cell.cmfb_load = load
        evaluation[corner, temperature] = (point, bias, cells)
    return evaluation


def node_capacitance(cell, outputs, inputs):
    """One side's device capacitance to ground at a node: its cells' outputs and inputs."""
    return outputs * model.output_capacitance(cell) + inputs * model.input_capacitance(cell)


def biquad_frequency(cells, c1, c2):
    """f0 of the two-integrator loop with the floating capacitors and each side's parasitic, halved."""
    gm = cells.transconductance
    return gm / (2 * math.pi * math.sqrt(c1 * c2))


def node_loads(cell, unit):
    """One side's capacitance to ground at nodes A and B. Node A holds Gm1, Gm3 and GmQ outputs and
    Gm2 and GmQ inputs, node B the Gm2 output and Gm3 input; each node has a CMFB cell, whose Miller
    capacitor goes to cmfb, a ground for the differential signal."""
    cmfb = cell.cmfb_load + rules.CMFB_MILLER_UNITS * unit
    return (node_capacitance(cell, 3, 2) + rules.NODE_WIRING["a"] + cmfb,
            node_capacitance(cell, 1, 1) + rules.NODE_WIRING["b"] + cmfb)


def integrating(c1_units, c2_units, unit, cell):
    """C1 and C2 as the loop sees them: the units, each side's load to ground halved, and the
    wiring between the sides."""
    extra_a, extra_b = node_loads(cell, unit)
    return (c1_units * unit + extra_a / 2 + rules.NODE_COUPLING["a"],
            c2_units * unit + extra_b / 2 + rules.NODE_COUPLING["b"])


def choose_capacitor(evaluation, requirements, coefficients, c1_units, c2_units):
    """The MiM unit side that centres 8 kHz between the range ends on a log scale at every point.
    Unit counts are whole capacitors, both halves."""
    low, high = requirements.control

    def margins(side):
        worst_top = worst_bottom = math.inf
        for point, _, cells in evaluation.values():
            unit = mim_capacitance(side, coefficients[point.cap])
            top, bottom = cells[high], cells[low]
            c1, c2 = integrating(c1_units, c2_units, unit, cells[0.0])
            worst_top = min(worst_top, biquad_frequency(top, c1, c2) / requirements.frequency)
            worst_bottom = min(worst_bottom, requirements.frequency
                               / (rules.BOTTOM_READS_LOW * biquad_frequency(bottom, c1, c2)))
        return worst_top, worst_bottom

    sides = np.arange(2.0, 20.0 + 1e-9, rules.SIDE_STEP)
    scored = [(min(margins(side)), float(side)) for side in sides]
    best, side = max(scored)
    if best < 1.0:
        top, bottom = margins(side)
        raise SizingError(f"tuning range too narrow: no capacitor holds {requirements.frequency:g} Hz at every point "
                          f"(best top {top:.3f} and bottom {bottom:.3f} of the range's reach)")
    side = round(side, 2)
    typical = mim_capacitance(side, coefficients["typical"])
    return {"unit_side": side, "c1_units": c1_units, "c2_units": c2_units,
            "unit_f": typical, "margins": margins(side)}


def tuning_table(evaluation, requirements, capacitor, coefficients):
    low, high = requirements.control
    rows = []
    for (corner, temperature), (point, _, cells) in evaluation.items():
        unit = mim_capacitance(capacitor["unit_side"], coefficients[point.cap])
        c1, c2 = integrating(capacitor["c1_units"], capacitor["c2_units"], unit, cells[0.0])
        f_low = biquad_frequency(cells[low], c1, c2)
        f_high = biquad_frequency(cells[high], c1, c2)
        rows.append({"corner": corner, "temperature": temperature, "vdd": point.vdd, "cap": point.cap,
                     "f0_min_hz": f_low, "f0_max_hz": f_high, "ratio": f_high / f_low,
                     "alpha_min": cells[low].alpha, "alpha_max": cells[high].alpha})
    check_tuning(rows, requirements)
    return rows


def check_tuning(rows, requirements):
    for row in rows:
        where = f"{row['corner']} {row['temperature']} C"
        if row["ratio"] < requirements.tuning_ratio:
            raise SizingError(f"tuning range too wide to reach: {row['ratio']:.3f}:1 at {where}, "
                              f"under {requirements.tuning_ratio:g}:1")
        if not row["f0_min_hz"] <= requirements.frequency <= row["f0_max_hz"]:
            raise SizingError(f"tuning range {row['f0_min_hz']:.0f} to {row['f0_max_hz']:.0f} Hz at {where} "
                              f"misses {requirements.frequency:g} Hz")


def fold_over_peak(cell, requirements):
    """The fold's current over the peak signal current the divider passes at a 1 Vpp input."""
    return cell.currents["sink"] / (cell.alpha * cell.gmi * requirements.swing / 4)


# BUDGET

def cell_branches(cell):
    """Each branch of one transconductor to vss, both sides."""
    currents = cell.currents
    return [
        ("V-I stage (M1, M9, M15)", 2 * currents["tail"]),
        ("fold and sink (M17, M11, M13, M19)", 2 * currents["sink"]),
        ("pfet booster (M21 to M24, M29 to M33, M36)", 2 * currents["boost_source"]),
        ("nfet boost (M25, M27)", 2 * currents["boost_load_p"]),
    ]


def budget_rows(tables, requirements, design):
    rows = []
    for corner, temperature, end in BUDGET_POINTS:
        point = point_at(tables, corner, temperature, supply(requirements, end))
        bias = model.generator(point, design)
        cell = model.transconductor(point, design, bias, requirements.vcm, 0.0, requirements.control_centre)
        name = "tt" if corner == "tt" else f"{corner}_cold"
        for part in rules.CELLS:
            for branch, current in cell_branches(cell):
                rows.append({"part": part, "branch": branch, "corner": name, "current_a": current})
        rows.append({"part": "bias_generator", "branch": "reference (MP2, MA)", "corner": name, "current_a": bias.current})
        rows.append({"part": "bias_generator", "branch": "multiplied (MP1, MB, replica)", "corner": name,
                     "current_a": bias.current})
        rows.append({"part": "bias_generator", "branch": "nfet master (MP3, MN3)", "corner": name,
                     "current_a": bias.master_n})
        cmfb = model.cmfb(point, design, bias, requirements.vcm)
        for part in rules.CMFB_CELLS:
            rows.append({"part": part, "branch": "tails and output stage (MT1, MT2, MP2, MP4)", "corner": name,
                         "current_a": cmfb.supply})
    return rows


def check_budget(rows, requirements):
    target = rules.BUDGET_SHARE * requirements.current_budget
    totals = budget_totals(rows)
    worst = max(totals, key=lambda corner: (totals[corner], corner))
    if totals[worst] > target:
        raise SizingError(f"current budget too small: the biquad takes {totals[worst] * 1e6:.2f} uA at {worst}, "
                          f"over {target * 1e6:.2f} uA ({rules.BUDGET_SHARE:.0%} of {requirements.current_budget * 1e6:g} uA)")
    return worst, totals[worst]


# HEADROOM

def low_side_source(point, design, bias, requirements, cell):
    """Source of the input device whose gate is at the negative peak, with the degeneration between
    the two sources carrying the difference of the pair's currents."""
    pair = model._device(point, design["transconductor"]["input_pair"])
    centre = requirements.vcm - requirements.cm_error
    peak = requirements.swing / 4
    tail = cell.currents["tail"]
    high_gate, low_gate = centre + peak, centre - peak
    vsp = vsn = cell.nodes["src"] - requirements.cm_error
    f1 = cell.nodes["f1"]
    for _ in range(40):
        difference = (vsp - vsn) * cell.g3 / 2
        if tail - difference <= 0:
            raise SizingError(f"the input pair's low side is cut off at the negative peak at {point.name}")
        new_p = high_gate - pair.vgs_for(tail + difference, vds=f1 - vsp, vsb=max(vsp, 0.0))
        new_n = low_gate - pair.vgs_for(tail - difference, vds=f1 - vsn, vsb=max(vsn, 0.0))
        vsp, vsn = (vsp + new_p) / 2, (vsn + new_n) / 2
    return vsn


def headroom_rows(tables, requirements, design):
    rows = []
    for corner, temperature in tables:
        for end in rules.SUPPLY_ENDS:
            point = point_at(tables, corner, temperature, supply(requirements, end))
            bias = model.generator(point, design)
            cell = model.transconductor(point, design, bias, requirements.vcm - requirements.cm_error, 0.0,
                                        requirements.control_centre)
            nodes = cell.nodes
            vdd = point.vdd
            out_low = requirements.vcm - requirements.cm_error - requirements.swing / 4
            out_high = requirements.vcm + requirements.cm_error + requirements.swing / 4
            source = low_side_source(point, design, bias, requirements, cell)
            devices = {name: model._device(point, entry) for name, entry in design["transconductor"].items()
                       if name != "degeneration"}
            checks = [
                ("tail", devices["tail"].at(bias.vgs_n, source), source),
                ("sink", cell.groups["sink"], nodes["n1"]),
                ("cascode_n", devices["cascode_n"].at(nodes["g13"] - nodes["n1"], out_low - nodes["n1"], nodes["n1"]),
                 out_low - nodes["n1"]),
                ("boost_load_n", cell.groups["boost_load_n"], nodes["g11"]),
                ("boost_tail", cell.groups["boost_tail"], nodes["bt"]),
                ("boost_source", cell.groups["boost_source"], vdd - nodes["b1"]),
                ("boost_cascode", cell.groups["boost_cascode"], nodes["b1"] - nodes["g11"]),
                ("fold", cell.groups["fold"], vdd - nodes["f1"]),
                ("bypass", cell.groups["bypass"], vdd - nodes["f1"]),
                ("cascode_p", devices["cascode_p"].at(nodes["f1"] - nodes["g11"], nodes["f1"] - out_high,
                                                      vdd - nodes["f1"]), nodes["f1"] - out_high),
                ("boost_load_p", cell.groups["boost_load_p"], vdd - nodes["g13"]),
            ]
            for name, values, vds in checks:
                rows.append({"corner": corner, "temperature": temperature, "vdd": vdd, "group": name,
                             "vds": vds, "vdsat": values["vdsat"], "margin": vds - values["vdsat"],
                             "gated": name in GATED})
    return rows


def check_headroom(rows):
    failing = [row for row in rows if row["margin"] < 0 and row["gated"]]
    if failing:
        worst = min(failing, key=lambda row: (row["margin"], row["group"]))
        raise SizingError(f"headroom: {worst['group']} has {worst['vds']:.3f} V against a saturation voltage of "
                          f"{worst['vdsat']:.3f} V at {worst['corner']} {worst['temperature']} C {worst['vdd']:g} V")


# Q BUDGET

def q_budget(evaluation, requirements, capacitor, coefficients):
    """Each term of Q at the 8 kHz control, at every point; the worst sum is reported."""
    rows = []
    ratio = rules.Q_SPLIT * math.sqrt(capacitor["c1_units"] / capacitor["c2_units"])
    for (corner, temperature), (point, _, cells) in evaluation.items():
        cell = cells[0.0]
        lag = model.boost_lag(cells[requirements.control[1]], requirements.frequency)
        gain = model.dc_gain(cell)
        unit = mim_capacitance(capacitor["unit_side"], coefficients[point.cap])
        c1, c2 = integrating(capacitor["c1_units"], capacitor["c2_units"], unit, cell)
        loading = math.sqrt(c1 / c2 / (capacitor["c1_units"] / capacitor["c2_units"])) - 1
        terms = {
            "unit_ratio": ratio / requirements.q - 1,
            "phase_lag": 1 / (1 - 2 * requirements.q * lag) - 1,
            "finite_gain": -4 * requirements.q / gain,
            "node_loading": loading,
            "extraction": rules.EXTRACTION_Q,
        }
        rows.append({"corner": corner, "temperature": temperature, "lag_deg": math.degrees(lag),
                     "gain_db": 20 * math.log10(gain), **terms, "total": sum(terms.values()),
                     "starved": any(entry.starved for entry in cells.values())})
    return rows


def check_ratio(rows):
    """Unit counts, node loading and the extraction's excess together must give Q/Q_target within the
    ratio rule at tt 27 C."""
    row = next(row for row in rows if (row["corner"], row["temperature"]) == ("tt", 27))
    effective = (1 + row["unit_ratio"]) * (1 + row["node_loading"]) * (1 + row["extraction"]) - 1
    if abs(effective) > rules.RATIO_TOLERANCE:
        raise SizingError(f"Q ratio: C1:C2 units with node A's extra load give {effective:+.2%} at tt, "
                          f"outside {rules.RATIO_TOLERANCE:.1%}")
    return effective


def effective_ratio(evaluation, requirements, coefficients, capacitor):
    """Q over its target from the unit counts, node A's extra load and the extraction's excess, at
    tt 27 C with the typical capacitor."""
    point, _, cells = evaluation["tt", 27]
    unit = mim_capacitance(capacitor["unit_side"], coefficients[point.cap])
    c1, c2 = integrating(capacitor["c1_units"], capacitor["c2_units"], unit, cells[0.0])
    return rules.Q_SPLIT * math.sqrt(c1 / c2) * (1 + rules.EXTRACTION_Q) / requirements.q - 1


def choose_units(evaluation, requirements, coefficients):
    """Half counts of C1 and C2, and the unit side, that hold Q to its target at tt. For each
    C2 count the C1 count and the side are solved together, because the extra load is a larger share
    of a smaller unit."""
    wanted = (requirements.q / rules.Q_SPLIT / (1 + rules.EXTRACTION_Q)) ** 2
    candidates = []
    for c2_half in rules.HALF_UNITS:
        c1_half = round(wanted * c2_half)
        for _ in range(4):
            capacitor = choose_capacitor(evaluation, requirements, coefficients, 2 * c1_half, 2 * c2_half)
            point, _, cells = evaluation["tt", 27]
            unit = mim_capacitance(capacitor["unit_side"], coefficients[point.cap])
            extra_a, extra_b = node_loads(cells[0.0], unit)
            load_a = extra_a / 2 + rules.NODE_COUPLING["a"]
            load_b = extra_b / 2 + rules.NODE_COUPLING["b"]
            exact = (wanted * (2 * c2_half + load_b / unit) - load_a / unit) / 2
            if round(exact) == c1_half:
                break
            c1_half = max(1, round(exact))
        capacitor = choose_capacitor(evaluation, requirements, coefficients, 2 * c1_half, 2 * c2_half)
        error = effective_ratio(evaluation, requirements, coefficients, capacitor)
        candidates.append((error, c1_half, c2_half, capacitor))
    error, c1_half, c2_half, capacitor = pick_units(candidates)
    capacitor.update(c1_half_units=c1_half, c2_half_units=c2_half)
    return capacitor


def pick_units(candidates):
    """Of (ratio error, C1 half, C2 half, capacitor) candidates with a unit no smaller than the CMFB
    allows, the smallest array among those within half the ratio tolerance, or else the one nearest
    the target.

    Many pairs land within a few hundredths of a percent, and which is nearest turns on the
    last digit of the wiring, so the area decides between them.
    """
    if not candidates:
        raise SizingError("no capacitor unit counts to choose from")
    candidates = [candidate for candidate in candidates if candidate[3]["unit_side"] >= rules.UNIT_SIDE_LEAST]
    if not candidates:
        raise SizingError(f"no capacitor unit of {rules.UNIT_SIDE_LEAST:g} um or more holds the ratio")
    close = [candidate for candidate in candidates
             if abs(candidate[0]) <= rules.RATIO_TOLERANCE / 2]
    if close:
        return min(close, key=lambda item: ((item[1] + item[2]) * item[3]["unit_side"] ** 2,
                                            abs(item[0])))
    return min(candidates, key=lambda item: abs(item[0]))


# OFFSET

def offset_rows(evaluation, requirements, design, capacitor, coefficients):
    """Differential DC offset at node A from node B's output stage, sigma(I)/Gm2, at the range's bottom
    and at the control that gives the centre frequency."""
    mismatch = mismatch_coefficients()
    cell = design["transconductor"]
    low = requirements.control[0]
    rows = []
    for (corner, temperature), (point, _, cells) in evaluation.items():
        bottom = cells[low]
        variances = 0.0
        for name in ("fold", "sink"):
            entry = cell[name]
            area = entry["w"] * entry.get("fingers", 1) * entry["l"]
            sigma_vt = mismatch[entry["type"]] / math.sqrt(area)
            values = bottom.groups[name]
            variances += (values["gm"] * sigma_vt) ** 2
        # two sides, half their difference is the differential current
        sigma_current = math.sqrt(2 * variances) / 2
        sigma_volts = sigma_current / bottom.transconductance
        unit = mim_capacitance(capacitor["unit_side"], coefficients[point.cap])
        c1, c2 = integrating(capacitor["c1_units"], capacitor["c2_units"], unit, cells[0.0])
        centre_gm = 2 * math.pi * requirements.frequency * math.sqrt(c1 * c2)
        rows.append({"corner": corner, "temperature": temperature, "alpha": bottom.alpha,
                     "sigma_current": sigma_current, "sigma_v": sigma_volts,
                     "three_sigma_v": rules.OFFSET_SIGMAS * sigma_volts,
                     "three_sigma_centre_v": rules.OFFSET_SIGMAS * sigma_current / centre_gm})
    return rows


def size(requirements, tables):
    coefficients = capacitor_coefficients()
    design, _ = size_cells(tables, requirements)
    evaluation = evaluate(tables, requirements, design)
    capacitor = choose_units(evaluation, requirements, coefficients)
    tuning = tuning_table(evaluation, requirements, capacitor, coefficients)
    budget = budget_rows(tables, requirements, design)
    check_budget(budget, requirements)
    headroom = headroom_rows(tables, requirements, design)
    check_headroom(headroom)
    k_values = [cells[0.0].k for _, _, cells in evaluation.values()]
    if min(k_values) < requirements.k_window[0] or max(k_values) > requirements.k_window[1]:
        raise SizingError(f"K spans {min(k_values):.3f} to {max(k_values):.3f}, outside "
                          f"{requirements.k_window[0]:g} to {requirements.k_window[1]:g}")
    quality = q_budget(evaluation, requirements, capacitor, coefficients)
    check_ratio(quality)
    offset = offset_rows(evaluation, requirements, design, capacitor, coefficients)
    return Sized(design, requirements, evaluation, capacitor, budget, headroom, quality, offset, tuning)
