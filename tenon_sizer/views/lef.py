import re
import shutil
import tempfile
from pathlib import Path

from ..layout import magic
from ..netlist import write_atomic
from .ports import ViewError

CLASSES = {"input": "input", "output": "output", "power": "inout", "ground": "inout"}
USES = {"input": "signal", "output": "signal", "power": "power", "ground": "ground"}

# Magic reads the kit's 5 nm GDS grid at half its internal unit and says so on stderr,
# which magic_faults would otherwise count as a fault.
RESCALED = re.compile(r"^CIF file read warning: CIF style \S+: units rescaled by factor of \d+ / \d+$")


def script(cell, table, gds, lef):
    lines = [f"gds read {gds}", f"load {cell}", "select top cell"]

    # PIN ATTRIBUTES
    # The GDS keeps no port class or use, so both are set here from the port table.
    for name, kind in table:
        lines += [f"findlabel {name}", f"port class {CLASSES[kind]}", f"port use {USES[kind]}"]

    # ABSTRACT
    # -hide covers every layer with OBS outside the pins, so nothing inside the block
    # is offered to the router.
    lines += ["select top cell", f"lef write {lef} -hide", 'puts "TENON OK"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def pins(text):
    return re.findall(r"^\s*PIN\s+(\S+)", text, re.MULTILINE)


def write(cell, table, gds, path, rcfile=None, timeout=300):
    """Write the LEF abstract of CELL from its GDS with Magic's lef write."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ViewError(f"no GDS of {cell} at {gds}; run the layout step first")
    workdir = Path(tempfile.mkdtemp(prefix=f".{cell}.lef."))
    try:
        written = workdir / f"{cell}.lef"
        try:
            code, stdout, stderr = magic.run_magic(script(cell, table, gds, written.name), workdir,
                                                   rcfile, timeout)
        except magic.MagicError as error:
            raise ViewError(f"Magic failed on the LEF of {cell}: {error}") from error
        stderr = "\n".join(line for line in stderr.splitlines() if not RESCALED.match(line.strip()))
        faults, _ = magic.magic_faults(code, stdout, stderr)
        if not faults and not written.is_file():
            faults.append(f"Magic wrote no {written.name}")
        if faults:
            raise ViewError(f"Magic failed on the LEF of {cell}:\n  " + "\n  ".join(faults))
        text = written.read_text()
    finally:
        shutil.rmtree(workdir, ignore_errors=True)

    if not re.search(r"^\s*CLASS BLOCK ;", text, re.MULTILINE):
        raise ViewError(f"the LEF of {cell} is not CLASS BLOCK")
    found, wanted = pins(text), [name for name, _ in table]
    if sorted(found) != sorted(wanted):
        raise ViewError(f"the LEF of {cell} has pins {', '.join(found)}, not {', '.join(wanted)}")
    header = (f"# {cell} abstract, written by tenon-sizer views from its GDS with Magic's "
              "lef write -hide; do not edit\n")
    return write_atomic(path, header + text)
