#!/usr/bin/env python3
"""DIETRA full-linearity record from the real-number model (make linearity, mk/linearity.mk).

Reads the model bench's block parameters (benches/model_bench.py --blocks, run by signoff as
bench model_blocks) at each corner and I_REF: the run without mismatch (nominal) and N
fixed-seed mismatch samples. From the samples it takes the sigmas of
  - the common input ratio (alpha, mean of the 15 copies): MNI:MNM and MPD against the copies;
  - each copy's own ratio against that mean (pooled over the 15 copies);
  - the common unit current (beta, a least-squares line through the 15 groups' sinks):
    MNR against the units;
  - each group's own sink about that line, per unit (pooled, scaled by 1/sqrt(2k+1)).
Each sample's block runs hold C[k] at that sample's gain-stage trip, so the gain stages'
spread is inside the copy and group figures. Then DRAWS mismatch draws (normal, independent,
fixed seed) of the model's parameters about the nominal ones; each draw runs the model
(model/dietra_model.sv with the RTL encoder) on a dense ramp in Icarus (benches/model_ramp.sv,
1/500 LSB steps); its thresholds give DNL, INL (endpoint fit, largest magnitudes) and the
first transition (T_0 / I_REF), as the ramp bench defines them.
Writes OUT.md (generated, says so) and OUT.png (histograms, drawn with zlib alone).

  python3 scripts/linearity.py RUNS_DIR OUT.md OUT.png [--draws N] [--seed S] [--jobs J]
RUNS_DIR holds one folder per corner and I_REF, named CORNER_IREF (tt_5u ...), each the --out
of a signoff sim of bench model_blocks. A missing folder, run or figure is an error (exit 1).
"""

import argparse
import math
import random
import re
import statistics
import struct
import subprocess
import sys
import tempfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench as mb  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
IREFS = ["5u", "20u"]
NCMP = 15
LIMITS = {"dnl": 0.5, "inl": 0.5, "first": (0.1, 0.9)}
FIG = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)


class LinError(Exception):
    pass


def figures(path):
    text = Path(path).read_text()
    out = {m.group(1): float(m.group(2)) for m in FIG.finditer(text)}
    need = ["beta", "s0_lsb"] + [f"di{k}" for k in range(NCMP)] + \
           [f"group{k}_lsb" for k in range(NCMP)] + [f"copy_ratio{k}" for k in range(NCMP)]
    missing = [n for n in need if n not in out]
    if missing:
        raise LinError(f"{path}: {missing[0]} missing")
    alpha = []
    j = 0
    while f"alpha_{j}" in out and f"alpha_i{j}" in out:
        alpha.append((out[f"alpha_i{j}"], out[f"alpha_{j}"]))
        j += 1
    if not alpha:
        raise LinError(f"{path}: no alpha table")
    return {"beta": out["beta"], "s0": out["s0_lsb"], "alpha": alpha,
            "di": [out[f"di{k}"] for k in range(NCMP)],
            "groups": [out[f"group{k}_lsb"] for k in range(NCMP)],
            "copy_ratio": [out[f"copy_ratio{k}"] for k in range(NCMP)],
            "iref_err_pct": out.get("iref_err_pct")}


def load(runs, corner, iref):
    """The nominal run (RUNS/CORNER_IREF/nom) and the mismatch samples (RUNS/CORNER_IREF/mc)."""
    base = Path(runs, f"{corner}_{iref}")
    logs = {part: sorted(Path(base, part, "spec", "model_blocks").glob("*/command.log"))
            for part in ("nom", "mc")}
    if len(logs["nom"]) != 1:
        raise LinError(f"{base}/nom: want one run of model_blocks, found {len(logs['nom'])}")
    samples = [figures(p) for p in logs["mc"] if "_sample_" in p.parent.name]
    if len(samples) < 2:
        raise LinError(f"{base}/mc: want at least 2 mismatch samples, found {len(samples)}")
    return figures(logs["nom"][0]), samples


