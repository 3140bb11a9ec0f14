#!/usr/bin/env python3
"""Block delays of the read path at one corner, each from a deck of its own, the timed model run on their sum, and
a whole-macro read of the worst access pattern to hold the model to."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402
import slice as readslice  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("decoder", "wordline", "bitline", "sense", "output")
MODEL_SOURCES = ("rtl/agofloat_model.sv", "tb/model_access_tb.sv")
CHECK_SOURCES = ("rtl/agofloat_model.sv", "tb/model_checks_tb.sv")
FAR_ROW = stimulus.FAR_ADDRESS >> 2
FAR_COLUMN = stimulus.FAR_ADDRESS & 3
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
WORDLINE_LOAD_FF = 60


class ModelBenchError(Exception):
    pass


@dataclass
class Edge:
    """A block's delay and the 20-80% time of the edge it hands on, in ns."""
    delay: float
    slew: float

    @property
    def ramp(self):
        """Length of a straight full-swing ramp with the same 20-80% time."""
        return self.slew / (SLEW_HIGH - SLEW_LOW)


# Waves

def first_crossing(time, signal, level, after, before, rising=None):
    """First time in (after, before) at which signal passes level (rising, falling or either), or None."""
    inside = np.nonzero((time > after) & (time < before))[0]
    for i in inside[:-1]:
        up = signal[i] <= level < signal[i + 1]
        down = signal[i] >= level > signal[i + 1]
        if (up and rising is not False) or (down and rising is not True):
            return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
    return None


def crossing(time, signal, level, after, before, rising, what):
    found = first_crossing(time, signal, level, after, before, rising)
    if found is None:
        direction = "rise" if rising else "fall"
        raise ModelBenchError(f"{what} did not {direction} through {level:.3f} V between {after * 1e9:.3f} and "
                              f"{before * 1e9:.3f} ns")
    return found


def slew(time, signal, vdd, after, before, rising, what):
    """20-80% time of the first full edge of signal in (after, before), in seconds."""
    levels = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if rising else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
    start = crossing(time, signal, levels[0], after, before, rising, what)
    stop = crossing(time, signal, levels[1], start, before, rising, what)
    return stop - start


