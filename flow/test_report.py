#!/usr/bin/env python3
"""Tests of flow/report.py, the stock flow's figures, on report excerpts with known answers.

Each case runs report.py on five files of tests/cases/ (corner report, final metrics, router
log, router DRC report, routed netlist) and compares what it prints; a case with a missing,
garbled or contradicting input passes only if report.py prints no figure and exits non-zero.
Python's unittest: one test a case (test_flow_<case>); a case that fails today would be
marked as an expected failure with its reason, never removed (none is).
Run from anywhere:  python3 flow/test_report.py [-v]    (exit 1 on any failure)
"""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "flow" / "report.py"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
HOLD_LINE = re.compile(r"^hold buffer (\S+) \((\S+)\): (.+) -> (\S+)$", re.M)

KNOWN = {"setup_slack_slow_ns": 12.3456, "hold_slack_slow_ns": 0.05,
         "setup_slack_fast_ns": -0.125, "hold_slack_fast_ns": 0.4}
SWAPPED = {"setup_slack_slow_ns": -0.125, "hold_slack_slow_ns": 0.4,
           "setup_slack_fast_ns": 12.3456, "hold_slack_fast_ns": 0.05}
# the routed netlist excerpts: 25 cells, two hold buffers on the synchroniser's nets
CLEAN_NETLIST = {"cells": 25, "hold_buffers": 2, "hold_buffers_on_t": 0}
CLEAN_HOLDS = [("hold23", "dlygate4sd3_1", "\\rst_sync[1]", "net21"),
               ("hold24", "dlygate4sd3_1", "\\rst_sync[0]", "net22")]

# name: (corners, metrics, route log, DRC report, netlist, expected figures or None for
# 'must fail', expected hold buffer lines or None for 'not looked at')
CASES_TABLE = {
    # worst group first and last in each corner; setup worst at fast, hold worst at slow
    "known": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt",
              "final_clean.v", dict(KNOWN, route_violations=0, **CLEAN_NETLIST), CLEAN_HOLDS),
    # the same corners swapped: setup worst at slow, hold worst at fast
    "swapped": ("corners_swapped.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt",
                "final_clean.v", dict(SWAPPED, route_violations=0, **CLEAN_NETLIST), None),
    # the router ends with 2 left (its last count, not its first or largest)
    "route_left": ("corners_known.rpt", "metrics_known.json", "route_left.txt", "drc_empty.rpt",
                   "final_clean.v", dict(KNOWN, route_violations=2, **CLEAN_NETLIST), None),
    # the router's log says 0, its DRC report lists 2: the larger
    "drc_listed": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_two.rpt",
                   "final_clean.v", dict(KNOWN, route_violations=2, **CLEAN_NETLIST), None),
    # a hold buffer behind t[3]'s input buffer and a delay-type input buffer on t[5]: both on
    # T; the two on the synchroniser's nets are not
    "hold_on_t": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt",
                  "final_hold_on_t.v",
                  dict(KNOWN, route_violations=0, cells=28, hold_buffers=3, hold_buffers_on_t=2),
                  CLEAN_HOLDS + [("hold30", "dlygate4sd3_1", "nt3_0", "nt3_1")]),
    # no hold buffer at all: counts of 0, no line
    "no_hold": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt",
                "final_no_hold.v",
                dict(KNOWN, route_violations=0, cells=23, hold_buffers=0, hold_buffers_on_t=0), []),
    # must fail
    "section_missing": ("corners_missing.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", "final_clean.v", None, None),
    "garbled_slack": ("corners_garbled.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", "final_clean.v", None, None),
    "no_paths": ("corners_nopaths.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", "final_clean.v", None, None),
    "metrics_best_corner": ("corners_known.rpt", "metrics_best.json", "route_clean.txt", "drc_empty.rpt", "final_clean.v", None, None),
    "metrics_no_hold": ("corners_known.rpt", "metrics_nohold.json", "route_clean.txt", "drc_empty.rpt", "final_clean.v", None, None),
    "route_unfinished": ("corners_known.rpt", "metrics_known.json", "route_unfinished.txt", "drc_empty.rpt", "final_clean.v", None, None),
    "drc_report_absent": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_absent.rpt", "final_clean.v", None, None),
    "corner_report_absent": ("corners_absent.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", "final_clean.v", None, None),
    "netlist_absent": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", "final_absent.v", None, None),
    "netlist_other_module": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", "final_other_module.v", None, None),
    "netlist_no_t": ("corners_known.rpt", "metrics_known.json", "route_clean.txt", "drc_empty.rpt", "final_no_t.v", None, None),
}
ABSENT_OK = {"drc_absent.rpt", "corners_absent.rpt", "final_absent.v"}   # files that must not exist
# garbled netlists made from the clean one at run time (source, [(text, replacement)]): the
# module under another name; no port t (its flops fed from a net u instead)
DERIVED = {"final_other_module.v": ("final_clean.v", [("module dietra_encoder (", "module dietra_other (")]),
           "final_no_t.v": ("final_clean.v", [("\n input [14:0] t;", ""), (".D(t[", ".D(u[")])}
