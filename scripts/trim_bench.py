#!/usr/bin/env python3
"""Reference trim at 27 C and 1.2 V on the read slice, then both window edges on every bit at the corner."""

import sys

import slice as readslice
import stimulus

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TARGET_A = 10e-6
TRIM_STEP_C = 0.15e-15
TRIM_READS = 3
REPEAT_STEP_C = 0.05e-15
STRONG_V = 0.3
EXPECTED = [[1, 1, 0, 0], [0, 0, 1, 1], [0, 1, 1, 1], [1, 0, 0, 0]]


def phase(name, printed, vdd, temp):
    """Prints the supply and temperature of a phase as its run printed them, and fails if they are not the intended."""
    print(f"{name}_temp_c = {printed['phase_temp_c']:g}")
    print(f"{name}_vdd_v = {printed['phase_vdd_v']:g}")
    if abs(printed["phase_vdd_v"] - vdd) > 1e-6 or abs(printed["phase_temp_c"] - temp) > 1e-6:
        raise readslice.SliceError(f"the {name} phase ran at {printed}, not at {vdd} V and {temp} C")


def trim_charge(found, references):
    """Reference charge at which bit 0 trips at TARGET_A of its own current, from a staircase of reference charges.

    Bit 0 reads 1 while its cell outruns the reference and 0 once the reference has grown past it. Where the decision
    changes, the latch split places the flip between two steps; the reference slope then moves the flip from the cell
    current measured there to the target.
    """
    decisions = [read.decisions[0] for read in found]
    if decisions != sorted(decisions, reverse=True) or decisions[0] == decisions[-1]:
        raise readslice.SliceError(f"bit 0 reads {decisions} over the reference staircase, not ones then zeros")
    j = decisions.index(0) - 1
    first, second = found[j], found[j + 1]
    split_a, split_b = first.splits[0], second.splits[0]
    fraction = split_a / (split_a - split_b) if split_a >= 0 > split_b else 0.5
    flip = references[j] + fraction * (references[j + 1] - references[j])
    cell = first.cells[0] + fraction * (second.cells[0] - first.cells[0])
    slope = (second.reference - first.reference) / (references[j + 1] - references[j])
    if slope <= 0:
        raise readslice.SliceError("the reference current does not rise with its charge")
    return flip + (TARGET_A - cell) / slope, slope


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
    """Least time from the slowest latch resolving to the backstop, over the reads; the replica must win by this much."""
    if any(read.backstop is None for read in found):
        raise readslice.SliceError("the backstop never fired within a sense phase, so its margin is unknown")
    return min(read.backstop - read.resolved for read in found)


def main():
    folder, header, netlist, vdd, temp = readslice.environment()
    charges = stimulus.read_charges()
    erased, programmed, nominal = charges["q_slice_erased"], charges["q_slice_programmed"], charges["q_slice_reference"]
    strong = STRONG_V * charges["q_slice_per_volt"]

    # trim: bit 0's cell at the nominal reference charge, a staircase of reference charges
    references = [nominal + TRIM_STEP_C * (k - (TRIM_READS - 1) / 2) for k in range(TRIM_READS)]
    data = [[nominal] * TRIM_READS] + [[programmed] * TRIM_READS] * 3
    plan = readslice.schedule(data, nominal, nominal)
    plan["xref.fg"] = references
    staircase, _, printed = readslice.run(folder / "trim", header, netlist, plan, vdd, TRIM_TEMP, TRIM_VDD)
    phase("trim", printed, TRIM_VDD, TRIM_TEMP)
    trimmed, slope = trim_charge(staircase, references)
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
    print(f"edge_errors = {errors}")

    # the trim point again at the end, from bit 0's cell stepped around the target
    cell = sum(read.cells[0] for read in staircase) / len(staircase)
    cell_charge = nominal + (TARGET_A - cell) / slope
    steps = [cell_charge - REPEAT_STEP_C, cell_charge + REPEAT_STEP_C]
    data = [steps] + [[programmed] * 2] * 3
    found, _, printed = readslice.run(folder / "repeat", header, netlist, readslice.schedule(data, trimmed, trimmed),
                                      vdd, TRIM_TEMP, TRIM_VDD)
    phase("repeat", printed, TRIM_VDD, TRIM_TEMP)
    point, side = readslice.trip([(read.cells[0], read.decisions[0], read.splits[0]) for read in found])
    if point is None:
        raise readslice.SliceError(f"after trim, bit 0 trips {side} both repeat reads")
    print(f"trim_repeat_ua = {(point - TARGET_A) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except readslice.SliceError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        sys.exit(2)
