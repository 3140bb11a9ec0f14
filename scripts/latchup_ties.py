#!/usr/bin/env python3
"""LU.b on a drawn GDS: the farthest point of any N+ area outside an n-well from its nearest substrate tie."""

import argparse
import math
import sys

import klayout.db as db
import numpy as np

import kit_layers

LIMIT_UM = 20.0
STEP_UM = 0.05
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]


def areas(layout, cell, table=None):
    """(N+ areas in the substrate, substrate ties), in the terms of the kit's own deck."""
    number = kit_layers.layer_numbers(LAYERS, table)
    shapes = {name: kit_layers.region(layout, cell, number[name]) for name in LAYERS}
    substrate = shapes["Activ.drawing"] - shapes["NWell.drawing"] - shapes["PWell.block"]
    n_plus = substrate - shapes["pSD.drawing"] - shapes["nSD.block"]
    ties = substrate & shapes["pSD.drawing"]
    return n_plus.merged(), ties.merged()


def sample_points(polygon, step_dbu):
    """Every vertex of one N+ area, points along its edges, and a grid over its inside, in dbu."""
    hull = [(point.x, point.y) for point in polygon.each_point_hull()]
    points = [np.array(hull, dtype=float)]
    for (x1, y1), (x2, y2) in zip(hull, hull[1:] + hull[:1]):
        count = max(1, math.ceil(math.hypot(x2 - x1, y2 - y1) / step_dbu))
        fractions = np.arange(1, count) / count
        points.append(np.stack([x1 + fractions * (x2 - x1), y1 + fractions * (y2 - y1)], axis=1))

    # The trapezoids are convex, so a grid point lies inside one when it is on the inner side of every edge.
    for trapezoid in db.Region(polygon).decompose_trapezoids_to_region().each():
        corners = np.array([(point.x, point.y) for point in trapezoid.each_point_hull()], dtype=float)
        box = trapezoid.bbox()
        xs = np.arange(math.ceil(box.left / step_dbu), math.floor(box.right / step_dbu) + 1) * step_dbu
        ys = np.arange(math.ceil(box.bottom / step_dbu), math.floor(box.top / step_dbu) + 1) * step_dbu
        if not len(xs) or not len(ys):
            continue
        grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        inside = np.ones(len(grid), dtype=bool)
        for start, end in zip(corners, np.roll(corners, -1, axis=0)):
            along, offset = end - start, grid - start
            inside &= along[0] * offset[:, 1] - along[1] * offset[:, 0] <= 0
        points.append(grid[inside])
    return np.concatenate(points)


def tie_edges(ties):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(edges, dtype=float).reshape(-1, 4)


def edge_distances(points, edges):
    """Distance from every point to every edge, in dbu."""
    start, along = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length2 = np.maximum((along ** 2).sum(axis=1), 1e-12)
    offset = points[:, None, :] - start
    fraction = np.clip((offset * along).sum(axis=2) / length2, 0.0, 1.0)
    return np.sqrt(((offset - fraction[..., None] * along) ** 2).sum(axis=2))


def nearest_tie(points, edges, chunk=4096):
    """Distance from each point to the nearest tie edge, in dbu. N+ never lies inside a tie."""
    return np.concatenate([edge_distances(points[first:first + chunk], edges).min(axis=1)
                           for first in range(0, len(points), chunk)])


def near_edges(box, edges):
    """The tie edges that can be nearest to some point of the box."""
    # The distance to one edge is convex, so over the box it is largest at a corner. No point of the box
    # is farther from its nearest edge than the least of those largest values.
    corners = np.array([(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)], float)
    reach = edge_distances(corners, edges).max(axis=0).min()
    low, high = np.minimum(edges[:, :2], edges[:, 2:]), np.maximum(edges[:, :2], edges[:, 2:])
    gap_x = np.maximum(0.0, np.maximum(low[:, 0] - box.right, box.left - high[:, 0]))
    gap_y = np.maximum(0.0, np.maximum(low[:, 1] - box.top, box.bottom - high[:, 1]))
    return edges[np.hypot(gap_x, gap_y) <= reach]


def worst_distance(n_plus, ties, dbu, step_um=STEP_UM):
    """(worst distance in um, (x, y) in um) over every sampled point of every N+ area."""
    if n_plus.is_empty():
        raise kit_layers.CannotRun("the layout has no N+ area outside an n-well")
    edges = tie_edges(ties)
    worst, place = -1.0, None
    for polygon in n_plus.each():
        points = sample_points(polygon, step_um / dbu)
        if not len(edges):
            return math.inf, tuple(points[0] * dbu)
        distances = nearest_tie(points, near_edges(polygon.bbox(), edges))
        farthest = int(np.argmax(distances))
        if distances[farthest] > worst:
            worst, place = distances[farthest], points[farthest]
    return worst * dbu, tuple(place * dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file holds more than one")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="largest distance allowed, um")
    parser.add_argument("--step", type=float, default=STEP_UM, help="sampling pitch, um")
    parser.add_argument("--layers", help="the kit's layer table, if not the one under PDK_ROOT")
    options = parser.parse_args(argv)

    try:
        layout, cell = kit_layers.read_top(options.gds, options.top)
        n_plus, ties = areas(layout, cell, options.layers)
        distance, (x, y) = worst_distance(n_plus, ties, layout.dbu, options.step)
    except kit_layers.CannotRun as error:
        print(f"LU.b: cannot run: {error}", file=sys.stderr)
        return 2

    # A grid point may miss the true maximum by up to half a grid diagonal, so a figure that close
    # to the limit counts as a violation.
    slack = options.step / math.sqrt(2)
    print(f"LU.b {cell.name}: {n_plus.count()} N+ areas, {ties.count()} substrate ties")
    print(f"LU.b worst distance = {distance:.3f} um at ({x:.3f}, {y:.3f}), limit {options.limit:g} um, "
          f"sampled every {options.step:g} um")
    if distance + slack > options.limit:
        print(f"LU.b violated: N+ at ({x:.3f}, {y:.3f}) lies {distance:.3f} um from the nearest substrate tie")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
