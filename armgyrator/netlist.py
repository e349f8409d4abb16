"""Jinja2 templates of the decks and cells, and files written whole or not at all."""

import os
import tempfile
from pathlib import Path

import jinja2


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


def render(name, sizes):
    """A template rendered with its block tags trimmed and the blank lines that its macros leave dropped."""
    text = environment(trim=True).get_template(name).render(**sizes)
    return "\n".join(line for line in text.splitlines() if line.strip()) + "\n"


def usual_mode(path):
    """Give a file from mkstemp, which is its owner's alone, the mode that the umask allows."""
    umask = os.umask(0)
    os.umask(umask)
    os.chmod(path, 0o666 & ~umask)


def stage(path, text):
    """Write text into a temporary file beside path, with the usual mode; return its name."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        usual_mode(temporary)
    except BaseException:
        os.unlink(temporary)
        raise
    return temporary


def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = stage(path, text)
    try:
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
