#!/usr/bin/env python3
"""Stored charges, clock, address and power-down waveforms for the macro's benches."""

import argparse
import math
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_array  # noqa: E402

PERIOD_NS = 20.0
EDGE_NS = 0.1
CHARGE_NS = 10.0
PD_FALL_NS = 20.0
WAKE_NS = 500.0
ADDRESS_LEAD_NS = 5.0
SWING_V = 0.3
MAX_STEP_NS = 2
SYSTEM_PERIOD_NS = 10.0
RESET_RELEASE_NS = 5.0
START_NS = 12.0
SEQUENCER_WAKE_CYCLES = 50
WORDS = 64
CHARGES = Path(__file__).resolve().parent.parent / "benches" / "charges.spice"


class StimulusError(Exception):
    pass


def read_charges(path=CHARGES):
    values = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text()))
    wanted = ("q_erased", "q_programmed", "q_reference", "q_per_volt",
              "q_slice_erased", "q_slice_programmed", "q_slice_reference", "q_slice_per_volt")
    if missing := [name for name in wanted if name not in values]:
        raise StimulusError(f"{path} lacks {', '.join(missing)}")
    return {name: float(values[name]) for name in wanted}


# Cell images

def checkerboard(invert=False):
    return [[((r + c) % 2 == 0) != invert for c in range(16)] for r in range(16)]


def seeded_image(seed_name):
    """A 256-bit image from a named seed, so that the pattern can be rebuilt anywhere."""
    generator = random.Random(seed_name)
    return [[generator.random() < 0.5 for c in range(16)] for r in range(16)]


def word(image, address):
    row, column = address >> 2, address & 3
    return sum(image[row][4 * bit + column] << bit for bit in range(4))


def cell_charges(image, charges, spread_seed=None):
    """Charge of every floating gate. With a spread seed, each data cell lies up to SWING_V beyond its edge."""
    generator = random.Random(spread_seed) if spread_seed else None
    swing = SWING_V * charges["q_per_volt"]
    found = {}
    for gate, (role, row, column) in make_array.floating_gates():
        name = make_array.extracted(gate)
        if role == "data":
            erased = image[row][column]
            beyond = generator.uniform(0, swing) if generator else 0.0
            found[name] = charges["q_erased"] + beyond if erased else charges["q_programmed"] - beyond
        elif role in ("reference", "replica"):
            found[name] = charges["q_reference"]
        else:
            found[name] = charges["q_programmed"]
    return found


# Waveforms

def pwl(events, start=0.0):
    """PWL text for a logic waveform given (time_ns, level) events, with EDGE_NS edges."""
    points, level = [(0.0, start)], start
    for time, new in sorted(events):
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    return " ".join(f"{time:.4f}n {'{vdd}' if value else 0}" for time, value in points)


def charge_sources(prefix, charges, start_ns=0.0, hold=True, name="iq"):
    """A current pulse into each floating gate. The area of the trapezoid is the charge."""
    lines = []
    width = CHARGE_NS - 2.0
    for gate, charge in charges.items():
        if charge == 0:
            continue
        node = f"{prefix}.{gate}"
        tag = node.replace(".", "_")
        current = charge / ((width + 1.0) * 1e-9)
        a, b, c, d = start_ns, start_ns + 1.0, start_ns + 1.0 + width, start_ns + CHARGE_NS
        lines.append(f"{name}_{tag} 0 {node} pwl({a:.4f}n 0 {b:.4f}n {current:.6g} {c:.4f}n {current:.6g} {d:.4f}n 0)")
    if hold:
        lines += [f"rh_{(prefix + '.' + gate).replace('.', '_')} {prefix}.{gate} 0 1e15" for gate in charges]
    return lines


