#!/usr/bin/env python3
"""Reference trim at 27 C and 1.2 V on the read slice, then both window edges on every bit at the corner.

The earliest strobe is judged on the corner's edge reads. Before SAE both latch nodes sit at VSS, where each pMOS copy
(twice the load) is saturated, so the latch sees the difference of the two copies' drain currents, which the run saves
from the kit's PSP instances. Halved, that difference is referred to cell current. An edge bit is ready from the first
time after CLK rises (CLK at half the supply) from which the difference stays at least READY_A on the side of the
expected decision up to SAE; a bit still short of it at SAE counts as ready only at the end of the sense phase. A read's
lead is SAE less the time at which its slowest edge bit is ready, and the figure is the least lead over the reads.
"""

import sys

import numpy as np

import slice as readslice
import stimulus

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TARGET_A = 10e-6
REPEAT_STEP_C = 0.1e-15
STRONG_V = 0.3
READY_A = 3e-6
TRIM_SLOTS = len(readslice.COARSE_STEPS) + len(readslice.WIDE_STEPS) + 2 * (1 + 2 + 2)

# Corner words, bit 0 first: E and P are the erased and programmed edges, E+ and P- lie STRONG_V beyond them.
# A latch that decides 0 swings its reference copy's drain to VDD, and the copy's Cgd kicks the shared RSN up, which
# lowers every reference copy's current and pulls each latch towards 1; a latch that decides 1 leaves RSN alone.
# So zeros are adverse for a programmed edge bit, and for an erased edge bit the adverse case is a word of ones, which
# gives it no such help. Each edge is therefore read on all four bits after four zeros or four ones and beside three.
WORDS = [
    ("E", "E", "P", "P"),
    ("P", "P", "E", "E"),
    ("P", "E+", "E+", "E+"),
    ("E", "P-", "P-", "P-"),
    ("P-", "P-", "P-", "P-"),
    ("P", "P", "P", "P"),
    ("E+", "E+", "E+", "E+"),
    ("E", "E", "E", "E"),
]
EXPECTED = [[int(kind.startswith("E")) for kind in word] for word in WORDS]
EDGES = [[kind in ("E", "P") for kind in word] for word in WORDS]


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


def second_trim(nominal, first, trip, moved, slope):
    """Reference charge of the second trim step, by the secant through the two trips that bit 0 showed.

    bit 0 tripped at trip with the reference at nominal and at moved with it at first. The latch's own gain makes the
    trip follow the reference current by a little more or less than one to one, which the secant measures; a first
    step too short to measure it, or a secant that does not rise, falls back to the cell's slope.
    """
    move = first - nominal
    if abs(move) >= readslice.STEP_C / 2 and (moved - trip) / move > 0:
        return first + (TARGET_A - moved) * move / (moved - trip)
    return trim_charge(first, moved, slope)


def trip_near(session, cell_charge, reference):
    """Bit 0's trip with the reference and replica at reference: an idle cycle while RSN settles, then bit 0 read
    REPEAT_STEP_C either side of cell_charge, and twice more beyond them on the side where its trip lies if needed."""
    reads = [cell_charge - REPEAT_STEP_C, cell_charge + REPEAT_STEP_C]
    session.rest({"xref.fg": reference, "xrep.fg": reference, "xd0.fg": reads[0]})
    found = session.read({"xd0.fg": reads})
    points = [(read.cells[0], read.decisions[0], read.splits[0]) for read in found]
    if len({decision for _, decision, _ in points}) == 1:
        sign = 1 if points[0][1] == 0 else -1
        further = [cell_charge + sign * 3 * REPEAT_STEP_C, cell_charge + sign * 5 * REPEAT_STEP_C]
        found = session.read({"xd0.fg": further})
        points += [(read.cells[0], read.decisions[0], read.splits[0]) for read in found]
    point, side = readslice.trip(points)
    if point is None:
        raise readslice.SliceError(f"bit 0 trips {side} every read within 0.5 fC of its 10 uA charge")
    return point


def corner_charges(charges):
    """Charge of each bit's cell in each corner word, as data[bit][read]."""
    strong = STRONG_V * charges["q_slice_per_volt"]
    erased, programmed = charges["q_slice_erased"], charges["q_slice_programmed"]
    value = {"E": erased, "E+": erased + strong, "P": programmed, "P-": programmed - strong}
    return [[value[word[bit]] for word in WORDS] for bit in range(readslice.BITS)]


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


