#!/usr/bin/env python3
"""Tests of the wire-resistance bench's own code (benches/ir_bench.py), without a simulation
except where said.

Inputs are hand-made in tests/cases/ir_*:
  ir_known.spice        a flat core with 2 comparators as Magic's resistive extraction writes
                        it (pieces NET__suffix, prefixes xar_, XAR_, x1_, dietra_array_0/): MPD's
                        two fingers, copy 0 (1 finger), copy 1 (2, one written source first),
                        MNR (2), group 0 (2), group 1 (3, one written source first), and
                        devices that belong to no group (cascodes, a dummy, a bias sink).
  ir_known.txt          its node voltages: copy 0 -1.5 mV, copy 1 +2.0 mV, group 0 -0.10 mV,
                        group 1 +0.816667 mV; PB taps 4.0 mV apart, IREF taps 2.0 mV. Each
                        drain piece sits 0.3..0.8 V from its source, so taking the drain for
                        the source, a factor of 2 or a swapped sign all miss.
  ir_worst_first.txt    copy 0 -3.0 mV, copy 1 +1.0; group 0 +0.5, group 1 -0.2.
  ir_worst_last.txt     copy 0 +1.0 mV, copy 1 -3.0; group 0 -0.2, group 1 +0.5.
  ir_missing_voltage.txt  ir_known.txt without copy 0's source piece.
  ir_missing_copy.spice, ir_missing_mpd.spice, ir_garbled.spice (a finger with 3 nodes),
  ir_garbled_param.spice (a node after the parameters), ir_no_core.spice: each must fail.
  ir_raw_known.txt, ir_raw_short.txt: an ngspice ascii raw file of one operating point, and
                        the same cut short.
The last test runs the bench as signoff would on ir_known.spice with a header without models:
ngspice fails, the bench must print no figure and exit 1 (one short ngspice run).
Run: python3 tests/test_ir.py (exit 1 on any failure).
"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import ir_bench as ib  # noqa: E402

MV = 1e-6     # figures in mV, compared to 1 nV


def voltages(name):
    """A case's node voltages: 'node value' lines, '#' comments."""
    out = {}
    for ln in (CASES / name).read_text().splitlines():
        if ln.strip() and not ln.startswith("#"):
            node, value = ln.split()
            out[node] = float(value)
    return out


def groups(name="ir_known.spice"):
    return ib.classify(ib.core_devices(ib.read_netlist(CASES / name)), ncmp=2)


class Netlist(unittest.TestCase):
    def test_base_names(self):
        for net, want in (("PB__label15xt319", "pb"), ("XAR_PB__label15xt319", "pb"),
                          ("xar_x7__a", "x7"), ("x1_X0__d2", "x0"), ("dietra_array_0/IREF__a3", "iref"),
                          ("XM", "xm"), ("X14", "x14"), ("Y3__p", "y3"), ("xar_xm", "xm")):
            self.assertEqual(ib.base_name(net), want, net)

    def test_counts_and_pieces(self):
        g = groups()
        self.assertEqual(len(g["mpd"]), 2)
        self.assertEqual([len(c) for c in g["copy"]], [1, 2])
        self.assertEqual(len(g["mnr"]), 2)
        self.assertEqual([len(c) for c in g["group"]], [2, 3])
        # copy 1's second finger is written source first: its source is the VDD piece
        f2 = [d for d in g["copy"][1] if d["name"] == "xdut.x2"][0]
        self.assertEqual(f2["s"], "xdut.vdd__s5")
        self.assertEqual(f2["g"], "xdut.pb__g5")
        # ports map to the deck's nets, VSS to ground
        x4 = [d for d in g["mnr"] if d["name"] == "xdut.x4"][0]
        self.assertEqual(x4["s"], "0")
        x3 = [d for d in g["mnr"] if d["name"] == "xdut.x3"][0]
        self.assertEqual(x3["g"], "iref")

    def test_hierarchy(self):
        # the same devices reached through subcircuits: nets named inside resolve to the
        # ngspice names of the parent's nets, internal ones get the instance path
        text = (".subckt cp D PB VDD\nXMP D PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=3\n.ends\n"
                ".subckt un D NB VSS\nXMN D NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=5\n.ends\n"
                ".subckt ar PB IREF VDD VSS\nXMPD PD PB__t VDD cp\nXC0 Y0 PB VDD cp\nXC1 Y1 PB VDD cp\n"
                "XR XM IREF VSS un\nXU0 X0 IREF VSS un\nXU1 X1 IREF__q VSS un\n.ends\n"
                ".subckt dietra_core ANODE IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 VDD VSS\n"
                "XAR PB IREF VDD VSS ar\n.ends\n")
        with tempfile.TemporaryDirectory() as d:
            Path(d, "h.spice").write_text(text)
            g = ib.classify(ib.core_devices(ib.read_netlist(Path(d, "h.spice"))), ncmp=2)
        self.assertEqual(g["mpd"][0]["g"], "xdut.xar.pb__t")
        self.assertEqual(g["copy"][0][0]["g"], "xdut.pb")
        self.assertEqual(g["copy"][1][0]["s"], "vdd")
        self.assertEqual(g["group"][1][0]["g"], "xdut.xar.iref__q")
        self.assertEqual(g["mnr"][0]["name"], "xdut.xar.xr.xmn")


