import os
import re
import sys
from pathlib import Path

from tenon_sizer.measure import loop, run, run_deck
from tenon_sizer.measure.biquad import MeasureError
from tenon_sizer.spice import logical_lines

# Each CMFB loop opens between its amplifier's output devices (c) and the rest of
# the net (g): the Miller and hold capacitors, the sinks' gates and the wiring.
BREAKS = {"cmfba": ("ca", "ga"), "cmfbb": ("cb", "gb")}
OPEN = "biquad_open"
MOS = re.compile(r"[np]fet", re.IGNORECASE)


def net_of(node):
    """The net of a node: with wire resistance, a net's other pieces are NET__piece."""
    return node.split("__")[0]


def subckt(lines, name):
    """The lines of one .subckt block, header and .ends included."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise MeasureError(f"no .subckt {name} in the netlist" if start is None
                       else f".subckt {name} has no .ends")


def open_copy(text, cell="biquad", amplifier="cmfb"):
    """A copy of the biquad with each CMFB loop broken, as a netlist text.

    The amplifier's output terminals move to the c net: drain and source of a
    MOSFET (flat extraction, on any piece of the net), or the last port of an
    amplifier instance (schematic). Every other use of the net moves to the g net,
    and the net's other pieces stay joined to it through their wire resistors.
    """
    block = subckt(logical_lines(text), cell)
    moved = {net: 0 for net in BREAKS}
    out = []
    header = block[0].split()
    for net in BREAKS:
        if net in header:
            raise MeasureError(f"{net} is a port of {cell}; the loop cannot be opened inside it")
    out.append(" ".join([".subckt", OPEN] + header[2:]
                        + [name for pair in BREAKS.values() for name in pair]))
    for line in block[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        terminals = [index for index, word in enumerate(words) if "=" not in word]
        if words[0][0] in "Xx" and len(terminals) >= 6 and MOS.search(words[terminals[-1]]):
            # drain and source of a transistor
            for index in (1, 3):
                if net_of(words[index]) in BREAKS:
                    moved[net_of(words[index])] += 1
                    words[index] = BREAKS[net_of(words[index])][0]
        elif words[0][0] in "Xx" and words[terminals[-1]] == amplifier:
            output = terminals[-2]
            if words[output] in BREAKS:
                moved[words[output]] += 1
                words[output] = BREAKS[words[output]][0]
        words = [BREAKS[word][1] if word in BREAKS else word for word in words]
        out.append(" ".join(words))
    out.append(f".ends {OPEN}")
    for net, count in moved.items():
        if count == 0:
            raise MeasureError(f"no CMFB output terminal found on {net}")
    return "\n".join(out) + "\n", moved


def open_bench(name, argv, opener, report):
    """Run a loop bench on a copy of the sign-off netlist that opener(text) opens: write the copy
    beside the deck in $SIGNOFF_DIR, run ngspice and print the report's figures."""
    if len(argv) != 2:
        print(f"usage: python3 -m tenon_sizer.measure.{name} DECK", file=sys.stderr)
        return 2
    deck = Path(argv[1])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"{name}: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        text, moved = opener(netlist.read_text())
        body = deck.read_text()
    except (OSError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    (folder / "open.spice").write_text(text)
    title, _, rest = body.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n"
                                   f".include open.spice\n{rest}")
    for net, count in moved.items():
        print(f"{name}: {count} terminals moved off {net}", file=sys.stderr)

    failure = run_deck(folder)
    if failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1
    return run(name, report, MeasureError)


def main(argv):
    return open_bench("cmfb_loop", argv, open_copy, loop.report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