def line_fit(groups):
    """Least-squares S_k = (2k+1) u + c; returns u, c, residuals."""
    xs = [2 * k + 1 for k in range(NCMP)]
    mx, my = statistics.fmean(xs), statistics.fmean(groups)
    u = sum((x - mx) * (y - my) for x, y in zip(xs, groups)) / sum((x - mx) ** 2 for x in xs)
    c = my - u * mx
    return u, c, [y - (u * x + c) for x, y in zip(xs, groups)]


def sigmas(nominal, samples):
    """The four sigmas (see the module's docstring) from the samples' spread, and the shift of
    the samples' mean from the run without mismatch (common ratio and unit current)."""
    g_nom = statistics.fmean(nominal["copy_ratio"])
    own_nom = [r / g_nom for r in nominal["copy_ratio"]]
    u_nom, _, res_nom = line_fit(nominal["groups"])
    gains, betas, own, unit = [], [], [], []
    for s in samples:
        g = statistics.fmean(s["copy_ratio"])
        gains.append(g / g_nom - 1)
        own += [r / g - o for r, o in zip(s["copy_ratio"], own_nom)]
        u, _, res = line_fit(s["groups"])
        betas.append(2 * (u - u_nom))
        unit += [(r - rn) / math.sqrt(2 * k + 1) for k, (r, rn) in enumerate(zip(res, res_nom))]
    rms = lambda v: math.sqrt(sum(x * x for x in v) / len(v))  # noqa: E731
    return {"alpha": statistics.stdev(gains), "copy": rms(own),
            "beta": statistics.stdev(betas), "unit": rms(unit), "n": len(samples),
            "alpha_shift": statistics.fmean(gains), "beta_shift": statistics.fmean(betas)}


def draw_params(nominal, sig, rng):
    g = 1 + sig["alpha_shift"] + rng.gauss(0, sig["alpha"])
    beta = nominal["beta"] + sig["beta_shift"] + rng.gauss(0, sig["beta"])
    di = []
    for k in range(NCMP):
        sk = (2 * k + 1) * beta / 2 + nominal["s0"]
        di.append(nominal["di"][k] + rng.gauss(0, sig["unit"] * math.sqrt(2 * k + 1))
                  - sk * rng.gauss(0, sig["copy"]))
    return {"beta": beta, "alpha": [(x, a * g) for x, a in nominal["alpha"]], "di": di}


def metrics(th):
    lsb = (th[14] - th[0]) / 14
    dnl = max(abs((th[k] - th[k - 1]) / lsb - 1) for k in range(1, NCMP))
    inl = max(abs((th[k] - th[0]) / lsb - k) for k in range(NCMP))
    return {"dnl": dnl, "inl": inl, "first": th[0]}


def model_run(vvp, params, iref, work, tag):
    p = Path(work, f"{tag}.params")
    mb.write_params(params, p)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+iref={iref:.9g}", f"+dietra_params={p}",
                           "+steps_per_lsb=500"], capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise LinError(f"model run {tag} failed: {done.stdout[-300:]}")
    return mb.parse_figures(done.stdout, "model_th", NCMP)


# ----------------------------------------------------------------------------------------
# PNG with zlib alone: 3 columns (DNL, INL, first transition) x 6 rows (corner, I_REF)

