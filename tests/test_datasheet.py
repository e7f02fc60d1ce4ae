#!/usr/bin/env python3
"""Tests of the datasheet generator (scripts/datasheet.py) and of its plots' picks
(scripts/datasheet_plots.py: the worst run, DNL and INL by code, the step deck's copy; these
need no matplotlib).

tests/cases/datasheet_run/ is a small project tree with a made-up whole run whose datasheet
lines are known: two corners, two I_REF, mismatch samples, a missed row, a row not measured,
the drawn array's configuration, the drawn core's configuration extracted with wire resistance
(its row anode, the project row ir_mirror and the ir bench's command.log at tt and ff_hot),
wake logs, the keeper and fall benches' six runs each, a crossings record and a make ir record
(doc/ir.md). Each test copies it to a scratch folder, changes one thing and runs the
generator there: the known answer, the least and greatest in both orders of values.csv, the
worst of the keeper and fall runs wherever it stands, a comparator 0 not released, and
missing or garbled inputs, which must fail (exit non-zero) and write no datasheet. Run by unittest, one test a case of TESTS
(test_<case>, in TESTS' order); a failing case gives what differs. Closes with
'N passed, N failed'; exit 1 on any failure or error. A missing case tree or generator fails
every case, never skips it.
Run: python3 tests/test_datasheet.py [unittest options, e.g. -k missing]
"""

import contextlib
import datetime
import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import counting_main  # tests/counting_main.py: the shared unittest entry point

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_run"
GENERATOR = ROOT / "scripts" / "datasheet.py"
ARGS = ["--root", ".", "--spec", "run/case/spec", "--array-spec", "run/case_array/spec",
        "--config", "signoff/case.toml", "--array-config", "signoff/case_array.toml",
        "--core-spec", "run/case_core/spec", "--core-config", "signoff/case_core.toml", "--ir", "doc/ir.md",
        "--wake", "wake", "--keeper", "keeper", "--fall", "fall", "--commit", "abc1234", "--date", "2026-01-01", "--out", "out/datasheet.md"]

# The keeper runs of the case (keeper/dietra_keeper_C_I/spec/keeper/C_iref_I/run.log.in, self-written):
# keeper_pct_k = base + 0.001 k and clamp_lsb_k = base + 0.0001 k but for the ones named here.
# tt 5 uA: keeper 0 at 0.2477 % (the largest at the first k and over the runs: missed), clamp 0
# at 0.004419 LSB; tt 20 uA: keeper 14 at 0.08 % (the largest at the last k, met); ss_cold 5 uA:
# K 0.35 V under the sink edge 0.32 V + 50 mV (missed by 20 mV); ss_cold 20 uA: clamp 3 at 0.012
# LSB (missed, the largest); ff_hot 5 uA: keeper 7 at 0.15 % (missed, not the largest); ff_hot
# 20 uA: H 1.32 V over the copy edge 1.35 V - 50 mV (missed by 20 mV).
KEEPER_KNOWN = [
    "| tt | 5 uA | 0.2477 (k = 0): **missed** | 0.004419 (k = 0): met | 0.7833 | 0.5413: met | 0.3557 | "
    "1.057: met | 1.302 | 0.2087 | 1.279 | 0.5192 |",
    "| tt | 20 uA | 0.08 (k = 14): met | 0.0024 (k = 14): met | 0.79 | 0.56: met | 0.38 | 1.1: met | 1.29 | "
    "0.22 | 1.3 | 0.53 |",
    "| ss_cold | 5 uA | 0.09 (k = 7): met | 0.0034 (k = 14): met | 0.85 | 0.35: **missed** | 0.37 | 1.15: met | "
    "1.35 | 0.25 | 1.35 | 0.6 |",
    "| ss_cold | 20 uA | 0.044 (k = 14): met | 0.012 (k = 3): **missed** | 0.86 | 0.45: met | 0.39 | 1.18: met | "
    "1.36 | 0.26 | 1.36 | 0.61 |",
    "| ff_hot | 5 uA | 0.15 (k = 7): **missed** | 0.0044 (k = 14): met | 0.72 | 0.5: met | 0.33 | 1.2: met | "
    "1.25 | 0.18 | 1.22 | 0.47 |",
    "| ff_hot | 20 uA | 0.054 (k = 14): met | 0.0034 (k = 14): met | 0.73 | 0.52: met | 0.34 | 1.32: **missed** | "
    "1.3 | 0.19 | 1.23 | 0.48 |",
    "- Largest keeper current: 0.2477 % at tt, 5 uA, comparator 0, **missed**.",
    "- Largest clamp current: 0.012 LSB at ss_cold, 20 uA, comparator 3, **missed**.",
    "- Least margin of K over the sink edge + 50 mV: -20 mV at ss_cold, 5 uA, **missed**.",
    "- Least margin of H under the copy edge - 50 mV: -20 mV at ff_hot, 20 uA, **missed**.",
]
# The fall runs of the case (fall/dietra_fall_C_I/spec/fall/C_iref_I/run.log.in, self-written): every
# comparator 0 released, ss_cold 5 uA the slowest at 5 uA (412.3 ns, missed); the tt runs'
# cells are the whole run's, ss_cold 20 uA's array is its schematic, the rest not recorded.
FALL_KNOWN = [
    "| tt | 5 uA | 248.8 | met | 0.04108 | extracted (dietra_array) |",
    "| tt | 20 uA | 120.5 | - (none) | 0.0301 | extracted (dietra_array) |",
    "| ss_cold | 5 uA | 412.3 | **missed** | 0.05 | not recorded in the run |",
    "| ss_cold | 20 uA | 150.2 | - (none) | 0.035 | schematic |",
    "| ff_hot | 5 uA | 359.1 | met | 0.0412 | not recorded in the run |",
    "- Slowest release at 5 uA: 412.3 ns at ss_cold, **missed**.",
]
KEEPER_LOG = "keeper/{}/spec/keeper/{}/run.log"
FALL_LOG = "fall/{}/spec/fall/{}/run.log"