# cases that fail today, with the reason: {name: reason} (none)
EXPECTED_FAILURES = {}


class FlowReportTest(unittest.TestCase):
    """One test a case of CASES_TABLE (added below)."""

    def run_case(self, files, want, holds):
        paths = [CASES / f"logic_flow_{f}" for f in files]
        tmp = tempfile.TemporaryDirectory()
        self.addCleanup(tmp.cleanup)
        for i, f in enumerate(files):
            if f in DERIVED:
                source, edits = DERIVED[f]
                text = (CASES / f"logic_flow_{source}").read_text()
                for old, new in edits:
                    self.assertIn(old, text, f"{source}: no {old!r} to garble")
                    text = text.replace(old, new)
                paths[i] = Path(tmp.name, f"logic_flow_{f}")
                paths[i].write_text(text)
        for path in paths:
            if path.name.removeprefix("logic_flow_") in ABSENT_OK:
                self.assertFalse(path.exists(), f"{path} must not exist")
            else:
                self.assertTrue(path.exists(), f"{path} is missing")
        done = subprocess.run([sys.executable, str(REPORT), *map(str, paths)],
                              capture_output=True, text=True, timeout=60)
        printed = dict(FIGURE.findall(done.stdout))
        if want is None:
            self.assertFalse(printed or done.returncode == 0,
                             f"exit {done.returncode}, printed {sorted(printed)} from a bad input")
            return
        self.assertEqual(done.returncode, 0, f"exit {done.returncode}: {done.stderr.strip()}")
        wrong = []
        for key, value in want.items():
            if key not in printed:
                wrong.append(f"{key} not printed")
            elif abs(float(printed[key]) - value) > 5e-5:
                wrong.append(f"{key} = {printed[key]}, expected {value}")
        extra = set(printed) - set(want)
        if extra:
            wrong.append(f"unexpected figures {sorted(extra)}")
        if holds is not None:
            lines = [tuple(m) for m in HOLD_LINE.findall(done.stdout)]
            if lines != holds:
                wrong.append(f"hold buffer lines {lines}, expected {holds}")
        self.assertFalse(wrong, "; ".join(wrong))


def add_case(name, corners, metrics, route, drc, final, want, holds):
    def test(self):
        self.run_case((corners, metrics, route, drc, final), want, holds)
    test.__doc__ = f"flow_{name}"
    if name in EXPECTED_FAILURES:
        test = unittest.expectedFailure(test)
    setattr(FlowReportTest, f"test_flow_{name}", test)


for _name, _case in CASES_TABLE.items():
    add_case(_name, *_case)


if __name__ == "__main__":
    unittest.main()
