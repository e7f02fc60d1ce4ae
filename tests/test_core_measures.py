#!/usr/bin/env python3
"""Tests of the drawn core's measurements: the threshold bench (benches/ir_thresholds.py), its
table (scripts/ir_table.py), the extracted capacitance per net (scripts/net_caps.py)
and the array generator's reading of INV1's sizes (scripts/gen_array.py), with no simulation.

Inputs, hand-made in tests/cases/:
  thr_raw_known.txt     an ngspice ascii raw file of a 3-point DC sweep: one PMOS finger's
                        drain current (negative, as ngspice gives it) and one NMOS unit's;
  thr_raw_short.txt     the same cut short; thr_raw_garbled.txt, one value not a number;
  irtab_rc.txt, irtab_c.txt  command logs of the two runs of make ir (T_k = k + 0.5 less 0,
                        0.01, 0.02 LSB in turn, and k + 0.5); irtab_missing.txt without t7_lsb,
                        irtab_twice.txt with t7_lsb printed twice;
  gain_no_n1.sch        xschem/dietra_gain.sch without its N1;
  netcaps_known.spice   capacitors on ANODE (150 + 20 fF; one to its own piece, not counted)
                        and PB (30 + 500 fF, pieces and case mixed); netcaps_garbled.spice, a
                        value that is not a number (scripts/net_caps.py).
The thresholds' known answer is built here: copies whose current is 1.02 (I + 0.5 LSB), groups
of k + 1 LSB (and 0.03 LSB more in group 1), so T_0 = 1 / 1.02 - 0.5 and T_1 = 2.03 / 1.02 - 0.5
exactly; a swapped sign, a factor of 2 or a slope read from the wrong points all miss.
Run: python3 tests/test_core_measures.py (exit 1 on any failure).
"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import ir_bench as ib  # noqa: E402
import ir_thresholds as it  # noqa: E402
import ir_table  # noqa: E402
import gen_array  # noqa: E402
import net_caps  # noqa: E402

P1 = "@m.xdut.x1.msky130_fd_pr__pfet_01v8_lvt[id]"
N2 = "@m.xdut.x2.msky130_fd_pr__nfet_01v8[id]"


def dev(name, model):
    return {"name": name, "model": model}


def case(extra=(0.0, 0.03), slope=1.02, iref=20e-6):
    """Two comparators: copy k two PMOS fingers (negative drain currents), group k three NMOS
    units; the sweep's points are the inputs 0.5 and 1.5 LSB."""
    groups = {"copy": [], "group": []}
    sweep = {}
    for k in range(2):
        cps = [dev(f"xdut.xc{k}{f}", "sky130_fd_pr__pfet_01v8_lvt") for f in range(2)]
        grs = [dev(f"xdut.xg{k}{u}", "sky130_fd_pr__nfet_01v8") for u in range(3)]
        groups["copy"].append(cps)
        groups["group"].append(grs)
        for d in cps:
            sweep[it.probe(d)] = [-slope * (j + 0.5 + 0.5) * iref / 2 for j in range(2)]
        for d in grs:
            sweep[it.probe(d)] = [(k + 1 + extra[k]) * iref / 3] * 2
    return groups, sweep


class Sweep(unittest.TestCase):
    def test_known(self):
        s = it.read_sweep(CASES / "thr_raw_known.txt", [P1, N2])
        self.assertEqual(s[P1], [-1.1e-05, -3.2e-05, -5.3e-05])
        self.assertEqual(s[N2], [2e-05, 2e-05, 2e-05])

    def test_short_fails(self):
        with self.assertRaises(ib.BenchError):
            it.read_sweep(CASES / "thr_raw_short.txt", [P1, N2])

    def test_garbled_fails(self):
        with self.assertRaises(ib.BenchError):
            it.read_sweep(CASES / "thr_raw_garbled.txt", [P1, N2])

    def test_missing_vector_fails(self):
        with self.assertRaises(ib.BenchError):
            it.read_sweep(CASES / "thr_raw_known.txt", [P1, "@m.xdut.x9.msky130_fd_pr__nfet_01v8[id]"])

    def test_missing_file_fails(self):
        with self.assertRaises(ib.BenchError):
            it.read_sweep(CASES / "no_such_raw.txt", [P1])

    def test_probe_name(self):
        self.assertEqual(it.probe(dev("xdut.x1", "sky130_fd_pr__pfet_01v8_lvt")), P1)


