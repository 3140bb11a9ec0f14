#!/usr/bin/env python3
"""Offset of each latch on the read slice, from a staircase of cell charge across the trips."""

import sys

import slice as readslice
import stimulus

STEP_C = 0.1e-15
STEPS = (-3, -1, 1, 3)
WIDE_STEPS = (-9, -5, 5, 9)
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


def offsets(reads):
    """Each bit's trip current less the mean reference current at the strobe, in uA."""
    figures = {}
    reference = sum(read.reference for read in reads) / len(reads)
    for bit in range(readslice.BITS):
        point, side = readslice.trip([(read.cells[bit], read.decisions[bit], read.splits[bit]) for read in reads])
        if point is None:
            raise readslice.SliceError(f"bit {bit} trips {side} every read")
        figures[bit] = (point - reference) * 1e6
    return figures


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

    # One staircase shared by every bit; the latch split interpolates inside the bracket to about 0.1 uA.
    # A bit that decides alike throughout gets a wider staircase in a second run.
    steps = [center + STEP_C * k for k in STEPS]
    found, columns, _ = readslice.run(folder / "staircase", header, netlist,
                                      readslice.schedule([steps] * readslice.BITS, center, center), vdd)
    runs = [(columns, found)]
    if any(len({read.decisions[bit] for read in found}) == 1 for bit in range(readslice.BITS)):
        wide = [center + STEP_C * k for k in WIDE_STEPS]
        more, more_columns, _ = readslice.run(folder / "wide", header, netlist,
                                              readslice.schedule([wide] * readslice.BITS, center, center), vdd)
        runs.append((more_columns, more))
        found = found + more
    figures = offsets(found)
    shift = trip_shift(runs)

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