class Figures(unittest.TestCase):
    def check(self, fig, want):
        for name, value in want.items():
            self.assertAlmostEqual(fig[name], value, delta=MV, msg=name)

    def test_known(self):
        fig = ib.figures(groups(), voltages("ir_known.txt"))
        self.assertAlmostEqual(fig["mpd_vsg"], 0.898, delta=1e-9)
        self.assertAlmostEqual(fig["mnr_vgs"], 0.69925, delta=1e-9)
        self.assertAlmostEqual(fig["copy_mv"][0], -1.5, delta=MV)
        self.assertAlmostEqual(fig["copy_mv"][1], 2.0, delta=MV)
        self.assertAlmostEqual(fig["group_mv"][0], -0.1, delta=MV)
        self.assertAlmostEqual(fig["group_mv"][1], 0.816667, delta=1e-5)
        self.check(fig, {"ir_copy_mv": 2.0, "ir_mv": 2.0, "pb_tap_mv": 4.0, "nb_tap_mv": 2.0})
        self.assertAlmostEqual(fig["ir_group_mv"], 0.816667, delta=1e-5)

    def test_worst_first(self):
        fig = ib.figures(groups(), voltages("ir_worst_first.txt"))
        self.assertAlmostEqual(fig["copy_mv"][0], -3.0, delta=MV)
        self.assertAlmostEqual(fig["copy_mv"][1], 1.0, delta=MV)
        self.assertAlmostEqual(fig["group_mv"][0], 0.5, delta=MV)
        self.assertAlmostEqual(fig["group_mv"][1], -0.2, delta=MV)
        self.check(fig, {"ir_copy_mv": 3.0, "ir_group_mv": 0.5, "ir_mv": 3.0,
                         "pb_tap_mv": 4.5, "nb_tap_mv": 1.25})

    def test_worst_last(self):
        fig = ib.figures(groups(), voltages("ir_worst_last.txt"))
        self.assertAlmostEqual(fig["copy_mv"][0], 1.0, delta=MV)
        self.assertAlmostEqual(fig["copy_mv"][1], -3.0, delta=MV)
        self.assertAlmostEqual(fig["group_mv"][0], -0.2, delta=MV)
        self.assertAlmostEqual(fig["group_mv"][1], 0.5, delta=MV)
        self.check(fig, {"ir_copy_mv": 3.0, "ir_group_mv": 0.5, "ir_mv": 3.0,
                         "pb_tap_mv": 4.5, "nb_tap_mv": 2.2})

    def test_group_decides(self):
        # the row's figure is the larger of the two, here the groups'
        v = voltages("ir_known.txt")
        v["xdut.iref__e"] += 0.012          # group 1 +0.816667 + 4.0 mV
        fig = ib.figures(groups(), v)
        self.assertAlmostEqual(fig["ir_mv"], 4.816667, delta=1e-5)
        self.assertAlmostEqual(fig["ir_copy_mv"], 2.0, delta=MV)

    def test_report_lines(self):
        lines = ib.report(groups(), ib.figures(groups(), voltages("ir_known.txt")))
        judged = [ln for ln in lines if " = " in ln]
        self.assertEqual([ln.split(" = ")[0] for ln in judged],
                         ["ir_copy_mv", "ir_group_mv", "ir_mv", "pb_tap_mv", "nb_tap_mv"])
        self.assertTrue(all(ln.startswith("*") for ln in lines if " = " not in ln))
        self.assertIn("* copy 1 - MPD: +2.0000 mV", lines)
        self.assertIn("* copy 0 - MPD: -1.5000 mV", lines)

    def test_missing_voltage_fails(self):
        with self.assertRaises(ib.BenchError) as e:
            ib.figures(groups(), voltages("ir_missing_voltage.txt"))
        self.assertIn("xdut.vdd__s3", str(e.exception))