def keeper_log(corner, iref):
    return KEEPER_LOG.format(f"dietra_keeper_{corner}_{iref}", f"{corner}_iref_{iref}")


def fall_log(corner, iref):
    return FALL_LOG.format(f"dietra_fall_{corner}_{iref}", f"{corner}_iref_{iref}")


# The drawn core's configuration of the case (signoff/case_core.toml, run/case_core, doc/ir.md,
# self-written but for the ir run at tt, which is a real command.log of benches/ir_bench.py):
# dietra_core extracted with wire resistance (parasitics = "rc"), the row anode met at ss_cold,
# ir_mirror missed at tt (copy 0, 1.4949 mV; an open item) and met at ff_hot (group 12, -0.4512
# mV, the largest there); ir.md's largest difference T_14 -0.1430 LSB.
CORE_KNOWN = [
    "Configuration signoff/case_core.toml (the drawn core, kind analog, wire resistance), same run:",
    "| anode: Anode voltage at 320 uA, the drawn core alone | at most 1.1 | 0.81 (ss_cold, 20 uA) | "
    "- (row at ss_cold only) | 0.81 (ss_cold, 20 uA) | V | extracted with wire resistance (dietra_core) | met |",
    "| ir_mirror: Largest gate difference, copy against MPD or group against MNR | at most 0.5 | "
    "0.4512 (ff_hot, 20 uA) | 1.495 | 1.495 (tt, 20 uA) | mV | operating point on the core's resistive "
    "extraction | **missed**: 1.495 mV at tt, 20 uA (open item) |",
    "| case_core | dietra_core | extracted by Magic, with wire resistance |",
    "- `signoff run signoff/case_core.toml`: SIGNOFF OPEN.",
    "| k | copy k - MPD, tt, 20 uA | copy k - MPD, ff_hot, 20 uA | group k - MNR, tt, 20 uA | "
    "group k - MNR, ff_hot, 20 uA |",
    "| 0 | +1.495 | +0.3821 | +0.062 | +0.0158 |",
    "| 12 | +0.1838 | +0.047 | +0.2399 | -0.4512 |",
    "| 14 | -0.0421 | -0.0108 | +0.2039 | +0.0521 |",
    "| tt, 20 uA | 1.495 | 0.2399 | 1.495 | 0 | 0 |",
    "| ff_hot, 20 uA | 0.3821 | 0.4512 | 0.4512 | 0 | 0 |",
    "- tt, 20 uA: largest 1.495 mV at copy 0, **missed**.",
    "- ff_hot, 20 uA: largest 0.4512 mV at group 12, met.",
    "- Largest difference: T_14 -0.143 LSB (resistive 14.36, C only 14.5 LSB).",
    "- Largest DNL: 0.0968 LSB resistive, 0.0021 LSB C only; largest INL: 0.1074 LSB resistive, "
    "0.0018 LSB C only; endpoint gain -1.029 % resistive, -0.005 % C only.",
    "| 14 | 14.3571 | 14.5001 | -0.1430 |",
    "From the core configuration's report of the run: area 152346 um2, extracted wiring 18234 fF; DRC "
    "pass, LVS pass, extraction with wire resistance pass, planted faults pass.",
    "- case_core:spec:ir_mirror: copies 0 .. 4 stand more than 1 mV off MPD at tt",
]
IR_LOG = "run/case_core/spec/ir/{}_iref_20u/command.log"

