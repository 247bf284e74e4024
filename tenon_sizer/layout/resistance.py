import argparse
import hashlib
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from ..spice import logical_lines
from .magic import MagicError, run_magic

CELLS = ("transconductor", "transconductor_q", "cmfb", "bias_generator", "biquad")

# Wire resistors below this many ohms are shorted. The nodes of the filter sit at tens of
# kilohms and more, so a few hundred ohms of wire moves no pole in the band.
TOLERANCE = 200.0

NETGEN_SETUP = "sky130A/libs.tech/netgen/sky130A_setup.tcl"
PIECE = re.compile(r"^(.*?)(?:\.([nt]\d+))?$")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?", re.IGNORECASE)


class ResistanceError(RuntimeError):
    pass


# SPICE TEXT

def value(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ResistanceError(f"cannot read the value {word!r}")
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


def read_subckt(text, cell):
    """(ports, devices, resistors, capacitors) of one .subckt in Magic's output.

    A device is (nodes, model, parameters), a resistor or capacitor (a, b, value).
    """
    ports, devices, resistors, capacitors = None, [], [], []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif not inside:
            continue
        elif keyword[0] == "x":
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 3:
                raise ResistanceError(f"cannot read the device line '{line[:80]}'")
            parameters = " ".join(word for word in words[1:] if "=" in word)
            devices.append((terminals[:-1], terminals[-1], parameters))
        elif keyword[0] in "rc" and len(words) >= 4:
            (resistors if keyword[0] == "r" else capacitors).append((words[1], words[2], value(words[3])))
        elif keyword.startswith("."):
            continue
        else:
            raise ResistanceError(f"unexpected line in {cell}: '{line[:80]}'")
    if ports is None or inside:
        raise ResistanceError(f"no complete .subckt {cell} in Magic's output")
    if not devices:
        raise ResistanceError(f"Magic's {cell} holds no device")
    return ports, devices, resistors, capacitors


def schematic_ports(path, cell):
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ResistanceError(f"no .subckt {cell} in {path}")


# MAGIC

def flatten_gds(source, destination, cell):
    """Flatten the GDS into one cell and keep only the top cell's texts, which name the nets."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(cell):
        raise ResistanceError(f"{source} holds no cell {cell}")
    top = layout.cell(cell)
    flat = db.Layout()
    flat.dbu = layout.dbu
    target = flat.create_cell(cell)
    for index in layout.layer_indexes():
        layer = flat.layer(layout.get_info(index))
        target.shapes(layer).insert(db.Region(top.begin_shapes_rec(index)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                target.shapes(layer).insert(shape.text)
    flat.write(str(destination))


# Magic's own simplification of the networks is off. It took the biquad from 73 s to
# 107 s, and reduced() below does the same job.
def magic_script(cell):
    return f"""crashbackups stop
drc off
gds read flat.gds
if {{[cellname list exists {cell}] eq 0}} {{ puts "TENON MISSING {cell}"; quit -noprompt }}
load {cell}
select top cell
expand
extract do local
extract do resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o lumped.spice
ext2spice cthresh infinite
ext2spice -o lvs.spice
extresist simplify off
extresist all
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o wired.spice
puts "TENON OK"
quit -noprompt
"""


def extract_magic(folder, cell, timeout=1800):
    code, stdout, stderr = run_magic(magic_script(cell), folder, timeout=timeout)
    (folder / "magic.log").write_text(stdout + stderr)
    if f"TENON MISSING {cell}" in stdout:
        raise ResistanceError(f"Magic read no cell {cell} from the GDS")
    if code != 0 or "TENON OK" not in stdout.splitlines():
        raise ResistanceError(f"Magic stopped before the end of the extraction of {cell} (see {folder / 'magic.log'})")
    texts = {}
    for name in ("lumped", "lvs", "wired"):
        path = folder / f"{name}.spice"
        if not path.is_file() or path.stat().st_size == 0:
            raise ResistanceError(f"Magic wrote no {path.name} for {cell}")
        texts[name] = path.read_text()
    return texts


# NAMES FROM THE SCHEMATIC

def shorted(device):
    return len(set(device[0])) == 1


def lvs_netlist(cell, ports, devices):
    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{n} {' '.join(nodes)} {model} {parameters}" for n, (nodes, model, parameters) in enumerate(devices)
              if not shorted((nodes, model, parameters))]
    return "\n".join(lines + [f".ends {cell}", ""])


def schematic_with_pins(schematics, cell, pins):
    """All schematic cells in one file, with pins added to the top cell."""
    text = "\n".join(Path(path).read_text() for path in schematics)
    out = []
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            line = " ".join(words + [pin for pin in pins if pin not in words[2:]])
        out.append(line)
    return "\n".join(out) + "\n"


def netgen_names(folder, cell, layout_text, schematic_text, nodes):
    """{Magic's node: the schematic's net} from a netgen match, x1/n as x1_n."""
    (folder / "lvs_layout.spice").write_text(layout_text)
    (folder / "lvs_schematic.spice").write_text(schematic_text)
    root = os.environ.get("PDK_ROOT")
    setup = Path(root or "") / NETGEN_SETUP
    if not root or not setup.is_file():
        raise ResistanceError(f"no netgen setup at $PDK_ROOT/{NETGEN_SETUP}")
    queries = "\n".join(f'puts "TENON NODE {{{node}}} [matching node {{{node}}}]"' for node in sorted(nodes))
    script = (f'lvs "lvs_layout.spice {cell}" "lvs_schematic.spice {cell}" {setup} lvs.out\n'
              f"{queries}\nquit\n")
    (folder / "names.tcl").write_text(script)
    try:
        result = subprocess.run(["netgen", "-batch", "source", "names.tcl"], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ResistanceError("netgen is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ResistanceError("netgen took over 600 s") from None
    (folder / "netgen.log").write_text(result.stdout + result.stderr)
    report = (folder / "lvs.out").read_text() if (folder / "lvs.out").is_file() else ""
    if "Circuits match uniquely" not in report and "Netlists match uniquely" not in report:
        raise ResistanceError(f"netgen does not match Magic's {cell} with its schematic (see {folder / 'lvs.out'})")
    instances = {line.split()[0].lower() for line in logical_lines(schematic_text) if line[:1] in ("X", "x")}
    names = {}
    for node, net in re.findall(r"^TENON NODE \{(.*?)\} (\S+)$", result.stdout, re.MULTILINE):
        names[node] = flat_name(net, instances)
    return names


def flat_name(net, instances):
    """The sign-off's flat name of a netgen net: transconductor:GM1/f1 is xgm1_f1."""
    *path, leaf = net.split("/")
    words = []
    for step in path:
        instance = step.rpartition(":")[2].lower()
        words.append("x" + instance if "x" + instance in instances else instance)
    return re.sub(r"[^\w\[\]]+", "_", "_".join([*words, leaf.lower()])).strip("_")


# NETWORK

class Network:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b, keep):
        a, b = self.find(a), self.find(b)
        if a != b:
            if b in keep and a not in keep:
                a, b = b, a
            self.parent[b] = a


