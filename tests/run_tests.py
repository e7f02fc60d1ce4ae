#!/usr/bin/env python3
"""Tests of DIETRA's own measurements (the .control code that the benches include).

Each case in tests/cases/ feeds a measurement include of benches/ with ideal waveforms
whose answer is known, runs it in ngspice, and compares what it prints. A case whose
figures must not be printed (a missing or garbled input) passes only if none is printed
and the measurement printed its refusal line ("... no figure is printed").
Run by unittest, one test a case of EXPECT (test_<case>, in EXPECT's order, one ngspice run
each, one after another); a failing case gives what differs. Closes with 'N passed, N failed'.
Exit 1 on any failure or error; a missing ngspice or case file fails the case, never skips it.
Run: python3 tests/run_tests.py [unittest options, e.g. -k ramp]
"""

import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

import counting_main  # tests/counting_main.py: the shared unittest entry point

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# case: {figure: (expected, tolerance)}, or None where no figure may be printed
EXPECT = {
    "ramp_ideal": {"dnl_lsb": (0, 0.002), "inl_lsb": (0, 0.002), "first_lsb": (0.5, 0.002),
                   "gain_err_pct": (0, 0.05), "extra_crossings": (0, 0), "th7": (7.5, 0.002)},
    "ramp_dnl_plus": {"dnl_lsb": (0.3, 0.002), "inl_lsb": (0.3, 0.002), "th5": (5.8, 0.002)},
    "ramp_worst_first": {"dnl_lsb": (0.4, 0.002), "inl_lsb": (0.4, 0.002)},
    "ramp_worst_last": {"dnl_lsb": (0.4, 0.002), "inl_lsb": (0.4, 0.002)},
    "ramp_gain": {"gain_err_pct": (10, 0.05), "dnl_lsb": (0, 0.002), "inl_lsb": (0, 0.002),
                  "first_lsb": (0.55, 0.002)},
    "ramp_chatter": {"extra_crossings": (2, 0), "th7": (7.5, 0.002)},
    "ramp_missing": None,
    "function_ideal": {"code_errors": (0, 0), "iref_err_pct": (-0.01, 0.0005)},
    "function_one_wrong": {"code_errors": (2, 0)},
    "function_bits_swapped": {"code_errors": (32, 0)},
    "function_leaky_pin": {"code_errors": (0, 0), "iref_err_pct": (-100 * 100e3 / 1.1e6, 0.01)},
    "function_missing_bit": None,
    "climb_ideal": {"code_errors": (0, 0)},
    "climb_three_wrong": {"code_errors": (3, 0)},
    "climb_first_edges": {"code_errors": (0, 0)},
    "climb_bits_swapped": {"code_errors": (4, 0)},
    "climb_missing_bit": None,
    "power_known": {"p_mw": (3.25, 0.001)},
    "power_missing_pin": None,
    "keeper_known": {"keeper_pct_2": (0.03, 0.0005), "keeper_pct_9": (0.5, 0.001), "keeper_pct_max": (0.5, 0.001),
                     "clamp_lsb_4": (0.006, 0.0001), "clamp_lsb_6": (0.02, 0.0001), "clamp_lsb_max": (0.02, 0.0001),
                     "xr_v": (0.21, 0.001), "vk_v": (1.37, 0.001), "vm_v": (0.77, 0.001), "vh_v": (0.43, 0.001),
                     "k_min_v": (0.40, 0.001), "h_max_v": (1.35, 0.001),
                     "sink_edge_v": (0.45, 0.001), "copy_edge_v": (1.22, 0.001)},
    "keeper_worst_first": {"keeper_pct_max": (0.4, 0.001), "keeper_pct_0": (0.4, 0.001),
                           "clamp_lsb_max": (0.03, 0.0001), "clamp_lsb_0": (0.03, 0.0001), "k_min_v": (0.35, 0.001),
                           "h_max_v": (1.40, 0.001), "sink_edge_v": (0.46, 0.001), "copy_edge_v": (1.20, 0.001)},
    "keeper_worst_last": {"keeper_pct_max": (0.6, 0.001), "keeper_pct_14": (0.6, 0.001),
                          "clamp_lsb_max": (0.04, 0.0001), "clamp_lsb_14": (0.04, 0.0001), "k_min_v": (0.30, 0.001),
                          "h_max_v": (1.45, 0.001), "sink_edge_v": (0.47, 0.001), "copy_edge_v": (1.18, 0.001)},
    "keeper_missing": None,
    "keeper_missing_new": {"keeper_pct_max": (0.5, 0.001), "keeper_pct_2": (0.03, 0.0005)},
    "keeper_short_ramp": {"keeper_pct_max": (0.5, 0.001), "clamp_lsb_max": (0.02, 0.0001), "k_min_v": (0.40, 0.001),
                          "sink_edge_v": (0.45, 0.001), "copy_edge_v": (1.22, 0.001), "xr_v": (0.21, 0.001)},
    "fall_known": {"fall_ns": (423.933, 0.05), "y0_swing_v": (0.47, 0.001)},
    "fall_no_release": {"y0_swing_v": (0.2, 0.001)},
    "fall_missing": None,
    "first_known": {"first_lsb": (0.7, 0.002)},
    "first_missing": None,
    "step_known": {"code": (8, 0), "code_down": (5, 0), "t_cross_ns": (87.375, 0.05), "dv_nb_mv": (3, 0.01),
                   "lead_ns": (39.5, 0.05), "t_pb_ns": (12.64, 0.1), "t_vm_ns": (110.375, 0.05),
                   "x7_swing_mv": (350, 1), "dv_pb_mv": (5, 0.01)},
    "step_no_switch": {"code": (7, 0), "code_down": (5, 0), "x7_swing_mv": (300, 1)},
}
# figures that a case must not print (they rest on a measure that fails there)
ABSENT = {"step_no_switch": ("lead_ns", "t_vm_ns"),
          "keeper_missing_new": ("clamp_lsb_0", "clamp_lsb_max", "xr_v", "vk_v", "vm_v", "vh_v", "k_min_v",
                                 "h_max_v", "sink_edge_v", "copy_edge_v"),
          "keeper_short_ramp": ("h_max_v",),
          "fall_no_release": ("fall_ns",)}
