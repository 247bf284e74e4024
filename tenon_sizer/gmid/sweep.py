import argparse
import hashlib
import io
import json
import os
import shutil
import sys
import tempfile
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import kit, spice

FOLDER = Path("build/tables")
MANIFEST = "manifest.json"
FORMAT = 1

QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")

# Stored as magnitudes for the pfet, whose ngspice values are negative
MAGNITUDES = ("id", "vth", "vdsat")

# ngspice gives these as signed transcapacitances, negative for both devices
CAPACITANCES = ("cgs", "cgd")

WIDTHS = (0.42, 2.0)
SIZE_LIMIT = 200 * 2**20

# Two finger widths fit the size limit only with the mantissa cut to 12 bits (2.4e-4 at most)
MANTISSA_BITS = 12

FLAG_NEGATIVE = 1
FLAG_NOT_A_NUMBER = 2


class TablesError(RuntimeError):
    pass


# GRID

def segment(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


@dataclass(frozen=True)
class Grid:
    """Bias points of the tables; every VGS and VDS piece is one linear ngspice dc sweep."""

    vgs: tuple = (0.0, 3.3, 0.025)
    vds: tuple = ((0.05, 0.5, 0.05), (0.75, 3.25, 0.25))
    vsb: tuple = (0.0, 0.4, 0.8, 1.2)
    lengths: tuple = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0)
    noise_vgs: tuple = (0.0, 3.3, 0.1)
    noise_vds: float = 1.0
    noise_vsb: float = 0.0
    noise_frequency: float = 1e3

    def axis(self, name):
        if name == "vgs":
            return segment(*self.vgs)
        if name == "vds":
            return np.concatenate([segment(*piece) for piece in self.vds])
        if name == "vsb":
            return np.asarray(self.vsb, dtype=float)
        if name == "length":
            return np.asarray(self.lengths, dtype=float)
        if name == "noise_vgs":
            return segment(*self.noise_vgs)
        raise KeyError(name)

    def describe(self):
        described = asdict(self)
        described["axes"] = {name: self.axis(name).tolist() for name in ("vgs", "vds", "vsb", "length", "noise_vgs")}
        return described


GRID = Grid()


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temperatures: tuple
    widths: tuple
    grid: Grid
    library: str
    folder: str
    compress: bool = True

    @property
    def instances(self):
        return [(width, length) for width in self.widths for length in self.grid.lengths]

    @property
    def label(self):
        temperatures = ",".join(kit.temperature_tag(value) for value in self.temperatures)
        return f"{self.device} {self.corner} {temperatures}"


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{kit.temperature_tag(temperature)}.npz"


# DECK

