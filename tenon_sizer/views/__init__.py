from pathlib import Path

from . import lef, symbol
from .ports import ViewError, port_table

__all__ = ["ViewError", "build", "port_table"]


def build(cell, design_path, root="build"):
    """Write every view of CELL under ROOT from the design file and the built layout."""
    root = Path(root)
    table = port_table(cell, design_path)
    return [
        symbol.write(cell, table, root / "xschem" / f"{cell}.sym"),
        lef.write(cell, table, root / "gds" / f"{cell}.gds", root / "lef" / f"{cell}.lef"),
    ]
