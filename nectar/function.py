"""Function errors of the held sample, code and residue."""

from dataclasses import dataclass

import numpy as np

from . import edges

MARGIN = 0.050
RESIDUE_LIMIT = 0.002
GAIN_LIMIT = 0.010
STATIC_WINDOW = 100e-9
STATIC_TOLERANCE = 1e-6
TIMING_TOLERANCE = 0.05

DECISIONS = {(0, 0): -1, (0, 1): 0, (1, 0): 1}

# Next stage's track switch driver, and the DAC switch gates with the edge that opens each switch
TRACK = "xload.track_g"
RELEASES = {
    "xdut.dac_p_g": "falling",
    "xdut.dac_z_g": "falling",
    "xdut.dac_n_g": "falling",
    "xdut.dac_p_gb": "rising",
    "xdut.dac_n_gb": "rising",
}


class MeasureError(Exception):
    """A record that does not allow the measurement."""


def logic_level(data):
    """Half the high level of the logic outputs, taken from ph."""
    high = float(np.max(data["ph"]))
    if high < 0.5:
        raise MeasureError(f"ph never goes high (peak {high:.3f} V)")
    return 0.5 * high


@dataclass
class Samples:
    hold: np.ndarray
    sample: np.ndarray
    residue_time: np.ndarray
    held: np.ndarray
    residue: np.ndarray
    vref: np.ndarray
    bits: np.ndarray
    applied: np.ndarray
    static: np.ndarray
    regular: np.ndarray

    def __len__(self):
        return len(self.hold)

    def select(self, keep):
        return Samples(**{name: value[keep] for name, value in vars(self).items()})


def _static(time, applied, instant):
    start = instant - STATIC_WINDOW
    if not np.isfinite(instant) or start < time[0]:
        return False
    inside = applied[(time > start) & (time < instant)]
    ends = np.interp([start, instant], time, applied)
    values = np.concatenate([inside, ends])
    return bool(values.max() - values.min() <= STATIC_TOLERANCE)


def _near_median(values):
    median = np.nanmedian(values)
    return np.abs(values - median) <= TIMING_TOLERANCE * median


def samples(data):
    """Every held sample whose residue is in the record, in time order."""
    time = data["time"]
    level = logic_level(data)
    vd = data["voutp"] - data["voutn"]

    # End of each hold, and its residue at the instant the next stage's track switch opens
    holds = edges.falling(time, data["ph"], level)
    hold_starts = edges.rising(time, data["ph"], level)
    track_falls = edges.falling(time, data[TRACK], level)
    psap_falls = edges.falling(time, data["psap"], level)
    holds = holds[holds < (track_falls[-1] if len(track_falls) else -np.inf)]
    if not len(holds):
        raise MeasureError("no hold is followed by a residue phase")
    residue_time = track_falls[np.searchsorted(track_falls, holds, side="right")]

    # Sampling instant and hold start before each hold
    def before(instants):
        index = np.searchsorted(instants, holds) - 1
        found = np.where(index >= 0, instants[np.maximum(index, 0)], np.nan)
        return found if len(instants) else np.full(len(holds), np.nan)

    sample = before(psap_falls)
    start = before(hold_starts)

    # Code bits after tick 0, read at the end of the residue
    bits = np.stack([edges.at(time, data[name], residue_time) > level for name in ("code1", "code0")], axis=1).astype(int)

    applied_wave = data["vinp_src"] - data["vinn_src"]
    applied = np.interp(np.nan_to_num(sample, nan=time[0]), time, applied_wave)
    static = np.array([_static(time, applied_wave, instant) for instant in sample])

    # Samples with nominal phase timing (a stopped clock stretches them)
    regular = (
        np.isfinite(sample) & np.isfinite(start)
        & _near_median(holds - start)
        & _near_median(holds - sample)
        & _near_median(residue_time - holds)
    )

    # Reference at the end of psa, before its own switches kick the reference pins
    psa_falls = edges.falling(time, data["psa"], level)
    reference_time = psa_falls[np.maximum(np.searchsorted(psa_falls, residue_time) - 1, 0)]
    vref = edges.at(time, data["vrefp"] - data["vrefn"], reference_time)
    return Samples(
        hold=holds,
        sample=sample,
        residue_time=residue_time,
        held=edges.at(time, vd, holds),
        residue=edges.at(time, vd, residue_time),
        vref=vref,
        bits=bits,
        applied=applied,
        static=static & np.isfinite(sample),
        regular=regular,
    )


def release_margins(data, record):
    """Time from each residue instant to the first DAC switch release in its residue phase.

    A residue phase runs from the rise of psa to the next rise. Every phase must release
    exactly one DAC select, so a phase without a release fails the measurement.
    """
    time = data["time"]
    level = logic_level(data)
    starts = edges.rising(time, data["psa"], level)
    releases = np.sort(np.concatenate([edges.crossings(time, data[name], level, direction)
                                       for name, direction in RELEASES.items()]))
    margins = []
    for instant in record.residue_time:
        earlier, later = starts[starts < instant], starts[starts > instant]
        if not len(earlier):
            raise MeasureError(f"no psa rise before the residue instant at {instant * 1e9:.2f} ns")
        end = later[0] if len(later) else np.inf
        inside = releases[(releases > earlier[-1]) & (releases < end)]
        if not len(inside):
            raise MeasureError(f"no DAC release in the residue phase read at {instant * 1e9:.2f} ns")
        margins.append(inside[0] - instant)
    return np.array(margins)


def lowest(data, names, start):
    """Lowest value of the named columns from start to the end of the record."""
    keep = data["time"] >= start
    if not keep.any():
        raise MeasureError(f"record ends before {start * 1e9:.2f} ns")
    return float(min(data[name][keep].min() for name in names))


def ideal_decision(held, vref):
    return np.where(held > vref / 4, 1, np.where(held < -vref / 4, -1, 0))


def check(record):
    """Error flag and reason for each sample."""
    flags, reasons = [], []
    for k in range(len(record)):
        held, vref = record.held[k], record.vref[k]
        decision = DECISIONS.get(tuple(record.bits[k]))
        found = []

        # Code against the ideal decision
        if decision is None:
            found.append("invalid code 11")
        else:
            distance = min(abs(held - vref / 4), abs(held + vref / 4))
            ideal = int(ideal_decision(held, vref))
            if decision != ideal and distance > MARGIN:
                found.append(f"code D={decision:+d}, ideal {ideal:+d}")
            expected = 2 * held - decision * vref
            if abs(record.residue[k] - expected) > RESIDUE_LIMIT:
                found.append(f"residue {record.residue[k]:+.4f} V, expected {expected:+.4f} V")

        # Unity-gain hold of a static input
        if record.static[k] and abs(held - record.applied[k]) > GAIN_LIMIT:
            found.append(f"held {held:+.4f} V, applied {record.applied[k]:+.4f} V")

        flags.append(bool(found))
        reasons.append("; ".join(found))
    return np.array(flags, dtype=bool), reasons


def codes(record):
    """Code of each sample as 0 to 3."""
    return 2 * record.bits[:, 0] + record.bits[:, 1]

