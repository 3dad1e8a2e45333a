"""Datasheet plots from a run folder."""

import pytest

from nectar import datasheet
from nectar.function import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def write_values(tmp_path, lines):
    folder = tmp_path / "run" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(HEADER + "".join(lines))
    return tmp_path / "run"


def sample_lines(corners, count=3):
    return [f"threshold,{corner} sample {index},{5 + index}.5,mV,schematic\n"
            for corner in corners for index in range(1, count + 1)]


def test_threshold_plot_written(tmp_path):
    run = write_values(tmp_path, sample_lines(datasheet.CORNERS) + ["settle,tt,0.17,mV,schematic\n"])
    output = tmp_path / "spread.png"
    datasheet.thresholds(run, output)
    assert output.stat().st_size > 1000


def test_threshold_missing_corner_fails(tmp_path):
    run = write_values(tmp_path, sample_lines(("tt", "ss_hot", "ss_cold")))
    with pytest.raises(MeasureError, match="ff_cold"):
        datasheet.thresholds(run, tmp_path / "spread.png")


def test_threshold_unknown_corner_fails(tmp_path):
    run = write_values(tmp_path, sample_lines(datasheet.CORNERS) + ["threshold,fs_warm sample 1,3.0,mV,schematic\n"])
    with pytest.raises(MeasureError, match="unknown corner"):
        datasheet.thresholds(run, tmp_path / "spread.png")


def test_threshold_garbled_value_fails(tmp_path):
    run = write_values(tmp_path, sample_lines(datasheet.CORNERS) + ["threshold,tt sample 9,abc,mV,schematic\n"])
    with pytest.raises(ValueError):
        datasheet.thresholds(run, tmp_path / "spread.png")


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.thresholds(tmp_path / "nothing", tmp_path / "spread.png")
