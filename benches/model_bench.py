#!/usr/bin/env python3
"""DIETRA model bench (signoff command bench `model`): block runs -> parameters -> model
thresholds, against the transistor ramp at the same corner and I_REF.

Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_IREF set (the netlist holds dietra_input, dietra_gain and the array
extracted from its layout). Steps, each an ngspice -b run on one thread in SIGNOFF_DIR:
  1. gain.sp:  15 dietra_gain stages, DC sweep of IN; VM_k = IN where OUT_k crosses VDD/2.
  2. array.sp: dietra_input driving dietra_array, I_REF through the bench's pin model
     (benches/pins.spice), the input's cascode bias VGK as in the core (cascode_bias), each
     C[k] held at VM_k by a source VC<k>, DC sweep of the input current 0 .. 15.5 LSB.
     i(VC<k>) = copy k - group k; only the array's ports are probed.
  3. fit (see fit_params): beta from groups 0 and 1, alpha(I) from the copies' currents
     (the change from zero input), dI_k from the pedestal residual and copy k's own ratio.
     The 2k+1 structure is the model's: groups 2..14 enter no parameter.
  4. the model (model/dietra_model.sv with rtl/dietra_encoder.sv) on a ramp in Icarus
     (benches/model_ramp.sv); T_k(model) from its retimed code.
  5. ramp.sp:  the deck of benches/ramp.spice (dietra_core, SiPM, pin models, its measures),
     at this corner's {vdd} and {iref}; T_k(transistors) = its th0..th14.
Prints (name = number): vm<k> (V), beta, alpha_<j> with alpha_i<j> (LSB), s0_lsb, di<k>,
th_model<k>, th_tran<k> (LSB) and err_lsb = max_k |T_k(model) - T_k(transistors)| in LSB.
Any failed simulation, a missing or unparsed figure: a message on stderr, nothing more
printed, exit 1.

  python3 benches/model_bench.py            the whole bench (row model_agreement)
  python3 benches/model_bench.py --blocks   steps 1..3 only: the fitted parameters
                                            (make linearity reads them over mismatch samples)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

NCMP = 15
ALPHA_LSB = [0.5, 1.5, 2.5, 4.5, 6.5, 8.5, 10.5, 12.5, 14.5]   # alpha(I) taken at these inputs
SWEEP_STEP_LSB = 0.25
SWEEP_TOP_LSB = 15.5
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    """A simulation failed or a figure is missing: the bench prints nothing more."""


def spice_number(text):
    """A SPICE number with an optional scale suffix: '5u' -> 5e-6, '1.8' -> 1.8."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*\s*",
                     str(text).lower())
    if not m:
        raise BenchError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_table(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: [values]}."""
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"{p}: not written")
    lines = [ln.split() for ln in p.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise BenchError(f"{p}: no data")
    names = [n.lower() for n in lines[0]]
    cols = {n: [] for n in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise BenchError(f"{p}: a row with {len(row)} columns, want {len(names)}")
        try:
            vals = [float(v) for v in row]
        except ValueError:
            raise BenchError(f"{p}: unparsed row {' '.join(row)!r}") from None
        for n, v in zip(names, vals):
            if not math.isfinite(v):
                raise BenchError(f"{p}: {n} is not finite")
            cols[n].append(v)
    return cols


def rising_cross(x, y, level):
    """x where y first rises through level, by linear interpolation; BenchError if never."""
    for i in range(1, len(y)):
        if y[i - 1] < level <= y[i]:
            return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])
    raise BenchError("no rising crossing")


def interp(x, y, xq):
    """Linear interpolation of y(x) at xq, x ascending, xq inside the range."""
    if not x[0] <= xq <= x[-1]:
        raise BenchError(f"{xq} outside {x[0]} .. {x[-1]}")
    for i in range(1, len(x)):
        if xq <= x[i]:
            return y[i - 1] + (y[i] - y[i - 1]) * (xq - x[i - 1]) / (x[i] - x[i - 1])
    return y[-1]


def vm_from_gain(table, vdd):
    """VM_k of each gain stage: IN where OUT_k rises through VDD/2 (dietra_gain is
    non-inverting: two inverters)."""
    x = table.get("v-sweep")
    if x is None:
        raise BenchError("gain table: no sweep column")
    vm = []
    for k in range(NCMP):
        y = table.get(f"v(o{k})")
        if y is None:
            raise BenchError(f"gain table: no v(o{k})")
        try:
            vm.append(rising_cross(x, y, vdd / 2))
        except BenchError:
            raise BenchError(f"gain stage {k}: OUT never crosses VDD/2") from None
    return vm


def fit_params(table, iref):
    """Model parameters from the array run (C[k] held at VM_k, input swept from zero).

    i(VC<k>) = copy k - group k (current into the source). At zero input it is -S_k, group
    k's sink at INV1's trip level; its change from zero input is copy k's current alone.
      beta    = (S_1 - S_0) / I_REF: one unit's current over I_REF/2 (two units' difference,
                so each group's fixed extra sink, the pedestal sink (P = 0.5 LSB) and the keeper's
                share, cancels). Only groups 0 and 1 enter.
      s0      = S_0 / I_REF - beta / 2: the fixed extra sink of a group (LSB); the core feeds
                the same pedestal P into ANODE from an equal device, so s0 stands for it.
      alpha_j = mean_k copy_k(I_j) / I_j at the inputs I_j of ALPHA_LSB, tabulated against
                the pin current I_j - s0 (the pedestal flows into the input block as well).
      dI_k    = s0 (1 - alpha(T_k)) + S_k (alpha(T_k) / alpha_k(T_k) - 1), S_k the model's
                (2k+1) beta / 2 + s0 in LSB and alpha_k copy k's own ratio at its trip:
                the pedestal residual and copy k's own offset; group k never enters.
    Returns a dict: beta, s0, alpha (list of (x, a)), di (list), groups (S_k in LSB, shown
    only), copy_ratio (alpha_k at T_k)."""
    x = table.get("i-sweep")
    if x is None:
        raise BenchError("array table: no sweep column")
    if abs(x[0]) > 1e-15:
        raise BenchError("array table: the sweep does not start at zero input")
    ic = []
    for k in range(NCMP):
        col = table.get(f"i(vc{k})")
        if col is None:
            raise BenchError(f"array table: no i(vc{k})")
        ic.append(col)
    sink = [-ic[k][0] / iref for k in range(NCMP)]          # S_k, LSB
    if not all(s > 0 for s in sink):
        raise BenchError("array table: a group sinks no current at zero input")
    beta = (sink[1] - sink[0]) * 1.0                        # (S1 - S0) / I_REF, S in LSB
    s0 = sink[0] - beta / 2
    xl = [v / iref for v in x]                              # input current, LSB
    copy = [[(ic[k][i] - ic[k][0]) / iref for i in range(len(x))] for k in range(NCMP)]
    alpha = []
    for xj in ALPHA_LSB:
        ratios = [interp(xl, copy[k], xj) / xj for k in range(NCMP)]
        alpha.append((xj - s0, sum(ratios) / NCMP))

    def alpha_at(xq):
        if xq <= alpha[0][0]:
            return alpha[0][1]
        if xq >= alpha[-1][0]:
            return alpha[-1][1]
        return interp([a[0] for a in alpha], [a[1] for a in alpha], xq)

    di, copy_ratio = [], []
    for k in range(NCMP):
        sk = (2 * k + 1) * beta / 2 + s0
        xk = k + 0.5
        for _ in range(20):                                 # T_k of the common ratio
            xk = (sk - alpha_at(xk) * s0) / alpha_at(xk)
        a = alpha_at(xk)
        ak = interp(xl, copy[k], xk + s0) / (xk + s0)       # copy k's own ratio there
        copy_ratio.append(ak)
        di.append(s0 * (1 - a) + sk * (a / ak - 1))
    return {"beta": beta, "s0": s0, "alpha": alpha, "di": di, "groups": sink,
            "copy_ratio": copy_ratio}


def write_params(params, path):
    """The model's parameter file (format in model/dietra_model.sv)."""
    lines = ["dietra_model_params 1", f"beta {params['beta']:.9g}",
             f"alpha {len(params['alpha'])}"]
    lines += [f"{xa:.9g} {a:.9g}" for xa, a in params["alpha"]]
    lines.append("di " + " ".join(f"{d:.9g}" for d in params["di"]))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def parse_figures(text, prefix, count):
    """prefix0 .. prefix<count-1> from 'name = number' lines; BenchError if any is missing."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_]+)(\d+)\s*=\s*(\S+)\s*$", text, re.M):
        if m.group(1) == prefix:
            try:
                found[int(m.group(2))] = float(m.group(3))
            except ValueError:
                raise BenchError(f"unparsed figure {m.group(0).strip()!r}") from None
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise BenchError(f"{prefix}{missing[0]} missing")
    return [found[k] for k in range(count)]


def worst_gap(model, tran):
    """Largest |model - transistors| over the thresholds, and its index."""
    if len(model) != NCMP or len(tran) != NCMP:
        raise BenchError("threshold lists of unequal length")
    gaps = [abs(m - t) for m, t in zip(model, tran)]
    k = max(range(NCMP), key=lambda i: gaps[i])
    return gaps[k], k


# ----------------------------------------------------------------------------------------
# decks

def subckt(path, name):
    """The lines of .subckt NAME .. .ends from a SPICE file (its .include lines left out)."""
    out, inside = [], False
    for ln in Path(path).read_text().splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == name.lower():
            inside = True
        if inside:
            out.append(ln)
            if low.startswith(".ends"):
                return out
    raise BenchError(f"{path}: no subckt {name}")


def preamble(env, title):
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
            f".param vdd={env['vdd']:g}", f".param iref={env['iref']:g}"]


def gain_deck(env):
    lines = preamble(env, "DIETRA model bench: the 15 gain stages' trip (DC)")
    lines += ["VDD vdd 0 {vdd}", "VIN in 0 0"]
    lines += [f"XG{k} in o{k} vdd 0 dietra_gain" for k in range(NCMP)]
    vecs = " ".join(f"v(o{k})" for k in range(NCMP))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VIN 0 {env['vdd']:g} 0.5m", f"wrdata gain.txt {vecs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cascode_bias(root):
    """The input's cascode bias as the core draws it, without the pedestal's copy into ANODE:
    the core's pedestal cell (cells/dietra_core.spice, subcircuit dietra_pedestal) less its
    MPPM, as dietra_vgk_bias PPD ANODE VGK VDD VSS, and the core's MNPD line (its reference
    unit on NB). The block run sweeps the input block's own current from zero (the model's
    fit takes the pedestal from the groups' sinks, s0), so P must not flow into ANODE here;
    VGK = ANODE + Vsg(MPKF) at I_REF/2 as in the core."""
    core = Path(root, "cells", "dietra_core.spice")
    ped = subckt(core, "dietra_pedestal")
    kept = [ln for ln in ped if not ln.strip().lower().startswith("xmppm ")]
    if len(kept) != len(ped) - 1:
        raise BenchError(f"{core}: dietra_pedestal has no single XMPPM line")
    kept[0] = re.sub(r"(?i)^\.subckt\s+dietra_pedestal\b", ".subckt dietra_vgk_bias", kept[0])
    kept[-1] = ".ends dietra_vgk_bias"
    mnpd = [ln.split() for ln in subckt(core, "dietra_core") if ln.strip().lower().startswith("xmnpd ")]
    if len(mnpd) != 1 or [t.lower() for t in mnpd[0][1:5]] != ["ppd", "iref", "vss", "vss"]:
        raise BenchError(f"{core}: no line XMNPD PPD IREF VSS VSS in dietra_core")
    return kept + [" ".join(["XMNPD", "ppd", "iref", "0", "0"] + mnpd[0][5:]),
                   "XPED ppd anode vgk vdd 0 dietra_vgk_bias"]


def array_deck(env, vm):
    root = env["root"]
    lines = preamble(env, "DIETRA model bench: input block into the array, C[k] held at VM_k (DC)")
    lines += [f".include {root}/benches/pins.spice",
              "VDD vdd 0 {vdd}",
              "* input current into ANODE",
              "IIN 0 anode 0",
              "XIREF iref dietra_iref_pin iref={iref}"]
    lines += cascode_bias(root)
    lines += ["XIN anode pb vgk vdd 0 dietra_input",
              "XAR pb iref " + " ".join(f"c{k}" for k in range(NCMP)) + " vdd 0 dietra_array"]
    lines += [f"VC{k} c{k} 0 {vm[k]:.6f}" for k in range(NCMP)]
    i = env["iref"]
    vecs = " ".join(f"i(VC{k})" for k in range(NCMP))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc IIN 0 {SWEEP_TOP_LSB * i:.6g} {SWEEP_STEP_LSB * i:.6g}",
              f"wrdata array.txt {vecs} i(v.xiref.vam)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(env):
    """benches/ramp.spice with its includes made absolute, its own .param vdd/iref and the
    core's .include replaced by the header, the netlist, the core's subckts (dietra_pedestal,
    dietra_core) and the kit flop."""
    root = env["root"]
    src = Path(root, "benches", "ramp.spice").read_text().splitlines()
    out = [src[0]]
    out += preamble(env, "DIETRA model bench: the transistor ramp (benches/ramp.spice)")[1:]
    out += subckt(Path(root, "cells", "dietra_core.spice"), "dietra_pedestal")
    out += subckt(Path(root, "cells", "dietra_core.spice"), "dietra_core")
    out += subckt(Path(env["pdk"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                       "sky130_fd_sc_hd.spice"), "sky130_fd_sc_hd__dfrtp_1")
    seen_core = False
    for ln in src[1:]:
        low = ln.strip().lower()
        if low.startswith(".include"):
            f = ln.split(None, 1)[1].strip()
            if f.endswith("dietra_core.spice"):
                seen_core = True
                continue
            out.append(f".include {Path(root, 'benches', f).resolve()}")
        elif re.match(r"\.param\s+(vdd|iref)\s*=", low):
            continue
        else:
            out.append(ln)
    if not seen_core:
        raise BenchError("benches/ramp.spice: no .include of dietra_core")
    return "\n".join(out) + "\n"


def ngspice(env, name, text, want):
    """Run one deck in SIGNOFF_DIR; BenchError on a non-zero exit, an error line or a
    missing output file."""
    d = Path(env["dir"])
    (d / f"{name}.sp").write_text(text)
    for f in want:
        (d / f).unlink(missing_ok=True)
    with open(d / f"{name}.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (d / f"{name}.log").read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"ngspice {name}.sp exited {rc}")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "gmin" not in ln.lower()]
    if bad:
        raise BenchError(f"ngspice {name}.sp: {bad[0].strip()}")
    for f in want:
        if not (d / f).is_file():
            raise BenchError(f"ngspice {name}.sp wrote no {f}")
    return text


def environment():
    env = {}
    for key in ("HEADER", "NETLIST", "DIR", "VDD", "IREF"):
        v = os.environ.get(f"SIGNOFF_{key}")
        if not v:
            raise BenchError(f"SIGNOFF_{key} not set")
        env[key.lower()] = v
    env["vdd"] = spice_number(env["vdd"])
    env["iref"] = spice_number(env["iref"])
    env["root"] = str(Path(__file__).resolve().parent.parent)
    env["pdk"] = os.environ.get("PDK_ROOT", "/opt/pdk")
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]}: missing")
    # one thread a run; the kit's models need ngspice's hsa compatibility, as in signoff's runs
    Path(env["dir"], ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    return env


def blocks(env):
    ngspice(env, "gain", gain_deck(env), ["gain.txt"])
    vm = vm_from_gain(read_table(Path(env["dir"], "gain.txt")), env["vdd"])
    ngspice(env, "array", array_deck(env, vm), ["array.txt"])
    table = read_table(Path(env["dir"], "array.txt"))
    pin = table.get("i(v.xiref.vam)")
    if pin is None:
        raise BenchError("array table: no I_REF pin current")
    params = fit_params(table, env["iref"])
    params["vm"] = vm
    params["iref_err_pct"] = 100 * (pin[0] / env["iref"] - 1)   # VAM: + into the pin
    return params


def model_thresholds(env, params):
    d = Path(env["dir"])
    write_params(params, d / "model.params")
    root = env["root"]
    vvp = d / "model.vvp"
    vvp.unlink(missing_ok=True)
    rc = subprocess.call(["iverilog", "-g2012", "-o", str(vvp), f"{root}/model/dietra_model.sv",
                          f"{root}/rtl/dietra_encoder.sv", f"{root}/benches/model_ramp.sv"],
                         stdout=open(d / "iverilog.log", "w"), stderr=subprocess.STDOUT)
    if rc != 0 or not vvp.is_file():
        raise BenchError("iverilog failed (iverilog.log)")
    with open(d / "model_ramp.log", "w") as log:
        rc = subprocess.call(["vvp", "-n", str(vvp), f"+iref={env['iref']:.9g}",
                              f"+dietra_params={d / 'model.params'}"], cwd=d, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (d / "model_ramp.log").read_text()
    if rc != 0 or "FATAL" in text:
        raise BenchError("the model's ramp failed (model_ramp.log)")
    th = parse_figures(text, "model_th", NCMP)
    eq = parse_figures(text, "model_eq_th", NCMP)
    gap, k = worst_gap(th, eq)
    if gap > 1e-3:
        raise BenchError(f"model code path and equation differ at T_{k} by {gap:.4f} LSB")
    return th


def main(argv):
    only_blocks = argv[1:] == ["--blocks"]
    if argv[1:] and not only_blocks:
        raise BenchError(f"unknown arguments {argv[1:]}")
    env = environment()
    params = blocks(env)
    out = [f"vm{k} = {v:.6f}" for k, v in enumerate(params["vm"])]
    out.append(f"iref_err_pct = {params['iref_err_pct']:.5f}")
    out.append(f"beta = {params['beta']:.6f}")
    out.append(f"s0_lsb = {params['s0']:.6f}")
    for j, (xa, a) in enumerate(params["alpha"]):
        out.append(f"alpha_i{j} = {xa:.4f}")
        out.append(f"alpha_{j} = {a:.6f}")
    out += [f"di{k} = {v:.6f}" for k, v in enumerate(params["di"])]
    out += [f"group{k}_lsb = {v:.6f}" for k, v in enumerate(params["groups"])]
    out += [f"copy_ratio{k} = {v:.6f}" for k, v in enumerate(params["copy_ratio"])]
    if not only_blocks:
        th_model = model_thresholds(env, params)
        log = ngspice(env, "ramp", ramp_deck(env), [])
        if "never crossed" in log:
            raise BenchError("the transistor ramp: a threshold was never crossed")
        th_tran = parse_figures(log, "th", NCMP)
        err, k = worst_gap(th_model, th_tran)
        out += [f"th_model{k} = {v:.5f}" for k, v in enumerate(th_model)]
        out += [f"th_tran{k} = {v:.5f}" for k, v in enumerate(th_tran)]
        out.append(f"err_k = {k}")
        out.append(f"err_lsb = {err:.5f}")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as e:
        print(f"model_bench: {e}", file=sys.stderr)
        sys.exit(1)
