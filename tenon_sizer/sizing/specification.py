import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .devices import SizingError

# Every table and key the sizing step reads, with its kind
LAYOUT = {
    "process": {"kit": "text", "nfet": "text", "pfet": "text"},
    "supply": {"voltage": "positive", "minimum": "positive", "maximum": "positive", "current_budget": "positive"},
    "signal": {"common_mode": "positive", "swing": "positive", "common_mode_error": "positive"},
    "tuning": {"control": "range", "centre": "positive", "ratio": "positive"},
    "transconductor": {"k": "range"},
    "biquad": {"q": "positive", "centre_frequency": "positive"},
}


@dataclass(frozen=True)
class Requirements:
    path: Path
    kit: str
    vdd: float
    vdd_minimum: float
    vdd_maximum: float
    current_budget: float
    vcm: float
    swing: float
    cm_error: float
    control: tuple
    control_centre: float
    tuning_ratio: float
    k_window: tuple
    q: float
    frequency: float


def _value(where, value, kind):
    if kind == "text":
        if not isinstance(value, str):
            raise SizingError(f"{where}: expected a string, found {value!r}")
        return value
    if kind == "range":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(entry, (int, float)) and not isinstance(entry, bool) for entry in value)
                or not all(math.isfinite(entry) for entry in value) or value[0] >= value[1]):
            raise SizingError(f"{where}: expected two rising numbers, found {value!r}")
        return (float(value[0]), float(value[1]))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: expected a positive number, found {value!r}")
    return float(value)


def load(path):
    """The parts of a specification file that sizing needs; any other table is the synthesis's."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from error
    values = {}
    for table, keys in LAYOUT.items():
        entries = data.get(table)
        if not isinstance(entries, dict):
            raise SizingError(f"{path}: {table}: missing table")
        for key, kind in keys.items():
            if key not in entries:
                raise SizingError(f"{path}: {table}.{key}: missing")
            values[table, key] = _value(f"{path}: {table}.{key}", entries[key], kind)
    try:
        kit.check(values["process", "kit"])
    except kit.KitError as error:
        raise SizingError(f"{path}: process.kit: {error}") from error
    for kind in ("nfet", "pfet"):
        if values["process", kind] != kit.model(kind):
            raise SizingError(f"{path}: process.{kind}: unknown device {values['process', kind]!r} "
                              f"(the tables hold {kit.model(kind)})")
    if not values["supply", "minimum"] <= values["supply", "voltage"] <= values["supply", "maximum"]:
        raise SizingError(f"{path}: supply.voltage lies outside supply.minimum to supply.maximum")
    return Requirements(
        path=path,
        kit=values["process", "kit"],
        vdd=values["supply", "voltage"],
        vdd_minimum=values["supply", "minimum"],
        vdd_maximum=values["supply", "maximum"],
        current_budget=values["supply", "current_budget"],
        vcm=values["signal", "common_mode"],
        swing=values["signal", "swing"],
        cm_error=values["signal", "common_mode_error"],
        control=values["tuning", "control"],
        control_centre=values["tuning", "centre"],
        tuning_ratio=values["tuning", "ratio"],
        k_window=values["transconductor", "k"],
        q=values["biquad", "q"],
        frequency=values["biquad", "centre_frequency"],
    )
