#!/usr/bin/env python3
"""Write the DIETRA encoder's SPICE subcircuit from a kit-cell netlist in Yosys JSON.

Usage: encoder_spice.py NETLIST.json KIT.spice SOURCE.sv OUT.spice [ROUTED.v ROUTED.def]

NETLIST.json is Yosys's mapped netlist (scripts/synth_encoder.tcl, make encoder) or, with
ROUTED.v and ROUTED.def given, the stock flow's routed netlist 6_final.v read into JSON
(flow/flow.mk, make flow-spice); the two names go into the header, and the DEF's
physical-only cells are counted there.

Every instance is a sky130_fd_sc_hd kit cell. Its ports are taken by name from the kit's
.subckt line (the kit's port order differs from the Verilog models'); VPWR and VPB go to VDD,
VGND and VNB to VSS. Constants go to VDD/VSS (no tie cells in Yosys's netlist; the routed
one has the flow's conb_1, kept). Bus bits become t0..t14 and code0..code3; the port order is
fixed by the architecture (R9).

Physical-only cells (taps, fill, decaps: kit cells with no signal pin, so no port in the
JSON's blackbox module) carry no logic, and the benches feed the encoder from an ideal
supply, against which a decap does nothing but cost simulation time: they are left out of the
subcircuit and counted in its header. The stock flow's write_verilog already drops them from
6_final.v (-remove_cells [find_physical_only_masters]); the layout's are counted from the DEF.
Antenna diodes (diode_2, one signal pin) would load their net and are kept.
The header also counts the transistors (kit fets) of the subcircuit.
"""

import hashlib
import json
import re
import sys
from collections import Counter

