"""Deviation of clock-derived edges from a uniform grid."""

from dataclasses import dataclass

import numpy as np

from . import edges
from .function import MeasureError, logic_level

SAMPLING = ("psap", "xdut.psap_g")
PERIOD = 100e-9
MINIMUM_EDGES = 8
OFF_GRID = 0.05


@dataclass
class GridFit:
    deviation: np.ndarray
    slots: np.ndarray

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.deviation ** 2)))

    @property
    def peak(self):
        return float(np.max(np.abs(self.deviation)))

    @property
    def missing(self):
        return int(self.slots[-1] - self.slots[0] + 1 - len(self.slots))


def fit(instants, period=PERIOD):
    """Each instant's deviation from a grid of the given period whose phase is their mean.

    Every instant takes the nearest grid slot. An instant more than OFF_GRID of a period from
    its slot, or two in one slot, means the edge list is not one edge a period.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) < MINIMUM_EDGES:
        raise MeasureError(f"{instants.size} edges, need at least {MINIMUM_EDGES}")
    if not np.all(np.isfinite(instants)):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(instants) <= 0):
        raise MeasureError("edge times do not increase")

    # Slot of each edge, counted from the first
    offset = instants - instants[0]
    slots = np.rint(offset / period).astype(int)
    residual = offset - slots * period
    worst = int(np.argmax(np.abs(residual - np.median(residual))))
    if abs(residual[worst] - np.median(residual)) > OFF_GRID * period:
        raise MeasureError(f"edge at {instants[worst] * 1e9:.3f} ns is "
                           f"{(residual[worst] - np.median(residual)) * 1e9:+.3f} ns off the {period * 1e9:g} ns grid")
    if np.any(np.diff(slots) < 1):
        raise MeasureError("two edges fall in one grid period")

    # Grid phase from the mean
    return GridFit(deviation=residual - residual.mean(), slots=slots)


def sampling_rms(data, progress, gaps=True):
    """Worst rms deviation of the falling sampling edges, at the logic output and at the switch gate.

    gaps=False fails a record in which a sample period has no sampling edge.
    """
    worst = 0.0
    for name in SAMPLING:
        result = fit(edges.falling(data["time"], data[name], logic_level(data)))
        progress(f"{name} falls: {len(result.slots)} edges, rms {result.rms * 1e12:.3f} ps, "
                 f"peak {result.peak * 1e12:.3f} ps, {result.missing} periods without an edge")
        if result.missing and not gaps:
            raise MeasureError(f"{result.missing} sample periods without a falling {name} edge")
        worst = max(worst, result.rms)
    return worst
