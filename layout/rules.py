"""Own rule checks on fgcomp: latch-up tie distance and wide-metal spacing."""

import sys

import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
um = int(round(1 / layout.dbu))


def shapes(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()


# LU.b: every part of N+ outside an NWell lies within 20 um of a substrate tie
activ = shapes(1)
gate_poly = shapes(5)
psd = shapes(14)
nwell = shapes(31)
nplus = (activ - psd) - nwell
ties = ((activ & psd) - nwell).not_interacting(gate_poly)
reach = ties.sized(20 * um, 20 * um, 2)
far = nplus - reach
print(f"rules: LU.b: {nplus.count()} N+ areas, {ties.count()} ties, {far.count()} parts beyond 20 um")

# Wide-metal spacing: layer, (minimum width, minimum run, spacing) for each class
wide_rules = [
    ("Metal1", 8, [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", 10, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", 30, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", 50, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", 67, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", 134, [(5.0, 50.0, 5.0)]),
]

# A wide part survives an opening by its width; its edges must keep the spacing over the run
failures = far.count()
for name, number, classes in wide_rules:
    metal = shapes(number)
    for width, run, space in classes:
        half = int(round(width * um / 2)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            print(f"rules: {name} wider than {width} um: none")
            continue
        pairs = metal.space_check(int(round(space * um)), False, db.Metrics.Projection, None,
                                  int(round(run * um)))
        near_wide = [pair for pair in pairs.each()
                     if not db.Edges(pair.first).interacting(wide).is_empty()
                     or not db.Edges(pair.second).interacting(wide).is_empty()]
        print(f"rules: {name} wider than {width} um, run over {run} um: "
              f"{len(near_wide)} gaps under {space} um")
        failures += len(near_wide)

print(f"rules: {failures} violations")
sys.exit(1 if failures else 0)
