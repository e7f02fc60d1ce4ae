#!/usr/bin/env python3
"""DIETRA wire-resistance bench (signoff command bench, cell dietra_core; R31).

On the core's extraction with wire resistance (Magic's resistive extraction: a net is split
into pieces NET__suffix, and each device's terminal names the piece it touches), one
operating point at 15 LSB: does each mirror's DC current run past its gate taps?
  - MPD (the turnaround diode's fingers: pfet, drain PD, gate PB) against copy k
    (pfet, drain Y<k>, gate PB), k = 0..14: mean Vsg of the fingers, each finger with its
    own source and gate pieces;
  - MNR (nfet, drain XM, gate IREF) against sink group k (nfet, drain X<k>, gate IREF: its
    2k+1 units and its pedestal unit): mean Vgs, likewise.
A unit at I_REF/2 moves about 1 % per mV of Vgs, a copy at 300 uA about 1 % per mV of Vsg,
so these differences are the copies' and groups' DC errors before mismatch.

Run by signoff from the project's root with SIGNOFF_HEADER (models, corner), SIGNOFF_NETLIST
(the flat extracted core), SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_IREF set. It writes ir.sp in
SIGNOFF_DIR: dietra_core with VDD from {vdd}, an ideal 15 I_REF into ANODE and an ideal I_REF
into IREF, one `op` (KLU), every node voltage written to ir.raw (ascii).

How devices are found: the netlist is read from dietra_core down (subcircuits defined in the
netlist are expanded, so a hierarchical netlist works as well as a flat one); a device is a
kit MOS (model name with nfet or pfet; X lines with 4 nodes, or M lines). A net's base name
is its local name with the piece suffix ("__...") cut, any folder prefix ("dietra_array_0/")
and instance prefixes ("XAR_", "x1_") cut, lower case. The drain is whichever of the two
diffusion terminals lies on the group's drain net (Magic may write either first); the
other is the source. Gate nets: PB; IREF (or NB, the unit's own name for it).

Prints (name = number, mV): ir_copy_mv = max_k |Vsg(copy k) - Vsg(MPD)|, ir_group_mv =
max_k |Vgs(group k) - Vgs(MNR)|, ir_mv = the larger (the row's figure), pb_tap_mv and
nb_tap_mv = max - min of the gate pieces' voltages over the PB (IREF) gate terminals of
those devices. Comment lines (starting with '*'): each copy's and group's signed difference
and the device counts. Any failure (no netlist, no dietra_core, a garbled line, a group with
no device, ngspice failing, a missing voltage): a message on stderr, no figure, exit 1.

  python3 benches/ir_bench.py
"""

import math
import os
import re
import sys
from pathlib import Path

NCMP = 15
IN_LSB = 15                       # the row's input: 15 I_REF into ANODE
CORE = "dietra_core"
CORE_PORTS = ["anode", "iref"] + [f"t{k}" for k in range(NCMP)] + ["vdd", "vss"]
GATE_PB = {"pb"}
GATE_NB = {"iref", "nb"}          # the array's NB is its IREF port
ELEMENTS = set("abcdefghijklmnopqrstuvwxyz")   # element letters SPICE knows (any letter)

# The command benches share their failure, number reading, environment and ngspice run with
# the model bench (benches/model_bench.py).
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import BenchError, spice_number  # noqa: E402
import model_bench  # noqa: E402


# ----------------------------------------------------------------------------------------
# netlist

