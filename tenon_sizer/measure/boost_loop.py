import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import loop
from tenon_sizer.measure.biquad import MeasureError, named
from tenon_sizer.measure.cmfb_loop import MOS, logical_lines, net_of, open_bench, subckt

CELLS = ("xgm1", "xgm2", "xgm3", "xgmq")
CONTROLS = ("low", "mid", "high")
OPEN = "biquad_boost_open"


def breaks(cells=CELLS):
    """Each cell's fold nodes and the new nets of its pair's gates, in port order."""
    return [(f"{cell}_f{side}", f"{cell}_p{side}", f"{cell}_b{side}") for cell in cells for side in (1, 2)]


def open_copy(text, cell="biquad", cells=CELLS):
    """A copy of a flat biquad with the gates of each booster's input pair moved off the fold node.

    The pair device of a side is the MOSFET whose gate is the fold node and whose drain or source
    is the booster's output b1 (b2) of the same cell. Every other use of the fold node stays.
    """
    block = subckt(logical_lines(text), cell)
    header = block[0].split()
    nets = breaks(cells)
    for fold, gate, _ in nets:
        if fold in header or gate in header:
            raise MeasureError(f"{fold} or {gate} is a port of {cell}; the booster cannot be opened inside it")
    moved = {fold: 0 for fold, _, _ in nets}
    pairs = {fold: (gate, output) for fold, gate, output in nets}
    out = [" ".join([".subckt", OPEN] + header[2:] + [name for fold, gate, _ in nets for name in (fold, gate)])]
    for line in block[1:-1]:
        words = line.split()
        terminals = [index for index, word in enumerate(words) if "=" not in word]
        if (words and words[0][0] in "Xx" and len(terminals) >= 6 and MOS.search(words[terminals[-1]])
                and net_of(words[2]) in pairs and pairs[net_of(words[2])][1] in (net_of(words[1]), net_of(words[3]))):
            moved[net_of(words[2])] += 1
            words[2] = pairs[net_of(words[2])][0]
            line = " ".join(words)
        out.append(line)
    out.append(f".ends {OPEN}")
    for fold, count in moved.items():
        if count == 0:
            raise MeasureError(f"no booster pair device with its gate on {fold}: the booster opens only in a "
                               "flat extraction of the biquad")
    return "\n".join(out) + "\n", moved


def report(folder, cells=CELLS, controls=CONTROLS):
    folder = Path(folder)
    figures, margins = [], []
    for cell in cells:
        for control in controls:
            name = f"{cell}_{control}"
            frequency, gain = loop.read_loop(folder, name)
            with named(folder / f"loop_{name}_v.txt"):
                unity = loop.unity_hz(frequency, gain)
                margin = loop.phase_margin_deg(frequency, gain)
            margins.append(margin)
            figures.append((f"boost_dc_gain_db_{name}", 20 * np.log10(abs(gain[0]))))
            figures.append((f"boost_unity_hz_{name}", unity))
            figures.append((f"boost_pm_deg_{name}", margin))
    figures.append(("boost_phase_margin_deg", min(margins)))
    return [f"{name} = {value:.6g}" for name, value in figures]


def main(argv):
    return open_bench("boost_loop", argv, open_copy, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