class Sequence:
    """Clock, address and power-down events of a run, in ns."""

    def __init__(self):
        self.clk, self.pd, self.address = [], [(PD_FALL_NS, 0)], [[] for _ in range(6)]
        self.reads, self.time = [], PD_FALL_NS + WAKE_NS

    def set_address(self, at, address):
        for bit in range(6):
            self.address[bit].append((at, (address >> bit) & 1))

    def read(self, address):
        rise = self.time
        self.set_address(rise - (PERIOD_NS / 2 + ADDRESS_LEAD_NS) if not self.reads else rise - ADDRESS_LEAD_NS, address)
        self.clk += [(rise, 1), (rise + PERIOD_NS / 2, 0)]
        self.reads.append((rise, address))
        self.time += PERIOD_NS

    def power_down(self, length_ns, wake_ns=WAKE_NS):
        """PD rises at the start of a precharge phase; returns the time the pulses may start."""
        start = self.time - PERIOD_NS / 2
        self.pd += [(start, 1), (start + length_ns, 0)]
        self.time = start + length_ns + wake_ns + PERIOD_NS / 2
        return start

    def sources(self):
        lines = [f"vclk_in clk_in 0 pwl({pwl(self.clk)})", f"vpd_in pd_in 0 pwl({pwl(self.pd, 1)})"]
        lines += [f"va{bit}_in a{bit}_in 0 pwl({pwl(self.address[bit])})" for bit in range(6)]
        return lines

    @property
    def end_ns(self):
        return self.time


def tran(end_ns, max_step_ns=MAX_STEP_NS):
    """Transient to end_ns. Reads cap the step at MAX_STEP_NS, where SAE stays within 10 ps of a reltol 1e-4 run."""
    return f".tran 0.1n {end_ns:.1f}n 0 {max_step_ns}n"


def write(path, lines, words=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* Generated by scripts/stimulus.py; edit that script, not this file.\n" + "\n".join(lines) + "\n")
    if words is not None:
        path.with_suffix(".words").write_text("".join(f"{value:x}\n" for value in words))


# Benches

def sequencer_sources():
    """System clock, reset and start of the autoload sequencer, and the time of the last CLK fall it gives.

    The sequencer reads the 64 addresses in order, one every two clock periods, after its wake-up cycles. The sensor
    side takes each word at the clock edge after it, so the last word needs one more period.
    """
    if START_NS <= CHARGE_NS:
        raise StimulusError(f"start at {START_NS} ns comes before the charge pulses end at {CHARGE_NS} ns")
    pd_fall = math.ceil(START_NS / SYSTEM_PERIOD_NS) * SYSTEM_PERIOD_NS
    first_rise = pd_fall + (SEQUENCER_WAKE_CYCLES + 1) * SYSTEM_PERIOD_NS
    if first_rise - pd_fall < WAKE_NS:
        raise StimulusError(f"the sequencer wakes the macro for {first_rise - pd_fall} ns, less than {WAKE_NS} ns")
    last_fall = first_rise + 2 * SYSTEM_PERIOD_NS * (WORDS - 1) + SYSTEM_PERIOD_NS

    # The clock stays a pulse source. A d_osc or d_source clock saves time points, but the Icarus shim then reported
    # time reversals after steps that ngspice took back, and ngspice's error lines void the run.
    high = SYSTEM_PERIOD_NS / 2 - EDGE_NS
    lines = [f"vsys_in sys_in 0 pulse(0 {{vdd}} 0 {EDGE_NS}n {EDGE_NS}n {high}n {SYSTEM_PERIOD_NS}n)",
             f"vrst_in rst_in 0 pwl({pwl([(RESET_RELEASE_NS, 1)])})",
             f"vstart_in start_in 0 pwl({pwl([(START_NS, 1), (START_NS + SYSTEM_PERIOD_NS, 0)])})"]
    return lines, last_fall


def wakeup(charges):
    """The seeded image, loaded by the autoload sequencer in benches/sequencer_drive.spice."""
    image = seeded_image("wakeup-image-v1")
    sources, last_fall = sequencer_sources()
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges, "wakeup-spread-v1")) + sources
    lines.append(tran(last_fall + SYSTEM_PERIOD_NS + 2.0))
    return lines, [word(image, address) for address in range(WORDS)]


def cycle(charges, reads=2):
    """The first addresses of the wake-up image with its cell spread, for timing read cycles outside CI."""
    image = seeded_image("wakeup-image-v1")
    sequence = Sequence()
    for address in range(reads):
        sequence.read(address)
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges, "wakeup-spread-v1")) + sequence.sources()
    lines.append(tran(sequence.end_ns))
    return lines, [word(image, address) for _, address in sequence.reads]


def window_holds():
    """Bench resistors on every floating gate of the array but the three that the window bench charges itself."""
    charged = {"xr15c13.fg", "xr15c14.fg", f"xref{make_array.SELECTED_ROW}.fg"}
    gates = [make_array.extracted(name) for name, _ in make_array.floating_gates() if name not in charged]
    return [f"rh_{gate} xarray.{gate} 0 1e15" for gate in gates]


