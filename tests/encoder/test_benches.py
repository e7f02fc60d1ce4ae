#!/usr/bin/env python3
"""Tests of the encoder's logic benches: benches/encoder_bench.sh and benches/encoder_reset.sh.

Each case copies rtl/, model/ and benches/ to a scratch folder, changes one thing there
(a slip in the RTL, the model or a netlist, or a missing or garbled input) and runs the
copy's runner. A clean copy must pass with its known counts; each slip must be counted
(failures > 0, unknown CODE bits or failed checks of the reset synchroniser); a missing or
garbled input must print no figure and exit non-zero. Fault F4 is applied from
tests/faults/f4_onehot_no_not.patch as signoff does.
Python's unittest: one test a case (test_<case>); a case that fails today would be marked as
an expected failure with its reason, never removed (none is).
Needs iverilog, vvp and patch; the reset cases need build/logic/dietra_encoder_mapped.v
(make encoder) and the routed build/flow/results/sky130hd/dietra_encoder/base/6_final.v
(make flow-spice). Run from anywhere:  python3 tests/encoder/test_benches.py [-v]
(exit 1 on any failure).
"""

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MAPPED = ROOT / "build" / "logic" / "dietra_encoder_mapped.v"
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "dietra_encoder" / "base" / "6_final.v"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
RTL = "rtl/dietra_encoder.sv"
MODEL = "model/dietra_model.sv"

# RTL slips: (old, new) replaced once in rtl/dietra_encoder.sv
RTL_SLIPS = {
    "two_input_and": ("h[c] = tx[c] & tx[c+1] & ~tx[c+2];", "h[c] = tx[c+1] & ~tx[c+2];"),
    "falling_edge": ("always_ff @(posedge clk or negedge rst_q_n)", "always_ff @(negedge clk or negedge rst_q_n)"),
    "sync_reset": ("always_ff @(posedge clk or negedge rst_q_n)", "always_ff @(posedge clk)"),
    "reset_to_ones": ("if (!rst_q_n) t_q <= '0;", "if (!rst_q_n) t_q <= '1;"),
    "code_bits_0_1_swapped": ("if (h[c]) code = code | 4'(c);",
                              "if (h[c]) code = code | {4'(c) & 4'b1100 | (4'(c) >> 1) & 4'b0001 | (4'(c) << 1) & 4'b0010};"),
    "two_clocks_latency": ("if (!rst_q_n) t_q <= '0;\n        else          t_q <= t;",
                           "if (!rst_q_n) begin t_p <= '0; t_q <= '0; end\n        else begin t_p <= t; t_q <= t_p; end"),
    # the reset synchroniser: none (the register reset from the pin), one flop, or its flops
    # reset only on an edge (the assertion then waits for CLK)
    "no_synchroniser": ("assign rst_q_n = rst_sync[1];", "assign rst_q_n = rst_n;"),
    "one_flop_synchroniser": ("assign rst_q_n = rst_sync[1];", "assign rst_q_n = rst_sync[0];"),
    "synchroniser_sync_reset": ("always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)"),
}
EXTRA_DECL = {"two_clocks_latency": ("logic [14:0] t_q;", "logic [14:0] t_q, t_p;")}
# model slip: threshold 7 of the model 0.1 LSB high (the levels 0.05 LSB either side see it)
MODEL_SLIP = ("th_lsb[k] = x;", "th_lsb[k] = x + (k == 7 ? 0.1 : 0.0);")
# cases that fail today, with the reason: {name: reason} (none)
EXPECTED_FAILURES = {}


def replace(path, old, new):
    text = path.read_text()
    if text.count(old) != 1:
        raise RuntimeError(f"'{old[:40]}...' is not in {path.name} once: the test is out of date")
    path.write_text(text.replace(old, new))


def run(top, runner, *args):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["TMPDIR"] = "/tmp"
    done = subprocess.run([str(top / "benches" / runner), *map(str, args)], capture_output=True,
                          text=True, timeout=600, env=env)
    return done.returncode, {k: int(v) for k, v in FIGURE.findall(done.stdout)}


