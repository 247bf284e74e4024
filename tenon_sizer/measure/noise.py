import json
import math
import os
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import numpy as np

from tenon_sizer.measure import run, run_deck
from tenon_sizer.measure.biquad import EDGE_V, MeasureError, read_window
from tenon_sizer.measure.cmfb_loop import logical_lines, net_of, subckt
from tenon_sizer.spice import SpiceError, read_raw

BOLTZMANN = 1.380649e-23
CELL = "biquad"
PROBE = "biquad_probe"
MARKER = "* PROBES"
MOS = re.compile(r"sky130_fd_pr__([np]fet)_g5v0d10v5", re.IGNORECASE)
SUPPLIES = {"vdd", "vss", "0"}
OUTPUTS = {"bpp", "bpn", "lpp", "lpn"}
BIAS_NETS = {"vbn", "vbp"}
CONTROL_RANGE = (-1.45, 1.3)

# Instances of the biquad template and the cell each one is
INSTANCES = {"xgm1": "transconductor", "xgmq": "transconductor", "xgm2": "transconductor",
             "xgm3": "transconductor", "xbias": "bias_generator", "xcma": "cmfb", "xcmb": "cmfb"}

# Groups whose devices sit in triode with no DC current. The kit may give them negative or
# non-finite thermal noise, so each is also summed as 4kT G of its two-terminal elements.
TRIODE = ("degeneration", "divider")

# A triode device is taken as carrying no DC current while id/gds stays below this
ZERO_DROP_V = 0.05

# Our band integral against the sum of the kit's generators and ngspice's own gain
CONSISTENCY = 1e-3


# NETLIST

def _terminals(words):
    return [word for word in words[1:] if "=" not in word]


def read_cells(text):
    """Every .subckt of a netlist as {name: (ports, lines)}."""
    cells = {}
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells[words[1]] = None
    for name in cells:
        block = subckt(lines, name)
        ports = [word for word in block[0].split()[2:] if "=" not in word]
        cells[name] = (ports, block[1:-1])
    return cells


def flatten(cells, cell=CELL):
    """The cell's elements with every subcircuit of the same netlist expanded.

    Returns (devices, lines). devices maps each MOSFET's flat name, lower case,
    to (kind, drain, gate, source, body), each the net rather than its piece;
    lines are the flat netlist's element lines. An inner net of instance XGM1 is
    named xgm1_NET, as Magic names it.
    """
    if cell not in cells:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    devices = {}
    lines = []

    def expand(name, nets, prefix, depth):
        if depth > 8:
            raise MeasureError(f"subcircuits nest too deep under {name}")
        ports, body = cells[name]
        for line in body:
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            terms = _terminals(words)
            element = words[0]
            if element[0] in "Xx" and terms and terms[-1] in cells:
                inner_ports = cells[terms[-1]][0]
                if len(terms) - 1 != len(inner_ports):
                    raise MeasureError(f"{element} of {name} has {len(terms) - 1} terminals, "
                                       f"{terms[-1]} has {len(inner_ports)} ports")
                inner = dict(zip(inner_ports, (nets(term) for term in terms[:-1])))
                local = prefix + element.lower() + "_"
                expand(terms[-1], lambda net, inner=inner, local=local: inner.get(net, local + net),
                       local, depth + 1)
                continue
            flat = element[0] + (prefix + element).lower()[1:] if prefix else element
            node_count = len(terms) - 1 if element[0] in "Xx" else 2
            renamed = [flat] + [nets(word) for word in words[1:1 + node_count]] + words[1 + node_count:]
            lines.append(" ".join(renamed))
            match = MOS.fullmatch(terms[-1]) if element[0] in "Xx" else None
            if match:
                if node_count != 4:
                    raise MeasureError(f"{element} of {name} has {node_count} terminals, not 4")
                devices[flat.lower()] = (match.group(1).lower(), *map(net_of, renamed[1:5]))

    expand(cell, lambda net: net, "", 0)
    if not devices:
        raise MeasureError(f"{cell} holds no transistor")
    return devices, lines


# GROUPS

def split_net(net):
    """(instance, local name) of a flat net; the instance is None for a top-level net."""
    for instance in INSTANCES:
        if net.startswith(instance + "_"):
            return instance, net[len(instance) + 1:]
    return None, net