def pattern(charges):
    first, second = checkerboard(), checkerboard(invert=True)
    sequence = Sequence()
    for address in range(64):
        sequence.read(address)
    start = sequence.power_down(40.0)
    initial = cell_charges(first, charges)
    final = cell_charges(second, charges)
    lines = charge_sources("xmacro.xarray", initial)
    delta = {name: final[name] - initial[name] for name in initial}
    lines += charge_sources("xmacro.xarray", delta, start_ns=start + 10.0, hold=False, name="iqswap")
    for address in range(64):
        sequence.read(address)
    lines += sequence.sources()
    lines.append(tran(sequence.end_ns))
    return lines, [word(first, a) for a in range(64)] + [word(second, a) for a in range(64)]


# The worst access pattern. SAE moves with the word being read and a falling Q is slower than a rising one, so
# every bit is read once as a lone 0 in an otherwise erased word and once as a lone 1 in an otherwise programmed
# word, each right after its complement, at the far row and column. The first word follows the wake-up.
FAR_ADDRESS = 63
WORST_WORDS = (0xE, 0x1, 0xE, 0xD, 0x2, 0xD, 0xB, 0x4, 0xB, 0x7, 0x8, 0x7)
CHARGE_STEP_NS = 3.0


def far_gates(address=FAR_ADDRESS):
    """Flat names of the floating gates that hold bits 0 to 3 of an address."""
    row, column = address >> 2, address & 3
    return [make_array.extracted(f"xr{row}c{4 * bit + column}.fg") for bit in range(4)]


def word_image(word, address=FAR_ADDRESS):
    """Every cell programmed but the bits of word at address, which are erased."""
    image = [[False] * 16 for _ in range(16)]
    row, column = address >> 2, address & 3
    for bit in range(4):
        image[row][4 * bit + column] = bool((word >> bit) & 1)
    return image


def word_steps(prefix, words, rises, charges, address=FAR_ADDRESS):
    """Charge steps early in each precharge that turn the word stored at address into the next one of words.

    rises holds the CLK rise of every read in ns; read k finds words[k]. Each step is a trapezoid of
    CHARGE_STEP_NS whose area is the edge-to-edge charge, while the wordline is low.
    """
    if len(words) != len(rises):
        raise StimulusError(f"{len(words)} words for {len(rises)} reads")
    swing = charges["q_erased"] - charges["q_programmed"]
    lines = []
    for bit, gate in enumerate(far_gates(address)):
        points = [(0.0, 0.0)]
        for before, after, rise in zip(words, words[1:], rises[1:]):
            change = ((after >> bit) & 1) - ((before >> bit) & 1)
            if not change:
                continue
            level = change * swing / ((CHARGE_STEP_NS - 0.5) * 1e-9)
            begin = rise - PERIOD_NS / 2 + 0.5
            points += [(begin, 0.0), (begin + 0.5, level), (begin + CHARGE_STEP_NS - 0.5, level),
                       (begin + CHARGE_STEP_NS, 0.0)]
        if len(points) > 1:
            text = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)
            lines.append(f"istep_b{bit} 0 {prefix}.{gate} pwl({text})")
    return lines


def worst_reads(prefix, charges, words=WORST_WORDS):
    """Sources of the worst access pattern read at the far address, and the expected words."""
    sequence = Sequence()
    for _ in words:
        sequence.read(FAR_ADDRESS)
    rises = [rise for rise, _ in sequence.reads]
    lines = charge_sources(prefix, cell_charges(word_image(words[0]), charges))
    lines += word_steps(prefix, list(words), rises, charges) + sequence.sources()
    lines.append(tran(sequence.end_ns))
    return lines, list(words)


def access(charges):
    """The worst pattern at the far row and column, at the edge charges; the first read is timed from Q held low."""
    return worst_reads("xmacro.xarray", charges)


