"""Layer numbers from the kit's KLayout layer table, and a checked read of one GDS."""

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class CannotRun(Exception):
    pass


def layer_table(path=None):
    """{'Activ.drawing': (1, 0), ...} as the kit's layer properties file gives them."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CannotRun("PDK_ROOT is not set, so the kit's layer table cannot be found")
        path = Path(root) / LAYER_TABLE
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"the kit's layer table {path} does not exist")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CannotRun(f"the kit's layer table {path} cannot be read: {error}") from error

    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, _, datatype = source.split("@")[0].strip().partition("/")
        if layer.isdigit() and datatype.isdigit():
            layers[name.strip()] = (int(layer), int(datatype))
    return layers


def layer_numbers(names, path=None):
    table = layer_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise CannotRun(f"the kit's layer table has no {', '.join(missing)}")
    return {name: table[name] for name in names}


def read_top(path, top=None):
    """The layout in path and its top cell (the only one, or the one named)."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} is not a readable layout: {error}") from error
    if top:
        if not layout.has_cell(top):
            raise CannotRun(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CannotRun(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def region(layout, cell, number):
    """Every shape of one layer under cell, flattened and merged."""
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
