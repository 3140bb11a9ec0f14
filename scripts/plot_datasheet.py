#!/usr/bin/env python3
"""Datasheet plots from the runs of `make datasheet` or of a sign-off run: reads at tt and ss, the access budget and
the offset spread.

runs holds model/spec/model and offset/spec/offset, as `make datasheet` fills it; for a sign-off run, model and
offset may both be links to build/signoff/agofloat."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLY = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08}
BLOCKS = ("decoder", "wordline", "bitline", "sense", "output")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    pass


def figures(log):
    """Every 'name = number' line of a command log."""
    if not log.is_file():
        raise PlotError(f"{log} not found; run make datasheet first")
    found = {}
    for line in log.read_text().split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def waves(path):
    if not path.is_file():
        raise PlotError(f"{path} not found")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {re.sub(r"^v\((.*)\)$", r"\1", name).split(".")[-1]: data[:, index] for index, name in enumerate(names)}


def read_plot(model, output):
    figure, axes = plt.subplots(4, 2, figsize=(9, 7), sharex=True)
    for column, corner in enumerate(("tt", "ss")):
        strobe = waves(model / corner / "bitline" / "waves.txt")
        sensed = waves(model / corner / "sense" / "waves.txt")
        top, wordline, sense, latch = axes[:, column]
        for name, columns, axis, label, style in (
                ("clk", strobe, top, "CLK", "-"), ("sae", strobe, top, "SAE", "-"),
                ("wl15", strobe, wordline, "WL15 (far row)", "-"), ("dwl", strobe, wordline, "DWL", "--"),
                ("sn0", sensed, sense, "SN0", "-"), ("rsn", sensed, sense, "RSN", "-"),
                ("one0", sensed, latch, "latch ONE0", "--"), ("zero0", sensed, latch, "latch ZERO0", "--"),
                ("q0", sensed, latch, "Q0", "-")):
            if name not in columns:
                raise PlotError(f"the {corner} block decks have no {name}")
            time = columns["time"] * 1e9
            window = (time > 515) & (time < 545)
            axis.plot(time[window], columns[name][window], style, label=label)
        top.set_title(f"{corner}, {SUPPLY[corner]} V")
        latch.set_xlabel("time (ns)")
        for axis in axes[:, column]:
            axis.set_ylabel("V")
            axis.grid(alpha=0.3)
            axis.legend(loc="upper right", fontsize=7)
    figure.suptitle("Bitline and sense decks of the model bench: F, then 0, at address 63, array extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def budget_plot(model, output):
    found = {corner: figures(model / corner / "command.log") for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(7, 4))
    bottom = np.zeros(len(CORNERS))
    for block in BLOCKS:
        values = np.array([found[corner][f"{block}_ns"] for corner in CORNERS])
        axis.bar(CORNERS, values, bottom=bottom, label=block)
        bottom += values
    transistors = [found[corner]["transistor_access_ns"] for corner in CORNERS]
    axis.plot(CORNERS, transistors, "kD", label="whole macro, transistors")
    axis.axhline(8, color="red", linestyle="--", linewidth=1, label="limit, 8 ns")
    axis.axhline(5, color="orange", linestyle=":", linewidth=1, label="stretch at ss, 5 ns")
    axis.set_ylabel("access time (ns)")
    axis.set_title("Access time and its budget by block (model bench)", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def offset_plot(offset, output, corner):
    logs = sorted(offset.glob(f"{corner}_sample_*/command.log"))
    if not logs:
        raise PlotError(f"no sample logs of {corner} under {offset}")
    offsets = {bit: [] for bit in range(4)}
    for log in logs:
        found = figures(log)
        for bit in range(4):
            if f"offset_b{bit}_ua" not in found:
                raise PlotError(f"{log} has no offset_b{bit}_ua")
            offsets[bit].append(found[f"offset_b{bit}_ua"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist([offsets[bit] for bit in range(4)], bins=12, stacked=True, label=[f"bit {bit}" for bit in range(4)])
    axis.axvline(-3, color="red", linestyle="--", linewidth=1)
    axis.axvline(3, color="red", linestyle="--", linewidth=1)
    axis.set_xlabel("offset referred to cell current (uA)")
    axis.set_ylabel("latches")
    axis.set_title(f"Offset before trim, {len(logs)} mismatch samples at {corner} (schematic)", fontsize=10)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder that make datasheet fills, or one whose model and offset link to a sign-off run")
    parser.add_argument("--offset-corner", default="ff")
    arguments = parser.parse_args(argv)
    model = arguments.runs / "model" / "spec" / "model"
    read_plot(model, ROOT / "doc" / "read_waveforms.png")
    budget_plot(model, ROOT / "doc" / "access_budget.png")
    offset_plot(arguments.runs / "offset" / "spec" / "offset", ROOT / "doc" / "offset_spread.png",
                arguments.offset_corner)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}")