def _labelled(net):
    return not net.startswith("net_")


def group_of(device):
    """The device group of a transistor from its type and the nets it joins."""
    kind, drain, gate, source, body = device
    if drain == source and gate in (drain, body) or {drain, gate, source} <= SUPPLIES:
        return "dummies"
    if {drain, gate, source} <= SUPPLIES | BIAS_NETS:
        return "bias generator"
    instances = {split_net(net)[0] for net in (drain, gate, source)} - {None}
    if len(instances) > 1:
        return "unassigned"
    instance = instances.pop() if instances else None
    cell = INSTANCES.get(instance)
    if cell == "bias_generator":
        return "bias generator"
    if cell == "cmfb":
        return "CMFB"

    ends = {split_net(drain)[1], split_net(source)[1]}
    gate_local = split_net(gate)[1]
    if kind == "pfet":
        if gate in ("vcp", "vcn"):
            return "divider"
        if gate == "vbp" and ends & {"d1", "d2"}:
            return "bypass"
        if gate == "vbp" and ends & {"f1", "f2"}:
            return "fold"
        if gate_local in ("g11", "g12"):
            return "cascodes"
        if gate_local == "bt":
            return "boost amplifiers"
        if gate == "vbp" and (ends & {"g13", "g14"} or not all(map(_labelled, ends))):
            return "boost amplifiers"
        return "unassigned"

    if ends & {"x1", "x2"}:
        return "input pair"
    if gate == "vdd" and instance is not None:
        return "degeneration"
    if gate == "vbn" and ends & {"srcp", "srcn"}:
        return "tails"
    if gate in ("cmfba", "cmfbb"):
        return "sinks"
    if gate_local in ("g13", "g14") or (not _labelled(gate) and ends & OUTPUTS):
        return "cascodes"
    if gate_local in ("f1", "f2", "n1", "n2") or (gate == "vbn" and ends & {"bt", "g11", "g12"}):
        return "boost amplifiers"
    if gate_local in ("g11", "g12") and ends in ({"vss"}, {"g11", "g12"}):
        return "boost amplifiers"
    if not _labelled(gate) and "vss" in ends:
        return "boost amplifiers"
    return "unassigned"


def slug(group):
    return re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")


# TWO-TERMINAL ELEMENTS

def elements(members, devices, ports):
    """The group's devices reduced to two-terminal elements by series and parallel steps.

    members are flat device names. A net is inner when nothing but the drains and sources
    of the group's own devices reach it. Each element is (net, net, tree), where a tree is
    a device name or ("par" | "ser", [trees]).
    """
    reached = Counter(ports)
    for name, (_, drain, gate, source, body) in devices.items():
        if name in members:
            reached.update((gate, body))
        else:
            reached.update((drain, gate, source, body))
    edges = []
    for name in sorted(members):
        _, drain, _, source, _ = devices[name]
        if drain != source:
            edges.append((drain, source, name))

    while True:
        bundles = defaultdict(list)
        for a, b, tree in edges:
            bundles[frozenset((a, b))].append((a, b, tree))
        merged = []
        for bundle in bundles.values():
            a, b = bundle[0][0], bundle[0][1]
            merged.append((a, b, bundle[0][2] if len(bundle) == 1 else ("par", [t for _, _, t in bundle])))
        edges = merged

        incident = defaultdict(list)
        for index, (a, b, _) in enumerate(edges):
            incident[a].append(index)
            incident[b].append(index)
        inner = [net for net in incident if net not in reached and net not in SUPPLIES]
        chain = next((net for net in inner if len(incident[net]) == 2), None)
        if chain is None:
            break
        first, second = (edges[index] for index in incident[chain])
        a = first[0] if first[1] == chain else first[1]
        b = second[0] if second[1] == chain else second[1]
        if a == b:
            raise MeasureError(f"the devices at {chain} close a loop on {a}")
        rest = [edge for index, edge in enumerate(edges) if index not in incident[chain]]
        edges = rest + [(a, b, ("ser", [first[2], second[2]]))]

    for net in incident:
        if net not in reached and net not in SUPPLIES:
            raise MeasureError(f"the devices at {net} are not a series-parallel network "
                               f"({len(incident[net])} branches)")
    return sorted(edges, key=lambda edge: (edge[0], edge[1]))


