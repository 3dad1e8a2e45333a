"""Logic testbench and reset test of the phase generator."""

import argparse
import os
import re
import sys
from pathlib import Path

from .post import last_lines, progress, run_logged

ROOT = Path(__file__).resolve().parent.parent
PHASE_GEN = ROOT / "rtl" / "phase_gen.sv"
MODEL = ROOT / "model" / "smdac_model.sv"
BENCH = ROOT / "tb" / "logic_bench.sv"
RESET_TEST = ROOT / "tb" / "reset_test.sv"
SEED = 1


class LogicError(Exception):
    pass


def figure(text, name):
    """The one integer that text prints as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise LogicError(f"no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{name} = N' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, log, folder):
    """Run one tool step, keep its output in log, and return the output."""
    code, text, cpu = run_logged(command, log, folder)
    progress(f"logic: {Path(command[0]).name} done in {cpu:.1f} s CPU")
    if code != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {code}, see {log}:\n{last_lines(text)}")
    return text


def logic_bench(folder, model):
    """Failures of the Verilator testbench with the stage model."""
    for source in (PHASE_GEN, model, BENCH):
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    progress(f"logic: Verilator testbench with {model}")
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
         "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         "--top-module", "logic_bench", "--Mdir", str(build), "-o", "logic_bench",
         str(BENCH), str(PHASE_GEN), str(model)],
        folder / "verilator_build.log", folder)
    text = run([str(build / "logic_bench"), f"+verilator+seed+{SEED}", "+verilator+rand+reset+2"],
               folder / "logic_bench.log", folder)
    return figure(text, "failures")


def reset_test(folder):
    """Outputs of the phase generator that Icarus finds unknown after reset."""
    for source in (PHASE_GEN, RESET_TEST):
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    progress("logic: Icarus reset test")
    compiled = folder / "reset_test.vvp"
    run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(compiled), str(RESET_TEST), str(PHASE_GEN)],
        folder / "iverilog.log", folder)
    text = run(["vvp", "-n", str(compiled)], folder / "reset_test.log", folder)
    return figure(text, "unknown_outputs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help="stage model source")
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Run both, so one broken tool still leaves the other's figure
    figures = {}
    broken = False
    for name, step in (("failures", lambda: logic_bench(folder, args.model.resolve())),
                       ("unknown_outputs", lambda: reset_test(folder))):
        try:
            figures[name] = step()
        except (LogicError, OSError) as error:
            progress(f"logic: error: {error}")
            broken = True
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
