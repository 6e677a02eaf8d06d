# Latch-up tie distance and wide-metal spacing

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, from the kit's sg13g2.lyp and drc/rule_decks/layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# LU.b, drc/rule_decks/feol/7_2_latchup.drc, LU_b in sg13g2_tech_default.json
TIE_DISTANCE_UM = 20.0

# name, layer, line wider than (um), parallel run over (um), least space (um), from the kit's beol decks:
# M1.e and M1.f in 5_16_metal1.drc, Mn.e and Mn.f in 5_17_metaln.drc, TM2.bR in 5_25_topmetal2.drc
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# the nearest wide-line space is reported up to this multiple of the limit
SEARCH_FACTOR = 2


class InputError(Exception):
    pass


def load(path, top_name):
    """Read a GDS and return (layout, top cell), or raise InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    top = layout.cell(top_name)
    if top is None:
        found = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise InputError(f"{path}: no cell {top_name} (top cells: {found})")
    if top.bbox().empty():
        raise InputError(f"{path}: cell {top_name} holds no shapes")
    return layout, top


def flat(layout, top, name):
    """Merged region of one layer, flattened through the hierarchy below top."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, sides=None):
    """Polygon inscribed in a circle of radius (dbu), by default with sides within half a dbu of it."""
    if sides is None:
        sides = 32 if radius < 8 else math.ceil(math.pi / math.acos(1 - 0.5 / radius))
        sides = min(4096, 32 * math.ceil(sides / 32))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def uncovered(target, ties, radius, sides=None):
    """Part of target farther than radius (dbu) from every tie."""
    reach = ties if radius == 0 else ties.minkowski_sum(disc(radius, sides)).merged()
    return target - reach


def bisect(target, ties, low, high, sides=None):
    """Narrow (low, high) to one dbu, target left uncovered at low and covered at high."""
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(target, ties, middle, sides).is_empty():
            high = middle
        else:
            low = middle
    return low, high


def farthest(target, ties):
    """Largest distance (dbu) from any point of target to the nearest tie, and where it is.

    A bisection on the radius of a disc swept around the ties. The disc is an inscribed polygon on the
    grid, so the figure is good to about one dbu (long rather than short).
    """
    if uncovered(target, ties, 0).is_empty():
        return 0, target.bbox().center()
    span = target.bbox() + ties.bbox()
    high = math.ceil(math.hypot(span.width(), span.height())) + 1

    # bracket with a 32-sided disc first, which is fast and within 0.5 % of the circle
    low, high = bisect(target, ties, 0, high, sides=32)
    low, high = bisect(target, ties, max(0, math.floor(low * math.cos(math.pi / 32)) - 1), high)
    return high, next(uncovered(target, ties, low).each()).bbox().center()


def latchup(layout, top):
    """LU.b: (passed, text) for the farthest N+ active outside NWell from a pSD substrate tie.

    The kit's derivation (ihp-sg13g2.drc): nactiv = Activ not (pSD or nSD.block), pactiv = Activ and pSD,
    pwell = chip not PWell.block not NWell not the DigiSub border, nact_fet = nactiv and pwell,
    ptap = pactiv and pwell. Two things are stricter here. A tie must hold a contact, since an unconnected
    pSD island ties nothing. And every point of the N+ area is measured, where the kit's deck only flags an
    N+ shape that no ptap grown by 20 um in octagon steps touches at all.
    """
    dbu = layout.dbu
    activ = flat(layout, top, "Activ")
    psd = flat(layout, top, "pSD")
    digisub = flat(layout, top, "DigiSub")
    well = flat(layout, top, "NWell") + flat(layout, top, "PWell.block") + (digisub - digisub.sized(-1))
    nactive = activ - (psd + flat(layout, top, "nSD.block"))
    pactive = activ & psd
    exposed = (nactive - well).merged()
    ties = (pactive - well).merged().interacting(flat(layout, top, "Cont"))
    limit = f"limit {TIE_DISTANCE_UM:.3f}"

    if exposed.is_empty():
        return True, f"LU.b worst_distance_um = none {limit}, no N+ active outside NWell: pass"
    if ties.is_empty():
        return False, (f"LU.b worst_distance_um = inf {limit}, no contacted pSD tie for "
                       f"{exposed.area() * dbu * dbu:.2f} um2 of N+ active outside NWell: fail")
    distance, spot = farthest(exposed, ties)
    passed = distance <= round(TIE_DISTANCE_UM / dbu)
    count = ties.count()
    return passed, (f"LU.b worst_distance_um = {distance * dbu:.3f} {limit} at ({spot.x * dbu:.2f}, "
                    f"{spot.y * dbu:.2f}) um, {count} tie{'s' if count > 1 else ''}: "
                    f"{'pass' if passed else 'fail'}")


