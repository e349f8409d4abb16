"""Schematic netlists rendered from the design files."""

import os
import tempfile
from pathlib import Path

import jinja2

from . import design


def _um(value):
    return f"{round(value, 6):.12g}u"


def environment(trim=False):
    """The package's Jinja2 templates; trim drops the lines that hold only a block tag."""
    env = jinja2.Environment(
        loader=jinja2.PackageLoader("armgyrator", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=trim,
        lstrip_blocks=trim,
    )
    env.filters["um"] = _um
    return env


def render(cell, root="."):
    sizes = design.load(cell, root)
    template = environment().get_template(f"{cell}.spice.j2")
    return template.render(**sizes)


def usual_mode(path):
    """Give a file from mkstemp, which is its owner's alone, the mode that the umask allows."""
    umask = os.umask(0)
    os.umask(umask)
    os.chmod(path, 0o666 & ~umask)


def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        usual_mode(temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write(cell, root=".", into="netlist"):
    text = render(cell, root)
    path = Path(root) / into / f"{cell}.spice"
    write_atomic(path, text)
    return path
