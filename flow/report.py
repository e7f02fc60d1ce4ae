#!/usr/bin/env python3
"""Figures of the DIETRA encoder's stock-flow run, from the flow's own reports.

Usage: report.py WORK_HOME
       report.py CORNERS_RPT METRICS_JSON ROUTE_LOG DRC_RPT

WORK_HOME is the flow's work folder (flow/run.sh: build/flow); the four files are then
  reports/sky130hd/dietra_encoder/base/6_finish_corners.rpt  (flow/corner_report.tcl)
  logs/sky130hd/dietra_encoder/base/6_report.json            (the final report's metrics)
  logs/sky130hd/dietra_encoder/base/5_2_route.log            (the detailed router)
  reports/sky130hd/dietra_encoder/base/5_route_drc.rpt       (the router's DRC report)

Prints, as 'name = number':
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
      the worst (least) slack over the path groups of each corner's section;
  route_violations
      the router's last 'Number of violations = N' after 'Complete detail routing', and the
      count of violations listed in its DRC report: the larger of the two.
The worst of the two corners must equal the final report's own worst slack (metrics
finish__timing__setup__ws and __hold__ws) within 1.5 ps, else the reports disagree.
A file, section, group line or count that is missing, repeated or unparsed prints nothing
and exits 1.
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
AGREE_NS = 0.0015           # the corner report carries 4 decimals, the metrics full precision
HEADER = re.compile(r"^finish corner (\S+) (\S+)$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")


class Unread(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise Unread(f"{path}: {err.strerror}")


def corner_slacks(text, path):
    """{(corner, check): worst slack} from the sections of 6_finish_corners.rpt."""
    found = {}
    key = None
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        head = HEADER.match(line)
        if head:
            key = (head.group(1), head.group(2))
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise Unread(f"{path}:{n}: unknown section '{line}'")
            if key in found:
                raise Unread(f"{path}:{n}: section '{line}' repeated")
            found[key] = []
            continue
        if not line or set(line) <= set("=-"):
            continue
        if key is None:
            raise Unread(f"{path}:{n}: '{line}' outside a section")
        if re.match(r"^Group\s+Slack$", line):
            continue
        group = GROUP.match(line)
        if not group:
            raise Unread(f"{path}:{n}: unparsed line '{line}'")
        found[key].append(float(group.group(2)))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = found.get((corner, check))
            if slacks is None:
                raise Unread(f"{path}: no section 'finish corner {corner} {check}'")
            if not slacks:
                raise Unread(f"{path}: section '{corner} {check}' has no path group")
            worst[(corner, check)] = min(slacks)
    return worst


def metrics_worst(text, path):
    try:
        data = json.loads(text)
    except ValueError as err:
        raise Unread(f"{path}: not JSON ({err})")
    worst = {}
    for check in CHECKS:
        name = f"finish__timing__{check}__ws"
        value = data.get(name) if isinstance(data, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise Unread(f"{path}: no number {name}")
        worst[check] = float(value)
    return worst


def router_violations(text, path):
    if "Complete detail routing" not in text:
        raise Unread(f"{path}: the detailed router did not complete")
    counts = [int(m.group(1)) for m in map(VIOLATIONS.search, text.splitlines()) if m]
    if not counts:
        raise Unread(f"{path}: no 'Number of violations' line")
    return counts[-1]


def drc_violations(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def figures(corners_rpt, metrics_json, route_log, drc_rpt):
    worst = corner_slacks(read(corners_rpt), corners_rpt)
    flow_worst = metrics_worst(read(metrics_json), metrics_json)
    for check in CHECKS:
        ours = min(worst[(corner, check)] for corner in CORNERS)
        if abs(ours - flow_worst[check]) > AGREE_NS:
            raise Unread(f"{check}: worst corner slack {ours} ns against the final report's "
                         f"{flow_worst[check]} ns in {metrics_json}")
    routed = router_violations(read(route_log), route_log)
    listed = drc_violations(read(drc_rpt))
    out = {}
    for corner in CORNERS:
        for check in CHECKS:
            out[f"{check}_slack_{corner}_ns"] = worst[(corner, check)]
    out["route_violations"] = max(routed, listed)
    return out


def main(argv):
    if len(argv) == 2:
        work = Path(argv[1])
        rep = work / "reports/sky130hd/dietra_encoder/base"
        log = work / "logs/sky130hd/dietra_encoder/base"
        paths = (rep / "6_finish_corners.rpt", log / "6_report.json", log / "5_2_route.log",
                 rep / "5_route_drc.rpt")
    elif len(argv) == 5:
        paths = tuple(argv[1:])
    else:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        out = figures(*paths)
    except Unread as err:
        print(f"flow report: {err}", file=sys.stderr)
        return 1
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns"):
        print(f"{name} = {out[name]:.4f}")
    print(f"route_violations = {out['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
