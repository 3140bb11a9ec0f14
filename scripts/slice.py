#!/usr/bin/env python3
"""Runs of the read slice for the offset and trim benches, and the reads found in their waves."""

import os
import select
import subprocess
import time as clock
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

# Drain currents of each latch's two pMOS copies, as the kit's PSP instances report them
COPIES = {f"{side}copy{bit}": f"@n.xslice.xcolumns.xsense{bit}.x{device}.nsg13_lv_pmos[ids]"
          for bit in range(BITS) for side, device in (("cell", "cell"), ("ref", "ref"))}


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


def run(folder, header, netlist, plan, vdd, temp=None, run_vdd=None, copies=False):
    """Simulates one plan; returns its reads, its waves and the supply and temperature it ran at.

    run_vdd and temp override the corner's, for the 27 C phases of the trim; copies adds the latch copies' currents.
    """
    log = simulate(folder, deck(plan, header, netlist, temp, run_vdd, copies))
    columns = load(Path(folder) / "waves.txt")
    return reads(columns, run_vdd if run_vdd is not None else vdd), columns, conditions(log)


# Deck

def rises(count):
    start = PD_FALL_NS + WAKE_NS
    return [start + PERIOD_NS * k for k in range(count)]


def pwl(points):
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def charge_points(charges):
    """(time in ns, current in A) corners of one gate's source: the first charge in a pulse over the first 10 ns, then
    each change in a step early in the precharge before its read."""
    width = CHARGE_NS - 2.0
    level = charges[0] / ((width + 1.0) * 1e-9)
    points = [(0.0, 0.0), (1.0, level), (1.0 + width, level), (CHARGE_NS, 0.0)]
    for rise, before, after in zip(rises(len(charges))[1:], charges, charges[1:]):
        start = step_start(rise)
        level = (after - before) / ((STEP_NS - 0.5) * 1e-9)
        points += [(start, 0.0), (start + 0.5, level), (start + STEP_NS - 0.5, level), (start + STEP_NS, 0.0)]
    return points


def step_start(rise):
    return rise - PERIOD_NS / 2 + 0.5


def charge_sources(schedule):
    """Stored charge of every gate over the reads, as current sources into the floating gates.

    schedule maps a gate to its charge in each read; the pulses carry the differences, so the sources are the same
    elements in every run and only their values change.
    """
    count = len(next(iter(schedule.values())))
    lines = []
    for gate in GATES:
        charges = schedule[gate]
        if len(charges) != count:
            raise SliceError(f"{gate} has {len(charges)} charges for {count} reads")
        tag = gate.replace(".", "_")
        text = pwl((time, f"{current:.6e}") for time, current in charge_points(charges))
        lines.append(f"iq_{tag} 0 xslice.{gate} pwl({text})")
        lines.append(f"rh_{tag} xslice.{gate} 0 1e15")
    return lines


def clock_points(count, idle=(), high="{vdd}"):
    """(time in ns, level) corners of CLK over count slots; an idle slot keeps CLK low and reads nothing."""
    clock = [(0.0, 0)]
    for slot, rise in enumerate(rises(count)):
        level = 0 if slot in idle else high
        clock += [(rise, 0), (rise + EDGE_NS, level), (rise + PERIOD_NS / 2, level), (rise + PERIOD_NS / 2 + EDGE_NS, 0)]
    return clock


def clock_sources(count, idle=()):
    power = [(0.0, "{vdd}"), (PD_FALL_NS, "{vdd}"), (PD_FALL_NS + EDGE_NS, 0)]
    return [f"vclk_in clk_in 0 pwl({pwl(clock_points(count, idle))})", f"vpd_in pd_in 0 pwl({pwl(power)})"]


def circuit(schedule, header, netlist, temp=None, vdd=None, idle=()):
    """Netlist lines of one slice run over the slots of schedule; temp and vdd override the corner's."""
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
    lines += charge_sources(schedule) + clock_sources(count, idle)
    lines.append(f".tran 0.1n {end:.1f}n 0 {MAX_STEP_NS}n")
    return lines


def saved(copies=False):
    """Commands that save the waves, and the names that wrdata then writes."""
    names = list(WAVES)
    lines = [f"save {' '.join(WAVES)}"]
    if copies:
        lines.append(f"save {' '.join(COPIES.values())}")
        names += list(COPIES)
    return lines, names


