import os
import tempfile
from pathlib import Path

import jinja2

from . import design

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def stack_nodes(prefix, count):
    return [f"r{prefix}{index}" for index in range(1, count)]


def environment(folder=TEMPLATES):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.globals["stack_nodes"] = stack_nodes
    return env


def render(cell, sized, folder=TEMPLATES):
    template = environment(folder).get_template(f"{cell}.spice.j2")
    header = f"{cell}, written by tenon-sizer netlist from the sized design; do not edit"
    try:
        return template.render(t=sized[cell], header=header)
    except jinja2.UndefinedError as error:
        raise design.DesignError(f"{cell} template: {error.message}") from error


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
    return path


def build(design_path, out_folder, cells=("transconductor", "bias_generator")):
    sized = design.load(design_path)
    texts = {cell: render(cell, sized) for cell in cells}
    return [write_atomic(Path(out_folder) / f"{cell}.spice", text) for cell, text in texts.items()]
