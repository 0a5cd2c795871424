#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK = ROOT / "build" / "flow"
PLACE = "ihp-sg13g2/sequencer/base"
CORNERS = ("slow", "fast")


def fail(message):
    print(f"sequencer_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def metric(stage, name):
    path = WORK / "logs" / PLACE / f"{stage}.json"
    try:
        value = json.loads(read(path))[name]
    except (json.JSONDecodeError, KeyError):
        fail(f"{path} has no {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{path} gives {name} = {value!r}, not a number")
    return value


def last_count(text, pattern, source):
    found = re.findall(pattern, text)
    if not found:
        fail(f"{source} has no line matching '{pattern}'")
    return int(found[-1])


def run_flow():
    # every run starts from an empty work area, so no stage is taken from an older configuration
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"FLOW_HOME={FLOW_HOME}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={os.environ.get('NUM_CORES', '1')}",
        "finish",
    ]
    log = WORK / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow stopped with exit code {result.returncode}, log in {log}")


def route_violations():
    reports = WORK / "reports" / PLACE
    logs = WORK / "logs" / PLACE

    drc_markers = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    drc = metric("5_2_route", "detailedroute__route__drc_errors")
    if drc != drc_markers:
        fail(f"the router counts {drc} violations but its report lists {drc_markers}")

    # the last antenna check in the log is the one after the final detailed route
    read(reports / "drt_antennas.log")
    route_log = read(logs / "5_2_route.log")
    antennas = last_count(route_log, r"Found (\d+) net violations", "5_2_route.log")
    return int(drc) + antennas


def slacks():
    logs = WORK / "logs" / PLACE
    report_log = read(logs / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"read_liberty -corner {corner} ", report_log):
            fail(f"the final timing did not load the {corner} corner")
    spef = WORK / "results" / PLACE / "6_final.spef"
    if "RCX-0040" not in report_log or not spef.is_file() or spef.stat().st_size == 0:
        fail("the final timing ran without extracted parasitics")

    setup = metric("6_report", "finish__timing__setup__ws")
    hold = metric("6_report", "finish__timing__hold__ws")

    finish = read(WORK / "reports" / PLACE / "6_finish.rpt")
    match = re.search(r"^worst slack max (-?[\d.]+)", finish, re.M)
    if not match:
        fail("6_finish.rpt has no worst setup slack")
    if abs(float(match.group(1)) - setup) > 0.006:
        fail(f"6_finish.rpt gives setup slack {match.group(1)} against {setup} in 6_report.json")
    return setup, hold


def main():
    run_flow()
    violations = route_violations()
    setup, hold = slacks()
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
