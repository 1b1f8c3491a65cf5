import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "pixel_sequencer.sdc"
TIMING = FLOW / "timing.tcl"
THREADS = 2
CORNERS = ("slow", "fast")
WORK_FOLDERS = ("logs", "objects", "reports", "results")
CORNER_NAMES = ("period_ns", "setup_slack_ns", "hold_slack_ns", "derate_late_pct", "derate_early_pct")
FIGURES = (
    "route_violations",
    "period_ns",
    "derate_pct",
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LARGEST_TIME_NS = 1e6  # OpenSTA reports an unconstrained design as a huge slack


class FlowError(RuntimeError):
    pass


# READING REPORTS

def route_violations(metrics_text, report_text):
    """DRC errors and antenna nets left by the detailed router."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics hold no count under {key}")
        counts[key] = value

    # The router's report lists one 'violation type:' entry for each error, and must agree.
    listed = len(re.findall(r"(?m)^violation type:", report_text))
    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"route report lists {listed} errors, metrics count {counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def corner_figures(text):
    """The figures that timing.tcl prints at one corner."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+) = (\S+)\s*", line)
        if not match or match[1] not in CORNER_NAMES:
            continue
        if match[1] in found:
            raise FlowError(f"{match[1]} is printed twice")
        if not re.fullmatch(NUMBER, match[2]):
            raise FlowError(f"{match[1]} is not a number: {match[2]!r}")
        value = float(match[2])
        if not math.isfinite(value) or abs(value) >= LARGEST_TIME_NS:
            raise FlowError(f"{match[1]} = {match[2]} is no timed figure")
        found[match[1]] = value
    missing = [name for name in CORNER_NAMES if name not in found]
    if missing:
        raise FlowError(f"timing printed no {', '.join(missing)}")
    return found


def figures(violations, corners):
    """The seven figures from the route count and the slow and fast corners' timing."""
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no timing at {', '.join(missing)}")
    periods = {corners[corner]["period_ns"] for corner in CORNERS}
    if len(periods) != 1:
        raise FlowError(f"the corners time different periods: {sorted(periods)}")
    derate = min(min(corners[corner]["derate_late_pct"], corners[corner]["derate_early_pct"]) for corner in CORNERS)
    result = {"route_violations": violations, "period_ns": periods.pop(), "derate_pct": derate}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    return result


def flow_variables(text, names):
    """Values from the flow's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return found


# RUNNING THE FLOW

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return home


def make(work, targets, log=None):
    # The flow runs from its work folder, so that nothing it leaves behind lands in FLOW_HOME.
    home = flow_home()
    command = [
        "make", "-f", f"{home}/Makefile", "--no-print-directory", f"FLOW_HOME={home}",
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets,
    ]
    if log is None:
        done = subprocess.run(command, capture_output=True, text=True, cwd=work)
        if done.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed: {done.stderr.strip()[-2000:]}")
        return done.stdout
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=work)
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}), see {log}")
    return None


def corner_timing(work, corner, library, odb, spef):
    log = work / f"timing_{corner}.log"
    environment = dict(os.environ, TIMING_ODB=str(odb), TIMING_SPEF=str(spef), TIMING_LIB=library, TIMING_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(TIMING)]
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=work)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} failed (exit {done.returncode}), see {log}")
    return corner_figures(done.stdout)


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for folder in WORK_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    make(work, ["finish"], log=work / "flow.log")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(make(work, [f"print-{name}" for name in names]), names)
    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])

    try:
        violations = route_violations((logs / "5_2_route.json").read_text(), (reports / "5_route_drc.rpt").read_text())
    except OSError as error:
        raise FlowError(f"can't read the router's results: {error}") from None

    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    corners = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES must name one Liberty file, not {libraries}")
        corners[corner] = corner_timing(work, corner, libraries[0], odb, spef)
    return figures(violations, corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The sequencer through the stock OpenROAD flow, slow and fast corners")
    parser.add_argument("--work", type=pathlib.Path, help="the flow's work folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    arguments = parser.parse_args(argv)
    work = arguments.work
    if work is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = pathlib.Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    try:
        result = run(work.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
