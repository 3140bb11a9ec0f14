#!/usr/bin/env python3
"""Offset of each latch on the read slice: a coarse staircase of cell charge, then a fine one around each trip."""

import sys

import slice as readslice
import stimulus

COARSE_STEP_C = 0.2e-15
COARSE_REACH = 3
FINE_READS = 3
EARLY, LATE = 0.7, 1.3


def balance(columns, found, bit, scale):
    """Cell current at which SN equals RSN at the strobe time scaled by scale from CLK rising, or None."""
    time, node, reference = readslice.need(columns, "time", f"sn{bit}", "rsn")
    points = []
    for read in found:
        when = (read.rise + readslice.EDGE_NS / 2) * 1e-9 + (read.strobe - (read.rise + readslice.EDGE_NS / 2) * 1e-9) * scale
        points.append((read.cells[bit], readslice.at(time, node, when) - readslice.at(time, reference, when)))
    points.sort()
    for (low, above), (high, below) in zip(points, points[1:]):
        if above >= 0 > below:
            return low + (high - low) * above / (above - below)
    return None


def main():
    folder, header, netlist, vdd, _ = readslice.environment()
    charges = stimulus.read_charges()
    center = charges["q_reference"]

    # coarse staircase, shared by every bit
    steps = [center + COARSE_STEP_C * k for k in range(-COARSE_REACH, COARSE_REACH + 1, 2)]
    coarse, coarse_columns = readslice.run(folder / "coarse", header, netlist,
                                           readslice.schedule([steps] * readslice.BITS, center, center), vdd)
    fine_charges = []
    for bit in range(readslice.BITS):
        points = sorted((read.cells[bit], read.decisions[bit], read.splits[bit], charge) for read, charge in zip(coarse, steps))
        decisions = [point[1] for point in points]
        if decisions[0] == 1 or decisions[-1] == 0:
            raise readslice.SliceError(f"bit {bit} decides {decisions} over the whole coarse staircase")
        upper = decisions.index(1)
        low, high = points[upper - 1][3], points[upper][3]
        split_low, split_high = points[upper - 1][2], points[upper][2]
        guess = low + (high - low) * -split_low / (split_high - split_low) if split_low < 0 <= split_high else (low + high) / 2
        width = (high - low) / 4
        fine_charges.append([guess + width * (k - (FINE_READS - 1) / 2) for k in range(FINE_READS)])

    # fine staircase, each bit around its own trip
    fine, _ = readslice.run(folder / "fine", header, netlist, readslice.schedule(fine_charges, center, center), vdd)
    figures, shifts = {}, []
    for bit in range(readslice.BITS):
        points = [(read.cells[bit], read.decisions[bit], read.splits[bit]) for read in coarse + fine]
        point, side = readslice.trip(points)
        if point is None:
            raise readslice.SliceError(f"bit {bit} trips {side} every read")
        reference = sum(read.reference for read in fine) / len(fine)
        figures[bit] = (point - reference) * 1e6
        nominal = balance(coarse_columns, coarse, bit, 1.0)
        for scale in (EARLY, LATE):
            moved = balance(coarse_columns, coarse, bit, scale)
            if nominal is None or moved is None:
                raise readslice.SliceError(f"bit {bit}: SN does not cross RSN over the staircase at {scale:g} of the strobe delay")
            shifts.append(abs(moved - nominal) * 1e6)

    worst = max(figures, key=lambda bit: abs(figures[bit]))
    for bit, value in figures.items():
        print(f"offset_b{bit}_ua = {value:.4f}")
    print(f"worst_bit = {worst}")
    print(f"offset_ua = {figures[worst]:.4f}")
    print(f"trip_shift_ua = {max(shifts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except readslice.SliceError as error:
        print(f"offset: error: {error}", file=sys.stderr)
        sys.exit(2)
