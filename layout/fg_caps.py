"""Capacitance on fg in the extracted fgcomp netlist."""

import collections
import re
import sys

netlist, report = sys.argv[1], sys.argv[2]

# Typical cap_cmim: 1.5 fF/um2 and 40 aF/um of edge
area_ff, edge_ff = 1.5, 0.04
scale = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}

mim = collections.Counter()
wiring = collections.Counter()
for line in open(netlist):
    fields = line.split()
    if len(fields) >= 4 and fields[0][0] in "Xx" and fields[3] == "cap_cmim":
        size = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        w, l = float(size["w"]), float(size["l"])
        top, bottom = fields[1], fields[2]
        if top == "fg":
            mim[bottom] += area_ff * w * l + edge_ff * 2 * (w + l)
    elif len(fields) >= 4 and fields[0][0] in "Cc" and "fg" in fields[1:3]:
        other = fields[2] if fields[1] == "fg" else fields[1]
        value = re.match(r"([\d.eE+-]+)([afpn]?)", fields[3])
        wiring[other] += float(value.group(1)) * scale.get(value.group(2), 1e15)

# Report each net's coupling to fg, the MIM units and the wiring apart
nets = sorted(set(mim) | set(wiring), key=lambda net: -(mim[net] + wiring[net]))
total = sum(mim.values()) + sum(wiring.values())
with open(report, "w") as out:
    out.write(f"{'net':8} {'mim_fF':>10} {'wiring_fF':>10} {'total_fF':>10}\n")
    for net in nets:
        out.write(f"{net:8} {mim[net]:10.2f} {wiring[net]:10.2f} {mim[net] + wiring[net]:10.2f}\n")
    out.write(f"{'fg':8} {sum(mim.values()):10.2f} {sum(wiring.values()):10.2f} {total:10.2f}\n")
print(f"fg_caps: fg carries {total:.1f} fF, {sum(wiring.values()):.1f} fF of it wiring; see {report}")
