#!/usr/bin/env python3
"""CPU time of one full-macro read cycle on one thread, at tt and ss: runs of 2 and 6 reads, differenced."""

import sys

import bench_figures
import stimulus

STIMULUS = bench_figures.ROOT / "build" / "stimulus" / "cycle.spice"
OUT = bench_figures.ROOT / "build" / "timing"
CORNERS = ["tt", "ss"]
SHORT, LONG = 2, 6


def write_stimulus(reads):
    lines, words = stimulus.cycle(stimulus.read_charges(), reads)
    stimulus.write(STIMULUS, lines, words)


def timed(corner, reads):
    # signoff sim reads the stimulus as it writes the deck, so the next run may rewrite it.
    write_stimulus(reads)
    run = bench_figures.simulate("cycle", corner, OUT / f"{corner}_{reads}")
    words = run.figures.get("words_read")
    if words != reads or "bit_errors" not in run.figures:
        raise bench_figures.BenchError(f"the {reads}-read run at {corner} read {words} words")
    return run


def main():
    for corner in CORNERS:
        short, long = timed(corner, SHORT), timed(corner, LONG)
        cycle = (long.cpu_seconds - short.cpu_seconds) / (LONG - SHORT)
        if cycle <= 0:
            raise bench_figures.BenchError(f"the {LONG}-read run at {corner} took no more CPU than the {SHORT}-read run")
        print(f"cycle_seconds_{corner} = {cycle:.2f}")
        print(f"run_seconds_{corner}_{SHORT} = {short.cpu_seconds:.1f}")
        print(f"run_seconds_{corner}_{LONG} = {long.cpu_seconds:.1f}")
        print(f"bit_errors_{corner} = {int(short.figures['bit_errors'] + long.figures['bit_errors'])}")


if __name__ == "__main__":
    try:
        main()
    except (bench_figures.BenchError, stimulus.StimulusError) as error:
        sys.exit(f"cycle_time: {error}")