# Lines the case's datasheet must hold, whole.
KNOWN = [
    "| dnl: DNL, largest magnitude | at most 0.5 | 0.05 (ss_cold, 20 uA, sample 1) | 0.011 (5 uA), "
    "0.022 (20 uA) | 0.31 (tt, 5 uA, sample 2) | LSB | extracted (dietra_array) | met |",
    "| step_code: Code after the step | at least 8, at most 8 | 7 (ss_cold, 5 uA) | 8 (5 uA), 8 (20 uA) | "
    "8 (tt, 5 uA) | code | not recorded in the run | **missed**: code 7 at ss_cold, 5 uA (open item) |",
    "| anode: Anode voltage at 320 uA | at most 1.1 | 0.78 (ss_cold, 20 uA) | - (row at ss_cold only) | "
    "0.78 (ss_cold, 20 uA) | V | not recorded in the run | met |",
    "| model_agreement: Model against transistors | at most 0.25 | - | - | - | LSB | - | not measured (open item) |",
    "| gain_error: Systematic gain error | at least -0.5, at most 0.5 | -2 (ss_cold, 5 uA) | -1 (5 uA), "
    "-0.5 (20 uA) | 0.25 (ss_cold, 20 uA) | % | extracted (dietra_array) | **missed**: -2 % at ss_cold, 5 uA |",
    "| first_transition: First transition of the drawn array | at least 0.1, at most 0.9 | 0.48 (tt, 5 uA, "
    "sample 1) | - (no run without mismatch) | 0.55 (tt, 5 uA, sample 2) | LSB | extracted (dietra_array) | met |",
    "| tt | 5 uA | -1 | 2 | -1 | 0.7071 |",
    "| ss_cold | 5 uA | -2 | 2 | -2 | 1.414 |",
    "| tt | 400 ns | 130 ns | extracted (dietra_array) |",
    "| ss_cold | 5 uA | 7 | 5 | not printed | not printed | not printed | not printed | not printed |",
    "| tt | 20 uA | 8 | 4 | 20.5 | 31 | 12 | 0.9 | 11.5 |",
    "The falling step (4 is right) reads 4 in 1 of 4 runs, 5 in 3 of 4 runs.",
    "| hot | 5 uA | extracted | - | 0.497 | 7 | 5 | -2.07 | 347.5 |",
    "| case | dietra_array | extracted by Magic |",
    "| case | dietra_input | schematic |",
    "Not run: ss_cold, 5 uA; ss_cold, 20 uA.",
    "Rows with no figure in this run (their benches had no run in it): model_agreement.",
    "- `signoff run signoff/case.toml`: SIGNOFF OPEN.",
    "- `signoff run signoff/case_array.toml`: SIGNOFF PASS.",
    "From the array configuration's report of the run: area 110697 um2, extracted wiring 14192 fF; "
    "DRC pass, LVS pass, extraction pass.",
] + KEEPER_KNOWN + FALL_KNOWN + CORE_KNOWN
# Words the datasheet must hold within a paragraph.
SNIPPETS = [
    "(make datasheet-wake), not part of the whole run; run logs dated 2026-01-01 (UTC",
    "--out keeper/dietra_keeper_C_I`), not part of the whole run; run logs dated 2026-01-02 (UTC",
    "where the whole run simulated dietra_array extracted by Magic.",
    "equal at tt, 5 uA; other than the whole run's at tt, 20 uA (dietra_input); not compared, the "
    "whole run having recorded no cells at that corner, at ss_cold, 5 uA; not recorded (no "
    "cells.spice) at ss_cold, 20 uA; ff_hot, 5 uA; ff_hot, 20 uA.",
    "--out fall/dietra_fall_C_I`, the extracted core unless FALL_FLAGS=--schematic), not part of the whole run; "
    "run logs dated 2026-01-03 to 2026-01-04 (UTC",
    "Netlists: the cells of the runs at tt, 5 uA equal those of the whole run's benches; the others differ.",
    "whole sign-off run of commit abc1234, 2026-01-01",
    "GENERATED by scripts/datasheet.py",
]



