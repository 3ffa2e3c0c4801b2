# Latch-up and wide-metal spacing checks

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# Kit layers as (GDS layer, datatype), from sg13g2.lyp and rule_decks/layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    excluded: str = ""


# Limits in um, as in rule_decks/sg13g2_tech_default.json
LU_B_TIE_DISTANCE_UM = 20.0

SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(rule for n in range(2, 6) for rule in (
        SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60),
    )),
    # Recommended rule, run by the kit deck unless no_recommended is set
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00, excluded="IND"),
)

# The tie reach is a polygon with its vertices on the circle, so it falls short
# of the exact distance by at most 6 nm between vertices.
CIRCLE_POINTS = 128


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    box: kdb.DBox
    detail: str

    def __str__(self):
        box = self.box
        return (f"{self.rule} at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um: "
                f"{self.detail}")


def load_cell(path, cell_name=None):
    """Return the layout and the cell to check, or raise RuleError."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist or is not a file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} could not be read as a layout: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def read_regions(layout, cell):
    """Flatten every kit layer of the cell into a merged region."""
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def circle(radius):
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def lu_b(layout, cell, regions):
    """LU.b: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie."""
    # Derive the wells and actives as ihp-sg13g2.drc does
    extent = kdb.Region(cell.bbox())
    digisub = regions["DigiSub"]
    digisub_rim = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = extent - regions["PWell.block"] - regions["NWell"] - digisub_rim
    n_active = regions["Activ"] - (regions["pSD"] + regions["nSD.block"])
    ties = regions["Activ"] & regions["pSD"] & pwell
    n_fet = n_active & pwell

    # Flag every part beyond the reach of all ties. The kit deck flags only N+
    # shapes that no tie reaches at all, so it passes a long finger near a tie.
    reach = ties.minkowski_sum(circle(to_dbu(layout, LU_B_TIE_DISTANCE_UM))).merged()
    far = n_fet - reach

    violations = []
    for polygon in far.each():
        area_um2 = polygon.area() * layout.dbu**2
        violations.append(Violation(
            "LU.b", polygon.bbox().to_dtype(layout.dbu),
            f"{area_um2:.3f} um2 of N+ Activ outside NWell is more than "
            f"{LU_B_TIE_DISTANCE_UM:g} um from a substrate tie",
        ))
    return violations


def wide_spacing(layout, regions, rule):
    """M1.e, M1.f, Mn.e, Mn.f and TM2.bR: space beside a wide line over a long parallel run."""
    metal = regions[rule.layer]
    source = metal - regions[rule.excluded] if rule.excluded else metal

    # Keep the parts wider than the limit, as the kit deck does
    half = to_dbu(layout, rule.width_um / 2)
    wide = source.sized(-half).sized(half)

    # Require a projection above the run, as the kit deck adds 1 nm
    pairs = metal.separation_check(
        wide, to_dbu(layout, rule.space_um), False, kdb.Region.Euclidian, None,
        to_dbu(layout, rule.run_um) + 1, None,
    )

    # Report each pair once, as a wide line meets its neighbour from both sides
    seen = set()
    violations = []
    for pair in pairs.each():
        box = pair.bbox()
        if box in seen:
            continue
        seen.add(box)
        space_um = pair.distance() * layout.dbu
        violations.append(Violation(
            rule.name, box.to_dtype(layout.dbu),
            f"{rule.layer} space {space_um:.3f} um is below {rule.space_um:g} um beside a line wider than "
            f"{rule.width_um:g} um over a parallel run above {rule.run_um:g} um",
        ))
    return violations


def check(path, cell_name=None, report=print):
    """Run every rule on the cell and return its name and the violations."""
    report(f"reading {path}")
    layout, cell = load_cell(path, cell_name)
    regions = read_regions(layout, cell)
    counts = ", ".join(f"{name} {regions[name].count()}" for name in LAYERS)
    report(f"cell {cell.name}, dbu {layout.dbu:g} um, merged shapes: {counts}")

    report("checking LU.b")
    violations = lu_b(layout, cell, regions)
    for rule in SPACING_RULES:
        report(f"checking {rule.name}")
        violations += wide_spacing(layout, regions, rule)
    return cell.name, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vesh.rules",
                                     description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        name, violations = check(args.gds, args.cell, report=lambda text: print(text, flush=True))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    rules = sorted({violation.rule for violation in violations})
    status = "FAIL" if violations else "PASS"
    print(f"{status}: {len(violations)} violations in {name}"
          + (f" ({', '.join(rules)})" if rules else ""))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
