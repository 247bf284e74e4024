import sys
from pathlib import Path

import numpy as np

from tenon_sizer.measure import run
from tenon_sizer.measure.biquad import MeasureError, read_table, read_window

BAND = 0.05             # of the running supply current, and of vcm for the node voltages
TAIL = 0.25             # of the run, which must stay inside the band
NODES = ("cma", "cmb", "da", "db")      # common modes and differential outputs of nodes A and B


def settled(time, supply, nodes, running, band=BAND, tail=TAIL):
    """1 when the supply current and every node voltage end inside the band about the same
    netlist's running operating point, and have stayed inside it over the last `tail` of the run.

    nodes and running map each name of NODES to its waveform and its operating-point value;
    running also holds idd and vcm. Returns the flag, the worst supply distance as a share of
    the running current, and the worst node distance in volts with its node's name."""
    if running["idd"] <= 0:
        raise MeasureError(f"running supply current {running['idd']:.6g} A is not positive")
    if running["vcm"] <= 0:
        raise MeasureError(f"vcm {running['vcm']:.6g} V is not positive")
    window = time >= time[-1] - tail * (time[-1] - time[0])
    worst_supply = float(np.max(np.abs(supply[window] - running["idd"]))) / running["idd"]
    distances = {name: float(np.max(np.abs(nodes[name][window] - running[name]))) for name in NODES}
    worst_node = max(NODES, key=lambda name: distances[name])
    limit = band * running["vcm"]
    flag = int(worst_supply <= band and distances[worst_node] <= limit)
    return flag, worst_supply, distances[worst_node], worst_node


def report(folder):
    folder = Path(folder)
    point = read_window(folder / "startup_op.txt", ("idd", "vcm") + NODES + ("vc", "stop"))
    data = read_table(folder / "startup.txt", 2 + len(NODES))
    if point["stop"] <= 0:
        raise MeasureError(f"stop time {point['stop']:.6g} s is not positive")
    # a transient that gave up early would judge its last quarter too soon
    if data[-1, 0] < point["stop"] * (1 - 1e-6):
        raise MeasureError(f"the run ends at {1e3 * data[-1, 0]:.6g} ms, before its stop time of "
                           f"{1e3 * point['stop']:.6g} ms")
    nodes = dict(zip(NODES, data[:, 2:].T))
    flag, supply, distance, node = settled(data[:, 0], data[:, 1], nodes, point)
    return [f"settled = {flag}", f"run_ms = {1e3 * point['stop']:.6g}", f"vc = {point['vc']:.6g}",
            f"idd_running_ua = {1e6 * point['idd']:.6g}",
            f"idd_end_ua = {1e6 * data[-1, 1]:.6g}", f"supply_off_pct = {100 * supply:.6g}",
            f"node_off_mv = {1e3 * distance:.6g}", f"node_off_index = {NODES.index(node)}",
            f"diff_a_op_mv = {1e3 * point['da']:.6g}", f"diff_b_op_mv = {1e3 * point['db']:.6g}"]


def main(argv):
    return run("startup", report, MeasureError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
