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
    env.globals["letters"] = design.LETTERS
    return env


CELLS = ("transconductor", "transconductor_q", "bias_generator", "cmfb", "biquad")


def render(cell, sized, folder=TEMPLATES):
    biquad = sized.get("biquad", {})
    values = {"name": cell, "b": biquad, "split": [1, 1]}
    if cell == "transconductor_q":
        template_name, values["t"], values["split"] = "transconductor", sized["transconductor"], biquad["q_split"]
    else:
        template_name, values["t"] = cell, sized.get(cell, {})
    template = environment(folder).get_template(f"{template_name}.spice.j2")
    values["header"] = f"{cell}, written by tenon-sizer netlist from the sized design; do not edit"
    try:
        return template.render(**values)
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


def build(design_path, out_folder, cells=CELLS):
    sized = design.load(design_path)
    texts = {cell: render(cell, sized) for cell in cells}
    return [write_atomic(Path(out_folder) / f"{cell}.spice", text) for cell, text in texts.items()]
