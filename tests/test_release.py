"""Residue instant, DAC release margin and lowest virtual ground."""

import numpy as np
import pytest

from nectar import function, wrdata
from stage_record import DRIVER, STEP_COLUMNS, TICK, StageRecord, ideal_decision

PERIODS = 8
HELD = (0.1, 0.4, -0.4, 0.6, -0.1, 0.3, -0.6, 0.2)


def stage(tmp_path, release=6.5, kick=None, dips=()):
    """A correct stage whose DAC selects open at the given tick (one tick or a tick per period).

    kick = (period, seconds after its residue instant) adds 30 mV to that residue from then on.
    dips holds (name, seconds, volts) virtual-ground dips.
    """
    record = StageRecord(PERIODS)
    changes = [record.time(period - 1, 8) for period in range(PERIODS)]
    record.applied = lambda t: np.array(HELD)[np.clip(np.searchsorted(changes, t, side="right") - 1, 0, None)]
    record.phases()
    releases = release if np.ndim(release) else [release] * PERIODS
    for period, held in enumerate(HELD):
        decision = ideal_decision(held)
        residue = 2 * held - decision
        record.output(period, held, residue)
        record.code(period, decision, release=releases[period])
        if kick and kick[0] == period:
            instant = record.residue_instant(period) + kick[1]
            record.vd += [(instant - 1e-12, residue), (instant, residue + 0.03),
                          (record.residue_instant(period) + 0.5e-9 - 1e-12, residue + 0.03)]
    for name, time, value in dips:
        record.ground(name, time, value)
    data = wrdata.read(record.write(tmp_path / "step.dat", STEP_COLUMNS), STEP_COLUMNS)
    return record, data, function.samples(data)


def test_residue_read_when_the_next_stage_samples(tmp_path):
    print("residue instants at the next stage's track switch driver")
    record, _, samples = stage(tmp_path)
    assert len(samples) == PERIODS
    expected = [record.residue_instant(period) for period in range(PERIODS)]
    assert np.allclose(samples.residue_time, expected, rtol=0, atol=1e-13)


@pytest.mark.parametrize("offset, errors", [(0.2e-9, 0), (-0.2e-9, 1)])
def test_kick_around_the_residue_instant(tmp_path, offset, errors):
    print(f"30 mV kick {offset * 1e9:+.1f} ns from the residue instant of sample 3")
    _, _, samples = stage(tmp_path, kick=(3, offset))
    flags, reasons = function.check(samples)
    print("  ", [reason for reason in reasons if reason])
    assert int(flags.sum()) == errors


@pytest.mark.parametrize("release, margin", [(6.5, 0.5 * TICK), (6.0, 0.0), (5.8, -0.2 * TICK), (7.0, TICK)])
def test_release_margin(tmp_path, release, margin):
    print(f"DAC selects open at tick {release}")
    _, data, samples = stage(tmp_path, release=release)
    margins = function.release_margins(data, samples)
    assert np.allclose(margins, margin, rtol=0, atol=1e-13)


@pytest.mark.parametrize("early", [2, 6])
def test_release_margin_worst_period(tmp_path, early):
    print(f"sample {early} releases at tick 6.1, the others at 6.5 and 6.7")
    releases = [6.5, 6.7] * (PERIODS // 2)
    releases[early] = 6.1
    _, data, samples = stage(tmp_path, release=releases)
    margins = function.release_margins(data, samples)
    assert margins.min() == pytest.approx(0.1 * TICK, abs=1e-13)
    assert int(np.argmin(margins)) == early


def test_release_missing(tmp_path):
    print("a residue phase with no DAC select")
    _, data, samples = stage(tmp_path)
    data["xdut.dac_z_g"] = np.zeros_like(data["time"])
    data["xdut.dac_p_g"] = np.zeros_like(data["time"])
    data["xdut.dac_p_gb"] = np.full_like(data["time"], 1.8)
    data["xdut.dac_n_g"] = np.zeros_like(data["time"])
    data["xdut.dac_n_gb"] = np.full_like(data["time"], 1.8)
    with pytest.raises(function.MeasureError, match="no DAC release"):
        function.release_margins(data, samples)


@pytest.mark.parametrize("lower", ["xdut.vgp", "xdut.vgn"])
def test_lowest_virtual_ground(tmp_path, lower):
    print(f"{lower} dips to -0.31 V after the start, the other to -0.2 V, both to -0.6 V before it")
    record = StageRecord(PERIODS)
    start = record.time(3, 0)
    other = "xdut.vgn" if lower == "xdut.vgp" else "xdut.vgp"
    dips = [(lower, record.time(5, 1), -0.31), (other, record.time(4, 1), -0.2),
            (lower, record.time(1, 1), -0.6), (other, record.time(2, 1), -0.6)]
    _, data, _ = stage(tmp_path, dips=dips)
    assert function.lowest(data, ("xdut.vgp", "xdut.vgn"), start) == pytest.approx(-0.31)
    assert function.lowest(data, ("xdut.vgp", "xdut.vgn"), 0.0) == pytest.approx(-0.6)
    with pytest.raises(function.MeasureError, match="record ends"):
        function.lowest(data, ("xdut.vgp",), 1.0)