def ramp(center_ns, length_ns, rising=True):
    """PWL points of a straight edge between the rails whose midpoint is at center_ns."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [(center_ns - length_ns / 2, low), (center_ns + length_ns / 2, high)]


def pwl(name, node, points, start):
    if not points:
        return f"{name} {node} 0 {start}"
    text = " ".join(f"{time:.4f}n {value}" for time, value in [(0.0, start)] + points)
    return f"{name} {node} 0 pwl({text})"


# Decks

def kit_cells():
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not kit.is_file():
        raise ModelBenchError(f"no kit standard cells at {kit}")
    return kit


def deck(title, header, netlist, body, waves, end_ns, includes=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {kit_cells()}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in includes]
    lines += ["", "vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", "vss vss 0 0", *body, stimulus.tran(end_ns),
              ".control", "set noprogress", "option method=gear reltol=1e-3 vntol=1e-4", f"save {' '.join(waves)}",
              "run", "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(waves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    folder = Path(folder) / name
    readslice.simulate(folder, text, minutes=30)
    return readslice.load(folder / "waves.txt")


def array_rows(driven=(), pd="pdi"):
    """Row drivers of the array's control gates, the reference row and the dummy row.

    Rows in driven take their wordline from the deck; their driver's own wordline output is left on a stub, so that
    the control gate still comes from its real driver.
    """
    lines = []
    for row in range(16):
        wordline = f"stub{row}" if row in driven else f"wl{row}"
        lines.append(f"xrow{row} vss vss {pd} {wordline} cg{row} vdd vss row_driver")
    dummy = "stubd" if "dwl" in driven else "dwl"
    lines += [f"xdummy vss vdd {pd} {dummy} dcg vdd vss row_driver", f"xrefrow pdb pdb {pd} rwl rcg vdd vss row_driver"]
    return lines


def array_instance(bitlines=None):
    names = [f"bl{column}" for column in range(16)] + ["rbl", "pbl"]
    bitlines = " ".join(bitlines or name for name in names)
    wordlines = " ".join(f"wl{row}" for row in range(16))
    gates = " ".join(f"cg{row}" for row in range(16))
    return f"xarray {bitlines} {wordlines} dwl rwl {gates} dcg rcg vss vss cell_array"


def column_selects():
    """Select lines of the far column, held at the rails."""
    select = " ".join("vdd" if leg == FAR_COLUMN else "vss" for leg in range(4))
    select_bar = " ".join("vss" if leg == FAR_COLUMN else "vdd" for leg in range(4))
    return f"{select} {select_bar}"


CONTROL = ["xbclk clk clk_in vdrive vss sg13g2_buf_1", "xbpd pd pd_in vdrive vss sg13g2_buf_1",
           "xbuffer clk pd clki clkn pdi pdb vdd vss control_buffer",
           "cw_clki clki vss 20f", "cw_clkn clkn vss 5f", "cw_pdi pdi vss 20f", "cw_pdb pdb vss 20f"]
PD_FALL_NS = stimulus.PD_FALL_NS
FIRST_RISE_NS = stimulus.PD_FALL_NS + stimulus.WAKE_NS
CLOCK_EDGE_NS = stimulus.EDGE_NS


def clock_sources(rises):
    clock = []
    for rise in rises:
        clock += [(rise, "0"), (rise + CLOCK_EDGE_NS, "{vdd}"), (rise + stimulus.PERIOD_NS / 2, "{vdd}"),
                  (rise + stimulus.PERIOD_NS / 2 + CLOCK_EDGE_NS, "0")]
    power = [(PD_FALL_NS, "{vdd}"), (PD_FALL_NS + CLOCK_EDGE_NS, "0")]
    return [pwl("vclk_in", "clk_in", clock, "0"), pwl("vpd_in", "pd_in", power, "{vdd}")]


# Decoder: CLK through the kit buffer and the control buffer into the predecoders, loaded by the row drivers

DECODED = ("pa3", "pb3", "dp0")


def decoder_deck(header, netlist):
    rise = 30.0
    body = clock_sources([rise])
    body += CONTROL
    body += ["xrows vdd vdd vdd vdd clki pdi pdb " + " ".join(f"wl{row}" for row in range(16)) + " "
             + " ".join(f"cg{row}" for row in range(16)) + " dwl dcg rwl rcg vdd vss row_decoder"]
    # The wordlines are the stage after the one measured here, so each carries a lumped estimate of its line.
    body += [f"cl_wl{row} wl{row} vss {WORDLINE_LOAD_FF}f" for row in range(16)]
    body += [f"cl_dwl dwl vss {WORDLINE_LOAD_FF}f", f"cl_rwl rwl vss {WORDLINE_LOAD_FF}f"]
    # The sense timer's clock gates load CLK and CLKN as in the column path; its inputs hold it idle.
    body += ["xtimer vdd vss clki clkn pdi pdb sae rst vdd vss sense_timer", "cw_rst rst vss 10f"]
    waves = ["v(clk_in)", "v(clk)"] + [f"v(xrows.{node})" for node in DECODED]
    return deck("decoder block of the model bench", header, netlist, body, waves, rise + 8.0,
                ["row_decoder.spice"]), rise


def decoder_edge(columns, rise, vdd):
    time, source, pin = readslice.need(columns, "time", "clk_in", "clk")
    start, stop = rise * 1e-9, (rise + 5.0) * 1e-9
    half = vdd / 2
    clock = crossing(time, pin, half, start - 1e-9, stop, True, "CLK at the macro pin")
    buffered = clock - crossing(time, source, half, start - 1e-9, stop, True, "the CLK source")
    outputs = {}
    for node in DECODED:
        (signal,) = readslice.need(columns, node)
        outputs[node] = (crossing(time, signal, half, clock, stop, True, f"predecoder output {node}"), signal)
    slowest = max(outputs, key=lambda node: outputs[node][0])
    when, signal = outputs[slowest]
    edge = Edge((when - clock) * 1e9, slew(time, signal, vdd, clock, stop, True, slowest) * 1e9)
    return edge, buffered * 1e9, slowest


# Wordline: a row driver and the dummy driver on the extracted array, from the predecoders' edge

def wordline_deck(header, netlist, charges, decoded):
    start = 60.0
    body = [pwl("vclk_in", "clk_in", [], "0"), pwl("vpd_in", "pd_in", [(PD_FALL_NS, "{vdd}"),
                                                                      (PD_FALL_NS + CLOCK_EDGE_NS, "0")], "{vdd}")]
    body += CONTROL
    body += [line for line in array_rows() if not line.startswith((f"xrow{FAR_ROW} ", "xdummy "))]
    body += [f"xrow{FAR_ROW} pa pb pdi wl{FAR_ROW} cg{FAR_ROW} vdd vss row_driver",
             "xdummy dp vdd pdi dwl dcg vdd vss row_driver"]
    edge = ramp(start, decoded.ramp)
    body += [pwl("vpa", "pa", edge, "0"), pwl("vpb", "pb", edge, "0"), pwl("vdp", "dp", edge, "0")]
    body += ["cw_pa pa vss 10f", "cw_pb pb vss 10f", "cw_dp dp vss 10f"]
    # Bitlines at VSS, where the unselected ones sit; the selected one is 0.15 to 0.45 V higher.
    body.append(array_instance(bitlines="vss"))
    body += stimulus.charge_sources("xarray", stimulus.cell_charges(stimulus.word_image(0xF), charges))
    waves = ["v(pa)", f"v(wl{FAR_ROW})", "v(dwl)"]
    return deck("wordline block of the model bench", header, netlist, body, waves, start + 8.0), start


def wordline_edges(columns, start, vdd):
    time, driven = readslice.need(columns, "time", "pa")
    after, before = (start - 3.0) * 1e-9, (start + 8.0) * 1e-9
    half = vdd / 2
    begin = crossing(time, driven, half, after, before, True, "the predecoder edge")
    found = {}
    for node in (f"wl{FAR_ROW}", "dwl"):
        (signal,) = readslice.need(columns, node)
        when = crossing(time, signal, half, begin, before, True, node)
        found[node] = Edge((when - begin) * 1e9, slew(time, signal, vdd, begin - 1e-9, before, True, node) * 1e9)
    return found


# Bitline: the dummy wordline's edge into the replica column and the sense timer, to the strobe

SENSE_WORDS = (0xF, 0x0, 0xF)


def wordline_sources(rises, lead_ns, wordline, dummy):
    """The far wordline and the dummy wordline as their drivers give them, lead_ns after each CLK rise at the pin."""
    far, fired = [], []
    for rise in rises:
        center = rise + lead_ns
        fall = rise + stimulus.PERIOD_NS / 2 + lead_ns
        far += ramp(center, wordline.ramp) + ramp(fall, wordline.ramp, rising=False)
        fired += ramp(center, dummy.ramp) + ramp(fall, dummy.ramp, rising=False)
    return [pwl("vwl", f"wl{FAR_ROW}", far, "0"), pwl("vdwl", "dwl", fired, "0")]


def read_context(charges, rises):
    body = clock_sources(rises) + CONTROL + array_rows(driven=(FAR_ROW, "dwl")) + [array_instance()]
    body += stimulus.charge_sources("xarray", stimulus.cell_charges(stimulus.word_image(SENSE_WORDS[0]), charges))
    body += stimulus.word_steps("xarray", list(SENSE_WORDS), rises, charges)
    body += [f"cq{bit} q{bit} vss 25f" for bit in range(4)]
    return body


def reads():
    return [FIRST_RISE_NS + stimulus.PERIOD_NS * number for number in range(len(SENSE_WORDS))]


def bitline_deck(header, netlist, charges, lead_ns, wordlines):
    rises = reads()
    body = read_context(charges, rises)
    body += wordline_sources(rises, lead_ns, wordlines[f"wl{FAR_ROW}"], wordlines["dwl"])
    bitlines = " ".join(f"bl{column}" for column in range(16))
    body.append(f"xcolumns {bitlines} rbl pbl dwl {column_selects()} clki clkn pdi pdb q0 q1 q2 q3 vdd vss column_path")
    # CLK and the far wordline are kept for the datasheet's plot.
    waves = ["v(clk)", f"v(wl{FAR_ROW})", "v(dwl)", "v(xcolumns.rst)", "v(xcolumns.sae)"]
    return deck("bitline block of the model bench", header, netlist, body, waves, rises[-1] + stimulus.PERIOD_NS,
                ["column_path.spice"]), rises


def bitline_edge(columns, rises, vdd):
    """Slowest time from the dummy wordline to the strobe (RST falling at the latches) over the reads."""
    time, dummy, strobe = readslice.need(columns, "time", "dwl", "rst")
    half = vdd / 2
    found = []
    for rise in rises:
        after, before = rise * 1e-9, (rise + stimulus.PERIOD_NS / 2) * 1e-9
        fired = crossing(time, dummy, half, after, before, True, "the dummy wordline")
        when = crossing(time, strobe, half, fired, before, False, "the strobe RST")
        found.append(Edge((when - fired) * 1e9, slew(time, strobe, vdd, fired, before, False, "RST") * 1e9))
    return max(found, key=lambda edge: edge.delay)


# Sense: the strobe's edge into the latches, their data lines carrying the edge cells, to the resolved latch

def sense_path():
    """The column path without its sense timer, with the latches' strobe RST as a port that the deck drives."""
    text = (ROOT / "spice" / "column_path.spice").read_text()
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    starts = [index for index, line in enumerate(joined) if line.lower().startswith(".subckt column_path ")]
    if len(starts) != 1:
        raise ModelBenchError("spice/column_path.spice has no single column_path subcircuit")
    start = starts[0]
    end = next((index for index in range(start, len(joined)) if joined[index].lower().startswith(".ends")), None)
    if end is None:
        raise ModelBenchError("the column_path subcircuit has no .ends")
    body = joined[start + 1:end]
    timers = [line for line in body if line.lower().startswith("xtimer ")]
    if len(timers) != 1 or " rst " not in f" {timers[0].lower()} ":
        raise ModelBenchError("the column path has no single sense timer driving rst")
    header = joined[start].replace("column_path", "sense_path", 1) + " RST"
    return [header] + [line for line in body if line not in timers] + [".ends"]