def png_write(path, w, h, px):
    raw = b"".join(b"\x00" + bytes(px[y * w * 3:(y + 1) * w * 3]) for y in range(h))

    def chunk(t, d):
        c = struct.pack(">I", len(d)) + t + d
        return c + struct.pack(">I", zlib.crc32(t + d) & 0xFFFFFFFF)
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
                           + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def draw_png(path, results):
    cw, ch, pad = 200, 70, 8
    w, h = 3 * cw + 4 * pad, len(results) * ch + (len(results) + 1) * pad
    px = bytearray([255] * (w * h * 3))

    def rect(x0, y0, x1, y1, col):
        for y in range(max(0, y0), min(h, y1)):
            for x in range(max(0, x0), min(w, x1)):
                px[(y * w + x) * 3:(y * w + x) * 3 + 3] = bytes(col)
    ranges = {"dnl": (0, 0.6), "inl": (0, 0.6), "first": (0, 1.0)}
    for r, res in enumerate(results):
        for c, key in enumerate(["dnl", "inl", "first"]):
            x0, y0 = pad + c * (cw + pad), pad + r * (ch + pad)
            rect(x0, y0, x0 + cw, y0 + ch, (235, 235, 235))
            lo, hi = ranges[key]
            nb = 100 if key == "first" else 50
            bins = [0] * nb
            for m in res["draws"]:
                b = int((m[key] - lo) / (hi - lo) * nb)
                bins[min(max(b, 0), nb - 1)] += 1
            top = max(bins) or 1
            bw = cw // nb
            for i, n in enumerate(bins):
                bh = int((ch - 4) * n / top)
                rect(x0 + i * bw, y0 + ch - bh, x0 + (i + 1) * bw - 1, y0 + ch, (40, 80, 160))
            lims = [LIMITS[key]] if key != "first" else list(LIMITS[key])
            for L in lims:                         # limits in red
                xl = x0 + int((L - lo) / (hi - lo) * cw)
                rect(xl, y0, xl + 2, y0 + ch, (200, 30, 30))
            if key == "first":                      # ideal 0.5 in green
                xl = x0 + int((0.5 - lo) / (hi - lo) * cw)
                rect(xl, y0, xl + 1, y0 + ch, (30, 150, 30))
    png_write(path, w, h, px)


# ----------------------------------------------------------------------------------------

def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("runs")
    ap.add_argument("out_md")
    ap.add_argument("out_png")
    ap.add_argument("--draws", type=int, default=200)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv[1:])
    with tempfile.TemporaryDirectory() as work:
        vvp = Path(work, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/dietra_model.sv"),
                        str(ROOT / "rtl/dietra_encoder.sv"), str(ROOT / "benches/model_ramp.sv")],
                       check=True)
        results = []
        for ci, corner in enumerate(CORNERS):
            for ii, iref in enumerate(IREFS):
                nominal, samples = load(a.runs, corner, iref)
                sig = sigmas(nominal, samples)
                rng = random.Random(a.seed * 1000 + ci * 10 + ii)
                draws = [draw_params(nominal, sig, rng) for _ in range(a.draws)]
                i = mb.spice_number(iref)
                with ThreadPoolExecutor(a.jobs) as ex:
                    ths = list(ex.map(lambda t: model_run(vvp, t[1], i, work, f"{corner}_{iref}_{t[0]}"),
                                      enumerate(draws)))
                th_nom = model_run(vvp, nominal, i, work, f"{corner}_{iref}_nom")
                ms = [metrics(th) for th in ths]
                results.append({"corner": corner, "iref": iref, "sig": sig, "draws": ms,
                                "nominal": metrics(th_nom), "ths": ths,
                                "iref_err_pct": nominal["iref_err_pct"]})
        draw_png(a.out_png, results)
        write_md(a, results)
    return 0


def share(ms, key):
    if key == "first":
        lo, hi = LIMITS["first"]
        return 100 * sum(lo <= m["first"] <= hi for m in ms) / len(ms)
    return 100 * sum(m[key] <= LIMITS[key] for m in ms) / len(ms)


