#!/usr/bin/env python3
"""DIETRA thresholds by one DC sweep (signoff command bench, cell dietra_core; make ir; no row).

The 15 thresholds T_k of the core as its netlist has it (the resistive extraction in
signoff/dietra_core.toml, the C-only one in signoff/dietra.toml), without a transient: a
transient on the resistive extraction runs about 90 times slower than on the C-only one.

One DC sweep of an ideal input current into ANODE over the 15 levels (k + 0.5) I_REF,
k = 0..14 (I_REF ideal into IREF, VDD from the corner). At level k comparator k is within a
fraction of an LSB of its trip: copy k and sink group k are both saturated, the keeper or
the high clamp takes their difference. The drain current of every finger of copy k (pfet,
drain Y<k>, gate PB) and of every unit of group k (nfet, drain X<k>, gate IREF: its 2k+1
units and its pedestal unit) is read from the sweep, and the trip, where copy k's current
equals group k's, follows from the copy's slope g_k between levels k - 1 and k (copy k
saturated at both):
    T_k = (k + 0.5) + (I_group,k - I_copy,k) / (g_k I_REF)    [LSB of I_REF]
g_0, which has no level below it, is taken as g_1 (every copy is the same device). At the
trip the keeper's and the clamp's currents are a few 0.01 % of the group's (R18, R28), left
out. Devices are found as benches/ir_bench.py finds them (its functions are used here).

Prints t0_lsb .. t14_lsb (LSB), and from them dnl_lsb and inl_lsb (the largest |DNL| and
|INL|, endpoint LSB from T_0 and T_14, as the ramp bench reads them), gain_pct (the endpoint
LSB against I_REF). Any failure: a message on stderr, no figure, exit 1.

  python3 benches/ir_thresholds.py          (with signoff's SIGNOFF_* environment)
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ir_bench as ib  # noqa: E402  (the device finder, the environment, the checks)

NCMP = ib.NCMP


def probe(dev):
    """ngspice's name for a kit device's drain current: the model subcircuit's inner device."""
    return f"@m.{dev['name']}.m{dev['model']}[id]"


def devices(subs):
    """{'copy': [[dev, ...] * 15], 'group': [[dev, ...] * 15]} with each device's probe."""
    devs = ib.core_devices(subs)
    groups = ib.classify(devs)
    byname = {d["name"]: d for d in devs}
    out = {}
    for key in ("copy", "group"):
        out[key] = [[byname[x["name"]] for x in g] for g in groups[key]]
    return out


def deck(env, ports, probes):
    nets = {p: ("0" if p == "vss" else p) for p in ib.CORE_PORTS}
    lines = ib.deck_head(env, "DIETRA thresholds: dietra_core, one DC sweep of the input over (k + 0.5) I_REF") + [
        "IIN 0 anode {0.5*iref}",
        "IREF 0 iref {iref}",
        "XDUT " + " ".join(nets[p] for p in ports) + f" {ib.CORE}",
        ".control"]
    for i in range(0, len(probes), 8):
        lines.append("save " + " ".join(probes[i:i + 8]))
    lines += [
        f"dc IIN {0.5 * env['iref']:.6e} {(NCMP - 0.5) * env['iref']:.6e} {env['iref']:.6e}",
        "set filetype=ascii",
        "write thresholds.raw",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, names):
    """{name: [value at each point]} for the vectors `names` of an ascii raw file."""
    p = Path(path)
    if not p.is_file():
        raise ib.BenchError(f"{p}: not written")
    lines = p.read_text(errors="replace").splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.lower().startswith("no. variables")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.lower().startswith("no. points")).split(":")[1])
        iv = next(i for i, ln in enumerate(lines) if ln.lower().startswith("variables:"))
        ival = next(i for i, ln in enumerate(lines) if ln.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError):
        raise ib.BenchError(f"{p}: not an ascii raw file") from None
    varnames = []
    for ln in lines[iv + 1:iv + 1 + nvar]:
        t = ln.split()
        if len(t) < 3:
            raise ib.BenchError(f"{p}: unparsed variable line {ln!r}")
        m = re.fullmatch(r"[iv]\((.*)\)", t[1].lower())   # ngspice writes i(@m...[id])
        varnames.append(m.group(1) if m else t[1].lower())
    nums = []
    for ln in lines[ival + 1:]:
        # a point's first line carries its index before the value; the others start with a tab
        toks = ln.split()
        if toks and not ln.startswith("\t"):
            toks = toks[1:]
        for t in toks:
            try:
                nums.append(float(t))
            except ValueError:
                raise ib.BenchError(f"{p}: unparsed value {t!r}") from None
    if len(nums) != nvar * npts:
        raise ib.BenchError(f"{p}: {len(nums)} values for {nvar} vectors x {npts} points")
    cols = {n: [nums[j * nvar + i] for j in range(npts)] for i, n in enumerate(varnames)}
    out = {}
    for n in names:
        key = n.lower()
        if key not in cols:
            raise ib.BenchError(f"{p}: no vector {n}")
        vals = cols[key]
        if not all(math.isfinite(x) for x in vals):
            raise ib.BenchError(f"{p}: {n} is not finite")
        out[n] = vals
    return out