def written(copies=False):
    """Commands that write the waves after a run or a stop."""
    _, names = saved(copies)
    lines = [f"let {name} = {vector}" for name, vector in COPIES.items()] if copies else []
    return lines + ["set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(names)}"]


PHASE = ["let phase_vdd_v = v(vdd)[length(v(vdd)) - 1]", "let phase_temp_c = @rprobe[temp]",
         "print phase_vdd_v phase_temp_c"]


def deck(schedule, header, netlist, temp=None, vdd=None, copies=False):
    """Deck text of one slice run in batch; temp and vdd override the corner's for the 27 C phases."""
    save, _ = saved(copies)
    lines = circuit(schedule, header, netlist, temp, vdd)
    lines += ["", ".control", "set noprogress", "option method=gear reltol=1e-3 vntol=1e-4", *save, "run", *PHASE,
              *written(copies), ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode that runs the slots of a slice run in stages.

    The deck holds every slot that the run may need. Between stages the run stops at the end of a read's sense phase,
    the waves so far are read, and the charges and the clock of the later slots are altered, so a search can choose
    its next reads from the last ones without a second run and a second wake-up. Slots after the last stage are never
    simulated.
    """

    MARK = "@@slice-ready@@"

    def __init__(self, folder, header, netlist, vdd, slots, temp=None, run_vdd=None, minutes=10):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vdd = run_vdd if run_vdd is not None else vdd
        self.temp, self.run_vdd, self.slots = temp, run_vdd, slots
        self.deadline = clock.monotonic() + minutes * 60
        self.schedule = {gate: [] for gate in GATES}
        self.idle, self.next, self.process, self.transcript = set(), 0, None, []
        self.columns, self.found = None, []

    # schedule

    def _plan(self, charges, count, idle=False):
        if self.next + count > self.slots:
            raise SliceError(f"the run has {self.slots} slots, and {self.next + count} were asked for")
        if unknown := set(charges) - set(GATES):
            raise SliceError(f"no such gates: {', '.join(sorted(unknown))}")
        for gate in GATES:
            values = list(charges.get(gate, []))
            if gate in charges and len(values) != count:
                raise SliceError(f"{gate} has {len(values)} charges for {count} slots")
            if gate not in charges:
                if not self.schedule[gate]:
                    raise SliceError(f"{gate} has no charge in the first slot")
                values = [self.schedule[gate][-1]] * count
            self.schedule[gate] += values
        if idle:
            self.idle.update(range(self.next, self.next + count))
        self.next += count

    def full(self):
        """The schedule over every slot, each gate holding its last charge after the slots planned so far."""
        return {gate: charges + [charges[-1]] * (self.slots - len(charges)) for gate, charges in self.schedule.items()}

    def rest(self, charges):
        """Plans the next slot as idle: CLK stays low, and the gates in charges step to their new charge."""
        self._plan({gate: [charge] for gate, charge in charges.items()}, 1, idle=True)

    def read(self, charges):
        """Plans and simulates the next reads, charges mapping gates to one charge a read (the others hold)."""
        count = len(next(iter(charges.values())))
        first = self.next
        self._plan(charges, count)
        slots = [slot for slot in range(first, self.next) if slot not in self.idle]
        stop = rises(self.next)[-1] + PERIOD_NS / 2 + EDGE_NS
        if self.process is None:
            self._start()
            self._command("set noprogress")
            self._command("option method=gear reltol=1e-3 vntol=1e-4")
            for line in saved()[0]:
                self._command(line)
            self._command(f"stop when time > {stop:.4f}n")
            self._command("run")
        else:
            self._command("delete all")
            self._alter()
            self._command(f"stop when time > {stop:.4f}n")
            self._command("resume")
        for line in written():
            self._command(line)
        self.columns = load(self.folder / "waves.txt")
        reached = self.columns["time"][-1] * 1e9
        if reached < stop - 1e-6:
            raise SliceError(f"{self.folder}: the run ended at {reached:.3f} ns, before its stop at {stop:.3f} ns")
        if self.next < self.slots and reached >= step_start(rises(self.next + 1)[-1]):
            raise SliceError(f"{self.folder}: the run stopped at {reached:.3f} ns, after the next charge step began")
        times = rises(self.next)
        found = reads(self.columns, self.vdd, [times[slot] for slot in slots])
        self.found += found
        return found

    def finish(self):
        """Ends the run and returns the supply and temperature that it printed."""
        try:
            text = "\n".join(self._command(line) for line in PHASE)
            return conditions(text)
        finally:
            self.close()

    # process

    def _start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        text = circuit(self.full(), self.header, self.netlist, self.temp, self.run_vdd, self.idle)
        (self.folder / "run.sp").write_text("\n".join(text + [".end"]) + "\n")
        self.sent = self.full(), set(self.idle)
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.pending = b""

    def _alter(self):
        """Sends the sources whose corners changed since they were last sent."""
        plan, idle = self.full(), set(self.idle)
        before, idle_before = self.sent
        for gate in GATES:
            if plan[gate] != before[gate]:
                old, new = charge_points(before[gate]), charge_points(plan[gate])
                self._check_past(old, new, gate)
                values = " ".join(f"{time * 1e-9:.9e} {current:.6e}" for time, current in new)
                self._command(f"alter @iq_{gate.replace('.', '_')}[pwl] = [ {values} ]")
        if idle != idle_before:
            old = clock_points(self.slots, idle_before, self.vdd)
            new = clock_points(self.slots, idle, self.vdd)
            self._check_past(old, new, "CLK")
            values = " ".join(f"{time * 1e-9:.9e} {level:.6e}" for time, level in new)
            self._command(f"alter @vclk_in[pwl] = [ {values} ]")
        self.sent = plan, idle

    def _check_past(self, old, new, name):
        reached = self.columns["time"][-1] * 1e9
        if [time for time, _ in old] != [time for time, _ in new]:
            raise SliceError(f"{name}: an alter must keep the corners' times")
        if any(abs(a - b) > 1e-30 for (time, a), (_, b) in zip(old, new) if time <= reached):
            raise SliceError(f"{name}: an alter would change the source before {reached:.3f} ns")

    def _command(self, line):
        """Sends one command and returns what ngspice printed for it; any error fails the run."""
        if self.process.poll() is not None:
            raise SliceError(f"{self.folder}: ngspice exited with code {self.process.returncode}")
        self.process.stdin.write(f"{line}\necho {self.MARK}\n".encode())
        self.process.stdin.flush()
        output = []
        while True:
            end = self.pending.find(b"\n")
            if end < 0:
                left = self.deadline - clock.monotonic()
                if left <= 0 or not select.select([self.process.stdout], [], [], left)[0]:
                    raise SliceError(f"{self.folder}: ngspice ran over its time")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    raise SliceError(f"{self.folder}: ngspice ended during '{line[:40]}'")
                self.pending += chunk
                continue
            text, self.pending = self.pending[:end + 1].decode(errors="replace"), self.pending[end + 1:]
            if text.strip() == self.MARK:
                break
            output.append(text)
        self.transcript += [f"> {line}\n", *output]
        (self.folder / "run.log").write_text("".join(self.transcript))
        bad = [text for text in output if text.strip().lower().startswith("error") or "Timestep too small" in text]
        if bad:
            raise SliceError(f"{self.folder}: ngspice failed: {bad[0].strip()}")
        return "".join(output)

    def close(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.process = None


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


def reads(columns, vdd, slots=None):
    """Every sense phase of the run, in order, or those that rise at the times in slots (ns)."""
    time, clk, sae = need(columns, "time", "clk", "sae")
    found = []
    if slots is None:
        slots = [t for t in rises(1000) if t * 1e-9 + PERIOD_NS * 1e-9 <= time[-1] + 1e-12]
    elif any(t * 1e-9 + PERIOD_NS * 0.5e-9 > time[-1] + 1e-12 for t in slots):
        raise SliceError("the waves end before a read's sense phase does")
    for rise in slots:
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


EQUIVOCAL_A = 0.05e-6


def trip(points):
    """Cell current at which a latch trips, from [(cell current, decision, split)] of one bit.

    The decisions must bracket the trip: they change once, from 0 to 1, as the cell current rises. Inside the bracket
    the split of the latch nodes, which has the sign of the decision, places the trip by linear interpolation. Reads
    within EQUIVOCAL_A of the trip can decide either way with the history of the run, so decisions that overlap by no
    more than that give the middle of the overlap.
    Returns (trip, None), or (None, 'below') or (None, 'above') when every read decided alike.
    """
    ordered = sorted(points)
    decisions = [decision for _, decision, _ in ordered]
    if decisions != sorted(decisions):
        highest_zero = max(cell for cell, decision, _ in ordered if decision == 0)
        lowest_one = min(cell for cell, decision, _ in ordered if decision == 1)
        if highest_zero - lowest_one > EQUIVOCAL_A:
            raise SliceError(f"the decisions {decisions} do not change once with the cell current")
        return (highest_zero + lowest_one) / 2, None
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
WIDE_STEPS = (5, 9)
BISECTIONS = 3
SEARCH_SLOTS = len(COARSE_STEPS) + len(WIDE_STEPS) + BISECTIONS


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


def wide_charges(center, points):
    """Two reads beyond the coarse staircase, on the side where the trip must lie.

    A bit that decided 0 on every read trips above the highest charge read, and one that decided 1 below the lowest.
    """
    decisions = {point[2] for point in points}
    if len(decisions) != 1:
        raise SliceError("wide reads are only for a bit that decided alike on every read")
    sign = 1 if decisions == {0} else -1
    return [center + sign * STEP_C * step for step in WIDE_STEPS]


def middle(points):
    """Charge halfway between the highest read that decided 0 and the lowest that decided 1, in cell current.

    Two reads within EQUIVOCAL_A of the trip may decide in either order, so such an overlap is not an error.
    """
    zeros = [point for point in points if point[2] == 0]
    ones = [point for point in points if point[2] == 1]
    if not zeros or not ones:
        raise SliceError("a bisection needs reads on both sides of the trip")
    low, high = max(zeros, key=lambda point: point[1]), min(ones, key=lambda point: point[1])
    if low[1] - high[1] > EQUIVOCAL_A:
        raise SliceError(f"the decisions do not change once with the cell current ({low[1] * 1e6:.3f} uA decided 0, "
                         f"{high[1] * 1e6:.3f} uA decided 1)")
    return (low[0] + high[0]) / 2


def search_trips(session, center, others, bits=range(BITS), fine=True):
    """Trip current of each bit in bits, from a coarse staircase of cell charge shared by every bit, in one run.

    The coarse staircase brackets each trip within 0.2 fC. A bit that decides alike over it reads twice more beyond it,
    on the side where its trip lies. With fine, every bit then reads BISECTIONS more times, each at the middle of its
    bracket, so the final bracket is an eighth of the coarse one, a few tenths of a microamp. Only the reads planned for a bit count for it; it holds its charge through the others. others maps
    every bit not searched to its fixed charge; reference and replica sit at center. Returns ({bit: trip}, mean
    reference current of the last stage, {bit: [(charge, cell current, decision, split)]}).
    """
    bits = list(bits)
    points = {bit: [] for bit in bits}
    last = []

    def stage(charges_of):
        count = len(next(iter(charges_of.values())))
        charges = {f"xd{bit}.fg": values for bit, values in charges_of.items()}
        if not session.schedule["xd0.fg"]:
            charges.update({f"xd{bit}.fg": [others.get(bit, center)] * count for bit in range(BITS)
                            if bit not in charges_of})
            charges.update({"xref.fg": [center] * count, "xrep.fg": [center] * count})
        found = session.read(charges)
        for bit, values in charges_of.items():
            for read, charge in zip(found, values):
                points[bit].append((charge, read.cells[bit], read.decisions[bit], read.splits[bit]))
        last[:] = found

    stage({bit: [center + STEP_C * step for step in COARSE_STEPS] for bit in bits})
    open_bits = [bit for bit in bits if bracket(points[bit]) is None]
    if open_bits:
        stage({bit: wide_charges(center, points[bit]) for bit in open_bits})
    for bit in open_bits:
        if bracket(points[bit]) is None:
            raise SliceError(f"bit {bit} decides alike from {-WIDE_STEPS[-1] * STEP_C * 1e15:g} to "
                             f"{WIDE_STEPS[-1] * STEP_C * 1e15:g} fC about the reference charge")

    # Each bisection halves every bit's bracket, so the split, which is only millivolts before the latch
    # regenerates, never has to place the trip across more than an eighth of the coarse step.
    if fine:
        for _ in range(BISECTIONS):
            stage({bit: [middle(points[bit])] for bit in bits})

    trips = {}
    for bit in bits:
        point, side = trip([(cell, decision, split) for _, cell, decision, split in points[bit]])
        if point is None:
            raise SliceError(f"bit {bit} trips {side} every read")
        trips[bit] = point
    return trips, sum(read.reference for read in last) / len(last), points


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
