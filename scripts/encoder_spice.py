#!/usr/bin/env python3
"""Write the DIETRA encoder's SPICE subcircuit from Yosys's mapped netlist (write_json).

Usage: encoder_spice.py NETLIST.json KIT.spice SOURCE.sv OUT.spice

Every instance is a sky130_fd_sc_hd kit cell. Its ports are taken by name from the kit's
.subckt line (the kit's port order differs from the Verilog models'); VPWR and VPB go to VDD,
VGND and VNB to VSS. Constants go to VDD/VSS (no tie cells). Bus bits become t0..t14 and
code0..code3; the port order is fixed by the architecture (R9).
"""

import hashlib
import json
import re
import sys

TOP = "dietra_encoder"
PORTS = ["clk", "rst_n"] + [f"t{k}" for k in range(15)] + [f"code{b}" for b in range(4)] \
    + ["VDD", "VSS"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONST = {"0": "VSS", "1": "VDD"}


def fail(msg):
    sys.exit(f"encoder_spice: {msg}")


def kit_subckts(path):
    """Port lists of the kit's .subckt lines, continuation lines joined."""
    ports = {}
    lines = open(path).read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
        i += 1
    return ports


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
    if len(sys.argv) != 5:
        fail(__doc__.strip().splitlines()[2])
    netlist, kit, source, out = sys.argv[1:]
    data = json.load(open(netlist))
    module = data["modules"].get(TOP) or fail(f"no module {TOP} in {netlist}")
    kit_ports = kit_subckts(kit)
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
    for idx, (cname, cell) in enumerate(sorted(module["cells"].items())):
        ctype = cell["type"]
        if ctype not in kit_ports:
            fail(f"cell {cname} of type {ctype} is not a kit subcircuit")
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

    digest = hashlib.sha256(open(source, "rb").read()).hexdigest()[:16]
    hdr = [
        "* dietra_encoder: 15-bit thermometer register, 3-input AND bubble correction, ROM.",
        "* GENERATED - do not edit. Rebuild with: make build/logic/dietra_encoder.spice",
        "*   (TMPDIR=/tmp yosys -c scripts/synth_encoder.tcl;",
        f"*    python3 scripts/encoder_spice.py {netlist} KIT {source} {out})",
        f"*   KIT = {kit}",
        f"* Source: {source} (sha256 {digest}), {data.get('creator', 'Yosys')}",
        "* Cells: sky130_fd_sc_hd, ports by name from the kit's .subckt lines;",
        "*   VPWR VPB = VDD, VGND VNB = VSS. Needs the kit's sky130_fd_sc_hd.spice included.",
        f"* {len(insts)} cells: " + ", ".join(f"{n} {t.replace('sky130_fd_sc_hd__', '')}"
                                          for t, n in sorted(counts.items())),
        "",
    ]
    body = [f".subckt {TOP} " + " ".join(PORTS)] + insts + [f".ends {TOP}", ""]
    with open(out, "w") as f:
        f.write("\n".join(hdr + body))


if __name__ == "__main__":
    main()