def sense_deck(header, netlist, charges, lead_ns, wordlines, strobe):
    rises = reads()
    body = read_context(charges, rises)
    body += wordline_sources(rises, lead_ns, wordlines[f"wl{FAR_ROW}"], wordlines["dwl"])
    body += sense_path()
    bitlines = " ".join(f"bl{column}" for column in range(16))
    body.append(f"xcolumns {bitlines} rbl pbl dwl {column_selects()} clki clkn pdi pdb q0 q1 q2 q3 vdd vss rst "
                "sense_path")
    points = []
    for rise in rises:
        points += ramp(rise + lead_ns + strobe.delay, strobe.ramp, rising=False)
        points += ramp(rise + stimulus.PERIOD_NS / 2 + 0.3, strobe.ramp)
    body.append(pwl("vrst", "rst", points, "{vdd}"))
    # SN0, RSN and Q0 are kept for the datasheet's plot.
    waves = ["v(rst)", "v(xcolumns.sn0)", "v(xcolumns.rsn)", "v(q0)"]
    waves += [f"v(xcolumns.{side}{bit})" for side in ("one", "zero") for bit in range(4)]
    return deck("sense block of the model bench", header, netlist, body, waves, rises[-1] + stimulus.PERIOD_NS), rises


@dataclass
class Decision:
    """The slowest latch decision of one direction: its delay from the strobe in ns, and the latch nodes around it.

    The nodes are kept as (time from the decision in ns, one, zero), so that the output deck can replay the edge that
    the output latch really sees.
    """
    delay: float
    nodes: tuple


