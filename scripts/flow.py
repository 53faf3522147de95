#!/usr/bin/env python3
"""null_search through the stock ORFS flow on ihp-sg13g2, then its worst slacks and route violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "null_search.sdc"
STA = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


# report parsing

def worst_slacks(text, source):
    """Setup and hold slack in ns from one corner's report_worst_slack -max and -min lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{source}: unreadable slack line: {line.strip()}")
        kind, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{source}: unreadable slack line: {line.strip()}") from None
        # OpenSTA gives INF where no path is constrained
        if not math.isfinite(value):
            raise FlowError(f"{source}: no constrained path for {kind} slack ({word})")
        if kind in found:
            raise FlowError(f"{source}: two {kind} slack lines")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{source}: no worst {kind} slack line")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Worst setup and hold slack over the corners, each with the corner that gives it."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup_corner = min(slacks, key=lambda corner: slacks[corner][0])
    hold_corner = min(slacks, key=lambda corner: slacks[corner][1])
    return slacks[setup_corner][0], setup_corner, slacks[hold_corner][1], hold_corner


def drc_report_count(text, source):
    """Violations in the detailed router's DRC report, which is empty when there are none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith("\t") and count:
            continue
        elif line.strip():
            raise FlowError(f"{source}:{number}: not a line of a DRC report: {line.strip()}")
    return count


def route_metric(text, source):
    """Violations left by detailed routing, from the flow's metrics of that step."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{source}: {key} is {value!r}, not a count")
    return value


def route_violations(metrics_path, report_path):
    """The router's own count, which its report must agree with."""
    metric = route_metric(read_text(metrics_path), metrics_path)
    listed = drc_report_count(read_text(report_path), report_path)
    if metric != listed:
        raise FlowError(f"{metrics_path} counts {metric} violations and {report_path} lists {listed}")
    return metric


# running

def make_variables(work, names):
    command = ["make", "-s", "-f", f"{flow_home()}/Makefile", f"DESIGN_CONFIG={CONFIG}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make could not print the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow has no {name}")
    return values


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    return home


def run_flow(work):
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    # Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home()}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow stopped with exit code {status}, see {work / 'flow.log'}")


def time_corner(work, corner, liberty, results):
    environment = dict(
        os.environ,
        FLOW_LIBERTY=liberty,
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(SDC),
    )
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")
    log_path = work / f"sta_{corner}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
            cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
        ).returncode
    if status:
        raise FlowError(f"openroad stopped with exit code {status} at the {corner} corner, see {log_path}")
    return worst_slacks(read_text(log_path), log_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    work = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        start = time.monotonic()
        run_flow(work)
        elapsed = time.monotonic() - start

        names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
        variables = make_variables(work, names)
        results = work / variables["RESULTS_DIR"]

        slacks = {}
        for corner in CORNERS:
            slacks[corner] = time_corner(work, corner, variables[f"{corner.upper()}_LIB_FILES"], results)
        setup, setup_corner, hold, hold_corner = worst_over_corners(slacks)

        violations = route_violations(
            work / variables["LOG_DIR"] / "5_2_route.json",
            work / variables["REPORTS_DIR"] / "5_route_drc.rpt",
        )
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {elapsed:.0f} s on {CORES} cores in {work}")
    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