def read_power(charges):
    image = seeded_image("wakeup-image-v1")
    sequence = Sequence()
    for address in range(17):
        sequence.read((address * 37) % 64)
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges, "wakeup-spread-v1")) + sequence.sources()
    first = sequence.reads[1][0] - PERIOD_NS / 2
    lines.append(tran(sequence.end_ns))
    control = [".control", "set noprogress", "option method=gear reltol=1e-3 vntol=1e-4",
               "save v(clk) v(q0) v(q1) v(q2) v(q3) i(vdd)", "run",
               f"meas tran idd_avg avg i(vdd) from={first:.1f}n to={first + 16 * PERIOD_NS:.1f}n",
               "let idd_ua = -idd_avg * 1e6", "print idd_ua",
               "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3)", ".endc"]
    return lines, [word(image, address) for _, address in sequence.reads], control


POWERDOWN_HIGH_NS = 1500.0
POWERDOWN_RUN_PERIODS = 20
POWERDOWN_LOW_NS = 500.0
POWERDOWN_AVERAGE_NS = 500.0


def parked_nodes():
    """Nodes that must sit at their rail in power-down, as (flat name below the harness, rail) pairs."""
    columns = "xmacro.xcolumns"
    low = [f"xmacro.wl{row}" for row in range(16)] + ["xmacro.rwl", "xmacro.dwl"]
    low += [f"{columns}.{line}" for line in ("dl0", "dl1", "dl2", "dl3", "rdl", "pdl")]
    low += [f"{columns}.xclamp{name}.sk" for name in ("0", "1", "2", "3", "ref", "rep")]
    low += [f"{columns}.{node}" for node in ("nb", "nbq", "nbt", "xtimer.trip", "xtimer.late", "sae", "vclamp")]
    low += [f"{columns}.{side}{bit}" for side in ("one", "zero") for bit in range(4)]
    high = [f"{columns}.{node}" for node in ("sn0", "sn1", "sn2", "sn3", "rsn", "snr", "rst")]
    return [(node, "vss") for node in low] + [(node, "vdd") for node in high]


def powerdown(charges):
    """PD rises 2 ns into the sense phase of the third read. CLK then stays high, runs at 50 MHz, and stays low.

    Leakage settles within about a microsecond of PD, so the held-high part takes 1.5 us and its current is averaged
    over its last 0.5 us. The running part costs about 2,700 time points a microsecond, so it lasts 20 periods, and
    its current is averaged over its last 10 whole periods, from a CLK rise to a CLK rise. The held-low part follows
    a running clock whose edges the power-down gating keeps out of the macro, so 0.5 us is enough, averaged whole.
    The step may grow to 10 ns while CLK is held.
    """
    image = seeded_image("wakeup-image-v1")
    sequence = Sequence()
    for address in (5, 6, 7):
        sequence.read(address)
    rise = sequence.reads[-1][0]
    pd_rise = rise + 2.0
    sequence.pd.append((pd_rise, 1))
    run_start = pd_rise + POWERDOWN_HIGH_NS
    clocks = [run_start + PERIOD_NS * k for k in range(POWERDOWN_RUN_PERIODS)]
    events = [(time, 0) for time in clocks] + [(time + PERIOD_NS / 2, 1) for time in clocks]
    run_end = clocks[-1] + PERIOD_NS
    low_end = run_end + POWERDOWN_LOW_NS
    sequence.clk = [event for event in sequence.clk if event[0] < rise + 1.0] + events + [(run_end, 0)]
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges)) + sequence.sources()
    lines.append(tran(low_end, 10))

    # CLK falls at the start of each running period and rises half a period later.
    last_rise = clocks[-1] + PERIOD_NS / 2
    samples = {"high": run_start - 1.0, "run_high": last_rise + PERIOD_NS / 2 - 1.0,
               "run_low": last_rise - 1.0, "low": low_end - 1.0}
    averages = {"high": (run_start - POWERDOWN_AVERAGE_NS, run_start),
                "run": (last_rise - (POWERDOWN_RUN_PERIODS // 2) * PERIOD_NS, last_rise),
                "low": (run_end, low_end)}

    # Each node is held to its own rail, so a wordline at VDD with CLK high counts against the figure.
    nodes = parked_nodes()
    parked = [f"let rail_{index} = abs(v({node}))" if rail == "vss" else f"let rail_{index} = abs(v(vdd) - v({node}))"
              for index, (node, rail) in enumerate(nodes)]
    for part, when in samples.items():
        for index, _ in enumerate(nodes):
            parked += [f"meas tran off_{part}_{index} find rail_{index} at={when:.1f}n",
                       f"if off_{part}_{index} > parked_max", f"  let parked_max = off_{part}_{index}", "end"]
    currents = []
    for part, (begin, finish) in averages.items():
        currents += [f"meas tran idd_{part} avg i(vdd) from={begin:.1f}n to={finish:.1f}n",
                     f"let idd_{part}_ua = -idd_{part} * 1e6",
                     f"if idd_{part}_ua > idd_ua", f"  let idd_ua = idd_{part}_ua", "end"]
    control = [".control", "set noprogress", "option method=gear reltol=1e-3 vntol=1e-4",
               "save i(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd) " + " ".join(f"v({node})" for node, _ in nodes), "run",
               "let parked_max = 0", *parked, "let parked_mv = parked_max * 1e3", "print parked_mv",
               "let idd_ua = -1e9", *currents,
               "let q_sum = v(q0) + v(q1) + v(q2) + v(q3)",
               f"meas tran q_max max q_sum from={pd_rise + 100:.1f}n to={low_end:.1f}n",
               "let q_sum_max_mv = q_max * 1e3",
               "print idd_high_ua idd_run_ua idd_low_ua idd_ua q_sum_max_mv", ".endc"]
    return lines, None, control


def disturb(charges):
    """A read of row 0 after one of row 0 column 1, with a tunnelling element across each gate oxide of every cell."""
    image = checkerboard()
    sequence = Sequence()
    sequence.read(1)
    sequence.read(0)
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges)) + sequence.sources()
    elements = []
    gates = make_array.control_gates()
    for name, _ in make_array.floating_gates():
        cell = name.split(".")[0]
        control = "vss" if gates[cell] == "VSS" else f"xmacro.{gates[cell].lower()}"
        gate = f"xmacro.xarray.{make_array.extracted(name)}"
        lines.append(f"nfc_{cell} {gate} {control} fn_coupling")
        lines.append(f"nfr_{cell} {gate} 0 fn_read")
        elements += [f"nfc_{cell}", f"nfr_{cell}"]
    lines.append(tran(sequence.end_ns))
    read_from = sequence.reads[1][0] - PERIOD_NS / 2
    return lines, elements, (read_from, read_from + PERIOD_NS)