DIRECTIONS = {"rising": "one", "falling": "zero"}
REPLAY_BEFORE_NS, REPLAY_AFTER_NS, REPLAY_POINTS = 1.0, 1.5, 80


def sense_edges(columns, rises, vdd):
    """Slowest time from the strobe to a resolved latch (its nodes half the supply apart), for each Q direction.

    Q rises when ONE wins (an erased cell) and falls when ZERO wins (a programmed cell).
    """
    time, strobe = readslice.need(columns, "time", "rst")
    half = vdd / 2
    found = {}
    for rise in rises:
        after, before = rise * 1e-9, (rise + stimulus.PERIOD_NS / 2) * 1e-9
        released = crossing(time, strobe, half, after, before, False, "the strobe RST")
        for bit in range(4):
            one, zero = readslice.need(columns, f"one{bit}", f"zero{bit}")
            resolved = crossing(time, np.abs(one - zero), half, released, before, True, f"latch {bit}")
            direction = "rising" if np.interp(resolved, time, one) > np.interp(resolved, time, zero) else "falling"
            delay = (resolved - released) * 1e9
            if direction not in found or delay > found[direction].delay:
                window = np.linspace(resolved - REPLAY_BEFORE_NS * 1e-9, resolved + REPLAY_AFTER_NS * 1e-9,
                                     REPLAY_POINTS)
                nodes = ((window - resolved) * 1e9, np.interp(window, time, one), np.interp(window, time, zero))
                found[direction] = Decision(delay, nodes)
    if missing := [direction for direction in DIRECTIONS if direction not in found]:
        raise ModelBenchError(f"no latch decided for Q {' or '.join(missing)}, so that direction is not timed")
    return found


