#!/usr/bin/env python3
"""Stored charges, clock, address and power-down waveforms for the macro's benches."""

import argparse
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
CHARGES = Path(__file__).resolve().parent.parent / "benches" / "charges.spice"


class StimulusError(Exception):
    pass


def read_charges(path=CHARGES):
    values = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text()))
    wanted = ("q_erased", "q_programmed", "q_reference", "q_per_volt")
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


def tran(end_ns):
    """Transient to end_ns. Steps are capped at MAX_STEP_NS, where SAE stays within 34 ps of a reltol 1e-4 run."""
    return f".tran 0.1n {end_ns:.1f}n 0 {MAX_STEP_NS}n"


def write(path, lines, words=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* Generated by scripts/stimulus.py; edit that script, not this file.\n" + "\n".join(lines) + "\n")
    if words is not None:
        path.with_suffix(".words").write_text("".join(f"{value:x}\n" for value in words))


# Benches

def wakeup(charges):
    image = seeded_image("wakeup-image-v1")
    sequence = Sequence()
    for address in range(64):
        sequence.read(address)
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges, "wakeup-spread-v1")) + sequence.sources()
    lines.append(tran(sequence.end_ns))
    return lines, [word(image, address) for _, address in sequence.reads]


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


def access(charges):
    """Address 63 holds F and 62 holds 0, both at the edge charges, so every Q toggles both ways on row 15."""
    image = [[False] * 16 for _ in range(16)]
    for bit in range(4):
        image[15][4 * bit + 3] = True
    sequence = Sequence()
    for address in (62, 63, 62, 63, 62):
        sequence.read(address)
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges)) + sequence.sources()
    lines.append(tran(sequence.end_ns))
    return lines, [word(image, address) for _, address in sequence.reads]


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


def powerdown(charges):
    """PD rises 2 ns into the sense phase of the third read; CLK then stays high 5 us and low 5 us."""
    image = seeded_image("wakeup-image-v1")
    sequence = Sequence()
    for address in (5, 6, 7):
        sequence.read(address)
    rise = sequence.reads[-1][0]
    pd_rise = rise + 2.0
    sequence.pd.append((pd_rise, 1))
    sequence.clk = [event for event in sequence.clk if event[0] < rise + 1.0] + [(pd_rise + 5000.0, 0)]
    lines = charge_sources("xmacro.xarray", cell_charges(image, charges)) + sequence.sources()
    lines.append(tran(pd_rise + 10000.0))
    control = [".control", "set noprogress", "option method=gear reltol=1e-3 vntol=1e-4", "save i(vdd) v(q0) v(q1) v(q2) v(q3)", "run",
               f"meas tran idd_high avg i(vdd) from={pd_rise + 4000:.1f}n to={pd_rise + 5000:.1f}n",
               f"meas tran idd_low avg i(vdd) from={pd_rise + 9000:.1f}n to={pd_rise + 10000:.1f}n",
               "let q_sum = v(q0) + v(q1) + v(q2) + v(q3)",
               f"meas tran q_max max q_sum from={pd_rise + 100:.1f}n to={pd_rise + 10000:.1f}n",
               "let idd_clk_high_ua = -idd_high * 1e6", "let idd_clk_low_ua = -idd_low * 1e6",
               "let idd_ua = idd_clk_high_ua", "if idd_clk_low_ua > idd_ua", "  let idd_ua = idd_clk_low_ua", "end",
               "let q_sum_max_mv = q_max * 1e3",
               "print idd_clk_high_ua idd_clk_low_ua idd_ua q_sum_max_mv", ".endc"]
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


# Slice runs

SLICE_WAKE_NS = 40.0
STEP_CHARGE_NS = 3.0
OFFSET_STEPS = 9
OFFSET_STEP_C = 0.1e-15


def slice_charges(charges, data, reference):
    found = {}
    for name, (role, bit, _) in make_array.slice_floating_gates():
        if role == "data":
            found[name] = data[bit]
        elif role == "reference":
            found[name] = reference
        elif role == "replica":
            found[name] = charges["q_reference"]
        else:
            found[name] = charges["q_programmed"]
    return found


def step_sources(prefix, steps):
    """Charge steps early in precharge phases: [(start_ns, {gate: charge})], 3 ns trapezoids."""
    lines = []
    by_gate = {}
    for start, moves in steps:
        for name, charge in moves.items():
            if charge:
                by_gate.setdefault(name, []).append((start, charge))
    for name, pulses in by_gate.items():
        points = ["0 0"]
        for start, charge in pulses:
            current = charge / ((STEP_CHARGE_NS - 0.5) * 1e-9)
            points += [f"{start:.4f}n 0", f"{start + 0.5:.4f}n {current:.6g}",
                       f"{start + STEP_CHARGE_NS - 0.5:.4f}n {current:.6g}", f"{start + STEP_CHARGE_NS:.4f}n 0"]
        node = f"{prefix}.{name}"
        lines.append(f"is_{node.replace('.', '_')} 0 {node} pwl({' '.join(points)})")
    return lines