class Thresholds(unittest.TestCase):
    def test_known_answer(self):
        groups, sweep = case()
        t = it.thresholds(groups, sweep, 20e-6)
        self.assertAlmostEqual(t[0], 1 / 1.02 - 0.5, places=9)
        self.assertAlmostEqual(t[1], 2.03 / 1.02 - 0.5, places=9)

    def test_other_iref_same_lsb(self):
        groups, sweep = case(iref=5e-6)
        t = it.thresholds(groups, sweep, 5e-6)
        self.assertAlmostEqual(t[1], 2.03 / 1.02 - 0.5, places=9)

    def test_copy_in_triode_fails(self):
        # a copy whose current does not follow the input (slope 0.2) is not saturated
        groups, sweep = case(slope=1.02)
        for d in groups["copy"][1]:
            sweep[it.probe(d)] = [-0.9e-05, -1.1e-05]
        with self.assertRaises(ib.BenchError):
            it.thresholds(groups, sweep, 20e-6)

    def test_far_threshold_fails(self):
        groups, sweep = case(extra=(0.0, 0.9))
        with self.assertRaises(ib.BenchError):
            it.thresholds(groups, sweep, 20e-6)

    def test_wrong_point_count_fails(self):
        groups, sweep = case()
        for k in sweep:
            sweep[k] = sweep[k] + [sweep[k][-1]]
        with self.assertRaises(ib.BenchError):
            it.thresholds(groups, sweep, 20e-6)


class Linearity(unittest.TestCase):
    def test_known(self):
        dnl, inl, gain = it.linearity([0.5, 1.5, 2.6, 3.5])
        self.assertAlmostEqual(dnl, 0.1, places=12)
        self.assertAlmostEqual(inl, 0.1, places=12)
        self.assertAlmostEqual(gain, 0.0, places=12)

    def test_worst_first_and_last(self):
        a = it.linearity([0.5, 1.8, 2.5, 3.5, 4.5])     # widest step first
        b = it.linearity([0.5, 1.5, 2.5, 3.2, 4.5])     # widest step last
        self.assertAlmostEqual(a[0], 0.3, places=12)
        self.assertAlmostEqual(b[0], 0.3, places=12)

    def test_gain(self):
        self.assertAlmostEqual(it.linearity([0.5, 1.52, 2.54])[2], 2.0, places=9)

    def test_not_increasing_fails(self):
        with self.assertRaises(ib.BenchError):
            it.linearity([0.5, 1.5, 1.4, 3.5])


class Table(unittest.TestCase):
    def test_known(self):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "ir.md"
            ir_table.main(["ir_table.py", str(CASES / "irtab_rc.txt"), str(CASES / "irtab_c.txt"), str(out)])
            text = out.read_text()
        self.assertIn("| 2 | 2.4800 | 2.5000 | -0.0200 |", text)
        self.assertIn("| 3 | 3.5000 | 3.5000 | +0.0000 |", text)
        self.assertIn("| largest DNL (LSB) | 0.0200 | 0.0000 |", text)

    def test_missing_figure_fails(self):
        with self.assertRaises(ir_table.TableError):
            ir_table.figures(CASES / "irtab_missing.txt")

    def test_figure_twice_fails(self):
        with self.assertRaises(ir_table.TableError):
            ir_table.figures(CASES / "irtab_twice.txt")

    def test_missing_log_fails(self):
        with self.assertRaises(ir_table.TableError):
            ir_table.figures(CASES / "no_such.txt")


class NetCaps(unittest.TestCase):
    def test_known(self):
        got = net_caps.caps(CASES / "netcaps_known.spice", ["ANODE", "pb"])
        self.assertAlmostEqual(got["anode"][0], 170e-15, delta=1e-21)
        self.assertAlmostEqual(got["pb"][0], 550e-15, delta=1e-21)
        self.assertAlmostEqual(got["pb"][1]["vdd"], 500e-15, delta=1e-21)

    def test_net_without_capacitor_fails(self):
        with self.assertRaises(net_caps.CapError):
            net_caps.caps(CASES / "netcaps_known.spice", ["c7"])

    def test_garbled_fails(self):
        with self.assertRaises(net_caps.CapError):
            net_caps.caps(CASES / "netcaps_garbled.spice", ["pb"])


class Inv1(unittest.TestCase):
    def test_sizes_from_the_schematic(self):
        self.assertEqual(gen_array.inv1_sizes(ROOT / "xschem" / "dietra_gain.sch"), ((1.0, 0.15), (2.0, 0.15)))

    def test_missing_device_fails(self):
        with self.assertRaises(SystemExit):
            gen_array.inv1_sizes(CASES / "gain_no_n1.sch")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    sys.exit(0 if result.wasSuccessful() else 1)
