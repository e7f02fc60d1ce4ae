#!/usr/bin/env python3
"""Give each unconnected cell output of a Yosys JSON netlist a net of its own.

Usage: open_outputs.py IN.json OUT.json

The routed netlist of the stock flow holds cells whose output drives nothing (the clock
tree's dummy loads, clkload*); scripts/encoder_spice.py needs every kit pin on a node, so each
such output gets a fresh net, which it names n<id>. An unconnected input is left as it is
(encoder_spice.py then fails on it). The cells' pins and directions come from their blackbox
modules in the same JSON (read the kit's Liberty with read_liberty -lib before the netlist).
"""

import json
import sys


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    data = json.load(open(sys.argv[1]))
    modules = data["modules"]
    for module in modules.values():
        used = [b for p in module.get("ports", {}).values() for b in p["bits"] if isinstance(b, int)]
        used += [b for n in module.get("netnames", {}).values() for b in n["bits"] if isinstance(b, int)]
        used += [b for c in module.get("cells", {}).values() for bits in c["connections"].values()
                 for b in bits if isinstance(b, int)]
        fresh = max(used, default=1) + 1
        for name, cell in module.get("cells", {}).items():
            master = modules.get(cell["type"])
            if master is None:
                sys.exit(f"open_outputs: cell {name}: no module {cell['type']} in the JSON")
            for pin, port in master["ports"].items():
                if port["direction"] == "output" and pin not in cell["connections"]:
                    cell["connections"][pin] = [fresh]
                    cell.setdefault("port_directions", {})[pin] = "output"
                    fresh += 1
    json.dump(data, open(sys.argv[2], "w"), indent=1)


if __name__ == "__main__":
    main()
