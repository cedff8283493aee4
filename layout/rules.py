#!/usr/bin/env python3
import argparse
import math
import os
import sys
from collections import namedtuple

import klayout.db as db
import numpy as np

Layer = namedtuple("Layer", "name layer datatype")
WideRule = namedtuple("WideRule", "rule label width run space")

# KIT LAYERS
# Activ without pSD is N+, and nSD.block takes the N+ implant away. nSD.drawing
# plays no part in either, so it is not read.
ACTIV = Layer("Activ", 1, 0)
PSD = Layer("pSD", 14, 0)
NSD_BLOCK = Layer("nSD.block", 7, 21)
NWELL = Layer("NWell", 31, 0)
PWELL_BLOCK = Layer("PWell.block", 46, 21)

METAL1 = Layer("Metal1", 8, 0)
METAL2 = Layer("Metal2", 10, 0)
METAL3 = Layer("Metal3", 30, 0)
METAL4 = Layer("Metal4", 50, 0)
METAL5 = Layer("Metal5", 67, 0)
TOPMETAL1 = Layer("TopMetal1", 126, 0)
TOPMETAL2 = Layer("TopMetal2", 134, 0)

# LU.B
LUB_LIMIT_UM = 20.0
LUB_TOLERANCE_UM = 0.0005
DISTANCE_BATCH = 1_000_000  # point-edge pairs per numpy step

# WIDE-LINE SPACE
# Widths are "wider than", runs are "more than", spaces are minima (SG13G2
# Layout Rules, sections 5.16, 5.17 and 5.25).
WIDE_RULES = {METAL1: [WideRule("M1.e", "wide", 0.3, 1.0, 0.22), WideRule("M1.f", "very_wide", 10.0, 10.0, 0.6)]}
for number, metal in enumerate((METAL2, METAL3, METAL4, METAL5), start=2):
    WIDE_RULES[metal] = [WideRule(f"M{number}.e", "wide", 0.39, 1.0, 0.24),
                         WideRule(f"M{number}.f", "very_wide", 10.0, 10.0, 0.6)]
WIDE_RULES[TOPMETAL2] = [WideRule("TM2.bR", "wide", 5.0, 50.0, 5.0)]
SEARCH_FACTOR = 3  # spaces up to this many times the rule are reported


class RuleError(Exception):
    pass


# READING AND PRINTING