def deck(job):
    """One ngspice deck for a (device, corner): every instance in parallel, every temperature in turn."""
    grid = job.grid
    model = kit.model(job.device)

    # The pfet is biased with negated VGS and VDS and a body above its source
    sign = 1 if job.device == "nfet" else -1

    lines = [f"* gm/ID tables of {model}, corner {job.corner}",
             f'.lib "{job.library}" {job.corner}',
             "Vg g 0 0 ac 1",
             f"Vd d 0 {number(sign * grid.noise_vds)}",
             "Vs s 0 0",
             f"Vb b 0 {number(-sign * grid.noise_vsb)}"]
    for index, (width, length) in enumerate(job.instances, start=1):
        lines.append(f"X{index} d g s b {model} w={number(width)} l={number(length)}")

    # The drain current through Vd comes out as the voltage of node out
    lines += ["Hsense out 0 Vd 1", ".control", "set filetype=binary", "set appendwrite", "set sqrnoise"]

    # NOISE PASS
    # It runs before any save command, which would also cut the per-device noise vectors.
    frequency = grid.noise_frequency
    for temperature in job.temperatures:
        lines.append(f"option temp={temperature}")
        for vgs in grid.axis("noise_vgs"):
            lines += [f"alter vg dc={number(sign * vgs)}",
                      f"noise v(out) vg lin 1 {number(frequency)} {number(frequency)} 1",
                      "write noise.raw", "destroy all"]

    # DC PASS
    saves = [vector(index, model, quantity)
             for index in range(1, len(job.instances) + 1) for quantity in QUANTITIES]
    lines.append("save " + " ".join(saves))
    start, stop, step = grid.vgs
    for temperature in job.temperatures:
        lines.append(f"option temp={temperature}")
        for vsb in grid.vsb:
            lines.append(f"alter vb dc={number(-sign * vsb)}")
            for vds_start, vds_stop, vds_step in grid.vds:
                lines += [f"dc vg {number(sign * start)} {number(sign * stop)} {number(sign * step)} "
                          f"vd {number(sign * vds_start)} {number(sign * vds_stop)} {number(sign * vds_step)}",
                          "write dc.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def number(value):
    return f"{value + 0.0:.9g}"


def vector(index, model, quantity):
    return f"@m.x{index}.m{model}[{quantity}]"


def plain(name):
    """A vector name without the v( ) or i( ) that ngspice's raw writer puts around some device parameters."""
    name = name.lower()
    if name[:2] in ("v(", "i(") and name.endswith(")") and name[2:3] == "@":
        return name[2:-1]
    return name


# READING

def read_tables(job, dc_plots, noise_plots):
    """The arrays of every temperature of a job from its raw plots, in the order the deck wrote them."""
    grid = job.grid
    model = kit.model(job.device)
    count = len(job.instances)
    n_width, n_length = len(job.widths), len(grid.lengths)
    n_vgs, n_vsb = len(grid.axis("vgs")), len(grid.vsb)
    pieces = [len(segment(*piece)) for piece in grid.vds]
    n_noise = len(grid.axis("noise_vgs"))

    expected = len(job.temperatures) * n_vsb * len(pieces)
    if len(dc_plots) != expected:
        raise TablesError(f"{job.label}: {len(dc_plots)} dc plots in the raw file, expected {expected}")
    if len(noise_plots) != len(job.temperatures) * n_noise:
        raise TablesError(f"{job.label}: {len(noise_plots)} noise plots, expected "
                          f"{len(job.temperatures) * n_noise}")

    tables = {}
    plots = iter(dc_plots)
    noise = iter(noise_plots)
    for temperature in job.temperatures:
        # dc plots
        values = {name: np.empty((count, n_vsb, sum(pieces), n_vgs)) for name in QUANTITIES}
        for vsb_index in range(n_vsb):
            offset = 0
            for n_vds in pieces:
                plot = {plain(name): data for name, data in next(plots).items()}
                for name in QUANTITIES:
                    for index in range(count):
                        key = vector(index + 1, model, name).lower()
                        if key not in plot:
                            raise TablesError(f"{job.label}: no vector {key} in the dc raw file")
                        data = plot[key].real
                        if data.size != n_vds * n_vgs:
                            raise TablesError(f"{job.label}: {key} has {data.size} points, "
                                              f"expected {n_vds * n_vgs}")

                        # The first source of a dc sweep is the inner loop
                        values[name][index, vsb_index, offset:offset + n_vds] = data.reshape(n_vds, n_vgs)
                offset += n_vds

        # noise plots
        thermal = np.empty((count, n_noise))
        flicker = np.empty((count, n_noise))
        for noise_index in range(n_noise):
            plot = {plain(name): data for name, data in next(noise).items()}
            for index in range(count):
                device = f"onoise.m.x{index + 1}.m{model}".lower()
                generators = {name: data for name, data in plot.items() if name.startswith(device + ".")}
                if device + ".1overf" not in generators:
                    raise TablesError(f"{job.label}: no flicker noise of {device} in the noise raw file")
                flicker[index, noise_index] = generators.pop(device + ".1overf").real[0]
                thermal[index, noise_index] = sum(data.real[0] for data in generators.values())

        if job.device == "pfet":
            for name in MAGNITUDES:
                values[name] = np.abs(values[name])
        for name in CAPACITANCES:
            values[name] = np.abs(values[name])
        table = {name: data.reshape(n_width, n_length, n_vsb, sum(pieces), n_vgs)
                 for name, data in values.items()}

        # noise flags
        for name, density in (("thermal", thermal), ("flicker", flicker)):
            flags = np.zeros(density.shape, dtype=np.int8)
            flags[~np.isfinite(density)] = FLAG_NOT_A_NUMBER
            flags[np.isfinite(density) & (density < 0)] = FLAG_NEGATIVE
            table[name + "_spice"] = density.reshape(n_width, n_length, n_noise)
            table[name] = np.where(flags == 0, density, np.nan).reshape(n_width, n_length, n_noise)
            table[name + "_flag"] = flags.reshape(n_width, n_length, n_noise)
        tables[temperature] = table
    return tables


# WRITING

def arrays_of(job, temperature, table):
    grid = job.grid

    # axes
    arrays = {
        "vgs": grid.axis("vgs"), "vds": grid.axis("vds"), "vsb": grid.axis("vsb"),
        "length": grid.axis("length"), "width": np.asarray(job.widths, dtype=float),
        "noise_vgs": grid.axis("noise_vgs"), "noise_vds": np.asarray(grid.noise_vds),
        "noise_vsb": np.asarray(grid.noise_vsb), "noise_frequency": np.asarray(grid.noise_frequency),
    }
    arrays = {name: value.astype(np.float32) for name, value in arrays.items()}
    for name, value in table.items():
        arrays[name] = value if value.dtype == np.int8 else value.astype(np.float32)

    # labels
    arrays["device"] = np.asarray(job.device)
    arrays["model"] = np.asarray(kit.model(job.device))
    arrays["corner"] = np.asarray(job.corner)
    arrays["temperature"] = np.asarray(float(temperature), dtype=np.float32)
    return arrays


def quantize(values, bits=MANTISSA_BITS):
    """Round float32 values to `bits` mantissa bits, so that the compressor finds repeats.

    The relative error is at most 2**-(bits + 1); NaN and infinity pass unchanged.
    """
    values = np.ascontiguousarray(values, dtype=np.float32)
    dropped = 23 - bits
    raw = values.view(np.uint32)
    rounded = ((raw.astype(np.uint64) + (1 << (dropped - 1))) & ~np.uint64((1 << dropped) - 1)).astype(np.uint32)
    return np.where(np.isfinite(values), rounded.view(np.float32), values)


def write_table(path, arrays, compress=True):
    """Write an npz under a temporary name and rename it, so a file under its own name is whole."""
    path = Path(path)
    if compress:
        arrays = {name: quantize(value) if value.dtype == np.float32 and value.ndim > 1 else value
                  for name, value in arrays.items()}
    buffer = io.BytesIO()
    (np.savez_compressed if compress else np.savez)(buffer, **arrays)
    data = buffer.getvalue()
    temporary = path.with_name(f".{path.name}.partial")
    with open(temporary, "wb") as stream:
        stream.write(data)
        stream.flush()
        os.fsync(stream.fileno())
    os.replace(temporary, path)
    return hashlib.sha256(data).hexdigest()


def run_job(job):
    """Simulate one job in its own run folder and write its tables; returns (name, sha256) pairs."""
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix=f"gmid_{job.device}_{job.corner}_") as folder:
        spice.run(deck(job), folder)
        dc_plots = spice.read_raw(Path(folder) / "dc.raw")
        noise_plots = spice.read_raw(Path(folder) / "noise.raw")
    tables = read_tables(job, dc_plots, noise_plots)
    written = []
    for temperature, table in tables.items():
        name = table_name(job.device, job.corner, temperature)
        digest = write_table(Path(job.folder) / name, arrays_of(job, temperature, table), job.compress)
        written.append((name, digest))
    return written, time.monotonic() - started