def reduced(resistors, kept, tolerance, widest=8):
    """The wire network as the kept nodes see it, with resistors under the tolerance shorted.

    kept holds the nodes that must stay: device terminals and the nets' own names. Other
    nodes go by star-mesh steps, which are exact, up to `widest` branches, and the shorts
    repeat until nothing changes. Returns (the union of shorted nodes, [(a, b, ohms)]).
    """
    network = Network()
    links = defaultdict(dict)
    for a, b, ohms in resistors:
        if a != b:
            conductance = 1 / max(ohms, 1e-3)
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + conductance

    def merge(a, b):
        a, b = network.find(a), network.find(b)
        if a == b:
            return
        network.join(a, b, kept)
        keep, gone = network.find(a), b if network.find(a) == a else a
        for other, conductance in links.pop(gone, {}).items():
            del links[other][gone]
            if other != keep:
                links[keep][other] = links[other][keep] = links[keep].get(other, 0.0) + conductance

    changed = True
    while changed:
        changed = False
        for a, b in [(a, b) for a, around in links.items() for b, g in around.items() if a < b and 1 / g < tolerance]:
            if network.find(a) != network.find(b) and a in links and b in links.get(a, {}):
                merge(a, b)
                changed = True
        kept_now = {network.find(node) for node in kept}
        for node in sorted((node for node in links if node not in kept_now), key=lambda node: len(links[node])):
            around = links.get(node)
            if around is None or len(around) > widest:
                continue
            total = sum(around.values())
            del links[node]
            for other in around:
                del links[other][node]
            others = list(around)
            for i, a in enumerate(others):
                for b in others[i + 1:]:
                    conductance = around[a] * around[b] / total
                    links[a][b] = links[b][a] = links[a].get(b, 0.0) + conductance
            changed = True
        for node in [node for node, around in links.items() if not around]:
            del links[node]
    pairs = [(a, b, 1 / g) for a, around in links.items() for b, g in around.items() if a < b and g > 1e-15]
    return network, sorted(pairs)


