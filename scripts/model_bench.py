#!/usr/bin/env python3
"""Block delays of the read path at one corner, the timed model run on them, and a transistor read of the macro."""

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
MACRO_ADDRESSES = (63, 62, 63)
MODEL_SOURCES = ("rtl/agofloat_model.sv", "tb/model_access_tb.sv")


class ModelBenchError(Exception):
    pass


@dataclass
class ReadPath:
    """Times along the read path of one toggling bit, in seconds from the start of the run."""
    clk: float
    decoder: float
    wordline: float
    strobe: float
    resolved: float
    output: float

    def delays(self):
        edges = (self.clk, self.decoder, self.wordline, self.strobe, self.resolved, self.output)
        return {name: (later - earlier) * 1e9 for name, earlier, later in zip(BLOCKS, edges, edges[1:])}

    @property
    def access(self):
        return (self.output - self.clk) * 1e9


# Block delays on the read path of one address

FAR_ROW, FAR_COLUMN = 15, 3
STEP_NS = 3.0


def read_path_netlist():
    """Control buffer, one predecoder and the row drivers, the extracted array and the column path.

    Address 63 is wired in: the predecoder's code 0 output drives the far row and the dummy row, the other rows idle
    with their control gates up, and the column select lines sit at the rails for column 3.
    """
    lines = ["xbuffer clk pd clki clkn pdi pdb vdd vss control_buffer",
             "xpre vss vss clki p0 p1 p2 p3 vdd vss row_predecoder",
             f"xrow{FAR_ROW} p0 vdd pdi wl{FAR_ROW} cg{FAR_ROW} vdd vss row_driver",
             "xdummy p0 vdd pdi dwl dcg vdd vss row_driver",
             "xrefrow pdb pdb pdi rwl rcg vdd vss row_driver"]
    lines += [f"xrow{row} vss vss pdi wl{row} cg{row} vdd vss row_driver" for row in range(16) if row != FAR_ROW]
    bitlines = " ".join(f"bl{column}" for column in range(16))
    wordlines = " ".join(f"wl{row}" for row in range(16))
    gates = " ".join(f"cg{row}" for row in range(16))
    lines.append(f"xarray {bitlines} rbl pbl {wordlines} dwl rwl {gates} dcg rcg vss vss cell_array")
    select = " ".join("vdd" if leg == FAR_COLUMN else "vss" for leg in range(4))
    select_bar = " ".join("vss" if leg == FAR_COLUMN else "vdd" for leg in range(4))
    lines.append(f"xcolumns {bitlines} rbl pbl dwl {select} {select_bar} clki clkn pdi pdb q0 q1 q2 q3 vdd vss "
                 "column_path")
    lines += ["cw_clki clki vss 20f", "cw_clkn clkn vss 5f", "cw_pdi pdi vss 20f", "cw_pdb pdb vss 20f",
              "cw_p0 p0 vss 10f"]
    return lines


def read_path_charges(charges, reads):
    """Every data cell programmed but the far cell of each bit, which is erased, programmed and erased in turn."""
    image = [[False] * 16 for _ in range(16)]
    for bit in range(4):
        image[FAR_ROW][4 * bit + FAR_COLUMN] = True
    lines = stimulus.charge_sources("xarray", stimulus.cell_charges(image, charges))
    swing = charges["q_erased"] - charges["q_programmed"]
    for bit in range(4):
        gate = f"xarray.{stimulus.make_array.extracted(f'xr{FAR_ROW}c{4 * bit + FAR_COLUMN}.fg')}"
        points = [(0.0, 0)]
        for number, rise in enumerate(reads[1:], start=1):
            level = (-swing if number % 2 else swing) / ((STEP_NS - 0.5) * 1e-9)
            begin = rise - stimulus.PERIOD_NS / 2 + 0.5
            points += [(begin, 0), (begin + 0.5, level), (begin + STEP_NS - 0.5, level), (begin + STEP_NS, 0)]
        text = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)
        lines.append(f"istep_b{bit} 0 {gate} pwl({text})")
    return lines


