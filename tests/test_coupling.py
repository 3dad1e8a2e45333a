"""Input-plate coupling check."""

from pathlib import Path

import pytest

from nectar.coupling import NetlistError, main, plate_coupling, value

CASES = Path(__file__).parent / "cases"


def test_values_and_suffixes():
    print("reading SPICE numbers with and without scale suffixes")
    assert value("2.9e-16") == pytest.approx(2.9e-16)
    assert value("0.29f") == pytest.approx(2.9e-16)
    assert value("0.29fF") == pytest.approx(2.9e-16)
    assert value("1.5p") == pytest.approx(1.5e-12)
    assert value("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        value("5.0e-1x7")


def test_just_under_on_both_sides():
    print("0.29 fF on each side, written in both node orders")
    totals = plate_coupling(CASES / "coupling_under.spice")
    assert totals["ap"] == pytest.approx(0.29)
    assert totals["an"] == pytest.approx(0.29)
    assert main([str(CASES / "coupling_under.spice")]) == 0


@pytest.mark.parametrize(
    "case, worst, other",
    [("coupling_over_ap.spice", "ap", "an"), ("coupling_over_an.spice", "an", "ap")],
)
def test_just_over_on_either_side(case, worst, other, capsys):
    print(f"0.31 fF on {worst}, 0.10 fF on {other}")
    totals = plate_coupling(CASES / case)
    assert totals[worst] == pytest.approx(0.31)
    assert totals[other] == pytest.approx(0.10)
    assert main([str(CASES / case)]) == 1
    assert f"FAIL: {worst} couples 0.310 fF" in capsys.readouterr().out


def test_parts_add_up():
    print("two parts of 0.16 fF on ap, one to vgp and one to the joined opamp input")
    totals = plate_coupling(CASES / "coupling_split.spice")
    assert totals["ap"] == pytest.approx(0.32)
    assert totals["an"] == pytest.approx(0.05)
    assert main([str(CASES / "coupling_split.spice")]) == 1


def test_limit_is_a_bound():
    print("the same netlist against a looser and a tighter limit")
    assert main([str(CASES / "coupling_split.spice"), "--limit", "0.33"]) == 0
    assert main([str(CASES / "coupling_under.spice"), "--limit", "0.28"]) == 1


@pytest.mark.parametrize(
    "case, message",
    [
        ("absent.spice", "no such file"),
        ("coupling_garbled.spice", "value is garbled"),
        ("coupling_no_an.spice", "no net an"),
        ("coupling_truncated.spice", "no .ends"),
    ],
    ids=["missing", "garbled", "no-net", "truncated"],
)
def test_bad_netlists_fail(case, message):
    print(f"expecting {message!r}")
    with pytest.raises(NetlistError, match=message):
        plate_coupling(CASES / case)
    assert main([str(CASES / case)]) == 1


def test_other_cell_fails():
    print("asking for a cell that the netlist does not hold")
    with pytest.raises(NetlistError, match="no subcircuit other"):
        plate_coupling(CASES / "coupling_under.spice", cell="other")
