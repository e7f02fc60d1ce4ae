#!/usr/bin/env python3
"""Tests of the model bench's own code (benches/model_bench.py) and of the real-number model
(model/dietra_model.sv with rtl/dietra_encoder.sv, through benches/model_ramp.sv).

Inputs are hand-made tables in tests/cases/model_*:
  model_array_known.txt    array run with I_REF = 1 uA: group k sinks (2k+1) 0.51 + 0.08 LSB
                           (one unit 0.51 LSB, so beta = 1.02; a fixed extra sink of 0.08 LSB),
                           every copy carries 0.99 of the input: two rows, zero and 15.5 LSB.
  model_array_copy3.txt    the same with copy 3 at 1.01 of the input.
  model_array_garbled.txt  one number replaced by text; model_array_short.txt: i(vc14) missing.
  model_gain_known.txt     15 gain stages, OUT rising through 0.9 V at IN = 0.85 V (stage 4:
                           0.95 V); model_gain_inverted.txt: stage 2's OUT falls (a swapped edge).
  model_ramp_known.txt     th0..th14 as the ramp deck prints them; model_ramp_missing.txt: no th7.
  model_params_known.txt   beta 1.04, alpha 1.0 at 0 falling linearly to 0.96 at 16 LSB,
                           dI_14 = 0.1 LSB; model_params_garbled.txt, model_params_short.txt.
The linearity record's arithmetic (scripts/linearity.py) is tested on hand-made thresholds
and parameter sets written in the test itself.
Run: python3 tests/test_model.py (needs iverilog and vvp on the PATH; exit 1 on any failure).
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
import model_bench as mb  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import linearity as lin  # noqa: E402


def run_model(params, iref="5e-6"):
    """Compile and run the model's ramp bench; (exit code, output)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the PATH")
    with tempfile.TemporaryDirectory() as d:
        vvp = Path(d, "m.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/dietra_model.sv"),
                        str(ROOT / "rtl/dietra_encoder.sv"), str(ROOT / "benches/model_ramp.sv")],
                       check=True, capture_output=True)
        args = ["vvp", "-n", str(vvp), f"+iref={iref}"]
        if params is not None:
            args.append(f"+dietra_params={params}")
        done = subprocess.run(args, capture_output=True, text=True, timeout=300)
        return done.returncode, done.stdout + done.stderr


class Fit(unittest.TestCase):
    def test_known_array(self):
        p = mb.fit_params(mb.read_table(CASES / "model_array_known.txt"), 1e-6)
        self.assertAlmostEqual(p["beta"], 1.02, places=6)
        self.assertAlmostEqual(p["s0"], 0.08, places=6)
        for x, a in p["alpha"]:
            self.assertAlmostEqual(a, 0.99, places=6)
        self.assertAlmostEqual(p["alpha"][0][0], 0.5 - 0.08, places=6)
        for d in p["di"]:                       # pedestal residual 0.08 (1 - 0.99)
            self.assertAlmostEqual(d, 0.0008, places=6)
        self.assertAlmostEqual(p["groups"][14], 29 * 0.51 + 0.08, places=6)

    def test_copy_offset_sign(self):
        # copy 3 at 1.01: its threshold is S_3 / 1.01 - s0 = 3.53386 LSB, and others move little
        p = mb.fit_params(mb.read_table(CASES / "model_array_copy3.txt"), 1e-6)
        self.assertAlmostEqual(p["copy_ratio"][3], 1.01, places=6)
        self.assertLess(p["di"][3], -0.05)      # a stronger copy lowers its threshold
        with tempfile.TemporaryDirectory() as d:
            mb.write_params(p, Path(d, "p.txt"))
            rc, out = run_model(Path(d, "p.txt"), "1e-6")
        self.assertEqual(rc, 0, out)
        th = mb.parse_figures(out, "model_th", 15)
        self.assertAlmostEqual(th[3], 3.533861, delta=0.002)
        self.assertAlmostEqual(th[0], 0.515960, delta=0.002)

    def test_known_thresholds_through_model(self):
        # T_k = (S_k - 0.99 s0) / 0.99: T_0 0.515960, T_3 3.606869, T_14 14.940202 LSB
        p = mb.fit_params(mb.read_table(CASES / "model_array_known.txt"), 1e-6)
        with tempfile.TemporaryDirectory() as d:
            mb.write_params(p, Path(d, "p.txt"))
            rc, out = run_model(Path(d, "p.txt"), "1e-6")
        self.assertEqual(rc, 0, out)
        th = mb.parse_figures(out, "model_th", 15)
        for k, want in ((0, 0.515960), (3, 3.606869), (14, 14.940202)):
            self.assertAlmostEqual(th[k], want, delta=0.001)

    def test_garbled_and_short_fail(self):
        for name in ("model_array_garbled.txt", "model_array_short.txt", "model_array_absent.txt"):
            with self.assertRaises(mb.BenchError, msg=name):
                mb.fit_params(mb.read_table(CASES / name), 1e-6)


