"""Latch-up and wide-metal spacing check"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

# layer numbers of the SG13G2 GDS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0
TIE_GROWTH_STEP_UM = 0.5


@dataclass(frozen=True)
class WideRule:
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [WideRule("Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [WideRule("Metal%d" % n, 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [WideRule("Metal%d" % n, 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE_RULES += [WideRule("TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(RuntimeError):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError("cannot read %s: %s" % (path, error)) from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError("no cell %s in %s" % (cell_name, path))
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latchup(layout, cell):
    """N+ active in the substrate farther than 20 um from a tie, and the counts checked."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nactive = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    # grow the ties in small octagonal steps, close to a true 20 um radius
    step = int(round(TIE_GROWTH_STEP_UM / layout.dbu))
    reach = ties
    for _ in range(int(round(TIE_DISTANCE_UM / TIE_GROWTH_STEP_UM))):
        reach = reach.sized(step, 2)
    return nactive - reach, nactive.count(), ties.count()


def wide_spacing(layout, cell, rule):
    """Gaps narrower than the rule's space beside a line wider than its width."""
    metal = region(layout, cell, METALS[rule.layer])
    dbu = layout.dbu
    half = int(round(rule.width_um / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()
    pairs = metal.space_check(int(round(rule.space_um / dbu)), False, db.Metrics.Projection,
                              None, int(round(rule.run_um / dbu)) + 1)
    return pairs.polygons().interacting(wide)


def check(path, cell_name):
    """Violations of every rule, as (rule name, count, first place in um)."""
    layout, cell = load(path, cell_name)
    results = []
    found, areas, ties = latchup(layout, cell)
    if areas and not ties:
        raise RuleError("N+ areas in the substrate but no substrate tie")
    print("LU.b: %d N+ areas in the substrate, %d substrate ties" % (areas, ties))
    results.append(("LU.b N+ within %g um of a tie" % TIE_DISTANCE_UM, found))
    for rule in WIDE_RULES:
        found = wide_spacing(layout, cell, rule)
        name = "%s space %g um beside width > %g um, run > %g um" % (
            rule.layer, rule.space_um, rule.width_um, rule.run_um)
        results.append((name, found))
    report = []
    for name, found in results:
        place = None
        if not found.is_empty():
            box = found.bbox()
            place = (box.left * layout.dbu, box.bottom * layout.dbu)
        report.append((name, found.count(), place))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.cell)
    except RuleError as error:
        print("rules: %s" % error)
        return 2
    failures = 0
    for name, count, place in report:
        where = "" if place is None else " (first near %.2f, %.2f um)" % place
        print("%-55s %s%s" % (name, "ok" if count == 0 else "%d violations" % count, where))
        failures += count
    print("rules: %d violations in %s" % (failures, args.cell))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
