"""Deviation of sampling edges from the 100 ns grid."""

import numpy as np
import pytest

from nectar import grid
from nectar.function import MeasureError

PERIOD = 100e-9
COUNT = 64


def edges(count=COUNT, start=21.97e-9):
    return start + PERIOD * np.arange(count)


def test_uniform_grid():
    print("64 edges exactly 100 ns apart")
    result = grid.fit(edges())
    assert result.rms == pytest.approx(0.0, abs=1e-18)
    assert result.missing == 0


@pytest.mark.parametrize("moved", [8e-12, 16e-12, -8e-12])
def test_one_edge_moved(moved):
    print(f"edge 20 of 64 moved by {moved * 1e12:+g} ps")
    instants = edges()
    instants[20] += moved
    result = grid.fit(instants)

    # The grid phase takes moved/N, the moved edge keeps the rest
    expected = abs(moved) * np.sqrt(COUNT - 1) / COUNT
    assert result.rms == pytest.approx(expected, rel=1e-6)
    assert result.peak == pytest.approx(abs(moved) * (1 - 1 / COUNT), rel=1e-6)
    assert np.sign(result.deviation[20]) == np.sign(moved)


def test_factor_of_two():
    print("twice the displacement gives twice the rms")
    single, double = edges(), edges()
    single[5] += 5e-12
    double[5] += 10e-12
    assert grid.fit(double).rms == pytest.approx(2 * grid.fit(single).rms, rel=1e-9)


def test_missing_edge_keeps_the_grid():
    print("edge 30 missing, edge 10 moved by 8 ps")
    instants = edges()
    instants[10] += 8e-12
    result = grid.fit(np.delete(instants, 30))
    assert result.missing == 1
    assert result.rms == pytest.approx(8e-12 * np.sqrt(COUNT - 2) / (COUNT - 1), rel=1e-6)


def test_stopped_clock_shifts_by_whole_periods():
    print("a 300 ns clock stop after edge 25 leaves three empty periods")
    instants = edges()
    instants[26:] += 300e-9
    result = grid.fit(instants)
    assert result.missing == 3
    assert result.rms == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("name, change, message", [
    ("too few", lambda t: t[:5], "need at least"),
    ("not a number", lambda t: np.where(np.arange(len(t)) == 7, np.nan, t), "not a number"),
    ("out of order", lambda t: t[::-1], "do not increase"),
    ("off the grid", lambda t: np.sort(np.append(t, t[10] + 0.5 * PERIOD)), "off the 100 ns grid"),
    ("two in one period", lambda t: np.sort(np.append(t, t[10] + 1e-9)), "two edges fall in one grid period"),
    ("wrong period", lambda t: t[0] + (t - t[0]) * 1.25, "off the 100 ns grid"),
])
def test_garbled_edges_fail(name, change, message):
    print(f"garbled edge list: {name}")
    with pytest.raises(MeasureError, match=message):
        grid.fit(change(edges()))


def falling_wave(time, falls, edge=100e-12):
    """High for 50 ns before each fall, with linear edges centred on the given times."""
    points = []
    for fall in falls:
        points += [(fall - 50e-9 - edge / 2, 0.0), (fall - 50e-9 + edge / 2, 1.8),
                   (fall - edge / 2, 1.8), (fall + edge / 2, 0.0)]
    return np.interp(time, *zip(*points))


@pytest.mark.parametrize("worse", grid.SAMPLING)
def test_sampling_rms_takes_the_worse_signal(worse):
    print(f"edge 7 of {worse} moved by 20 ps, the other signal on the grid")
    falls = 60e-9 + PERIOD * np.arange(20)
    fine = (falls[:, None] + np.arange(-100, 101)[None, :] * 1.3e-12).ravel()
    time = np.unique(np.concatenate([np.arange(0.0, 2.1e-6, 1e-9), fine]))
    data = {"time": time, "ph": np.full_like(time, 1.8)}
    for name in grid.SAMPLING:
        moved = falls.copy()
        if name == worse:
            moved[7] += 20e-12
        data[name] = falling_wave(time, moved)
    rms = grid.sampling_rms(data, print)
    assert rms == pytest.approx(20e-12 * np.sqrt(19) / 20, rel=1e-6)


def test_sampling_rms_missing_period():
    print("a sample period without a sampling edge fails only where gaps are not allowed")
    falls = np.delete(60e-9 + PERIOD * np.arange(20), 12)
    time = np.arange(0.0, 2.1e-6, 10e-12)
    data = {"time": time, "ph": np.full_like(time, 1.8)}
    for name in grid.SAMPLING:
        data[name] = falling_wave(time, falls)
    assert grid.sampling_rms(data, print) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(MeasureError, match="1 sample periods without a falling psap edge"):
        grid.sampling_rms(data, print, gaps=False)
