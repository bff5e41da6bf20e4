"""Our own measurement of two IHP SG13G2 rules on a GDS: LU.b and the wide-metal spacing.

Run as `python3 -m cavlume.kitrules LAYOUT.gds`. It prints the worst figure of each rule
and exits 1 when a rule is broken or the layout cannot be read.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import klayout.db as db

# layers as (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0
SAMPLE_UM = 0.25
SEARCH_UM = 2.0


@dataclass(frozen=True)
class WideRule:
    """Space beside a line wider than width_um, over a parallel run above run_um."""
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [
    WideRule("M1_wide", "Metal1", 0.30, 1.0, 0.22),
    *[WideRule(f"M{n}_wide", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[WideRule(f"M{n}_wide10", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    WideRule("TM2_wide", "TopMetal2", 5.0, 50.0, 5.0),
]


def read_top(path):
    """Layout and its single top cell; fails on a missing, garbled or empty file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise ValueError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.b

def _grid(box, step):
    xs = np.arange(box.left, box.right + 1, step, dtype=float)
    ys = np.arange(box.bottom, box.top + 1, step, dtype=float)
    return np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)


def _sample_points(polygons, step):
    """Vertices and an interior grid of the polygons, in database units."""
    points = []
    for polygon in polygons.each():
        points.append(np.array([(p.x, p.y) for p in polygon.each_point_hull()], float))
        for piece in polygon.decompose_trapezoids():
            grid = _grid(piece.bbox(), step)
            if not piece.is_box():
                grid = np.array([g for g in grid if piece.inside(db.Point(int(g[0]), int(g[1])))],
                                float).reshape(-1, 2)
            points.append(grid)
    return np.concatenate(points)


def _distance_to_edges(points, target):
    """Distance of each point to the nearest edge of target, in database units."""
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in target.edges().each()], float)
    a, b = edges[:, :2], edges[:, 2:]
    span = b - a
    length2 = np.maximum(np.sum(span * span, axis=1), 1e-12)
    distance = np.empty(len(points))
    for start in range(0, len(points), 2000):
        chunk = points[start:start + 2000, None, :]
        t = np.clip(np.sum((chunk - a) * span, axis=2) / length2, 0.0, 1.0)
        nearest = a + t[..., None] * span
        distance[start:start + 2000] = np.min(np.linalg.norm(chunk - nearest, axis=2), axis=1)
    return distance


def lu_b(layout, top):
    """Worst distance in um from N+ active outside NWell to a substrate tie, and the N+ area."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    chip = db.Region(top.bbox()).sized(int(round(LU_B_UM / dbu)))
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return 0.0, 0.0
    if ties.is_empty():
        return math.inf, nplus.area() * dbu * dbu
    # N+ and ties never overlap (pSD tells them apart), so the nearest tie is at an edge
    points = _sample_points(nplus, max(1, int(round(SAMPLE_UM / dbu))))
    worst = float(np.max(_distance_to_edges(points, ties))) * dbu
    return worst, nplus.area() * dbu * dbu


# wide-metal spacing

def wide_spacing(layout, top, rule):
    """Least space in um beside the wide parts of rule's layer, None when none lies within reach."""
    dbu = layout.dbu
    metal = region(layout, top, METAL[rule.layer])
    half = int(math.floor(rule.width_um / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    reach = int(round((rule.space_um + SEARCH_UM) / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, run, None)
    touching = wide.sized(1)
    least = None
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if sides.interacting(touching).is_empty():
            continue
        distance = pair.distance() * dbu
        least = distance if least is None else min(least, distance)
    return least


def measure(path):
    """Figures of both rules, and the names of the broken ones."""
    layout, top = read_top(path)
    figures, broken, unreached = {}, [], []
    worst, area = lu_b(layout, top)
    figures["lu_b_worst_um"] = worst
    figures["lu_b_nplus_um2"] = area
    figures["lu_b_margin_um"] = LU_B_UM - worst
    if worst > LU_B_UM:
        broken.append("LU.b")
    for rule in WIDE_RULES:
        least = wide_spacing(layout, top, rule)
        reach = rule.space_um + SEARCH_UM
        if least is None:
            unreached.append(rule.name)
        figures[f"{rule.name}_space_um"] = reach if least is None else least
        figures[f"{rule.name}_margin_um"] = (reach if least is None else least) - rule.space_um
        if least is not None and least < rule.space_um - 1e-9:
            broken.append(rule.name)
    return figures, broken, unreached


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m cavlume.kitrules LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        figures, broken, unreached = measure(argv[1])
    except ValueError as error:
        print(f"cavlume.kitrules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        rule = name.rsplit("_", 2)[0]
        note = f"  (no pair within {SEARCH_UM} um past the rule)" if rule in unreached else ""
        print(f"{name} = {value:.4g}{note}")
    if broken:
        print(f"broken: {' '.join(broken)}")
        return 1
    print("every measured rule holds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
