"""Crossed-corner configuration from the sign-off configuration."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/smdac.toml")
CROSSINGS = Path("crossed/crossings.toml")
NAME = "smdac_crossed"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


class ConfigError(Exception):
    """A configuration that cannot be crossed."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such file")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def key(name):
    return name if BARE_KEY.match(name) else json.dumps(name)


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item, ensure_ascii=False)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key(name)} = {value(entry)}" for name, entry in item.items()) + "}"
    raise ConfigError(f"no TOML form for {item!r}")


def table_lines(data):
    return [f"{key(name)} = {value(entry)}" for name, entry in data.items()]


def dump(data, title):
    """TOML text of data: scalars first, then tables, then arrays of tables."""
    lines = [title]
    scalars = {name: entry for name, entry in data.items() if not isinstance(entry, dict) and not _is_array_of_tables(entry)}
    lines += table_lines(scalars)
    for name, entry in data.items():
        if isinstance(entry, dict):
            lines += ["", f"[{key(name)}]"] + table_lines(entry)
    for name, entry in data.items():
        if _is_array_of_tables(entry):
            for table in entry:
                lines += ["", f"[[{key(name)}]]"] + table_lines(table)
    text = "\n".join(lines) + "\n"

    # Read the text back, so a value that TOML would change is caught here
    if tomllib.loads(text) != data:
        raise ConfigError(f"{title}: TOML text does not read back as written")
    return text


def _is_array_of_tables(entry):
    return isinstance(entry, list) and entry and all(isinstance(table, dict) for table in entry)


def crossing_corners(crossings, locked_corners):
    """Corners of the crossings, each inside the supply and temperature range of the locked ones."""
    vdds = [corner["vdd"] for corner in locked_corners]
    temps = [corner["temp"] for corner in locked_corners]
    names = {corner["name"] for corner in locked_corners}
    corners = []
    for corner in crossings.get("corner", []):
        corner = dict(corner)
        name = corner.get("name", "?")
        if name in names or any(name == other["name"] for other in corners):
            raise ConfigError(f"corner {name} is named twice")
        if corner.get("process") not in PROCESSES:
            raise ConfigError(f"corner {name}: process {corner.get('process')!r} is not one of {', '.join(PROCESSES)}")
        if not min(vdds) <= corner.get("vdd", -1) <= max(vdds):
            raise ConfigError(f"corner {name}: vdd {corner.get('vdd')} outside {min(vdds)} to {max(vdds)} V")
        if not min(temps) <= corner.get("temp", -300) <= max(temps):
            raise ConfigError(f"corner {name}: temp {corner.get('temp')} outside {min(temps)} to {max(temps)} C")

        # Set vddd to the corner's supply, as every locked corner has it
        corner["params"] = {**corner.get("params", {}), "vddd": corner["vdd"]}
        corners.append(corner)
    if not corners:
        raise ConfigError(f"{CROSSINGS}: no corners")
    return corners


def crossed_rows(rows, benches, locked_names, crossing_names):
    """Rows judged by the crossed benches, with a row held at every locked corner held at every crossing."""
    kept = []
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        row = dict(row)
        if "corners" in row:
            if set(row["corners"]) != locked_names:
                raise ConfigError(f"row {row['name']} holds at {', '.join(row['corners'])} only, which no crossing matches")
            row["corners"] = list(crossing_names)
        kept.append(row)
    return kept


def generate(config_path=CONFIG, crossings_path=CROSSINGS, out=Path("crossed")):
    config_path = Path(config_path)
    out = Path(out)
    config = load(config_path)
    limits_path = Path(config.get("include", ""))
    limits = load(limits_path)
    crossings = load(crossings_path)
    benches = crossings.get("benches", [])

    # Pick the benches, corners and rows
    known = [bench["name"] for bench in config.get("bench", [])]
    missing = [bench for bench in benches if bench not in known]
    if not benches or missing:
        raise ConfigError(f"benches {missing or benches} are not in {config_path}")
    locked_corners = limits.get("corner", [])
    locked_names = {corner["name"] for corner in locked_corners}
    corners = crossing_corners(crossings, locked_corners)
    names = [corner["name"] for corner in corners]
    spec_rows = crossed_rows(limits.get("spec", []), benches, locked_names, names)
    own_rows = crossed_rows(config.get("spec", []), benches, locked_names, names)
    judged = {row["figure"].split(".")[0] for row in spec_rows + own_rows}
    if set(benches) - judged:
        raise ConfigError(f"benches {sorted(set(benches) - judged)} judge no row")

    # Replace the locked corners with the crossings
    sources = f"{config_path}, {limits_path} and {crossings_path}"
    title = f"# Generated by crossed/generate.py from {sources}; edit those, not this file"
    crossed_limits = {name: entry for name, entry in limits.items() if name not in ("corner", "spec")}
    crossed_limits["corner"] = corners
    crossed_limits["spec"] = spec_rows

    # Keep the cells, netlists and benches, and drop the faults
    limits_out = out / f"{NAME}.limits.toml"
    crossed_config = {"include": str(limits_out)}
    crossed_config.update({name: entry for name, entry in config.items() if name not in ("include", "bench", "spec", "fault")})
    crossed_config["bench"] = [bench for bench in config["bench"] if bench["name"] in benches]
    crossed_config["spec"] = own_rows

    # Write both files
    out.mkdir(parents=True, exist_ok=True)
    limits_out.write_text(dump(crossed_limits, title))
    config_out = out / f"{NAME}.toml"
    config_out.write_text(dump(crossed_config, title))
    print(f"crossed: {len(corners)} corners, {len(spec_rows)} rows of the specification, "
          f"{len(own_rows)} own rows, benches {' '.join(benches)}", file=sys.stderr)
    print(f"crossed: wrote {config_out} and {limits_out}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--crossings", default=str(CROSSINGS))
    parser.add_argument("--out", default="crossed")
    parser.add_argument("--list", choices=("benches", "corners"), help="print these names and write nothing")
    args = parser.parse_args(argv)
    try:
        if args.list:
            crossings = load(args.crossings)
            names = crossings.get("benches", []) if args.list == "benches" else [corner["name"] for corner in crossings.get("corner", [])]
            print(" ".join(names))
            return 0
        generate(args.config, args.crossings, args.out)
    except (ConfigError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossed: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
