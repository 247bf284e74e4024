import math

import numpy as np
from dataclasses import dataclass, field

from scipy.optimize import brentq

from .devices import Device, SizingError, stack_conductance

# Iterations of the node voltages; each pass moves them by millivolts after the third
PASSES = 8

# The replica's top stays well under the nfet threshold in any state the search visits
RS_CEILING = 0.6

# Branch currents the generator's search brackets, on a log scale
SEARCH = (1e-9, 3e-6, 36)


@dataclass
class Point:
    """One (corner, temperature) point with its two device tables and supply."""

    corner: str
    temperature: int
    vdd: float
    nfet: object
    pfet: object
    cap: str = "typical"

    @property
    def name(self):
        return f"{self.corner} {self.temperature} C {self.vdd:g} V"


@dataclass
class Bias:
    current: float          # I_g, each beta multiplier branch
    master_n: float         # MP3 to MN3 branch
    vgs_n: float            # vbn
    vsg_p: float            # vdd - vbp
    rs: float               # top of the replica
    replica: float          # replica chord conductance
    groups: dict = field(default_factory=dict)

    @property
    def supply(self):
        return 2 * self.current + self.master_n


def _device(point, group, length=None, series=None):
    table = point.nfet if group["type"] == "nfet" else point.pfet
    return Device(table, group["w"], length if length is not None else group["l"],
                  fingers=group.get("fingers", 1), series=series if series is not None else group.get("series", 1),
                  units=group.get("units", 1))


def generator(point, sized):
    """The beta multiplier solved from the tables: VGS(MA) = VGS(MB) + I / g(replica)."""
    cell = sized["bias_generator"]
    reference = _device(point, cell["reference"])
    multiplied = _device(point, cell["multiplied"])
    replica = cell["replica"]

    # the replica's chord conductance is smooth in the voltage across it; read it on a grid once
    grid = np.linspace(0.0, RS_CEILING, 13)
    chords = [stack_conductance(point.nfet, replica["w"], replica["lengths"], point.vdd - rs / 2, rs / 2)
              for rs in grid]

    def replica_conductance(rs):
        return float(np.interp(rs, grid, chords))

    def rs_for(current):
        rs = min(current / replica_conductance(0.0), RS_CEILING)
        for _ in range(4):
            rs = min(current / replica_conductance(rs), RS_CEILING)
        return rs

    def error(current):
        rs = rs_for(current)
        vgs_a = reference.vgs_for(current, vds=1.0)
        vgs_a = reference.vgs_for(current, vds=vgs_a)
        vgs_b = multiplied.vgs_for(current, vds=1.0, vsb=rs)
        return vgs_a - vgs_b - rs

    # the wanted state lies above the zero-current one, where both sides vanish together
    low = high = None
    for candidate in np.geomspace(*SEARCH):
        try:
            value = error(candidate)
        except SizingError:
            break
        if value > 0:
            low = candidate
        elif low is not None:
            high = candidate
            break
    if low is None or high is None:
        raise SizingError(f"the bias generator has no operating point between {SEARCH[0]:g} and "
                          f"{SEARCH[1]:g} A at {point.name}")
    current = brentq(error, low, high, xtol=1e-12, rtol=1e-7)
    rs = rs_for(current)

    mirror = _device(point, cell["mirror"])
    vsg_p = mirror.vgs_for(current, vds=1.0)
    vsg_p = mirror.vgs_for(current, vds=vsg_p)
    master_p = _device(point, cell["master_p"])
    master = _device(point, cell["master_n"])
    vgs_n = master.vgs_for(current, vds=1.0)
    for _ in range(3):
        master_current = master_p.current(vsg_p, point.vdd - vgs_n)
        vgs_n = master.vgs_for(master_current, vds=vgs_n)
    vgs_a = reference.vgs_for(current, vds=1.0)
    groups = {
        "reference": reference.at(reference.vgs_for(current, vds=vgs_a), vgs_a),
        "multiplied": multiplied.at(multiplied.vgs_for(current, vds=point.vdd - vsg_p - rs, vsb=rs),
                                    point.vdd - vsg_p - rs, rs),
        "mirror": mirror.at(vsg_p, vsg_p),
        "master_p": master_p.at(vsg_p, point.vdd - vgs_n),
        "master_n": master.at(vgs_n, vgs_n),
    }
    groups["replica"] = {"id": current, "gds": replica_conductance(rs)}
    return Bias(current, master_current, vgs_n, vsg_p, rs, replica_conductance(rs), groups)


