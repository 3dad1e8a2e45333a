"""Datasheet plots from a sign-off run folder."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import edges, settling, step, tone, wrdata
from .function import MeasureError, logic_level
from .post import progress

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def spectrum(run, output):
    """Spectrum of the held samples of the tone testbench at tt."""
    data = wrdata.read(run / "spec" / "tone" / "tt" / "tone.dat", tone.COLUMNS)
    record = tone.function.samples(data)
    if len(record) < tone.SKIPPED + tone.RECORD:
        raise MeasureError(f"only {len(record)} complete samples in the tone record")
    record = record.select(slice(tone.SKIPPED, tone.SKIPPED + tone.RECORD))
    tone.plot(record.held, output)


def settle(run, output):
    """Held output against its final value in each stretched hold of the step testbench at tt."""
    data = wrdata.read(run / "spec" / "step" / "tt" / "step.dat", step.COLUMNS)
    time = data["time"]
    held = data["voutp"] - data["voutn"]
    holds = settling.long_holds(data)
    if not len(holds):
        raise MeasureError("no stretched hold in the step record")

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for start, end in holds:
        final = edges.at(time, held, [end - settling.FINAL_OFFSET])[0]
        keep = (time >= start) & (time <= start + 60e-9)
        error = np.maximum(np.abs(held[keep] - final) * 1e3, 1e-3)
        axes.semilogy((time[keep] - start) * 1e9, error, label=f"final {final:+.2f} V")
    axes.axvline(settling.HOLD_TIME * 1e9, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(1.0, color="r", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time from the start of ph (ns)")
    axes.set_ylabel("|held - final| (mV)")
    axes.set_ylim(1e-3, 2e3)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def thresholds(run, output):
    """Threshold error of every mismatch sample, by corner."""
    table = run / "spec" / "values.csv"
    values = {corner: [] for corner in CORNERS}
    with open(table, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "threshold":
                continue
            corner = row["where"].split()[0]
            if corner not in values:
                raise MeasureError(f"threshold value at unknown corner {row['where']!r}")
            values[corner].append(float(row["value"]))
    missing = [corner for corner, found in values.items() if not found]
    if missing:
        raise MeasureError(f"no threshold values at {', '.join(missing)}")

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for index, corner in enumerate(CORNERS):
        spread = np.random.default_rng(index).uniform(-0.15, 0.15, len(values[corner]))
        axes.plot(index + spread, values[corner], "o", markersize=3)
    axes.axhline(50, color="r", linestyle=":", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("threshold error (mV)")
    axes.set_ylim(0, 55)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/smdac")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    plots = (("tone_spectrum_tt.png", spectrum), ("settling_tt.png", settle), ("threshold_spread.png", thresholds))
    try:
        for name, draw in plots:
            progress(f"datasheet: {name}")
            draw(arguments.run, arguments.out / name)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