class Gain(unittest.TestCase):
    def test_known_vm(self):
        vm = mb.vm_from_gain(mb.read_table(CASES / "model_gain_known.txt"), 1.8)
        self.assertAlmostEqual(vm[0], 0.85, places=6)
        self.assertAlmostEqual(vm[4], 0.95, places=6)

    def test_swapped_edge_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.vm_from_gain(mb.read_table(CASES / "model_gain_inverted.txt"), 1.8)


class Figures(unittest.TestCase):
    def test_ramp_log(self):
        th = mb.parse_figures((CASES / "model_ramp_known.txt").read_text(), "th", 15)
        self.assertAlmostEqual(th[0], 0.5, places=9)
        self.assertAlmostEqual(th[14], 14.52, places=9)

    def test_missing_threshold_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.parse_figures((CASES / "model_ramp_missing.txt").read_text(), "th", 15)

    def test_worst_gap_both_orders(self):
        base = [k + 0.5 for k in range(15)]
        first = list(base); first[0] -= 0.3; first[14] += 0.1
        last = list(base); last[0] += 0.1; last[14] -= 0.3
        g, k = mb.worst_gap(first, base)
        self.assertAlmostEqual(g, 0.3, places=9); self.assertEqual(k, 0)
        g, k = mb.worst_gap(last, base)
        self.assertAlmostEqual(g, 0.3, places=9); self.assertEqual(k, 14)
        g, k = mb.worst_gap(base, last)          # the other argument order
        self.assertAlmostEqual(g, 0.3, places=9); self.assertEqual(k, 14)

    def test_spice_numbers(self):
        self.assertAlmostEqual(mb.spice_number("5u") / 5e-6, 1, places=12)
        self.assertAlmostEqual(mb.spice_number("20u") / 20e-6, 1, places=12)
        self.assertAlmostEqual(mb.spice_number("1meg") / 1e6, 1, places=12)
        self.assertEqual(mb.spice_number("1.62"), 1.62)
        with self.assertRaises(mb.BenchError):
            mb.spice_number("five")


class Model(unittest.TestCase):
    def test_ideal_default(self):
        rc, out = run_model(None)
        self.assertEqual(rc, 0, out)
        th = mb.parse_figures(out, "model_th", 15)
        for k in range(15):
            self.assertAlmostEqual(th[k], k + 0.5, delta=0.001)

    def test_known_params(self):
        # T_k = ((2k+1) 0.52 + dI_k) / alpha(T_k): T_0 0.520678, T_7 7.958338, T_14 15.804452
        rc, out = run_model(CASES / "model_params_known.txt")
        self.assertEqual(rc, 0, out)
        th = mb.parse_figures(out, "model_th", 15)
        eq = mb.parse_figures(out, "model_eq_th", 15)
        for k, want in ((0, 0.520678), (7, 7.958338), (14, 15.804452)):
            self.assertAlmostEqual(th[k], want, delta=0.001)
            self.assertAlmostEqual(eq[k], want, delta=1e-5)

    def test_bad_params_fail(self):
        for name in ("model_params_garbled.txt", "model_params_short.txt", "model_params_absent.txt"):
            rc, out = run_model(CASES / name)
            self.assertNotEqual(rc, 0, name)
            self.assertNotIn("model_th0 =", out, name)