def separation(metal, wide, space, run):
    """Edge pairs of metal and its wide part closer than space (dbu) over a projection of at least run."""
    # Run unshielded: each line's own edge lies on its wide part's edge and, shielded as in the kit's
    # decks, hides a second wide line beside it, so two wide lines at 0.2 um would pass.
    return metal.separation_check(wide, space, min_projection=run, shielded=False)


def wide_spacing(layout, top, rule):
    """One wide-line rule: (passed, text) with the violation count, the worst space or the nearest one.

    As in the kit's decks, the wide part of a layer is what survives shrinking and regrowing by half the
    width, so a line exactly at the width is not wide. Every edge of the layer is then held apart from the
    wide part where the two run side by side for more than the run (projection of one edge on the other),
    Euclidean. A violation is one merged marker, so a gap between two wide lines counts once.
    """
    name, layer, width_um, run_um, space_um = rule
    dbu = layout.dbu
    metal = flat(layout, top, layer)
    # TM2.bR is not checked inside inductors
    core = metal - flat(layout, top, "IND") if name == "TM2.bR" else metal
    half = round(width_um / 2 / dbu)
    wide = core.sized(-half).sized(half)
    space = round(space_um / dbu)
    run = round(run_um / dbu) + 1
    prefix = f"{name} wide spacing:"
    terms = f"limit {space_um:.3f} (lines wider than {width_um:g} um, run over {run_um:g} um)"

    if wide.is_empty():
        return True, f"{prefix} 0 violations, no line wider than {width_um:g} um, {terms}: pass"
    errors = separation(metal, wide, space, run)
    if errors.count():
        count = errors.polygons(1).merged().count()
        worst = min(pair.distance() for pair in errors.each())
        return False, (f"{prefix} {count} violation{'s' if count > 1 else ''}, worst {worst * dbu:.3f} um, "
                       f"{terms}: fail")
    near = separation(metal, wide, SEARCH_FACTOR * space, run)
    if near.count():
        closest = f"closest {min(pair.distance() for pair in near.each()) * dbu:.3f} um"
    else:
        closest = f"none closer than {SEARCH_FACTOR * space_um:.3f} um"
    return True, f"{prefix} 0 violations, {closest}, {terms}: pass"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="array", help="top cell (default array)")
    options = parser.parse_args(argv)

    try:
        layout, top = load(options.gds, options.top)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"read {options.gds}, top cell {options.top}, {top.bbox().width() * layout.dbu:.3f} x "
          f"{top.bbox().height() * layout.dbu:.3f} um", flush=True)

    # measure each rule
    failed = []
    checks = [("LU.b", lambda: latchup(layout, top))]
    checks += [(rule[0], lambda rule=rule: wide_spacing(layout, top, rule)) for rule in WIDE_RULES]
    for name, check in checks:
        passed, text = check()
        print(text, flush=True)
        if not passed:
            failed.append(name)

    print(f"verdict: FAIL ({', '.join(failed)})" if failed else "verdict: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