# Output: the latch's decision edge through the output latch to Q at 50% into 25 fF

# Each decision is held for OUTPUT_HOLD_NS, well past a sense phase, so that a slow output stage still gives a figure.
OUTPUT_EVENTS_NS = {"rising": 20.0, "falling": 40.0}
OUTPUT_HOLD_NS = 15.0


def output_deck(header, netlist, decisions):
    """The output latch driven by the latch nodes of each direction's slowest decision, replayed around it."""
    body = [pwl("vpd_in", "pd_in", [(10.0, "{vdd}"), (10.0 + CLOCK_EDGE_NS, "0")], "{vdd}"),
            "xbpd pdi pd_in vdrive vss sg13g2_buf_1",
            "xlatch one zero pdi q vdd vss output_latch", "cq q vss 25f"]
    points = {"one": [], "zero": []}
    for direction, at in OUTPUT_EVENTS_NS.items():
        offsets, one, zero = decisions[direction].nodes
        for name, values in (("one", one), ("zero", zero)):
            points[name] += [(at + offset, f"{value:.5f}") for offset, value in zip(offsets, values)]
            points[name] += [(at + OUTPUT_HOLD_NS, f"{values[-1]:.5f}"), (at + OUTPUT_HOLD_NS + 0.1, f"{values[0]:.5f}")]
    for name in ("one", "zero"):
        body.append(pwl(f"v{name}", name, points[name], f"{decisions['rising'].nodes[1 if name == 'one' else 2][0]:.5f}"))
    waves = ["v(one)", "v(zero)", "v(q)"]
    end = max(OUTPUT_EVENTS_NS.values()) + OUTPUT_HOLD_NS + 1.0
    return deck("output block of the model bench", header, netlist, body, waves, end), OUTPUT_EVENTS_NS