def retie_flops(text, flop, net):
    """The netlist with the RESET_B pins of the flops whose output is named flop (a prefix,
    e.g. 't_q') tied to net instead; (text, count)."""
    pattern = re.compile(r"(sky130_fd_sc_hd__dfrtp_1\s+\S+\s*\((?:(?!\);).)*?\.Q\(\s*\\?"
                         + re.escape(flop) + r"(?:(?!\);).)*?\.RESET_B\()([^)]*)(\))", re.S)
    return pattern.subn(lambda m: m.group(1) + net + m.group(3), text)


class EncoderBenchTest(unittest.TestCase):
    """One test a case; each in a scratch copy of rtl/, model/ and benches/."""

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp", "patch"):
            if not shutil.which(tool):
                raise RuntimeError(f"{tool} is not on the PATH: the encoder bench tests can't run")

    def setUp(self):
        self.top = Path(tempfile.mkdtemp(prefix="dietra_enc_", dir="/tmp"))
        for d in ("rtl", "model", "benches"):
            shutil.copytree(ROOT / d, self.top / d)

    def tearDown(self):
        shutil.rmtree(self.top, ignore_errors=True)

    def need_netlists(self):
        for f in (MAPPED, ROUTED):
            self.assertTrue(f.exists(), f"{f} is missing (make encoder flow-spice): the reset tests can't run")

    def expect(self, result, want):
        """want: {figure: ('==', n) or ('>', n)}; the runner's exit must be 0."""
        rc, figs = result
        self.assertEqual(rc, 0, f"exit {rc}")
        wrong = []
        for name, (op, n) in want.items():
            if name not in figs:
                wrong.append(f"{name} not printed")
            elif (op == "==" and figs[name] != n) or (op == ">" and not figs[name] > n):
                wrong.append(f"{name} = {figs[name]}, expected {op} {n}")
        self.assertFalse(wrong, "; ".join(wrong))

    def nothing(self, result):
        rc, figs = result
        self.assertFalse(rc == 0 or figs, f"exit {rc}, printed {sorted(figs)} from a bad input")

    def reset_run(self, gate=MAPPED, routed=ROUTED):
        self.need_netlists()
        return run(self.top, "encoder_reset.sh", gate, routed)

    # ------------------------------------------------------------------ encoder_bench
    def test_bench_clean(self):
        self.expect(run(self.top, "encoder_bench.sh"),
                    {"failures": ("==", 0), "checks": (">", 10000), "known_limits": ("==", 10)})

    def test_bench_f4_patch(self):
        patch = ROOT / "tests" / "faults" / "f4_onehot_no_not.patch"
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=self.top,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, f"patch failed: {done.stdout}{done.stderr}")
        self.assertNotRegex(done.stdout, r"(?i)offset|fuzz", f"patch applied loosely: {done.stdout}")
        self.expect(run(self.top, "encoder_bench.sh"), {"failures": (">", 0), "checks": (">", 10000)})

    def test_bench_model_threshold_7_high(self):
        replace(self.top / MODEL, *MODEL_SLIP)
        self.expect(run(self.top, "encoder_bench.sh"), {"failures": (">", 0)})

    def test_bench_no_model(self):
        (self.top / MODEL).unlink()
        self.nothing(run(self.top, "encoder_bench.sh"))

    def test_bench_garbled_rtl(self):
        replace(self.top / RTL, "endmodule", "endmodul")
        self.nothing(run(self.top, "encoder_bench.sh"))

    def test_bench_no_checks_line(self):
        replace(self.top / "benches" / "encoder_bench.sv", '$display("checks = %0d", checks);', "")
        self.nothing(run(self.top, "encoder_bench.sh"))

    def test_bench_unfinished(self):
        replace(self.top / "benches" / "encoder_bench.sv", "#(T_CLK * 40000);", "#(T_CLK * 4000);")
        self.nothing(run(self.top, "encoder_bench.sh"))

    # ------------------------------------------------------------------ encoder_reset
    def test_reset_clean(self):
        self.expect(self.reset_run(), {"unknown_outputs": ("==", 0), "nonzero_outputs": ("==", 0),
                                       "unknown_register_bits_rtl": ("==", 0),
                                       "unknown_register_bits_gate": ("==", 0),
                                       "unknown_register_bits_routed": ("==", 0),
                                       "unknown_sync_bits": ("==", 0), "sync_errors": ("==", 0),
                                       "sync_checks": (">", 0)})

    def test_reset_rtl_sync_reset(self):
        # the RTL's ROM reads an unknown register as code 0: the register count shows the slip
        replace(self.top / RTL, *RTL_SLIPS["sync_reset"])
        self.expect(self.reset_run(), {"unknown_register_bits_rtl": ("==", 15),
                                       "sync_errors_rtl": (">", 0)})

    def test_reset_rtl_no_synchroniser(self):
        replace(self.top / RTL, *RTL_SLIPS["no_synchroniser"])
        self.expect(self.reset_run(), {"sync_errors_rtl": (">", 0), "sync_errors_gate": ("==", 0),
                                       "sync_errors_routed": ("==", 0)})

    def test_reset_gate_no_reset(self):
        # the mapped netlist with its reset flops swapped for the kit's flops without reset
        self.need_netlists()
        text = MAPPED.read_text().replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1")
        text, n = re.subn(r"\s*\.RESET_B\([^)]*\),?", "", text)
        text = re.sub(r",(\s*\))", r"\1", text)
        self.assertEqual(n, 17, f"{n} RESET_B pins in the mapped netlist, expected 17: the test is out of date")
        gate = self.top / "gate_no_reset.v"
        gate.write_text(text)
        self.expect(self.reset_run(gate=gate), {"unknown_outputs_gate": ("==", 4),
                                                "unknown_outputs": ("==", 4)})

    def test_reset_gate_one_flop_synchroniser(self):
        # the mapped netlist's register reset from the synchroniser's first flop
        self.need_netlists()
        text, n = retie_flops(MAPPED.read_text(), "t_q", "rst_sync[0]")
        self.assertEqual(n, 15, f"{n} register flops retied, expected 15: the test is out of date")
        gate = self.top / "gate_one_flop.v"
        gate.write_text(text)
        self.expect(self.reset_run(gate=gate), {"sync_errors_gate": (">", 0), "sync_errors_rtl": ("==", 0)})

    def test_reset_routed_no_synchroniser(self):
        # the routed netlist's register reset from the pin's buffered RST_N (the net on the
        # synchroniser's reset pins)
        self.need_netlists()
        text = ROUTED.read_text()
        pin = re.search(r"\.Q\(\\rst_sync\[0\] \),\s*\.RESET_B\(([^)]*)\)", text)
        self.assertIsNotNone(pin, "no synchroniser flop in the routed netlist: the test is out of date")
        text, n = retie_flops(text, "t_q", pin.group(1))
        self.assertEqual(n, 15, f"{n} register flops retied, expected 15: the test is out of date")
        routed = self.top / "routed_no_synchroniser.v"
        routed.write_text(text)
        self.expect(self.reset_run(routed=routed), {"sync_errors_routed": (">", 0),
                                                    "sync_errors_gate": ("==", 0)})

    def test_reset_no_netlist(self):
        self.need_netlists()
        self.nothing(run(self.top, "encoder_reset.sh", self.top / "absent.v", ROUTED))

    def test_reset_no_routed_netlist(self):
        self.need_netlists()
        self.nothing(run(self.top, "encoder_reset.sh", MAPPED, self.top / "absent.v"))

    def test_reset_garbled_netlist(self):
        self.need_netlists()
        gate = self.top / "garbled.v"
        gate.write_text(MAPPED.read_text().replace("endmodule", "endmodul"))
        self.nothing(self.reset_run(gate=gate))

    def test_reset_routed_renamed_register(self):
        # the bench reads the routed register by the flow's names: a netlist without them
        # can't run, and says so
        self.need_netlists()
        routed = self.top / "routed_renamed.v"
        routed.write_text(ROUTED.read_text().replace("\\t_q[", "\\reg_q["))
        self.nothing(self.reset_run(routed=routed))


def add_slip(name):
    def test(self):
        old, new = RTL_SLIPS[name]
        replace(self.top / RTL, old, new)
        if name in EXTRA_DECL:
            replace(self.top / RTL, *EXTRA_DECL[name])
        self.expect(run(self.top, "encoder_bench.sh"), {"failures": (">", 0)})
    setattr(EncoderBenchTest, f"test_bench_rtl_{name}", test)


for _name in RTL_SLIPS:
    add_slip(_name)

for _name, _reason in EXPECTED_FAILURES.items():
    setattr(EncoderBenchTest, f"test_{_name}",
            unittest.expectedFailure(getattr(EncoderBenchTest, f"test_{_name}")))


if __name__ == "__main__":
    unittest.main()