def write_md(a, results):
    L = ["# DIETRA full-linearity record (model)", "",
         "GENERATED by `make linearity` (mk/linearity.mk, scripts/linearity.py); do not edit.",
         "Source: the real-number model (model/dietra_model.sv with rtl/dietra_encoder.sv), its",
         "parameters fitted by benches/model_bench.py from block runs on the extracted array at each",
         "corner and I_REF (bench model_blocks). Figures are the model's, not the transistors'.",
         "",
         f"Run: `python3 scripts/linearity.py {a.runs} {a.out_md} {a.out_png} --draws {a.draws} "
         f"--seed {a.seed}`; {a.draws} mismatch draws a corner and I_REF, fixed seeds; each draw",
         "a dense ramp of the model (1/500 LSB steps) in Icarus. DNL and INL: largest magnitude,",
         "endpoint fit over T_0..T_14; first transition T_0 / I_REF. Limits: DNL <= 0.5, INL <= 0.5,",
         "first transition 0.1 .. 0.9 LSB.", "",
         "## Sigmas (from the block runs' fixed-seed mismatch samples, ngspice seeds 1..N)", "",
         "| corner | I_REF | samples | alpha common (%) | copy own (%) | beta (%) | unit own (% of I_REF/2) | samples' mean shift: alpha, beta (%) |",
         "|---|---|---|---|---|---|---|---|"]
    for r in results:
        s = r["sig"]
        L.append(f"| {r['corner']} | {r['iref']} | {s['n']} | {100 * s['alpha']:.3f} | {100 * s['copy']:.3f} | "
                 f"{100 * s['beta']:.3f} | {200 * s['unit']:.3f} | {100 * s['alpha_shift']:+.2f}, {100 * s['beta_shift']:+.2f} |")
    L += ["", "alpha common: sigma of the 15 copies' mean ratio (MNI:MNM, MPD:copies). copy own: each",
          "copy's ratio against that mean, pooled. beta: sigma of the unit current from a line through",
          "the 15 groups' sinks (MNR:units). unit own: the groups' residuals about that line per unit,",
          "pooled with 1/sqrt(2k+1). The draws are centred on the samples' mean, which sits away",
          "from the run without mismatch by the shift in the last column (common ratio and unit",
          "current). Not drawn: the input pedestal's own mismatch (MPPD:MPPM,",
          "core devices outside the block runs; about 0.01 LSB on the first transition by hand).", "",
          "## Results", "",
          "| corner | I_REF | DNL nominal | DNL mean / sigma / worst | DNL <= 0.5 | INL nominal | "
          "INL mean / sigma / worst | INL <= 0.5 | first nominal | first mean / sigma / min..max | first in 0.1..0.9 |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        ms = r["draws"]
        d = [m["dnl"] for m in ms]
        n = [m["inl"] for m in ms]
        f = [m["first"] for m in ms]
        L.append(f"| {r['corner']} | {r['iref']} | {r['nominal']['dnl']:.3f} | "
                 f"{statistics.fmean(d):.3f} / {statistics.stdev(d):.3f} / {max(d):.3f} | {share(ms, 'dnl'):.1f} % | "
                 f"{r['nominal']['inl']:.3f} | {statistics.fmean(n):.3f} / {statistics.stdev(n):.3f} / {max(n):.3f} | "
                 f"{share(ms, 'inl'):.1f} % | {r['nominal']['first']:.3f} | {statistics.fmean(f):.3f} / "
                 f"{statistics.stdev(f):.3f} / {min(f):.3f}..{max(f):.3f} | {share(ms, 'first'):.1f} % |")
    L += ["", "## Worst draw of each corner and I_REF (largest DNL)", ""]
    for r in results:
        ms = r["draws"]
        k = max(range(len(ms)), key=lambda i: ms[i]["dnl"])
        th = " ".join(f"{t:.3f}" for t in r["ths"][k])
        L.append(f"- {r['corner']}, {r['iref']}: draw {k}: DNL {ms[k]['dnl']:.3f}, INL {ms[k]['inl']:.3f}, "
                 f"first {ms[k]['first']:.3f} LSB; thresholds {th}")
    L += ["", f"Picture: {Path(a.out_png).name}, one row per corner and I_REF in the order of the table",
          "(tt 5u, tt 20u, ss_cold 5u, ss_cold 20u, ff_hot 5u, ff_hot 20u); columns: histograms of",
          "DNL (0..0.6 LSB), INL (0..0.6 LSB) and the first transition (0..1 LSB); red lines are the",
          "limits, green the ideal first transition.", ""]
    Path(a.out_md).write_text("\n".join(L))


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (LinError, mb.BenchError) as e:
        print(f"linearity: {e}", file=sys.stderr)
        sys.exit(1)
