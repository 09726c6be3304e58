#!/usr/bin/env python3
# babreg trim logic flow results

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


def route_violations(log, report):
    """Violations that the detailed router logged at its end, which its report must list too."""
    text = log.read_text()
    if "DRT-0198] Complete detail routing" not in text:
        raise ValueError(f"no finished detailed routing in {log}")
    counts = re.findall(r"DRT-0199\] +Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise ValueError(f"no violation count in {log}")
    listed = report.read_text().count("violation type")
    if int(counts[-1]) != listed:
        raise ValueError(f"the router's log ({counts[-1]}) and report ({listed}) disagree on the violations")
    return listed


def corner_slack(log, corner):
    """Setup and hold slack that flow/sta.tcl printed for one corner, in ns."""
    lines = re.findall(rf"^corner {corner} setup (-?[0-9.]+) hold (-?[0-9.]+)$", log.read_text(), re.M)
    if len(lines) != 1:
        raise ValueError(f"expected one slack line for the {corner} corner in {log}, found {len(lines)}")
    return float(lines[0][0]), float(lines[0][1])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results.py WORK_FOLDER STAGE")
    work, stage = Path(sys.argv[1]), sys.argv[2]
    try:
        violations = route_violations(work / "logs" / stage / "5_2_route.log",
                                      work / "reports" / stage / "5_route_drc.rpt")
        slacks = [corner_slack(work / f"sta_{corner}.log", corner) for corner in CORNERS]
    except (OSError, ValueError) as error:
        sys.exit(str(error))

    # worst of the two corners
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")


if __name__ == "__main__":
    main()
