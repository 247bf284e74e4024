import ast
import concurrent.futures
import functools
import keyword
import math
import os
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, netlist, spice
from . import rules
from .currents import budget_totals
from .devices import SizingError

COMBINED = "sky130A/libs.tech/combined"
GLOBAL_FILE = f"{COMBINED}/continuous/models_global.spice"
FET_FILE = f"{COMBINED}/continuous/models_fet.spice"

# Instance parameters that carry a device's random mismatch: the threshold, and the current factor
# through the oxide (relative to its nominal thickness) or the mobility
THRESHOLD = "delvto"
CURRENT_FACTOR = ("deltox", "mulu0")
OXIDE_NOMINAL = "sw_tox_hv_nom"


# KIT EXPRESSIONS

SUFFIX = re.compile(r"(?<![\w.])(\d+\.?\d*(?:[eE][+-]?\d+)?|\.\d+(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])(?![\w])",
                    re.IGNORECASE)
SCALE = {"t": "e12", "g": "e9", "meg": "e6", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9", "p": "e-12",
         "f": "e-15"}
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
KEYWORD = "kw_"
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs}


def _logical_lines(text):
    """SPICE lines with their '+' continuations joined; comment lines (also '* +') are kept apart and
    marked, and ';' comments are cut."""
    lines, last = [], None
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            lines.append(["comment", stripped.lstrip("*").strip()])
            continue
        stripped = stripped.split(";", 1)[0].rstrip()
        if stripped.startswith("+") and last is not None:
            last[1] += " " + stripped[1:].strip()
        else:
            last = ["line", stripped.lstrip("+").strip()]
            lines.append(last)
    return [tuple(line) for line in lines]


def _pairs(text, where):
    pairs = {}
    for name, value in PAIR.findall(text):
        pairs[name.lower()] = (value.strip("{}'").strip(), where)
    return pairs


def _param_lines(text, where):
    """name -> (expression, file) of every .param line of a file."""
    values = {}
    for kind, line in _logical_lines(text):
        if kind == "line" and line.lower().startswith(".param"):
            values.update(_pairs(line[len(".param"):], where))
    return values


class _Expression:
    """A SPICE parameter expression, parsed once; AGAUSS(nominal, deviation, sigmas) is a unit normal
    draw of its own for each call in the text."""

    def __init__(self, text, where, name):
        self.where, self.name, self.text = where, name, text
        self._tree = None

    @property
    def tree(self):
        if self._tree is None:
            source = SUFFIX.sub(lambda match: match.group(1) + SCALE[match.group(2).lower()], self.text)
            source = re.sub(r"\b[A-Za-z_]\w*\b",
                            lambda match: KEYWORD + match.group(0) if keyword.iskeyword(match.group(0))
                            else match.group(0), source.replace("^", "**"))
            try:
                self._tree = ast.parse(source, mode="eval").body
            except SyntaxError:
                raise SizingError(f"{self.where}: {self.name} = {self.text!r} is not an expression") from None
        return self._tree


@dataclass
class DeviceMismatch:
    """The random parts of one device's instance parameters, as the kit writes them."""
    device: str
    scope: dict
    subckt: dict
    instance: dict
    commented: list = field(default_factory=list)

    def terms(self, parameter, w, l, mult=1):
        """Coefficient of each unit normal draw in an instance parameter for one device."""
        return _terms(self, parameter, w, l, mult)

    def sigma(self, w, l, mult=1):
        """Sigma of the threshold (V) and of the relative current factor of one device of w and l (um)
        with the kit's mult. A drawn device of m fingers that the layout extracts as m instances has
        mult = m in effect; an instance line's m= is one draw (the kit reads mult, not m)."""
        vth = math.sqrt(sum(c * c for c in self.terms(THRESHOLD, w, l, mult)))
        beta = 0.0
        for parameter in CURRENT_FACTOR:
            if parameter in self.instance:
                coefficients = self.terms(parameter, w, l, mult)
                if parameter == "deltox":
                    nominal = _evaluate(self, _Expression(OXIDE_NOMINAL, "sigma", "tox"), w, l, mult, {})
                    coefficients = [c / nominal for c in coefficients]
                beta = math.hypot(beta, math.sqrt(sum(c * c for c in coefficients)))
        return vth, beta


def _evaluate(mismatch, expression, w, l, mult, draws, found=None):
    """Value of an expression with the named draws (index: value), the rest at zero."""
    memo = {}

    def lookup(name):
        key = name.lower()
        if key in ("l", "w", "mult"):
            return {"l": l, "w": w, "mult": mult}[key]
        if key in memo:
            return memo[key]
        for table in (mismatch.subckt, mismatch.scope):
            if key in table:
                memo[key] = None
                memo[key] = walk(table[key])
                return memo[key]
        raise SizingError(f"{FET_FILE}: {mismatch.device}: parameter {name} is not defined in the kit")

    def walk(node):
        if isinstance(node, _Expression):
            try:
                return walk_node(node.tree, node)
            except (ZeroDivisionError, ValueError, OverflowError, TypeError) as error:
                raise SizingError(f"{node.where}: {node.name} = {node.text!r} cannot be evaluated "
                                  f"({error})") from None
        return walk(node)

    def walk_node(node, owner):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            value = lookup(node.id[len(KEYWORD):] if node.id.startswith(KEYWORD) else node.id)
            if value is None:
                raise SizingError(f"{owner.where}: {owner.name} refers to itself")
            return value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk_node(node.operand, owner)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk_node(node.left, owner), walk_node(node.right, owner)
            operators = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                         ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                         ast.Pow: lambda: left ** right}
            for kind, apply in operators.items():
                if isinstance(node.op, kind):
                    return float(apply())
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            name = node.func.id.lower()
            arguments = [walk_node(argument, owner) for argument in node.args]
            if name == "agauss" and len(arguments) == 3:
                index = (id(owner), id(node))
                if found is not None:
                    found.append(index)
                return arguments[0] + arguments[1] / arguments[2] * draws.get(index, 0.0)
            if name in FUNCTIONS and len(arguments) == 1:
                return float(FUNCTIONS[name](arguments[0]))
        raise SizingError(f"{owner.where}: {owner.name} = {owner.text!r} holds an unknown operation")

    return walk(expression)


