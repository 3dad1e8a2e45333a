"""Synthetic stage records for the measurement tests."""

from pathlib import Path

import numpy as np

PERIOD = 100e-9
TICK = PERIOD / 16
START = 20e-9
DELAY = 0.19e-9
DRIVER = 0.3e-9
EDGE = 0.1e-9
VDDD = 1.8
VCMI = 0.45
SELECTS = {-1: "n", 0: "z", 1: "p"}
INVERTED = ("xdut.dac_p_gb", "xdut.dac_n_gb")
GATES = ("xdut.psap_g", "xload.track_g", "xdut.dac_p_g", "xdut.dac_z_g", "xdut.dac_n_g") + INVERTED
GROUNDS = ("xdut.vgp", "xdut.vgn")
COLUMNS = ("voutp", "voutn", "vrefp", "vrefn", "ph", "psa", "psap", "code1", "code0", "vinp_src", "vinn_src") + GATES
STEP_COLUMNS = COLUMNS + GROUNDS
CODES = {-1: (0, 0), 0: (0, 1), 1: (1, 0)}


def ideal_decision(held, vref=1.0):
    return 1 if held > vref / 4 else -1 if held < -vref / 4 else 0


class StageRecord:
    """Phases, codes and outputs of a stage, as piecewise-linear waves.

    stops holds (period, tick, seconds) clock stops, which stretch every later edge.
    """

    def __init__(self, periods, stops=(), vref=1.0, common=0.9, reference_common=0.9):
        self.periods = periods
        self.stops = sorted(stops)
        self.vref = vref
        self.common = common
        self.reference_common = reference_common
        self.logic = {name: [] for name in ("ph", "psa", "psap", "code1", "code0") + GATES}
        self.grounds = {name: [] for name in GROUNDS}
        self.vd = []
        self.extra_times = []
        self.applied = lambda t: np.zeros_like(np.asarray(t, dtype=float))

    # Timing
    def time(self, period, tick):
        shift = sum(length for stop_period, stop_tick, length in self.stops if (period, tick) > (stop_period, stop_tick))
        return START + period * PERIOD + tick * TICK + shift

    def crossing(self, period, tick):
        """50 % point of a logic edge that starts this tick."""
        return self.time(period, tick) + DELAY

    def hold_end(self, period):
        return self.crossing(period, 15)

    def hold_start(self, period):
        return self.crossing(period, 9)

    def sampling(self, period):
        return self.crossing(period, 5)

    def residue_instant(self, period):
        """The next stage's track switch driver falls after the psa edge that ends tick 5."""
        return self.crossing(period + 1, 6) + DRIVER

    # Logic waves
    def pulse(self, name, on, off):
        self.logic[name].append((on, off))

    def phases(self):
        for period in range(self.periods + 1):
            self.pulse("psa", self.crossing(period, 0), self.crossing(period, 6))
            self.pulse("psap", self.crossing(period, 0), self.crossing(period, 5))
            self.pulse("ph", self.crossing(period, 9), self.crossing(period, 15))
            self.pulse("xload.track_g", self.crossing(period, 0) + DRIVER, self.crossing(period, 6) + DRIVER)
            self.pulse("xdut.psap_g", self.crossing(period, 0) + DRIVER, self.crossing(period, 5) + DRIVER)

    def code(self, period, decision=None, bits=None, release=6.5):
        """Code of sample period, shown from tick 0 of the next period.

        Its DAC select drives the switch gates from tick 0 of the next period to the given tick.
        """
        bits = CODES[decision] if bits is None else bits
        on, off = self.crossing(period + 1, 0), self.crossing(period + 2, 0)
        for name, bit in zip(("code1", "code0"), bits):
            if bit:
                self.pulse(name, on, off)
        select = SELECTS[{value: key for key, value in CODES.items()}.get(tuple(bits), 0)]
        names = [f"xdut.dac_{select}_g"] + [name for name in INVERTED if f"_{select}_" in name]
        for name in names:
            self.pulse(name, on + DRIVER, self.crossing(period + 1, release) + DRIVER)

    def ground(self, name, time, value, width=2e-9):
        """A triangular dip of a virtual ground to value at time."""
        self.grounds[name] += [(time - width / 2, VCMI), (time, value), (time + width / 2, VCMI)]

    # Output waves
    def output(self, period, held, residue, hold_shape=()):
        """Held value through ticks 9 to 15 and the residue through ticks 0 to 6 of the next period.

        hold_shape adds (seconds after the hold start, value) points before the held value.
        """
        start = self.hold_start(period)
        points = [(self.time(period, 9) - 0.5e-9, 0.0)]
        points += [(start + offset, value) for offset, value in hold_shape]
        if not hold_shape:
            points.append((start + 1e-9, held))
        points.append((self.time(period + 1, 0) + 0.5e-9, held))
        points.append((self.time(period + 1, 0) + 1.0e-9, residue))
        points.append((self.residue_instant(period) + 0.5e-9, residue))
        points.append((self.residue_instant(period) + 1.0e-9, 0.0))
        self.vd += points

    def ideal_sample(self, period, held=None):
        """A correct stage: held equals the applied input unless given."""
        held = float(self.applied(self.sampling(period))) if held is None else held
        decision = ideal_decision(held, self.vref)
        self.output(period, held, 2 * held - decision * self.vref)
        self.code(period, decision)
        return held

    # File
    def wave(self, name, times):
        # Join pulses that touch, then draw 100 ps edges
        merged = []
        for on, off in sorted(self.logic[name]):
            if merged and on <= merged[-1][1] + EDGE:
                merged[-1][1] = max(merged[-1][1], off)
            else:
                merged.append([on, off])
        points = []
        for on, off in merged:
            points += [(on - EDGE / 2, 0.0), (on + EDGE / 2, VDDD), (off - EDGE / 2, VDDD), (off + EDGE / 2, 0.0)]
        if not points:
            return np.zeros_like(times)
        edge_times, values = zip(*points)
        return np.interp(times, edge_times, values, left=0.0, right=0.0)

    def write(self, path, columns=COLUMNS, step=1e-9):
        end = self.time(self.periods + 2, 0)
        times = [np.arange(0.0, end, step)]
        times += [np.array([time for pair in self.logic[name] for time in pair]) + offset
                  for name in self.logic for offset in (-EDGE / 2, EDGE / 2)]
        times += [np.array([time for time, _ in self.vd]), np.array(self.extra_times)]
        times += [np.array([time for time, _ in points]) for points in self.grounds.values()]
        times = np.unique(np.concatenate(times))
        times = times[(times >= 0) & (times <= end)]

        vd_times, vd_values = zip(*sorted(self.vd))
        vd = np.interp(times, vd_times, vd_values)
        applied = self.applied(times)
        columns_data = {
            "voutp": self.common + vd / 2,
            "voutn": self.common - vd / 2,
            "vrefp": np.full_like(times, self.reference_common + self.vref / 2),
            "vrefn": np.full_like(times, self.reference_common - self.vref / 2),
            "vinp_src": 0.9 + applied / 2,
            "vinn_src": 0.9 - applied / 2,
        }
        for name in self.logic:
            columns_data[name] = self.wave(name, times)
        for name in INVERTED:
            columns_data[name] = VDDD - columns_data[name]
        for name, points in self.grounds.items():
            columns_data[name] = np.interp(times, *zip(*sorted(points))) if points else np.full_like(times, VCMI)

        header = "time" + "".join(f" v({name})" for name in columns)
        table = np.column_stack([times] + [columns_data[name] for name in columns])
        lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in table]
        Path(path).write_text("\n".join(lines) + "\n")
        return path


def levels(values, change_tick=8):
    """Applied input holding each value for two periods, changing in the given tick."""
    edges = [START + (2 * index) * PERIOD + change_tick * TICK for index in range(len(values))]

    def applied(times):
        times = np.asarray(times, dtype=float)
        index = np.searchsorted(edges, times, side="right") - 1
        return np.where(index >= 0, np.asarray(values, dtype=float)[np.maximum(index, 0)], 0.0)

    return applied