# MANIFEST

def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def expected_manifest(library, widths, grid, devices, corners, temperatures, compress):
    digest, files = kit.library_digest(library, corners)
    manifest = {
        "format": FORMAT,
        "kit": "sky130",
        "library_digest": digest,
        "library_files": files,
        "ngspice": spice.version(),
        "grid": grid.describe(),
        "widths": [float(width) for width in widths],
        "devices": {device: kit.model(device) for device in devices},
        "corners": list(corners),
        "temperatures": list(temperatures),
        "compressed": bool(compress),
        "mantissa_bits": MANTISSA_BITS if compress else 23,
        "tables": [table_name(device, corner, temperature)
                   for device in devices for corner in corners for temperature in temperatures],
        "conventions": {
            "units": "V, A, S, F, um; noise densities of the drain current in A^2/Hz, one finger",
            "pfet": "vgs, vds and vsb axes are VSG, VSD and VBS; id, vth and vdsat are magnitudes",
            "capacitances": "cgg, cgs, cgd and cdd are ngspice's intrinsic BSIM4 capacitances, cgs and cgd "
                            "as magnitudes of its negative transcapacitances; overlap capacitance is not included",
            "noise": "thermal is every white generator of the device at noise_frequency, flicker its "
                     "1/f generator; negative or non-finite values are NaN with a flag of 1 or 2 "
                     "in thermal_flag and flicker_flag, and ngspice's value in thermal_spice and flicker_spice",
        },
    }

    # Compared with the manifest as JSON reads it back, tuples as lists
    return json.loads(json.dumps(manifest))