# The days the case's bench runs are dated (their run logs' modification times, UTC, set in
# the copy: a checkout's times are the checkout's): the fall run at ff_hot, 20 uA a day later.
RUN_DAYS = {"wake": "2026-01-01", "keeper": "2026-01-02", "fall": "2026-01-03",
            "fall/dietra_fall_ff_hot_20u": "2026-01-04"}


def copy_case(folder):
    """The case tree into folder; its run logs are kept as run.log.in (no build output in
    git) and get their real name, run.log, in the copy, with the times of RUN_DAYS."""
    shutil.copytree(CASE, folder)
    for path in list(Path(folder).rglob("*.log.in")):
        path.rename(path.with_name(path.name[:-len(".in")]))
    for prefix, day in sorted(RUN_DAYS.items()):   # the longer prefix last
        stamp = datetime.datetime.fromisoformat(f"{day}T12:00:00+00:00").timestamp()
        for path in (Path(folder) / prefix).rglob("run.log"):
            os.utime(path, (stamp, stamp))

def generate(change=None):
    """Copies the case, applies change(folder), runs the generator: (exit code, text or None, stderr)."""
    with tempfile.TemporaryDirectory(prefix="datasheet_test_") as scratch:
        folder = Path(scratch) / "case"
        copy_case(folder)
        if change:
            change(folder)
        done = subprocess.run([sys.executable, str(GENERATOR)] + ARGS, cwd=folder,
                              capture_output=True, text=True, timeout=120)
        out = folder / "out" / "datasheet.md"
        return done.returncode, out.read_text() if out.exists() else None, done.stderr.strip()


def edit(path, old, new):
    def change(folder):
        target = folder / path
        text = target.read_text()
        if old not in text:
            raise AssertionError(f"test setup: {old!r} not in {path}")
        target.write_text(text.replace(old, new, 1))
    return change


def remove(path):
    return lambda folder: (folder / path).unlink()


def remove_tree(path):
    return lambda folder: shutil.rmtree(folder / path)


def edits(*changes):
    def change(folder):
        for one in changes:
            one(folder)
    return change


def check_lines(change, lines):
    """The case with change(folder): the datasheet is written and holds lines, whole."""
    code, text, err = generate(change)
    if code != 0 or text is None:
        return False, f"exit {code}: {err}"
    missing = [line for line in lines if line not in text.splitlines()]
    if missing:
        return False, "missing or different: " + " || ".join(missing)
    return True, f"{len(lines)} known lines"


NOT_RELEASED_LINE = ("fall_ns not printed: T[0] did not fall after the step (comparator 0 not released "
                     "by the run's end)")


def reverse_values(folder):
    path = folder / "run/case/spec/values.csv"
    head, *lines = path.read_text().splitlines()
    path.write_text("\n".join([head] + lines[::-1]) + "\n")


def check_known(change=None):
    code, text, err = generate(change)
    if code != 0 or text is None:
        return False, f"exit {code}: {err}"
    missing = [line for line in KNOWN if line not in text.splitlines()]
    if missing:
        return False, "missing or different: " + " || ".join(missing)
    missing = [words for words in SNIPPETS if words not in text]
    if missing:
        return False, "missing words: " + " || ".join(missing)
    return True, f"{len(KNOWN)} known lines, {len(SNIPPETS)} known phrases"


def check_fails(change, why):
    code, text, err = generate(change)
    if code == 0:
        return False, f"exit 0 although {why}"
    if text is not None:
        return False, "wrote a datasheet although it failed"
    if not err:
        return False, "failed without saying why"
    return True, f"exit {code}: {err}"


def check_least_greatest():
    module = load("datasheet")
    values = [("tt iref=5u", 0.2), ("ss_cold iref=5u sample 2", -0.3), ("ff_hot iref=20u", 0.7),
              ("tt iref=20u", 0.1)]
    for order in (values, values[::-1]):
        least, greatest = module.least_greatest(order)
        if least != values[1] or greatest != values[2]:
            return False, f"least {least}, greatest {greatest} for {order}"
    # a tie goes to the first place in the corners' order, whatever the file's order
    tied = [("ss_cold iref=5u", 8.0), ("tt iref=20u", 8.0), ("tt iref=5u", 8.0), ("ff_hot iref=5u", 7.0)]
    for order in (tied, tied[::-1]):
        least, greatest = module.least_greatest(order, ["tt", "ss_cold", "ff_hot"])
        if least != ("ff_hot iref=5u", 7.0) or greatest != ("tt iref=5u", 8.0):
            return False, f"tie: least {least}, greatest {greatest} for {order}"
    if module.fmt(0.18474546742) != "0.1847" or module.fmt(-2.735485714) != "-2.735" or module.fmt(-0.0) != "0":
        return False, "fmt"
    return True, "both orders, ties, and the figures' format"


