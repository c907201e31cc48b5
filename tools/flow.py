#!/usr/bin/env python3
"""Stock OpenROAD flow of fg_testctl on sky130hd, with its route violations and derated slack."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "fg_testctl.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
CORNERS = ("slow", "fast")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
SLACK = re.compile(r"^(setup|hold)_slack = (\S+)$")


class FlowError(RuntimeError):
    pass


def number(text, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise FlowError(f"unreadable number {text!r}") from None
    if kind is float and not abs(value) < 1e6:
        raise FlowError(f"slack {text} means no path was timed")
    return value


def route_violations(log):
    """The count on the last DRT-0199 line of a detailed-route log."""
    counts = [match.group(1) for match in map(VIOLATIONS.search, log.splitlines()) if match]
    if not counts:
        raise FlowError("no DRT-0199 line in the route log")
    return number(counts[-1], int)


def slack(output):
    """Setup and hold slack printed once each by slack.tcl."""
    found = {}
    for line in output.splitlines():
        match = SLACK.match(line.strip())
        if match:
            if match.group(1) in found:
                raise FlowError(f"{match.group(1)} slack printed twice")
            found[match.group(1)] = number(match.group(2))
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"no {check} slack in the OpenROAD output")
    return found["setup"], found["hold"]


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise FlowError(f"{command[0]} ended with code {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={arguments.work.resolve()}"]

    # Start from an empty work folder, because ORFS does not remake a run when the SDC or config changes.
    shutil.rmtree(arguments.work, ignore_errors=True)
    arguments.work.mkdir(parents=True)
    with open(arguments.work / "flow.log", "w") as log:
        done = subprocess.run(make + [f"NUM_CORES={arguments.cores}"], stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        raise FlowError(f"the flow ended with code {done.returncode}, see {arguments.work / 'flow.log'}")

    # where the flow put its files and libraries
    names = ["LOG_DIR", "RESULTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = run(make + ["-s"] + [f"print-{name}" for name in names], env=environment)
    paths = dict(line.split(": ", 1) for line in printed.splitlines() if ": " in line)
    results = pathlib.Path(paths["RESULTS_DIR"])

    figures = {"route_violations": route_violations((pathlib.Path(paths["LOG_DIR"]) / "5_2_route.log").read_text())}
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got {libraries}")
        files = dict(LIBERTY=libraries[0], ODB=results / "6_final.odb", SPEF=results / "6_final.spef", SDC=SDC)
        output = run(["openroad", "-exit", "-no_init", "-no_splash", str(SLACK_SCRIPT)],
                     env=dict(environment, **{name: str(path) for name, path in files.items()}))
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = slack(output)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        sys.exit(f"flow: {error}")
