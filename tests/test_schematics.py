"""Drawn leaf netlists against their references."""

import random
from pathlib import Path

import pytest

from nectar.schematics import NetlistError, device_lines, differences, main, netgen_copy, symbol_defaults, top_cell

ROOT = Path(__file__).parent.parent
REFERENCES = Path(__file__).parent / "cases" / "schematics"


def opamp():
    return (REFERENCES / "opamp.spice").read_text()


def test_continuations_are_joined():
    print("a device split over three lines comes back as one line")
    text = "**.subckt leaf a b\nXR1 a\n+ b vss\n+ res W=1\n**.ends\n"
    assert device_lines(text) == ["XR1 a b vss res W=1"]


def test_order_and_comments_do_not_count():
    print("the opamp reference against itself in shuffled order, with its comments dropped")
    lines = [line for line in opamp().splitlines() if not line.startswith("*")]
    devices = []
    for line in lines:
        if line.startswith("+"):
            devices[-1].append(line)
        else:
            devices.append([line])
    random.Random(7).shuffle(devices)
    shuffled = "\n".join("\n".join(group) for group in devices)
    assert differences(opamp(), shuffled) == ([], [])


@pytest.mark.parametrize("old, new", [("XM5 xp vbnc sp vss", "XM5 xp vbnc sn vss"), ("XM6 xn vbnc sn vss", "XM6 xn vbnc sp vss")])
def test_moved_node_is_reported(old, new):
    print(f"one cascode source moved: {old} to {new}")
    drawn = opamp().replace(old, new)
    only_old, only_new = differences(opamp(), drawn)
    assert len(only_old) == 1 and len(only_new) == 1
    assert only_old[0].startswith(old) and only_new[0].startswith(new)


def test_swapped_resistor_ends_are_reported():
    print("resistor ends swapped, which netgen alone accepts")
    reference = (REFERENCES / "bias.spice").read_text()
    drawn = reference.replace("XRnd vss snd vss", "XRnd snd vss vss")
    only_old, only_new = differences(reference, drawn)
    assert only_old[0].startswith("XRnd vss snd") and only_new[0].startswith("XRnd snd vss")


def test_changed_size_is_reported():
    print("one width changed from 88 to 89")
    drawn = opamp().replace("L=1 W=88 nf=8", "L=1 W=89 nf=8")
    only_old, only_new = differences(opamp(), drawn)
    assert "W=88" in only_old[0] and "W=89" in only_new[0]


def test_lost_device_is_reported():
    print("the drawing lost one output capacitor")
    drawn = "\n".join(line for line in opamp().splitlines() if not line.startswith("XColn"))
    only_old, only_new = differences(opamp(), drawn)
    assert only_old[0].startswith("XColn") and only_new == []


def test_garbled_netlists_fail():
    print("a continuation with nothing before it, no devices, no cell line")
    with pytest.raises(NetlistError):
        device_lines("+ a b c\n")
    with pytest.raises(NetlistError):
        device_lines("**.subckt leaf a\n**.ends\n.end\n")
    with pytest.raises(NetlistError):
        top_cell("XR1 a b vss res\n")


def test_netgen_copy_has_a_real_cell():
    print("commented cell lines made real, with the switch's parameter defaults")
    defaults = symbol_defaults(ROOT / "xschem" / "boot_switch.sym")
    assert defaults == "wmain=48 nfmain=8 cside=21 u=4"
    copy = netgen_copy("**.subckt boot_switch a b\nXM1 b g a vss nfet W=wmain\n**.ends\n", defaults)
    assert copy.splitlines()[0] == ".subckt boot_switch a b wmain=48 nfmain=8 cside=21 u=4"
    assert copy.splitlines()[-1] == ".ends"
    assert symbol_defaults(ROOT / "xschem" / "nokit.sym") == ""


def test_missing_netlist_fails(tmp_path, capsys):
    print("a leaf with no drawn netlist fails the check")
    assert main(["opamp", "--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "FAIL" in capsys.readouterr().out
