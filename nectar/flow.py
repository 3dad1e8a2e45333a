"""Phase generator through the OpenROAD flow on sky130hd."""

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

from .post import last_lines, progress, run_logged

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "phase_gen"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


def drc_count(report):
    """Violations listed in a detailed-route DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", report, re.MULTILINE))


ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def route_metrics(text):
    """DRC errors and antenna-violating nets after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    counts = []
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics give no count for {key} ({value!r})")
        counts.append(value)
    return tuple(counts)


def worst_slack(text, kind):
    """The one 'worst slack max|min X' of an OpenSTA log, in ns."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{len(values)} 'worst slack {kind}' lines")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"'worst slack {kind} {values[0]}' is not a number") from None
    if value != value or abs(value) > 1e6:
        raise FlowError(f"'worst slack {kind} {values[0]}' is no slack")
    return value


def worst(values):
    """Worst slack over the corners, from a dict of corner to slack."""
    if not values:
        raise FlowError("no corner was timed")
    return min(values.values())


def tool(command, log, environment=None):
    """Run one tool, keep its output in log, and return it with the CPU seconds."""
    code, text, cpu = run_logged(command, log, environment=environment)
    if code != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {code}, see {log}:\n{last_lines(text)}")
    return text, cpu


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]


def flow(work):
    """Run the flow in work and return its route violations and the worst slacks."""
    base = make_command(work)
    cpu_total = 0.0

    # Start from an empty work folder
    for part in ("logs", "objects", "reports", "results", "home"):
        shutil.rmtree(work / part, ignore_errors=True)

    # Give the tools an empty home of their own, so no personal setting reaches the run
    home = work / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home))

    progress(f"flow: synthesis to routing in {work}")
    _, cpu = tool(base, work / "flow.log", environment)
    cpu_total += cpu
    progress(f"flow: done in {cpu / 60:.1f} CPU minutes")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    needed = [results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt",
              logs / "5_2_route.json"]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # Route violations from the report and the metrics, which must agree
    listed = drc_count(reports.joinpath("5_route_drc.rpt").read_text(errors="replace"))
    drc, antenna = route_metrics(logs.joinpath("5_2_route.json").read_text(errors="replace"))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the route metrics {drc}")
    progress(f"flow: {drc} DRC violations and {antenna} antenna-violating nets after routing")

    # Time each corner in its own session
    setup = {}
    hold = {}
    for corner in CORNERS:
        variable = f"{corner.upper()}_LIB_FILES"
        printed, _ = tool(base + [f"print-{variable}"], work / f"print_{corner}.log", environment)
        found = re.findall(rf"^{variable}\s*[:=]\s*(.+)$", printed, re.MULTILINE)
        libraries = found[0].split() if found else []
        if len(libraries) != 1 or not Path(libraries[0]).is_file():
            raise FlowError(f"{variable} is not one Liberty file: {found}")
        timing = dict(environment, TIMING_LIBERTY=libraries[0], TIMING_ODB=str(results / "6_final.odb"),
                      TIMING_SDC=str(SDC), TIMING_SPEF=str(results / "6_final.spef"))
        text, cpu = tool(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)],
                         work / f"timing_{corner}.log", timing)
        cpu_total += cpu
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        progress(f"flow: {corner} corner ({Path(libraries[0]).name}), setup slack {setup[corner]:.3f} ns, "
                 f"hold slack {hold[corner]:.3f} ns")

    progress(f"flow: {cpu_total / 60:.1f} CPU minutes in all")
    return drc + antenna, worst(setup), worst(hold)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)

    work = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        violations, setup, hold = flow(work)
    except (FlowError, OSError) as error:
        progress(f"flow: error: {error}")
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
