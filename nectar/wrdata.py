"""ngspice wrdata reader."""

import math
import re
from pathlib import Path

import numpy as np


class DataError(Exception):
    """A data file that cannot be measured."""


def normalise(name):
    """Map v(voutp) and V(VOUTP) to voutp."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match[1] if match else name


def read(path, required=(), scale="time"):
    """Read a wrdata file with one scale column (time, or frequency of an AC run) into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split():
        raise DataError(f"{path}: empty file or no header line")

    # Header of vector names
    names = [normalise(word) for word in lines[0].split()]
    if names[0] != scale:
        raise DataError(f"{path}: first column is {names[0]!r}, expected {scale}")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names in {lines[0].strip()!r}")

    # Rows of numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise DataError(f"{path}: line {number} has {len(words)} values, expected {len(names)} (truncated or garbled)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}: line {number} is garbled: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two data lines")
    table = np.array(rows)

    # The scale must not run backwards (ngspice repeats breakpoint times)
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        line = int(np.argmax(steps < 0)) + 3
        raise DataError(f"{path}: {scale} decreases at line {line}")

    data = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in data]
    if missing:
        raise DataError(f"{path}: missing column(s) {', '.join(missing)}; found {', '.join(names)}")
    return data
