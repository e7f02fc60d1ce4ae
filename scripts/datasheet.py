#!/usr/bin/env python3
"""DIETRA datasheet generator: writes doc/datasheet.md from one whole sign-off run.

Reads (all paths relative to the repository root unless absolute):
  --spec DIR          build/signoff/dietra/spec of a whole `signoff run signoff/dietra.toml`:
                      table.md, values.csv and the run folders BENCH/CORNER_iref_I[_sample_N]/
                      (run.log, cells.spice); the netlists simulated are DIR/../netlists/
  --array-spec DIR    the same for signoff/dietra_array.toml (the drawn array's configuration)
  --core-spec DIR     the same for signoff/dietra_core.toml (the drawn core extracted with wire
                      resistance): its rows, report.json, and the ir bench's command.log at
                      each place of the row ir_mirror (the per-copy and per-group differences)
  --config, --array-config, --core-config   the three configurations that the run used (their
                      includes are followed), which name each row, its figure, unit, conditions
                      and origin; a cell entry with parasitics = "rc" names the cells whose
                      netlist in that run is the extraction with wire resistance
  --wake DIR          the wake bench's runs (signoff sim ... wake --out DIR/wake_C_I)
  --keeper DIR        the keeper bench's runs (make keeper: DIR/dietra_keeper_C_I/spec/keeper/C_iref_I/run.log)
  --fall DIR          the fall bench's runs (make fall: DIR/dietra_fall_C_I/spec/fall/C_iref_I/run.log);
                      both at tt, ss_cold, ff_hot x 5, 20 uA, and all six must be there
  --crossings FILE    doc/crossings.md (the crossing corners' record)
  --ir FILE           doc/ir.md (make ir: the 15 thresholds on the core's resistive and C-only
                      extractions side by side, written by scripts/ir_table.py); required
  --readme FILE       README.md (the block diagram is taken from it)
  --top FILE          cells/dietra.spice (the pins are read from its .subckt line)
  --pending FILE      signoff/pending (open items named beside rows)
  --plots DIR         where the datasheet's PNGs are (their tEXt 'Source' names their run)
  --commit, --date    the run's commit and date, as given (the run's files do not hold them)
  --out FILE          doc/datasheet.md

Sources: signoff's table.md and values.csv say "schematic" for every row of a configuration
of kind models, also where a cell has a layout key and its extraction was simulated in its
place; so each row's source is named from what its run simulated: the first line of each
netlist in netlists/ ('* CELL, extracted by Magic', or a CELL.schematic.spice) and the cell
heads of the cells.spice in the row's run folder. Magic's first line is the same with and
without wire resistance, so a configuration's cell entry with parasitics = "rc" says which:
its source reads "extracted with wire resistance", and its run must hold that cell extracted.

Standard library only (Python 3.11 or later, for tomllib). Exits non-zero, and writes nothing, when an input is missing or
garbled: no table.md or values.csv, a table line or status it can't parse, a value that is
not a number, a row of the configuration that the table lacks, a measured row without
values (or values under a row marked not measured), a netlist whose first line names no
source, a run log without a figure that it must hold (or with a figure that is not a finite
number), a keeper or fall run missing at one of its six corners and I_REF, a keeper log whose
_max is not the largest of its figures, a fall log with neither fall_ns nor the line saying
that comparator 0 was not released, an ir.md whose tables can't be read (a threshold missing,
not a number, a difference that is not the two thresholds' difference), an ir run's
command.log without all 15 copy and 15 group lines, or whose figures are not the largest of
those lines or differ from values.csv.
"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import statistics
import sys
import tomllib
import zlib
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|not measured)(?: on the (schematic|layout))?( \(stretch\))?$")
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<conds>(?: [a-z_]+=[^ ,]+)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<stat>.+))?$")
# Figures of command benches: what each simulates, in words (command_source adds what the
# configuration's netlists say where the bench's cells depend on them).
COMMAND_SOURCE = {"model": "model against the transistor ramp",
                  "ir": "operating point on the core's resistive extraction",
                  "thresholds": "DC sweeps of the 15 thresholds",
                  "encoder_bench": "model and RTL (Icarus)",
                  "encoder_reset": "RTL, synthesised and routed kit gates (Icarus)",
                  "flow": "routed netlist (OpenROAD; Liberty ss 1.60 V 100 C, ff 1.95 V -40 C)"}
# The top cell's pins, in the order of cells/dietra.spice.
PINS = {
    "ANODE": ("in", "analog, current", "SiPM anode current into the input diode, 0 .. 16 I_REF "
              "(row anode: at most 1.1 V on the pin at 320 uA)"),
    "IREF": ("in", "analog, current", "reference current I_REF = 1 LSB, 5 .. 20 uA, fed into the pin "
             "(the cascoded NMOS diode MNR; NB = IREF)"),
    "CLK": ("in", "digital", "retiming clock, 5 MHz; CODE is sampled on its rising edge"),
    "RST_N": ("in", "digital", "reset, active low: CODE goes to 0 at once; released through a "
              "two-flop synchroniser, CODE reads the input from the third CLK edge after RST_N rises. "
              "After VDD and I_REF are applied, CODE is valid only once NB has charged from I_REF, "
              "which takes microseconds at 5 uA because of NB's 40 pF; until then it reads high"),
    "CODE0": ("out", "digital", "code bit 0 (LSB), valid one encoder delay after CLK rises"),
    "CODE1": ("out", "digital", "code bit 1"),
    "CODE2": ("out", "digital", "code bit 2"),
    "CODE3": ("out", "digital", "code bit 3 (MSB)"),
    "VDD": ("supply", "power", "1.62 .. 1.98 V"),
    "VSS": ("supply", "ground", "0 V; the substrate"),
}


class InputError(Exception):
    """An input that is missing or can't be read: the datasheet is not written."""


def fmt(value):
    """A figure as the datasheet prints it: four significant digits, no trailing zeros."""
    if value is None:
        return "-"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    return "0" if text in ("-0", "0") else text


def finite_number(value, what):
    """float(value), or InputError naming `what` when it is not a finite number."""
    try:
        number = float(value)
    except ValueError:
        raise InputError(f"{what} is not a number") from None
    if not math.isfinite(number):
        raise InputError(f"{what} is not a finite number")
    return number


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: {what} is missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- configuration