INPUTS = ("format", "kit", "library_digest", "ngspice", "grid", "widths", "devices", "corners",
          "temperatures", "compressed", "mantissa_bits", "tables")


def table_problem(path, digest):
    if not path.is_file():
        return "missing"
    if sha256(path) != digest:
        return "digest mismatch"
    try:
        with np.load(path) as arrays:
            names = set(arrays.files)
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        return f"does not load ({error})"
    missing = set(QUANTITIES) - names
    if missing:
        return f"lacks {', '.join(sorted(missing))}"
    return None


def state(folder, expected):
    """'missing', 'changed', 'unchanged' or 'corrupt' for the set in folder, with its problems."""
    path = Path(folder) / MANIFEST
    if not path.is_file():
        return "missing", []
    try:
        manifest = json.loads(path.read_text())
        files = manifest["files"]
    except (ValueError, KeyError, TypeError) as error:
        return "corrupt", [f"{MANIFEST} does not read: {error}"]
    if any(manifest.get(name) != expected[name] for name in INPUTS):
        return "changed", []
    problems = [f"{name}: not in the manifest" for name in expected["tables"] if name not in files]
    for name, digest in files.items():
        problem = table_problem(Path(folder) / name, digest)
        if problem:
            problems.append(f"{name}: {problem}")
    return ("corrupt" if problems else "unchanged"), problems


def write_manifest(folder, manifest):
    path = Path(folder) / MANIFEST
    temporary = path.with_name(f".{MANIFEST}.partial")
    temporary.write_text(json.dumps(manifest, indent=2) + "\n")
    os.replace(temporary, path)


# PROGRESS

class Progress:
    """A bar on a terminal, one plain line per finished job elsewhere."""

    def __init__(self, total, stream=None):
        self.total = total
        self.done = 0
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty()
        self.started = time.monotonic()

    def step(self, label, seconds):
        self.done += 1
        elapsed = time.monotonic() - self.started
        if self.terminal:
            filled = round(30 * self.done / self.total)
            bar = "#" * filled + "-" * (30 - filled)
            end = "\n" if self.done == self.total else ""
            self.stream.write(f"\rtables [{bar}] {self.done}/{self.total} {elapsed:5.0f} s {label:<24}{end}")
        else:
            self.stream.write(f"tables: {self.done}/{self.total} {label} in {seconds:.1f} s "
                              f"({elapsed:.0f} s elapsed)\n")
        self.stream.flush()


# BUILD

def workers_default():
    return len(os.sched_getaffinity(0))


def build(folder=FOLDER, widths=WIDTHS, workers=None, force=False, grid=GRID, devices=tuple(kit.DEVICES),
          corners=kit.CORNERS, temperatures=kit.TEMPERATURES, executor=None, kit_name="sky130",
          compress=True, split_temperatures=False, stream=None):
    """Build the tables unless the manifest shows the same set whole; returns a summary dict."""
    kit.check(kit_name)
    library = kit.library(kit_name)
    folder = Path(folder)
    expected = expected_manifest(library, widths, grid, devices, corners, temperatures, compress)

    condition, problems = state(folder, expected)
    if condition == "unchanged" and not force:
        return {"status": "unchanged", "files": [], "seconds": 0.0, "size": set_size(folder)}
    if condition == "corrupt" and not force:
        raise TablesError("the tables in {} are damaged:\n  {}\nrebuild them with `tables --force`".format(
            folder, "\n  ".join(problems)))

    # An interrupted build leaves no manifest, so its files are never taken as a set
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MANIFEST).unlink(missing_ok=True)

    # jobs
    groups = [(temperature,) for temperature in temperatures] if split_temperatures else [tuple(temperatures)]
    jobs = [Job(device, corner, group, tuple(float(width) for width in widths), grid, str(library), str(folder),
                compress)
            for corner in corners for device in devices for group in groups]

    started = time.monotonic()
    progress = Progress(len(jobs), stream)
    files = {}
    own_executor = executor is None
    if own_executor:
        executor = ProcessPoolExecutor(max_workers=workers or workers_default())
    try:
        futures = {executor.submit(run_job, job): job for job in jobs}
        for future in as_completed(futures):
            written, seconds = future.result()
            files.update(written)
            progress.step(futures[future].label, seconds)
    finally:
        if own_executor:
            executor.shutdown(cancel_futures=True)

    # manifest last
    manifest = dict(expected)
    manifest["files"] = dict(sorted(files.items()))
    write_manifest(folder, manifest)
    return {"status": "built", "files": sorted(files), "seconds": time.monotonic() - started,
            "size": set_size(folder)}