def check_command_sources():
    """The command benches' sources: the model's names each cell's netlist, thresholds the core's,
    and the ir bench's row needs the core extracted with wire resistance."""
    module = load("datasheet")
    c_only = {"dietra_core": "extracted by Magic", "dietra_input": "schematic",
              "dietra_array": "extracted by Magic", "dietra_gain": "schematic"}
    resistive = {"dietra_core": "extracted by Magic" + module.WIRE_R}
    want = {("model", "c"): "model against the transistor ramp on the extracted dietra_core (block runs on "
                            "dietra_input's schematic, the extracted dietra_array, dietra_gain's schematic)",
            ("thresholds", "c"): "DC sweeps of the 15 thresholds on the extracted dietra_core",
            ("thresholds", "rc"): "DC sweeps of the 15 thresholds on dietra_core's extraction with wire resistance",
            ("ir", "rc"): "operating point on the core's resistive extraction"}
    for (bench, kind), text in want.items():
        got = module.command_source(bench, c_only if kind == "c" else resistive)
        if got != text:
            return False, f"{bench} ({kind}): {got!r}"
    try:
        module.command_source("ir", c_only)
        return False, "the ir bench on the C-only extraction did not fail"
    except module.InputError:
        pass
    return True, "model, thresholds both ways, ir; ir on C only fails"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check_plots_worst_run():
    """The DNL / INL plot's run: the place of the greatest value, in both orders of values.csv."""
    plots = load("datasheet_plots")
    with tempfile.TemporaryDirectory(prefix="datasheet_test_") as scratch:
        folder = Path(scratch) / "case"
        copy_case(folder)
        spec = folder / "run/case/spec"
        first = plots.worst_run(spec, "dnl")
        reverse_values(folder)
        second = plots.worst_run(spec, "dnl")
        (spec / "values.csv").unlink()
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                plots.worst_run(spec, "dnl")
            return False, "no exit on a missing values.csv"
        except SystemExit as done:
            if done.code == 0:
                return False, "exit 0 on a missing values.csv"
    want = ("tt_iref_5u_sample_2", "tt iref=5u sample 2")
    if first != want or second != want:
        return False, f"{first} and {second}, expected {want}"
    return True, "greatest in both orders; a missing values.csv fails"


def check_plots_dnl_inl():
    """DNL and INL by code from thresholds: T_5 0.3 LSB late on an otherwise ideal ramp."""
    plots = load("datasheet_plots")
    th = [k + 0.5 for k in range(15)]
    th[5] += 0.3
    dnl, inl = plots.dnl_inl(th)
    want_dnl = [0.0] * 14
    want_dnl[4], want_dnl[5] = 0.3, -0.3   # DNL_5 and DNL_6 (dnl[0] is DNL_1)
    want_inl = [0.0] * 15
    want_inl[5] = 0.3
    if any(abs(a - b) > 1e-9 for a, b in zip(dnl + inl, want_dnl + want_inl)) or len(dnl) != 14 or len(inl) != 15:
        return False, f"dnl {dnl}, inl {inl}"
    th = [2 * (k + 0.5) for k in range(15)]   # a gain of 2 is no DNL on an endpoint fit
    dnl, inl = plots.dnl_inl(th)
    if max(abs(v) for v in dnl + inl) > 1e-9:
        return False, f"gain 2 gives dnl {max(map(abs, dnl))}"
    return True, "DNL_5 +0.3, DNL_6 -0.3, INL_5 +0.3; a gain of 2 gives none"


