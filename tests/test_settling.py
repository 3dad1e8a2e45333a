"""Settling in stretched holds and the step post."""

import os
import subprocess
import sys

import numpy as np
import pytest

from nectar import settling, wrdata
from stage_record import COLUMNS, STEP_COLUMNS, StageRecord

STOP = 300e-9


def step_record(tmp_path, rise_error, fall_error, stops=((8, 12, STOP), (11, 12, STOP))):
    """Levels -1, +1, -1 after five warm-up periods, the clock stopped in the holds of periods 8 and 11."""
    record = StageRecord(14, stops=stops)
    values = {0: 0.1, 1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1, 5: -0.3, 6: -1.0, 7: -1.0, 8: 1.0, 9: 1.0, 10: 1.0,
              11: -1.0, 12: 0.1, 13: 0.1}
    changes = [record.time(period - 1, 8) for period in values]

    def applied(times):
        index = np.clip(np.searchsorted(changes, times, side="right") - 1, 0, None)
        return np.array(list(values.values()))[index]

    record.applied = applied
    record.phases()
    errors = {8: rise_error, 11: fall_error}
    for period, held in values.items():
        if period in errors:
            shape = [(1e-9, held * 0.5), (37.5e-9, held + errors[period] * (1 if held > 0 else -1)), (100e-9, held)]
            record.output(period, held, 2 * held - (1 if held > 0 else -1), hold_shape=shape)
            record.code(period, 1 if held > 0 else -1)
        else:
            record.ideal_sample(period, held)
    return record.write(tmp_path / "step.dat", STEP_COLUMNS)


@pytest.mark.parametrize("rise_error, fall_error", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)])
def test_worst_and_each_direction(tmp_path, rise_error, fall_error):
    print(f"rise error {rise_error * 1e3} mV, fall error {fall_error * 1e3} mV")
    data = wrdata.read(step_record(tmp_path, rise_error, fall_error), COLUMNS)
    results = settling.settle(data)
    assert [result.direction for result in results] == ["rise", "fall"]
    figures = settling.figures(results)
    assert figures["settle_mv"] == pytest.approx(max(rise_error, fall_error) * 1e3, abs=1e-6)
    assert figures["settle_rise_mv"] == pytest.approx(rise_error * 1e3, abs=1e-6)
    assert figures["settle_fall_mv"] == pytest.approx(fall_error * 1e3, abs=1e-6)


def test_no_long_hold(tmp_path):
    print("a record with the clock never stopped")
    data = wrdata.read(step_record(tmp_path, 0, 0, stops=()), COLUMNS)
    with pytest.raises(settling.MeasureError, match="no hold longer"):
        settling.settle(data)


def test_step_post(tmp_path):
    print("python3 -m nectar.step on a synthetic run folder")
    step_record(tmp_path, 0.2e-3, 0.45e-3)
    result = subprocess.run([sys.executable, "-m", "nectar.step"], capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_mv"]) == pytest.approx(0.45, abs=1e-3)
    assert float(figures["settle_rise_mv"]) == pytest.approx(0.2, abs=1e-3)
    assert float(figures["settle_fall_mv"]) == pytest.approx(0.45, abs=1e-3)
    assert figures["function_errors"] == "0"
    assert figures["codes_seen"] == "3"
    assert float(figures["edge_rms_ps"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["dac_margin_ns"]) == pytest.approx(3.125, abs=1e-3)
    assert float(figures["vg_min_v"]) == pytest.approx(0.45, abs=1e-6)
    assert "samples 8, 11 skipped" in result.stderr