def ready_time(time, difference, start, strobe, side, limit=READY_A):
    """First time in [start, strobe] from which side * difference stays at or beyond limit up to strobe, or None."""
    inside = (time > start) & (time < strobe)
    times = np.concatenate(([start], time[inside], [strobe]))
    values = side * np.interp(times, time, difference)
    if values[-1] < limit:
        return None
    short = np.nonzero(values < limit)[0]
    if not len(short):
        return start
    k = short[-1]
    return times[k] + (limit - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])


def strobe_lead(columns, found, expected, edges, vdd):
    """Least time (s) by which SAE follows the moment at which every edge bit of its read is ready.

    Reads whose bits all lie beyond the edges are not judged.
    """
    if not len(found) == len(expected) == len(edges):
        raise readslice.SliceError(f"{len(found)} reads for {len(expected)} words and {len(edges)} edge masks")
    time, clk = readslice.need(columns, "time", "clk")
    leads = []
    for read, wanted, edge in zip(found, expected, edges):
        start, stop = read.rise * 1e-9, (read.rise + readslice.PERIOD_NS / 2) * 1e-9
        rise = readslice.crossing(time, clk, vdd / 2, start, stop)
        if rise is None or not rise < read.strobe < stop:
            raise readslice.SliceError(f"no CLK rise before SAE in the read at {read.rise:.1f} ns")
        latest = None
        for bit in range(readslice.BITS):
            if not edge[bit]:
                continue
            cell, reference = readslice.need(columns, f"cellcopy{bit}", f"refcopy{bit}")
            ready = ready_time(time, (cell - reference) / 2, rise, read.strobe, 1 if wanted[bit] else -1)
            ready = stop if ready is None else ready
            latest = ready if latest is None else max(latest, ready)
        if latest is not None:
            leads.append(read.strobe - latest)
    if not leads:
        raise readslice.SliceError("no read holds an edge bit")
    return min(leads)


def main():
    folder, header, netlist, vdd, temp = readslice.environment()
    charges = stimulus.read_charges()
    programmed, nominal = charges["q_slice_programmed"], charges["q_slice_reference"]

    # trim in one run at 27 C: bit 0's trip with the reference at its nominal charge, the reference and replica
    # moved to where bit 0 should trip at 10 uA, bit 0's trip there, a second step by the secant, and bit 0 read
    # either side of 10 uA once more; each move of the reference is followed by an idle cycle while RSN settles
    session = readslice.Session(folder / "trim", header, netlist, vdd, TRIM_SLOTS, TRIM_TEMP, TRIM_VDD)
    try:
        others = {bit: programmed for bit in range(1, readslice.BITS)}
        trips, _, points = readslice.search_trips(session, nominal, others, [0], fine=False)
        rise = readslice.slope(points[0])
        first = trim_charge(nominal, trips[0], rise)
        nearest = min(points[0], key=lambda point: abs(point[1] - TARGET_A))
        cell_charge = nearest[0] + (TARGET_A - nearest[1]) / rise
        moved = trip_near(session, cell_charge, first)
        trimmed = second_trim(nominal, first, trips[0], moved, rise)
        point = trip_near(session, cell_charge, trimmed)
        printed = session.finish()
    finally:
        session.close()
    phase("trim", printed, TRIM_VDD, TRIM_TEMP)
    print(f"trim_q_fc = {trimmed * 1e15:.5f}")
    print(f"trim_first_ua = {(moved - TARGET_A) * 1e6:.4f}")
    print(f"trim_repeat_ua = {(point - TARGET_A) * 1e6:.4f}")

    # the corner words, the replica trimmed with the reference
    plan = readslice.schedule(corner_charges(charges), trimmed, trimmed)
    found, columns, printed = readslice.run(folder / "corner", header, netlist, plan, vdd, copies=True)
    phase("corner", printed, vdd, temp)
    errors, margin = edge_check(found, EXPECTED)
    print(f"margin_ua = {margin:.4f}")
    print(f"timer_margin_ns = {timer_margin(found) * 1e9:.4f}")
    print(f"decision_ns = {slowest_decision(found) * 1e9:.4f}")
    print(f"strobe_lead_ns = {strobe_lead(columns, found, EXPECTED, EDGES, vdd) * 1e9:.4f}")
    print(f"edge_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except readslice.SliceError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        sys.exit(2)