def check_plots_step_deck():
    """The step deck's copy: CLK saved, a wrdata after the transient; a deck without tran fails."""
    plots = load("datasheet_plots")
    with tempfile.TemporaryDirectory(prefix="datasheet_test_") as scratch:
        src, out = Path(scratch) / "src", Path(scratch) / "out"
        src.mkdir()
        (src / "cells.spice").write_text("* cells\n")
        (src / "run.sp").write_text("* deck\n.control\nsave v(a)\ntran 1n 1u\nmeas tran x find v(a) at=1n\n.endc\n.end\n")
        plots.step_deck(src, out)
        lines = (out / "run.sp").read_text().splitlines()
        ok = ("save v(a) v(clk)" in lines and lines.index("tran 1n 1u") < lines.index(
            "wrdata step_wave.txt " + " ".join(plots.WAVES)) < lines.index("meas tran x find v(a) at=1n")
              and (out / "cells.spice").is_file() and "set num_threads=1" in (out / ".spiceinit").read_text())
        (src / "run.sp").write_text("* deck\n.control\nsave v(a)\n.endc\n.end\n")
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                plots.step_deck(src, Path(scratch) / "out2")
            return False, "no exit on a deck without tran"
        except SystemExit as done:
            if done.code == 0:
                return False, "exit 0 on a deck without tran"
    return (True, "save and wrdata placed; no tran fails") if ok else (False, "\n".join(lines))