def load_config(path, root):
    """A configuration with its includes: every row with its origin file."""
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as err:
        raise InputError(f"{path}: not TOML ({err})")
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    includes = data.pop("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        sub = load_config(root / inc, root)
        for key in merged:
            merged[key] += sub[key]
        for key, value in sub.items():
            if key not in merged:
                merged.setdefault(key, value)
    for key in merged:
        for item in data.get(key, []):
            if key == "spec":
                item = dict(item, origin=str(path))
            merged[key].append(item)
    for key, value in data.items():
        if key not in merged:
            merged[key] = value
    return merged


def row_irefs(row):
    """The I_REF values a row is judged at ([None] for a row without one)."""
    iref = row.get("at", {}).get("iref")
    if iref is None:
        return [None]
    return [iref] if isinstance(iref, str) else list(iref)


# ---------------------------------------------------------------- a run's table and values

def read_table(spec_dir, rows):
    """signoff's spec/table.md: {row name: {limit, worst, unit, where, status...}}."""
    path = Path(spec_dir) / "table.md"
    lines = [line for line in read_text(path, "the run's table").splitlines() if line.strip()]
    if len(lines) < 2:
        raise InputError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_HEADER or not re.fullmatch(r"\|(---\|)+", lines[1].strip()):
        raise InputError(f"{path}: unexpected header {lines[0]!r}")
    by_about = {}
    for row in rows:
        by_about.setdefault(row.get("about", row["name"]), []).append(row)
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise InputError(f"{path}: unparsed line {line!r}")
        entry = dict(zip(TABLE_HEADER, cells))
        match = STATUS.match(entry["Status"])
        if not match:
            raise InputError(f"{path}: unparsed status {entry['Status']!r}")
        named = by_about.get(entry["Row"], [])
        if len(named) != 1:
            raise InputError(f"{path}: row {entry['Row']!r} is not one row of the configuration")
        name = named[0]["name"]
        if name in found:
            raise InputError(f"{path}: row {name} twice")
        if entry["Worst"]:
            try:
                worst = float(entry["Worst"])
            except ValueError:
                raise InputError(f"{path}: worst of {name} is not a number: {entry['Worst']!r}")
        else:
            worst = None
        found[name] = {"limit": entry["Limit"], "worst": worst, "worst_where": entry["Where"],
                       "unit": entry["Unit"], "state": match.group(1),
                       "stretch": bool(match.group(3)), "netlist_word": match.group(2)}
        if (found[name]["state"] == "not measured") != (worst is None):
            raise InputError(f"{path}: row {name} is {found[name]['state']!r} with worst {entry['Worst']!r}")
    missing = [row["name"] for row in rows if row["name"] not in found]
    if missing:
        raise InputError(f"{path}: rows of the configuration missing from the table: {', '.join(missing)}")
    return found


def read_values(spec_dir, rows):
    """signoff's spec/values.csv: {row name: [(where, value)]} in the file's order."""
    path = Path(spec_dir) / "values.csv"
    text = read_text(path, "the run's values")
    table = list(csv.reader(text.splitlines()))
    if not table or table[0] != CSV_HEADER:
        raise InputError(f"{path}: unexpected header {table[0] if table else 'none'}")
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(CSV_HEADER):
            raise InputError(f"{path}:{number}: {len(fields)} fields, not {len(CSV_HEADER)}")
        name, where, value, unit, _netlist = fields
        if name not in units:
            raise InputError(f"{path}:{number}: row {name!r} is not in the configuration")
        if unit != units[name]:
            raise InputError(f"{path}:{number}: unit {unit!r} of {name}, the configuration says {units[name]!r}")
        if not WHERE.match(where):
            raise InputError(f"{path}:{number}: unparsed place {where!r}")
        number_value = finite_number(value, f"{path}:{number}: {value!r}")
        values.setdefault(name, []).append((where, number_value))
    return values


def place_key(where, corners=()):
    """Order of places on a tie: the configuration's corner order, I_REF, sample."""
    match = WHERE.match(where)
    corner = match.group("corner")
    rank = corners.index(corner) if corner in corners else len(corners)
    iref = re.search(r"iref=([0-9.]+)", match.group("conds"))
    return (rank, corner, float(iref.group(1)) if iref else 0.0, int(match.group("sample") or 0), where)


def least_greatest(values, corners=()):
    """The least and the greatest (where, value); on a tie the first place in place_key's order,
    whatever the order of the file."""
    least = greatest = None
    for where, value in values:
        key = place_key(where, corners)
        if least is None or (value, key) < (least[1], place_key(least[0], corners)):
            least = (where, value)
        if greatest is None or (-value, key) < (-greatest[1], place_key(greatest[0], corners)):
            greatest = (where, value)
    return least, greatest


def run_folder(where):
    """The run folder's name for a place of values.csv ('tt iref=5u sample 3' -> tt_iref_5u_sample_3)."""
    match = WHERE.match(where)
    name = match.group("corner")
    for cond in match.group("conds").split():
        key, value = cond.split("=", 1)
        name += f"_{key}_{value}"
    if match.group("sample"):
        name += f"_sample_{match.group('sample')}"
    return name


def say_where(where):
    """'ss_cold iref=5u sample 6' -> 'ss_cold, 5 uA, sample 6'."""
    match = WHERE.match(where)
    if not match:
        return where
    words = [match.group("corner")]
    for cond in match.group("conds").split():
        key, value = cond.split("=", 1)
        words.append(say_iref(value) if key == "iref" else f"{key} {value}")
    if match.group("sample"):
        words.append(f"sample {match.group('sample')}")
    if match.group("stat"):
        words.append(match.group("stat"))
    return ", ".join(words)


def say_iref(iref):
    return f"{iref[:-1]} uA" if iref and iref.endswith("u") else str(iref)


def log_figures(path):
    """Every 'name = number' of a run log (bench_figures: a value that is not a finite number,
    or a figure printed twice with two values, fails)."""
    return bench_figures(path)[0]


# ---------------------------------------------------------------- what was simulated

def netlist_sources(netlists_dir):
    """{cell: 'extracted by Magic' | 'schematic'} from the first line of each netlist simulated."""
    folder = Path(netlists_dir)
    if not folder.is_dir():
        raise InputError(f"{folder}: the run's netlists are missing")
    sources = {}
    for path in sorted(folder.glob("*.spice")):
        first = path.read_text(errors="replace").split("\n", 1)[0].strip()
        extracted = re.match(r"^\* (\S+), extracted by (\S+)$", first)
        if extracted:
            sources[extracted.group(1)] = f"extracted by {extracted.group(2)}"
        elif path.name.endswith(".schematic.spice"):
            sources[path.name[: -len(".schematic.spice")]] = "schematic"
        else:
            raise InputError(f"{path}: its first line {first!r} names no source")
    if not sources:
        raise InputError(f"{folder}: no netlist")
    return sources


def cells_of_run(folder):
    """The cells that one run simulated: the '* NAME[, extracted by X]' heads of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    cells = {}
    for line in path.read_text(errors="replace").splitlines():
        head = re.match(r"^\* ([A-Za-z0-9_]+)(?:, extracted by (\S+))?$", line)
        if head:
            cells[head.group(1)] = f"extracted by {head.group(2)}" if head.group(2) else "schematic"
    return cells


WIRE_R = ", with wire resistance"   # added to a cell's source where its entry says parasitics = "rc"


def drawn_text(cells, sources):
    """'extracted (A, B)', 'extracted with wire resistance (C)' or both, for the cells given."""
    c_only = [cell for cell in cells if not sources[cell].endswith(WIRE_R)]
    resistive = [cell for cell in cells if sources[cell].endswith(WIRE_R)]
    parts = []
    if c_only:
        parts.append("extracted (" + ", ".join(c_only) + ")")
    if resistive:
        parts.append("extracted with wire resistance (" + ", ".join(resistive) + ")")
    return "; ".join(parts)


def cell_word(cell, sources):
    """A cell as a sentence names it with its run's netlist: 'the extracted dietra_array'."""
    source = sources.get(cell)
    if source is None:
        return f"{cell} (not among the run's netlists)"
    if source.endswith(WIRE_R):
        return f"{cell}'s extraction with wire resistance"
    return f"the extracted {cell}" if source.startswith("extracted") else f"{cell}'s schematic"


def command_source(bench, sources):
    """The source of a command bench's figure: its words, and for the benches that simulate the
    core, which netlist of it the configuration's run held (the ir bench must have the resistive
    extraction: its figure means nothing on a netlist whose nets are single nodes)."""
    text = COMMAND_SOURCE[bench]
    if bench == "model":
        return (f"{text} on {cell_word('dietra_core', sources)} (block runs on "
                + ", ".join(cell_word(cell, sources) for cell in ("dietra_input", "dietra_array", "dietra_gain"))
                + ")")
    if bench == "ir":
        if not sources.get("dietra_core", "").endswith(WIRE_R):
            raise InputError("the ir bench's row stands in a configuration whose run did not extract "
                             "dietra_core with wire resistance (its cell entry: parasitics = \"rc\")")
        return text
    if bench == "thresholds":
        return f"{text} on {cell_word('dietra_core', sources)}"
    return text


def row_source(row, spec_dir, places, sources):
    """A row's source word: model, RTL, routed netlist, 'extracted' or 'schematic'."""
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_SOURCE:
        return command_source(bench, sources)
    cells = None
    for where in places:
        cells = cells_of_run(Path(spec_dir) / bench / run_folder(where))
        if cells is not None:
            break
    if cells is None:
        return "not recorded in the run"
    drawn = sorted(cell for cell in cells if cell in sources and sources[cell].startswith("extracted")
                   and cells[cell].startswith("extracted"))
    if drawn:
        return drawn_text(drawn, sources)
    return "schematic"


# ---------------------------------------------------------------- one row of the datasheet

def typical(row, spec_dir, values):
    """tt without mismatch, per I_REF: values.csv where it holds it, else the bench's own run."""
    bench, figure = row["figure"].split(".", 1)
    if row.get("statistic"):
        return "- (a spread over samples)"
    irefs = row_irefs(row)
    found = []
    for iref in irefs:
        where = "tt" + (f" iref={iref}" if iref else "")
        value = dict(values).get(where)
        if value is None:
            log = Path(spec_dir) / bench / run_folder(where) / "run.log"
            if log.is_file():
                value = log_figures(log).get(figure)
        found.append(value)
    if all(value is None for value in found):
        corners = row.get("corners")
        return (f"- (row at {', '.join(corners)} only)" if corners and "tt" not in corners
                else "- (no run without mismatch)")
    if len(irefs) == 1:
        return fmt(found[0])
    return ", ".join(f"{fmt(value)} ({say_iref(iref)})" for iref, value in zip(irefs, found))


def say_value(value, unit):
    return f"{unit} {fmt(value)}" if unit == "code" else f"{fmt(value)} {unit}"


def status_text(name, entry, values, pending, config_name):
    """met / missed with its figure (the table's worst, at full precision from values.csv)."""
    stretch = " (stretch)" if entry["stretch"] else ""
    if entry["state"] == "not measured":
        text = "not measured"
    elif entry["state"] == "met":
        text = "met" + stretch
    else:
        worst = dict(values).get(entry["worst_where"], entry["worst"])
        text = f"**missed**{stretch}: {say_value(worst, entry['unit'])} at {say_where(entry['worst_where'])}"
    if f"{config_name}:spec:{name}" in pending and entry["state"] != "met":
        text += " (open item)"
    return text


def row_line(row, entry, values, spec_dir, sources, pending, config_name, corners):
    least, greatest = least_greatest(values, corners)
    places = [where for where, _ in values]
    cells = [
        f"{row['name']}: {row.get('about', '')}",
        entry["limit"] or "-",
        f"{fmt(least[1])} ({say_where(least[0])})" if least else "-",
        typical(row, spec_dir, values) if values else "-",
        f"{fmt(greatest[1])} ({say_where(greatest[0])})" if greatest else "-",
        entry["unit"],
        row_source(row, spec_dir, places, sources) if values else "-",
        status_text(row["name"], entry, values, pending, config_name),
    ]
    return "| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |"


def config_rows(config, spec_dir, pending, config_name, sources):
    """(specification rows, project rows) as table lines."""
    rows = config["spec"]
    table = read_table(spec_dir, rows)
    values = read_values(spec_dir, rows)
    spec_lines, project_lines, unmeasured, open_items = [], [], [], []
    for row in rows:
        entry = table[row["name"]]
        got = values.get(row["name"], [])
        if (entry["state"] == "not measured") != (not got):
            raise InputError(f"{spec_dir}: row {row['name']} is {entry['state']!r} with {len(got)} values")
        line = row_line(row, entry, got, spec_dir, sources, pending, config_name,
                        [corner["name"] for corner in config["corner"]])
        if not got:
            unmeasured.append(row["name"])
        key = f"{config_name}:spec:{row['name']}"
        if key in pending and entry["state"] != "met":
            open_items.append((key, pending[key]))
        (spec_lines if row["origin"].endswith(".limits.toml") else project_lines).append(line)
    return spec_lines, project_lines, values, unmeasured, open_items


# ---------------------------------------------------------------- figures without a row

def step_figures(spec_dir, corners, irefs):
    """The step bench's runs without mismatch at every corner: {(corner, iref): figures}."""
    found = {}
    for corner in corners:
        for iref in irefs:
            log = Path(spec_dir) / "step" / f"{corner}_iref_{iref}" / "run.log"
            figures = log_figures(log)
            if "code" not in figures or "code_down" not in figures:
                raise InputError(f"{log}: no code or code_down printed")
            found[(corner, iref)] = figures
    return found


def ramp_gain(spec_dir, corners, irefs):
    """Gain error per corner and I_REF: the run without mismatch, and the samples' spread."""
    found = {}
    for corner in corners:
        for iref in irefs:
            base = Path(spec_dir) / "ramp" / f"{corner}_iref_{iref}"
            nominal = log_figures(base / "run.log").get("gain_err_pct")
            samples = []
            for log in sorted(base.parent.glob(f"{base.name}_sample_*/run.log")):
                figures = log_figures(log)
                if "gain_err_pct" not in figures:
                    raise InputError(f"{log}: no gain_err_pct printed")
                samples.append(figures["gain_err_pct"])
            if nominal is None:
                raise InputError(f"{base / 'run.log'}: no gain_err_pct printed")
            found[(corner, iref)] = (nominal, samples)
    return found


def cells_body(path):
    """A run's cells.spice without its title line (which names the bench), or None."""
    path = Path(path)
    if not path.is_file():
        return None
    return path.read_text(errors="replace").split("\n", 1)[-1]


def run_bodies(spec_dir):
    """The cells that the run's benches simulated at each corner (runs without mismatch)."""
    bodies = {}
    for path in Path(spec_dir).glob("*/*/cells.spice"):
        if "_sample_" not in path.parent.name:
            corner = re.sub(r"_iref_\d+u$", "", path.parent.name)
            bodies.setdefault(corner, set()).add(cells_body(path))
    return bodies


def wake_figures(wake_dir):
    """{(corner, iref): (wake_ns, cells, cells.spice body, run log)} from the wake runs under wake_dir."""
    folder = Path(wake_dir)
    if not folder.is_dir():
        raise InputError(f"{folder}: no wake runs (make datasheet-wake)")
    found = {}
    for log in sorted(folder.glob("**/spec/wake/*/run.log")):
        match = re.fullmatch(r"(.+)_iref_(\d+u)", log.parent.name)
        if not match:
            raise InputError(f"{log}: unexpected run folder")
        figures = log_figures(log)
        if "wake_ns" not in figures:
            raise InputError(f"{log}: no wake_ns printed")
        if (match.group(1), match.group(2)) in found:
            raise InputError(f"{log}: a second wake run at {match.group(1)}, {match.group(2)}")
        found[(match.group(1), match.group(2))] = (figures["wake_ns"], cells_of_run(log.parent),
                                                   cells_body(log.parent / "cells.spice"), log)
    if not found:
        raise InputError(f"{folder}: no wake run log (make datasheet-wake)")
    return found


# ---------------------------------------------------------------- the keeper and fall benches

# make keeper and make fall (the Makefile) run their bench at these corners and I_REF, one
# folder a run, named by the Makefile's sim_runs after the configuration (signoff/dietra.toml),
# the bench, the corner and I_REF: DIR/dietra_BENCH_C_I/spec/BENCH/C_iref_I/run.log. All six
# must be there.
BENCH_RUNS = [(corner, iref) for corner in ("tt", "ss_cold", "ff_hot") for iref in ("5u", "20u")]
# What benches/keeper_measure.inc prints when every figure could be read.
KEEPER_FIGURES = ([f"keeper_pct_{k}" for k in range(15)] + ["keeper_pct_max"]
                  + [f"clamp_lsb_{k}" for k in range(15)] + ["clamp_lsb_max"]
                  + ["xr_v", "vk_v", "vm_v", "vh_v", "k_min_v", "h_max_v", "sink_edge_v", "copy_edge_v"])
KEEPER_PCT_BUDGET = 0.1    # %: a keeper's current at its trip over its group's (R18, R28)
CLAMP_LSB_BUDGET = 0.01    # LSB: a high clamp's current at its trip, an offset on T_k (R28)
EDGE_MARGIN_V = 0.05       # V: K above the sink cascode's edge, H below the copy cascode's (R22, R23)
FALL_BUDGET_NS = 400.0     # ns: comparator 0 released after the fall 1 -> 0.25 LSB (R23) ...
FALL_BUDGET_IREF = "5u"    # ... at every corner, at 5 uA (no budget at 20 uA)
# The line benches/fall_measure.inc prints when T[0] stays high to the run's end.
# (Its quotes, should ngspice's echo keep them, are allowed.)
NOT_RELEASED = re.compile(r"^\"?fall_ns not printed: .*not released", re.M)
CELL_HEAD = re.compile(r"^\* ([A-Za-z0-9_]+)(?:, extracted by (\S+))?$")


def files_dated(paths):
    """The UTC day of the files' modification times: '2026-01-02' or '2026-01-02 to 2026-01-04'."""
    days = sorted({datetime.datetime.fromtimestamp(Path(p).stat().st_mtime, datetime.timezone.utc)
                   .date().isoformat() for p in paths})
    if not days:
        return "unknown"
    return days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}"