TOP = "dietra_encoder"
PORTS = ["clk", "rst_n"] + [f"t{k}" for k in range(15)] + [f"code{b}" for b in range(4)] \
    + ["VDD", "VSS"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONST = {"0": "VSS", "1": "VDD"}


def fail(msg):
    sys.exit(f"encoder_spice: {msg}")


def kit_subckts(path):
    """Port lists of the kit's .subckt lines (continuation lines joined), and the number of
    transistors (sky130_fd_pr__*fet* instances) in each subckt."""
    ports, fets = {}, {}
    lines = open(path).read().splitlines()
    i = 0
    name = None
    while i < len(lines):
        line = lines[i]
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            name = words[1]
            ports[name] = [w for w in words[2:] if "=" not in w]
            fets[name] = 0
        elif low.startswith(".ends"):
            name = None
        elif name and re.match(r"^[xm]\S*\s.*\bsky130_fd_pr__\w*fet\w*", low):
            fets[name] += 1
        i += 1
    return ports, fets


def def_physical(path, kit_ports):
    """Counts of the DEF's components whose kit cell has only supply pins."""
    text = open(path).read()
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not comps:
        fail(f"no COMPONENTS section in {path}")
    counts = Counter()
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", comps.group(1), re.M):
        pins = kit_ports.get(master)
        if pins is not None and not set(pins) - set(SUPPLY):
            counts[master.replace("sky130_fd_sc_hd__", "")] += 1
    return counts


def net_names(module):
    """Name for every bit id: ports first, then public wires, then n<id>."""
    names = {}
    for pname, port in module["ports"].items():
        bits = port["bits"]
        for k, bit in enumerate(bits):
            if isinstance(bit, str):
                fail(f"port {pname}[{k}] is tied to constant {bit}; add a buffer in the RTL")
            if bit in names:
                fail(f"port bit {pname}[{k}] is the same net as {names[bit]}")
            names[bit] = pname if len(bits) == 1 else f"{pname}{k}"
    for wname, net in sorted(module["netnames"].items(), key=lambda w: w[1].get("hide_name", 0)):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", wname.lstrip("\\"))
        bits = net["bits"]
        for k, bit in enumerate(bits):
            if not isinstance(bit, str) and bit not in names:
                names[bit] = clean if len(bits) == 1 else f"{clean}_{k}"
    return names


def main():
    if len(sys.argv) not in (5, 7):
        fail(__doc__.strip().splitlines()[2])
    netlist, kit, source, out = sys.argv[1:5]
    routed_v, routed_def = sys.argv[5:7] if len(sys.argv) == 7 else (None, None)
    data = json.load(open(netlist))
    module = data["modules"].get(TOP) or fail(f"no module {TOP} in {netlist}")
    kit_ports, kit_fets = kit_subckts(kit)
    names = net_names(module)

    have = [names[b] for p in module["ports"].values() for b in p["bits"]] + ["VDD", "VSS"]
    if sorted(have) != sorted(PORTS):
        fail(f"ports {have} differ from {PORTS}")

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONST:
                fail(f"undefined bit '{bit}' in the netlist")
            return CONST[bit]
        return names.get(bit, f"n{bit}")

    insts = []
    counts = {}
    physical = Counter()      # physical-only cells met in the netlist, left out
    fets = 0
    for idx, (cname, cell) in enumerate(sorted(module["cells"].items())):
        ctype = cell["type"]
        if ctype not in kit_ports:
            fail(f"cell {cname} of type {ctype} is not a kit subcircuit")
        master = data["modules"].get(ctype)
        if master is not None and not master.get("ports") and not cell["connections"]:
            # a tap, fill or decap: no logic, and nothing to do against the ideal supply
            physical[ctype.replace("sky130_fd_sc_hd__", "")] += 1
            continue
        conns = cell["connections"]
        nodes = []
        for pin in kit_ports[ctype]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in conns:
                bits = conns[pin]
                if len(bits) != 1:
                    fail(f"{cname}.{pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            else:
                fail(f"{cname} ({ctype}) leaves pin {pin} unconnected")
        extra = set(conns) - set(kit_ports[ctype])
        if extra:
            fail(f"{cname} ({ctype}) has pins {sorted(extra)} the kit subckt lacks")
        short = ctype.replace("sky130_fd_sc_hd__", "")
        insts.append(f"X{idx}_{short} {' '.join(nodes)} {ctype}")
        counts[ctype] = counts.get(ctype, 0) + 1
        fets += kit_fets[ctype]

    def listed(c):
        return ", ".join(f"{n} {t.replace('sky130_fd_sc_hd__', '')}" for t, n in sorted(c.items()))

    digest = hashlib.sha256(open(source, "rb").read()).hexdigest()[:16]
    hdr = ["* dietra_encoder: reset synchroniser, 15-bit thermometer register, 3-input AND "
           "bubble correction, ROM."]
    if routed_v is None:
        hdr += [
            f"* GENERATED - do not edit. Rebuild with: make {out}",
            "*   (TMPDIR=/tmp yosys -c scripts/synth_encoder.tcl;",
            f"*    python3 scripts/encoder_spice.py {netlist} KIT {source} {out})",
        ]
    else:
        hdr += [
            f"* GENERATED - do not edit. Rebuild with: make {out}",
            f"* The stock flow's routed netlist (flow/run.sh, ORFS sky130hd): {routed_v},",
            "*   read into Yosys JSON with the kit's Liberty, the clock tree's dummy loads given",
            "*   an output net (flow/flow.mk, flow/open_outputs.py), and proven equal to the RTL",
            "*   (flow/equiv_routed.tcl). Wires are ideal: no parasitics from the layout.",
            f"*   (python3 scripts/encoder_spice.py {netlist} KIT {source} {out} {routed_v} {routed_def})",
        ]
        layout = def_physical(routed_def, kit_ports)
        hdr += [
            "* Physical-only cells (taps, fill, decaps) left out: they carry no logic, and the",
            "*   benches feed the encoder from an ideal supply, against which a decap does",
            "*   nothing but cost simulation time. In the netlist read: "
            + (listed(physical) if physical else "none (the flow's write_verilog drops them)") + ";",
            f"*   in the layout ({routed_def}): " + (listed(layout) if layout else "none") + ".",
        ]
    if routed_v is None and physical:
        hdr += ["* Physical-only cells left out (no logic, ideal supply): " + listed(physical)]
    hdr += [
        f"*   KIT = {kit}",
        f"* Source: {source} (sha256 {digest}), {data.get('creator', 'Yosys')}",
        "* Cells: sky130_fd_sc_hd, ports by name from the kit's .subckt lines;",
        "*   VPWR VPB = VDD, VGND VNB = VSS. Needs the kit's sky130_fd_sc_hd.spice included.",
        f"* {len(insts)} cells, {fets} transistors: " + listed(counts),
        "",
    ]
    body = [f".subckt {TOP} " + " ".join(PORTS)] + insts + [f".ends {TOP}", ""]
    with open(out, "w") as f:
        f.write("\n".join(hdr + body))


if __name__ == "__main__":
    main()
