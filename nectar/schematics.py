"""Drawn leaf netlists against their references."""

import argparse
import os
import re
import sys
from pathlib import Path

from .post import run_logged

MATCH = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."


class NetlistError(Exception):
    """A netlist that cannot be compared."""


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def device_lines(text):
    """Sorted instance lines, with runs of blanks made single."""
    devices = []
    for line in logical_lines(text):
        if not line or line.startswith(("*", ".")):
            continue
        devices.append(" ".join(line.split()))
    if not devices:
        raise NetlistError("no device lines")
    return sorted(devices)


def top_cell(text):
    """Name of the drawing's own cell, from xschem's commented .subckt line."""
    match = re.search(r"^\*\*\.subckt (\S+)", text, re.M)
    if not match:
        raise NetlistError("no **.subckt line")
    return match[1]


def symbol_defaults(symbol):
    """Parameter defaults from a symbol's template, without the instance name."""
    if not symbol.exists():
        return ""
    match = re.search(r'template="([^"]*)"', symbol.read_text())
    if not match:
        return ""
    return " ".join(word for word in match[1].split() if not word.startswith("name="))


def netgen_copy(text, defaults):
    """The netlist with its own cell made a real subcircuit for netgen."""
    text = re.sub(r"^\*\*\.subckt (.*)$", lambda m: f".subckt {m[1]} {defaults}".rstrip(), text, count=1, flags=re.M)
    return re.sub(r"^\*\*\.ends", ".ends", text, count=1, flags=re.M)


def differences(reference, drawn):
    """Device lines found in only one of the two netlists."""
    old, new = device_lines(reference), device_lines(drawn)
    only_old = [line for line in old if line not in new]
    only_new = [line for line in new if line not in old]
    if len(old) != len(new) and not (only_old or only_new):
        only_old = ["(device count differs)"]
    return only_old, only_new


def netgen(reference, drawn, cell, work, setup):
    """netgen's LVS of the two netlists; returns its report."""
    work.mkdir(parents=True, exist_ok=True)
    defaults = symbol_defaults(Path("xschem") / f"{cell}.sym")
    old, new = work / f"{cell}.reference.spice", work / f"{cell}.drawn.spice"
    old.write_text(netgen_copy(reference, defaults))
    new.write_text(netgen_copy(drawn, defaults))
    report = work / f"{cell}.lvs.txt"
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"{old.name} {cell}", f"{new.name} {cell}", str(setup), report.name]
    code, _, _ = run_logged(command, work / f"{cell}.netgen.log", work)
    if code != 0 or not report.exists():
        raise NetlistError(f"netgen failed, see {work / (cell + '.netgen.log')}")
    return report.read_text()


def check(name, references, netlists, work, setup):
    """True when the drawn netlist of one leaf equals its reference."""
    reference = (references / f"{name}.spice").read_text()
    drawn = (netlists / f"{name}.spice").read_text()
    cell = top_cell(drawn)
    if cell != top_cell(reference):
        print(f"{name}: cell {cell} against {top_cell(reference)}")
        return False

    # compare device lines
    only_old, only_new = differences(reference, drawn)
    for line in only_old:
        print(f"{name}: only in the reference: {line}")
    for line in only_new:
        print(f"{name}: only in the drawing: {line}")

    # compare with netgen
    report = netgen(reference, drawn, cell, work, setup)
    matched = MATCH in report and PROPERTY_ERRORS not in report
    if not matched:
        print(f"{name}: netgen finds no unique match with properties, see {work / (cell + '.lvs.txt')}")

    passed = matched and not only_old and not only_new
    count = len(device_lines(drawn))
    print(f"{name}: {'match' if passed else 'DIFFERENT'} ({count} devices, netgen {'unique match' if matched else 'mismatch'})")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="+", help="leaf names")
    parser.add_argument("--references", type=Path, default=Path("tests/cases/schematics"))
    parser.add_argument("--netlists", type=Path, default=Path("build/xschem"))
    parser.add_argument("--work", type=Path, default=Path("build/schematic_check"))
    args = parser.parse_args(argv)

    setup = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    if not setup.exists():
        print(f"schematic check: no netgen setup at {setup}")
        return 1

    failed = []
    for name in args.names:
        try:
            if not check(name, args.references, args.netlists, args.work.resolve(), setup):
                failed.append(name)
        except (NetlistError, OSError) as error:
            print(f"{name}: cannot compare ({error})")
            failed.append(name)
    if failed:
        print(f"schematic check: FAIL ({' '.join(failed)})")
        return 1
    print(f"schematic check: PASS ({len(args.names)} leaves)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
