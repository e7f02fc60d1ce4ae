#!/usr/bin/env python3
"""Tests of scripts/run_times.py (core-minutes per bench of a whole sign-off run): known
answers on a made-up run folder whose file times are set here, unequal groups in both
orders, and the inputs that must fail (a log never written, a log older than its command,
no run, no folder). Run: python3 tests/test_run_times.py"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_times  # noqa: E402


def run_pair(folder, rel, start, seconds):
    """A LOG.cmd written at start and its LOG at start + seconds."""
    log = Path(folder, rel)
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = log.with_name(log.name + ".cmd")
    cmd.write_text("cd x && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (start + seconds, start + seconds))


class RunTimes(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.run = Path(self.tmp.name, "dietra")
        self.run.mkdir()

    def tearDown(self):
        self.tmp.cleanup()

    def rows(self):
        return {line.split("|")[1].strip(): line for line in run_times.table(run_times.collect(self.run)).splitlines()
                if line.startswith("| dietra")}

    def test_known_answer(self):
        run_pair(self.run, "spec/function/tt_iref_5u/run.log", 1000, 240)     # 4 min
        run_pair(self.run, "spec/function/tt_iref_20u/run.log", 1000, 480)    # 8 min
        run_pair(self.run, "spec/model/tt_iref_5u/command.log", 2000, 90)     # 1.5 min
        run_pair(self.run, "faults/f1/spec/step/tt_iref_5u/run.log", 3000, 60)
        out = run_times.table(run_times.collect(self.run))
        self.assertIn("| dietra: function | 2 | 12.0 | 8.0 |", out)
        self.assertIn("| dietra: model | 1 | 1.5 | 1.5 |", out)
        self.assertIn("| dietra: fault f1 | 1 | 1.0 | 1.0 |", out)
        self.assertTrue(out.endswith("total: 4 runs, 14.5 core-minutes"), out)

    def test_largest_group_first_either_order(self):
        for small, large in (("ramp", "step"), ("step", "ramp")):
            with self.subTest(large=large):
                for p in self.run.iterdir():
                    subprocess.run(["rm", "-rf", str(p)], check=True)
                run_pair(self.run, f"spec/{small}/tt/run.log", 0, 60)
                run_pair(self.run, f"spec/{large}/tt/run.log", 0, 600)
                lines = run_times.table(run_times.collect(self.run)).splitlines()
                self.assertIn(f"dietra: {large} ", lines[2])
                self.assertIn(f"dietra: {small} ", lines[3])

    def test_log_never_written_fails(self):
        run_pair(self.run, "spec/step/tt/run.log", 0, 60)
        Path(self.run, "spec/step/tt/run.log").unlink()
        with self.assertRaisesRegex(run_times.RunTimesError, "never written"):
            run_times.collect(self.run)

    def test_log_older_than_command_fails(self):
        run_pair(self.run, "spec/step/tt/run.log", 100, -10)
        with self.assertRaisesRegex(run_times.RunTimesError, "older than its command"):
            run_times.collect(self.run)

    def test_no_run_fails(self):
        with self.assertRaisesRegex(run_times.RunTimesError, "no run found"):
            run_times.table(run_times.collect(self.run))

    def test_no_folder_fails_with_exit_1(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_times.py"), str(self.run / "nothere")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("no such folder", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
