"""Stage model in Icarus: parameter file handling and an ideal stage."""

import subprocess

import numpy as np
import pytest

from nectar import backend

CASES = "tests/cases/model"
SOURCES = ["model/smdac_model.sv"]
BENCH = ["model/model_bench.sv", "model/smdac_model.sv", "rtl/phase_gen.sv"]


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    binary = tmp_path_factory.mktemp("probe") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"{CASES}/model_probe.sv", *SOURCES], check=True)
    return binary


def run(binary, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    return done.stdout + done.stderr


def test_parameters_from_file(probe):
    print("complete parameter file")
    output = run(probe, f"+params={CASES}/params_complete.txt")
    assert "FATAL" not in output
    line = next(line for line in output.splitlines() if line.startswith("probe:"))
    assert [float(word) for word in line.split()[2::2]] == pytest.approx([1.99965e-12, 1.08192e8, 1.10128e8, 1], rel=1e-3)


def test_defaults_without_file(probe):
    print("no parameter file: nominal values")
    output = run(probe)
    assert "FATAL" not in output and "p2_residue 1.07e+08 slew 1.1e+08" in output


@pytest.mark.parametrize("name, message", [
    ("params_missing.txt", "misses parameters"),
    ("params_unknown.txt", "unknown parameter slew_rate"),
    ("params_garbled.txt", "unreadable line"),
    ("params_twice.txt", "given twice"),
    ("no_such_file.txt", "cannot open parameter file"),
])
def test_bad_parameter_file_stops(probe, name, message):
    print(f"parameter file {name}")
    output = run(probe, f"+params={CASES}/{name}")
    assert "FATAL" in output and message in output
    assert "probe:" not in output


def test_ideal_stage(tmp_path):
    print("ideal parameters: held values at full scale, residues 2 v - D Vref")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *BENCH], check=True)
    record_path = tmp_path / "record.dat"
    output = run(binary, f"+params={CASES}/params_ideal.txt", f"+out={record_path}", "+samples=8", "+warmup=0",
                 "+tone_bin=3")
    assert "FATAL" not in output
    record = backend.read(record_path)
    assert record.held[:3] == pytest.approx([1, -1, 1], abs=1e-4)
    assert record.nominal[1:3] == pytest.approx(record.final[1:3], abs=1e-4)
    assert record.stretched.tolist()[:4] == [0, 1, 1, 0]
    expected = 2 * record.held - record.decision
    assert np.abs(record.residue - expected).max() < 1e-4
    tone = record.held[3:]
    assert np.all(record.decision[3:] == np.where(tone > 0.25, 1, np.where(tone < -0.25, -1, 0)))
