import re

from .. import design, netlist


class ViewError(ValueError):
    pass


# Port kinds of each block. The order is the subcircuit's, which the design's netlist gives.
KINDS = {
    "biquad": {
        "vdd": "power",
        "vss": "ground",
        "inp": "input",
        "inn": "input",
        "bpp": "output",
        "bpn": "output",
        "lpp": "output",
        "lpn": "output",
        "vcp": "input",
        "vcn": "input",
        "vcm": "input",
    },
}


def subcircuit_ports(cell, design_path):
    """Ports of CELL in the order of the .subckt line that the design file renders."""
    text = netlist.render(cell, design.load(design_path))
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ViewError(f"the netlist of {cell} has no .subckt {cell} line")
    return tuple(token for token in match.group(1).split() if "=" not in token)


def port_table(cell, design_path, kinds=None):
    """(name, kind) for every port of CELL, in the subcircuit's order."""
    kinds = KINDS.get(cell, {}) if kinds is None else kinds
    ports = subcircuit_ports(cell, design_path)
    unplaced = [port for port in ports if port not in kinds]
    if unplaced:
        raise ViewError(f"{cell}: the port table has no kind for {', '.join(unplaced)}")
    unknown = [port for port in kinds if port not in ports]
    if unknown:
        raise ViewError(f"{cell}: the port table names {', '.join(unknown)}, "
                        f"which the subcircuit does not have")
    return tuple((port, kinds[port]) for port in ports)
