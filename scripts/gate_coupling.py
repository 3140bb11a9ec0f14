#!/usr/bin/env python3
"""Floating-gate to control-gate capacitance of the reference and replica cells against the data cells, as extracted."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_array  # noqa: E402

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")

# The yardstick is the mean of the data cells with data cells on every side (rows and columns 1 to 14), so no
# edge of the data block weighs on it.
INTERIOR = range(1, make_array.ROWS - 1)
REFERENCE = f"xref{make_array.SELECTED_ROW}"
REPLICA = f"xrep{make_array.SELECTED_ROW}"


class CouplingError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text.lower())
    if not match or match[2][:1] not in SCALE:
        raise CouplingError(f"not a capacitance: {text}")
    return float(match[1]) * SCALE[match[2][:1]]


def capacitors(text):
    """Summed capacitance between each pair of nets of a flat netlist, keyed by the pair in either order."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor line cut short: {line}")
        pair = frozenset(word.lower() for word in words[1:3])
        found[pair] = found.get(pair, 0.0) + farads(words[3])
    if not found:
        raise CouplingError("the netlist holds no capacitor")
    return found


def coupling(found, cell, gates):
    """Capacitance from the floating gate of cell to its own control-gate net, in fF."""
    pair = frozenset((f"{cell}_fg".lower(), gates[cell].lower()))
    if pair not in found:
        raise CouplingError(f"no capacitance between {cell}_fg and {gates[cell]}")
    return found[pair] * 1e15


def figures(text):
    found = capacitors(text)
    gates = make_array.control_gates()
    data = [coupling(found, f"xr{r}c{c}", gates) for r in INTERIOR for c in INTERIOR]
    yardstick = sum(data) / len(data)
    if yardstick <= 0:
        raise CouplingError("the data cells show no coupling to their control gates")
    reference = coupling(found, REFERENCE, gates)
    replica = coupling(found, REPLICA, gates)
    return {"data_coupling_ff": yardstick, "data_coupling_min_ff": min(data), "data_coupling_max_ff": max(data),
            "reference_coupling_ff": reference, "replica_coupling_ff": replica,
            "coupling_error_pct": (reference / yardstick - 1) * 100,
            "replica_coupling_error_pct": (replica / yardstick - 1) * 100}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not netlist or not Path(netlist).is_file():
        raise CouplingError(f"no extracted netlist at '{netlist}'")
    for name, number in figures(Path(netlist).read_text()).items():
        print(f"{name} = {number:.5g}")


if __name__ == "__main__":
    try:
        main()
    except CouplingError as error:
        sys.exit(f"gate_coupling: {error}")