def disturb_control(elements, window, charges):
    """Charge through each element over one read, the largest of them, and its share of the window."""
    start, stop = window
    lines = [".control", "set noprogress", "option method=gear reltol=1e-4"]
    lines += [f"save @{element}[ifn]" for element in elements] + ["run", "let q_worst = 0"]
    for element in elements:
        lines += [f"let a_{element} = abs(@{element}[ifn])",
                  f"meas tran q_{element} integ a_{element} from={start:.4f}n to={stop:.4f}n",
                  f"if q_{element} > q_worst", f"  let q_worst = q_{element}", "end"]
    window_charge = charges["q_erased"] - charges["q_programmed"]
    lines += [f"let window_pct = q_worst * 1e6 / {window_charge:.6e} * 100", "print q_worst window_pct", ".endc"]
    return lines


BENCHES = {"wakeup": wakeup, "cycle": cycle, "pattern": pattern, "access": access, "read_power": read_power, "powerdown": powerdown}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=[*BENCHES, "disturb", "all"])
    parser.add_argument("--out", default="build/stimulus")
    parser.add_argument("--charges", default=str(CHARGES))
    args = parser.parse_args()
    charges = read_charges(args.charges)
    write(Path(args.out) / "window_holds.spice", window_holds())
    for name in (list(BENCHES) + ["disturb"] if args.bench == "all" else [args.bench]):
        if name == "disturb":
            lines, elements, window = disturb(charges)
            write(Path(args.out) / "disturb_control.spice", disturb_control(elements, window, charges))
            write(Path(args.out) / "disturb.spice", lines)
        elif name in ("read_power", "powerdown"):
            lines, words, control = BENCHES[name](charges)
            write(Path(args.out) / f"{name}.spice", lines, words)
            write(Path(args.out) / f"{name}_control.spice", control)
        else:
            lines, words = BENCHES[name](charges)
            write(Path(args.out) / f"{name}.spice", lines, words)


if __name__ == "__main__":
    try:
        main()
    except (StimulusError, OSError) as error:
        sys.exit(f"stimulus: {error}")