READ_PATH_WAVES = (["v(clk)", "v(p0)", "v(dwl)", f"v(wl{FAR_ROW})", "v(xcolumns.sae)", "v(xcolumns.sn0)", "v(xcolumns.rsn)"]
                   + [f"v(xcolumns.one{bit})" for bit in range(4)] + [f"v(xcolumns.zero{bit})" for bit in range(4)]
                   + [f"v(q{bit})" for bit in range(4)])


def read_path_deck(header, netlist, charges):
    sequence = stimulus.Sequence()
    for _ in range(3):
        sequence.read(63)
    reads = [rise for rise, _ in sequence.reads]
    kit = kit_cells()
    lines = ["* read path of address 63 for the model bench", f".include {header}", f".include {netlist}",
             f".include {kit}", f".include {ROOT / 'spice' / 'column_path.spice'}", "",
             "vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", "vss vss 0 0",
             "xbclk clk clk_in vdrive vss sg13g2_buf_1", "xbpd pd pd_in vdrive vss sg13g2_buf_1"]
    lines += read_path_netlist() + [f"cq{bit} q{bit} vss 25f" for bit in range(4)]
    lines += read_path_charges(charges, reads)
    lines += [line for line in sequence.sources() if line.startswith(("vclk_in", "vpd_in"))]
    lines += [stimulus.tran(sequence.end_ns), ".control", "set noprogress",
              "option method=gear reltol=1e-3 vntol=1e-4", f"save {' '.join(READ_PATH_WAVES)}", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(READ_PATH_WAVES)}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", reads


def first_crossing(time, signal, level, after, before, rising=None):
    """First time in (after, before) at which signal passes level (rising, falling or either), or None."""
    inside = np.nonzero((time > after) & (time < before))[0]
    for i in inside[:-1]:
        up = signal[i] <= level < signal[i + 1]
        down = signal[i] >= level > signal[i + 1]
        if (up and rising is not False) or (down and rising is not True):
            return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
    return None


def toggled_paths(columns, reads, vdd):
    """The read path of every bit in every read, each read toggling every Q: up, down and up again."""
    time, clk, predecoded, dummy, sae = readslice.need(columns, "time", "clk", "p0", "dwl", "sae")
    half = vdd / 2
    paths = []
    for number, rise in enumerate(reads):
        start, stop = rise * 1e-9, (rise + stimulus.PERIOD_NS / 2) * 1e-9
        edge = first_crossing(time, clk, half, start - 1e-9, stop, rising=True)
        decoded = edge and first_crossing(time, predecoded, half, edge, stop, rising=True)
        fired = decoded and first_crossing(time, dummy, half, decoded, stop, rising=True)
        strobe = fired and first_crossing(time, sae, half, fired, stop, rising=True)
        if None in (edge, decoded, fired, strobe):
            raise ModelBenchError(f"read {number}: CLK, the predecoder, the dummy wordline or SAE never rose")
        for bit in range(4):
            one, zero, output = readslice.need(columns, f"one{bit}", f"zero{bit}", f"q{bit}")
            resolved = first_crossing(time, np.abs(one - zero), half, strobe, stop, rising=True)
            changed = resolved and first_crossing(time, output, half, resolved - 1e-9, stop, rising=number % 2 == 0)
            if changed is None:
                raise ModelBenchError(f"read {number}: Q{bit} did not toggle after its latch resolved")
            paths.append(ReadPath(edge, decoded, fired, strobe, resolved, changed))
    return paths


def block_delays(folder, header, netlist, vdd, charges):
    """Delays of the slowest bit over the reads of the read path, block by block."""
    text, reads = read_path_deck(header, netlist, charges)
    folder = Path(folder) / "read_path"
    readslice.simulate(folder, text, minutes=20)
    columns = readslice.load(folder / "waves.txt")
    slowest = max(toggled_paths(columns, reads, vdd), key=lambda path: path.access)
    return slowest.delays(), slowest.access


