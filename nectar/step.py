"""Step and level sequence: settling and function errors."""

import sys

import numpy as np

from . import edges, function, grid, settling, wrdata
from .post import main, progress, run_folder

VIRTUAL_GROUNDS = ("xdut.vgp", "xdut.vgn")
COLUMNS = ("voutp", "voutn", "vrefp", "vrefn", "ph", "psa", "psap", "code1", "code0", "vinp_src", "vinn_src",
           grid.SAMPLING[1], function.TRACK, *function.RELEASES, *VIRTUAL_GROUNDS)
SKIPPED = 5


def measure():
    folder = run_folder()
    data = wrdata.read(folder / "step.dat", COLUMNS)
    progress(f"step: {len(data['time'])} time points")

    # Settling in each stretched hold
    results = settling.settle(data)
    for result in results:
        progress(f"step: {result.direction} hold at {result.start * 1e9:.2f} ns, error {result.error * 1e3:.4f} mV")

    # Samples with nominal timing after the first periods
    record = function.samples(data)
    keep = np.arange(len(record)) >= SKIPPED
    skipped = np.nonzero(keep & ~record.regular)[0]
    if len(skipped):
        progress(f"step: samples {', '.join(map(str, skipped))} skipped for a stopped clock")
    record = record.select(keep & record.regular)
    if not len(record):
        raise function.MeasureError("no sample left to check")

    # Sampling edges against the 100 ns grid, with gaps where the clock stops
    edge_rms = grid.sampling_rms(data, lambda message: progress(f"step: {message}"))

    # DAC release after the next stage has sampled
    margins = function.release_margins(data, record)
    progress(f"step: DAC release {margins.min() * 1e9:.3f} to {margins.max() * 1e9:.3f} ns after the next stage samples")

    # Lowest virtual ground after the skipped periods
    starts = edges.rising(data["time"], data["psa"], function.logic_level(data))
    if len(starts) <= SKIPPED:
        raise function.MeasureError(f"only {len(starts)} residue phases in the record")
    vg_min = function.lowest(data, VIRTUAL_GROUNDS, starts[SKIPPED])

    # Code and residue of each sample
    flags, reasons = function.check(record)
    for k in np.nonzero(flags)[0]:
        progress(f"step: sample at {record.hold[k] * 1e9:.2f} ns: {reasons[k]}")
    progress(f"step: {len(record)} samples checked, {int(record.static.sum())} with a static input")

    figures = settling.figures(results)
    figures["function_errors"] = int(flags.sum())
    figures["codes_seen"] = len(set(function.codes(record).tolist()))
    figures["edge_rms_ps"] = edge_rms * 1e12
    figures["dac_margin_ns"] = float(margins.min()) * 1e9
    figures["vg_min_v"] = vg_min
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
