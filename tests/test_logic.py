"""Logic testbench figures."""

import subprocess
import sys
from pathlib import Path

import pytest

from nectar.logic import LogicError, figure, run

CASES = Path(__file__).parent / "cases"
BENCH = (CASES / "logic_bench.log").read_text()


def test_figure_known():
    print("failures of a testbench log")
    assert figure(BENCH, "failures") == 3
    assert figure("reset: released at 20.300 ns\nunknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    BENCH.replace("failures = 3\n", ""),
    BENCH + "failures = 0\n",
    BENCH.replace("failures = 3", "failures = three"),
    BENCH.replace("failures = 3", "failures = -3"),
    BENCH.replace("failures = 3", "failures = 3.5"),
    BENCH.replace("failures = 3", "failures ="),
])
def test_figure_garbled(text):
    print("missing, repeated or garbled failure count")
    with pytest.raises(LogicError):
        figure(text, "failures")


def test_failed_tool(tmp_path):
    print("a tool that exits non-zero is an error")
    with pytest.raises(LogicError):
        run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(2)"], tmp_path / "tool.log", tmp_path)


def test_missing_model(tmp_path):
    print("a missing model fails the run and prints no failure count")
    result = subprocess.run([sys.executable, "-m", "nectar.logic", "--model", str(tmp_path / "none.sv"),
                             "--out", str(tmp_path / "work")],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "unknown_outputs = 0" in result.stdout