def output_edges(columns, times, vdd):
    """Q rising after ONE wins and Q falling after ZERO wins, each from the decision to Q at half the supply."""
    time, one, zero, output = readslice.need(columns, "time", "one", "zero", "q")
    half = vdd / 2
    delays = {}
    for direction, at in times.items():
        after, before = (at - 3.0) * 1e-9, (at + OUTPUT_HOLD_NS) * 1e-9
        decided = crossing(time, np.abs(one - zero), half, after, before, True, f"the decision for Q {direction}")
        changed = crossing(time, output, half, decided, before, direction == "rising", f"Q {direction}")
        delays[direction] = (changed - decided) * 1e9
    return delays


# Whole macro at the worst pattern

def macro_top():
    """The macro's top subcircuit without its includes, which the bench gives from the signed-off netlist."""
    text = (ROOT / "spice" / "agofloat.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def macro_deck(header, netlist, charges):
    sources, words = stimulus.worst_reads("xmacro.xarray", charges)
    lines = ["* whole-macro read of the worst access pattern for the model bench", f".include {header}",
             f".include {netlist}", f".include {kit_cells()}", f".include {ROOT / 'spice' / 'row_decoder.spice'}",
             f".include {ROOT / 'spice' / 'column_path.spice'}", macro_top(),
             (ROOT / "benches" / "macro_harness.spice").read_text(), *sources, ".control", "set noprogress",
             "option method=gear reltol=1e-3 vntol=1e-4", "save v(clk) v(q0) v(q1) v(q2) v(q3)", "run",
             "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3)", ".endc",
             ".end"]
    return "\n".join(lines) + "\n", words


def transistor_access(folder, header, netlist, vdd, charges):
    folder = Path(folder) / "macro"
    text, words = macro_deck(header, netlist, charges)
    try:
        readslice.simulate(folder, text, minutes=40)
        waves = readout.load_waves(folder / "waves.txt")
        report = readout.access_report(waves, readout.find_reads(waves, vdd), words, vdd, 0)
    except (readslice.SliceError, readout.ReadoutError) as error:
        raise ModelBenchError(f"whole-macro read: {error}") from None
    return figure(report, "t_access_ns", "whole-macro read"), figure(report, "bit_errors", "whole-macro read")


# Timed model in Icarus

def figure(lines, name, source):
    """The number printed as 'name = number' in lines; a missing or garbled one fails."""
    for line in lines:
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise ModelBenchError(f"{source}: {name} is not a number: {line.strip()}") from None
    raise ModelBenchError(f"{source} printed no {name}")


def icarus(folder, name, sources, parameters):
    """Compiles and runs one testbench; returns the lines it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelBenchError(f"{tool} is not on PATH")
    compiled = folder / f"{name}.vvp"
    steps = (["iverilog", "-g2012", "-o", str(compiled), *parameters, *(str(ROOT / source) for source in sources)],
             ["vvp", "-n", str(compiled)])
    output = ""
    for step in steps:
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=120)
        output += done.stdout + done.stderr
        if done.returncode != 0:
            (folder / f"{name}.log").write_text(output)
            raise ModelBenchError(f"{step[0]} failed: {(done.stderr or done.stdout).strip()[:300]}")
    (folder / f"{name}.log").write_text(output)
    return output.split("\n")


def model_access(folder, delays):
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "access.hex"
    image.write_text("".join("f\n" if address == 63 else "0\n" for address in range(64)))
    parameters = [f"-Pmodel_access_tb.T_{name.upper()}_NS={delays[name]:.4f}" for name in BLOCKS]
    parameters.append(f'-Pmodel_access_tb.IMAGE="{image}"')
    lines = icarus(folder, "model_access", MODEL_SOURCES, parameters)
    return figure(lines, "t_access_ns", "model"), figure(lines, "bit_errors", "model"), figure(lines, "violations", "model")


def model_checks(folder):
    """Failures of the model's own checks (violations it must flag, reads it must pass) in their testbench."""
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    image = ROOT / "tests" / "cases" / "model" / "access.hex"
    lines = icarus(folder, "model_checks", CHECK_SOURCES, [f'-Pmodel_checks_tb.IMAGE="{image}"'])
    return figure(lines, "check_failures", "model checks")


# Bench

def block_delays(folder, header, netlist, vdd, charges):
    """Each block's delay from its own deck, each deck driven by the edge that the block before it hands on."""
    text, rise = decoder_deck(header, netlist)
    decoded, buffered, decoder_node = decoder_edge(simulate(folder, "decoder", text), rise, vdd)

    text, start = wordline_deck(header, netlist, charges, decoded)
    wordlines = wordline_edges(simulate(folder, "wordline", text), start, vdd)
    wordline = max(wordlines.values(), key=lambda edge: edge.delay)

    lead = buffered + CLOCK_EDGE_NS / 2 + decoded.delay + wordline.delay
    text, rises = bitline_deck(header, netlist, charges, lead, wordlines)
    strobe = bitline_edge(simulate(folder, "bitline", text), rises, vdd)

    text, rises = sense_deck(header, netlist, charges, lead, wordlines, strobe)
    decisions = sense_edges(simulate(folder, "sense", text), rises, vdd)

    text, times = output_deck(header, netlist, decisions)
    outputs = output_edges(simulate(folder, "output", text), times, vdd)

    # The sense and output delays of one direction belong together, so the slower pair goes into the sum.
    direction = max(DIRECTIONS, key=lambda name: decisions[name].delay + outputs[name])
    delays = {"decoder": decoded.delay, "wordline": wordline.delay, "bitline": strobe.delay,
              "sense": decisions[direction].delay, "output": outputs[direction]}
    notes = {"decoder_node": decoder_node, "slower_q": direction, "decoder_slew_ns": decoded.slew,
             **{f"{node}_ns": edge.delay for node, edge in wordlines.items()},
             "dummy_wordline_slew_ns": wordlines["dwl"].slew, "strobe_slew_ns": strobe.slew,
             **{f"sense_{name}_ns": decisions[name].delay for name in DIRECTIONS},
             **{f"output_{name}_ns": outputs[name] for name in DIRECTIONS}}
    return delays, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder, header, netlist, vdd, _ = readslice.environment()
    charges = stimulus.read_charges()

    delays, notes = block_delays(folder, header, netlist, vdd, charges)
    model, model_errors, violations = model_access(folder, delays)
    checks = model_checks(folder)

    # The model's figures are printed before the whole-macro read, so a run whose read fails still shows them.
    print("source: each block delay from a deck of its own with the array extracted; model access from Icarus "
          "on their sum; transistor access from a whole-macro read of the worst pattern with the array extracted")
    for name in BLOCKS:
        print(f"{name}_ns = {delays[name]:.4f}")
    print(f"block_sum_ns = {sum(delays.values()):.4f}")
    for name, value in notes.items():
        if isinstance(value, str):
            print(f"{name.replace('_', ' ')}: {value}")
        else:
            print(f"{name} = {value:.4f}")
    print(f"model_access_ns = {model:.4f}")
    print(f"model_bit_errors = {model_errors:g}")
    print(f"model_violations = {violations:g}")
    print(f"check_failures = {checks:g}", flush=True)
    if model_errors or violations:
        raise ModelBenchError(f"the model read {model_errors:g} bits wrong with {violations:g} timing violations")

    transistors, macro_errors = transistor_access(folder, header, netlist, vdd, charges)
    print(f"transistor_access_ns = {transistors:.4f}")
    print(f"transistor_bit_errors = {macro_errors:g}")
    print(f"access_error_pct = {100 * (model - transistors) / transistors:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, readslice.SliceError, stimulus.StimulusError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(2)