@dataclass
class Cell:
    """Operating point and small-signal figures of one transconductor."""

    nodes: dict
    currents: dict
    groups: dict
    gm: float
    gmb: float
    g3: float
    alpha: float
    g_pass: float
    g_dump: float
    starved: bool = False
    cmfb_load: float = 0.0  # one output's gate capacitance in its node's CMFB cell

    @property
    def k(self):
        return self.g3 / self.gm

    @property
    def eta(self):
        return self.gmb / self.gm

    @property
    def gmi(self):
        return self.g3 / (1 + self.k + self.eta)

    @property
    def transconductance(self):
        """Differential short-circuit output current over differential input voltage."""
        return self.alpha * self.gmi / 2

    @property
    def supply(self):
        return sum(self.currents[name] for name in ("bypass", "fold", "boost_source", "boost_load_p"))


def transconductor(point, sized, bias, vcm, control, centre, vin=None, vout=None, sink_gate=None):
    """The cell with both inputs at vin, outputs at vout and its sinks either on sink_gate or
    balanced to the fold (the CMFB's state)."""
    cell = sized["transconductor"]
    vin = vcm if vin is None else vin
    vout = vcm if vout is None else vout
    vdd = point.vdd
    devices = {name: _device(point, group) for name, group in cell.items() if name != "degeneration"}
    pair = devices["input_pair"]

    nodes = {"f1": vdd - 0.3, "g11": vdd - 1.6, "g13": 1.6, "n1": 0.6, "bt": vdd - 1.5, "b1": vdd - 0.5,
             "src": 0.3}
    for _ in range(PASSES):
        f1 = nodes["f1"]
        tail = devices["tail"].current(bias.vgs_n, nodes["src"])
        nodes["src"] = vin - pair.vgs_for(tail, vds=f1 - nodes["src"], vsb=nodes["src"])
        tail = devices["tail"].current(bias.vgs_n, nodes["src"])
        bypass = devices["bypass"].current(bias.vsg_p, vdd - f1)
        fold = devices["fold"].current(bias.vsg_p, vdd - f1)
        cascode_p = max(fold - (tail - bypass), 0.05 * fold)
        if sink_gate is None:
            sink = cascode_p
        else:
            sink = devices["sink"].current(sink_gate, nodes["n1"])
        # the booster: each pair device carries a tail half, each source that and a load
        boost_load = devices["boost_load_n"].current(bias.vgs_n, nodes["g11"])
        boost_n = devices["boost_load_p"].current(bias.vsg_p, vdd - nodes["g13"])
        half_tail = devices["boost_tail"].current(bias.vgs_n, nodes["bt"])
        source = half_tail + boost_load
        b1, bt = nodes["b1"], nodes["bt"]
        nodes["bt"] = vdd - devices["boost_source"].vgs_for(source, vds=max(vdd - b1, 0.05))
        nodes["b1"] = nodes["bt"] + devices["boost_cascode"].vgs_for(boost_load, vds=max(b1 - nodes["g11"], 0.05),
                                                                      vsb=max(vdd - b1, 0.0))
        nodes["f1"] = nodes["bt"] + devices["boost_pair"].vgs_for(half_tail, vds=max(nodes["b1"] - bt, 0.05),
                                                                  vsb=nodes["bt"])
        nodes["g11"] = nodes["f1"] - devices["cascode_p"].vgs_for(cascode_p, vds=max(nodes["f1"] - vout, 0.05),
                                                                   vsb=vdd - nodes["f1"])
        nodes["n1"] = devices["boost_n"].vgs_for(boost_n, vds=nodes["g13"])
        nodes["g13"] = nodes["n1"] + devices["cascode_n"].vgs_for(sink, vds=max(vout - nodes["n1"], 0.05),
                                                                  vsb=nodes["n1"])

    f1, src, n1, bt, b1, g11, g13 = (nodes[name] for name in ("f1", "src", "n1", "bt", "b1", "g11", "g13"))
    # the booster pair's source lies 1.7 to 2.0 V above the substrate, near the tables' last VSB
    # rows, so the fold node's place is an estimate there; a starved fold is flagged, not fatal
    starved = fold - (tail - bypass) <= 0
    currents = {"tail": tail, "bypass": bypass, "fold": fold, "cascode_p": cascode_p, "sink": sink,
                "boost_load_n": boost_load, "boost_tail": half_tail, "boost_source": source,
                "boost_load_p": boost_n}

    # small signal at the operating point
    pair_point = pair.at(pair.vgs_for(tail, vds=f1 - src, vsb=src), f1 - src, src)
    degeneration = cell["degeneration"]
    g3 = stack_conductance(point.nfet, degeneration["w"], degeneration["lengths"], vdd - src, src)
    vcp = centre + control / 2
    vcn = centre - control / 2
    g_pass = devices["tuning_pass"].conductance(min(f1 - vcn, 3.3), vdd - f1)
    g_dump = devices["tuning_dump"].conductance(min(f1 - vcp, 3.3), vdd - f1)

    groups = {
        "input_pair": pair_point,
        "degeneration": {"id": 0.0, "gds": Device(point.nfet, degeneration["w"], degeneration["lengths"][0])
                         .conductance(vdd - src, src)},
        "tail": devices["tail"].at(bias.vgs_n, src),
        "bypass": devices["bypass"].at(bias.vsg_p, vdd - f1),
        "tuning_pass": {"id": 0.0, "gds": g_pass},
        "tuning_dump": {"id": 0.0, "gds": g_dump},
        "fold": devices["fold"].at(bias.vsg_p, vdd - f1),
        "cascode_p": devices["cascode_p"].at(f1 - g11, f1 - vout, vdd - f1),
        "cascode_n": devices["cascode_n"].at(g13 - n1, vout - n1, n1),
        "sink": devices["sink"].at(devices["sink"].vgs_for(sink, vds=n1), n1),
        "boost_pair": devices["boost_pair"].at(f1 - bt, b1 - bt, bt),
        "boost_tail": devices["boost_tail"].at(bias.vgs_n, bt),
        "boost_source": devices["boost_source"].at(vdd - bt, max(vdd - b1, 0.05)),
        "boost_cascode": devices["boost_cascode"].at(b1 - bt, max(b1 - g11, 0.05), max(vdd - b1, 0.0)),
        "boost_load_n": devices["boost_load_n"].at(bias.vgs_n, g11),
        "boost_cap": devices["boost_cap"].at(g11, 0.05),
        "boost_n": devices["boost_n"].at(n1, g13),
        "boost_load_p": devices["boost_load_p"].at(bias.vsg_p, vdd - g13),
    }
    return Cell(nodes, currents, groups, pair_point["gm"], pair_point["gmbs"], g3,
                g_pass / (g_pass + g_dump), g_pass, g_dump, starved)


