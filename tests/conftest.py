"""Shared fixtures for running the armgyrator command in a scratch folder."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from armgyrator import sizer

REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def armgyrator():
    """Run the installed console command in a folder and return the finished process."""
    command = Path(sys.executable).with_name("armgyrator")
    assert command.is_file(), f"armgyrator is not installed next to {sys.executable}"

    # Guard against a hung command only. The smallest sizer run of the tests takes 305 s on a
    # slow host, so the guard sits well above it.
    def run(*arguments, cwd):
        return subprocess.run([str(command), *arguments], cwd=cwd, capture_output=True,
                              text=True, timeout=1200, stdin=subprocess.DEVNULL)

    return run


@pytest.fixture
def workspace(tmp_path):
    """A scratch project folder holding only a copy of design/."""
    root = tmp_path / "work"
    root.mkdir()
    shutil.copytree(REPOSITORY / "design", root / "design")
    return root


@pytest.fixture(scope="session")
def targets():
    """The committed design targets of the filter."""
    return sizer.read_targets(REPOSITORY / sizer.TARGETS_FILE)


@pytest.fixture(scope="session")
def limits():
    """The specification's numbers that the sizer works to."""
    return sizer.read_limits(REPOSITORY / sizer.LIMITS_FILE)
