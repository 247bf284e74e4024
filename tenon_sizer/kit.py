import hashlib
import os
import re
from pathlib import Path

KITS = ("sky130",)

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

# Every model and parameter file of both devices names this
DEVICE_FAMILY = "g5v0d10v5"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)", re.IGNORECASE | re.MULTILINE)


class KitError(RuntimeError):
    pass


def check(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r} (known: {', '.join(KITS)})")
    return name


def library(kit="sky130"):
    """The combined model library of the kit under $PDK_ROOT."""
    check(kit)
    return pdk_file(LIBRARY, "model library")


def pdk_file(relative, what):
    """A file of the kit under $PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise KitError(f"no {what} at {path}")
    return path


def model(device):
    if device not in DEVICES:
        raise KitError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    return DEVICES[device]


def temperature_tag(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def section(text, corner):
    match = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"the model library has no section {corner}")
    return match.group(1)


def model_files(path, corners=CORNERS):
    """The library and every file its corner sections include, followed to the end."""
    path = Path(path)
    folder = path.parent
    text = path.read_text()
    pending = []
    for corner in corners:
        pending += INCLUDE.findall(section(text, corner))
    files = {path}
    while pending:
        included = pending.pop()
        included_path = (folder / included).resolve()
        if included_path in files:
            continue
        if not included_path.is_file():
            raise KitError(f"the model library includes {included}, which is missing")
        files.add(included_path)

        # Nested includes are relative to the file that holds them
        nested = INCLUDE.findall(included_path.read_text(errors="replace"))
        pending += [os.path.relpath(included_path.parent / name, folder) for name in nested]
    return sorted(files)


def library_digest(path, corners=CORNERS):
    """sha256 over the library and the included files that name the 5 V devices, and the digest of each."""
    path = Path(path)
    folder = path.parent.resolve()
    total = hashlib.sha256()
    files = {}
    for file in model_files(path, corners):
        if file != path and DEVICE_FAMILY not in Path(file).read_text(errors="replace"):
            continue
        name = os.path.relpath(Path(file).resolve(), folder)
        digest = hashlib.sha256(Path(file).read_bytes()).hexdigest()
        files[name] = digest
        total.update(f"{name} {digest}\n".encode())
    return total.hexdigest(), files
