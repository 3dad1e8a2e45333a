"""Two-pole equivalent of a measured loop gain."""

from dataclasses import dataclass

import numpy as np

from . import wrdata


class FitError(Exception):
    """A loop gain that has no two-pole equivalent."""


def read(path, names):
    """Columns of an ngspice wrdata file of an AC run, by name, frequency first."""
    try:
        return wrdata.read(path, names, scale="frequency")
    except wrdata.DataError as error:
        raise FitError(str(error)) from None


@dataclass
class TwoPole:
    dc_gain: float
    crossover_hz: float
    phase_margin_deg: float
    first_pole_hz: float
    second_pole_hz: float

    @property
    def gain_bandwidth_hz(self):
        return self.dc_gain * self.first_pole_hz

    def response(self, frequency):
        """Loop gain of the equivalent at the given frequencies."""
        s = 1j * np.asarray(frequency, dtype=float)
        return self.dc_gain / ((1 + s / self.first_pole_hz) * (1 + s / self.second_pole_hz))


def crossover(frequency, magnitude):
    """Last frequency where the magnitude falls through 1, interpolated on log scales."""
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise FitError("the loop gain never falls through 1")
    k = falls[-1]
    position = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    return float(np.exp(np.log(frequency[k]) + position * (np.log(frequency[k + 1]) - np.log(frequency[k]))))


def fit(frequency, loop):
    """Two poles with the measured DC gain, crossover and phase margin.

    loop is the complex return ratio, positive at low frequency for negative
    feedback, as the loop testbench defines it.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 10 or len(frequency) != len(loop):
        raise FitError(f"need at least 10 points of frequency and loop gain, got {len(frequency)} and {len(loop)}")
    if not np.all(np.isfinite(loop)) or np.any(np.diff(frequency) <= 0):
        raise FitError("loop gain not finite or frequencies not rising")
    if loop[0].real <= 0:
        raise FitError(f"loop gain {loop[0]:.3g} at {frequency[0]:.3g} Hz is not a negative feedback loop")

    # Crossover and its lag behind the DC phase of zero
    magnitude = np.abs(loop)
    fc = crossover(frequency, magnitude)
    phase = np.unwrap(np.angle(loop))
    lag = -float(np.degrees(np.interp(np.log(fc), np.log(frequency), phase)))
    margin = 180.0 - lag
    if not 0 < margin < 90:
        raise FitError(f"phase margin {margin:.1f} deg has no two-pole equivalent")

    # Poles that give the crossover and its lag, with the DC gain behind the lowest point
    low = frequency[0]
    dc_gain = float(magnitude[0])
    first = fc / dc_gain
    second = fc
    for _ in range(50):
        rest = np.radians(lag) - np.arctan(fc / first)
        if rest <= 0:
            raise FitError(f"lag {lag:.1f} deg at crossover is all in the first pole")
        second = fc / np.tan(rest)
        dc_gain = float(magnitude[0] * np.hypot(1, low / first) * np.hypot(1, low / second))
        first = fc / np.sqrt(max(dc_gain**2 / (1 + (fc / second) ** 2) - 1, 1e-30))
    return TwoPole(dc_gain, fc, margin, float(first), float(second))
