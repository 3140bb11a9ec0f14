#!/usr/bin/env python3
"""Offset of each latch on the read slice: its trip current less the reference current of the same sample."""

import sys

import slice as readslice
import stimulus

EARLY = 0.7


def balance(runs, bit, scale):
    """Cell current at which SN equals RSN at the strobe time scaled by scale from CLK rising, or None.

    runs pairs the waves of each run with its reads; the points of every run are taken together.
    """
    points = []
    for columns, found in runs:
        time, node, reference = readslice.need(columns, "time", f"sn{bit}", "rsn")
        for read in found:
            rise = (read.rise + readslice.EDGE_NS / 2) * 1e-9
            when = rise + (read.strobe - rise) * scale
            points.append((read.cells[bit], readslice.at(time, node, when) - readslice.at(time, reference, when)))
    points.sort()
    for (low, above), (high, below) in zip(points, points[1:]):
        if above >= 0 > below:
            return low + (high - low) * above / (above - below)
    return None


def trip_shift(runs):
    """Largest move of any bit's SN-RSN balance point, in uA, with the strobe 30% earlier.

    Only the earlier strobe can be read from SN and RSN: once SAE has risen, the resolving latch kicks SN through its
    copy. The precharge transient only decays after the nominal strobe, so the earlier strobe moves the trip most.
    """
    shifts = []
    for bit in range(readslice.BITS):
        nominal, moved = balance(runs, bit, 1.0), balance(runs, bit, EARLY)
        if nominal is None or moved is None:
            raise readslice.SliceError(f"bit {bit}: SN does not cross RSN over the staircase at the strobe or 30% before it")
        shifts.append(abs(moved - nominal) * 1e6)
    return max(shifts)


def main():
    folder, header, netlist, vdd, _ = readslice.environment()
    charges = stimulus.read_charges()
    center = charges["q_slice_reference"]

    session = readslice.Session(folder / "search", header, netlist, vdd, readslice.SEARCH_SLOTS)
    try:
        trips, reference, _ = readslice.search_trips(session, center, {})
        printed = session.finish()
    finally:
        session.close()
    if abs(printed["phase_vdd_v"] - vdd) > 1e-6:
        raise readslice.SliceError(f"the search ran at {printed['phase_vdd_v']} V, not at {vdd} V")
    figures = {bit: (point - reference) * 1e6 for bit, point in trips.items()}
    shift = trip_shift([(session.columns, session.found)])

    worst = max(figures, key=lambda bit: abs(figures[bit]))
    for bit, value in figures.items():
        print(f"offset_b{bit}_ua = {value:.4f}")
    print(f"worst_bit = {worst}")
    print(f"offset_ua = {figures[worst]:.4f}")
    print(f"trip_shift_ua = {shift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except readslice.SliceError as error:
        print(f"offset: error: {error}", file=sys.stderr)
        sys.exit(2)