def bench_figures(path):
    """Every 'name = number' of a run log, strictly: a value that is not a finite number, or a
    figure printed twice with two values, fails. Returns (figures, the log's text)."""
    text = read_text(path, "run log")
    found = {}
    for name, value in FIGURE.findall(text):
        number = finite_number(value, f"{path}: {name} = {value}")
        if name in found and found[name] != number:
            raise InputError(f"{path}: {name} printed twice, {value} and {found[name]}")
        found[name] = number
    return found, text


def cell_blocks(path):
    """{cell: its netlist, head line included} from a run's cells.spice (its title line aside),
    or None when the run has no cells.spice."""
    path = Path(path)
    if not path.is_file():
        return None
    blocks, name = {}, None
    for line in path.read_text(errors="replace").splitlines()[1:]:
        if CELL_HEAD.match(line):
            name = CELL_HEAD.match(line).group(1)
            blocks[name] = []
        if name is not None:
            blocks[name].append(line)
    return {cell: "\n".join(lines) for cell, lines in blocks.items()}


def whole_run_blocks(spec_dir):
    """{corner: {cell: {netlists}}}: each cell as the whole run's benches simulated it at each
    corner (their runs without mismatch)."""
    found = {}
    for path in Path(spec_dir).glob("*/*/cells.spice"):
        if "_sample_" not in path.parent.name:
            corner = re.sub(r"_iref_\d+u$", "", path.parent.name)
            for cell, block in cell_blocks(path).items():
                found.setdefault(corner, {}).setdefault(cell, set()).add(block)
    return found


def bench_runs(run_dir, bench, target):
    """{(corner, iref): {figures, text, cells, blocks, log}} of one datasheet bench's six runs
    under run_dir (make TARGET); a missing folder or run fails."""
    folder = Path(run_dir)
    if not folder.is_dir():
        raise InputError(f"{folder}: no {bench} runs (make {target})")
    runs = {}
    for corner, iref in BENCH_RUNS:
        run = folder / f"dietra_{bench}_{corner}_{iref}" / "spec" / bench / f"{corner}_iref_{iref}"
        log = run / "run.log"
        if not log.is_file():
            raise InputError(f"{log}: the {bench} run at {corner}, {say_iref(iref)} is missing (make {target})")
        figures, text = bench_figures(log)
        runs[(corner, iref)] = {"figures": figures, "text": text, "log": log,
                                "cells": cells_of_run(run), "blocks": cell_blocks(run / "cells.spice")}
    return runs


def refusals(text):
    """The bench's own lines saying why a figure is not printed, for an error message."""
    lines = [line.strip() for line in text.splitlines() if "not printed" in line or "no figure" in line]
    return (" (the log says: " + " / ".join(lines) + ")") if lines else ""


def largest(figures, prefix, log):
    """(k, value) of the largest PREFIX_k, the first k on a tie; PREFIX_max must be that value."""
    k_max = max(range(15), key=lambda k: (figures[f"{prefix}_{k}"], -k))
    value = figures[f"{prefix}_{k_max}"]
    if not math.isclose(figures[f"{prefix}_max"], value, rel_tol=1e-6, abs_tol=1e-12):
        raise InputError(f"{log}: {prefix}_max = {figures[f'{prefix}_max']} is not the largest "
                         f"{prefix}_k ({value} at k = {k_max})")
    return k_max, value


def keeper_figures(keeper_dir):
    """The keeper bench's six runs (make keeper), each with every figure of KEEPER_FIGURES and
    the comparator of its largest keeper and clamp current."""
    runs = bench_runs(keeper_dir, "keeper", "keeper")
    for run in runs.values():
        # the bench simulates the ammeter copy (dietra_array_keepers, in its run.sp), never the
        # array of the cells that signoff supplies; the section says so
        if "dietra_array" in (run["cells"] or {}):
            raise InputError(f"{run['log'].parent / 'cells.spice'}: dietra_array among the cells of a "
                             "keeper run (the bench simulates its ammeter copy only)")
        missing = [name for name in KEEPER_FIGURES if name not in run["figures"]]
        if missing:
            raise InputError(f"{run['log']}: no {', '.join(missing)} printed{refusals(run['text'])}")
        run["keeper"] = largest(run["figures"], "keeper_pct", run["log"])
        run["clamp"] = largest(run["figures"], "clamp_lsb", run["log"])
    return runs


