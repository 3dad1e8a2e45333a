"""Phase schedule of the stage, for testbenches driven from their own sources."""

from dataclasses import dataclass

import numpy as np

TICK = 6.25e-9
TICKS = 16
PERIOD = TICK * TICKS
EDGE = 150e-12

# High intervals in ticks from the start of a sample period
# ph_s joins on the falling clock edge in tick 8 and opens on the one in tick 14. The DAC selects
# are released on the falling edge in tick 6.
PHASES = {
    "psa": (0, 6),
    "psap": (0, 5),
    "dac": (0, 6.5),
    "pd": (7, 8),
    "fb": (7, 15),
    "ph_s": (8.5, 14.5),
    "ph": (9, 15),
    "strobe": (15, 16),
}
DAC_SELECTS = {1: "dac_p", 0: "dac_z", -1: "dac_n"}

# The bench clock stops inside tick 12 of a stretched period, as in the step testbench.
STOP_TICK = 12.5
STOP_TIME = 48 * TICK


@dataclass
class Period:
    start: float
    stretched: bool
    decision: int
    level: float

    def time(self, tick):
        """Time of a tick position inside this period."""
        late = STOP_TIME if self.stretched and tick >= STOP_TICK else 0.0
        return self.start + tick * TICK + late

    @property
    def end(self):
        return self.time(TICKS)


def schedule(levels, stretched, decisions, start):
    """Sample periods with their input level, DAC decision and stretch."""
    if not len(levels) == len(stretched) == len(decisions):
        raise ValueError("levels, stretches and decisions must have one entry a period")
    periods = []
    time = start
    for level, stretch, decision in zip(levels, stretched, decisions):
        if decision not in DAC_SELECTS:
            raise ValueError(f"decision {decision} is not -1, 0 or 1")
        period = Period(time, bool(stretch), decision, float(level))
        periods.append(period)
        time = period.end
    return periods


def intervals(periods, name):
    """(rise, fall) times of one phase over the schedule."""
    found = []
    for period in periods:
        if name in DAC_SELECTS.values():
            if DAC_SELECTS[period.decision] != name:
                continue
            first, last = PHASES["dac"]
        else:
            first, last = PHASES[name]
        found.append((period.time(first), period.time(last)))
    return found


def pwl(pairs, high):
    """PWL points of a logic signal from its (rise, fall) times, with EDGE ramps."""
    points = [(0.0, 0.0)]
    for rise, fall in pairs:
        points += [(rise, 0.0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
    return points


def input_points(periods):
    """Differential input of each period, changed in tick 8 of the period before."""
    points = [(0.0, periods[0].level)]
    for before, period in zip(periods, periods[1:]):
        change = before.time(8)
        points += [(change, before.level), (change + 0.2e-9, period.level)]
    return points


def spice_sources(periods, high="{vddd}"):
    """ngspice sources for every phase and the input vd, behind 200 ohm like a logic driver."""
    lines = []
    names = ["psa", "psap", *DAC_SELECTS.values(), "pd", "fb", "ph_s", "ph", "strobe"]
    for name in names:
        points = pwl(intervals(periods, name), 1.0)
        text = " ".join(f"{time:.6e} {high if level else 0}" for time, level in points)
        lines.append(f"v{name} {name}_src 0 pwl({text})")
        lines.append(f"r{name} {name}_src {name} 200")
    points = input_points(periods)
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    lines.append(f"vvd vd 0 pwl({text})")
    return "\n".join(lines) + "\n"