def open_cell(path, name):
    if not os.path.isfile(path):
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}")
    if name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, give --cell")
        return layout, layout.cell(tops[0])
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path} has no cell {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def say(text):
    print(text)


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def described(layers):
    return ", ".join(f"{layer.name} {layer.layer}/{layer.datatype}" for layer in layers)


# GEOMETRY

def convex_pieces(shapes, dbu):
    """Trapezoids of every merged polygon as (n, 4, 2) corners in um, and the polygon each came from."""
    pieces = []
    owners = []
    for owner, polygon in enumerate(shapes.each()):
        for piece in polygon.decompose_trapezoids():
            corners = [(point.x * dbu, point.y * dbu) for point in piece.each_point()]
            while len(corners) < 4:
                corners.append(corners[-1])
            pieces.append(corners)
            owners.append(owner)
    return np.reshape(np.array(pieces, dtype=float), (-1, 4, 2)), np.array(owners, dtype=int)


def distance_to(points, pieces):
    """Euclidean distance from each point to the nearest edge of the pieces.

    N+ Activ and the ptaps never overlap, so no point lies inside a piece and
    the edges alone give the distance.
    """
    result = np.full(len(points), np.inf)
    if len(pieces) == 0 or len(points) == 0:
        return result
    start = pieces[None]
    along = np.roll(pieces, -1, axis=1)[None] - start
    length2 = np.sum(along * along, axis=-1)
    length2 = np.where(length2 > 0, length2, 1.0)
    batch = max(1, DISTANCE_BATCH // (4 * len(pieces)))
    for first in range(0, len(points), batch):
        point = points[first:first + batch, None, None, :]
        offset = point - start
        t = np.clip(np.sum(offset * along, axis=-1) / length2, 0.0, 1.0)
        gap = offset - t[..., None] * along
        result[first:first + batch] = np.sqrt(np.min(np.sum(gap * gap, axis=-1), axis=(-2, -1)))
    return result


def split(pieces):
    """Each convex quadrilateral into four along its bimedians."""
    c0, c1, c2, c3 = (pieces[:, k] for k in range(4))
    m01, m12, m23, m30 = (c0 + c1) / 2, (c1 + c2) / 2, (c2 + c3) / 2, (c3 + c0) / 2
    centre = pieces.mean(axis=1)
    quarters = [(c0, m01, centre, m30), (m01, c1, m12, centre), (centre, m12, c2, m23), (m30, centre, m23, c3)]
    return np.stack([np.stack(quarter, axis=1) for quarter in quarters], axis=1).reshape(-1, 4, 2)


def farthest(areas, owners, count, ties, limit, tolerance):
    """Largest distance to the ties over each owner's area, with the farthest point found.

    Branch and bound on the pieces: the distance is 1-Lipschitz, so no point of a
    piece lies farther than its centre's distance plus the centre's reach to a corner.
    """
    best = np.zeros(count)
    worst = (-1.0, (math.nan, math.nan))

    def record(points, distance, owner):
        nonlocal worst
        np.maximum.at(best, owner, distance)
        if len(distance) and distance.max() > worst[0]:
            index = int(np.argmax(distance))
            worst = (float(distance[index]), tuple(points[index]))

    corners = areas.reshape(-1, 2)
    record(corners, distance_to(corners, ties), np.repeat(owners, 4))

    pieces = areas
    while len(pieces):
        centres = pieces.mean(axis=1)
        distance = distance_to(centres, ties)
        record(centres, distance, owners)
        bound = distance + np.max(np.linalg.norm(pieces - centres[:, None], axis=-1), axis=1)
        raises_worst = bound > worst[0] + tolerance
        may_fail = (bound > limit) & (best[owners] <= limit)
        keep = (bound > best[owners] + tolerance) & (raises_worst | may_fail)
        pieces = split(pieces[keep])
        owners = np.repeat(owners[keep], 4)
    return best, worst


# LU.B

def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    n_active = activ - psd - region(layout, cell, NSD_BLOCK) - outside
    ties = (activ & psd) - outside

    say(f"LU.b on {described([ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK])}: "
                f"N+ Activ in the substrate within {LUB_LIMIT_UM:g} um of a ptap")
    shapes = n_active.count()
    figure("lub_n_active_shapes", shapes)
    figure("lub_ties", ties.count())
    if shapes == 0:
        raise RuleError("no N+ Activ outside NWell, so LU.b has nothing to measure")

    areas, owners = convex_pieces(n_active, dbu)
    if ties.is_empty():
        say("no ptap (P+ Activ outside NWell) in the cell")
        figure("lub_max_distance_um", math.inf)
        figure("lub_violations", shapes)
        return False

    tie_pieces, _ = convex_pieces(ties, dbu)
    best, (distance, point) = farthest(areas, owners, shapes, tie_pieces, LUB_LIMIT_UM, LUB_TOLERANCE_UM)
    violations = int(np.count_nonzero(best > LUB_LIMIT_UM))
    figure("lub_max_distance_um", round(distance, 4))
    figure("lub_farthest_x_um", round(point[0], 4))
    figure("lub_farthest_y_um", round(point[1], 4))
    figure("lub_violations", violations)
    return violations == 0


# WIDE-LINE SPACE

def wide_space(metal, rule, dbu):
    """Wide lines, smallest space beside them and merged violation markers."""
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None, 0

    # Shielding stays off because the wide lines are also part of the first
    # input, and their own edges would hide every gap between two wide lines.
    def pairs(space):
        return metal.separation_check(wide, round(space / dbu), metrics=db.Region.Euclidian,
                                      min_projection=round(rule.run / dbu) + 1, shielded=False)

    violating = pairs(rule.space)
    found = [pair.distance() for pair in pairs(SEARCH_FACTOR * rule.space).each()]
    smallest = min(found) * dbu if found else None
    return wide.count(), smallest, violating.polygons().merged().count()


def metal_spaces(layout, cell):
    dbu = layout.dbu
    say(f"wide-line space on {described(WIDE_RULES)}; "
                f"{described([TOPMETAL1])} has no wide-line space rule and is not measured")
    holds = True
    measured = 0
    for metal, rules in WIDE_RULES.items():
        shapes = region(layout, cell, metal)
        key = metal.name.lower()
        figure(f"{key}_shapes", shapes.count())
        measured += shapes.count()
        for rule in rules:
            lines, smallest, violations = wide_space(shapes, rule, dbu)
            name = f"{key}_{rule.label}"
            figure(f"{name}_lines", lines)
            if lines == 0:
                say(f"{rule.rule}: no {metal.name} line is wider than {rule.width:g} um")
            elif smallest is None:
                say(f"{rule.rule}: no space beside a {metal.name} line wider than {rule.width:g} um "
                            f"is below {SEARCH_FACTOR * rule.space:g} um over a run above {rule.run:g} um")
            else:
                figure(f"{name}_space_min_um", round(smallest, 4))
            figure(f"{name}_space_violations", violations)
            holds = holds and violations == 0
    if measured == 0:
        raise RuleError("no shapes on any measured metal layer, so the wide-line space has nothing to measure")
    return holds


def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--rule", choices=("all", "lub", "wide"), default="all")
    options = parser.parse_args(argv[1:])

    try:
        layout, cell = open_cell(options.gds, options.cell)
        say(f"cell {cell.name} of {options.gds}, database unit {layout.dbu:g} um")
        holds = True
        if options.rule in ("all", "lub"):
            holds = latchup(layout, cell) and holds
        if options.rule in ("all", "wide"):
            holds = metal_spaces(layout, cell) and holds
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    say("rules hold" if holds else "rules fail")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
