#!/usr/bin/env python3
"""Edge currents, their margins to the reference cell and V_BL at every corner and crossing, from the window bench."""

import sys

import bench_figures

OUT = bench_figures.ROOT / "build" / "corners"

# name, corner, supply, temperature, passives (None: those of the corner)
CONDITIONS = [
    ("tt", "tt", 1.20, 27, None),
    ("ss", "ss", 1.08, -20, None),
    ("ff", "ff", 1.32, 85, None),
    ("sf", "sf", 1.08, -20, None),
    ("fs", "fs", 1.08, 85, None),
    ("ss_hot", "ss", 1.08, 85, None),
    ("ff_hot_low", "ff", 1.08, 85, None),
    ("ff_cold_high", "ff", 1.32, -20, None),
    ("ss_bcs_passives", "ss_bcs", 1.08, -20, "bcs"),
    ("ff_wcs_passives", "ff_wcs", 1.32, 85, "wcs"),
]

# The passives against the transistors need corners of their own, which signoff sim takes from a configuration.
PASSIVES = bench_figures.ROOT / "tests" / "cases" / "crossings.toml"
FIGURES = ["i_erased_ua", "i_programmed_ua", "i_reference_ua", "v_bl_mv"]


def main():
    print(f"{'condition':18} {'erased uA':>10} {'programmed uA':>14} {'reference uA':>13} {'erased margin':>14} "
          f"{'programmed margin':>18} {'V_BL mV':>8}")
    failed = 0
    for name, corner, vdd, temp, passives in CONDITIONS:
        try:
            config = PASSIVES if passives else bench_figures.CONFIG
            run = bench_figures.simulate("window", corner, OUT / name, at=[("vdd", vdd), ("temp", temp)], config=config)
            if missing := [figure for figure in FIGURES if figure not in run.figures]:
                raise bench_figures.BenchError(f"no {', '.join(missing)} in the logs")
        except bench_figures.BenchError as error:
            print(f"{name:18} failed: {error}")
            failed += 1
            continue
        erased, programmed, reference, bitline = (run.figures[figure] for figure in FIGURES)
        print(f"{name:18} {erased:10.2f} {programmed:14.3f} {reference:13.2f} {erased - reference:14.2f} "
              f"{reference - programmed:18.2f} {bitline:8.0f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