class Linearity(unittest.TestCase):
    IDEAL = [k + 0.5 for k in range(15)]

    def test_ideal(self):
        m = lin.metrics(self.IDEAL)
        self.assertAlmostEqual(m["dnl"], 0, places=9)
        self.assertAlmostEqual(m["inl"], 0, places=9)
        self.assertAlmostEqual(m["first"], 0.5, places=9)

    def test_one_step_wide(self):
        th = list(self.IDEAL); th[5] += 0.3      # code 5 is 1.3 LSB wide, code 6 0.7
        m = lin.metrics(th)
        self.assertAlmostEqual(m["dnl"], 0.3, places=9)
        self.assertAlmostEqual(m["inl"], 0.3, places=9)

    def test_worst_first_and_last(self):
        a = list(self.IDEAL); a[1] -= 0.4; a[13] += 0.2   # worst at code 1 (and 2)
        b = list(self.IDEAL); b[1] += 0.2; b[13] -= 0.4   # worst at code 13 (and 14)
        self.assertAlmostEqual(lin.metrics(a)["dnl"], 0.4, places=9)
        self.assertAlmostEqual(lin.metrics(b)["dnl"], 0.4, places=9)

    def test_gain_and_offset(self):
        th = [0.6 + 1.1 * k for k in range(15)]           # a pure gain: no DNL, no INL
        m = lin.metrics(th)
        self.assertAlmostEqual(m["dnl"], 0, places=9)
        self.assertAlmostEqual(m["first"], 0.6, places=9)

    def test_line_fit(self):
        u, c, res = lin.line_fit([(2 * k + 1) * 0.51 + 0.08 for k in range(15)])
        self.assertAlmostEqual(u, 0.51, places=9)
        self.assertAlmostEqual(c, 0.08, places=9)
        self.assertAlmostEqual(max(abs(r) for r in res), 0, places=9)

    def test_sigmas(self):
        def run(g, u):
            return {"copy_ratio": [g] * 15, "groups": [(2 * k + 1) * u + 0.08 for k in range(15)]}
        nom = run(1.0, 0.5)
        s = lin.sigmas(nom, [run(1.01, 0.505), run(0.99, 0.495), run(1.0, 0.5)])
        self.assertAlmostEqual(s["alpha"], 0.01, places=9)        # stdev of +1, -1, 0 %
        self.assertAlmostEqual(s["alpha_shift"], 0, places=9)
        self.assertAlmostEqual(s["beta"], 0.01, places=9)         # beta = 2 u: +-0.01, 0
        s = lin.sigmas(nom, [run(1.03, 0.5), run(1.01, 0.5)])
        self.assertAlmostEqual(s["alpha_shift"], 0.02, places=9)  # mean of +3, +1 %
        self.assertAlmostEqual(s["alpha"], 0.02 ** 0.5 / 10, places=9)
        self.assertAlmostEqual(s["copy"], 0, places=9)
        self.assertAlmostEqual(s["unit"], 0, places=9)

    def test_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(lin.LinError):
                lin.load(d, "tt", "5u")


class Script(unittest.TestCase):
    def test_missing_environment_fails_silently(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "benches/model_bench.py"), "--blocks"],
                              env=env, capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_failed_simulation_fails_silently(self):
        # a netlist that ngspice cannot read: the bench prints nothing and exits 1
        with tempfile.TemporaryDirectory() as d:
            Path(d, "h.spice").write_text("* empty header\n")
            Path(d, "n.spice").write_text(".subckt dietra_gain IN OUT VDD VSS\nXbad IN OUT nosuchcell\n.ends\n")
            env = dict(os.environ, SIGNOFF_HEADER=f"{d}/h.spice", SIGNOFF_NETLIST=f"{d}/n.spice",
                       SIGNOFF_DIR=d, SIGNOFF_VDD="1.8", SIGNOFF_IREF="5u")
            done = subprocess.run([sys.executable, str(ROOT / "benches/model_bench.py"), "--blocks"],
                                  env=env, capture_output=True, text=True, cwd=ROOT, timeout=300)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
