# Small layouts for the tests of the own rule checks
import sys

import klayout.db as db


def rectangle(layout, cell, pair, left, bottom, right, top):
    index = layout.layer(*pair)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


# A tie of 2 x 2 um at the origin, with one contact
def tie(layout, cell):
    rectangle(layout, cell, (1, 0), 0, 0, 2, 2)
    rectangle(layout, cell, (14, 0), -0.5, -0.5, 2.5, 2.5)
    rectangle(layout, cell, (6, 0), 0.9, 0.9, 1.06, 1.06)


# N+ of 2 x 2 um whose far edge lies at the distance from the tie's edge
def nplus(layout, cell, distance):
    rectangle(layout, cell, (1, 0), 2 + distance - 2, 0, 2 + distance, 2)


def lines(layout, cell, pair, width, space, run):
    rectangle(layout, cell, pair, 0, 0, width, run)
    rectangle(layout, cell, pair, width + space, 0, 2 * width + space, run)


def main(arguments):
    name, path = arguments[0], arguments[1]
    values = [float(value) for value in arguments[2:]]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rulecase")
    if name == "latchup":
        tie(layout, cell)
        nplus(layout, cell, values[0])
    elif name == "strip":
        # N+ strip from 5 um to the far end, so only part of it lies beyond 20 um
        tie(layout, cell)
        rectangle(layout, cell, (1, 0), 7, 0, 2 + values[0], 2)
    elif name == "nwell":
        # The same far N+ inside an NWell is not N+ outside a well
        tie(layout, cell)
        nplus(layout, cell, values[0])
        rectangle(layout, cell, (31, 0), values[0] - 2, -1, values[0] + 5, 3)
    elif name == "lines":
        layer, width, space, run = int(values[0]), values[1], values[2], values[3]
        lines(layout, cell, (layer, 0), width, space, run)
    elif name == "empty":
        rectangle(layout, cell, (8, 0), 0, 0, 0.2, 0.2)
    else:
        raise SystemExit(f"rule_layouts: unknown case {name}")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1:])