def fall_figures(fall_dir):
    """The fall bench's six runs (make fall): y0_swing_v, and fall_ns or None where the log says
    comparator 0 was not released by the run's end."""
    runs = bench_runs(fall_dir, "fall", "fall")
    for run in runs.values():
        figures, log = run["figures"], run["log"]
        if "y0_swing_v" not in figures:
            raise InputError(f"{log}: no y0_swing_v printed{refusals(run['text'])}")
        released = "fall_ns" in figures
        said = bool(NOT_RELEASED.search(run["text"]))
        if released and said:
            raise InputError(f"{log}: fall_ns printed and a line saying comparator 0 was not released")
        if not released and not said:
            raise InputError(f"{log}: no fall_ns printed and no line saying comparator 0 was not "
                             f"released{refusals(run['text'])}")
        run["fall_ns"] = figures["fall_ns"] if released else None
    return runs


def bench_source(runs, sources):
    """The source of runs' figures as the wake section names it: the extracted cells among
    those that the runs' cells.spice name (and the whole run's netlists hold)."""
    runs = list(runs)
    drawn = sorted({cell for run_cells in runs for cell, source in (run_cells or {}).items()
                    if source.startswith("extracted") and cell in sources})
    if drawn:
        return drawn_text(drawn, sources)
    return "schematic" if runs and all(runs) else "not recorded in the run"


def same_cells_text(bench, runs, whole):
    """Whether each run simulated each cell of its cells.spice as the whole run's benches did at
    the same corner (their runs without mismatch), said run by run."""
    equal, differ, no_whole, unrecorded = [], [], [], []
    for (corner, iref), run in runs.items():
        place = f"{corner}, {say_iref(iref)}"
        blocks = run["blocks"]
        if blocks is None:
            unrecorded.append(place)
        elif corner not in whole:
            no_whole.append(place)
        else:
            other = sorted(cell for cell, block in blocks.items() if block not in whole[corner].get(cell, ()))
            (differ.append(f"{place} ({', '.join(other)})") if other else equal.append(place))
    if len(equal) == len(runs):
        return (f"every {bench} run simulated each cell of its cells.spice as the whole run's "
                "benches did at its corner")
    parts = []
    if equal:
        parts.append("equal at " + "; ".join(equal))
    if differ:
        parts.append("other than the whole run's at " + "; ".join(differ))
    if no_whole:
        parts.append("not compared, the whole run having recorded no cells at that corner, at "
                     + "; ".join(no_whole))
    if unrecorded:
        parts.append("not recorded (no cells.spice) at " + "; ".join(unrecorded))
    return (f"the cells of the {bench} runs against those of the whole run's benches at the same "
            "corner (their runs without mismatch): " + "; ".join(parts))


def judged(text, ok):
    return f"{text}: met" if ok else f"{text}: **missed**"


def crossings(path):
    """doc/crossings.md: {(run, bench): (array simulated, {figure: value})}."""
    text = read_text(path, "the crossings record")
    runs = {}
    in_table = False
    for line in text.splitlines():
        if line.startswith("| Run | Array | Figures |"):
            in_table = True
            continue
        if not in_table or line.startswith("|---"):
            continue
        if not line.strip():
            break
        match = re.fullmatch(r"\| (\S+) \((\w+)\) \| ([^|]+?) \| (.*) \|", line.strip())
        if not match:
            raise InputError(f"{path}: unparsed line {line!r}")
        figures = {}
        for pair in match.group(4).split(", "):
            key_value = re.fullmatch(r"([a-z_][a-z0-9_]*) = (\S+)", pair)
            if not key_value:
                raise InputError(f"{path}: unparsed figure {pair!r}")
            figures[key_value.group(1)] = finite_number(key_value.group(2), f"{path}: {pair!r}")
        runs[(match.group(1), match.group(2))] = (match.group(3), figures)
    if not runs:
        raise InputError(f"{path}: no table of runs")
    return runs


def png_source(path):
    """The 'Source' tEXt chunk of a PNG (None if the file or the chunk is missing)."""
    path = Path(path)
    if not path.is_file():
        return None
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise InputError(f"{path}: not a PNG")
    at = 8
    while at + 8 <= len(data):
        length = int.from_bytes(data[at:at + 4], "big")
        kind = data[at + 4:at + 8]
        body = data[at + 8:at + 8 + length]
        if kind == b"tEXt" and b"\0" in body:
            key, value = body.split(b"\0", 1)
            if key == b"Source":
                return value.decode("latin-1")
        if kind == b"zTXt" and b"\0" in body:
            key, value = body.split(b"\0", 1)
            if key == b"Source":
                return zlib.decompress(value[1:]).decode("latin-1")
        at += 12 + length
    return None


# ---------------------------------------------------------------- wire resistance (R31)

NCMP = 15
IR_FIGURES = ["ir_copy_mv", "ir_group_mv", "ir_mv", "pb_tap_mv", "nb_tap_mv"]
# benches/ir_bench.py's comment lines: each copy's and each sink group's signed difference.
IR_LINE = re.compile(r"^\* (copy|group) (\d+) - (MPD|MNR): ([-+]?[0-9.]+(?:[eE][-+]?\d+)?) mV$")
IR_TABLE_HEAD = "| k | T_k, resistive (LSB) | T_k, C only (LSB) | difference (LSB) |"
IR_SUMMARY = {"largest DNL (LSB)": "dnl", "largest INL (LSB)": "inl", "endpoint gain (%)": "gain"}
# Printed to 4 decimals: a figure and the largest of its lines agree within that rounding.
IR_ROUNDING_MV = 1e-4


def mark_wire_resistance(config, sources, netlists_dir):
    """Marks in sources the cells that the configuration extracts with wire resistance (a cell
    entry with parasitics = "rc"); each must stand extracted in the run's netlists."""
    for cell in config.get("cell", []):
        if cell.get("parasitics") != "rc":
            continue
        name = cell["name"]
        if not sources.get(name, "").startswith("extracted"):
            raise InputError(f"{netlists_dir}: the configuration extracts {name} with wire resistance "
                             f"(parasitics = \"rc\"), but the run's netlist of it is "
                             f"{sources.get(name, 'missing')!r}")
        sources[name] += WIRE_R
    return [cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "rc"]


def ir_run(path):
    """One ir bench run's command.log: its figures, the 15 copy and 15 group differences (mV)
    and the device counts' comment. A line '* copy ...' or '* group ...' that can't be read, one
    missing or twice, a figure missing, or a figure that is not the largest of its lines fails."""
    figures, text = bench_figures(path)
    missing = [name for name in IR_FIGURES if name not in figures]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)} printed{refusals(text)}")
    diffs = {"copy": {}, "group": {}}
    devices = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("* devices found:"):
            devices = line[len("* devices found:"):].strip()
        if not re.match(r"^\* (copy|group) ", line):
            continue
        match = IR_LINE.match(line)
        if not match or (match.group(1), match.group(3)) not in (("copy", "MPD"), ("group", "MNR")):
            raise InputError(f"{path}: unparsed line {line!r}")
        kind, k = match.group(1), int(match.group(2))
        if k >= NCMP or k in diffs[kind]:
            raise InputError(f"{path}: {kind} {k} out of range or printed twice")
        diffs[kind][k] = finite_number(match.group(4), f"{path}: {line!r}")
    for kind in diffs:
        absent = [str(k) for k in range(NCMP) if k not in diffs[kind]]
        if absent:
            raise InputError(f"{path}: no line for {kind} {', '.join(absent)}")
    for name, kind in (("ir_copy_mv", "copy"), ("ir_group_mv", "group")):
        top = max(abs(v) for v in diffs[kind].values())
        if not math.isclose(figures[name], top, abs_tol=IR_ROUNDING_MV):
            raise InputError(f"{path}: {name} = {figures[name]} is not the largest |{kind} k| ({top})")
    if not math.isclose(figures["ir_mv"], max(figures["ir_copy_mv"], figures["ir_group_mv"]),
                        abs_tol=IR_ROUNDING_MV):
        raise InputError(f"{path}: ir_mv = {figures['ir_mv']} is not the larger of ir_copy_mv and ir_group_mv")
    return {"figures": figures, "copy": diffs["copy"], "group": diffs["group"], "devices": devices, "log": path}


def ir_runs(config, spec_dir, values):
    """The ir bench's runs at each place of its row (values.csv): {where: ir_run}, each log's
    ir_mv equal to the row's value there. (row, runs), or (None, {}) without an ir row."""
    rows = [row for row in config["spec"] if row["figure"].split(".")[0] == "ir"]
    if len(rows) > 1:
        raise InputError(f"more than one row on the ir bench: {', '.join(row['name'] for row in rows)}")
    if not rows:
        return None, {}
    row = rows[0]
    figure = row["figure"].split(".", 1)[1]
    if figure != "ir_mv":
        raise InputError(f"row {row['name']}: figure {row['figure']}, this generator reads ir.ir_mv")
    runs = {}
    for where, value in values.get(row["name"], []):
        log = Path(spec_dir) / "ir" / run_folder(where) / "command.log"
        run = ir_run(log)
        if not math.isclose(run["figures"]["ir_mv"], value, rel_tol=1e-6, abs_tol=1e-9):
            raise InputError(f"{log}: ir_mv = {run['figures']['ir_mv']}, values.csv says {value} at {where}")
        runs[where] = run
    return row, runs


