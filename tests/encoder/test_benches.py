#!/usr/bin/env python3
"""Tests of the encoder's logic benches: benches/encoder_bench.sh and benches/encoder_reset.sh.

Each case copies rtl/, model/ and benches/ to a scratch folder, changes one thing there
(a slip in the RTL, the model or the netlist, or a missing or garbled input) and runs the
copy's runner. A clean copy must pass with its known counts; each slip must be counted
(failures > 0, or unknown CODE bits); a missing or garbled input must print no figure and
exit non-zero. Fault F4 is applied from tests/faults/f4_onehot_no_not.patch as signoff does.
Prints one line a case and closes with 'N passed, N failed'; exit 1 on any failure.
Needs iverilog, vvp and patch; the reset cases need build/logic/dietra_encoder_mapped.v
(make encoder). Run from anywhere:  python3 tests/encoder/test_benches.py
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MAPPED = ROOT / "build" / "logic" / "dietra_encoder_mapped.v"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
RTL = "rtl/dietra_encoder.sv"
MODEL = "model/dietra_model.sv"

# RTL slips: (old, new) replaced once in rtl/dietra_encoder.sv
RTL_SLIPS = {
    "two_input_and": ("h[c] = tx[c] & tx[c+1] & ~tx[c+2];", "h[c] = tx[c+1] & ~tx[c+2];"),
    "falling_edge": ("always_ff @(posedge clk or negedge rst_n)", "always_ff @(negedge clk or negedge rst_n)"),
    "sync_reset": ("always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)"),
    "reset_to_ones": ("if (!rst_n) t_q <= '0;", "if (!rst_n) t_q <= '1;"),
    "code_bits_0_1_swapped": ("if (h[c]) code = code | 4'(c);",
                              "if (h[c]) code = code | {4'(c) & 4'b1100 | (4'(c) >> 1) & 4'b0001 | (4'(c) << 1) & 4'b0010};"),
    "two_clocks_latency": ("if (!rst_n) t_q <= '0;\n        else        t_q <= t;",
                           "if (!rst_n) begin t_p <= '0; t_q <= '0; end\n        else begin t_p <= t; t_q <= t_p; end"),
}
EXTRA_DECL = {"two_clocks_latency": ("logic [14:0] t_q;", "logic [14:0] t_q, t_p;")}
# model slip: threshold 7 of the model 0.1 LSB high (the levels 0.05 LSB either side see it)
MODEL_SLIP = ("th_lsb[k] = x;", "th_lsb[k] = x + (k == 7 ? 0.1 : 0.0);")


def scratch():
    top = Path(tempfile.mkdtemp(prefix="dietra_enc_", dir="/tmp"))
    for d in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / d, top / d)
    return top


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
    return done.returncode, {k: int(v) for k, v in FIGURE.findall(done.stdout)}, done.stdout


def expect(rc, figs, want):
    """want: {figure: ('==', n) or ('>', n)}; rc must be 0."""
    if rc != 0:
        return False, f"exit {rc}"
    wrong = []
    for name, (op, n) in want.items():
        if name not in figs:
            wrong.append(f"{name} not printed")
        elif (op == "==" and figs[name] != n) or (op == ">" and not figs[name] > n):
            wrong.append(f"{name} = {figs[name]}, expected {op} {n}")
    return not wrong, "; ".join(wrong) or ", ".join(f"{k} = {figs[k]}" for k in want)


def nothing(rc, figs):
    if rc == 0 or figs:
        return False, f"exit {rc}, printed {sorted(figs)} from a bad input"
    return True, f"no figure, exit {rc}"


def case_clean_bench(top):
    return expect(*run(top, "encoder_bench.sh")[:2], {"failures": ("==", 0), "checks": (">", 10000),
                                                      "known_limits": ("==", 10)})


def case_f4(top):
    patch = ROOT / "tests" / "faults" / "f4_onehot_no_not.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=top, capture_output=True, text=True)
    if done.returncode != 0:
        return False, f"patch failed: {done.stdout}{done.stderr}"
    return expect(*run(top, "encoder_bench.sh")[:2], {"failures": (">", 0), "checks": (">", 10000)})


def rtl_slip(name):
    def case(top):
        old, new = RTL_SLIPS[name]
        replace(top / RTL, old, new)
        if name in EXTRA_DECL:
            replace(top / RTL, *EXTRA_DECL[name])
        return expect(*run(top, "encoder_bench.sh")[:2], {"failures": (">", 0)})
    return case


def case_model_threshold(top):
    replace(top / MODEL, *MODEL_SLIP)
    return expect(*run(top, "encoder_bench.sh")[:2], {"failures": (">", 0)})


def case_bench_no_model(top):
    (top / MODEL).unlink()
    return nothing(*run(top, "encoder_bench.sh")[:2])


def case_bench_garbled_rtl(top):
    replace(top / RTL, "endmodule", "endmodul")
    return nothing(*run(top, "encoder_bench.sh")[:2])


def case_bench_no_checks_line(top):
    replace(top / "benches" / "encoder_bench.sv", '$display("checks = %0d", checks);', "")
    return nothing(*run(top, "encoder_bench.sh")[:2])


def case_bench_unfinished(top):
    replace(top / "benches" / "encoder_bench.sv", "#(T_CLK * 40000);", "#(T_CLK * 4000);")
    return nothing(*run(top, "encoder_bench.sh")[:2])


def case_clean_reset(top):
    return expect(*run(top, "encoder_reset.sh", MAPPED)[:2], {"unknown_outputs": ("==", 0),
                                                             "nonzero_outputs": ("==", 0)})


def case_reset_rtl_sync(top):
    # the RTL's ROM reads an unknown register as code 0: the register count shows the slip
    replace(top / RTL, *RTL_SLIPS["sync_reset"])
    return expect(*run(top, "encoder_reset.sh", MAPPED)[:2], {"unknown_register_bits_rtl": ("==", 15)})


def case_reset_gate_no_reset(top):
    # the mapped netlist with its reset flops swapped for the kit's flops without reset
    text = MAPPED.read_text().replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1")
    text, n = re.subn(r"\s*\.RESET_B\(rst_n\),?", "", text)
    text = re.sub(r",(\s*\))", r"\1", text)
    if n != 15:
        return False, f"{n} RESET_B pins in the mapped netlist, expected 15: the test is out of date"
    gate = top / "gate_no_reset.v"
    gate.write_text(text)
    return expect(*run(top, "encoder_reset.sh", gate)[:2], {"unknown_outputs_gate": ("==", 4),
                                                           "unknown_outputs": ("==", 4)})


def case_reset_no_netlist(top):
    return nothing(*run(top, "encoder_reset.sh", top / "absent.v")[:2])


def case_reset_garbled_netlist(top):
    gate = top / "garbled.v"
    gate.write_text(MAPPED.read_text().replace("endmodule", "endmodul"))
    return nothing(*run(top, "encoder_reset.sh", gate)[:2])


CASES = {"bench_clean": case_clean_bench, "bench_f4_patch": case_f4}
CASES.update({f"bench_rtl_{n}": rtl_slip(n) for n in RTL_SLIPS})
CASES.update({"bench_model_threshold_7_high": case_model_threshold,
              "bench_no_model": case_bench_no_model, "bench_garbled_rtl": case_bench_garbled_rtl,
              "bench_no_checks_line": case_bench_no_checks_line, "bench_unfinished": case_bench_unfinished,
              "reset_clean": case_clean_reset, "reset_rtl_sync_reset": case_reset_rtl_sync,
              "reset_gate_no_reset": case_reset_gate_no_reset, "reset_no_netlist": case_reset_no_netlist,
              "reset_garbled_netlist": case_reset_garbled_netlist})


def main():
    for tool in ("iverilog", "vvp", "patch"):
        if not shutil.which(tool):
            print(f"{tool} is not on the PATH: the encoder bench tests can't run")
            return 1
    if not MAPPED.exists():
        print(f"{MAPPED} is missing (make encoder): the reset tests can't run")
        return 1
    passed = failed = 0
    for name, case in CASES.items():
        top = scratch()
        try:
            ok, why = case(top)
        except (RuntimeError, subprocess.TimeoutExpired) as err:
            ok, why = False, str(err)
        finally:
            shutil.rmtree(top, ignore_errors=True)
        print(f"{'PASS' if ok else 'FAIL'} {name}: {why}")
        passed, failed = passed + ok, failed + (not ok)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