# NETLIST

def assemble(cell, ports, texts, names, tolerance):
    """The simulated netlist: Magic's devices and wire resistors with the lumped extraction's capacitors."""
    _, devices, resistors, _ = read_subckt(texts["wired"], cell)
    _, lumped_devices, _, capacitors = read_subckt(texts["lumped"], cell)
    if len(devices) != len(lumped_devices):
        raise ResistanceError(f"Magic's resistance extraction of {cell} holds {len(devices)} devices, "
                              f"its plain extraction {len(lumped_devices)}")
    if not resistors:
        raise ResistanceError(f"Magic wrote no resistor for {cell}")

    def base(node):
        return PIECE.match(node).group(1)

    def net(node):
        stem = base(node)
        for key in (stem, stem + "#"):
            if key in names:
                return names[key]
        if stem.startswith("a_") or stem.endswith("#"):
            return "net_" + re.sub(r"\W+", "_", stem.strip("#")).strip("_")
        return re.sub(r"[^\w\[\]]+", "_", stem.lower())

    def piece_word(node):
        piece = PIECE.match(node).group(2)
        return f"{net(node)}__{piece}" if piece else net(node)

    # Magic keeps an unlabelled net's own name only on its capacitors, so one of its
    # pieces takes that name; otherwise the capacitors would hang on a node of their own.
    pieces = defaultdict(set)
    for node in [node for nodes, _, _ in devices for node in nodes] + [node for a, b, _ in resistors for node in (a, b)]:
        pieces[net(node)].add(piece_word(node))
    alias = {min(found): bare for bare, found in pieces.items() if bare not in found}

    def word(node):
        found = piece_word(node)
        return alias.get(found, found)

    terminals = {word(node) for nodes, _, _ in devices for node in nodes}
    named = {net(a) for a, b, _ in capacitors} | {net(b) for a, b, _ in capacitors}
    wired = sorted((*sorted((word(a), word(b))), ohms) for a, b, ohms in resistors)  # Magic's order varies
    network, wires = reduced(wired, terminals | named | set(ports), tolerance)

    def final(node):
        return network.find(word(node))

    lines = [f"* {cell}, extracted by tenon-sizer with wire resistance over {tolerance:g} ohm"]
    lines.append(f".subckt {cell} {' '.join(ports)}")
    for n, (nodes, model, parameters) in enumerate(devices):
        lines.append(f"X{n} {' '.join(final(node) for node in nodes)} {model} {parameters}")
    lines += [f"Rw{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(wires)]
    totals = defaultdict(float)
    for a, b, farads in capacitors:
        a, b = network.find(net(a)), network.find(net(b))
        if a != b and farads > 0:
            totals[tuple(sorted((a, b)))] += farads
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(totals.items()))]

    # ngspice needs a DC path from metal that touches no device
    connected = {node for line in lines if line.startswith(("X", "Rw")) for node in line.split()[1:-1]}
    loose = sorted({node for pair in totals for node in pair} - connected - set(ports) - {"0"})
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", len(wires), sum(totals.values())


