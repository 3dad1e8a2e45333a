"""Coherent tone: SFDR, SNDR and function errors."""

import sys

import numpy as np

from . import function, grid, spectrum, wrdata
from .post import main, progress, run_folder

COLUMNS = ("voutp", "voutn", "vrefp", "vrefn", "ph", "psa", "psap", "code1", "code0", "vinp_src", "vinn_src",
           grid.SAMPLING[1], function.TRACK, *function.RELEASES)
SKIPPED = 10
RECORD = 64


def plot(held, path):
    """Spectrum in dBc, small enough for a report."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.bin_powers(held)
    signal = spectrum.signal_bin(power)
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[signal])
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.stem(np.arange(len(power)), relative, bottom=-140)
    axes.set_xlabel("bin")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def measure():
    folder = run_folder()
    data = wrdata.read(folder / "tone.dat", COLUMNS)
    progress(f"tone: {len(data['time'])} time points")

    # Held samples after the settling periods
    record = function.samples(data)
    if len(record) < SKIPPED + RECORD:
        raise function.MeasureError(f"only {len(record)} complete samples, need {SKIPPED + RECORD}")
    record = record.select(slice(SKIPPED, SKIPPED + RECORD))

    # Spectrum of the held values
    sfdr = spectrum.sfdr_db(record.held)
    sndr = spectrum.sndr_db(record.held)
    progress(f"tone: signal in bin {spectrum.signal_bin(spectrum.bin_powers(record.held))} of {RECORD}")

    # Code and residue of each sample
    flags, reasons = function.check(record)
    for k in np.nonzero(flags)[0]:
        progress(f"tone: sample {SKIPPED + k} at {record.hold[k] * 1e9:.2f} ns: {reasons[k]}")

    # Sampling edges against the 100 ns grid, and the DAC release after the next stage samples
    edge_rms = grid.sampling_rms(data, lambda message: progress(f"tone: {message}"), gaps=False)
    margins = function.release_margins(data, record)

    plot(record.held, folder / "spectrum.png")
    return {"sfdr_db": float(sfdr), "sndr_db": float(sndr), "function_errors": int(flags.sum()),
            "edge_rms_ps": edge_rms * 1e12, "dac_margin_ns": float(margins.min()) * 1e9}


if __name__ == "__main__":
    sys.exit(main(measure))