def set_size(folder):
    path = Path(folder) / MANIFEST
    if not path.is_file():
        return 0
    names = json.loads(path.read_text()).get("files", {})
    return sum((Path(folder) / name).stat().st_size for name in names if (Path(folder) / name).is_file())


# COMMANDS

def widths_of(text):
    try:
        widths = tuple(float(part) for part in text.split(",") if part.strip())
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of widths in um") from None
    if not widths or any(width <= 0 for width in widths):
        raise argparse.ArgumentTypeError(f"{text!r} needs one or more positive widths")
    return tuple(sorted(set(widths)))


def report(summary, stream=sys.stdout):
    size = summary["size"]
    if summary["status"] == "unchanged":
        print(f"tables: unchanged ({size / 2**20:.1f} MB), nothing to build", file=stream)
        return
    print(f"tables: {len(summary['files'])} files, {size / 2**20:.1f} MB in {summary['seconds']:.1f} s",
          file=stream)
    if size > SIZE_LIMIT:
        raise SystemExit(f"tenon-sizer tables: the set is {size / 2**20:.1f} MB, over the "
                         f"{SIZE_LIMIT / 2**20:.0f} MB limit")


def command_tables(arguments):
    try:
        summary = build(arguments.out, arguments.widths, arguments.workers, arguments.force,
                        compress=arguments.compress)
    except (TablesError, kit.KitError, spice.SpiceError) as error:
        raise SystemExit(f"tenon-sizer tables: {error}") from error
    report(summary)


def command_bench(arguments):
    """Time the build against one model load per (corner, temperature), same grid, same workers."""
    times = {}
    for name, split in (("corner", False), ("corner_temperature", True)):
        folder = Path(arguments.out) / name
        try:
            summary = build(folder, arguments.widths, arguments.workers, force=True, split_temperatures=split)
        except (TablesError, kit.KitError, spice.SpiceError) as error:
            raise SystemExit(f"bench-tables: {error}") from error
        times[name] = summary["seconds"]
        print(f"bench-tables: one load per {name.replace('_', ' and ')}: {summary['seconds']:.1f} s")
    shutil.rmtree(arguments.out, ignore_errors=True)
    ratio = times["corner_temperature"] / times["corner"]
    print(f"bench-tables: one load per corner is {ratio:.2f} times as fast")


def add_options(parser):
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes (default: nproc)")
    parser.add_argument("--widths", type=widths_of, default=WIDTHS, help="finger widths in um, e.g. 0.42,2")


def register(commands):
    """Add the `tables` subcommand to an argparse subparsers object."""
    parser = commands.add_parser("tables", help="build the gm/ID tables of both 5 V devices")
    add_options(parser)
    parser.add_argument("--force", action="store_true", help="rebuild even an unchanged or damaged set")
    parser.add_argument("--plain", dest="compress", action="store_false",
                        help="write plain npz files with full float32 mantissas (over the size limit with two widths)")
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.set_defaults(run=command_tables)
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.gmid.sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    register(commands)
    bench = commands.add_parser("bench", help="time the build against one model load per corner and temperature")
    add_options(bench)
    bench.add_argument("--out", type=Path, default=Path("build/bench-tables"))
    bench.set_defaults(run=command_bench)
    arguments = parser.parse_args(argv)
    arguments.run(arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
