#!/usr/bin/env python3
"""Spacing beside wide metal lines on a drawn GDS (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), as the worst margin."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

import kit_layers

# How far beyond the required space a pair is still measured, um
WINDOW_UM = 2.0


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    wider_than: float
    run_over: float
    space: float


RULES = [
    Rule("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22),
    Rule("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6),
    *(rule for n in range(2, 6) for rule in (
        Rule(f"M{n}.e", f"Metal{n}.drawing", 0.39, 1.0, 0.24),
        Rule(f"M{n}.f", f"Metal{n}.drawing", 10.0, 10.0, 0.6))),
    Rule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0),
]


@dataclass(frozen=True)
class Margin:
    rule: Rule
    space: float
    x: float
    y: float

    @property
    def margin(self):
        return self.space - self.rule.space


def wide_part(metal, width_dbu):
    """The part of the metal that lies in some line wider than the width."""
    return metal.sized(-width_dbu // 2).sized(width_dbu // 2) & metal


def margins(layout, cell, rule, table=None):
    """Every space that the rule governs within the window, closest first."""
    number = kit_layers.layer_numbers([rule.layer], table)[rule.layer]
    metal = kit_layers.region(layout, cell, number)
    dbu = layout.dbu
    wide = wide_part(metal, round(rule.wider_than / dbu))
    if wide.is_empty():
        return []

    # A parallel run is the length over which two edges face each other. The space check of the whole
    # layer also finds notches, and a pair counts where either edge runs along a wide line's side.
    reach = round((rule.space + WINDOW_UM) / dbu)
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, round(rule.run_over / dbu) + 1, None)
    sides = wide.edges()
    found = []
    for pair in pairs.each():
        if not any((db.Edges([edge]) & sides).length() for edge in (pair.first, pair.second)):
            continue
        centre = pair.bbox().center()
        found.append(Margin(rule, pair.distance() * dbu, centre.x * dbu, centre.y * dbu))
    return sorted(found, key=lambda item: item.margin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file holds more than one")
    parser.add_argument("--layers", help="the kit's layer table, if not the one under PDK_ROOT")
    options = parser.parse_args(argv)

    try:
        layout, cell = kit_layers.read_top(options.gds, options.top)
        found = [item for rule in RULES for item in margins(layout, cell, rule, options.layers)]
    except kit_layers.CannotRun as error:
        print(f"wide spacing: cannot run: {error}", file=sys.stderr)
        return 2

    for rule in RULES:
        own = [item for item in found if item.rule == rule]
        if own:
            print(f"{rule.name}: {len(own)} spaces measured, least {own[0].space:.3f} um "
                  f"(needs {rule.space:g} um) at ({own[0].x:.3f}, {own[0].y:.3f})")
    if not found:
        print(f"wide spacing {cell.name}: worst margin = none, no wide line has a neighbour "
              f"within {WINDOW_UM:g} um of its space")
        return 0
    worst = min(found, key=lambda item: item.margin)
    print(f"wide spacing {cell.name}: worst margin = {worst.margin:.3f} um, {worst.rule.name} "
          f"at ({worst.x:.3f}, {worst.y:.3f})")
    if worst.margin < 0:
        print(f"wide spacing violated: {worst.rule.name} space {worst.space:.3f} um, needs {worst.rule.space:g} um")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
