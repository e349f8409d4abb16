"""Schematic netlists rendered from the design files."""

import os
import tempfile
from pathlib import Path

import jinja2

from . import cells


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


def render_cells(root="."):
    """Every cell of bpf rendered from design/bpf.json, by cell. Blank lines that the template's macros
    leave are dropped."""
    sizes = cells.load(root)
    env = environment(trim=True)
    rendered = {}
    for cell in cells.CELLS:
        text = env.get_template(f"cells/{cell}.spice.j2").render(**sizes[cell])
        rendered[cell] = "\n".join(line for line in text.splitlines() if line.strip()) + "\n"
    return rendered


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


def write(block, root=".", into="netlist"):
    """Write netlist/CELL.spice for every cell of the block. Every cell is rendered and every file staged
    beside its target before the first one is replaced, so a fault leaves the earlier netlists in place."""
    if block != "bpf":
        raise cells.CellError(f"the netlists are drawn for the block bpf only, not '{block}'")
    rendered = render_cells(root)
    folder = Path(root) / into
    staged = []
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for cell, text in rendered.items():
            path = folder / f"{cell}.spice"
            if path.exists() and not path.is_file():
                raise IsADirectoryError(21, "Is not a file", str(path))
            handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{path.name}.")
            staged.append((temporary, path))
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            usual_mode(temporary)
    except OSError as err:
        for temporary, _ in staged:
            os.unlink(temporary)
        where = err.filename or folder
        raise cells.CellError(f"cannot write the netlists into {where}: {err.strerror}") from None
    for temporary, path in staged:
        os.replace(temporary, path)
    return [path for _, path in staged]
