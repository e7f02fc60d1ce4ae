#!/usr/bin/env python3
"""DIETRA datasheet plots: draws doc/datasheet_*.png from one whole sign-off run.

  step-deck SRC OUT   copies the step bench's run at tt, 20 uA (SRC: spec/step/tt_iref_20u of the
                      run: run.sp and cells.spice) into OUT, with CLK saved and a wrdata of the
                      waveforms after the transient, and an ngspice init of one thread
                      (make datasheet-plots then runs ngspice there)
  draw --spec DIR --step OUT/step_wave.txt --plots doc --commit C --date D
                      transfer curve (tt, both I_REF, from the ramp's th0..th14), DNL and INL by
                      code (the runs where values.csv holds the greatest dnl and inl), the step's
                      waveform; each PNG carries a tEXt 'Source' naming its generator and run,
                      which scripts/datasheet.py prints beside it

Needs matplotlib (mk/datasheet.mk installs it with pip); not run by CI. Exits non-zero when
an input is missing, a log lacks a threshold, or the DNL / INL computed here from th0..th14
differ from the figures the ramp's run printed (0.001 LSB).
"""

import argparse
import csv
import re
import shutil
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
WAVES = ["i(vam)", "v(clk)", "v(xdut.t4)", "v(xdut.t5)", "v(xdut.t6)", "v(xdut.t7)",
         "v(xdut.xcore.xg7.mid)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def fail(message):
    print(f"datasheet_plots: {message}", file=sys.stderr)
    sys.exit(1)


def step_deck(src, out):
    src, out = Path(src), Path(out)
    deck = src / "run.sp"
    if not deck.is_file() or not (src / "cells.spice").is_file():
        fail(f"{src}: run.sp or cells.spice is missing (the step run at tt, 20 uA)")
    lines = deck.read_text().splitlines()
    saves = [i for i, line in enumerate(lines) if line.startswith("save ")]
    trans = [i for i, line in enumerate(lines) if line.startswith("tran ")]
    if len(saves) != 1 or len(trans) != 1 or saves[0] > trans[0]:
        fail(f"{deck}: expected one save line before one tran line in .control")
    lines[saves[0]] += " v(clk)"
    lines[trans[0] + 1:trans[0] + 1] = [
        "* datasheet plot: the waveforms, one time column (scripts/datasheet_plots.py)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata step_wave.txt " + " ".join(WAVES)]
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text("* copy of " + str(deck) + " with a wrdata for the datasheet plot\n"
                                + "\n".join(lines) + "\n")
    shutil.copy(src / "cells.spice", out / "cells.spice")
    (out / ".spiceinit").write_text("\n".join(INIT) + "\n")


def figures(log):
    if not log.is_file():
        fail(f"{log}: missing")
    return {k: float(v) for k, v in FIGURE.findall(log.read_text(errors="replace"))}


def thresholds(log):
    found = figures(log)
    missing = [f"th{k}" for k in range(15) if f"th{k}" not in found]
    if missing:
        fail(f"{log}: no {', '.join(missing)}")
    return [found[f"th{k}"] for k in range(15)], found


def dnl_inl(th):
    """DNL_k (k = 1..14) and INL_k (k = 0..14) on the endpoint fit, as the ramp bench defines them."""
    lsb = (th[14] - th[0]) / 14
    dnl = [(th[k] - th[k - 1]) / lsb - 1 for k in range(1, 15)]
    inl = [(th[k] - th[0]) / lsb - k for k in range(15)]
    return dnl, inl


def worst_run(spec, row):
    """The place of values.csv where a row's value is greatest, as a run folder name."""
    path = spec / "values.csv"
    if not path.is_file():
        fail(f"{path}: missing")
    best = None
    for entry in csv.DictReader(path.read_text().splitlines()):
        if entry["row"] == row and (best is None or float(entry["value"]) > best[1]):
            best = (entry["where"], float(entry["value"]))
    if best is None:
        fail(f"{path}: no values of row {row}")
    match = re.fullmatch(r"(\S+) iref=(\S+?)(?: sample (\d+))?", best[0])
    if not match:
        fail(f"{path}: unparsed place {best[0]!r}")
    folder = f"{match.group(1)}_iref_{match.group(2)}" + (f"_sample_{match.group(3)}" if match.group(3) else "")
    return folder, best[0]


def draw(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec, plots = Path(args.spec), Path(args.plots)
    run = f"commit {args.commit}, {args.date}"
    plots.mkdir(parents=True, exist_ok=True)
    style = {"font.size": 7, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0}
    plt.rcParams.update(style)

    def save(fig, name, source):
        fig.tight_layout()
        fig.savefig(plots / name, dpi=110, metadata={"Source": source, "Software": None})
        plt.close(fig)

    # Transfer curve at tt, no mismatch, both I_REF.
    fig, ax = plt.subplots(figsize=(4.6, 3.0))
    for iref, colour in (("5u", "C0"), ("20u", "C3")):
        th, _ = thresholds(spec / "ramp" / f"tt_iref_{iref}" / "run.log")
        xs, ys = [0.0], [0]
        for k, t in enumerate(th):
            xs += [t, t]
            ys += [k, k + 1]
        xs.append(16.0)
        ys.append(15)
        ax.plot(xs, ys, colour, label=f"I_REF {iref[:-1]} uA")
    ideal = [k + 0.5 for k in range(15)]
    xs, ys = [0.0], [0]
    for k, t in enumerate(ideal):
        xs += [t, t]
        ys += [k, k + 1]
    ax.plot(xs + [16.0], ys + [15], "k:", linewidth=0.8, label="ideal")
    ax.set_xlabel("input current (LSB = I_REF)")
    ax.set_ylabel("code")
    ax.set_xlim(0, 16)
    ax.set_ylim(-0.5, 15.5)
    ax.legend(loc="upper left")
    ax.set_title("DIETRA transfer curve, tt, no mismatch (slow ramp)")
    save(fig, "datasheet_transfer.png",
         f"Drawn by scripts/datasheet_plots.py (make datasheet-plots) from the ramp's runs "
         f"tt_iref_5u and tt_iref_20u (th0..th14) of the whole sign-off run of {run}.")

    # DNL and INL by code at the runs with the greatest DNL and INL.
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(4.6, 3.6), sharex=True)
    names = []
    for row, axis in (("dnl", top), ("inl", bottom)):
        folder, where = worst_run(spec, row)
        th, found = thresholds(spec / "ramp" / folder / "run.log")
        dnl, inl = dnl_inl(th)
        for name, series in (("dnl_lsb", dnl), ("inl_lsb", inl)):
            if name not in found or abs(max(abs(v) for v in series) - found[name]) > 1e-3:
                fail(f"{folder}: {name} from th0..th14 is {max(abs(v) for v in series):.4f}, "
                     f"the run printed {found.get(name)}")
        if row == "dnl":
            axis.bar(range(1, 15), dnl, color="C0", width=0.6)
            axis.set_ylabel("DNL (LSB)")
        else:
            axis.bar(range(15), inl, color="C3", width=0.6)
            axis.set_ylabel("INL (LSB)")
        axis.axhline(0.5, color="k", linestyle=":", linewidth=0.8)
        axis.axhline(-0.5, color="k", linestyle=":", linewidth=0.8)
        axis.set_ylim(-0.6, 0.6)
        axis.set_title(f"{row.upper()} at its worst run: {where}", fontsize=7)
        names.append(f"{folder} ({row})")
    bottom.set_xlabel("code k (threshold T_k)")
    bottom.set_xticks(range(15))
    save(fig, "datasheet_dnl_inl.png",
         f"Drawn by scripts/datasheet_plots.py from the ramp's runs {' and '.join(names)} "
         f"(th0..th14, endpoint fit; the limit 0.5 LSB dotted) of the whole sign-off run of {run}.")

    # The step's waveform at tt, 20 uA (a rerun of the run's deck with a wrdata).
    step = Path(args.step)
    if not step.is_file():
        fail(f"{step}: missing (the step deck's rerun, make datasheet-plots)")
    rows = step.read_text().split("\n")
    head = rows[0].split()
    if head[0] != "time" or any(w not in head for w in WAVES):
        fail(f"{step}: unexpected columns {head}")
    col = {name: head.index(name) for name in head}
    data = [[float(v) for v in line.split()] for line in rows[1:] if line.strip()]
    log = figures(step.parent / "run.log")
    original = figures(spec / "step" / "tt_iref_20u" / "run.log")
    for name in ("code", "code_down", "lead_ns"):
        if name in original and (name not in log or abs(log[name] - original[name]) > 0.05):
            fail(f"the rerun printed {name} = {log.get(name)}, the run {original[name]}: not the same run")
    window = [d for d in data if 2.95e-6 <= d[0] <= 3.35e-6]
    if len(window) < 50:
        fail(f"{step}: too few points in 2.95 .. 3.35 us")
    t = [(d[0] - 3.1e-6) * 1e9 for d in window]
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, figsize=(4.6, 4.4), sharex=True)
    ax1.plot(t, [d[col["i(vam)"]] / 20e-6 for d in window], "C0", label="anode current (LSB)")
    ax1.plot(t, [d[col["v(clk)"]] * 4 + 2 for d in window], "0.6", linewidth=0.8, label="CLK (scaled)")
    ax1.axhline(7.5, color="k", linestyle=":", linewidth=0.8)
    ax1.set_ylabel("LSB")
    ax1.legend(loc="upper right", fontsize=6)
    for name, colour in (("v(xdut.t4)", "C1"), ("v(xdut.t5)", "C2"), ("v(xdut.t6)", "C4"),
                         ("v(xdut.t7)", "C3"), ("v(xdut.xcore.xg7.mid)", "0.5")):
        label = "INV1 out, comp. 7" if "mid" in name else name[7:-1].upper()
        ax2.plot(t, [d[col[name]] for d in window], color=colour, label=label)
    ax2.set_ylabel("V")
    ax2.legend(loc="center right", fontsize=6, ncol=2)
    vdd = max(d[col["v(clk)"]] for d in data)
    code = [sum((d[col[f"v(code{b})"]] > vdd / 2) << b for b in range(4)) for d in window]
    ax3.step(t, code, "C0", where="post")
    ax3.set_ylabel("CODE")
    ax3.set_ylim(3, 13)
    ax3.set_xlabel("time from the retiming edge (ns)")
    for axis in (ax1, ax2, ax3):
        axis.axvline(0, color="k", linewidth=0.6)
        axis.axvline(200, color="k", linewidth=0.6)
    latched = f"code {log['code']:g}, code_down {log['code_down']:g}" if "code" in log and "code_down" in log else ""
    ax1.set_title(f"Step 4 -> 8 -> 4 LSB, tt, I_REF 20 uA ({latched})", fontsize=7)
    save(fig, "datasheet_step.png",
         f"Drawn by scripts/datasheet_plots.py from a rerun in ngspice of the step bench's deck of "
         f"the whole sign-off run of {run} (spec/step/tt_iref_20u/run.sp with a wrdata added; "
         f"the rerun printed {latched or 'no code'}).")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    deck = sub.add_parser("step-deck")
    deck.add_argument("src")
    deck.add_argument("out")
    plot = sub.add_parser("draw")
    plot.add_argument("--spec", required=True)
    plot.add_argument("--step", required=True)
    plot.add_argument("--plots", default="doc")
    plot.add_argument("--commit", required=True)
    plot.add_argument("--date", required=True)
    args = parser.parse_args()
    if args.what == "step-deck":
        step_deck(args.src, args.out)
    else:
        draw(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