def thresholds(groups, sweep, iref):
    """T_k in LSB from the sweep's drain currents (magnitudes, summed per copy and group);
    point k of the sweep is the input (k + 0.5) iref."""
    ncmp = len(groups["copy"])
    npts = len(next(iter(sweep.values())))
    if npts != ncmp or len(groups["group"]) != ncmp or ncmp < 2:
        raise ib.BenchError(f"the sweep has {npts} points for {ncmp} comparators")

    def total(devs, j):
        return sum(abs(sweep[probe(d)][j]) for d in devs)

    slope = {}
    for k in range(1, ncmp):
        slope[k] = (total(groups["copy"][k], k) - total(groups["copy"][k], k - 1)) / iref
        if not 0.5 < slope[k] < 1.5:
            raise ib.BenchError(f"copy {k}: slope {slope[k]:.3f} between levels {k - 1} and {k} "
                                "(not saturated at both?)")
    slope[0] = slope[1]
    out = []
    for k in range(ncmp):
        d = total(groups["group"][k], k) - total(groups["copy"][k], k)
        t = k + 0.5 + d / (slope[k] * iref)
        if abs(t - (k + 0.5)) > 0.5:
            raise ib.BenchError(f"T_{k} = {t:.3f} LSB: more than half an LSB from level {k}, "
                                "outside the sweep's linear reach")
        out.append(t)
    return out


def linearity(t):
    """(dnl, inl, gain_pct): largest |DNL| and |INL| on the endpoint LSB (T_0 to T_14), and
    that LSB's error against I_REF, in %."""
    if len(t) < 3 or any(b <= a for a, b in zip(t, t[1:])):
        raise ib.BenchError("thresholds not increasing")
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    dnl = [(t[k + 1] - t[k]) / lsb - 1 for k in range(len(t) - 1)]
    inl = [(t[k] - t[0]) / lsb - k for k in range(len(t))]
    return max(abs(x) for x in dnl), max(abs(x) for x in inl), 100 * (lsb - 1)


def main(argv):
    if argv[1:]:
        raise ib.BenchError(f"unknown arguments {argv[1:]}")
    env = ib.environment()
    subs = ib.read_netlist(env["netlist"])
    groups = devices(subs)
    probes = sorted({probe(d) for key in groups for g in groups[key] for d in g})
    d = Path(env["dir"])
    (d / "thresholds.raw").unlink(missing_ok=True)
    text = ib.model_bench.ngspice(env, "thresholds", deck(env, subs[ib.CORE]["ports"], probes),
                                  ["thresholds.raw"])
    bad = [ln for ln in text.splitlines() if re.search(r"no convergence|singular", ln, re.I)]
    if bad:
        raise ib.BenchError(f"ngspice thresholds.sp: {bad[0].strip()}")
    t = thresholds(groups, read_sweep(d / "thresholds.raw", probes), env["iref"])
    dnl, inl, gain = linearity(t)
    for k, x in enumerate(t):
        print(f"t{k}_lsb = {x:.5f}")
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"inl_lsb = {inl:.5f}")
    print(f"gain_pct = {gain:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ib.BenchError as e:
        print(f"ir_thresholds: {e}", file=sys.stderr)
        sys.exit(1)
