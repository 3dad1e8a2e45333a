"""Ideal backend, 1.5-bit digital correction and SNDR of a model record."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spectrum

BACKEND_BITS = 9


class RecordError(Exception):
    """A model record that cannot be measured."""


@dataclass
class Record:
    period: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    nominal: np.ndarray
    final: np.ndarray
    held: np.ndarray
    decision: np.ndarray
    residue: np.ndarray
    stretched: np.ndarray


COLUMNS = 9


def read(path):
    """Read the model testbench's record, one line a hold."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != COLUMNS:
            raise RecordError(f"{path}: line {number} has {len(words)} values, expected {COLUMNS}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}: line {number} is garbled: {line.strip()[:80]!r}") from None
        if not all(np.isfinite(values)):
            raise RecordError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no record lines")
    table = np.array(rows)
    record = Record(*(table[:, k] for k in range(COLUMNS)))
    if np.any(np.diff(record.period) != 1):
        raise RecordError(f"{path}: periods are not consecutive")
    if not set(np.unique(record.decision)) <= {-1.0, 0.0, 1.0}:
        raise RecordError(f"{path}: a decision is not -1, 0 or 1")
    return record


def backend_code(residue, vref, bits=BACKEND_BITS):
    """Ideal quantiser over -vref to +vref, codes 0 to 2^bits - 1."""
    levels = 2**bits
    code = np.floor((np.asarray(residue, dtype=float) + vref) / (2 * vref) * levels)
    return np.clip(code, 0, levels - 1).astype(int)


def corrected(decision, residue, vref, bits=BACKEND_BITS):
    """Output code D 2^(bits-1) + backend code, one LSB of the stage input being vref / 2^bits."""
    decision = np.asarray(decision)
    if not np.all(np.isin(decision, (-1, 0, 1))):
        raise ValueError("decisions must be -1, 0 or 1")
    return decision.astype(int) * 2 ** (bits - 1) + backend_code(residue, vref, bits)


def sndr_db(codes):
    """SNDR of a coherent record of output codes, DC left out."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 64:
        raise ValueError(f"need a record of at least 64 codes, got {len(codes)}")
    return float(spectrum.sndr_db(codes - codes.mean()))
