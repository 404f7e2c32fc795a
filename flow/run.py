#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
PATH_TYPES = {"max": "setup", "min": "hold"}
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


# TIMING
def parse_corner_report(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, in ns, from report_checks output."""
    text = "\n".join(line for line in text.splitlines() if line.strip() != "No paths found.")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if blocks[0].strip():
        raise ReportError(f"text ahead of the first path: {blocks[0].strip()[:80]!r}")

    worst = {}
    for block in blocks[1:]:
        first_line = block.splitlines()[0]
        path_types = re.findall(r"^Path Type: (.*)$", block, flags=re.M)
        block_corners = re.findall(r"^Corner: (.*)$", block, flags=re.M)
        slack_lines = [line for line in block.splitlines() if "slack" in line]
        if len(path_types) != 1 or path_types[0].strip() not in PATH_TYPES:
            raise ReportError(f"no path type in the path from {first_line!r}")
        if len(block_corners) != 1 or block_corners[0].strip() not in corners:
            raise ReportError(f"no known corner in the path from {first_line!r}")
        if len(slack_lines) != 1:
            raise ReportError(f"{len(slack_lines)} slack lines in the path from {first_line!r}")
        match = SLACK_LINE.match(slack_lines[0])
        if not match:
            raise ReportError(f"unreadable slack line {slack_lines[0].strip()!r}")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree in {slack_lines[0].strip()!r}")

        key = (PATH_TYPES[path_types[0].strip()], block_corners[0].strip())
        worst[key] = min(slack, worst.get(key, slack))

    for corner in corners:
        for check in PATH_TYPES.values():
            if (check, corner) not in worst:
                raise ReportError(f"no {check} path at the {corner} corner")
    return worst


# ROUTING
def count_route_violations(metrics_text, drc_report_text):
    """Detailed-route DRC violations plus antenna-violating pins after routing."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable route metrics: {error}") from None

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__pins"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metric {key} is {value!r}")
        counts[key] = value

    # The router leaves its DRC report empty when it ends clean, so the report and the
    # metric must agree before either is believed.
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, flags=re.M))
    if drc_report_text.strip() and listed == 0:
        raise ReportError("DRC report holds no violation records")
    if listed != counts["detailedroute__route__drc_errors"]:
        raise ReportError(f"DRC report lists {listed} violations, the metric "
                          f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


# FLOW
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"the flow failed with exit code {result.returncode}, see {work / 'flow.log'}")


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow" / "work"
    try:
        run_flow(work)
        design = Path("sky130hd") / "brolift_logic" / "base"
        slacks = parse_corner_report(read(work / "reports" / design / "6_corners.rpt"))
        violations = count_route_violations(read(work / "logs" / design / "5_2_route.json"),
                                            read(work / "reports" / design / "5_route_drc.rpt"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in PATH_TYPES.values():
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