def ir_record(path):
    """doc/ir.md (scripts/ir_table.py): the 15 thresholds both ways, the summary and the runs."""
    text = read_text(path, "the wire-resistance record (make ir)")
    lines = [line.strip() for line in text.splitlines()]
    if IR_TABLE_HEAD not in lines:
        raise InputError(f"{path}: no table {IR_TABLE_HEAD!r}")
    thresholds = {}
    at = lines.index(IR_TABLE_HEAD) + 2
    while at < len(lines) and lines[at].startswith("|"):
        match = re.fullmatch(r"\| (\d+) \| (\S+) \| (\S+) \| (\S+) \|", lines[at])
        if not match:
            raise InputError(f"{path}: unparsed line {lines[at]!r}")
        k = int(match.group(1))
        if k >= NCMP or k in thresholds:
            raise InputError(f"{path}: threshold {k} out of range or twice")
        rc, c, diff = (finite_number(match.group(i), f"{path}: {lines[at]!r}") for i in (2, 3, 4))
        if not math.isclose(diff, rc - c, abs_tol=1.5e-4):
            raise InputError(f"{path}: T_{k}'s difference {diff} is not {rc} - {c}")
        thresholds[k] = (rc, c, diff)
        at += 1
    absent = [str(k) for k in range(NCMP) if k not in thresholds]
    if absent:
        raise InputError(f"{path}: no threshold {', '.join(absent)}")
    summary = {}
    for line in lines:
        match = re.fullmatch(r"\| ([^|]+?) \| (\S+) \| (\S+) \|", line)
        if match and match.group(1) in IR_SUMMARY:
            key = IR_SUMMARY[match.group(1)]
            if key in summary:
                raise InputError(f"{path}: {match.group(1)} twice")
            summary[key] = tuple(finite_number(match.group(i), f"{path}: {line!r}") for i in (2, 3))
    absent = [name for name, key in IR_SUMMARY.items() if key not in summary]
    if absent:
        raise InputError(f"{path}: no line {', '.join(absent)}")
    runs = re.search(r"^Runs: `([^`]+)` \(resistive\) and `([^`]+)` \(C only\)\.$", text, re.M)
    if not runs:
        raise InputError(f"{path}: no line naming its two runs ('Runs: `...` (resistive) and `...` (C only).')")
    return {"thresholds": thresholds, "summary": summary, "runs": (runs.group(1), runs.group(2)),
            "path": Path(path)}


def signed(value):
    return ("+" if value > 0 and fmt(value) != "0" else "") + fmt(value)


def ir_section(add, row, runs, record, args, corners, main_sources):
    """Wire resistance (R31): the ir bench's runs of this run, and doc/ir.md's thresholds."""
    add("## Wire resistance (R31)")
    add("")
    core = main_sources.get("dietra_core")
    if core is None:
        simulated = f"The run of {args.config} holds no netlist of dietra_core."
    elif core.endswith(WIRE_R):
        simulated = f"The run of {args.config} simulated dietra_core extracted with wire resistance."
    elif core.startswith("extracted"):
        simulated = (f"The run of {args.config} simulated dietra_core's C-only extraction, which "
                     "treats a net as one node.")
    else:
        simulated = f"The run of {args.config} simulated dietra_core's schematic."
    add(f"{simulated} The core's own configuration ({args.core_config}) extracts it with wire "
        "resistance; its row ir_mirror judges the mirrors there, and make ir sets the thresholds "
        "on both extractions side by side.")
    add("")
    add("### The mirrors' gate differences at 15 LSB (row ir_mirror)")
    add("")
    limit = row.get("max")
    add("benches/ir_bench.py, one operating point at 15 LSB (ideal input and reference currents, "
        "no mismatch) on the core's extraction with wire resistance, this run: each copy's mean "
        "Vsg minus MPD's and each sink group's mean Vgs minus MNR's, signed, in mV (a unit at "
        "I_REF/2 moves about 1 % per mV of Vgs, a copy at 300 uA about 1 % per mV of Vsg). "
        "ir_mv, the row's figure, is the largest magnitude of either"
        + (f"; budget at most {fmt(limit)} mV." if limit is not None else "."))
    add("")
    if not runs:
        add(f"Row {row['name']} has no figure in this run: no differences to give.")
        add("")
    else:
        places = sorted(runs, key=lambda where: place_key(where, corners))
        add("| k | " + " | ".join(f"copy k - MPD, {say_where(w)}" for w in places) + " | "
            + " | ".join(f"group k - MNR, {say_where(w)}" for w in places) + " |")
        add("|---|" + "---|" * (2 * len(places)))
        for k in range(NCMP):
            add(f"| {k} | " + " | ".join(signed(runs[w]["copy"][k]) for w in places) + " | "
                + " | ".join(signed(runs[w]["group"][k]) for w in places) + " |")
        add("")
        add("| Place | " + " | ".join(f"{name} (mV)" for name in IR_FIGURES) + " |")
        add("|---|" + "---|" * len(IR_FIGURES))
        for where in places:
            f = runs[where]["figures"]
            add(f"| {say_where(where)} | " + " | ".join(fmt(f[name]) for name in IR_FIGURES) + " |")
        add("")
        for where in places:
            run = runs[where]
            kind = "copy" if run["figures"]["ir_copy_mv"] >= run["figures"]["ir_group_mv"] else "group"
            k = max(range(NCMP), key=lambda j: (abs(run[kind][j]), -j))
            ok = limit is None or run["figures"]["ir_mv"] <= limit
            add(f"- {say_where(where)}: largest {fmt(run['figures']['ir_mv'])} mV at {kind} {k}"
                + ("" if limit is None else f", {'met' if ok else '**missed**'}") + ".")
        devices = sorted({run["devices"] for run in runs.values() if run["devices"]})
        add("")
        add("Devices the bench found: " + (" / ".join(devices) if devices else "not printed") + ".")
        add("")
    add(f"### Thresholds with and without wire resistance ({args.ir})")
    add("")
    rc_name, c_name = record["runs"]
    th = record["thresholds"]
    k_max = max(range(NCMP), key=lambda k: (abs(th[k][2]), -k))
    dnl, inl, gain = (record["summary"][key] for key in ("dnl", "inl", "gain"))
    add(f"From {args.ir} (`make ir`, scripts/ir_table.py; file dated {files_dated([record['path']])}, "
        "UTC; not part of this run): the 15 thresholds at I_REF 20 uA, tt, no mismatch, each by one "
        "DC sweep (benches/ir_thresholds.py), on the core's extraction with wire resistance and on "
        f"its C-only extraction; runs `{rc_name}` and `{c_name}`. DNL and INL on the endpoint LSB.")
    add("")
    add(f"- Largest difference: T_{k_max} {signed(th[k_max][2])} LSB (resistive {fmt(th[k_max][0])}, "
        f"C only {fmt(th[k_max][1])} LSB).")
    add(f"- Largest DNL: {fmt(dnl[0])} LSB resistive, {fmt(dnl[1])} LSB C only; largest INL: "
        f"{fmt(inl[0])} LSB resistive, {fmt(inl[1])} LSB C only; endpoint gain {signed(gain[0])} % "
        f"resistive, {signed(gain[1])} % C only.")
    add("")
    add("| k | T_k, resistive (LSB) | T_k, C only (LSB) | Difference (LSB) |")
    add("|---|---|---|---|")
    for k in range(NCMP):
        add(f"| {k} | {th[k][0]:.4f} | {th[k][1]:.4f} | {th[k][2]:+.4f} |")
    add("")


def read_report(spec_dir):
    """The run's report.json beside spec/ (verdict, figures, checks), or None if there is none."""
    path = Path(spec_dir).parent / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        return {"verdict": str(report["verdict"]), "figures": dict(report.get("figures", {})),
                "checks": {name: str(check.get("status")) for name, check in report.get("checks", {}).items()}}
    except (ValueError, KeyError, AttributeError, TypeError) as err:
        raise InputError(f"{path}: unreadable report ({err})")


def block_diagram(readme):
    text = read_text(readme, "README")
    match = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.M | re.S)
    if not match:
        raise InputError(f"{readme}: no block diagram (a fenced block under '## Block diagram')")
    return match.group(1)


def top_pins(top):
    text = read_text(top, "the top cell")
    match = re.search(r"^\.subckt dietra (.+)$", text, re.M | re.I)
    if not match:
        raise InputError(f"{top}: no .subckt dietra line")
    pins = match.group(1).split()
    if sorted(pins) != sorted(PINS):
        raise InputError(f"{top}: pins {pins} differ from the ones this generator describes {list(PINS)}")
    return pins


def read_pending(path):
    pending = {}
    if path is None:
        return pending
    for line in read_text(path, "the open items").splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


# ---------------------------------------------------------------- the datasheet

