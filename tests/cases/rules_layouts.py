"""Writes the small layouts that the rule tests measure, one GDS a case, into the folder given."""
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(f"{folder}/{name}.gds")


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)), (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def latchup(folder):
    # the far edge of a 1 um n+ area lies the given distance from the tie's near edge
    for distance in (19, 21):
        write(folder, f"lu_{distance}", tie(0, 0) + [(ACTIV, (distance, 0, distance + 1, 1))])
    write(folder, "lu_none", [(ACTIV, (0, 0, 1, 1))])
    write(folder, "lu_well", tie(0, 0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))])
    # a far tie on either side of a near one: the near tie decides
    write(folder, "lu_two_left", tie(-40, 0) + tie(0, 0) + [(ACTIV, (19, 0, 20, 1))])
    write(folder, "lu_two_right", tie(0, 0) + tie(60, 0) + [(ACTIV, (19, 0, 20, 1))])


def pair(layer, width, run, space, neighbour=0.2):
    """A line of the given width and a neighbour beside it over the given run."""
    return [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + neighbour, run))]


def metal(folder):
    cases = {
        "m1_under": pair(METALS["m1"], 0.5, 2, 0.215),
        "m1_over": pair(METALS["m1"], 0.5, 2, 0.225),
        "m1_narrow": pair(METALS["m1"], 0.3, 2, 0.215),
        "m1_short": pair(METALS["m1"], 0.5, 1, 0.215),
        "m2_narrow": pair(METALS["m2"], 0.39, 2, 0.235),
        "m1_wide10_under": pair(METALS["m1"], 10.5, 10.5, 0.59),
        "m1_wide10_over": pair(METALS["m1"], 10.5, 10.5, 0.61),
        "m1_wide10_short": pair(METALS["m1"], 10.5, 10, 0.59),
        "tm2_under": pair(METALS["tm2"], 6, 55, 4.9, neighbour=2),
        "tm2_over": pair(METALS["tm2"], 6, 55, 5.1, neighbour=2),
        "tm2_narrow": pair(METALS["tm2"], 5, 55, 4.9, neighbour=2),
    }
    for name in ("m2", "m3", "m4", "m5"):
        cases[f"{name}_under"] = pair(METALS[name], 0.5, 2, 0.235)
        cases[f"{name}_over"] = pair(METALS[name], 0.5, 2, 0.245)
    for name, shapes in cases.items():
        write(folder, name, shapes)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_layouts.py FOLDER")
    latchup(sys.argv[1])
    metal(sys.argv[1])
