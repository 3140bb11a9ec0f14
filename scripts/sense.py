#!/usr/bin/env python3
"""Trip currents and offsets of the sense amplifiers from a transient of the read slice."""

import argparse
import sys
from pathlib import Path

import numpy as np

BITS = 4
EARLY, LATE = 0.7, 1.3


class SenseError(Exception):
    pass


def load(path):
    """{short name: column} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise SenseError(f"{path}: {error}") from None
    names = lines[0].split() if lines else []
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SenseError(f"{path}: a field is not a number") from None
    if len(names) < 2 or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise SenseError(f"{path}: no table of {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise SenseError(f"{path}: time runs backwards or a value is not finite")
    columns = {}
    for name, column in zip(names, data.T):
        short = name.lower()
        for wrapper in ("v(", "i("):
            if short.startswith(wrapper) and short.endswith(")"):
                short = short[2:-1]
        columns[short.split(".")[-1]] = column
    return columns


def need(columns, *names):
    if missing := [name for name in names if name not in columns]:
        raise SenseError(f"the waves have no {', '.join(missing)}")
    return [columns[name] for name in names]


def crossings(time, signal, level, rising):
    above = signal > level
    found = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return [time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]) for i in found]


def at(time, signal, when):
    return float(np.interp(when, time, signal))


def reads(columns, vdd):
    """[(rise, sae, fall)] of every complete sense phase."""
    time, clk, sae = need(columns, "time", "clk", "sae")
    rises, falls = crossings(time, clk, vdd / 2, True), crossings(time, clk, vdd / 2, False)
    found = []
    for rise in rises:
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            continue
        enable = next((t for t in crossings(time, sae, vdd / 2, True) if rise < t < fall), None)
        if enable is None:
            raise SenseError(f"SAE never rose in the read at {rise * 1e9:.2f} ns")
        found.append((rise, enable, fall))
    if len(found) < 2:
        raise SenseError("fewer than two complete reads")
    return found


def balance(samples, columns, bit, delay_scale=1.0):
    """Cell current at which SN equals RSN at the strobe time scaled by delay_scale, or None."""
    time, node, reference = need(columns, "time", f"sn{bit}", "rsn")
    points = []
    for current, _, rise, strobe in sorted(samples):
        when = rise + (strobe - rise) * delay_scale
        points.append((current, at(time, node, when) - at(time, reference, when)))
    for (low, above), (high, below) in zip(points, points[1:]):
        if above >= 0 > below:
            return low + (high - low) * above / (above - below)
    return None


def trip(samples, columns, bit):
    """Trip current of one latch from [(current, decision, rise, strobe)].

    The decisions bracket the trip, and the balance of SN against RSN at the strobe places it inside.
    """
    ordered = sorted(samples)
    decisions = [decision for _, decision, _, _ in ordered]
    if decisions != sorted(decisions) or decisions[0] == decisions[-1]:
        raise SenseError(f"bit {bit}: the decisions {decisions} do not change once with the cell current")
    upper = decisions.index(1)
    low, high = ordered[upper - 1][0], ordered[upper][0]
    point = balance(samples, columns, bit)
    return (low + high) / 2 if point is None else min(max(point, low), high)


def offset(columns, vdd):
    time = need(columns, "time")[0]
    cycles = reads(columns, vdd)
    reference = need(columns, "vslref")[0]
    figures, shifts = {}, []
    for bit in range(BITS):
        current, output = need(columns, f"vsl{bit}", f"q{bit}")
        samples = []
        for rise, sae, fall in cycles:
            level = at(time, output, fall)
            if abs(level - vdd / 2) < 0.2 * vdd:
                raise SenseError(f"Q{bit} is unresolved at {fall * 1e9:.2f} ns")
            samples.append((at(time, current, sae), int(level > vdd / 2), rise, sae))
        point = trip(samples, columns, bit)
        strobes = [sae for _, _, _, sae in samples]
        ref = float(np.mean([at(time, reference, sae) for sae in strobes]))
        figures[bit] = (point - ref) * 1e6
        nominal = balance(samples, columns, bit)
        for scale in (EARLY, LATE):
            moved = balance(samples, columns, bit, scale)
            if nominal is None or moved is None:
                raise SenseError(f"bit {bit}: SN does not cross RSN over the staircase at {scale:g} of the strobe delay")
            shifts.append(abs(moved - nominal) * 1e6)
    worst = max(figures, key=lambda bit: abs(figures[bit]))
    for bit, value in figures.items():
        print(f"offset_b{bit}_ua = {value:.4f}")
    print(f"worst_bit = {worst}")
    print(f"offset_ua = {figures[worst]:.4f}")
    print(f"trip_shift_ua = {max(shifts):.4f}")


def read_plan(path):
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
        steps = int(next(words[1] for words in lines if words[0] == "steps"))
        references = [float(words[1]) for words in lines if words[0] == "reference"]
    except (OSError, StopIteration, ValueError, IndexError):
        raise SenseError(f"{path}: not a trim plan") from None
    if steps < 2 or len(references) != steps or references != sorted(references):
        raise SenseError(f"{path}: {steps} steps but {len(references)} rising reference charges")
    return references


def samples_of(columns, vdd, cycles, bit):
    """[(cell current, decision, SN - RSN at the strobe, reference current)] of one bit, read by read."""
    time, current, output, node, reference, ref_current = need(columns, "time", f"vsl{bit}", f"q{bit}", f"sn{bit}", "rsn", "vslref")
    found = []
    for rise, sae, fall in cycles:
        level = at(time, output, fall)
        decision = None if abs(level - vdd / 2) < 0.2 * vdd else int(level > vdd / 2)
        found.append((at(time, current, sae), decision, at(time, node, sae) - at(time, reference, sae),
                      at(time, ref_current, sae)))
    return found


def trimmed_charge(columns, vdd, references, target=10e-6):
    """Reference charge at which bit 0 trips at the target cell current."""
    cycles = reads(columns, vdd)
    if len(cycles) < len(references):
        raise SenseError(f"{len(cycles)} reads, fewer than the {len(references)} trim steps")
    samples = samples_of(columns, vdd, cycles[:len(references)], 0)
    decisions = [decision for _, decision, _, _ in samples]
    if None in decisions or decisions != sorted(decisions, reverse=True) or decisions[0] == decisions[-1]:
        raise SenseError(f"bit 0 reads {decisions} over the trim steps, not ones then zeros")
    j = decisions.index(0) - 1
    (cell_a, _, diff_a, ref_a), (cell_b, _, diff_b, ref_b) = samples[j], samples[j + 1]
    fraction = diff_a / (diff_a - diff_b) if diff_a <= 0 <= diff_b and diff_a != diff_b else 0.5
    flip = references[j] + fraction * (references[j + 1] - references[j])
    cell = cell_a + fraction * (cell_b - cell_a)
    slope = (ref_b - ref_a) / (references[j + 1] - references[j])
    if slope <= 0:
        raise SenseError("the reference current does not rise with its charge")
    return flip + (target - cell) / slope


def trim(folder, vdd, plan):
    folder = Path(folder)
    references = read_plan(plan)
    trimmed = trimmed_charge(load(folder / "trim.txt"), 1.2, references)
    repeated = trimmed_charge(load(folder / "repeat.txt"), 1.2, references)
    try:
        used = [float(line.split("=")[1]) for line in (folder / "run.log").read_text().split("\n")
                if line.strip().startswith("trim_used_fc")]
    except (OSError, ValueError, IndexError):
        raise SenseError(f"{folder / 'run.log'}: no trim_used_fc line") from None
    if len(used) != 1 or abs(used[0] - trimmed * 1e15) > 0.005:
        raise SenseError(f"the run trimmed to {used} fC, but its waves give {trimmed * 1e15:.4f} fC")

    columns = load(folder / "corner.txt")
    cycles = reads(columns, vdd)
    if len(cycles) < 2:
        raise SenseError(f"{len(cycles)} reads at the corner, not 2")
    errors, margins = 0, []
    for bit in range(BITS):
        erased, programmed = samples_of(columns, vdd, cycles[:2], bit)
        errors += (erased[1] != 1) + (programmed[1] != 0)
        margins += [(erased[0] - erased[3]) * 1e6, (programmed[3] - programmed[0]) * 1e6]
    print(f"trim_q_fc = {trimmed * 1e15:.5f}")
    print(f"trim_repeat_fc = {(repeated - trimmed) * 1e15:.5f}")
    print(f"margin_ua = {min(margins):.4f}")
    print(f"edge_errors = {errors}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["offset", "trim"])
    parser.add_argument("waves", help="the waves of an offset run, or the folder of a trim run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--plan", help="the trim plan written with the stimulus")
    args = parser.parse_args()
    try:
        if args.what == "offset":
            offset(load(args.waves), args.vdd)
        else:
            trim(args.waves, args.vdd, args.plan or "build/stimulus/trim.plan")
    except SenseError as error:
        print(f"sense: error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
