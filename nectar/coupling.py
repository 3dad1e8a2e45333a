"""Input-plate coupling to the virtual grounds."""

import argparse
import re
import sys
from pathlib import Path

# The opamp inputs join vgp and vgn one level up, so their coupling counts as well.
PLATES = ("ap", "an")
GROUNDS = ("vgp", "vgn", "opinp", "opinn")
LIMIT_FF = 0.3

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    """A netlist that cannot be checked."""


def value(word):
    """A SPICE number with an optional scale suffix, in farads."""
    match = NUMBER.match(word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def lines_of(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def couplings(path, cell="smdac_core"):
    """Capacitors of the cell as {(net, net): farads}, with every net name the cell uses."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    body = None
    nets = set()
    found = {}
    for line in lines_of(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            if words[1] == cell:
                body = []
                nets.update(words[2:])
            continue
        if body is None:
            continue
        if keyword == ".ends":
            break
        body.append(line)
    else:
        if body is None:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends (truncated)")

    for line in body:
        words = line.split()
        if words[0][0] in "xXmM":
            nets.update(word for word in words[1:] if "=" not in word)
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}: capacitor line is short: {line[:80]!r}")
        try:
            farads = value(words[3])
        except ValueError:
            raise NetlistError(f"{path}: capacitor value is garbled: {line[:80]!r}") from None
        if farads < 0:
            raise NetlistError(f"{path}: negative capacitance: {line[:80]!r}")
        pair = tuple(sorted(words[1:3]))
        found[pair] = found.get(pair, 0.0) + farads
        nets.update(pair)
    return found, nets


def plate_coupling(path, plates=PLATES, grounds=GROUNDS, cell="smdac_core"):
    """Total coupling in fF from each input plate to all virtual-ground nets."""
    found, nets = couplings(path, cell)
    missing = [net for net in (*plates, "vgp", "vgn") if net not in nets]
    if missing:
        raise NetlistError(f"{path}: no net {', '.join(missing)} in {cell}")
    totals = {}
    for plate in plates:
        totals[plate] = sum(farads for (first, second), farads in found.items()
                            if plate in (first, second) and ({first, second} - {plate}) & set(grounds)) * 1e15
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail when an input plate couples to the virtual grounds.")
    parser.add_argument("netlist", help="extracted netlist of the core")
    parser.add_argument("--cell", default="smdac_core")
    parser.add_argument("--limit", type=float, default=LIMIT_FF, help="most coupling per side, fF")
    args = parser.parse_args(argv)

    print(f"coupling: reading {args.netlist}")
    try:
        totals = plate_coupling(args.netlist, cell=args.cell)
    except NetlistError as problem:
        print(f"coupling: FAIL: {problem}")
        return 1
    for plate, femtofarads in totals.items():
        print(f"coupling_{plate}_ff = {femtofarads:.4f}")
    worst = max(totals, key=totals.get)
    print(f"coupling_worst_ff = {totals[worst]:.4f}")
    if totals[worst] > args.limit:
        print(f"coupling: FAIL: {worst} couples {totals[worst]:.3f} fF to the virtual grounds, limit {args.limit} fF")
        return 1
    print(f"coupling: pass, worst side {worst} at {totals[worst]:.3f} fF against {args.limit} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