def _terms(mismatch, parameter, w, l, mult):
    expression = mismatch.instance.get(parameter)
    if expression is None:
        raise SizingError(f"{FET_FILE}: {mismatch.device} has no instance parameter {parameter}")
    found = []
    base = _evaluate(mismatch, expression, w, l, mult, {}, found)
    coefficients = []
    for index in dict.fromkeys(found):
        one = _evaluate(mismatch, expression, w, l, mult, {index: 1.0}) - base
        two = _evaluate(mismatch, expression, w, l, mult, {index: 2.0}) - base
        if not math.isclose(two, 2 * one, rel_tol=1e-6, abs_tol=1e-15):
            raise SizingError(f"{FET_FILE}: {mismatch.device}: {parameter} is not linear in its AGAUSS draws")
        coefficients.append(one)
    return coefficients


def _subckt(text, device):
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\s+{re.escape(device)}\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SizingError(f"{FET_FILE}: no subcircuit {device}")
    return match.group(0)


def _read_mismatch(device, scope, fet_text):
    block = _subckt(fet_text, device)
    subckt, instance, commented = {}, {}, []
    for kind, line in _logical_lines(block):
        if kind == "comment":
            named = re.match(r"\+?\s*(\w+)\s*=", line)
            if named and "agauss" in line.lower():
                commented.append(named.group(1).lower())
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            pairs = _pairs(line.split(None, 2)[2] if len(line.split()) > 2 else "", FET_FILE)
        elif lowered.startswith(".param"):
            pairs = _pairs(line[len(".param"):], FET_FILE)
        elif lowered.startswith("m"):
            instance.update({name: _Expression(value, FET_FILE, name)
                             for name, (value, _) in _pairs(line, FET_FILE).items()})
            continue
        else:
            continue
        subckt.update({name: _Expression(value, where, name) for name, (value, where) in pairs.items()})
    if THRESHOLD not in instance:
        raise SizingError(f"{FET_FILE}: {device} has no {THRESHOLD}")
    mismatch = DeviceMismatch(device, scope, subckt, instance, commented)
    for name, expression in instance.items():
        if name != THRESHOLD and name not in CURRENT_FACTOR and _mentions_draw(mismatch, expression.text, set()):
            raise SizingError(f"{FET_FILE}: {device}: {name} carries mismatch that the budget does not model")
    if not _draws(mismatch, THRESHOLD):
        raise SizingError(f"{FET_FILE}: {device}: {THRESHOLD} carries no AGAUSS mismatch term")
    return mismatch


def _mentions_draw(mismatch, text, seen):
    """Whether an expression holds an AGAUSS call, itself or through the parameters it names."""
    if "agauss" in text.lower():
        return True
    for name in re.findall(r"[A-Za-z_]\w*", text):
        key = name.lower()
        for table in (mismatch.subckt, mismatch.scope):
            if key in table and key not in seen:
                seen.add(key)
                if _mentions_draw(mismatch, table[key].text, seen):
                    return True
    return False


def _draws(mismatch, parameter):
    return mismatch.terms(parameter, 1.0, 1.0, 1)


@functools.cache
def _kit_mismatch(kit_name, root):
    try:
        kit.check(kit_name)
        library = kit.library(kit_name)
        section = kit.section(library.read_text(), "tt")
        global_path = kit.pdk_file(GLOBAL_FILE, "global model parameters")
        fet_path = kit.pdk_file(FET_FILE, "fet models")
    except kit.KitError as error:
        raise SizingError(f"mismatch: {error}") from None
    scope = {}
    for relative in re.findall(r"^\s*\.include\s+(continuous/parameters_fet_tt\.spice)", section, re.MULTILINE):
        path = library.parent / relative
        scope.update(_param_lines(path.read_text(), relative))
    scope.update(_param_lines(global_path.read_text(), GLOBAL_FILE))
    scope.update(_param_lines(section, "sky130.lib.spice tt"))
    # signoff's mismatch runs write the section's parameters with the mismatch switch on
    scope["mc_mm_switch"] = ("1", "the mismatch runs")
    scope = {name: _Expression(value, where, name) for name, (value, where) in scope.items()}
    fet_text = fet_path.read_text()
    return {kind: _read_mismatch(kit.model(kind), scope, fet_text) for kind in ("nfet", "pfet")}


def kit_mismatch(kit_name="sky130"):
    """The two 5 V devices' mismatch as the kit under $PDK_ROOT models it."""
    return _kit_mismatch(kit_name, os.environ.get("PDK_ROOT", ""))


def device_sigma(kind, w, l, mult=1, kit_name="sky130"):
    """Sigma of the threshold (V) and of the relative current factor of one device."""
    return kit_mismatch(kit_name)[kind].sigma(w, l, mult)


