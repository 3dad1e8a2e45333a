"""Start-up count of held samples."""

import os
import subprocess
import sys

import numpy as np
import pytest

from nectar import startup, wrdata
from stage_record import StageRecord

COLUMNS = ("voutp", "voutn", "vrefp", "vrefn", "ph", "psa", "vinp_src", "vinn_src")


def startup_record(tmp_path, held_settles, common_settles, periods=30, final=0.3, applied=0.3):
    """Held value and common mode reach their final values at the given sample counts after 1 us.

    The input ramps to the applied value over the first microsecond.
    """
    record = StageRecord(periods)
    record.applied = lambda t: applied * np.clip(np.asarray(t, dtype=float) / 1e-6, 0.0, 1.0)
    record.phases()
    first = int(np.argmax([record.hold_end(period) > 1e-6 for period in range(periods)]))
    for period in range(periods + 1):
        count = period - first + 1
        held = final if count >= held_settles else final + 0.05 / max(count, 1)
        record.output(period, held, 2 * held)
    path = record.write(tmp_path / "startup.dat", COLUMNS)

    # Common mode error until its own count, applied to both outputs
    data = wrdata.read(path, COLUMNS)
    holds = np.array([record.hold_end(period) for period in range(periods + 1)])
    settled_from = holds[first + common_settles - 1] - 50e-9 if first + common_settles <= periods else np.inf
    offset = np.where(data["time"] < settled_from, 0.03, 0.0)
    data["voutp"] = data["voutp"] + offset
    data["voutn"] = data["voutn"] + offset
    return data


@pytest.mark.parametrize("held_settles, common_settles, expected", [(4, 7, 7), (7, 4, 7), (1, 1, 1)])
def test_count(tmp_path, held_settles, common_settles, expected):
    print(f"held settles at sample {held_settles}, common mode at {common_settles}")
    assert startup.cycles(startup_record(tmp_path, held_settles, common_settles)) == expected


def test_never_settles(tmp_path):
    print("common mode still moving 6 mV a period when the record ends on the reference")
    data = startup_record(tmp_path, 3, 1)
    drift = 0.06e6 * (data["time"] - data["time"][-1])
    data["voutp"] = data["voutp"] + drift
    data["voutn"] = data["voutn"] + drift
    with pytest.raises(startup.MeasureError, match="not settled"):
        startup.cycles(data)


@pytest.mark.parametrize("shift", [0.009, -0.0095])
def test_static_common_offset(tmp_path, shift):
    print(f"common mode settled {shift * 1e3:+g} mV from the reference")
    data = startup_record(tmp_path, 3, 1)
    data["voutp"] = data["voutp"] + shift
    data["voutn"] = data["voutn"] + shift
    assert startup.cycles(data) == 3
    assert startup.offset(data) == pytest.approx(shift * 1e3, abs=0.01)


@pytest.mark.parametrize("shift", [0.03, -0.011])
def test_common_mode_away_from_reference(tmp_path, shift):
    print(f"common mode settled {shift * 1e3:+g} mV from the reference: no count, offset still read")
    data = startup_record(tmp_path, 3, 1)
    data["voutp"] = data["voutp"] + shift
    data["voutn"] = data["voutn"] + shift
    with pytest.raises(startup.MeasureError, match="common mode ends"):
        startup.cycles(data)
    assert startup.offset(data) == pytest.approx(shift * 1e3, abs=0.01)


@pytest.mark.parametrize("final, applied, accepted", [
    (0.309, 0.3, True), (0.291, 0.3, True), (0.312, 0.3, False), (0.288, 0.3, False), (-0.3, 0.3, False),
    (-0.205, -0.2, True), (0.3, -0.2, False), (-0.2, 0.3, False),
])
def test_held_against_applied_input(tmp_path, final, applied, accepted):
    print(f"held output settles at {final:+.3f} V with {applied:+.1f} V applied")
    data = startup_record(tmp_path, 3, 1, final=final, applied=applied)
    if accepted:
        assert startup.cycles(data) == 3
    else:
        with pytest.raises(startup.MeasureError, match="held output ends"):
            startup.cycles(data)


@pytest.mark.parametrize("voutp, voutn, message", [
    (1.8, 0.0, "held output ends"),
    (1.8, 1.8, "held output ends"),
    (0.0, 0.0, "held output ends"),
    (1.85, 1.55, "common mode ends"),
])
def test_railed_stage(tmp_path, voutp, voutn, message):
    print(f"outputs stuck at {voutp} V and {voutn} V from the first hold")
    data = startup_record(tmp_path, 1, 1)
    data["voutp"] = np.full_like(data["time"], voutp)
    data["voutn"] = np.full_like(data["time"], voutn)
    with pytest.raises(startup.MeasureError, match=message):
        startup.cycles(data)


def test_held_within_two_millivolts(tmp_path):
    print("a 2.5 mV step in sample 12 restarts the count")
    data = startup_record(tmp_path, 2, 1)
    record = StageRecord(30)
    step_time = record.hold_end(11) + 60e-9
    data["voutp"] = data["voutp"] + np.where(data["time"] > step_time, 0.00125, 0.0)
    data["voutn"] = data["voutn"] - np.where(data["time"] > step_time, 0.00125, 0.0)
    first = int(np.argmax([record.hold_end(period) > 1e-6 for period in range(30)]))
    assert startup.cycles(data) == 12 - first + 1


def test_startup_post(tmp_path):
    print("python3 -m nectar.startup on a synthetic run folder")
    record = StageRecord(30)
    record.applied = lambda t: np.full_like(np.asarray(t, dtype=float), 0.3)
    record.phases()
    for period in range(31):
        record.output(period, 0.3, 0.6)
    record.write(tmp_path / "startup.dat", COLUMNS)
    result = subprocess.run([sys.executable, "-m", "nectar.startup"], capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 0
    assert result.stdout == "startup_cycles = 1\ncm_offset_mv = 0.0000\n"


@pytest.mark.parametrize("damage", ["garbled", "railed", "no input"])
def test_startup_post_fails(tmp_path, damage):
    print(f"python3 -m nectar.startup on a {damage} record prints no figure")
    record = StageRecord(30)
    record.applied = lambda t: np.full_like(np.asarray(t, dtype=float), 0.3)
    record.phases()
    for period in range(31):
        record.output(period, 1.8 if damage == "railed" else 0.3, 0.6)
    path = record.write(tmp_path / "startup.dat", COLUMNS[:6] if damage == "no input" else COLUMNS)
    if damage == "garbled":
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "nectar.startup"], capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    expected = {"garbled": "garbled", "railed": "held output ends", "no input": "missing column(s) vinp_src, vinn_src"}
    assert expected[damage] in result.stderr