# figures that a case with a missing input (EXPECT None) must not print: these, and any name
# that starts with one of PREFIXES
FIGURES = ("dnl_lsb", "inl_lsb", "first_lsb", "code_errors", "p_mw", "xr_v", "vk_v", "vm_v", "vh_v", "k_min_v",
           "h_max_v", "sink_edge_v", "copy_edge_v", "fall_ns", "y0_swing_v")
PREFIXES = ("keeper_pct", "clamp_lsb")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)


def run(case):
    deck = CASES / f"{case}.spice"
    if not deck.exists():
        return False, f"{deck} is missing"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    printed = {}
    for name, value in FIGURE.findall(text):
        try:
            printed[name] = float(value)
        except ValueError:
            return False, f"unparsed figure line: {name} = {value}"
    want = EXPECT[case]
    if want is None:
        named = [name for name in printed if name in FIGURES or name.startswith(PREFIXES)]
        if named:
            return False, f"printed {named} although its input is missing"
        # the measurement itself must have run and refused: a deck that never reached it
        # (a missing include, a fatal error) prints no figure either
        if "no figure is printed" not in text:
            return False, "no figure printed, but the measurement's refusal line is missing (did it run?)"
        return True, "no figure printed, the measurement's refusal line is there"
    if done.returncode != 0:
        return False, f"ngspice exit {done.returncode}"
    wrong = [f"{name} printed although it rests on a measure that failed"
             for name in ABSENT.get(case, ()) if name in printed]
    for name, (value, tol) in want.items():
        if name not in printed:
            wrong.append(f"{name} not printed")
        elif abs(printed[name] - value) > tol:
            wrong.append(f"{name} = {printed[name]:.6g}, expected {value:.6g}")
    return not wrong, "; ".join(wrong) or "as expected"


class Measurements(unittest.TestCase):
    """One test a case of EXPECT, made below: test_<case>."""

    def setUp(self):
        if not shutil.which("ngspice"):
            self.fail("ngspice is not on the PATH: the measurement tests can't run")


def case_test(case):
    def test(self):
        ok, why = run(case)
        if not ok:
            self.fail(why)
    return test


for _case in EXPECT:
    setattr(Measurements, f"test_{_case}", case_test(_case))
# None fails today. A case that fails and is kept gets marked here, with its reason:
# Measurements.test_<case> = unittest.expectedFailure(Measurements.test_<case>)  # why


def main():
    return counting_main.main(list(EXPECT))


if __name__ == "__main__":
    sys.exit(main())