def describe_kit(kit_name="sky130"):
    """One line per device: the draws of its threshold and whether the current factor varies."""
    lines = []
    for kind, mismatch in kit_mismatch(kit_name).items():
        terms = mismatch.terms(THRESHOLD, 1.0, 1.0, 1)
        coefficients = " and ".join(f"{1e3 * abs(c):.2f}" for c in terms)
        beta = [name for name in CURRENT_FACTOR if name in mismatch.instance]
        note = (f"current factor from {', '.join(beta)}" if beta else
                f"no current-factor mismatch ({', '.join(sorted(set(mismatch.commented))) or 'none'} commented out)")
        lines.append(f"{kind}: {THRESHOLD} has {len(terms)} AGAUSS draw(s) of {coefficients} mV um / sqrt(W L mult); "
                     f"{note}")
    return lines


# DEVICE GROUPS

@dataclass(frozen=True)
class Group:
    """A device group of one side: its name, the cells that hold it, the instance names of its first
    side and how many sides (a p/n pair is two)."""
    name: str
    cells: tuple
    pattern: str
    sides: int
    resized: str = ""          # the design's group that sets its size


TRANSCONDUCTORS = ("transconductor", "transconductor_q")
GROUPS = (
    Group("input pair", TRANSCONDUCTORS, r"XM1[A-H]", 2, "input_pair"),
    Group("degeneration", TRANSCONDUCTORS, r"XM3[A-H]", 2, "degeneration"),
    Group("tail", TRANSCONDUCTORS, r"XM15", 2, "tail"),
    Group("bypass", TRANSCONDUCTORS, r"XM9", 2, "bypass"),
    Group("divider pass", TRANSCONDUCTORS, r"XM5", 2, "tuning_pass"),
    Group("divider split units", ("transconductor_q",), r"XM5[B-H]", 2, "tuning_pass"),
    Group("divider dump", TRANSCONDUCTORS, r"XM6", 2, "tuning_dump"),
    Group("fold", TRANSCONDUCTORS, r"XM17", 2, "fold"),
    Group("sink", TRANSCONDUCTORS, r"XM19", 2, "sink"),
    Group("cascode p", TRANSCONDUCTORS, r"XM11", 2, "cascode_p"),
    Group("cascode n", TRANSCONDUCTORS, r"XM13", 2, "cascode_n"),
    Group("boost pair", TRANSCONDUCTORS, r"XM21", 2, "boost_pair"),
    Group("boost tail", TRANSCONDUCTORS, r"XM29|XM36", 1, "boost_tail"),
    Group("boost source", TRANSCONDUCTORS, r"XM30[A-P]", 2, "boost_source"),
    Group("boost cascode", TRANSCONDUCTORS, r"XM32", 2, "boost_cascode"),
    Group("boost p load", TRANSCONDUCTORS, r"XM23", 2, "boost_load_n"),
    Group("boost n", TRANSCONDUCTORS, r"XM25", 2, "boost_n"),
    Group("boost n load", TRANSCONDUCTORS, r"XM27", 2, "boost_load_p"),
    Group("generator reference stack", ("bias_generator",), r"XMA[A-Z]", 1, "reference"),
    Group("generator multiplied stack", ("bias_generator",), r"XMB[A-Z]", 1, "multiplied"),
    Group("generator replica", ("bias_generator",), r"XMR[A-Z]", 1, "replica"),
    Group("generator mirror MP1", ("bias_generator",), r"XMP1[A-Z]*", 1, "mirror"),
    Group("generator mirror MP2", ("bias_generator",), r"XMP2[A-Z]*", 1, "mirror"),
    Group("generator master MP3", ("bias_generator",), r"XMP3[A-Z]*", 1, "master_p"),
    Group("generator master MN3", ("bias_generator",), r"XMN3[A-Z]*", 1, "master_n"),
    Group("cmfb sense (node)", ("cmfb",), r"XMC1[A-Z]", 2, "sense"),
    Group("cmfb sense (vcm)", ("cmfb",), r"XMC2[A-Z]", 2, "sense"),
    Group("cmfb tail", ("cmfb",), r"XMT1", 2, "tail"),
    Group("cmfb load MP1", ("cmfb",), r"XMP1", 1, "load"),
    Group("cmfb load MP2", ("cmfb",), r"XMP2", 1, "load"),
    Group("cmfb load MP3", ("cmfb",), r"XMP3", 1, "load"),
    Group("cmfb load MP4", ("cmfb",), r"XMP4", 1, "load"),
    Group("cmfb mirror MN1", ("cmfb",), r"XMN1", 1, "mirror"),
    Group("cmfb mirror MN2", ("cmfb",), r"XMN2", 1, "mirror"),
)

INSTANCE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__(?:nfet|pfet)_g5v0d10v5)\b(.*)$",
                      re.MULTILINE)
CELL_USE = re.compile(r"^(X\w+)\s+.*\s(\w+)\s*$", re.MULTILINE)


def _number(text, name, default=None):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        if default is None:
            raise SizingError(f"mismatch: an instance has no {name}")
        return default
    return float(match.group(1))


@dataclass
class Run:
    """One perturbed operating point: the sources that move a group's first side in one cell instance."""
    group: Group
    instance: str            # the cell's instance in the biquad, e.g. xgm2
    sources: list
    sigma: float             # threshold sigma of one side, V
    beta: float
    area: float              # gate area of one side, um2


