import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from ..netlist import write_atomic
from .ports import ViewError

XSCHEM_VERSION = "3.4.7"
PITCH = 20                      # between pins, on xschem's 10-unit snap
STUB = 20
MARGIN = 20                     # body beyond the outermost pin
HALF_WIDTH = 60
LABEL_SIZE = 0.2

SIDES = {"input": "left", "output": "right", "power": "top", "ground": "bottom"}
DIRECTIONS = {"input": "in", "output": "out", "power": "inout", "ground": "inout"}


def spread(count):
    """Offsets of COUNT pins along a side, centred on the body."""
    return [PITCH * index - PITCH * (count - 1) / 2 for index in range(count)]


def number(value):
    return str(int(value)) if float(value).is_integer() else f"{value:g}"


def pin_places(table):
    """(x, y) of each pin's end, in xschem's units with y downward."""
    by_side = {side: [name for name, kind in table if SIDES[kind] == side] for side in SIDES.values()}
    half_height = max(HALF_WIDTH, MARGIN + PITCH * (max(len(by_side["left"]), len(by_side["right"])) - 1) / 2)
    places = {}
    for side, names in by_side.items():
        for name, offset in zip(names, spread(len(names))):
            if side == "left":
                places[name] = (-HALF_WIDTH - STUB, offset)
            elif side == "right":
                places[name] = (HALF_WIDTH + STUB, offset)
            elif side == "top":
                places[name] = (offset, -half_height - STUB)
            else:
                places[name] = (offset, half_height + STUB)
    return places, half_height


def text(cell, table):
    """The symbol of CELL, its pins written in the order of TABLE."""
    for name, kind in table:
        if kind not in SIDES:
            raise ViewError(f"{cell}: port {name} has an unknown kind {kind!r}")
    places, half_height = pin_places(table)
    w, h = HALF_WIDTH, half_height
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
        f"* {cell} symbol, written by tenon-sizer views from the subcircuit's ports; do not edit",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # BODY
    corners = [(-w, -h), (w, -h), (w, h), (-w, h), (-w, -h)]
    lines.append("P 4 5 " + " ".join(f"{number(x)} {number(y)}" for x, y in corners) + " {}")

    # PINS, in the subcircuit's order, which sets the instance's pin list
    for name, kind in table:
        x, y = places[name]
        side = SIDES[kind]
        inner = {"left": (-w, y), "right": (w, y), "top": (x, -h), "bottom": (x, h)}[side]
        lines.append(f"L 4 {number(x)} {number(y)} {number(inner[0])} {number(inner[1])} {{}}")
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                     f"{{name={name} dir={DIRECTIONS[kind]}}}")
        if side == "left":
            lines.append(f"T {{{name}}} {number(-w + 5)} {number(y - 6)} 0 0 {LABEL_SIZE} {LABEL_SIZE} {{}}")
        elif side == "right":
            lines.append(f"T {{{name}}} {number(w - 5)} {number(y - 6)} 0 1 {LABEL_SIZE} {LABEL_SIZE} {{}}")
        elif side == "top":
            lines.append(f"T {{{name}}} {number(x)} {number(-h + 3)} 0 0 {LABEL_SIZE} {LABEL_SIZE} "
                         "{hcenter=true}")
        else:
            lines.append(f"T {{{name}}} {number(x)} {number(h - 15)} 0 0 {LABEL_SIZE} {LABEL_SIZE} "
                         "{hcenter=true}")

    # NAMES
    lines.append(f"T {{@symname}} 0 -8 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} {number(w + 5)} {number(-h - 15)} 0 0 {LABEL_SIZE} {LABEL_SIZE} {{}}")
    return "\n".join(lines) + "\n"


def write(cell, table, path):
    return write_atomic(path, text(cell, table))


# NETLISTING

def instance_nets(schematic, library, instance="x1", timeout=60):
    """Nets on INSTANCE's line when xschem, in batch, netlists SCHEMATIC for SPICE.

    Symbols are looked up in LIBRARY first, then in xschem's own devices.
    """
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise ViewError(f"no schematic at {schematic}")
    workdir = Path(tempfile.mkdtemp(prefix=".xschem."))
    try:
        # xschem keeps its state under HOME, so each run gets its own
        environment = dict(os.environ, HOME=str(workdir))
        rcfile = workdir / "xschemrc"
        rcfile.write_text(f"set XSCHEM_LIBRARY_PATH {Path(library).resolve()}\n"
                          "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")
        command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
                   "-o", str(workdir), "-N", "netlist.spice", str(schematic)]
        try:
            result = subprocess.run(command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise ViewError("xschem is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ViewError(f"xschem took over {timeout} s on {schematic.name}") from None
        written = workdir / "netlist.spice"
        if result.returncode != 0 or not written.is_file():
            raise ViewError(f"xschem did not netlist {schematic.name} (exit {result.returncode}):\n"
                            f"{result.stdout}{result.stderr}")
        for line in written.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() == instance.lower():
                return fields[1:-1]
        raise ViewError(f"xschem's netlist of {schematic.name} has no instance {instance}")
    finally:
        shutil.rmtree(workdir, ignore_errors=True)


def check_order(schematic, library, ports, instance="x1"):
    """Fail unless the instance's pin list, as xschem netlists it, follows PORTS."""
    nets = instance_nets(schematic, library, instance)
    if list(nets) != list(ports):
        raise ViewError(f"{instance} lists {' '.join(nets)}, not the subcircuit's {' '.join(ports)}")
    return nets
