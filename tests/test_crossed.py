"""Crossed-corner table."""

from pathlib import Path

import pytest

from nectar import crossed

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "tests" / "cases" / "crossed" / "crossed.toml"
HEADER = "row,where,value,unit,netlist\n"

# Figures met at both corners, as bench, row, unit and values by corner
MET = [
    ("step", "settle", "mV", {"hot": 0.5, "cold": 0.7}),
    ("loop", "pm", "deg", {"hot": 65, "cold": 70}),
    ("noise", "noise_stretch", "uV", {"hot": 140, "cold": 145}),
    ("threshold", "threshold", "mV", {"hot": [10, 20, 30], "cold": [12, 22, 32]}),
    ("startup", "offset", "mV", {"hot": -3, "cold": 4}),
]


def write_runs(folder, changes=None):
    """One values.csv for each bench and corner, with the changed rows' values."""
    changes = changes or {}
    for bench, row, unit, values in MET:
        for corner in ("hot", "cold"):
            value = changes.get((row, corner), values[corner])
            path = folder / f"{bench}.{corner}" / "spec" / "values.csv"
            path.parent.mkdir(parents=True, exist_ok=True)
            text = HEADER
            if isinstance(value, list):
                text += "".join(f"{row},{corner} sample {number},{sample},{unit},schematic\n" for number, sample in enumerate(value, 1))
            elif value is not None:
                text += f"{row},{corner},{value},{unit},schematic\n"
            path.write_text(text)
    return folder


def table_row(table, label):
    lines = [line for line in table.splitlines() if line.startswith(f"| {label} |")]
    assert len(lines) == 1, f"no single row {label!r} in\n{table}"
    return lines[0]


def test_known_table(tmp_path):
    print("every figure met at both corners")
    table, failed = crossed.build(CONFIG, write_runs(tmp_path), ROOT)
    assert failed == 0
    assert "| Figure | Limit | hot | cold |" in table
    assert table_row(table, "Settling error") == "| Settling error | at most 1 mV | 0.5 | 0.7 |"
    assert table_row(table, "Phase margin") == "| Phase margin | at least 60 deg | 65 | 70 |"
    assert table_row(table, "Noise, stretch goal") == "| Noise, stretch goal | at most 150 uV (stretch) | 140 | 145 |"
    assert table_row(table, "Threshold error, worst of 3 samples") == "| Threshold error, worst of 3 samples | at most 50 mV | 30 | 32 |"
    assert table_row(table, "Common-mode offset") == "| Common-mode offset | -10 to 10 mV | -3 | 4 |"
    assert table_row(table, "hot") == "| hot | ss | 1.71 | 85 | low, low |"
    assert table_row(table, "cold") == "| cold | fs | 1.71 | -40 | nominal |"
    assert "Every binding row is met" in table


@pytest.mark.parametrize("corner, other", [("hot", "cold"), ("cold", "hot")])
def test_miss_at_either_corner(tmp_path, corner, other):
    print(f"settling error 2.0 mV at {corner} only, against at most 1 mV")
    table, failed = crossed.build(CONFIG, write_runs(tmp_path, {("settle", corner): 2.0}), ROOT)
    cells = table_row(table, "Settling error").split(" | ")
    marked = {"hot": cells[2], "cold": cells[3].rstrip(" |")}
    assert marked[corner] == "**2 missed**"
    assert "missed" not in marked[other]
    assert failed == 1
    assert f"- settle at {corner}: 2 against at most 1 mV" in table


@pytest.mark.parametrize("pm", [59, 59.9])
def test_minimum_missed(tmp_path, pm):
    print(f"phase margin {pm} deg against at least 60")
    table, failed = crossed.build(CONFIG, write_runs(tmp_path, {("pm", "cold"): pm}), ROOT)
    assert table_row(table, "Phase margin") == f"| Phase margin | at least 60 deg | 65 | **{pm:g} missed** |"
    assert failed == 1


@pytest.mark.parametrize("samples", [[60, 10, 20], [10, 20, 60], [10, 60, 20]])
def test_worst_sample_in_any_order(tmp_path, samples):
    print(f"threshold samples {samples} at hot, limit 50 mV")
    table, failed = crossed.build(CONFIG, write_runs(tmp_path, {("threshold", "hot"): samples}), ROOT)
    assert table_row(table, "Threshold error, worst of 3 samples") == "| Threshold error, worst of 3 samples | at most 50 mV | **60 missed** | 32 |"
    assert failed == 1