def check_netlist(text, cell, ports):
    """A netlist fit for the sign-off: the schematic's ports in order, and wire resistors."""
    found, devices, resistors, _ = read_subckt(text, cell)
    if found != list(ports):
        raise ResistanceError(f"{cell} has the ports {' '.join(found)}, the schematic {' '.join(ports)}")
    if not resistors:
        raise ResistanceError(f"{cell} holds no wire resistor")
    return len(devices), len(resistors)


def gds_digest(path):
    """A digest of a GDS file without the dates that Magic writes into it."""
    data = bytearray(Path(path).read_bytes())
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4:
            break
        if data[position + 2:position + 4] in (b"\x01\x02", b"\x05\x02"):  # BGNLIB, BGNSTR
            data[position + 4:position + length] = bytes(length - 4)
        position += length
    return hashlib.sha256(data).hexdigest()


def inputs_digest(cell, gds, schematics, tolerance):
    digest = hashlib.sha256(f"{cell} {tolerance:g} {Path(__file__).read_text()}".encode())
    digest.update(gds_digest(gds).encode())
    for path in schematics:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def extract(cell, gds, schematics, out, folder, tolerance=TOLERANCE):
    """Write the cell's netlist with wire resistance; None when its inputs have not changed."""
    gds = Path(gds)
    if not gds.is_file():
        raise ResistanceError(f"no layout at {gds}")
    if not schematics:
        raise ResistanceError(f"no schematic of {cell}")
    top = Path(schematics[-1])
    ports = schematic_ports(top, cell)
    stamp = out.with_suffix(".digest")
    digest = inputs_digest(cell, gds, schematics, tolerance)
    if out.is_file() and stamp.is_file() and stamp.read_text().strip() == digest:
        return None
    stamp.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    flatten_gds(gds, folder / "flat.gds", cell)
    try:
        texts = extract_magic(folder, cell)
    except MagicError as error:
        raise ResistanceError(str(error)) from None

    magic_ports, devices, _, _ = read_subckt(texts["lvs"], cell)
    labelled = [port for port in magic_ports if port not in ports]
    layout = lvs_netlist(cell, ports + labelled, devices)
    schematic = schematic_with_pins(schematics, cell, labelled)
    nodes = {node for nodes, _, _ in devices for node in nodes}
    names = netgen_names(folder, cell, layout, schematic, nodes)

    text, count, farads = assemble(cell, ports, texts, names, tolerance)
    check_netlist(text, cell, ports)
    out.parent.mkdir(parents=True, exist_ok=True)
    written = out.with_suffix(".part")
    written.write_text(text)
    os.replace(written, out)
    stamp.write_text(digest + "\n")
    return count, farads


def build(cells, root, tolerance=TOLERANCE):
    """Extract each cell under root; returns the messages of the cells that failed."""
    netlists = Path(root) / "netlist"
    failures = []
    for cell in cells:
        start = time.monotonic()
        schematics = sorted(netlists.glob("*.spice"), key=lambda path: path.stem == cell)
        out = Path(root) / "rc" / f"{cell}.spice"
        try:
            found = extract(cell, Path(root) / "gds" / f"{cell}.gds", schematics, out, Path(root) / "rc" / cell, tolerance)
        except ResistanceError as error:
            out.unlink(missing_ok=True)
            out.with_suffix(".digest").unlink(missing_ok=True)
            failures.append(f"{cell}: {error}")
            continue
        if found is None:
            print(f"{out} is up to date")
        else:
            print(f"{out}: {found[0]} resistors, {found[1] * 1e15:.1f} fF, {time.monotonic() - start:.0f} s")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.layout.resistance",
                                     description="Magic's wire resistance for the sign-off's extracted netlists")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="ohms; wire resistors below it are shorted")
    args = parser.parse_args(argv)
    failures = build(args.cells, args.build, args.tolerance)
    for line in failures:
        print(f"rc: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