def write(args):
    root = Path(args.root).resolve()
    config = load_config(root / args.config, root)
    array_config = load_config(root / args.array_config, root)
    core_config = load_config(root / args.core_config, root)
    config_name = Path(args.config).stem
    array_name = Path(args.array_config).stem
    core_name = Path(args.core_config).stem
    pending = read_pending(root / args.pending if args.pending else None)
    spec_dir = root / args.spec
    array_dir = root / args.array_spec
    core_dir = root / args.core_spec
    sources = netlist_sources(spec_dir.parent / "netlists")
    array_sources = netlist_sources(array_dir.parent / "netlists")
    core_sources = netlist_sources(core_dir.parent / "netlists")
    for each_config, each_sources, each_dir in ((config, sources, spec_dir), (array_config, array_sources, array_dir)):
        mark_wire_resistance(each_config, each_sources, each_dir.parent / "netlists")
    core_resistive = mark_wire_resistance(core_config, core_sources, core_dir.parent / "netlists")
    spec_lines, project_lines, values, unmeasured, open_items = config_rows(
        config, spec_dir, pending, config_name, sources)
    array_spec, array_project, _, array_unmeasured, array_open = config_rows(
        array_config, array_dir, pending, array_name, array_sources)
    core_spec, core_project, core_values, core_unmeasured, core_open = config_rows(
        core_config, core_dir, pending, core_name, core_sources)
    unmeasured += array_unmeasured + core_unmeasured
    open_items += array_open + core_open
    core_corners = [corner["name"] for corner in core_config["corner"]]
    ir_row, ir_found = ir_runs(core_config, core_dir, core_values)
    if ir_row is None:
        raise InputError(f"{args.core_config}: no row on the ir bench (the wire-resistance section needs one)")
    ir_doc = ir_record(root / args.ir)
    corners = [corner["name"] for corner in config["corner"]]
    irefs = sorted({i for row in config["spec"] for i in row_irefs(row) if i}, key=lambda i: float(i[:-1]))
    step = step_figures(spec_dir, corners, irefs) if "step_code" in values else {}
    gain = ramp_gain(spec_dir, corners, irefs) if "gain_error" in values else {}
    wake = wake_figures(root / args.wake)
    bodies = run_bodies(spec_dir)
    same = [key for key, value in wake.items() if value[2] is not None and value[2] in bodies.get(key[0], ())]
    if len(same) == len(wake):
        same_text = ("every wake run simulated the same cells as the whole run's benches at its corner "
                     "(its cells.spice equal to theirs, title line aside)")
    elif not same:
        same_text = ("no wake run's cells equal those of the whole run's benches: these figures "
                     "are from other netlists than the rest of this datasheet")
    else:
        same_text = ("the cells of the runs at " + ", ".join(f"{c}, {say_iref(i)}" for c, i in same)
                     + " equal those of the whole run's benches; the others differ")
    keeper = keeper_figures(root / args.keeper)
    fall = fall_figures(root / args.fall)
    blocks = whole_run_blocks(spec_dir)
    cross = crossings(root / args.crossings)
    diagram = block_diagram(root / args.readme)
    report_main, report_array, report_core = read_report(spec_dir), read_report(array_dir), read_report(core_dir)
    core_words = (f"the drawn core, kind {core_config.get('kind', 'not stated')}, "
                  + ("wire resistance" if core_resistive else "C only"))
    pins = top_pins(root / args.top)
    run = f"commit {args.commit}, {args.date}"
    out = []
    add = out.append

    add(f"<!-- GENERATED by scripts/datasheet.py (make datasheet) from the whole sign-off run of {run}; "
        "do not edit by hand. -->")
    add("# DIETRA: 4-bit current-mode flash ADC, SKY130, 1.8 V")
    add("")
    add(f"Datasheet generated by scripts/datasheet.py from the whole sign-off run of {run}: "
        f"`signoff run {args.config}` (its spec/table.md, spec/values.csv, run logs and "
        f"netlists), `signoff run {args.array_config}` and `signoff run {args.core_config}` (the "
        "same). Every figure "
        "below is a simulation of that run unless its section names another (the wake, keeper "
        "and fall runs, the crossings record, the thresholds of make ir). Status words (met, missed) are the sign-off tool's; only its last "
        "line, SIGNOFF PASS, is a sign-off.")
    add("")
    for name, report in ((args.config, report_main), (args.array_config, report_array),
                         (args.core_config, report_core)):
        add(f"- `signoff run {name}`: " + (f"SIGNOFF {report['verdict']}" if report else
                                           "no report.json beside its spec/, verdict not known") + ".")
    add("")
    add("## Description")
    add("")
    add("DIETRA digitizes a silicon photomultiplier's anode current directly, with no "
        "transimpedance amplifier, for the return-intensity and ambient channel of a LIDAR "
        "receiver. The current enters a diode-connected input, is mirrored at 8 times its current "
        "into a PMOS turnaround diode (MPD) and copied 15 times at 1/8 of MPD; comparator k sets its copy "
        "against 2k+1 half-LSB "
        "NMOS sink units, so its threshold sits at (k + 0.5) I_REF. Two CMOS inverters per "
        "comparator give a 15-bit thermometer code, which a register retimes at 5 MS/s (its reset "
        "released on CLK through a two-flop synchroniser), a "
        "three-input-AND stage bubble-corrects and a ROM encodes to 4 bits. One LSB is the "
        "pin-set reference current I_REF, 5 to 20 uA, so full scale is 80 to 320 uA. There is "
        "no trim: every figure is untrimmed.")
    add("")
    add("- Every sink group sits under a cascode and every copy under a PMOS cascode matched on "
        "the turnaround diode; the comparator node between them is clamped on both sides "
        "(revision 3): a keeper supplies a deficit, a current-limited clamp takes a surplus, both "
        "off at the trip and biased from a replica of the first gain inverter, so only the "
        "comparator node swings near the trip.")
    add("- A 0.5 LSB pedestal, cancelled in every group, keeps the input path awake in the dark "
        "and its pole within 130 ns at the lowest level.")
    add("- The comparator array is drawn in Magic as a common-centroid unit array (DRC, LVS and "
        "extraction in its own configuration).")
    add("- The analog core (input mirror, pedestal source, the array, the 15 gain stages and their "
        "wires) is drawn whole in Magic (revision 4; DRC, LVS and an extraction with wire "
        "resistance in its own configuration): each mirror's gates tap its diode's current path "
        "on a branch that carries no DC current (R31). Each row's source below names the netlist "
        "that its run simulated.")
    add("")
    add("## Pins")
    add("")
    add("| Pin | Direction | Kind | Function |")
    add("|---|---|---|---|")
    for pin in pins:
        direction, kind, what = PINS[pin]
        add(f"| {pin} | {direction} | {kind} | {what} |")
    add("")
    add(f"Pins in the order of the top cell's .subckt line ({args.top}).")
    add("")
    add("## Operating conditions")
    add("")
    vdds = [corner["vdd"] for corner in config["corner"]]
    temps = [corner["temp"] for corner in config["corner"]]
    tt = next((corner for corner in config["corner"] if corner["name"] == "tt"), None)
    add("| Quantity | Min | Typ | Max | Unit |")
    add("|---|---|---|---|---|")
    add(f"| Supply VDD | {fmt(min(vdds))} | {fmt(tt['vdd']) if tt else '-'} | {fmt(max(vdds))} | V |")
    add(f"| Temperature | {fmt(min(temps))} | {fmt(tt['temp']) if tt else '-'} | {fmt(max(temps))} | C |")
    add(f"| I_REF (1 LSB) | {irefs[0][:-1]} | - | {irefs[-1][:-1]} | uA |")
    add(f"| Input current (full scale 16 I_REF) | 0 | - | {16 * float(irefs[-1][:-1]):g} | uA |")
    add("| Retiming clock | - | 5 | - | MHz |")
    add("")
    add("Source in every bench: the SiPM model of benches/sipm.spice (100 cells, each 50 fF "
        "behind 236 kOhm, 2 pF grid at the anode); I_REF through a 1 GOhm / 2 pF pin model "
        "(benches/pins.spice). Corners of the run:")
    add("")
    add("| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors |")
    add("|---|---|---|---|---|")
    for corner in config["corner"]:
        add(f"| {corner['name']} | {corner['process']} | {fmt(corner['vdd'])} | {fmt(corner['temp'])} | "
            f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')} |")
    add("")
    add("## Block diagram")
    add("")
    add("From README.md:")
    add("")
    add("```")
    add(diagram)
    add("```")
    add("")
    add("## What was simulated")
    add("")
    add("Each row's source is read from the netlists that the run simulated, not from the "
        "sign-off table's status words: signoff's table.md says \"on the schematic\" and "
        "values.csv's netlist column \"schematic\" for every row of a configuration of kind "
        "models, but there dietra_core and dietra_array have a layout key, and the netlist "
        "simulated in their place is Magic's extraction. Magic's first line is the same with and "
        "without wire resistance; a cell entry with parasitics = \"rc\" in its configuration says "
        "which. First lines of the run's netlists:")
    add("")
    add("| Configuration | Cell | Netlist simulated |")
    add("|---|---|---|")
    for name, cell_sources in ((config_name, sources), (array_name, array_sources), (core_name, core_sources)):
        kit = {}
        for cell, source in cell_sources.items():
            if cell.startswith("sky130_"):
                kit.setdefault(source, []).append(cell)
            else:
                add(f"| {name} | {cell} | {source} |")
        for source, cells in kit.items():
            add(f"| {name} | {len(cells)} kit cell{'s' if len(cells) > 1 else ''} "
                f"({', '.join(c.replace('sky130_fd_sc_hd__', '') for c in cells)}) | {source} |")
    add("")
    add("A row's source names the extracted cells among those that its own run simulated (the "
        "cells.spice of its run folder); every other cell of that run was simulated from its "
        "schematic netlist.")
    add("")
    add("## Electrical characteristics: the specification's rows")
    add("")
    header = ("| Row | Limit | Least (where) | Typical: tt, no mismatch | Greatest (where) | Unit | "
              "Source | Status |")
    add(f"Configuration {args.config} (its locked rows), run {run}. Least and greatest over "
        "every corner and mismatch sample of values.csv; typical from values.csv's tt entry "
        "without mismatch, or, for a row judged on mismatch samples only, from the same bench's "
        "run at tt without mismatch (its run.log). A row not measured had no run.")
    add("")
    add(header)
    add("|---|---|---|---|---|---|---|---|")
    out.extend(spec_lines)
    add("")
    add(f"Configuration {args.array_config} (the drawn array, kind analog), same run:")
    add("")
    add(header)
    add("|---|---|---|---|---|---|---|---|")
    out.extend(array_spec)
    add("")
    add(f"Configuration {args.core_config} ({core_words}), same run:")
    add("")
    add(header)
    add("|---|---|---|---|---|---|---|---|")
    out.extend(core_spec)
    add("")
    if project_lines or array_project or core_project:
        add("## The project's own rows")
        add("")
        add(f"Rows that {args.config}, {args.array_config} and {args.core_config} add beside the "
            "specification's (same run, same columns).")
        add("")
        add(header)
        add("|---|---|---|---|---|---|---|---|")
        out.extend(project_lines + array_project + core_project)
        add("")
    ir_section(add, ir_row, ir_found, ir_doc, args, core_corners, sources)
    add("## Figures without a row")
    add("")
    add("### Wake time, dark to 1 LSB")
    add("")
    add(f"benches/wake.spice (dietra_core, the SiPM model dark for 2 us, then 1 LSB): time from "
        f"the step to T0 through VDD/2. Runs: `signoff sim {args.config} wake --corner C --at "
        f"iref=I --samples 0` (make datasheet-wake), not part of the whole run; run logs dated "
        f"{files_dated(value[3] for value in wake.values())} (UTC, their files' times). Netlists: "
        f"{same_text}.")
    add("")
    add("| Corner | " + " | ".join(f"I_REF {say_iref(i)}" for i in irefs) + " | Source |")
    add("|---|" + "---|" * len(irefs) + "---|")
    wake_corners = [c for c in corners if any((c, i) in wake for i in irefs)]
    wake_corners += sorted({c for c, _ in wake} - set(wake_corners))
    for corner in wake_corners:
        cells = [f"{fmt(wake[(corner, i)][0])} ns" if (corner, i) in wake else "not run" for i in irefs]
        source = bench_source([wake[(corner, i)][1] for i in irefs if (corner, i) in wake], sources)
        add(f"| {corner} | " + " | ".join(cells) + f" | {source} |")
    missing = [f"{c}, {say_iref(i)}" for c in corners for i in irefs if (c, i) not in wake]
    if missing:
        add("")
        add("Not run: " + "; ".join(missing) + ".")
    add("")
    keeper_section(add, keeper, args, sources, blocks)
    fall_section(add, fall, args, sources, blocks)
    if step:
        add("### Step response: 4 -> 8 LSB and back (step bench, no mismatch)")
        add("")
        add("The step starts 150 ns (5 uA) or 80 ns (20 uA) before a retiming edge; code is the "
            "code latched there (row step_code). code_down: the falling step 8 -> 4 LSB with the "
            "same lead before the next edge (no row binds it; 4 is right). lead_ns: edge minus the "
            "last rise of T4..T7. t_cross_ns: the input passes T_7 after the step. dv_nb_mv: NB's "
            "kick from the flipping groups. t_pb_ns: PB's lag behind the pin current (63 %). "
            "x7_swing_mv: X[7], group 7's node under its cascode, largest minus least from the "
            "step to the edge (revision 3 holds it still; budget 10 mV). "
            f"Source: {row_source({'figure': 'step.code'}, spec_dir, [f'{corners[0]} iref={irefs[0]}'], sources)}.")
        add("")
        add("| Corner | I_REF | code | code_down | lead_ns | t_cross_ns | t_pb_ns | dv_nb_mv | x7_swing_mv |")
        add("|---|---|---|---|---|---|---|---|---|")
        for (corner, iref), figures in step.items():
            cells = [fmt(figures.get(key)) if key in figures else "not printed"
                     for key in ("code", "code_down", "lead_ns", "t_cross_ns", "t_pb_ns", "dv_nb_mv", "x7_swing_mv")]
            add(f"| {corner} | {say_iref(iref)} | " + " | ".join(cells) + " |")
        downs = [int(f["code_down"]) for f in step.values()]
        counts = ", ".join(f"{code} in {downs.count(code)} of {len(downs)} runs" for code in sorted(set(downs)))
        add("")
        add(f"The falling step (4 is right) reads {counts}.")
        add("")
    if gain:
        add("### Gain error (slow ramp, endpoint LSB against I_REF)")
        add("")
        add("Without mismatch: the ramp's run at each corner (row gain_error). Over samples: the "
            "ramp's fixed-seed mismatch samples at each corner (the runs of rows dnl and inl), "
            "mean and sample standard deviation (n - 1) computed here from their gain_err_pct; the "
            "row gain_sigma holds only the corners that its own runs cover.")
        add("")
        add("| Corner | I_REF | No mismatch (%) | Samples | Mean (%) | Sigma (%) |")
        add("|---|---|---|---|---|---|")
        for (corner, iref), (nominal, samples) in gain.items():
            mean = fmt(statistics.fmean(samples)) if samples else "-"
            sigma = fmt(statistics.stdev(samples)) if len(samples) > 1 else "-"
            add(f"| {corner} | {say_iref(iref)} | {fmt(nominal)} | {len(samples)} | {mean} | {sigma} |")
        add("")
    add("### Crossings (corners the ranges allow and no locked corner takes)")
    add("")
    add(f"From {args.crossings} (`make crossings`, crossings/dietra_crossings.toml, no mismatch; "
        "the array each run simulated as that record states it; not part of this run).")
    add("")
    add("| Crossing | I_REF | Array | v_anode (V) | first_lsb (LSB) | step code | code_down | lead_ns | fall_ns |")
    add("|---|---|---|---|---|---|---|---|---|")
    names = sorted({re.sub(r"_iref_\d+u$", "", run_name) for run_name, _ in cross})
    for name in names:
        for iref in irefs:
            key = f"{name}_iref_{iref}"
            got = {bench: cross[(key, bench)] for bench in ("anode", "first", "step", "fall") if (key, bench) in cross}
            if not got:
                continue
            arrays = ", ".join(sorted({array for array, _ in got.values()}))
            fig = {bench: figures for bench, (_, figures) in got.items()}
            anode, first, stepc, fall = (fig.get(b, {}) for b in ("anode", "first", "step", "fall"))
            add(f"| {name} | {say_iref(iref)} | {arrays} | {fmt(anode.get('v_anode')) if anode else '-'} | "
                f"{fmt(first.get('first_lsb')) if first else '-'} | {fmt(stepc.get('code')) if stepc else '-'} | "
                f"{fmt(stepc.get('code_down')) if stepc else '-'} | {fmt(stepc.get('lead_ns')) if stepc else '-'} | "
                f"{fmt(fall.get('fall_ns')) if fall.get('fall_ns') is not None else '-'} |")
    add("")
    add("The keeper bench at the crossings (the window K .. H against both cascodes' edges) is in "
        f"{args.crossings}.")
    add("")
    add("## Plots")
    add("")
    plots = [("datasheet_transfer.png", "Transfer curve: code against input at tt, no mismatch"),
             ("datasheet_dnl_inl.png", "DNL and INL by code at the worst run"),
             ("datasheet_step.png", "The 4 -> 8 LSB step at tt, 20 uA")]
    for name, title in plots:
        source = png_source(root / args.plots / name)
        folder = _rel(root / args.plots, root / Path(args.out).parent)
        link = name if folder == "." else f"{folder}/{name}"
        if source is None:
            add(f"- {title}: not drawn (make datasheet-plots).")
        else:
            add(f"- {title}. {source}")
            add("")
            add(f"  ![{title}]({link})")
        add("")
    add("## Layout")
    add("")
    add("### The comparator array as drawn")
    add("")
    add("The comparator array as drawn (layout/dietra_array.tcl, Magic; picture by `make "
        "layout-png`, KLayout, from the GDS that `make layout` built, not from this run's "
        "files): copies and MPD fingers in two PMOS rows, cascodes and keepers, the unit array "
        "with its dummy ring under the bias-line MIM capacitors.")
    add("")
    if report_array:
        figures = report_array["figures"]
        area = figures.get("dietra_array.area_um2")
        wiring = figures.get("dietra_array.wiring_fF")
        checks = report_array["checks"]
        add(f"From the array configuration's report of the run: area {fmt(area) + ' um2' if area else 'not reported'}"
            f", extracted wiring {fmt(wiring) + ' fF' if wiring else 'not reported'}; DRC "
            f"{checks.get('drc', 'not run')}, LVS {checks.get('lvs', 'not run')}, extraction "
            f"{checks.get('pex', 'not run')}.")
        add("")
    picture(add, root, args, "dietra_array")
    core_layout(add, args, root, core_config, report_core, core_resistive)
    add("## Not measured in this run, and open items")
    add("")
    add(("Rows with no figure in this run (their benches had no run in it): " + ", ".join(unmeasured) + ".")
        if unmeasured else "Every row has a figure in this run.")
    add("")
    if open_items:
        add(f"Rows marked \"open item\" stand in {args.pending} (as it is when the datasheet is "
            "generated, not as it was at the run):")
        add("")
        for key, reason in open_items:
            add(f"- {key}: {reason}")
        add("")
    return "\n".join(out) + "\n"


def core_layout(add, args, root, core_config, report, resistive):
    """The core as drawn: its configuration's checks and figures, and its picture if drawn."""
    add("### The core as drawn")
    add("")
    layouts = [cell.get("layout") for cell in core_config.get("cell", []) if cell.get("layout")]
    add("The analog core as drawn (layout/dietra_core.tcl, Magic, revision 4"
        + (f"; {', '.join(layouts)}" if layouts else "") + "; picture by `make layout-png`, KLayout, "
        "from the GDS that `make layout` built, not from this run's files): dietra_input by MPD's "
        "diode at the left of the copy rows, the comparator array at the centre, the 15 gain "
        "stages at the C[k] wires with T0..T14 on the right edge; each mirror's diode current on "
        "its own wide path, its gates tapping that path on current-free branches (R31).")
    add("")
    if report:
        figures, checks = report["figures"], report["checks"]
        area = figures.get("dietra_core.area_um2")
        wiring = figures.get("dietra_core.wiring_fF")
        add(f"From the core configuration's report of the run: area "
            f"{fmt(area) + ' um2' if area is not None else 'not reported'}, extracted wiring "
            f"{fmt(wiring) + ' fF' if wiring is not None else 'not reported'}; DRC "
            f"{checks.get('drc', 'not run')}, LVS {checks.get('lvs', 'not run')}, extraction"
            f"{' with wire resistance' if resistive else ''} {checks.get('pex', 'not run')}, "
            f"planted faults {checks.get('faults', 'not run')}.")
    else:
        add(f"No report.json beside {args.core_spec}: the core's area, wiring and checks are not known.")
    add("")
    picture(add, root, args, "dietra_core")


def picture(add, root, args, cell):
    """The cell's layout picture (make layout-png), or a line saying it is not drawn."""
    png = root / args.plots / f"{cell}_layout.png"
    if png.is_file():
        add(f"![{cell} layout]({_rel(png, root / Path(args.out).parent)})")
    else:
        add("The picture is not drawn (make layout-png).")
    add("")


def keeper_section(add, runs, args, sources, whole):
    """Keeper and clamps at the trip (R18, R28), from the keeper bench's six runs."""
    margin = fmt(EDGE_MARGIN_V * 1000)
    add("### Keeper and clamps at the trip (R18, R28)")
    add("")
    add("benches/keeper.spice (dietra_core on the ramp bench's slow ramp, 16 LSB in 200 us after "
        "2 us dark; a 0 V ammeter in each keeper's and each high clamp's drain). At the first rise "
        "of each T[k]: keeper k's current over its group's, (2k+1) I_REF/2 (keeper_pct_k, budget "
        f"{fmt(KEEPER_PCT_BUDGET)} %), and clamp k's current (clamp_lsb_k, budget "
        f"{fmt(CLAMP_LSB_BUDGET)} LSB, an offset on T_k); the table gives the largest over k and its "
        "comparator. VM (INV1's trip), XR, VK, VH: the bias lines at comparator 7's trip. K: the "
        "lowest C[k] in the dark (every group's largest deficit), which must stand at least "
        f"{margin} mV above the sink cascode's saturation edge (the highest X[k] + Vdsat(MC[k]) at "
        f"the trips). H: the highest C[k] 0.5 LSB above its trip, which must stand at least {margin} "
        "mV below the copy cascode's edge (the lowest Y[k] - |Vdsat(CC[k])| at the trips).")
    add("")
    array = sources.get("dietra_array")
    add(f"Runs: `make keeper` (`signoff sim {args.config} keeper --corner C --at iref=I --samples 0 "
        f"--out {args.keeper}/dietra_keeper_C_I`), not part of the whole run; run logs dated "
        f"{files_dated(run['log'] for run in runs.values())} (UTC, their files' times). Netlist: "
        "schematic in every run, the bench-only copy of dietra_core and dietra_array with the "
        "ammeters (build/bench/dietra_core_keepers.spice, which scripts/probe_keepers.py made from "
        "cells/ for the run; it stands in each run's run.sp, not in its cells.spice)"
        + (f", where the whole run simulated dietra_array {array}" if array else "")
        + ". Its other cells: " + bench_source([run["cells"] for run in runs.values()], sources)
        + "; " + same_cells_text("keeper", runs, whole) + ".")
    add("")
    add(f"| Corner | I_REF | keeper_pct_max (%) | clamp_lsb_max (LSB) | VM (V) | K (V) | sink edge + "
        f"{margin} mV (V) | H (V) | copy edge - {margin} mV (V) | XR (V) | VK (V) | VH (V) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|")
    worst = {}
    for (corner, iref), run in runs.items():
        f = run["figures"]
        (k_keeper, keeper), (k_clamp, clamp) = run["keeper"], run["clamp"]
        k_floor = f["sink_edge_v"] + EDGE_MARGIN_V
        h_ceiling = f["copy_edge_v"] - EDGE_MARGIN_V
        cells = [judged(f"{fmt(keeper)} (k = {k_keeper})", keeper <= KEEPER_PCT_BUDGET),
                 judged(f"{fmt(clamp)} (k = {k_clamp})", clamp <= CLAMP_LSB_BUDGET),
                 fmt(f["vm_v"]),
                 judged(fmt(f["k_min_v"]), f["k_min_v"] >= k_floor), fmt(k_floor),
                 judged(fmt(f["h_max_v"]), f["h_max_v"] <= h_ceiling), fmt(h_ceiling),
                 fmt(f["xr_v"]), fmt(f["vk_v"]), fmt(f["vh_v"])]
        add(f"| {corner} | {say_iref(iref)} | " + " | ".join(cells) + " |")
        place = f"{corner}, {say_iref(iref)}"
        # the worst of each over the runs, as a badness (larger is worse); on a tie the first
        # run in BENCH_RUNS' order
        for key, badness, where in (("keeper", keeper, f"{place}, comparator {k_keeper}"),
                                    ("clamp", clamp, f"{place}, comparator {k_clamp}"),
                                    ("k", k_floor - f["k_min_v"], place),
                                    ("h", f["h_max_v"] - h_ceiling, place)):
            if key not in worst or badness > worst[key][0]:
                worst[key] = (badness, where)
    add("")
    for what, value, ok, where in (
            ("Largest keeper current", f"{fmt(worst['keeper'][0])} %",
             worst["keeper"][0] <= KEEPER_PCT_BUDGET, worst["keeper"][1]),
            ("Largest clamp current", f"{fmt(worst['clamp'][0])} LSB",
             worst["clamp"][0] <= CLAMP_LSB_BUDGET, worst["clamp"][1]),
            (f"Least margin of K over the sink edge + {margin} mV", f"{fmt(-worst['k'][0] * 1000)} mV",
             worst["k"][0] <= 0, worst["k"][1]),
            (f"Least margin of H under the copy edge - {margin} mV", f"{fmt(-worst['h'][0] * 1000)} mV",
             worst["h"][0] <= 0, worst["h"][1])):
        add(f"- {what}: {value} at {where}, {'met' if ok else '**missed**'}.")
    add("")


def fall_section(add, runs, args, sources, whole):
    """Fall into the lowest code (R23), from the fall bench's six runs."""
    add("### Fall into the lowest code (R23)")
    add("")
    add("benches/fall.spice (dietra_core, the SiPM model at 1 LSB for 3 us, then a 1 ns step down to "
        "0.25 LSB; each T[k] loaded by a kit flop). fall_ns: from the step to T0 falling through "
        f"VDD/2, comparator 0 released; budget {fmt(FALL_BUDGET_NS)} ns at every corner at "
        f"{say_iref(FALL_BUDGET_IREF)} (the staircase reads each level at its last two edges, about "
        "700 and 900 ns after the change), none at other I_REF; \"not released\": T0 still high "
        "2.5 us after the step, the run's end. y0_swing_v: Y[0], copy 0's drain under its cascode, "
        "largest minus least from the step to the run's end.")
    add("")
    add(f"Runs: `make fall` (`signoff sim {args.config} fall --corner C --at iref=I --samples 0 "
        f"--out {args.fall}/dietra_fall_C_I`, the extracted core unless FALL_FLAGS=--schematic), not part of the "
        f"whole run; run logs dated {files_dated(run['log'] for run in runs.values())} (UTC, their "
        f"files' times). Netlists: {same_cells_text('fall', runs, whole)}.")
    add("")
    add(f"| Corner | I_REF | fall_ns (ns) | Budget {fmt(FALL_BUDGET_NS)} ns at {say_iref(FALL_BUDGET_IREF)} | "
        "y0_swing_v (V) | Source |")
    add("|---|---|---|---|---|---|")
    slowest = None
    for (corner, iref), run in runs.items():
        fall_ns = run["fall_ns"]
        if iref == FALL_BUDGET_IREF:
            ok = fall_ns is not None and fall_ns <= FALL_BUDGET_NS
            budget = "met" if ok else "**missed**"
            # the slowest at the budget's I_REF, not released slower than any time; on a tie
            # the first run in BENCH_RUNS' order
            late = math.inf if fall_ns is None else fall_ns
            if slowest is None or late > slowest[0]:
                slowest = (late, corner, ok)
        else:
            budget = "- (none)"
        add(f"| {corner} | {say_iref(iref)} | {'not released' if fall_ns is None else fmt(fall_ns)} | "
            f"{budget} | {fmt(run['figures']['y0_swing_v'])} | {bench_source([run['cells']], sources)} |")
    add("")
    late, corner, ok = slowest
    add(f"- Slowest release at {say_iref(FALL_BUDGET_IREF)}: "
        + ("not released" if late == math.inf else f"{fmt(late)} ns")
        + f" at {corner}, {'met' if ok else '**missed**'}.")
    add("")


def _rel(path, base):
    """path relative to the folder base (with '..' where it lies outside), as a link from a
    file in base finds it."""
    return os.path.relpath(Path(path).resolve(), Path(base).resolve())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--root", default=".")
    parser.add_argument("--spec", default="build/signoff/dietra/spec")
    parser.add_argument("--array-spec", default="build/signoff/dietra_array/spec")
    parser.add_argument("--config", default="signoff/dietra.toml")
    parser.add_argument("--array-config", default="signoff/dietra_array.toml")
    parser.add_argument("--core-spec", default="build/signoff/dietra_core/spec")
    parser.add_argument("--core-config", default="signoff/dietra_core.toml")
    parser.add_argument("--ir", default="doc/ir.md")
    parser.add_argument("--wake", default="build/datasheet/wake")
    parser.add_argument("--keeper", default="build/keeper")
    parser.add_argument("--fall", default="build/fall")
    parser.add_argument("--crossings", default="doc/crossings.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--top", default="cells/dietra.spice")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--plots", default="doc")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        text = write(args)
    except InputError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    out = Path(args.root) / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