def conductance(tree, gds):
    if isinstance(tree, str):
        if tree not in gds:
            raise MeasureError(f"no gds for {tree}")
        return gds[tree]
    operator, parts = tree
    values = [conductance(part, gds) for part in parts]
    if operator == "par":
        return sum(values)
    if any(value <= 0 for value in values):
        return 0.0
    return 1.0 / sum(1.0 / value for value in values)


def leaves(tree):
    if isinstance(tree, str):
        return [tree]
    return [leaf for part in tree[1] for leaf in leaves(part)]


# PLAN

def plan(text, cell=CELL):
    """Groups, triode elements and the probe netlist for a netlist text."""
    cells = read_cells(text)
    devices, lines = flatten(cells, cell)
    ports = cells[cell][0]
    groups = {name: group_of(device) for name, device in devices.items()}
    found = []
    for group in TRIODE:
        members = {name for name, member in groups.items() if member == group}
        if not members:
            raise MeasureError(f"no device of the {group} group in {cell}")
        for a, b, tree in elements(members, devices, ports):
            found.append({"name": f"inz{len(found) + 1}", "group": group, "nets": [a, b], "tree": tree})
    probe = [f".subckt {PROBE} {' '.join(ports)}"] + lines
    probe += [f"I{element['name'][1:]} {element['nets'][0]} {element['nets'][1]} dc 0 ac 0" for element in found]
    probe.append(f".ends {PROBE}")
    devices_out = {name: {"kind": device[0], "group": groups[name]} for name, device in devices.items()}
    return {"devices": devices_out, "elements": found}, "\n".join(probe) + "\n"


def control_lines(layout, sweep):
    """ngspice lines that print each triode device's gds and id and run each injection."""
    out = ["op"]
    triode = sorted(name for name, device in layout["devices"].items() if device["group"] in TRIODE)
    for name in triode:
        model = f"sky130_fd_pr__{layout['devices'][name]['kind']}_g5v0d10v5"
        out.append(f"let gds = @m.xdut.{name}.m{model}[gds]")
        out.append(f"let ids = @m.xdut.{name}.m{model}[id]")
        out.append(f'echo "{name} $&gds $&ids" >> noise_op.txt')
    for element in layout["elements"]:
        source = f"@i.xdut.{element['name']}[acmag]"
        out += [f"alter {source} = 1", f"ac {sweep}",
                f"write noise_{element['name']}.raw v(bpp) v(bpn)", f"alter {source} = 0"]
    return out


# REPORT

def read_plan(folder):
    path = Path(folder) / "noise_plan.json"
    try:
        layout = json.loads(path.read_text())
        devices = layout["devices"]
        found = layout["elements"]
        temperature = float(layout["temperature"])
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: garbled ({error})") from None
    if not math.isfinite(temperature) or temperature < -273.15:
        raise MeasureError(f"{path}: temperature {temperature} is not physical")
    return devices, found, temperature


def read_op(path, names):
    """gds and id of each triode device, one line each: name, gds, id."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    gds, ids = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected a device, its gds and its id")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} holds no numbers") from None
        if not all(map(math.isfinite, values)) or values[0] <= 0:
            raise MeasureError(f"{path}:{number}: gds {values[0]} of {fields[0]} is not positive and finite")
        gds[fields[0]], ids[fields[0]] = values
    missing = sorted(set(names) - set(gds))
    if missing:
        raise MeasureError(f"{path}: no operating point of {missing[0]}")
    return gds, ids


def read_plot(path):
    try:
        plots = read_raw(path)
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    except SpiceError as error:
        raise MeasureError(str(error)) from None
    if len(plots) != 1:
        raise MeasureError(f"{path}: {len(plots)} plots, expected one")
    plot = plots[0]
    if "frequency" not in plot:
        raise MeasureError(f"{path}: no frequency vector")
    plot["frequency"] = np.real(plot["frequency"])
    return plot


def band(frequency, gain):
    """Peak frequency and the -3 dB edges of a bandpass magnitude, by interpolation."""
    if len(frequency) < 5 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep does not rise over at least five points")
    power = gain ** 2
    peak = int(np.argmax(power))
    if peak in (0, len(power) - 1):
        raise MeasureError(f"the peak lies at the sweep's end ({frequency[peak]:.6g} Hz)")
    half = power[peak] / 2

    below = np.nonzero(power[:peak] < half)[0]
    above = np.nonzero(power[peak + 1:] < half)[0]
    if not len(below) or not len(above):
        raise MeasureError("a -3 dB edge lies outside the sweep")
    k = below[-1]
    low = np.interp(half, [power[k], power[k + 1]], [frequency[k], frequency[k + 1]])
    k = peak + 1 + above[0]
    high = np.interp(half, [power[k], power[k - 1]], [frequency[k], frequency[k - 1]])
    return frequency[peak], low, high


def integrate(frequency, density, low, high):
    """Integral of a density over [low, high], trapezoids on the sweep's grid."""
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, density)
    return float(np.trapezoid(values, grid))


