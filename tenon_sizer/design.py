import json
import numbers
from pathlib import Path

DEVICE_TYPES = ("nfet", "pfet")
MIN_WIDTH = 0.42
MIN_LENGTH = 0.5
MAX_LENGTH = 20.0
# Devices of one series chain are named by these letters in the netlists and layouts, the first at
# the chain's drain end
LETTERS = "ABCDEFGHIJKLMNOP"
MOST_IN_SERIES = len(LETTERS)

# Every group the transconductor template and layout generator read
TRANSCONDUCTOR_GROUPS = {
    "input_pair": ("w", "l", "series", "dummies"),
    "degeneration": ("w", "lengths"),
    "tuning_pass": ("w", "l"),
    "tuning_dump": ("w", "l"),
    "bypass": ("w", "l", "fingers"),
    "tail": ("w", "l", "fingers"),
    "fold": ("w", "l"),
    "sink": ("w", "l"),
    "cascode_p": ("w", "l"),
    "cascode_n": ("w", "l"),
    "boost_pair": ("w", "l"),
    "boost_tail": ("w", "l"),
    "boost_source": ("w", "l", "series"),
    "boost_cascode": ("w", "l"),
    "boost_cap": ("w", "l"),
    "boost_clamp": ("w", "l"),
    "boost_n": ("w", "l"),
    "boost_load_n": ("w", "l"),
    "boost_load_p": ("w", "l"),
}

BIAS_GENERATOR_GROUPS = {
    "reference": ("w", "l", "series", "units"),
    "multiplied": ("w", "l", "series", "units"),
    "replica": ("w", "lengths"),
    "mirror": ("w", "l", "series", "units"),
    "master_p": ("w", "l", "series", "units"),
    "master_n": ("w", "l", "series", "units"),
    "startup_inject": ("w", "l"),
}

CMFB_GROUPS = {
    "sense": ("w", "l", "series"),
    "tail": ("w", "l"),
    "load": ("w", "l"),
    "mirror": ("w", "l"),
}

CELLS = {"transconductor": TRANSCONDUCTOR_GROUPS, "bias_generator": BIAS_GENERATOR_GROUPS, "cmfb": CMFB_GROUPS}

# Unit counts are per half: each integrating capacitor is two antiparallel halves
BIQUAD_KEYS = {
    "capacitor_unit_side": (1.0, 30.0, False),
    "c1_half_units": (1, 200, True),
    "c2_half_units": (1, 200, True),
    "cmfb_miller_units": (0, 50, True),
    "cmfb_hold_units": (0, 100, True),
    "bench_capacitor_side": (1.0, 60.0, False),
}


class DesignError(ValueError):
    pass


class Group(dict):
    """A device group whose keys read as attributes in templates."""

    def __getattr__(self, key):
        try:
            return self[key]
        except KeyError as missing:
            raise AttributeError(key) from missing


def _number(value, where, low=None, high=None, whole=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DesignError(f"{where}: expected a number, found {value!r}")
    if whole and value != int(value):
        raise DesignError(f"{where}: expected a whole number, found {value!r}")
    if low is not None and value < low:
        raise DesignError(f"{where}: {value} is below {low}")
    if high is not None and value > high:
        raise DesignError(f"{where}: {value} is above {high}")
    return value


def _check_group(name, group, required, where):
    if not isinstance(group, dict):
        raise DesignError(f"{where}.{name}: expected a table of sizes")
    for key in ("type", "devices") + required:
        if key not in group:
            raise DesignError(f"{where}.{name}.{key}: missing")
    if group["type"] not in DEVICE_TYPES:
        raise DesignError(f"{where}.{name}.type: unknown device type {group['type']!r}")
    devices = group["devices"]
    if not isinstance(devices, list) or not devices or not all(isinstance(d, str) for d in devices):
        raise DesignError(f"{where}.{name}.devices: expected a list of device names")
    _number(group["w"], f"{where}.{name}.w", MIN_WIDTH, 100.0)
    if "l" in group or "l" in required:
        _number(group["l"], f"{where}.{name}.l", MIN_LENGTH, MAX_LENGTH)
    if "lengths" in group:
        lengths = group["lengths"]
        if not isinstance(lengths, list) or not lengths:
            raise DesignError(f"{where}.{name}.lengths: expected a list of lengths")
        for index, length in enumerate(lengths):
            _number(length, f"{where}.{name}.lengths[{index}]", MIN_LENGTH, MAX_LENGTH)
        if len(lengths) > MOST_IN_SERIES:
            raise DesignError(f"{where}.{name}.lengths: {len(lengths)} devices in series, at most {MOST_IN_SERIES}")
    for key in ("fingers", "series", "dummies", "units"):
        if key in group:
            _number(group[key], f"{where}.{name}.{key}", 0 if key == "dummies" else 1,
                    MOST_IN_SERIES if key == "series" else 64, whole=True)
    return Group(group)


def load(path):
    """Read a sized design file and check every key that the netlists and layouts use."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from error
    if not isinstance(data, dict):
        raise DesignError(f"{path}: expected a table at the top level")
    if "sized_by" not in data:
        raise DesignError(f"{path}: sized_by: missing")
    sized = {"sized_by": data["sized_by"]}
    for cell_name, cell_groups in CELLS.items():
        if cell_name not in data:
            raise DesignError(f"{path}: {cell_name}: missing")
        cell = data[cell_name]
        if not isinstance(cell, dict):
            raise DesignError(f"{path}: {cell_name}: expected a table of device groups")
        groups = {}
        for name, required in cell_groups.items():
            if name not in cell:
                raise DesignError(f"{path}: {cell_name}.{name}: missing")
            groups[name] = _check_group(name, cell[name], required, f"{path}: {cell_name}")
        unknown = sorted(set(cell) - set(cell_groups))
        if unknown:
            raise DesignError(f"{path}: {cell_name}.{unknown[0]}: unknown device group")
        sized[cell_name] = groups
    sized["biquad"] = _biquad(data, path)
    return sized


def _biquad(data, path):
    section = data.get("biquad")
    if not isinstance(section, dict):
        raise DesignError(f"{path}: biquad: missing")
    where = f"{path}: biquad"
    for key, (low, high, whole) in BIQUAD_KEYS.items():
        if key not in section:
            raise DesignError(f"{where}.{key}: missing")
        _number(section[key], f"{where}.{key}", low, high, whole=whole)
    split = section.get("q_split")
    if not isinstance(split, list) or len(split) != 2:
        raise DesignError(f"{where}.q_split: expected [output units, all units]")
    # the template names the extra pass units B to H
    for index, value in enumerate(split):
        _number(value, f"{where}.q_split[{index}]", 1, 8, whole=True)
    if split[0] >= split[1]:
        raise DesignError(f"{where}.q_split: {split[0]} of {split[1]} units leaves no split")
    control = section.get("control")
    if not isinstance(control, list) or len(control) != 2:
        raise DesignError(f"{where}.control: expected [low, high]")
    for index, value in enumerate(control):
        _number(value, f"{where}.control[{index}]", -5.0, 5.0)
    if control[0] >= control[1]:
        raise DesignError(f"{where}.control: {control[0]} is not below {control[1]}")
    return Group(section)