def slice_sequence(reads):
    sequence = Sequence()
    sequence.time = PD_FALL_NS + SLICE_WAKE_NS
    for _ in range(reads):
        sequence.read(0)
    return sequence


def offset(charges):
    """Each bit's cell climbs from 0.4 fC under the reference charge to 0.4 fC over it, one step a read."""
    low = charges["q_reference"] - OFFSET_STEP_C * (OFFSET_STEPS - 1) / 2
    sequence = slice_sequence(OFFSET_STEPS)
    lines = charge_sources("xslice", slice_charges(charges, [low] * 4, charges["q_reference"]))
    gates = [f"xd{bit}.fg" for bit in range(4)]
    steps = [(rise - 9.5, dict.fromkeys(gates, OFFSET_STEP_C)) for rise, _ in sequence.reads[1:]]
    lines += step_sources("xslice", steps) + sequence.sources()[:2]
    lines.append(tran(sequence.end_ns))
    return lines, None


TRIM_STEPS = 7
TRIM_STEP_C = 0.2e-15
TRIM_TARGET_A = 10e-6


def trim(charges):
    """Reference staircase at 27 C with bit 0 at the trim cell's charge, or, at the corner, every bit erased then programmed.

    The parameter trim_phase picks the part; q_trimmed is the reference charge for the corner part.
    """
    sequence = slice_sequence(TRIM_STEPS)
    references = [charges["q_reference"] + TRIM_STEP_C * (k - (TRIM_STEPS - 1) / 2) for k in range(TRIM_STEPS)]
    data = [f"xd{bit}.fg" for bit in range(4)]
    first = {"xref.fg": f"trim_phase ? {references[0]:.6e} : q_trimmed",
             data[0]: f"trim_phase ? {charges['q_reference']:.6e} : {charges['q_erased']:.6e}",
             **{gate: f"trim_phase ? {charges['q_programmed']:.6e} : {charges['q_erased']:.6e}" for gate in data[1:]},
             "xrep.fg": f"{charges['q_reference']:.6e}"}
    lines = [f".param trim_phase=1 q_trimmed={charges['q_reference']:.6e}", ".csparam vdd_corner={vdd}"]
    for gate, charge in first.items():
        node = f"xslice.{gate}"
        tag = node.replace(".", "_")
        lines.append(f"iq_{tag} 0 {node} pwl(0 0 1n {{({charge}) / 9e-9}} 9n {{({charge}) / 9e-9}} 10n 0)")
        lines.append(f"rh_{tag} {node} 0 1e15")
    steps = {"xref.fg": [(rise - 9.5, f"trim_phase * {TRIM_STEP_C:.6e}") for rise, _ in sequence.reads[1:]]}
    swap = f"(1 - trim_phase) * {charges['q_programmed'] - charges['q_erased']:.6e}"
    for gate in data:
        steps[gate] = [(sequence.reads[1][0] - 9.5, swap)]
    for gate, pulses in steps.items():
        points = ["0 0"]
        for start, charge in pulses:
            current = f"{{({charge}) / {(STEP_CHARGE_NS - 0.5) * 1e-9:.3e}}}"
            points += [f"{start:.4f}n 0", f"{start + 0.5:.4f}n {current}", f"{start + STEP_CHARGE_NS - 0.5:.4f}n {current}",
                       f"{start + STEP_CHARGE_NS:.4f}n 0"]
        node = f"xslice.{gate}"
        lines.append(f"is_{node.replace('.', '_')} 0 {node} pwl({' '.join(points)})")
    lines += sequence.sources()[:2]
    lines.append(tran(sequence.end_ns))
    ends = {"trim_end_ns": sequence.end_ns - ADDRESS_LEAD_NS, "edge_end_ns": sequence.reads[1][0] + PERIOD_NS - ADDRESS_LEAD_NS}
    plan = [f"steps {TRIM_STEPS}", *(f"{key} {value:.1f}" for key, value in ends.items())]
    plan += [f"reference {q:.6e}" for q in references] + [f"read {rise:.4f}" for rise, _ in sequence.reads]
    return lines, plan


