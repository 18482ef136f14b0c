import os
import sys

import klayout.db as db

# Layer numbers are those of the kit's KLayout layer table for the sg13g2 technology (drawing purpose
# unless named otherwise).
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

LATCHUP_REACH = 20.0

# A polygon of 512 sides stands in for the circle of the 20 um reach, so that the reach is exact to
# within 1 nm in every direction.
CIRCLE_SIDES = 512

# width class: (name, layers, wider than, run above, least space), all in um
WIDE_CLASSES = [
    ("space_metal1_wide", ["metal1"], 0.3, 1.0, 0.22),
    ("space_metal2_to_metal5_wide", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("space_metal1_to_metal5_10um", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("space_topmetal2_wide", ["topmetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path} does not exist")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read as a layout ({str(error).splitlines()[0]})")

    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell named {top_name}")
    return layout, top


class Flat:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def drawn(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def dbu(self, microns):
        return round(microns / self.layout.dbu)


def latchup(flat):
    """N+ areas outside a well with any part beyond 20 um of a substrate tie."""
    activ = flat.drawn(ACTIV)
    psd = flat.drawn(PSD)
    if activ.is_empty():
        return []
    if psd.is_empty():
        raise RuleError("LU.b: Activ is drawn but pSD is not, so the layer map is suspect and no tie can be found")

    # N+ area, well and substrate tie as the kit's KLayout DRC deck derives them (general derivations)
    well = flat.drawn(NWELL)
    substrate = db.Region(flat.top.bbox()) - well - flat.drawn(PWELL_BLOCK)
    n_area = (activ - psd - flat.drawn(NSD_BLOCK)) & substrate
    ties = (activ & psd) & substrate

    radius = flat.dbu(LATCHUP_REACH)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_SIDES)
    reach = ties.merged().minkowski_sum(circle)
    beyond = n_area - reach
    return list(n_area.merged().interacting(beyond).each())


def wide_spacing(flat, layers, wider, run, space):
    """Gaps narrower than the space beside the wide part of a line, over a run above the limit."""
    gaps = []
    for name in layers:
        metal = flat.drawn(METALS[name])
        if metal.is_empty():
            continue

        # opening by half the width keeps only what is wider than it
        half = flat.dbu(wider / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # The wide parts are also checked among themselves, because in a check between two layers a wide
        # line's own edge shields it, and the gap between two wide lines would be missed.
        options = (False, db.Metrics.Projection, None, flat.dbu(run) + 1, None)
        beside = metal.separation_check(wide, flat.dbu(space), *options)
        between = wide.space_check(flat.dbu(space), *options)

        # one marker a gap, however many edges find it
        markers = beside.polygons() + between.polygons()
        gaps += [(name, gap) for gap in markers.merged().each()]
    return gaps


def where(flat, polygon):
    box = polygon.bbox()
    return f"({box.left * flat.layout.dbu:.3f}, {box.bottom * flat.layout.dbu:.3f}) um"


def main(arguments):
    if len(arguments) != 2:
        raise RuleError("usage: python3 layout/rules.py LAYOUT.gds TOP_CELL")
    flat = Flat(*read(*arguments))

    counts = {}
    areas = latchup(flat)
    counts["lu_b"] = len(areas)
    for area in areas:
        print(f"LU.b: N+ area at {where(flat, area)} has a part beyond {LATCHUP_REACH:g} um of every substrate tie",
              file=sys.stderr)

    for name, layers, wider, run, space in WIDE_CLASSES:
        gaps = wide_spacing(flat, layers, wider, run, space)
        counts[name] = len(gaps)
        for layer, gap in gaps:
            print(f"{name}: {layer} gap at {where(flat, gap)} is under {space:g} um", file=sys.stderr)

    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