TESTS = {
    "plots_worst_run": check_plots_worst_run,
    "plots_dnl_inl": check_plots_dnl_inl,
    "plots_step_deck": check_plots_step_deck,
    "known_answer": lambda: check_known(),
    "values_reversed": lambda: check_known(reverse_values),
    "least_greatest_unit": check_least_greatest,
    "table_missing": lambda: check_fails(remove("run/case/spec/table.md"), "table.md is missing"),
    "values_missing": lambda: check_fails(remove("run/case/spec/values.csv"), "values.csv is missing"),
    "array_table_missing": lambda: check_fails(remove("run/case_array/spec/table.md"), "the array's table.md is missing"),
    "value_not_a_number": lambda: check_fails(edit("run/case/spec/values.csv", "0.31,LSB", "0.3l,LSB"),
                                              "a value is not a number"),
    "value_nan": lambda: check_fails(edit("run/case/spec/values.csv", "0.31,LSB", "nan,LSB"), "a value is nan"),
    "values_short_line": lambda: check_fails(edit("run/case/spec/values.csv", "power,tt iref=20u,8.5,mW,schematic",
                                                  "power,tt iref=20u,8.5"), "a line lacks fields"),
    "values_unknown_row": lambda: check_fails(edit("run/case/spec/values.csv", "power,", "powr,"),
                                              "a row is not in the configuration"),
    "values_wrong_unit": lambda: check_fails(edit("run/case/spec/values.csv", "8.5,mW", "8.5,W"),
                                             "a unit differs from the configuration's"),
    "table_cell_dropped": lambda: check_fails(edit("run/case/spec/table.md", "| 8.5 | mW |", "| 8.5 |"),
                                              "a table line lacks a cell"),
    "table_status_unknown": lambda: check_fails(edit("run/case/spec/table.md", "| met on the schematic |\n| Code",
                                                     "| passed |\n| Code"), "a status is not known"),
    "table_row_dropped": lambda: check_fails(edit("run/case/spec/table.md", "| Supply power |", "| Supply pwr |"),
                                             "a row of the configuration is not in the table"),
    "unmeasured_with_values": lambda: check_fails(
        edit("run/case/spec/table.md", "| Supply power | at most 10 | 8.5 | mW | tt iref=20u | 8.5 | 8.5 | met on the schematic |",
             "| Supply power | at most 10 |  | mW |  |  |  | not measured |"), "a row not measured has values"),
    "netlist_unnamed": lambda: check_fails(edit("run/case/netlists/dietra_array.spice", "extracted by Magic", "by hand"),
                                           "a netlist names no source"),
    "wake_without_figure": lambda: check_fails(edit("wake/wake_tt_5u/spec/wake/tt_iref_5u/run.log", "wake_ns", "wake"),
                                               "a wake log holds no wake_ns"),
    "step_log_missing": lambda: check_fails(remove("run/case/spec/step/ss_cold_iref_20u/run.log"),
                                            "a step run's log is missing"),
    "report_garbled": lambda: check_fails(edit("run/case_array/report.json", '"verdict"', '"verdict'),
                                          "the array's report.json is not JSON"),
    # the keeper and fall benches' runs (no row)
    "keeper_worst_last": lambda: check_lines(
        edits(edit(keeper_log("ff_hot", "20u"), "keeper_pct_14 = 5.4000000000e-02", "keeper_pct_14 = 3.0e-01"),
              edit(keeper_log("ff_hot", "20u"), "keeper_pct_max = 5.4000000000e-02", "keeper_pct_max = 3.0e-01")),
        ["| ff_hot | 20 uA | 0.3 (k = 14): **missed** | 0.0034 (k = 14): met | 0.73 | 0.52: met | 0.34 | "
         "1.32: **missed** | 1.3 | 0.19 | 1.23 | 0.48 |",
         "- Largest keeper current: 0.3 % at ff_hot, 20 uA, comparator 14, **missed**."]),
    "keeper_all_met": lambda: check_lines(
        edits(edit(keeper_log("tt", "5u"), "keeper_pct_0 = 2.4770000000e-01", "keeper_pct_0 = 1.0e-01"),
              edit(keeper_log("tt", "5u"), "keeper_pct_max = 2.4770000000e-01", "keeper_pct_max = 1.0e-01"),
              edit(keeper_log("ff_hot", "5u"), "keeper_pct_7 = 1.5000000000e-01", "keeper_pct_7 = 7.0e-02"),
              edit(keeper_log("ff_hot", "5u"), "keeper_pct_max = 1.5000000000e-01", "keeper_pct_max = 8.4e-02")),
        ["- Largest keeper current: 0.1 % at tt, 5 uA, comparator 0, met.",
         "| ff_hot | 5 uA | 0.084 (k = 14): met | 0.0044 (k = 14): met | 0.72 | 0.5: met | 0.33 | 1.2: met | "
         "1.25 | 0.18 | 1.22 | 0.47 |"]),
    "fall_not_released": lambda: check_lines(
        edit(fall_log("ff_hot", "5u"), "fall_ns = 3.5910000000e+02", NOT_RELEASED_LINE),
        ["| ff_hot | 5 uA | not released | **missed** | 0.0412 | not recorded in the run |",
         "- Slowest release at 5 uA: not released at ff_hot, **missed**."]),
    "fall_not_released_quoted": lambda: check_lines(
        edit(fall_log("ff_hot", "5u"), "fall_ns = 3.5910000000e+02", f'"{NOT_RELEASED_LINE}"'),
        ["| ff_hot | 5 uA | not released | **missed** | 0.0412 | not recorded in the run |"]),
    "fall_slowest_first": lambda: check_lines(
        edit(fall_log("tt", "5u"), "fall_ns = 2.4880000000e+02", "fall_ns = 5.0e+02"),
        ["| tt | 5 uA | 500 | **missed** | 0.04108 | extracted (dietra_array) |",
         "- Slowest release at 5 uA: 500 ns at tt, **missed**."]),
    "keeper_array_in_cells": lambda: check_fails(
        edit("keeper/dietra_keeper_tt_5u/spec/keeper/tt_iref_5u/cells.spice", "* dietra_input\n",
             "* dietra_array, extracted by Magic\n.subckt dietra_array A\n.ends\n* dietra_input\n"),
        "a keeper run simulated dietra_array, not the ammeter copy"),
    "keeper_folder_missing": lambda: check_fails(remove_tree("keeper"), "the keeper runs' folder is missing"),
    "keeper_run_missing": lambda: check_fails(remove(keeper_log("ss_cold", "20u")),
                                              "the keeper run at ss_cold, 20 uA is missing"),
    "keeper_without_figure": lambda: check_fails(edit(keeper_log("tt", "5u"), "vh_v = ", "vh = "),
                                                 "a keeper log holds no vh_v"),
    "keeper_number_garbled": lambda: check_fails(
        edit(keeper_log("tt", "20u"), "keeper_pct_3 = 2.3000000000e-02", "keeper_pct_3 = 2.3000000000e-0z"),
        "a keeper figure is not a number"),
    "keeper_number_nan": lambda: check_fails(
        edit(keeper_log("ff_hot", "5u"), "clamp_lsb_2 = 3.2000000000e-03", "clamp_lsb_2 = nan"),
        "a keeper figure is nan"),
    "keeper_max_not_largest": lambda: check_fails(
        edit(keeper_log("tt", "20u"), "keeper_pct_max = 8.0000000000e-02", "keeper_pct_max = 7.0000000000e-02"),
        "keeper_pct_max is not the largest keeper_pct_k"),
    "fall_folder_missing": lambda: check_fails(remove_tree("fall"), "the fall runs' folder is missing"),
    "fall_run_missing": lambda: check_fails(remove(fall_log("ff_hot", "20u")),
                                            "the fall run at ff_hot, 20 uA is missing"),
    "fall_number_garbled": lambda: check_fails(
        edit(fall_log("tt", "5u"), "y0_swing_v = 4.1080000000e-02", "y0_swing_v = 4.10.8e-02"),
        "y0_swing_v is not a number"),
    "fall_without_y0_swing": lambda: check_fails(edit(fall_log("tt", "20u"), "y0_swing_v = ", "y0_swing = "),
                                                 "a fall log holds no y0_swing_v"),
    "fall_silent": lambda: check_fails(edit(fall_log("ss_cold", "5u"), "fall_ns = 4.1230000000e+02", ""),
                                       "a fall log holds neither fall_ns nor the not-released line"),
    "fall_t0_not_high": lambda: check_fails(
        edit(fall_log("ss_cold", "5u"), "fall_ns = 4.1230000000e+02",
             "fall_ns not printed: T[0] was not high at the step"),
        "T[0] was not high at the step (no release to time)"),
    # the drawn core's configuration (wire resistance) and the make ir record
    "core_picture": lambda: check_lines(
        lambda folder: (folder / "doc/dietra_core_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n"),
        ["![dietra_core layout](../doc/dietra_core_layout.png)"]),
    "core_spec_missing": lambda: check_fails(remove_tree("run/case_core/spec"), "the core's spec/ is missing"),
    "core_table_row_dropped": lambda: check_fails(
        edit("run/case_core/spec/table.md", "| Anode voltage at 320 uA, the drawn core alone |", "| Anode |"),
        "the core's table lacks its row anode"),
    "core_not_resistive": lambda: check_fails(
        edit("signoff/case_core.toml", 'parasitics = "rc"\n', ""),
        "the ir row stands in a configuration that does not extract the core with wire resistance"),
    "core_netlist_schematic": lambda: check_fails(
        edits(remove("run/case_core/netlists/dietra_core.spice"),
              lambda folder: (folder / "run/case_core/netlists/dietra_core.schematic.spice").write_text(
                  "* dietra_core from its schematic\n.subckt dietra_core ANODE IREF VDD VSS\n.ends\n")),
        "the run simulated the core's schematic where its configuration extracts it with wire resistance"),
    "ir_md_missing": lambda: check_fails(remove("doc/ir.md"), "doc/ir.md is missing"),
    "ir_md_garbled": lambda: check_fails(edit("doc/ir.md", "| 9 | 9.4902 | 9.4997 | -0.0095 |",
                                              "| 9 | 9.4902 | 9.4997 | -0.0195 |"),
                                         "a difference in ir.md is not its thresholds' difference"),
    "ir_md_threshold_dropped": lambda: check_fails(edit("doc/ir.md", "| 9 | 9.4902 | 9.4997 | -0.0095 |\n", ""),
                                                   "ir.md lacks T_9"),
    "ir_log_missing": lambda: check_fails(remove(IR_LOG.format("ff_hot")), "the ir run at ff_hot has no command.log"),
    "ir_log_garbled": lambda: check_fails(edit(IR_LOG.format("tt"), "* copy 3 - MPD: +1.3018 mV",
                                               "* copy 3 - MPD: +1.30l8 mV"), "a copy line is garbled"),
    "ir_log_line_dropped": lambda: check_fails(edit(IR_LOG.format("ff_hot"), "* group 7 - MNR: +0.0174 mV\n", ""),
                                               "group 7's line is missing"),
    "ir_log_max_wrong": lambda: check_fails(edit(IR_LOG.format("ff_hot"), "ir_group_mv = 0.4512", "ir_group_mv = 0.0521"),
                                            "ir_group_mv is not the largest group difference"),
    "ir_log_against_values": lambda: check_fails(edit("run/case_core/spec/values.csv", "ir_mirror,tt iref=20u,1.4949",
                                                      "ir_mirror,tt iref=20u,1.3949"),
                                                 "values.csv's ir_mirror differs from the run's ir_mv"),
    "command_sources_unit": check_command_sources,
    "crossings_garbled": lambda: check_fails(edit("doc/crossings.md", "v_anode = 0.67", "v_anode 0.67"),
                                             "a crossings line is garbled"),
}


class Datasheet(unittest.TestCase):
    """One test a case of TESTS, made below: test_<case>."""

    def setUp(self):
        if not CASE.is_dir() or not GENERATOR.is_file():
            self.fail(f"missing {CASE} or {GENERATOR}")


def case_test(check):
    def test(self):
        ok, why = check()
        if not ok:
            self.fail(why)
    return test


for _name, _check in TESTS.items():
    setattr(Datasheet, f"test_{_name}", case_test(_check))
# None fails today. A case that fails and is kept gets marked here, with its reason:
# Datasheet.test_<case> = unittest.expectedFailure(Datasheet.test_<case>)  # why


def main():
    return counting_main.main(list(TESTS))


if __name__ == "__main__":
    sys.exit(main())
