"""Layout rule checks on a GDS: latch-up tie distance (LU.b) and wide-line spacing."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from braidmon import ExtractionError

# layers from sg13g2.lyp
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# metals from sg13g2.map
METALS = [
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
    ("TopMetal2", (134, 0)),
]

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# rule, metal, width, run, space
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"{path}: cannot read: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ExtractionError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ExtractionError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    # ihp-sg13g2.drc pwell, nact_fet, ptap; tie also needs Cont
    chip = db.Region(cell.bbox())
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    pwell -= digisub - digisub.sized(-1)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    if nplus.is_empty():
        raise ExtractionError(
            "LU.b: no N+ Activ outside NWell (Activ 1/0 not under pSD 14/0 or nSD.block 7/21)"
        )
    ties = ((activ & psd) & pwell).interacting(region(layout, cell, CONT))
    reach = ties.merged().minkowski_sum(circle(TIE_REACH / layout.dbu))
    far = nplus - reach
    return [
        f"LU.b Activ {ACTIV[0]}/{ACTIV[1]} N+ {where(piece.bbox(), layout.dbu)}: "
        f"farther than {TIE_REACH:g} um from a substrate tie"
        + ("" if ties.count() else " (no substrate tie at all)")
        for piece in far.each_merged()
    ]


def wide_space(layout, cell):
    layers = dict(METALS)
    metals = {name: region(layout, cell, layer) for name, layer in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        names = ", ".join(f"{name} {a}/{b}" for name, (a, b) in METALS)
        raise ExtractionError(f"wide_space: no metal in the layout (none of {names})")
    ind = region(layout, cell, IND)
    lines = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = metals[name]
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        # kit: TM2.bR not within IND
        wide = (metal - ind if name == "TopMetal2" else metal).sized(-half).sized(half)
        pairs = metal.separation_check(
            wide,
            round(space / layout.dbu),
            metrics=db.Region.Projection,
            min_projection=round(run / layout.dbu) + 1,
            shielded=False,
        )
        seen = set()
        for pair in pairs.each():
            key = frozenset((pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            layer = layers[name]
            lines.append(
                f"{rule} {name} {layer[0]}/{layer[1]} {where(pair.bbox(), layout.dbu)}: "
                f"space {pair.distance() * layout.dbu:.3f} um below {space:g} um "
                f"beside a line wider than {width:g} um over a run above {run:g} um"
            )
    return lines


CHECKS = {"latchup": latchup, "wide_space": wide_space}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m braidmon.layout_rules",
        description="LU.b tie distance and wide-line spacing checks on a GDS",
    )
    parser.add_argument("check", choices=[*CHECKS, "all"])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    status = 0
    for name in CHECKS if args.check == "all" else [args.check]:
        try:
            lines = CHECKS[name](layout, cell)
        except ExtractionError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for line in lines:
            print(line)
        print(f"{name}: {len(lines)} violations")
        if lines and not status:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