def report(folder):
    folder = Path(folder)
    devices, found, temperature = read_plan(folder)
    control = read_window(folder / "noise_control.txt", ("final",))["final"]
    if min(abs(control - edge) for edge in CONTROL_RANGE) < EDGE_V:
        raise MeasureError(f"the trim to 8 kHz ended at the range's edge ({control:.4g} V)")

    response = read_plot(folder / "noise_response.raw")
    spectra = read_plot(folder / "noise_spectra.raw")
    frequency = response["frequency"]
    for name in ("v(bpp)", "v(bpn)", "v(d)"):
        if name not in response:
            raise MeasureError(f"noise_response.raw: no vector {name}")
    gain = np.abs((response["v(bpp)"] - response["v(bpn)"]) / response["v(d)"])
    if not np.all(np.isfinite(gain)):
        raise MeasureError("noise_response.raw: the gain is not finite")
    if len(spectra["frequency"]) != len(frequency) or not np.allclose(spectra["frequency"], frequency, rtol=1e-9):
        raise MeasureError("noise_spectra.raw: its frequencies are not those of the response")
    f0, low, high = band(frequency, gain)

    # KIT DENSITIES BY GROUP
    output = np.real(spectra.get("onoise_spectrum", np.array([])))
    referred = np.real(spectra.get("inoise_spectrum", np.array([])))
    if output.shape != frequency.shape or referred.shape != frequency.shape:
        raise MeasureError("noise_spectra.raw: no onoise_spectrum or inoise_spectrum over the sweep")
    kit = defaultdict(lambda: np.zeros_like(frequency))
    flagged = {}
    total = np.zeros_like(frequency)
    for name, device in devices.items():
        vector = f"onoise.m.xdut.{name}.msky130_fd_pr__{device['kind']}_g5v0d10v5"
        if vector not in spectra:
            raise MeasureError(f"noise_spectra.raw: no vector {vector}")
        density = np.real(spectra[vector])
        group = device["group"]
        bad = ~np.isfinite(density) | (density < 0)
        if np.any(bad):
            where = frequency[int(np.argmax(bad))]
            if group not in TRIODE:
                raise MeasureError(f"{name} of the {group} group has noise density "
                                   f"{density[int(np.argmax(bad))]:.4g} V2/Hz at {where:.6g} Hz")
            flagged.setdefault(group, f"{name} at {where:.6g} Hz")
        kit[group] = kit[group] + np.where(np.isfinite(density), density, 0.0)
        total = total + np.where(np.isfinite(density), density, 0.0)

    # Every generator must be a transistor's, and ngspice's gain must be ours
    if not flagged and not np.allclose(total, output, rtol=CONSISTENCY, atol=0):
        worst = float(np.max(np.abs(total / output - 1)))
        raise MeasureError(f"the transistors' noise differs from onoise_spectrum by {100 * worst:.3g}%")
    ratio = output / referred
    if not np.allclose(ratio, gain ** 2, rtol=CONSISTENCY, atol=0):
        raise MeasureError("ngspice's input-referred gain differs from the response's")

    # TRIODE ELEMENTS AS 4kT G
    triode = sorted(name for name, device in devices.items() if device["group"] in TRIODE)
    gds, ids = read_op(folder / "noise_op.txt", triode)
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    thermal = defaultdict(lambda: np.zeros_like(frequency))
    drop = defaultdict(float)
    for element in found:
        path = folder / f"noise_{element['name']}.raw"
        injected = read_plot(path)
        if len(injected["frequency"]) != len(frequency) or not np.allclose(injected["frequency"], frequency,
                                                                            rtol=1e-9):
            raise MeasureError(f"{path.name}: its frequencies are not those of the response")
        for vector in ("v(bpp)", "v(bpn)"):
            if vector not in injected:
                raise MeasureError(f"{path.name}: no vector {vector}")
        transfer = np.abs(injected["v(bpp)"] - injected["v(bpn)"])
        if not np.all(np.isfinite(transfer)):
            raise MeasureError(f"{path.name}: the transfer is not finite")
        thermal[element["group"]] += kt4 * conductance(_tree(element["tree"]), gds) * transfer ** 2
        for leaf in leaves(_tree(element["tree"])):
            drop[element["group"]] = max(drop[element["group"]], abs(ids[leaf]) / gds[leaf])

    used = {}
    for group, reason in flagged.items():
        if drop[group] >= ZERO_DROP_V:
            raise MeasureError(f"the {group} group has a negative or non-finite density ({reason}) "
                               f"but carries current (id/gds up to {1e3 * drop[group]:.3g} mV)")
    for group in kit:
        used[group] = thermal[group] if group in flagged else kit[group]

    # BAND INTEGRALS, INPUT-REFERRED
    def rms(density):
        return math.sqrt(max(integrate(frequency, density / gain ** 2, low, high), 0.0))

    everything = sum(used.values())
    at_peak = float(np.interp(f0, frequency, everything / gain ** 2))
    lines = [f"f0_hz = {f0:.6g}", f"band_low_hz = {low:.6g}", f"band_high_hz = {high:.6g}",
             f"vn_in_uvrms = {1e6 * rms(everything):.6g}",
             f"vn_in_nv_rthz = {1e9 * math.sqrt(at_peak):.6g}"]
    for group in sorted(used, key=lambda group: -rms(used[group])):
        lines.append(f"noise_{slug(group)}_uvrms = {1e6 * rms(used[group]):.6g}")
    for group in TRIODE:
        lines += [f"noise_{slug(group)}_kit_uvrms = {1e6 * rms(kit[group]):.6g}",
                  f"noise_{slug(group)}_4ktg_uvrms = {1e6 * rms(thermal[group]):.6g}",
                  f"{slug(group)}_replaced = {int(group in flagged)}",
                  f"{slug(group)}_drop_mv = {1e3 * drop[group]:.6g}"]
    return lines


