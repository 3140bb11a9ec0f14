#!/usr/bin/env python3
"""Runs of the read slice for the offset and trim benches, and the reads found in their waves."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BITS = 4
PERIOD_NS = 20.0
EDGE_NS = 0.1
PD_FALL_NS = 20.0
WAKE_NS = 300.0
CHARGE_NS = 10.0
STEP_NS = 3.0
MAX_STEP_NS = 2
LATCH_LEVEL = 0.2
GATES = [f"xd{bit}.fg" for bit in range(BITS)] + ["xref.fg", "xrep.fg"]
WAVES = (["v(clk)", "v(xslice.xcolumns.sae)", "v(xslice.xcolumns.xtimer.late)", "v(vdd)"]
         + [f"v(xslice.xcolumns.one{bit})" for bit in range(BITS)]
         + [f"v(xslice.xcolumns.zero{bit})" for bit in range(BITS)]
         + [f"v(q{bit})" for bit in range(BITS)]
         + [f"v(xslice.xcolumns.sn{bit})" for bit in range(BITS)] + ["v(xslice.xcolumns.rsn)"]
         + [f"i(vsl{bit})" for bit in range(BITS)] + ["i(vslref)"])


class SliceError(Exception):
    pass


@dataclass
class Read:
    """One sense phase: each bit's decision, its cell current and the reference current at SAE, and the latch split.

    Times are in seconds: the strobe (SAE at half the supply), the slowest latch resolved (its nodes half the supply
    apart) and the backstop (the delay node at half the supply, None if it never gets there in the phase).
    """
    rise: float
    strobe: float
    decisions: list
    cells: list
    reference: float
    splits: list
    resolved: float = 0.0
    backstop: float = None


# Signoff environment

def environment():
    """Folder, header, cell netlist, supply and temperature of this corner and sample, as signoff sets them."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise SliceError(f"the signoff environment lacks {error}") from None
    except ValueError as error:
        raise SliceError(f"the signoff environment holds a bad number: {error}") from None


def schedule(data, reference, replica):
    """Charges of every gate over the reads: data[bit] for each data cell, one charge each for reference and replica."""
    count = len(data[0])
    plan = {f"xd{bit}.fg": list(data[bit]) for bit in range(BITS)}
    plan["xref.fg"] = [reference] * count
    plan["xrep.fg"] = [replica] * count
    return plan


def conditions(log):
    """Supply and temperature that the run printed of itself: {'phase_vdd_v': ..., 'phase_temp_c': ...}."""
    found = {}
    for line in log.split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in ("phase_vdd_v", "phase_temp_c"):
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise SliceError(f"the run printed a bad value: {line.strip()}") from None
    if len(found) != 2:
        raise SliceError("the run did not print its supply and temperature")
    return found


def run(folder, header, netlist, plan, vdd, temp=None, run_vdd=None):
    """Simulates one plan; returns its reads, its waves and the supply and temperature it ran at.

    run_vdd and temp override the corner's, for the 27 C phases of the trim.
    """
    log = simulate(folder, deck(plan, header, netlist, temp, run_vdd))
    columns = load(Path(folder) / "waves.txt")
    return reads(columns, run_vdd if run_vdd is not None else vdd), columns, conditions(log)


# Deck

def rises(count):
    start = PD_FALL_NS + WAKE_NS
    return [start + PERIOD_NS * k for k in range(count)]


def pwl(points):
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def charge_sources(schedule):
    """Stored charge of every gate over the reads: a pulse in the first 10 ns, then a step early in each precharge.

    schedule maps a gate to its charge in each read; the pulses carry the differences, so the sources are the same
    elements in every run and only their values change.
    """
    count = len(next(iter(schedule.values())))
    lines = []
    for gate in GATES:
        charges = schedule[gate]
        if len(charges) != count:
            raise SliceError(f"{gate} has {len(charges)} charges for {count} reads")
        width = CHARGE_NS - 2.0
        level = charges[0] / ((width + 1.0) * 1e-9)
        points = [(0.0, 0), (1.0, f"{level:.6g}"), (1.0 + width, f"{level:.6g}"), (CHARGE_NS, 0)]
        for rise, before, after in zip(rises(count)[1:], charges, charges[1:]):
            start = rise - PERIOD_NS / 2 + 0.5
            level = (after - before) / ((STEP_NS - 0.5) * 1e-9)
            points += [(start, 0), (start + 0.5, f"{level:.6g}"), (start + STEP_NS - 0.5, f"{level:.6g}"),
                       (start + STEP_NS, 0)]
        tag = gate.replace(".", "_")
        lines.append(f"iq_{tag} 0 xslice.{gate} pwl({pwl(points)})")
        lines.append(f"rh_{tag} xslice.{gate} 0 1e15")
    return lines


