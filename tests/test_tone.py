"""Tone post on a synthetic coherent record."""

import os
import subprocess
import sys

import numpy as np
import pytest

from stage_record import PERIOD, StageRecord

FREQUENCY = 9.21875e6
AMPLITUDE = 0.89125


def tone_record(tmp_path, cubic=0.0, residue_fault=None):
    """75 periods of a sampled tone; the held value has a cubic term."""
    record = StageRecord(75)
    record.applied = lambda t: AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * np.asarray(t, dtype=float))
    record.phases()
    for period in range(75):
        record.extra_times.append(record.sampling(period))
        applied = float(record.applied(record.sampling(period)))
        held = applied + cubic * applied ** 3
        if residue_fault is not None and period == residue_fault:
            record.output(period, held, 2 * held - (1 if held > 0.25 else -1 if held < -0.25 else 0) + 0.003)
            record.code(period, 1 if held > 0.25 else -1 if held < -0.25 else 0)
        else:
            record.ideal_sample(period, held)
    return record.write(tmp_path / "tone.dat")


def run_tone(folder):
    result = subprocess.run([sys.executable, "-m", "nectar.tone"], capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(folder)})
    print(result.stderr)
    assert result.returncode == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_third_harmonic(tmp_path):
    cubic = -0.004
    print(f"held = v + {cubic} v^3 at -1 dBFS")
    tone_record(tmp_path, cubic)
    figures = run_tone(tmp_path)

    # Third harmonic against the fundamental of the cubic
    third = abs(cubic) * AMPLITUDE ** 2 / 4
    expected = -20 * np.log10(third / (1 + 3 * cubic * AMPLITUDE ** 2 / 4))
    assert figures["sfdr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["function_errors"] == 0
    assert figures["edge_rms_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["dac_margin_ns"] == pytest.approx(3.125, abs=1e-3)
    assert (tmp_path / "spectrum.png").stat().st_size > 1000


def test_residue_error_in_record(tmp_path):
    print("residue 3 mV off in sample 40, inside the record")
    tone_record(tmp_path, residue_fault=40)
    assert run_tone(tmp_path)["function_errors"] == 1


def test_residue_error_before_record(tmp_path):
    print("residue 3 mV off in sample 5, before the record")
    tone_record(tmp_path, residue_fault=5)
    assert run_tone(tmp_path)["function_errors"] == 0


def test_record_too_short(tmp_path):
    print("a record of 60 periods")
    record = StageRecord(60)
    record.phases()
    for period in range(60):
        record.ideal_sample(period, 0.1)
    record.write(tmp_path / "tone.dat")
    result = subprocess.run([sys.executable, "-m", "nectar.tone"], capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and result.stdout == ""
    assert "need 74" in result.stderr