class Failures(unittest.TestCase):
    def test_missing_copy(self):
        with self.assertRaises(ib.BenchError) as e:
            groups("ir_missing_copy.spice")
        self.assertIn("copy 1", str(e.exception))

    def test_missing_mpd(self):
        with self.assertRaises(ib.BenchError) as e:
            groups("ir_missing_mpd.spice")
        self.assertIn("MPD", str(e.exception))

    def test_all_15_needed(self):
        # the bench proper wants 15 copies and groups: the 2-comparator netlist fails
        with self.assertRaises(ib.BenchError):
            ib.classify(ib.core_devices(ib.read_netlist(CASES / "ir_known.spice")))

    def test_garbled(self):
        for name in ("ir_garbled.spice", "ir_garbled_param.spice"):
            with self.assertRaises(ib.BenchError, msg=name):
                groups(name)

    def test_no_core_or_no_file(self):
        for name in ("ir_no_core.spice", "ir_absent.spice"):
            with self.assertRaises(ib.BenchError, msg=name):
                ib.read_netlist(CASES / name)

    def test_raw(self):
        v = ib.read_raw(CASES / "ir_raw_known.txt")
        self.assertEqual(v, {"anode": 0.9123456789, "xdut.pb__label15xt319": 1.234567891,
                             "xdut.dietra_array_0/pb__g3": 0.903})
        with self.assertRaises(ib.BenchError):
            ib.read_raw(CASES / "ir_raw_short.txt")
        with self.assertRaises(ib.BenchError):
            ib.read_raw(CASES / "ir_raw_absent.txt")

    def test_deck(self):
        env = {"header": "/h.spice", "netlist": "/n.spice", "vdd": 1.98, "iref": 20e-6}
        ports = ib.read_netlist(CASES / "ir_known.spice")["dietra_core"]["ports"]
        text = ib.deck(env, ports)
        self.assertIn("IIN 0 anode {15*iref}", text)
        self.assertIn("IREF 0 iref {iref}", text)
        self.assertIn(".param vdd=1.98", text)
        self.assertIn("XDUT anode iref " + " ".join(f"t{k}" for k in range(15)) + " vdd 0 dietra_core", text)

    def test_failed_simulation_fails_silently(self):
        # the known netlist with a header without models: ngspice fails, no figure, exit 1
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on the PATH")
        with tempfile.TemporaryDirectory() as d:
            Path(d, "h.spice").write_text("* no models\n")
            env = dict(os.environ, SIGNOFF_HEADER=f"{d}/h.spice",
                       SIGNOFF_NETLIST=str(CASES / "ir_known.spice"),
                       SIGNOFF_DIR=d, SIGNOFF_VDD="1.8", SIGNOFF_IREF="20u")
            done = subprocess.run([sys.executable, str(ROOT / "benches/ir_bench.py")], env=env,
                                  capture_output=True, text=True, cwd=ROOT, timeout=300)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("ir_bench:", done.stderr)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as d:
            Path(d, "h.spice").write_text("* no models\n")
            env = dict(os.environ, SIGNOFF_HEADER=f"{d}/h.spice", SIGNOFF_NETLIST=f"{d}/absent.spice",
                       SIGNOFF_DIR=d, SIGNOFF_VDD="1.8", SIGNOFF_IREF="20u")
            done = subprocess.run([sys.executable, str(ROOT / "benches/ir_bench.py")], env=env,
                                  capture_output=True, text=True, cwd=ROOT, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("missing", done.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
