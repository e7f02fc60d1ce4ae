#!/usr/bin/env python3
"""Figures of the DIETRA encoder's stock-flow run, from the flow's own reports.

Usage: report.py WORK_HOME
       report.py CORNERS_RPT METRICS_JSON ROUTE_LOG DRC_RPT FINAL_V

WORK_HOME is the flow's work folder (flow/run.sh: build/flow); the five files are then
  reports/sky130hd/dietra_encoder/base/6_finish_corners.rpt  (flow/corner_report.tcl)
  logs/sky130hd/dietra_encoder/base/6_report.json            (the final report's metrics)
  logs/sky130hd/dietra_encoder/base/5_2_route.log            (the detailed router)
  reports/sky130hd/dietra_encoder/base/5_route_drc.rpt       (the router's DRC report)
  results/sky130hd/dietra_encoder/base/6_final.v             (the routed netlist)

Prints, as 'name = number':
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
      the worst (least) slack over the path groups of each corner's section;
  route_violations
      the router's last 'Number of violations = N' after 'Complete detail routing', and the
      count of violations listed in its DRC report: the larger of the two;
  cells
      the kit-cell instances of the routed netlist (the flow's write_verilog leaves out
      taps and fill);
  hold_buffers
      the instances that the flow's hold repair inserted (the resizer names them hold<N>);
  hold_buffers_on_t
      the hold or delay buffers on a path from an input T[k] to its flop: the cells met
      from port t[k] through one-input buffers (pins A and X) up to the first other cell,
      counted if named hold<N> or of a kit delay type (dlygate*, dlymetal*, clkdlybuf*).
      A comparator's switch is asynchronous to CLK and needs no hold (the SDC's false path),
      so this must be 0.
and before the figures a line for each hold buffer: 'hold buffer NAME (TYPE): IN -> OUT'.
The worst of the two corners must equal the final report's own worst slack (metrics
finish__timing__setup__ws and __hold__ws) within 1.5 ps, else the reports disagree.
A file, section, group line or count that is missing, repeated or unparsed prints nothing
and exits 1; so does a netlist without the module, its instances or a port t[k].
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
TOP = "dietra_encoder"
NAME = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"          # a plain or an escaped Verilog identifier
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(" + NAME + r")\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*(" + NAME + r"(?:\[\d+\])?)?\s*\)")
HOLD_NAME = re.compile(r"^hold\d+$")
DELAY_TYPE = re.compile(r"^sky130_fd_sc_hd__(dlygate|dlymetal|clkdlybuf)")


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


def netlist_figures(text, path):
    """Cells, hold buffers [(name, type, in, out)] and hold or delay buffers on T[k]."""
    body = re.search(r"^\s*module\s+" + TOP + r"\b(.*?)^\s*endmodule", text, re.S | re.M)
    if not body:
        raise Unread(f"{path}: no module {TOP}")
    cells = []
    for ctype, name, conns in INSTANCE.findall(body.group(1)):
        pins = {pin: (net or "").strip() for pin, net in PIN.findall(conns)}
        cells.append((name.strip().lstrip("\\"), ctype, pins))
    if not cells:
        raise Unread(f"{path}: no kit-cell instance in module {TOP}")
    holds = [(n, t, p.get("A", "?"), p.get("X", "?")) for n, t, p in cells if HOLD_NAME.match(n)]
    # from each port t[k], follow one-input buffers (pins A and X only) to the first other cell
    loads = {}
    for cell in cells:
        for pin, net in cell[2].items():
            if pin != "X" and net:
                loads.setdefault(net, []).append(cell)
    if not re.search(r"^\s*input\s+(?:wire\s+)?\[14:0\]\s*t\s*;", body.group(1), re.M):
        raise Unread(f"{path}: no input [14:0] t in module {TOP}")
    on_t = 0
    for k in range(15):
        port = f"t[{k}]"
        if port not in loads:
            raise Unread(f"{path}: input {port} drives no cell")
        todo, seen = [port], set()
        while todo:
            net = todo.pop()
            if net in seen:
                continue
            seen.add(net)
            for name, ctype, pins in loads.get(net, []):
                if set(pins) == {"A", "X"}:
                    if HOLD_NAME.match(name) or DELAY_TYPE.match(ctype):
                        on_t += 1
                    todo.append(pins["X"])
    return len(cells), holds, on_t


def figures(corners_rpt, metrics_json, route_log, drc_rpt, final_v):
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
    out["cells"], out["holds"], out["hold_buffers_on_t"] = netlist_figures(read(final_v), final_v)
    out["hold_buffers"] = len(out["holds"])
    return out


def main(argv):
    if len(argv) == 2:
        work = Path(argv[1])
        rep = work / "reports/sky130hd/dietra_encoder/base"
        log = work / "logs/sky130hd/dietra_encoder/base"
        paths = (rep / "6_finish_corners.rpt", log / "6_report.json", log / "5_2_route.log",
                 rep / "5_route_drc.rpt", work / "results/sky130hd/dietra_encoder/base/6_final.v")
    elif len(argv) == 6:
        paths = tuple(argv[1:])
    else:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        out = figures(*paths)
    except Unread as err:
        print(f"flow report: {err}", file=sys.stderr)
        return 1
    for name, ctype, net_in, net_out in out["holds"]:
        print(f"hold buffer {name} ({ctype.replace('sky130_fd_sc_hd__', '')}): {net_in} -> {net_out}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns"):
        print(f"{name} = {out[name]:.4f}")
    print(f"route_violations = {out['route_violations']}")
    for name in ("cells", "hold_buffers", "hold_buffers_on_t"):
        print(f"{name} = {out[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
