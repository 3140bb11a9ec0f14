#!/usr/bin/env python3
"""Reference trim at 27 C and 1.2 V on the read slice, then both window edges on every bit at the corner."""

import sys

import slice as readslice
import stimulus

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TARGET_A = 10e-6
REPEAT_STEP_C = 0.1e-15
STRONG_V = 0.3
EXPECTED = [[1, 1, 0, 0], [0, 0, 1, 1], [0, 1, 1, 1], [1, 0, 0, 0]]


def phase(name, printed, vdd, temp):
    """Prints the supply and temperature of a phase as its run printed them, and fails if they are not the intended."""
    print(f"{name}_temp_c = {printed['phase_temp_c']:g}")
    print(f"{name}_vdd_v = {printed['phase_vdd_v']:g}")
    if abs(printed["phase_vdd_v"] - vdd) > 1e-6 or abs(printed["phase_temp_c"] - temp) > 1e-6:
        raise readslice.SliceError(f"the {name} phase ran at {printed}, not at {vdd} V and {temp} C")


def trim_charge(nominal, trip, slope):
    """Reference charge at which bit 0 trips at TARGET_A of its own current.

    With the reference at the nominal charge, bit 0 trips at a cell current of trip. The trip follows the reference
    current, which rises with its charge at the slope that bit 0's own cell shows (the same device at the same bias).
    """
    if slope <= 0:
        raise readslice.SliceError("the cell current does not rise with its charge")
    return nominal + (TARGET_A - trip) / slope


def edge_check(found, expected):
    """Wrong decisions over the edge reads, and the least distance of any edge cell from the reference current (uA)."""
    if len(found) != len(expected):
        raise readslice.SliceError(f"{len(found)} edge reads for {len(expected)} expected words")
    errors, margins = 0, []
    for read, wanted in zip(found, expected):
        for bit in range(readslice.BITS):
            errors += read.decisions[bit] != wanted[bit]
            margins.append((read.cells[bit] - read.reference) * 1e6 * (1 if wanted[bit] else -1))
    return errors, min(margins)


def timer_margin(found):
    """Least time by which the replica's SAE leads the backstop over the reads, so the replica times every read."""
    if any(read.backstop is None for read in found):
        raise readslice.SliceError("the backstop never fired within a sense phase, so its margin is unknown")
    return min(read.backstop - read.strobe for read in found)


def slowest_decision(found):
    """Latest time, after CLK rose, at which a latch resolved."""
    return max(read.resolved - read.rise * 1e-9 for read in found)


def main():
    folder, header, netlist, vdd, temp = readslice.environment()
    charges = stimulus.read_charges()
    erased, programmed, nominal = charges["q_slice_erased"], charges["q_slice_programmed"], charges["q_slice_reference"]
    strong = STRONG_V * charges["q_slice_per_volt"]

    # trim: bit 0's trip found with the reference at its nominal charge, then the reference moved to 10 uA
    others = {bit: programmed for bit in range(1, readslice.BITS)}
    trips, _, _, points, printed = readslice.search_trips(folder / "trim", header, netlist, vdd, nominal, others, [0],
                                                          TRIM_TEMP, TRIM_VDD)
    for conditions in printed:
        phase("trim", conditions, TRIM_VDD, TRIM_TEMP)
    rise = readslice.slope(points[0])
    trimmed = trim_charge(nominal, trips[0], rise)
    print(f"trim_q_fc = {trimmed * 1e15:.5f}")

    # both edges on every bit at the corner, the replica trimmed with the reference
    words = [
        [erased, erased, programmed, programmed],
        [programmed, programmed, erased, erased],
        [programmed, erased + strong, erased + strong, erased + strong],
        [erased, programmed - strong, programmed - strong, programmed - strong],
    ]
    data = [[word[bit] for word in words] for bit in range(readslice.BITS)]
    found, _, printed = readslice.run(folder / "corner", header, netlist, readslice.schedule(data, trimmed, trimmed), vdd)
    phase("corner", printed, vdd, temp)
    errors, margin = edge_check(found, EXPECTED)
    print(f"margin_ua = {margin:.4f}")
    print(f"timer_margin_ns = {timer_margin(found) * 1e9:.4f}")
    print(f"decision_ns = {slowest_decision(found) * 1e9:.4f}")
    print(f"edge_errors = {errors}")

    # the trim point again at the end, bit 0's cell stepped either side of 10 uA
    nearest = min(points[0], key=lambda point: abs(point[1] - TARGET_A))
    cell_charge = nearest[0] + (TARGET_A - nearest[1]) / rise
    data = [[cell_charge - REPEAT_STEP_C, cell_charge + REPEAT_STEP_C]] + [[programmed] * 2] * 3
    found, _, printed = readslice.run(folder / "repeat", header, netlist, readslice.schedule(data, trimmed, trimmed),
                                      vdd, TRIM_TEMP, TRIM_VDD)
    phase("repeat", printed, TRIM_VDD, TRIM_TEMP)
    point, side = readslice.trip([(read.cells[0], read.decisions[0], read.splits[0]) for read in found])
    if point is None:
        raise readslice.SliceError(f"after trim, bit 0 trips {side} both repeat reads, 2 uA either side of the target")
    print(f"trim_repeat_ua = {(point - TARGET_A) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except readslice.SliceError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        sys.exit(2)
