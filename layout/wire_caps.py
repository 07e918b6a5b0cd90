"""Wiring capacitance of one net in the extracted fgcomp netlist."""

import collections
import re
import sys

netlist, net, report = sys.argv[1], sys.argv[2], sys.argv[3]
scale = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}

# Sum the coupling capacitors by the net on the other side
wiring = collections.Counter()
for line in open(netlist):
    fields = line.split()
    if len(fields) >= 4 and fields[0][0] in "Cc" and net in fields[1:3]:
        other = fields[2] if fields[1] == net else fields[1]
        value = re.match(r"([\d.eE+-]+)([afpn]?)", fields[3])
        wiring[other] += float(value.group(1)) * scale.get(value.group(2), 1e15)

# Report fg apart, since wiring to fg adds to the input's coupling rather than loading it
load = sum(value for other, value in wiring.items() if other != "fg")
with open(report, "w") as out:
    out.write(f"{'net':8} {'wiring_fF':>10}\n")
    for other, value in wiring.most_common():
        out.write(f"{other:8} {value:10.2f}\n")
    out.write(f"{'load':8} {load:10.2f}\n")
print(f"wire_caps: {net} carries {load:.1f} fF of wiring load and {wiring['fg']:.1f} fF to fg; see {report}")
