#!/usr/bin/env python3
"""Tests of flow/report.py, the stock flow's figures, on report excerpts with known answers.

Each case runs report.py on four files of tests/cases/ (corner report, final metrics, router
log, router DRC report) and compares what it prints; a case with a missing, garbled or
contradicting input passes only if report.py prints no figure and exits non-zero.
Prints one line a case and closes with 'N passed, N failed'; exit 1 on any failure.
Run from anywhere:  python3 flow/test_report.py
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "flow" / "report.py"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)

KNOWN = {"setup_slack_slow_ns": 12.3456, "hold_slack_slow_ns": 0.05,
         "setup_slack_fast_ns": -0.125, "hold_slack_fast_ns": 0.4}
SWAPPED = {"setup_slack_slow_ns": -0.125, "hold_slack_slow_ns": 0.4,
           "setup_slack_fast_ns": 12.3456, "hold_slack_fast_ns": 0.05}

# name: (corners, metrics, route log, DRC report, expected figures or None for 'must fail')
CASES_TABLE = {
    # worst group first and last in each corner; setup worst at fast, hold worst at slow
    "known": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt",
              dict(KNOWN, route_violations=0)),
    # the same corners swapped: setup worst at slow, hold worst at fast
    "swapped": ("corners_swapped.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt",
                dict(SWAPPED, route_violations=0)),
    # the router ends with 2 left (its last count, not its first or largest)
    "route_left": ("corners_known.rpt", "metrics_known.json", "route_left.txt", "drc_empty.rpt",
                   dict(KNOWN, route_violations=2)),
    # the router's log says 0, its DRC report lists 2: the larger
    "drc_listed": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_two.rpt",
                   dict(KNOWN, route_violations=2)),
    # must fail
    "section_missing": ("corners_missing.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", None),
    "garbled_slack": ("corners_garbled.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", None),
    "no_paths": ("corners_nopaths.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", None),
    "metrics_best_corner": ("corners_known.rpt", "metrics_best.json", "route_clean.txt", "drc_empty.rpt", None),
    "metrics_no_hold": ("corners_known.rpt", "metrics_nohold.json", "route_clean.txt", "drc_empty.rpt", None),
    "route_unfinished": ("corners_known.rpt", "metrics_known.json", "route_unfinished.txt", "drc_empty.rpt", None),
    "drc_report_absent": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_absent.rpt", None),
    "corner_report_absent": ("corners_absent.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", None),
}
ABSENT_OK = {"drc_absent.rpt", "corners_absent.rpt"}   # files that must not exist


def run(name, corners, metrics, route, drc, want):
    files = [CASES / f"logic_flow_{f}" for f in (corners, metrics, route, drc)]
    for f in files:
        if f.name.removeprefix("logic_flow_") in ABSENT_OK:
            if f.exists():
                return False, f"{f} must not exist"
        elif not f.exists():
            return False, f"{f} is missing"
    done = subprocess.run([sys.executable, str(REPORT), *map(str, files)],
                          capture_output=True, text=True, timeout=60)
    printed = dict(FIGURE.findall(done.stdout))
    if want is None:
        if printed or done.returncode == 0:
            return False, f"exit {done.returncode}, printed {sorted(printed)} from a bad input"
        return True, "no figure, exit %d" % done.returncode
    if done.returncode != 0:
        return False, f"exit {done.returncode}: {done.stderr.strip()}"
    wrong = []
    for key, value in want.items():
        if key not in printed:
            wrong.append(f"{key} not printed")
        elif abs(float(printed[key]) - value) > 5e-5:
            wrong.append(f"{key} = {printed[key]}, expected {value}")
    extra = set(printed) - set(want)
    if extra:
        wrong.append(f"unexpected figures {sorted(extra)}")
    return not wrong, "; ".join(wrong) or "as expected"


def main():
    passed = failed = 0
    for name, (c, m, r, d, want) in CASES_TABLE.items():
        ok, why = run(name, c, m, r, d, want)
        print(f"{'PASS' if ok else 'FAIL'} flow_{name}: {why}")
        passed, failed = passed + ok, failed + (not ok)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