def clock_sources(count):
    clock = [(0.0, 0)]
    for rise in rises(count):
        clock += [(rise, 0), (rise + EDGE_NS, "{vdd}"), (rise + PERIOD_NS / 2, "{vdd}"),
                  (rise + PERIOD_NS / 2 + EDGE_NS, 0)]
    power = [(0.0, "{vdd}"), (PD_FALL_NS, "{vdd}"), (PD_FALL_NS + EDGE_NS, 0)]
    return [f"vclk_in clk_in 0 pwl({pwl(clock)})", f"vpd_in pd_in 0 pwl({pwl(power)})"]


def deck(schedule, header, netlist, temp=None, vdd=None):
    """Deck text of one slice run; temp and vdd override the corner's for the 27 C phases."""
    count = len(next(iter(schedule.values())))
    end = rises(count)[-1] + PERIOD_NS
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not kit.is_file():
        raise SliceError(f"no kit standard cells at {kit}")
    lines = ["* read slice run", f".include {header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [f".include {netlist}", f".include {kit}", f".include {ROOT / 'spice' / 'read_slice.spice'}", "",
              "vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", "vss vss 0 0",
              "xbclk clk clk_in vdrive vss sg13g2_buf_1", "xbpd pd pd_in vdrive vss sg13g2_buf_1",
              "rprobe vss 0 1k", ""]
    lines += [f"vsl{bit} sl{bit} 0 0" for bit in range(BITS)] + ["vslref slref 0 0"]
    lines += ["xslice vdd vss pd clk q0 q1 q2 q3 sl0 sl1 sl2 sl3 slref read_slice"]
    lines += [f"cq{bit} q{bit} vss 25f" for bit in range(BITS)]
    lines += charge_sources(schedule) + clock_sources(count)
    lines += [f".tran 0.1n {end:.1f}n 0 {MAX_STEP_NS}n", "", ".control", "set noprogress",
              "option method=gear reltol=1e-3 vntol=1e-4", f"save {' '.join(WAVES)}", "run",
              "let phase_vdd_v = v(vdd)[length(v(vdd)) - 1]", "let phase_temp_c = @rprobe[temp]",
              "print phase_vdd_v phase_temp_c", "set wr_singlescale", "set wr_vecnames",
              f"wrdata waves.txt {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, minutes=10):
    """Runs one deck in its own folder and returns the text of its log; any ngspice error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SliceError(f"{folder}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if line.strip().lower().startswith("error") or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SliceError(f"{folder}: ngspice failed: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


# Waves

def load(path):
    """{short name: column} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise SliceError(f"{path}: {error}") from None
    names = lines[0].split() if lines else []
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SliceError(f"{path}: a field is not a number") from None
    if len(names) < 2 or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise SliceError(f"{path}: no table of {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise SliceError(f"{path}: time runs backwards or a value is not finite")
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
        raise SliceError(f"the waves have no {', '.join(missing)}")
    return [columns[name] for name in names]


def crossing(time, signal, level, after, before):
    """First time in (after, before) at which the signal rises through level, or None."""
    inside = np.nonzero((time > after) & (time < before))[0]
    for i in inside[:-1]:
        if signal[i] <= level < signal[i + 1]:
            return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
    return None


def at(time, signal, when):
    return float(np.interp(when, time, signal))


def reads(columns, vdd):
    """Every sense phase of the run, in order."""
    time, clk, sae = need(columns, "time", "clk", "sae")
    found = []
    for rise in [t for t in rises(1000) if t * 1e-9 + PERIOD_NS * 1e-9 <= time[-1] + 1e-12]:
        start, stop = rise * 1e-9, (rise + PERIOD_NS / 2) * 1e-9
        strobe = crossing(time, sae, vdd / 2, start, stop)
        if strobe is None:
            raise SliceError(f"SAE never rose in the read at {rise:.1f} ns")
        decisions, cells, splits, resolved = [], [], [], []
        for bit in range(BITS):
            one, zero, output, current = need(columns, f"one{bit}", f"zero{bit}", f"q{bit}", f"vsl{bit}")
            level = at(time, output, stop - 0.2e-9)
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise SliceError(f"Q{bit} is unresolved at the end of the read at {rise:.1f} ns")
            decisions.append(int(level > vdd / 2))
            cells.append(at(time, current, strobe))
            larger = np.maximum(one, zero)
            when = crossing(time, larger, LATCH_LEVEL * vdd, start, stop)
            if when is None:
                raise SliceError(f"latch {bit} never left reset in the read at {rise:.1f} ns")
            splits.append(at(time, one, when) - at(time, zero, when))
            apart = crossing(time, np.abs(one - zero), vdd / 2, start, stop)
            if apart is None:
                raise SliceError(f"latch {bit} never resolved in the read at {rise:.1f} ns")
            resolved.append(apart)
        late = crossing(time, columns["late"], vdd / 2, start, stop) if "late" in columns else None
        reference = at(time, need(columns, "vslref")[0], strobe)
        found.append(Read(rise, strobe, decisions, cells, reference, splits, max(resolved), late))
    if not found:
        raise SliceError("the run holds no complete read")
    return found


def trip(points):
    """Cell current at which a latch trips, from [(cell current, decision, split)] of one bit.

    The decisions must bracket the trip: they change once, from 0 to 1, as the cell current rises. Inside the bracket
    the split of the latch nodes, which has the sign of the decision, places the trip by linear interpolation.
    Returns (trip, None), or (None, 'below') or (None, 'above') when every read decided alike.
    """
    ordered = sorted(points)
    decisions = [decision for _, decision, _ in ordered]
    if decisions != sorted(decisions):
        raise SliceError(f"the decisions {decisions} do not change once with the cell current")
    if decisions[0] == 1:
        return None, "below"
    if decisions[-1] == 0:
        return None, "above"
    upper = decisions.index(1)
    (low, _, split_low), (high, _, split_high) = ordered[upper - 1], ordered[upper]
    if split_low < 0 <= split_high and split_high != split_low:
        return low + (high - low) * -split_low / (split_high - split_low), None
    return (low + high) / 2, None


# Trip search

STEP_C = 0.1e-15
COARSE_STEPS = (-3, -1, 1, 3)
WIDE_STEPS = (-9, -5, 5, 9)


def bracket(points):
    """Tightest decision bracket of one bit from [(charge, cell current, decision, split)], and the split's guess.

    Returns (low charge, high charge, guess charge), the guess being where the split crosses zero between the two.
    """
    ordered = sorted(points, key=lambda point: point[1])
    decisions = [point[2] for point in ordered]
    if decisions != sorted(decisions):
        raise SliceError(f"the decisions {decisions} do not change once with the cell current")
    if decisions[0] == decisions[-1]:
        return None
    upper = decisions.index(1)
    (low, _, _, split_low), (high, _, _, split_high) = ordered[upper - 1], ordered[upper]
    guess = low + (high - low) * -split_low / (split_high - split_low) if split_low < 0 <= split_high else (low + high) / 2
    return low, high, guess


def search_trips(folder, header, netlist, vdd, center, others, bits=range(BITS), temp=None, run_vdd=None):
    """Trip current of each bit in bits, from a shared coarse staircase of cell charge and a fine one for each bit.

    The coarse staircase brackets each trip within 0.2 fC; the fine reads sit a sixth of that either side of the split's
    guess, so the final bracket is a few tenths of a microamp wide. others maps every bit not searched to its fixed
    charge; reference and replica sit at center. Returns ({bit: trip}, mean reference current, runs), runs pairing
    the waves of each run with its reads, {bit: [(charge, cell current, decision, split)]}, and the supply and
    temperature that each run printed.
    """
    bits = list(bits)
    points = {bit: [] for bit in bits}
    runs, printed = [], []

    def staircase(name, charges_of):
        count = len(next(iter(charges_of.values())))
        data = [charges_of.get(bit, [others.get(bit, center)] * count) for bit in range(BITS)]
        found, columns, conditions_of_run = run(Path(folder) / name, header, netlist, schedule(data, center, center), vdd,
                                                temp, run_vdd)
        runs.append((columns, found))
        printed.append(conditions_of_run)
        for bit in bits:
            for read, charge in zip(found, data[bit]):
                points[bit].append((charge, read.cells[bit], read.decisions[bit], read.splits[bit]))
        return found

    coarse = [center + STEP_C * k for k in COARSE_STEPS]
    staircase("coarse", {bit: coarse for bit in bits})
    if any(bracket(points[bit]) is None for bit in bits):
        wide = [center + STEP_C * k for k in WIDE_STEPS]
        staircase("wide", {bit: wide for bit in bits})
    fine = {}
    for bit in bits:
        found = bracket(points[bit])
        if found is None:
            raise SliceError(f"bit {bit} decides alike from {WIDE_STEPS[0] * STEP_C * 1e15:g} to "
                             f"{WIDE_STEPS[-1] * STEP_C * 1e15:g} fC about the reference charge")
        low, high, guess = found
        fine[bit] = [guess - (high - low) / 6, guess + (high - low) / 6]
    last = staircase("fine", fine)

    trips = {}
    for bit in bits:
        point, side = trip([(cell, decision, split) for _, cell, decision, split in points[bit]])
        if point is None:
            raise SliceError(f"bit {bit} trips {side} every read")
        trips[bit] = point
    return trips, sum(read.reference for read in last) / len(last), runs, points, printed


def slope(points):
    """Cell current per stored charge (A/C), by least squares over [(charge, cell current, ...)]."""
    charges = np.array([point[0] for point in points])
    currents = np.array([point[1] for point in points])
    if len(points) < 2 or np.ptp(charges) <= 0:
        raise SliceError("a slope needs two reads at different charges")
    fitted = np.polyfit(charges, currents, 1)[0]
    if fitted <= 0:
        raise SliceError("the cell current does not rise with its charge")
    return float(fitted)