def kit_cells():
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not kit.is_file():
        raise ModelBenchError(f"no kit standard cells at {kit}")
    return kit


# Transistor read of the whole macro

def macro_top():
    """The macro's top subcircuit without its includes, which the bench gives from the signed-off netlist."""
    text = (ROOT / "spice" / "agofloat.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def macro_deck(header, netlist, charges):
    image = [[False] * 16 for _ in range(16)]
    for bit in range(4):
        image[15][4 * bit + 3] = True
    sequence = stimulus.Sequence()
    for address in MACRO_ADDRESSES:
        sequence.read(address)
    kit = kit_cells()
    lines = ["* whole-macro read for the model bench", f".include {header}", f".include {netlist}", f".include {kit}",
             f".include {ROOT / 'spice' / 'row_decoder.spice'}", f".include {ROOT / 'spice' / 'column_path.spice'}",
             macro_top(), (ROOT / "benches" / "macro_harness.spice").read_text()]
    lines += stimulus.charge_sources("xmacro.xarray", stimulus.cell_charges(image, charges)) + sequence.sources()
    lines += [stimulus.tran(sequence.end_ns), ".control", "set noprogress",
              "option method=gear reltol=1e-3 vntol=1e-4", "save v(clk) v(q0) v(q1) v(q2) v(q3)", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3)", ".endc",
              ".end"]
    words = [stimulus.word(image, address) for address in MACRO_ADDRESSES]
    return "\n".join(lines) + "\n", words


def transistor_access(folder, header, netlist, vdd, charges):
    folder = Path(folder) / "macro"
    text, words = macro_deck(header, netlist, charges)
    try:
        readslice.simulate(folder, text, minutes=20)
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


def model_access(folder, delays):
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelBenchError(f"{tool} is not on PATH")
    image = folder / "access.hex"
    image.write_text("".join("f\n" if address == 63 else "0\n" for address in range(64)))
    parameters = [f"-Pmodel_access_tb.T_{name.upper()}_NS={delays[name]:.4f}" for name in BLOCKS]
    parameters.append(f'-Pmodel_access_tb.IMAGE="{image}"')
    compiled = folder / "model_access.vvp"
    steps = (["iverilog", "-g2012", "-o", str(compiled), *parameters, *(str(ROOT / source) for source in MODEL_SOURCES)],
             ["vvp", "-n", str(compiled)])
    output = ""
    for step in steps:
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=120)
        output += done.stdout + done.stderr
        if done.returncode != 0:
            (folder / "model.log").write_text(output)
            raise ModelBenchError(f"{step[0]} failed: {(done.stderr or done.stdout).strip()[:300]}")
    (folder / "model.log").write_text(output)
    lines = output.split("\n")
    return figure(lines, "t_access_ns", "model"), figure(lines, "bit_errors", "model"), figure(lines, "violations", "model")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder, header, netlist, vdd, _ = readslice.environment()
    charges = stimulus.read_charges()

    delays, path_access = block_delays(folder, header, netlist, vdd, charges)
    model, model_errors, violations = model_access(folder, delays)
    if model_errors or violations:
        raise ModelBenchError(f"the model read {model_errors:g} bits wrong with {violations:g} timing violations")
    transistors, macro_errors = transistor_access(folder, header, netlist, vdd, charges)

    print("source: block delays from the read path of address 63 with the array extracted; model access from Icarus; "
          "transistor access from the whole macro with the array extracted")
    for name in BLOCKS:
        print(f"{name}_ns = {delays[name]:.4f}")
    print(f"read_path_access_ns = {path_access:.4f}")
    print(f"model_access_ns = {model:.4f}")
    print(f"model_bit_errors = {model_errors:g}")
    print(f"model_violations = {violations:g}")
    print(f"transistor_access_ns = {transistors:.4f}")
    print(f"transistor_bit_errors = {macro_errors:g}")
    print(f"access_error_pct = {100 * (model - transistors) / transistors:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, readslice.SliceError, stimulus.StimulusError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(2)
