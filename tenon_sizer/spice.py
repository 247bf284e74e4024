import functools
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

# A hang guard only: the build limits its load by the number of processes
TIMEOUT = 3600

FAILURE = re.compile(r"^\s*(error\b.*|.*simulation\(s\) aborted.*)$", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@functools.cache
def version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise SpiceError(f"no version in the output of ngspice -v: {result.stdout.strip()!r}")
    return match.group(0)


def run(deck_text, folder, name="deck.sp", timeout=TIMEOUT):
    """Run a deck in batch ngspice in `folder`; returns ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {timeout} s on {folder / name}") from None
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    failures = [match.group(1).strip() for match in FAILURE.finditer(output)]
    if result.returncode != 0 or failures:
        message = "\n".join(failures) or output.strip()[-2000:]
        raise SpiceError(f"ngspice failed on {folder / name} (exit {result.returncode}):\n{message}")
    return output


# RAW FILES

def read_raw(path):
    """Every plot of an ngspice binary raw file, in order, as {vector name: array}."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise SpiceError(f"{path} holds no plot")
    return plots


def _read_plot(data, position, path):
    marker = data.find(b"Binary:\n", position)
    if marker < 0:
        raise SpiceError(f"{path}: no binary section after byte {position}")
    header = data[position:marker].decode("ascii", errors="replace").splitlines()
    fields, names = {}, []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SpiceError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise SpiceError(f"{path}: garbled header line {line!r}")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header without a valid variable count, point count or flags") from None
    if count != len(names) or count == 0:
        raise SpiceError(f"{path}: header names {len(names)} variables but counts {count}")

    width = 2 if "complex" in flags else 1
    start = marker + len(b"Binary:\n")
    end = start + points * count * width * 8
    if end > len(data):
        raise SpiceError(f"{path} is cut short: plot {fields.get('Plotname', '?')!r} needs "
                         f"{end - start} bytes of data, {len(data) - start} are left")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=start)
    values = values.reshape(points, count, width)
    if width == 2:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0]
    plot = {name: values[:, index].copy() for index, name in enumerate(names)}
    return plot, end
