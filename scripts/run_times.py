#!/usr/bin/env python3
"""Core-minutes per bench of a whole sign-off run (R24, R30: the CI budget table).

signoff writes, for every tool run, the command line as LOG.cmd before the run starts and
the run's output as LOG, closed when it ends. One run's time is then mtime(LOG) -
mtime(LOG.cmd); each run holds one core (one ngspice thread, or one command bench). This
reads every such pair under the folders given (build/signoff/NAME of a whole run) and
prints, per group, the number of runs, their core-minutes and the longest run:

  spec/BENCH/POINT/run.log            -> group BENCH         (decks)
  spec/BENCH/POINT/command.log        -> group BENCH         (command benches)
  faults/FAULT/.../X.log              -> group fault FAULT   (everything a fault reran)
  anything else (extraction, DRC, LVS) -> group named by its first two folders

  python3 scripts/run_times.py build/signoff/dietra [build/signoff/dietra_array ...]

Prints a Markdown table and a last line 'total: N runs, M core-minutes'. A LOG.cmd without
its LOG (a run that never wrote), a LOG older than its command line, or no run at all is an
error: a message on stderr and exit 1, no table.
"""

import sys
from collections import defaultdict
from pathlib import Path


class RunTimesError(Exception):
    pass


def group_of(rel):
    """The budget group of a log's path relative to the run folder."""
    parts = rel.parts
    if len(parts) >= 3 and parts[0] == "spec":
        return parts[1]
    if len(parts) >= 2 and parts[0] == "faults":
        return f"fault {parts[1]}"
    return "/".join(parts[:2]) if len(parts) > 2 else parts[0]


def collect(folder):
    """[(group, seconds)] for every LOG.cmd / LOG pair under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunTimesError(f"{folder}: no such folder")
    runs = []
    for cmd in sorted(folder.rglob("*.log.cmd")):
        log = cmd.with_name(cmd.name[:-len(".cmd")])
        if not log.is_file():
            raise RunTimesError(f"{cmd}: its log {log.name} was never written")
        seconds = log.stat().st_mtime - cmd.stat().st_mtime
        if seconds < 0:
            raise RunTimesError(f"{log}: older than its command line")
        runs.append((f"{folder.name}: {group_of(log.relative_to(folder))}", seconds))
    return runs


def table(runs):
    """Markdown rows: group, runs, core-minutes, longest run in minutes; and the total line."""
    if not runs:
        raise RunTimesError("no run found")
    by = defaultdict(list)
    for group, seconds in runs:
        by[group].append(seconds)
    lines = ["| group | runs | core-minutes | longest run, min |", "|---|---|---|---|"]
    for group in sorted(by, key=lambda g: -sum(by[g])):
        s = by[group]
        lines.append(f"| {group} | {len(s)} | {sum(s) / 60:.1f} | {max(s) / 60:.1f} |")
    total = sum(seconds for _, seconds in runs)
    lines.append(f"total: {len(runs)} runs, {total / 60:.1f} core-minutes")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print("usage: run_times.py RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 1
    try:
        runs = [r for folder in argv for r in collect(folder)]
        print(table(runs))
    except RunTimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