def shifted_netlists(texts, kit_name="sky130"):
    """The cells with a zero source in series with the gate of each group's first side, and the runs.
    Each run's sigma is that of the side's devices together: 1/sigma^2 sums over them (series devices
    share their shift in proportion to their area, parallel ones likewise)."""
    mismatch = kit_mismatch(kit_name)
    uses = {}
    for line in texts["biquad"].splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] in texts and not words[-1].startswith("sky130"):
            uses.setdefault(words[-1], []).append(words[0].lower())
    uses["biquad"] = []
    out = dict(texts)
    runs = []
    for group in GROUPS:
        matched_any = False
        for cell in group.cells:
            text = out[cell]
            devices = [match for match in INSTANCE.finditer(text)
                       if re.fullmatch(group.pattern, match.group(1), re.IGNORECASE)]
            if not devices:
                continue
            matched_any = True
            inverse, inverse_beta, area = 0.0, 0.0, 0.0
            for device in devices:
                kind = "nfet" if "nfet" in device.group(6) else "pfet"
                w, l = _number(device.group(7), "w"), _number(device.group(7), "l")
                fingers = _number(device.group(7), "m", 1.0)
                sigma, beta = mismatch[kind].sigma(w, l, fingers)
                inverse += 1.0 / sigma ** 2
                inverse_beta += 1.0 / beta ** 2 if beta else 0.0
                area += w * l * fingers
            tag = re.sub(r"\W+", "_", group.name).strip("_")
            gates = sorted({device.group(3) for device in devices})
            sources = [f"vsh_{tag}_{index}" for index in range(len(gates))]

            def rewire(match, gates=gates, tag=tag):
                if not re.fullmatch(group.pattern, match.group(1), re.IGNORECASE):
                    return match.group(0)
                index = gates.index(match.group(3))
                return (f"{match.group(1)} {match.group(2)} {match.group(3)}__sh_{tag}_{index} "
                        f"{match.group(4)} {match.group(5)} {match.group(6)}{match.group(7)}")

            text = INSTANCE.sub(rewire, text)
            added = "".join(f"Vsh_{tag}_{index} {gate}__sh_{tag}_{index} {gate} dc 0\n"
                            for index, gate in enumerate(gates))
            text = re.sub(r"^\.ends\b", lambda match: added + match.group(0), text, count=1, flags=re.MULTILINE)
            out[cell] = text
            for instance in uses.get(cell, []):
                runs.append(Run(group, instance, [f"v.xdut.{instance}.{source}" for source in sources],
                                inverse ** -0.5, inverse_beta ** -0.5 if inverse_beta else 0.0, area))
        if not matched_any:
            raise SizingError(f"mismatch: no device of the group {group.name} ({group.pattern}) in the netlists")
    return out, runs


# POINTS AND FIGURES

@dataclass(frozen=True)
class Point:
    name: str
    process: str
    temperature: float
    supply: str              # "voltage", "minimum" or "maximum" of the specification
    corner: str              # capacitor and resistor corner
    control: str             # "centre" (trimmed to the centre frequency), "bottom" or "top"
    op: bool
    ac: bool


POINTS = (
    Point("tt_8k", "tt", 27, "voltage", "nom", "centre", True, True),
    Point("tt_bottom", "tt", 27, "voltage", "nom", "bottom", True, False),
    Point("ff_cold", "ff", -40, "maximum", "low", "bottom", True, True),
    Point("ss_hot", "ss", 125, "minimum", "high", "top", False, True),
)

# name, point, source of the value, relative (a fraction of the mean) or absolute (V), label
FIGURES = (
    ("f0_8k", "tt_8k", "f0", True, "f0 at the 8 kHz control, tt"),
    ("q_8k", "tt_8k", "q", True, "Q at the 8 kHz control, tt"),
    ("supply_tt", "tt_8k", "idd", True, "supply current, tt"),
    ("bias_tt", "tt_8k", "ibias", True, "bias current, tt"),
    ("supply_ff", "ff_cold", "idd", True, "supply current, ff_cold"),
    ("bias_ff", "ff_cold", "ibias", True, "bias current, ff_cold"),
    ("bottom_ff", "ff_cold", "f0", True, "range bottom, ff_cold"),
    ("top_ss", "ss_hot", "f0", True, "range top, ss_hot"),
    ("offset_a_bottom", "tt_bottom", "oa", False, "node A offset at the bottom, tt"),
    ("offset_b_bottom", "tt_bottom", "ob", False, "node B offset at the bottom, tt"),
    ("offset_a_8k", "tt_8k", "oa", False, "node A offset at the 8 kHz control, tt"),
    ("offset_b_8k", "tt_8k", "ob", False, "node B offset at the 8 kHz control, tt"),
    ("cm_a", "tt_8k", "ca", False, "node A common mode less vcm, tt"),
    ("cm_b", "tt_8k", "cb", False, "node B common mode less vcm, tt"),
)
OP_VALUES = ("idd", "ibias", "oa", "ob", "ca", "cb")
AC_POINTS = 5
AC_SPAN = (0.85, 1.18)


def library_header(process, corner, kit_name="sky130"):
    """The kit section's parameters and continuous model files, with the capacitor and resistor
    corner of the sign-off corner; the legacy discrete models are left out (the biquad uses none)."""
    try:
        library = kit.library(kit_name)
        section = kit.section(library.read_text(), process)
    except kit.KitError as error:
        raise SizingError(f"mismatch: {error}") from None
    lines = []
    for line in section.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".param"):
            lines.append(stripped)
        match = re.match(r"\.include\s+(continuous/\S+)", stripped, re.IGNORECASE)
        if match:
            name = re.sub(r"parameters_(cap|res)_nom", rf"parameters_\1_{corner}", match.group(1))
            path = library.parent / name
            if not path.is_file():
                raise SizingError(f"mismatch: the kit has no {path}")
            lines.append(f".include {path}")
    return "\n".join(lines)


def _control_values(requirements, control):
    centre = requirements.control_centre
    return f"{centre + control / 2:.6f}", f"{centre - control / 2:.6f}"


