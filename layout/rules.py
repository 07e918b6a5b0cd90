# Geometry of the own rule checks, called from rules.tcl
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)


def load(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return int(round(value / layout.dbu))


# Report every part of N+ outside an NWell that lies beyond the distance from a tie
def latchup(path, distance):
    layout, top = load(path)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    # Grow the ties in small steps, so that the reach is close to a circle
    reach = ties.dup()
    step = 0.5
    grown = 0.0
    while grown < distance - 1e-9:
        size = min(step, distance - grown)
        reach = reach.sized(microns(layout, size), microns(layout, size), 2)
        grown += size

    far = nplus - reach
    print(f"nplus {nplus.count()}")
    print(f"ties {ties.count()}")
    for polygon in far.each():
        box = polygon.bbox()
        print(f"violation {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
              f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")
    print(f"count {far.count()}")


# Report spaces under the limit beside lines wider than a width, over a run
def spacing(path, layer, datatype, width, space, run):
    layout, top = load(path)
    metal = region(layout, top, (layer, datatype))

    # Keep the parts of each line wider than the width
    half = microns(layout, width / 2.0) + 1
    wide = metal.sized(-half).sized(half) & metal
    near = wide.sized(1)

    pairs = metal.space_check(microns(layout, space), False, db.Region.Euclidian, None,
                              microns(layout, run) + 1, None)
    count = 0
    for pair in pairs.each():
        beside = 0
        for edge in (pair.first, pair.second):
            inside = db.Edges([edge]) & near
            beside = max(beside, sum(part.length() for part in inside.each()))
        if beside <= microns(layout, run):
            continue
        count += 1
        print(f"violation {pair.distance() * layout.dbu:.3f} "
              f"{pair.first.p1.x * layout.dbu:.3f} {pair.first.p1.y * layout.dbu:.3f}")
    print(f"lines {metal.count()} wide {wide.count()}")
    print(f"count {count}")


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("rules: usage: rules.py latchup GDS DISTANCE | spacing GDS LAYER DATATYPE WIDTH SPACE RUN")
    command, path = arguments[0], arguments[1]
    if command == "latchup" and len(arguments) == 3:
        latchup(path, float(arguments[2]))
    elif command == "spacing" and len(arguments) == 7:
        spacing(path, int(arguments[2]), int(arguments[3]), *(float(value) for value in arguments[4:]))
    else:
        raise SystemExit(f"rules: bad arguments {' '.join(arguments)}")


if __name__ == "__main__":
    main(sys.argv[1:])