def logical_lines(text):
    """(line number, text) of each logical line: '+' continuations joined, comments
    ('*' lines, '$' and ';' tails) and blank lines dropped, lower case."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s[$;]", s, maxsplit=1)[0].strip()
        if s.startswith("+"):
            if not out:
                raise BenchError(f"line {n}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((n, s))
    return [(n, s.lower()) for n, s in out]


def split_element(n, line):
    """An element line -> (name, nodes+model tokens, params): quoted or braced values kept
    whole, 'a = b' read as 'a=b'. A token without '=' after a parameter is a garbled line."""
    s = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "Q", line)
    if s.count("'") or s.count("{") != s.count("}"):
        raise BenchError(f"line {n}: unbalanced quote or brace: {line[:80]!r}")
    s = re.sub(r"\s*=\s*", "=", s)
    toks = s.split()
    plain, params = [], []
    for t in toks[1:]:
        if "=" in t:
            if t.startswith("=") or t.endswith("="):
                raise BenchError(f"line {n}: garbled parameter {t!r}: {line[:80]!r}")
            params.append(t)
        elif params:
            raise BenchError(f"line {n}: {t!r} after the parameters: {line[:80]!r}")
        else:
            plain.append(t)
    return toks[0], plain, params


def parse_subckts(text):
    """{name: {'ports': [...], 'body': [(line no, name, plain tokens)]}} of every .subckt;
    element lines outside any subcircuit are ignored (the netlist holds subcircuits)."""
    subs, cur = {}, None
    for n, s in logical_lines(text):
        if s.startswith("."):
            word = s.split()[0]
            if word == ".subckt":
                toks = re.sub(r"\s*=\s*", "=", s).split()
                if len(toks) < 2 or cur is not None:
                    raise BenchError(f"line {n}: a .subckt without a name, or inside another")
                name = toks[1]
                ports = [t for t in toks[2:] if "=" not in t and t != "params:"]
                cur = {"ports": ports, "body": []}
                subs[name] = cur
            elif word == ".ends":
                if cur is None:
                    raise BenchError(f"line {n}: .ends without .subckt")
                cur = None
            continue
        if s[0] not in ELEMENTS:
            raise BenchError(f"line {n}: not a SPICE line: {s[:80]!r}")
        name, plain, _ = split_element(n, s)
        if cur is not None:
            cur["body"].append((n, name, plain))
    if cur is not None:
        raise BenchError("a .subckt without its .ends")
    return subs


def base_name(net):
    """'XAR_PB__label15xt319' -> 'pb'; 'dietra_array_0/IREF__a3' -> 'iref'; 'X7' -> 'x7'."""
    b = net.lower().split("__", 1)[0]
    b = b.rsplit("/", 1)[-1]
    while True:
        m = re.match(r"x[a-z0-9]*_(?=.)", b)
        if not m:
            return b
        b = b[m.end():]


def is_mos(model):
    return model.startswith("sky130") and ("nfet" in model or "pfet" in model)


def flatten(subs, top, top_nets, top_path="xdut"):
    """Devices of `top` (the deck's instance top_path) and of every subcircuit below it that
    the netlist defines. top_nets maps top's ports to the deck's nets. Each device: {'name', 'type' ('n'/'p'),
    'model', 'd', 'g', 's' (each (ngspice node, base name))}."""
    if top not in subs:
        raise BenchError(f"no subcircuit {top}")
    devices = []

    def walk(name, nets, path, depth):
        if depth > 20:
            raise BenchError(f"subcircuit {name}: nesting too deep (a loop?)")
        sub = subs[name]

        def net(local):
            if local in nets:
                return nets[local]
            if local in ("0", "gnd"):
                return ("0", "0")
            return (f"{path}.{local}" if path else local, base_name(local))

        for n, inst, plain in sub["body"]:
            letter = inst[0]
            if letter == "x":
                if not plain:
                    raise BenchError(f"line {n}: {inst} has no subcircuit")
                model, nodes = plain[-1], plain[:-1]
                if model in subs:
                    ports = subs[model]["ports"]
                    if len(nodes) != len(ports):
                        raise BenchError(f"line {n}: {inst} has {len(nodes)} nodes, "
                                         f"{model} has {len(ports)} ports")
                    walk(model, {p: net(x) for p, x in zip(ports, nodes)},
                         f"{path}.{inst}" if path else inst, depth + 1)
                    continue
                if not model.startswith("sky130"):
                    raise BenchError(f"line {n}: {inst}: unknown subcircuit {model}")
            elif letter == "m":
                if len(plain) < 5:
                    raise BenchError(f"line {n}: {inst} has too few nodes")
                model, nodes = plain[4], plain[:4]
                plain = nodes + [model]
            else:
                continue
            if not is_mos(model):
                continue
            if len(nodes) != 4:
                raise BenchError(f"line {n}: {inst} ({model}) has {len(nodes)} nodes, want 4")
            d, g, s = (net(x) for x in nodes[:3])
            devices.append({"name": f"{path}.{inst}" if path else inst,
                            "type": "p" if "pfet" in model else "n", "model": model,
                            "d": d, "g": g, "s": s})

    walk(top, top_nets, top_path, 0)
    return devices


def read_netlist(path):
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"{p}: the netlist is missing")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BenchError(f"{p}: unreadable ({e})") from None
    subs = parse_subckts(text)
    if CORE not in subs:
        raise BenchError(f"{p}: no subcircuit {CORE}")
    return subs


def core_devices(subs):
    """The core's devices, its ports mapped to the deck's nets (VSS is ground)."""
    ports = subs[CORE]["ports"]
    if sorted(ports) != sorted(CORE_PORTS):
        raise BenchError(f"{CORE} has ports {' '.join(ports)}, want {' '.join(CORE_PORTS)}")
    nets = {p: ("0" if p == "vss" else p, p) for p in ports}
    return flatten(subs, CORE, nets)


# ----------------------------------------------------------------------------------------
# the groups and the figures

def on_net(dev, drain_base, gates, kind):
    """(drain, source) node names when dev is a `kind` device with one diffusion terminal on
    drain_base and its gate on one of gates; else None."""
    if dev["type"] != kind or dev["g"][1] not in gates:
        return None
    hit_d, hit_s = dev["d"][1] == drain_base, dev["s"][1] == drain_base
    if hit_d and hit_s:
        raise BenchError(f"{dev['name']}: drain and source both on {drain_base}")
    if hit_d:
        return dev["d"][0], dev["s"][0]
    if hit_s:
        return dev["s"][0], dev["d"][0]
    return None


def classify(devices, ncmp=NCMP):
    """{'mpd': [...], 'copy': [[...] * ncmp], 'mnr': [...], 'group': [[...] * ncmp]}, each
    entry {'name', 'g', 's'} (ngspice nodes of the gate and source pieces). A group with no
    device is an error."""
    def pick(drain, gates, kind):
        out = []
        for dev in devices:
            ds = on_net(dev, drain, gates, kind)
            if ds:
                out.append({"name": dev["name"], "g": dev["g"][0], "s": ds[1]})
        return out

    groups = {"mpd": pick("pd", GATE_PB, "p"),
              "copy": [pick(f"y{k}", GATE_PB, "p") for k in range(ncmp)],
              "mnr": pick("xm", GATE_NB, "n"),
              "group": [pick(f"x{k}", GATE_NB, "n") for k in range(ncmp)]}
    if not groups["mpd"]:
        raise BenchError("MPD: no pfet with drain on PD and gate on PB")
    if not groups["mnr"]:
        raise BenchError("MNR: no nfet with drain on XM and gate on IREF")
    for k in range(ncmp):
        if not groups["copy"][k]:
            raise BenchError(f"copy {k}: no pfet with drain on Y{k} and gate on PB")
        if not groups["group"][k]:
            raise BenchError(f"sink group {k}: no nfet with drain on X{k} and gate on IREF")
    return groups


def needed_nodes(groups):
    devs = groups["mpd"] + groups["mnr"] + [d for g in groups["copy"] + groups["group"] for d in g]
    return sorted({n for d in devs for n in (d["g"], d["s"])})


def volt(v, node):
    if node == "0":
        return 0.0
    if node not in v:
        raise BenchError(f"no voltage for node {node}")
    x = v[node]
    if not math.isfinite(x):
        raise BenchError(f"voltage of {node} is not finite")
    return x


def mean_vgs(devs, v, kind):
    """Mean Vsg (kind 'p') or Vgs ('n') over devs, each with its own pieces."""
    sign = 1.0 if kind == "p" else -1.0
    return sum(sign * (volt(v, d["s"]) - volt(v, d["g"])) for d in devs) / len(devs)


def figures(groups, v):
    """The bench's figures (mV) from a dict of node voltages (V)."""
    mpd = mean_vgs(groups["mpd"], v, "p")
    mnr = mean_vgs(groups["mnr"], v, "n")
    dcopy = [1e3 * (mean_vgs(g, v, "p") - mpd) for g in groups["copy"]]
    dgroup = [1e3 * (mean_vgs(g, v, "n") - mnr) for g in groups["group"]]
    pb = [volt(v, d["g"]) for d in groups["mpd"] + [d for g in groups["copy"] for d in g]]
    nb = [volt(v, d["g"]) for d in groups["mnr"] + [d for g in groups["group"] for d in g]]
    out = {"ir_copy_mv": max(abs(x) for x in dcopy),
           "ir_group_mv": max(abs(x) for x in dgroup),
           "pb_tap_mv": 1e3 * (max(pb) - min(pb)),
           "nb_tap_mv": 1e3 * (max(nb) - min(nb)),
           "copy_mv": dcopy, "group_mv": dgroup,
           "mpd_vsg": mpd, "mnr_vgs": mnr}
    out["ir_mv"] = max(out["ir_copy_mv"], out["ir_group_mv"])
    return out


def report(groups, fig):
    """The printed lines: comments first, then the judged figures."""
    lines = [f"* devices found: MPD {len(groups['mpd'])}, MNR {len(groups['mnr'])}, copies "
             + " ".join(str(len(g)) for g in groups["copy"]) + ", sink groups "
             + " ".join(str(len(g)) for g in groups["group"]),
             f"* mean Vsg(MPD) {fig['mpd_vsg']:.6f} V, mean Vgs(MNR) {fig['mnr_vgs']:.6f} V"]
    lines += [f"* copy {k} - MPD: {x:+.4f} mV" for k, x in enumerate(fig["copy_mv"])]
    lines += [f"* group {k} - MNR: {x:+.4f} mV" for k, x in enumerate(fig["group_mv"])]
    for name in ("ir_copy_mv", "ir_group_mv", "ir_mv", "pb_tap_mv", "nb_tap_mv"):
        lines.append(f"{name} = {fig[name]:.4f}")
    return lines


# ----------------------------------------------------------------------------------------
# ngspice

def read_raw(path):
    """Node voltages {node: V} of an ascii raw file from `op` (names lower case, v() cut)."""
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"{p}: not written")
    lines = p.read_text(errors="replace").splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.lower().startswith("no. variables")).split(":")[1])
        iv = next(i for i, ln in enumerate(lines) if ln.lower().startswith("variables:"))
        ival = next(i for i, ln in enumerate(lines) if ln.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{p}: not an ascii raw file") from None
    names = []
    for ln in lines[iv + 1:iv + 1 + nvar]:
        t = ln.split()
        if len(t) < 3:
            raise BenchError(f"{p}: unparsed variable line {ln!r}")
        names.append((t[1].lower(), t[2].lower()))
    vals = []
    for ln in lines[ival + 1:]:
        t = ln.split()
        if not t:
            continue
        try:
            vals.append(float(t[-1]))
        except ValueError:
            raise BenchError(f"{p}: unparsed value line {ln!r}") from None
    if len(vals) != nvar:
        raise BenchError(f"{p}: {len(vals)} values for {nvar} variables (more than one point?)")
    out = {}
    for (name, kind), x in zip(names, vals):
        if kind != "voltage":
            continue
        m = re.fullmatch(r"v\((.*)\)", name)
        out[m.group(1) if m else name] = x
    return out


def deck_head(env, title):
    """The lines every deck of the core's command benches opens with: title, the models and
    the netlist, the corner's supply and I_REF, KLU."""
    return [f"* {title}",
            f".include {env['header']}",
            f".include {env['netlist']}",
            f".param vdd={env['vdd']:g}",
            f".param iref={env['iref']:g}",
            ".option klu",
            "VDD vdd 0 {vdd}"]


def deck(env, ports):
    """ir.sp: the core at 15 LSB, one operating point, every node written to ir.raw."""
    nets = {p: ("0" if p == "vss" else p) for p in CORE_PORTS}
    return "\n".join(deck_head(env, f"DIETRA IR bench: dietra_core at {IN_LSB} LSB, one operating point") + [
        f"* ideal currents: {IN_LSB} I_REF into ANODE, I_REF into IREF",
        f"IIN 0 anode {{{IN_LSB}*iref}}",
        "IREF 0 iref {iref}",
        "XDUT " + " ".join(nets[p] for p in ports) + f" {CORE}",
        ".control",
        "op",
        "set filetype=ascii",
        "write ir.raw",
        ".endc",
        ".end"]) + "\n"


def ngspice(env, ports):
    d = Path(env["dir"])
    (d / "ir.raw").unlink(missing_ok=True)
    text = model_bench.ngspice(env, "ir", deck(env, ports), ["ir.raw"])
    bad = [ln for ln in text.splitlines() if re.search(r"no convergence|singular", ln, re.I)]
    if bad:
        raise BenchError(f"ngspice ir.sp: {bad[0].strip()}")
    v = read_raw(d / "ir.raw")
    # the deck's own nets must be there and sane: VDD at the corner's supply
    if abs(volt(v, "vdd") - env["vdd"]) > 1e-6:
        raise BenchError("ir.raw: v(vdd) is not the corner's supply")
    return v


def environment():
    """The model bench's environment (SIGNOFF_*, one thread), with the header and the netlist
    as absolute paths (ngspice runs in SIGNOFF_DIR), and ngspice in its own mode rather than
    hsa: on the resistive extraction hsa restarts every DC point with gmin stepping, and the
    kit's combined models (signoff's header) need no compatibility mode; the thresholds of
    the C-only core came out the same in both modes to 1e-7 LSB (design note 49)."""
    Path(os.environ.get("SIGNOFF_DIR") or ".").mkdir(parents=True, exist_ok=True)
    env = model_bench.environment()
    env["header"] = str(Path(env["header"]).resolve())
    env["netlist"] = str(Path(env["netlist"]).resolve())
    Path(env["dir"], ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    return env


def main(argv):
    if argv[1:]:
        raise BenchError(f"unknown arguments {argv[1:]}")
    env = environment()
    subs = read_netlist(env["netlist"])
    groups = classify(core_devices(subs))
    v = ngspice(env, subs[CORE]["ports"])
    print("\n".join(report(groups, figures(groups, v))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as e:
        print(f"ir_bench: {e}", file=sys.stderr)
        sys.exit(1)
