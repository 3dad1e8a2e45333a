"""Start-up: sample periods until the held output and common mode settle."""

import sys

import numpy as np

from . import edges, wrdata
from .function import GAIN_LIMIT, MeasureError, logic_level
from .post import main, progress, run_folder

COLUMNS = ("voutp", "voutn", "vrefp", "vrefn", "ph", "psa", "vinp_src", "vinn_src")
RAMP_END = 1e-6
HELD_LIMIT = 0.002
COMMON_LIMIT = 0.005
MINIMUM_TAIL = 5

# The stage must end holding the applied input, with its output common mode at the references'
# mean, within the accuracy of the static hold and the CMFB.
HELD_TARGET = GAIN_LIMIT
COMMON_TARGET = 0.010


def _at_holds(data):
    """Held value, common mode, reference mean and applied input at each hold that ends after the ramp."""
    time = data["time"]
    holds = edges.falling(time, data["ph"], logic_level(data))
    holds = holds[holds > RAMP_END]
    if len(holds) < MINIMUM_TAIL:
        raise MeasureError(f"only {len(holds)} holds after {RAMP_END * 1e6:g} us")
    held = edges.at(time, data["voutp"] - data["voutn"], holds)
    common = edges.at(time, (data["voutp"] + data["voutn"]) / 2, holds)
    reference = edges.at(time, (data["vrefp"] + data["vrefn"]) / 2, holds)
    applied = edges.at(time, data["vinp_src"] - data["vinn_src"], holds)
    return held, common, reference, applied


def cycles(data):
    """1-based count of the first held sample after the ramp from which all later ones have settled.

    The last held value must match the applied input and the last common mode the references' mean.
    Each hold is then judged against those last values, so the count measures settling alone.
    """
    held, common, reference, applied = _at_holds(data)

    # Final state against the applied input and the references' mean
    held_error = held[-1] - applied[-1]
    common_error = common[-1] - reference[-1]
    progress(f"startup: {len(held)} holds after the ramp, last held {held[-1] * 1e3:+.2f} mV, "
             f"common mode {common_error * 1e3:+.2f} mV from reference")
    if abs(held_error) > HELD_TARGET:
        raise MeasureError(f"held output ends at {held[-1]:+.4f} V, {held_error * 1e3:+.1f} mV from the applied {applied[-1]:+.4f} V")
    if abs(common_error) > COMMON_TARGET:
        raise MeasureError(f"output common mode ends {common_error * 1e3:+.1f} mV from the references' mean")

    # Settled flags, then the first index of the settled tail
    settled = (np.abs(held - held[-1]) <= HELD_LIMIT) & (np.abs(common - common[-1]) <= COMMON_LIMIT)
    unsettled = np.nonzero(~settled)[0]
    first = int(unsettled[-1]) + 1 if len(unsettled) else 0
    if len(held) - first < MINIMUM_TAIL:
        raise MeasureError(f"held output not settled: fewer than {MINIMUM_TAIL} settled holds at the end of the record")
    return first + 1


def offset(data):
    """Output common mode at the last hold, less the mean of the references, in mV."""
    _, common, reference, _ = _at_holds(data)
    return (common[-1] - reference[-1]) * 1e3


def measure():
    data = wrdata.read(run_folder() / "startup.dat", COLUMNS)
    progress(f"startup: {len(data['time'])} time points")
    return {"startup_cycles": cycles(data), "cm_offset_mv": round(offset(data), 3)}


if __name__ == "__main__":
    sys.exit(main(measure))