@dataclass
class Cmfb:
    """Operating point of one CMFB cell with its outputs at vcm."""

    tail: float
    sense_cgg: float

    @property
    def supply(self):
        # both tails, and the output stage's two mirrored branches
        return 4 * self.tail


def cmfb(point, sized, bias, vcm):
    cell = sized["cmfb"]
    tail = _device(point, cell["tail"])
    sense = _device(point, cell["sense"])
    source = 0.6
    for _ in range(PASSES):
        current = tail.current(bias.vgs_n, source)
        vgs = sense.vgs_for(current / 2, vds=1.0, vsb=source)
        source = vcm - vgs
    return Cmfb(current, sense.at(vgs, 1.0, source)["cgg"])


def output_capacitance(cell):
    """Device capacitance on one output: both cascodes' drains."""
    return cell.groups["cascode_p"]["cdd"] + cell.groups["cascode_n"]["cdd"]


def input_capacitance(cell):
    return cell.groups["input_pair"]["cgg"]


def boost_lag(cell, frequency):
    """Phase lag (rad) the pfet boost loop adds to the divider's output share at a frequency.

    The fold node is a virtual ground only up to the boost loop's unity gain, so its impedance rises
    as j f / (gm11 f_b); the divider path back to its virtual grounds, g5 g6 / (g5 + g6), then takes
    a share in quadrature.
    """
    groups = cell.groups
    load = (groups["cascode_p"]["cgg"] + groups["boost_cascode"]["cdd"] + groups["boost_load_n"]["cdd"]
            + groups["boost_cap"]["cgg"])
    unity = groups["boost_pair"]["gm"] / (2 * math.pi * load)
    path = cell.g_pass * cell.g_dump / (cell.g_pass + cell.g_dump)
    return path / groups["cascode_p"]["gm"] * frequency / unity


def dc_gain(cell):
    """Differential open-circuit gain 2 Gm Rout, each output's resistance from its two regulated cascodes."""
    groups = cell.groups
    # the booster's output: its load beside a cascode over the pair's drain and a source
    cascode = groups["boost_cascode"]
    below = groups["boost_pair"]["gds"] + groups["boost_source"]["gds"]
    boost_p = groups["boost_pair"]["gm"] / (groups["boost_load_n"]["gds"] + cascode["gds"] * below / cascode["gm"])
    boost_n = groups["boost_n"]["gm"] / (groups["boost_n"]["gds"] + groups["boost_load_p"]["gds"])
    below_p = groups["fold"]["gds"] + cell.g_pass * cell.g_dump / (cell.g_pass + cell.g_dump)
    upper = groups["cascode_p"]["gm"] * boost_p / groups["cascode_p"]["gds"] / below_p
    lower = groups["cascode_n"]["gm"] * boost_n / groups["cascode_n"]["gds"] / groups["sink"]["gds"]
    resistance = upper * lower / (upper + lower)
    return 2 * cell.transconductance * resistance