SLICE_WAVES = ("v(clk) v(xslice.xcolumns.sae) v(xslice.xcolumns.rsn) v(xslice.xcolumns.sn0) v(xslice.xcolumns.sn1) "
               "v(xslice.xcolumns.sn2) v(xslice.xcolumns.sn3) v(q0) v(q1) v(q2) v(q3) "
               "i(vsl0) i(vsl1) i(vsl2) i(vsl3) i(vslref)")


def trim_search(plan):
    """Control lines that find, from the trim run just made, the reference charge at which bit 0 trips at 10 uA."""
    references = [float(line.split()[1]) for line in plan if line.startswith("reference")]
    rises = [float(line.split()[1]) for line in plan if line.startswith("read")]
    lines = ["let diff0 = v(xslice.xcolumns.sn0) - v(xslice.xcolumns.rsn)"]
    for j, rise in enumerate(rises):
        lines += [f"meas tran sae_{j} when v(xslice.xcolumns.sae)=0.6 rise=1 td={rise:.4f}n",
                  f"meas tran dec_{j} find v(q0) at={rise + PERIOD_NS / 2 - 0.1:.4f}n",
                  f"meas tran cell_{j} find i(vsl0) at=$&sae_{j}",
                  f"meas tran ref_{j} find i(vslref) at=$&sae_{j}",
                  f"meas tran dv_{j} find diff0 at=$&sae_{j}"]
    lines += ["let qstar = 0", "let found = 0"]
    for j in range(len(rises) - 1):
        step = references[j + 1] - references[j]
        lines += [f"if dec_{j} > 0.6", f"if dec_{j + 1} < 0.6", "if found < 0.5",
                  "let frac = 0.5",
                  f"if dv_{j} <= 0", f"if dv_{j + 1} > dv_{j}", f"if dv_{j + 1} >= 0",
                  f"let frac = dv_{j} / (dv_{j} - dv_{j + 1})", "end", "end", "end",
                  f"let cell = cell_{j} + frac * (cell_{j + 1} - cell_{j})",
                  f"let slope = (ref_{j + 1} - ref_{j}) / {step:.6e}",
                  f"let qstar = {references[j]:.6e} + frac * {step:.6e} + ({TRIM_TARGET_A:.3e} - cell) / slope",
                  "let found = 1", "end", "end", "end"]
    return lines


def trim_control(plan):
    """Trim at 27 C and 1.2 V, both edges at the corner with the trimmed reference, and the trim again at the end.

    The mismatch draw stays through reset; the corner's temperature comes back with each reset.
    """
    values = dict(line.split() for line in plan if line.split()[0].endswith("_ns"))
    trim_end, edge_end = values["trim_end_ns"], values["edge_end_ns"]
    at_27 = ["alterparam trim_phase = 1", "alterparam vdd = 1.2", "reset", "option temp=27"]
    return [".control", "set noprogress", "option method=gear reltol=1e-4", f"save {SLICE_WAVES}",
            "set wr_singlescale", "set wr_vecnames",
            *at_27, f"tran 0.2n {trim_end}n", f"wrdata trim.txt {SLICE_WAVES}",
            *trim_search(plan),
            "let trim_used_fc = qstar * 1e15", "print trim_used_fc found",
            'set q_trimmed = "$&qstar"', "set vdd_corner = \"$&vdd_corner\"",
            "alterparam trim_phase = 0", "alterparam q_trimmed = $q_trimmed", "alterparam vdd = $vdd_corner", "reset",
            f"tran 0.2n {edge_end}n", f"wrdata corner.txt {SLICE_WAVES}",
            *at_27, f"tran 0.2n {trim_end}n", f"wrdata repeat.txt {SLICE_WAVES}", ".endc"]


BENCHES = {"wakeup": wakeup, "pattern": pattern, "access": access, "read_power": read_power, "powerdown": powerdown, "offset": offset}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=[*BENCHES, "disturb", "trim", "all"])
    parser.add_argument("--out", default="build/stimulus")
    parser.add_argument("--charges", default=str(CHARGES))
    args = parser.parse_args()
    charges = read_charges(args.charges)
    for name in (list(BENCHES) + ["disturb", "trim"] if args.bench == "all" else [args.bench]):
        if name == "disturb":
            lines, elements, window = disturb(charges)
            write(Path(args.out) / "disturb_control.spice", disturb_control(elements, window, charges))
            write(Path(args.out) / "disturb.spice", lines)
        elif name == "trim":
            lines, plan = trim(charges)
            write(Path(args.out) / "trim.spice", lines)
            (Path(args.out) / "trim.plan").write_text("\n".join(plan) + "\n")
            write(Path(args.out) / "trim_control.spice", trim_control(plan))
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