def _tree(tree):
    """A tree read back from JSON, where tuples became lists."""
    if isinstance(tree, str):
        return tree
    if not (isinstance(tree, list) and len(tree) == 2 and tree[0] in ("par", "ser")):
        raise MeasureError(f"garbled element tree {tree!r}")
    return (tree[0], [_tree(part) for part in tree[1]])


# COMMAND

def sweep_of(deck):
    match = re.search(r"^\s*noise\s+v\(bpp,\s*bpn\)\s+vd\s+(lin\s+\S+\s+\S+\s+\S+)", deck,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasureError("the deck has no 'noise v(bpp,bpn) vd lin N START STOP' line")
    return match.group(1)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tenon_sizer.measure.noise DECK", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"noise: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print("noise: SIGNOFF_TEMP is not a number", file=sys.stderr)
        return 1
    try:
        deck = Path(argv[1]).read_text()
        layout, probe = plan(netlist.read_text())
        extra = control_lines(layout, sweep_of(deck))
    except OSError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if deck.count(MARKER) != 1:
        print(f"noise: the deck must hold one '{MARKER}' line", file=sys.stderr)
        return 1

    layout["temperature"] = temperature
    (folder / "noise_plan.json").write_text(json.dumps(layout, indent=1) + "\n")
    (folder / "probe.spice").write_text(probe)
    (folder / "noise_op.txt").write_text("")
    title, _, rest = deck.partition("\n")
    rest = rest.replace(MARKER, MARKER + "\n" + "\n".join(extra))
    (folder / "run.sp").write_text(f"{title}\n.include {header}\n.include probe.spice\n{rest}")
    groups = Counter(device["group"] for device in layout["devices"].values())
    print("noise: " + ", ".join(f"{count} {group}" for group, count in sorted(groups.items()))
          + f"; {len(layout['elements'])} triode elements", file=sys.stderr)

    failure = run_deck(folder)
    if failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1
    return run("noise", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
