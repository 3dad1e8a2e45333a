"""Common frame of the bench post scripts."""

import os
import subprocess
import sys
from pathlib import Path

from .function import MeasureError
from .wrdata import DataError


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def show(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def main(measure):
    """Print the figures of measure(), or only an error and exit 1."""
    try:
        figures = measure()
    except (DataError, MeasureError, ValueError) as error:
        progress(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {show(value)}")
    return 0


def run_logged(command, log, folder=None, environment=None):
    """Run one tool with its output in log; return its exit code, the output and the CPU seconds."""
    before = os.times()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return result.returncode, Path(log).read_text(errors="replace"), cpu


def last_lines(text, count=20):
    return "\n".join(text.splitlines()[-count:])