@pytest.mark.parametrize("offsets, expected", [((-11, 4), "**-11 missed** | 4"), ((-3, 11), "-3 | **11 missed**"), ((-9.5, 9.5), "-9.5 | 9.5")])
def test_two_sided_limit(tmp_path, offsets, expected):
    print(f"offsets {offsets} mV against -10 to 10 mV")
    changes = {("offset", "hot"): offsets[0], ("offset", "cold"): offsets[1]}
    table, failed = crossed.build(CONFIG, write_runs(tmp_path, changes), ROOT)
    assert table_row(table, "Common-mode offset") == f"| Common-mode offset | -10 to 10 mV | {expected} |"
    assert failed == (0 if "missed" not in expected else 1)


def test_worst_of_two_sided_samples():
    print("samples -8 and +9.5 against -10 to 10: +9.5 is nearer its limit, in both orders")
    row = {"name": "offset", "min": -10, "max": 10, "samples": 2}
    assert crossed.judge(row, "hot", [("hot sample 1", -8), ("hot sample 2", 9.5)]) == (9.5, False, None)
    assert crossed.judge(row, "hot", [("hot sample 1", 9.5), ("hot sample 2", -8)]) == (9.5, False, None)
    assert crossed.judge(row, "hot", [("hot sample 1", -10.5), ("hot sample 2", 9.5)]) == (-10.5, True, None)


def test_stretch_miss_is_marked_and_does_not_fail(tmp_path):
    print("noise 180 uV against the 150 uV stretch goal")
    table, failed = crossed.build(CONFIG, write_runs(tmp_path, {("noise_stretch", "hot"): 180}), ROOT)
    assert table_row(table, "Noise, stretch goal") == "| Noise, stretch goal | at most 150 uV (stretch) | **180 missed** | 145 |"
    assert failed == 0


def test_no_figure_fails(tmp_path):
    print("loop run at cold wrote its report without the pm row")
    table, failed = crossed.build(CONFIG, write_runs(tmp_path, {("pm", "cold"): None}), ROOT)
    assert table_row(table, "Phase margin") == "| Phase margin | at least 60 deg | 65 | **no figure** |"
    assert failed == 1
    assert "- pm at cold: no figure" in table


def test_missing_sample_fails(tmp_path):
    print("threshold run at cold gave two of its three samples")
    table, failed = crossed.build(CONFIG, write_runs(tmp_path, {("threshold", "cold"): [12, 22]}), ROOT)
    assert table_row(table, "Threshold error, worst of 3 samples").endswith("| 30 | **2 of 3 samples** |")
    assert failed == 1


def test_missing_report_fails(tmp_path):
    print("the step run at hot left no values.csv")
    runs = write_runs(tmp_path)
    (runs / "step.hot" / "spec" / "values.csv").unlink()
    table, failed = crossed.build(CONFIG, runs, ROOT)
    assert table_row(table, "Settling error") == "| Settling error | at most 1 mV | **unreadable report** | 0.7 |"
    assert failed == 1
    assert "no such file" in table
    assert crossed.main([str(CONFIG), str(runs), "--root", str(ROOT)]) == 1


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "header"),
        ("row;where;value;unit;netlist\nsettle;cold;0.7;mV;schematic\n", "header"),
        (HEADER + "settle,cold,0.7x,mV,schematic\n", "no number"),
        (HEADER + "settle,cold,nan,mV,schematic\n", "is nan"),
        (HEADER + "settle,cold,0.7,mV\n", "4 fields"),
    ],
)
def test_garbled_report_fails(tmp_path, text, message):
    print(f"garbled values.csv, expecting {message!r}")
    runs = write_runs(tmp_path)
    (runs / "step.cold" / "spec" / "values.csv").write_text(text)
    with pytest.raises(crossed.ReportError, match=message):
        crossed.read_report(runs / "step.cold" / "spec" / "values.csv")
    table, failed = crossed.build(CONFIG, runs, ROOT)
    assert table_row(table, "Settling error") == "| Settling error | at most 1 mV | 0.5 | **unreadable report** |"
    assert failed == 1


def test_main_writes_table(tmp_path, capsys):
    print("main on a good set of runs writes the table and exits 0")
    capsys.readouterr()
    out = tmp_path / "table.md"
    assert crossed.main([str(CONFIG), str(write_runs(tmp_path / "runs")), "--out", str(out), "--root", str(ROOT)]) == 0
    assert out.read_text() == capsys.readouterr().out
    assert table_row(out.read_text(), "Phase margin") == "| Phase margin | at least 60 deg | 65 | 70 |"


def test_missing_config_fails(tmp_path):
    print("configuration that does not exist")
    assert crossed.main([str(tmp_path / "nothing.toml"), str(tmp_path)]) == 1
