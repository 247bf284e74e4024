import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .prototype import SynthesisError

KINDS = ("bandpass",)
RESPONSES = ("butterworth",)
BUILDS = ("highest_q",)

# Every table and key of a specification file, with its type
LAYOUT = {
    "filter": {
        "kind": str,
        "response": str,
        "order": int,
        "overall_q": float,
        "centre_frequency": float,
    },
    "supply": {
        "voltage": float,
        "current_budget": float,
    },
    "biquad": {
        "builds": str,
        "q": float,
        "centre_frequency": float,
    },
}

# Keys and tables that only the sizing step reads
SIZING_KEYS = {"supply": ("minimum", "maximum")}
SIZING_TABLES = ("process", "signal", "tuning", "transconductor")

# Agreement between the file's biquad Q and the synthesized one
Q_TOLERANCE = 0.005


@dataclass(frozen=True)
class Specification:
    path: Path
    kind: str
    response: str
    order: int
    overall_q: float
    centre_frequency: float
    supply_voltage: float
    current_budget: float
    biquad_builds: str
    biquad_q: float
    biquad_frequency: float


def _entry(path, table, key, value, kind):
    where = f"{path}: {table}.{key}"
    if kind is str:
        if not isinstance(value, str):
            raise SynthesisError(f"{where}: expected a string, found {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SynthesisError(f"{where}: expected a number, found {value!r}")
    if kind is int and value != int(value):
        raise SynthesisError(f"{where}: expected a whole number, found {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SynthesisError(f"{where}: {value} is not a positive number")
    return kind(value)


def _choice(path, name, value, known):
    if value not in known:
        raise SynthesisError(f"{path}: {name}: unknown value {value!r} (known: {', '.join(known)})")


def load(path):
    """Read a filter specification and check every key; errors name the file and the key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SynthesisError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SynthesisError(f"{path}: not valid TOML ({error})") from error

    # TABLES AND KEYS
    unknown = sorted(set(data) - set(LAYOUT) - set(SIZING_TABLES))
    if unknown:
        raise SynthesisError(f"{path}: {unknown[0]}: unknown table (known: {', '.join(LAYOUT)})")
    values = {}
    for table, keys in LAYOUT.items():
        if table not in data:
            raise SynthesisError(f"{path}: {table}: missing table")
        entries = data[table]
        if not isinstance(entries, dict):
            raise SynthesisError(f"{path}: {table}: expected a table, found {entries!r}")
        unknown = sorted(set(entries) - set(keys) - set(SIZING_KEYS.get(table, ())))
        if unknown:
            raise SynthesisError(f"{path}: {table}.{unknown[0]}: unknown key (known: {', '.join(keys)})")
        for key, kind in keys.items():
            if key not in entries:
                raise SynthesisError(f"{path}: {table}.{key}: missing")
            values[table, key] = _entry(path, table, key, entries[key], kind)

    # CHOICES
    _choice(path, "filter.kind", values["filter", "kind"], KINDS)
    _choice(path, "filter.response", values["filter", "response"], RESPONSES)
    _choice(path, "biquad.builds", values["biquad", "builds"], BUILDS)

    return Specification(
        path=path,
        kind=values["filter", "kind"],
        response=values["filter", "response"],
        order=values["filter", "order"],
        overall_q=values["filter", "overall_q"],
        centre_frequency=values["filter", "centre_frequency"],
        supply_voltage=values["supply", "voltage"],
        current_budget=values["supply", "current_budget"],
        biquad_builds=values["biquad", "builds"],
        biquad_q=values["biquad", "q"],
        biquad_frequency=values["biquad", "centre_frequency"],
    )


def highest_q(specification, sections):
    """The greatest section Q, which the biquad builds, after checking the file's value against it."""
    greatest = max(section.q for section in sections)
    if not math.isclose(specification.biquad_q, greatest, rel_tol=Q_TOLERANCE):
        raise SynthesisError(
            f"{specification.path}: biquad.q: {specification.biquad_q:g} differs from the highest section Q "
            f"{greatest:.4f} by more than {Q_TOLERANCE:.1%}"
        )
    return greatest
