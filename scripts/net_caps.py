#!/usr/bin/env python3
"""Extracted capacitance on named nets of a flat extracted netlist (Magic's, as signoff writes
it): the sum of every capacitor with one end on the net, and its largest parts by the other net.

  python3 scripts/net_caps.py NETLIST NET [NET ...]

A net is named as in the netlist (case-insensitive); with wire resistance its pieces NET__*
count as the net. Prints one line a net: `NET total_fF = X (to OTHER y, ...)`. The figure is
what the extraction holds: the drawn wires and the devices' own fringe and overlap
capacitance that Magic extracts with them, not the devices' intrinsic capacitance, which the
models give. A net with no capacitor, a missing netlist or a capacitor line whose value is not
a number fails (exit 1).
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class CapError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)(?:f)?", text.lower())
    if not m:
        raise CapError(f"capacitance {text!r} is not a number")
    try:
        return float(m.group(1)) * UNITS.get(m.group(2), 1.0)
    except ValueError:
        raise CapError(f"capacitance {text!r} is not a number") from None


def base(net):
    return net.split("__")[0].lower()


def caps(path, nets):
    """{net: (total F, {other net: F})} for each of nets."""
    p = Path(path)
    if not p.is_file():
        raise CapError(f"{p}: missing")
    want = {n.lower() for n in nets}
    out = {n: [0.0, defaultdict(float)] for n in want}
    for n, ln in enumerate(p.read_text(errors="replace").splitlines(), 1):
        if not ln[:1].lower() == "c":
            continue
        t = ln.split()
        if len(t) < 4:
            raise CapError(f"{p}:{n}: capacitor line {ln!r} has no value")
        a, b, c = base(t[1]), base(t[2]), value(t[3])
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            if x in out:
                out[x][0] += c
                out[x][1][y] += c
    for n in want:
        if out[n][0] == 0:
            raise CapError(f"{p}: no capacitor on net {n}")
    return out


def main(argv):
    if len(argv) < 3:
        raise CapError("usage: net_caps.py NETLIST NET [NET ...]")
    got = caps(argv[1], argv[2:])
    for n in argv[2:]:
        total, parts = got[n.lower()]
        top = sorted(parts.items(), key=lambda kv: -kv[1])[:3]
        print(f"{n} total_fF = {total * 1e15:.2f} (" + ", ".join(f"to {k} {v * 1e15:.2f}" for k, v in top) + ")")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CapError as e:
        print(f"net_caps: {e}", file=sys.stderr)
        sys.exit(1)