def deck(point, requirements, folder, runs, step, kit_name, nodeset=None, trim=None):
    """One point's deck: nominal first, then each run with its sources at the step."""
    vdd = {"voltage": requirements.vdd, "minimum": requirements.vdd_minimum,
           "maximum": requirements.vdd_maximum}[point.supply]
    low, high = requirements.control
    control = {"bottom": low, "top": high, "centre": trim if trim is not None else 0.0}[point.control]
    vcp, vcn = _control_values(requirements, control)
    includes = "\n".join(f".include {folder}/{cell}.spice" for cell in netlist.CELLS)
    pfet = kit.model("pfet")
    lines = [f"* mismatch sensitivities at {point.name}", library_header(point.process, point.corner, kit_name),
             f".temp {point.temperature:g}", includes,
             f"Vdd vdd 0 {vdd:g}", f"Vcm vcm 0 {requirements.vcm:g}", f"Vcp vcp 0 dc {vcp}", f"Vcn vcn 0 dc {vcn}",
             "Vip inp vcm dc 0 ac 0.5", "Vin inn vcm dc 0 ac -0.5",
             "Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad"]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += [".control", "set appendwrite", "set wr_singlescale"]
    if nodeset is None:
        lines += ["op", "wrnodev nodes.txt", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    measure_op = ["op", "let idd = -i(vdd)", f"let ibias = abs(@m.xdut.xbias.xmp1a.m{pfet}[id])",
                  "let oa = v(bpp)-v(bpn)", "let ob = v(lpp)-v(lpn)",
                  "let ca = (v(bpp)+v(bpn))/2-v(vcm)", "let cb = (v(lpp)+v(lpn))/2-v(vcm)",
                  f"wrdata op.txt {' '.join(OP_VALUES)}"]
    measure_ac = [f"ac lin {AC_POINTS} $fa $fb", "let z = (v(inp)-v(inn))/(v(bpp)-v(bpn))",
                  "let zr = real(z)", "let zi = imag(z)", "wrdata ac.txt zr zi"]
    if point.ac:
        if point.control == "centre":
            lines += _trim(requirements)
        else:
            lines += _nominal_f0()
        lines += [f"let fa = {AC_SPAN[0]}*f0", f"let fb = {AC_SPAN[1]}*f0", "set fa = \"$&fa\"", "set fb = \"$&fb\""]
    # every analysis leaves a plot, and ngspice slows as they pile up
    body = (measure_op if point.op else []) + (measure_ac if point.ac else []) + ["destroy all"]
    lines += body
    for run in runs:
        lines += [f"alter {source} dc = {step:g}" for source in run.sources]
        lines += body
        lines += [f"alter {source} dc = 0" for source in run.sources]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _nominal_f0():
    return ["ac dec 40 1k 60k", "let ph = 180/pi*cph((v(bpp)-v(bpn))/(v(inp)-v(inn)))", "meas ac f0 when ph=0"]


def _trim(requirements):
    """Secant steps of the control onto the centre frequency; the control is echoed as "trim vc f0"."""
    centre = requirements.control_centre
    target = requirements.frequency
    set_control = [f"let vcpv = {centre:g} + ($vc)/2", f"let vcnv = {centre:g} - ($vc)/2",
                   "alter vcp dc = $&vcpv", "alter vcn dc = $&vcnv"]
    lines = ["set vc = 0"] + set_control + _nominal_f0() + ["set va = 0", "set fva = \"$&f0\"", "set vc = 0.2"]
    lines += set_control + _nominal_f0() + ["set fvb = \"$&f0\"", "set vb = 0.2"]
    lines += ["repeat 4", "let df = $fvb - $fva", "if abs(df) > 0.01",
              f"let vn = $vb + ({target:g} - $fvb)*($vb - $va)/df",
              "set va = $vb", "set fva = $fvb", "set vb = \"$&vn\"", "set vc = \"$&vn\""]
    lines += set_control + _nominal_f0() + ["set fvb = \"$&f0\"", "end", "end",
                                            "echo \"trim $vb $fvb\"", "let f0 = $fvb"]
    return lines


def fit_f0_q(frequencies, inverse):
    """f0 and Q of a bandpass from 1/H at a few frequencies: Im/Re of 1/H = Q (f/f0 - f0/f)."""
    frequencies = np.asarray(frequencies, dtype=float)
    ratio = np.imag(inverse) / np.real(inverse)
    matrix = np.column_stack([frequencies, -1.0 / frequencies])
    (b, a), *_ = np.linalg.lstsq(matrix, ratio, rcond=None)
    if a <= 0 or b <= 0:
        raise SizingError("mismatch: the bandpass response has no resonance in the fitted span")
    return math.sqrt(a / b), math.sqrt(a * b)


def _read_rows(path, columns):
    if not Path(path).is_file():
        raise SizingError(f"mismatch: ngspice wrote no {Path(path).name} in {Path(path).parent}")
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    try:
        return [[float(value) for value in row[1:1 + columns]] for row in rows]
    except ValueError:
        raise SizingError(f"mismatch: {path} holds a value that is not a number") from None


def read_point(point, folder, runs):
    """The nominal figures and each run's, as dicts of OP_VALUES and f0, q."""
    count = 1 + len(runs)
    results = [dict() for _ in range(count)]
    if point.op:
        rows = _read_rows(Path(folder) / "op.txt", len(OP_VALUES))
        if len(rows) != count:
            raise SizingError(f"mismatch: {point.name}: {len(rows)} operating points, expected {count}")
        for result, row in zip(results, rows):
            result.update(zip(OP_VALUES, row))
    if point.ac:
        rows = _read_rows(Path(folder) / "ac.txt", 2)
        if len(rows) != count * AC_POINTS:
            raise SizingError(f"mismatch: {point.name}: {len(rows)} ac rows, expected {count * AC_POINTS}")
        frequencies = [float(line.split()[0]) for line in (Path(folder) / "ac.txt").read_text().splitlines()
                       if line.strip()]
        for index, result in enumerate(results):
            span = slice(index * AC_POINTS, (index + 1) * AC_POINTS)
            inverse = np.array([complex(real, imaginary) for real, imaginary in rows[span]])
            result["f0"], result["q"] = fit_f0_q(frequencies[span], inverse)
    return results


def simulate(texts, requirements, run_folder, step=None, kit_name="sky130", workers=None):
    """Sensitivity runs at every point: {point name: [nominal, run 1, ...]}, the runs, and the trimmed
    control."""
    step = step or rules.MISMATCH_STEP
    workers = workers or rules.MISMATCH_WORKERS
    shifted, runs = shifted_netlists(texts, kit_name)
    folder = Path(run_folder)
    cells = folder / "netlist"
    cells.mkdir(parents=True, exist_ok=True)
    for cell, text in shifted.items():
        (cells / f"{cell}.spice").write_text(text)
    cells = cells.resolve()

    def start(process_name):
        point = next(p for p in POINTS if p.process == process_name)
        where = folder / f"start_{process_name}"
        spice.run(deck(point, requirements, cells, [], step, kit_name), where, "start.sp")
        nodes = (where / "nodes.txt").read_text().splitlines()
        nodeset = where / "nodeset.spice"
        nodeset.write_text("\n".join(line.replace(".ic", ".nodeset", 1) for line in nodes if line.startswith(".ic"))
                           + "\n")
        return process_name, nodeset.resolve()

    def sensitivity(point, nodeset):
        where = folder / point.name
        for name in ("op.txt", "ac.txt"):
            (where / name).unlink(missing_ok=True)
        output = spice.run(deck(point, requirements, cells, runs, step, kit_name, nodeset=nodeset), where, "run.sp")
        trim = None
        if point.control == "centre":
            found = re.findall(r"^trim (\S+) (\S+)\s*$", output, re.MULTILINE)
            if not found:
                raise SizingError(f"mismatch: ngspice gave no trimmed control at {point.name}")
            trim = [float(value) for value in found[-1]]
            if abs(trim[1] / requirements.frequency - 1) > 0.005:
                raise SizingError(f"mismatch: the control did not reach {requirements.frequency:g} Hz at "
                                  f"{point.name} ({trim[1]:.0f} Hz at vc = {trim[0]:.4f} V)")
        return point.name, read_point(point, where, runs), trim

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            nodesets = dict(pool.map(start, sorted({point.process for point in POINTS})))
            # the longest decks first, so that two processes finish together
            order = sorted(POINTS, key=lambda point: -(point.op + 1.3 * point.ac))
            results = list(pool.map(lambda point: sensitivity(point, nodesets[point.process]), order))
    except spice.SpiceError as error:
        raise SizingError(f"mismatch: {str(error).splitlines()[0]}") from None
    values = {name: result for name, result, _ in results}
    trim = next(trim for _, _, trim in results if trim is not None)
    return values, runs, trim


# BUDGET

@dataclass
class Budget:
    runs: list
    nominal: dict            # figure -> nominal value from ngspice
    contributions: dict      # figure -> {group name: variance}
    sensitivity: dict        # figure -> {group name: rss sensitivity per volt over its instances and sides}
    sigma: dict              # group name -> (sigma of one side in V, gate area of the group in um2)
    totals: dict             # figure -> sigma (fraction of the mean, or V)
    rows: list               # target rows for the gate
    control: float           # the trimmed centre-frequency control at tt
    step: float
    kit_lines: list


def contributions(values, runs, step):
    """Per figure, each group's variance and its rss sensitivity (fraction or V per V of threshold)."""
    shares, sensitivity = {}, {}
    for figure, point, key, relative, _ in FIGURES:
        results = values[point]
        nominal = results[0][key]
        shares[figure], sensitivity[figure] = {}, {}
        for run, result in zip(runs, results[1:]):
            change = result[key] / nominal - 1 if relative else result[key] - nominal
            slope = change / step
            name = run.group.name
            shares[figure][name] = shares[figure].get(name, 0.0) + run.group.sides * (slope * run.sigma) ** 2
            sensitivity[figure][name] = sensitivity[figure].get(name, 0.0) + run.group.sides * slope ** 2
        sensitivity[figure] = {name: math.sqrt(value) for name, value in sensitivity[figure].items()}
    return shares, sensitivity


def largest_share(variances):
    """The group with the largest variance and its share of the total; ties go to the first name."""
    if not variances:
        raise SizingError("mismatch: no group to share the figure")
    total = sum(variances.values())
    name = max(sorted(variances), key=lambda key: variances[key])
    return name, (variances[name] / total if total else 0.0)


def needed_areas(variances, areas, allowed_variance):
    """The gate area of each group at the least total area that brings the figure's variance to the
    allowed one, no group below its area now, each group's variance going as 1/area with its
    sensitivity held: area_g = max(now_g, sqrt(k_g / lambda)), k_g = variance_g now_g, lambda set so
    that the variances sum to the allowed one. None for every group where nothing is allowed."""
    if allowed_variance is None or allowed_variance <= 0:
        return {name: None for name in variances}
    if sum(variances.values()) <= allowed_variance:
        return dict(areas)
    k = {name: variances[name] * areas[name] for name in variances}

    def variance(scale):
        return sum(k[name] / max(areas[name], math.sqrt(k[name]) * scale) for name in k)

    low, high = 0.0, 1.0
    while variance(high) > allowed_variance:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if variance(middle) > allowed_variance else (low, middle)
    return {name: max(areas[name], math.sqrt(k[name]) * high) for name in k}


def target_rows(totals, nominal, sized):
    """The gated targets of the plan with their figures; `allowed` is the sigma that just meets each.
    Rows that the sign-off judges at mean +- 3 sigma of its samples are held MISMATCH_SPREAD_SIGMAS
    inside their bounds, the nodes' offset at MISMATCH_SIGMAS. The means of the range's ends, the
    supply and Q come from the step's model, which counts the extraction, and the common modes from
    the schematic's operating point."""
    requirements = sized.requirements
    frequency = requirements.frequency
    sigmas = rules.MISMATCH_SIGMAS
    spread = rules.MISMATCH_SPREAD_SIGMAS
    tuning = {(row["corner"], row["temperature"]): row for row in sized.tuning}
    bottom = tuning["ff", -40]["f0_min_hz"] * rules.BOTTOM_READS_LOW
    top = tuning["ss", 125]["f0_max_hz"]
    supply = budget_totals(sized.budget)["ff_cold"]
    rows = []

    def row(name, figure, value, bound, kind, allowed, unit, where, stretch=False, figures=None):
        rows.append({"name": name, "figure": figure, "figures": figures or [figure], "value": value,
                     "bound": bound, "kind": kind, "allowed": allowed, "unit": unit, "where": where,
                     "stretch": stretch})

    bias = max(("bias_tt", "bias_ff"), key=lambda key: totals[key])
    row("bias current sigma/mean", bias, totals[bias], rules.MISMATCH_BIAS_SIGMA, "max", rules.MISMATCH_BIAS_SIGMA,
        "%", "tt" if bias == "bias_tt" else "ff_cold", figures=["bias_tt", "bias_ff"])
    row("f0 sigma/mean at the 8 kHz control", "f0_8k", totals["f0_8k"], rules.MISMATCH_F0_SIGMA, "max",
        rules.MISMATCH_F0_SIGMA, "%", "tt", stretch=True)
    row(f"range bottom mean + {spread:g} sigma", "bottom_ff", bottom * (1 + spread * totals["bottom_ff"]), frequency,
        "max", (frequency / bottom - 1) / spread, "Hz", "ff_cold")
    row(f"range top mean - {spread:g} sigma", "top_ss", top * (1 - spread * totals["top_ss"]), frequency, "min",
        (1 - frequency / top) / spread, "Hz", "ss_hot")
    row(f"supply mean + {spread:g} sigma", "supply_ff", supply * (1 + spread * totals["supply_ff"]),
        requirements.current_budget, "max", (requirements.current_budget / supply - 1) / spread, "A", "ff_cold")
    row("Q sigma/mean at 8 kHz", "q_8k", totals["q_8k"], rules.MISMATCH_Q_SIGMA, "max", rules.MISMATCH_Q_SIGMA,
        "%", "tt")
    q = requirements.q * (1 + next(entry["total"] for entry in sized.q_budget
                                   if (entry["corner"], entry["temperature"]) == ("tt", 27)))
    high, low = requirements.q * (1 + rules.Q_WINDOW), requirements.q * (1 - rules.Q_WINDOW)
    row(f"Q mean + {spread:g} sigma", "q_8k", q * (1 + spread * totals["q_8k"]), high, "max",
        (high / q - 1) / spread, "-", "tt")
    row(f"Q mean - {spread:g} sigma", "q_8k", q * (1 - spread * totals["q_8k"]), low, "min",
        (1 - low / q) / spread, "-", "tt")
    for node in ("a", "b"):
        figure = f"offset_{node}_bottom"
        row(f"node {node.upper()} offset at the bottom, {sigmas:g} sigma", figure, sigmas * totals[figure],
            rules.MISMATCH_OFFSET, "max", rules.MISMATCH_OFFSET / sigmas, "V", "tt")
    for node in ("a", "b"):
        figure = f"cm_{node}"
        mean = abs(nominal[figure])
        row(f"node {node.upper()} common mode |mean| + {spread:g} sigma from vcm", figure,
            mean + spread * totals[figure], rules.MISMATCH_COMMON_MODE, "max",
            (rules.MISMATCH_COMMON_MODE - mean) / spread, "V", "tt")
    return rows


def missed(row):
    return row["value"] > row["bound"] if row["kind"] == "max" else row["value"] < row["bound"]


def excess(row):
    """How far a row's figure lies past its bound, as a ratio (above 1 when missed)."""
    return row["value"] / row["bound"] if row["kind"] == "max" else row["bound"] / row["value"]


def check(rows, advisory=False):
    """A missed target stops the step with the one that misses most, except the f0 stretch row, which
    is printed only. An advisory run returns the misses instead."""
    failing = [row for row in rows if missed(row) and not row["stretch"]]
    if failing and not advisory:
        worst = max(failing, key=lambda row: (excess(row), row["name"]))
        more = f"; {len(failing) - 1} more target(s) missed" if len(failing) > 1 else ""
        raise SizingError(gate_message(worst) + more)
    return failing


def budget(sized, design_text, run_folder=None, kit_name=None, step=None, workers=None):
    """The mismatch budget of a sized design (its design file's text), from netlists rendered into
    run_folder (a temporary folder when None)."""
    kit_name = kit_name or sized.requirements.kit
    step = step or rules.MISMATCH_STEP
    kit_lines = describe_kit(kit_name)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(run_folder) if run_folder else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        design_path = folder / "design.json"
        design_path.write_text(design_text)
        plain = folder / "plain"
        netlist.build(design_path, plain)
        texts = {cell: (plain / f"{cell}.spice").read_text() for cell in netlist.CELLS}
        values, runs, trim = simulate(texts, sized.requirements, folder, step, kit_name, workers)
    shares, sensitivity = contributions(values, runs, step)
    totals = {figure: math.sqrt(sum(shares[figure].values())) for figure in shares}
    nominal = {figure: values[point][0][key] for figure, point, key, _, _ in FIGURES}
    sigma = {}
    for run in runs:
        instances = sum(1 for other in runs if other.group == run.group)
        sigma[run.group.name] = (run.sigma, run.area * run.group.sides * instances)
    rows = target_rows(totals, nominal, sized)
    for row in rows:
        row["largest"] = largest_share(shares[row["figure"]])
    return Budget(runs, nominal, shares, sensitivity, sigma, totals, rows, trim[0], step, kit_lines)


# REPORT

def _format(value, unit):
    if value is None:
        return "-"
    if unit == "%":
        return f"{100 * value:.2f}%"
    if unit == "Hz":
        return f"{value:.0f} Hz"
    if unit == "A":
        return f"{value * 1e6:.2f} uA"
    if unit == "-":
        return f"{value:.4f}"
    return f"{value * 1e3:.0f} mV"


def area_rows(result):
    """Per target row, each group's needed gate area (um2) for its share."""
    needed = {}
    for row in result.rows:
        variances = result.contributions[row["figure"]]
        allowed = row["allowed"] ** 2 if row["allowed"] and row["allowed"] > 0 else None
        needed[row["name"]] = needed_areas(variances, {name: result.sigma[name][1] for name in variances}, allowed)
    return needed


def area_note(result, row, needed):
    """Whether the gate area the f0 stretch target needs stays within the area row."""
    areas = needed[row["name"]]
    if any(value is None for value in areas.values()):
        return "no area meets it"
    now = sum(result.sigma[name][1] for name in areas)
    total = sum(areas.values())
    limit = rules.MISMATCH_AREA_ROW
    verdict = "exceeds" if total - now > limit else "stays within"
    return (f"the least gate area that meets it is {total:,.0f} um2 in these groups against {now:,.0f} um2 now; "
            f"the {total - now:,.0f} um2 it adds {verdict} the area row's {limit:,.0f} um2")


def report(result, table, stream=None):
    print("\nmismatch budget (kit's threshold mismatch, one perturbed operating point per group of the "
          f"schematic biquad, {1e3 * result.step:g} mV gate steps; the 8 kHz control at tt is "
          f"vc = {result.control:.4f} V):", file=stream)
    for line in result.kit_lines:
        print(f"  {line}", file=stream)
    names = list(dict.fromkeys(run.group.name for run in result.runs))
    short = [figure for figure, *_ in FIGURES]
    units = {figure: "%" if relative else "mV" for figure, _, _, relative, _ in FIGURES}
    print("\nsigma of each figure (% of the mean or mV), and each group's threshold sigma of one side, its gate "
          "area over the biquad and its share of each figure's variance:", file=stream)
    lines = [["total", "", ""] + [_cell(result.totals[figure], units[figure]) for figure in short]]
    for name in names:
        one, area = result.sigma[name]
        lines.append([name, f"{1e3 * one:.2f}", f"{area:.0f}"]
                     + [_share(result.contributions[figure], name) for figure in short])
    print(table(["group", "sigma_mV", "area_um2"] + short, lines), file=stream)

    print("\nsensitivity of each figure to one side's threshold, rss over the group's cells and sides "
          "(% or mV per mV):", file=stream)
    lines = [[name] + [f"{_sensitivity(result.sensitivity[figure][name], units[figure]):.3g}" for figure in short]
             for name in names]
    print(table(["group"] + short, lines), file=stream)

    needed = area_rows(result)
    print("\ngate area (um2) each group would need for its share of each target, at the least total area "
          "(variance as 1/area, sensitivities held):", file=stream)
    heads = []
    for row in result.rows:
        head = row["figure"]
        heads.append(f"{head}_{row['kind']}" if head in heads or row["unit"] == "-" else head)
    lines = []
    for name in names:
        line = [name, f"{result.sigma[name][1]:.0f}"]
        for row in result.rows:
            value = needed[row["name"]].get(name)
            line.append("-" if value is None else f"{value:.0f}")
        lines.append(line)
    print(table(["group", "now"] + heads, lines), file=stream)

    print("\nmismatch targets:", file=stream)
    lines = []
    for row in result.rows:
        group, share = row["largest"]
        state = "missed" if missed(row) else "met"
        if row["stretch"]:
            state += " (stretch, printed)"
        lines.append([row["name"], row["where"], _format(row["value"], row["unit"]),
                      ("<= " if row["kind"] == "max" else ">= ") + _format(row["bound"], row["unit"]),
                      f"{group} ({share:.0%})", state])
    print(table(["target", "corner", "budget", "bound", "largest share", ""], lines), file=stream)
    for row in result.rows:
        if row["stretch"] and missed(row):
            print(f"{row['name']}: {area_note(result, row, needed)}", file=stream)


def _cell(value, unit):
    return f"{100 * value:.2f}" if unit == "%" else f"{1e3 * value:.1f}"


def _share(variances, name):
    total = sum(variances.values())
    return f"{100 * variances[name] / total:.1f}" if total else "0.0"


def _sensitivity(value, unit):
    return value * 100 / 1e3 if unit == "%" else value


def gate_message(row):
    """One line naming a missed target with its figure and the group that sets most of it."""
    text = (f"mismatch budget: {row['name']} is {_format(row['value'], row['unit'])} at {row['where']}, "
            f"{'over' if row['kind'] == 'max' else 'under'} {_format(row['bound'], row['unit'])}")
    if row.get("largest"):
        group, share = row["largest"]
        text += f" ({group} {share:.0%} of its variance)"
    return text
