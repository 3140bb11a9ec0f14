#!/usr/bin/env python3
"""Window and access benches once at each crossing of the specification's supply, temperature and process ranges."""

import sys

import bench_figures

OUT = bench_figures.ROOT / "build" / "crossings"
ACCESS_MAX_NS = 8.0
MARGIN_MIN_UA = 4.0
BITLINE_MV = (150.0, 450.0)

# The passives against the transistors need corners of their own, which signoff sim takes from a configuration.
PASSIVES = bench_figures.ROOT / "tests" / "cases" / "crossings.toml"

# name, corner, supply, temperature, passives (None: those of the corner)
CASES = [
    ("ss_cold", "ss", 1.08, -20, None),
    ("fs_hot_low", "fs", 1.08, 85, None),
    ("ff_hot_low", "ff", 1.08, 85, None),
    ("ff_cold_high", "ff", 1.32, -20, None),
    ("ss_bcs_passives", "ss_bcs", 1.08, -20, "bcs"),
    ("ff_wcs_passives", "ff_wcs", 1.32, 85, "wcs"),
]
BENCHES = ["window", "access"]



def need(figures, *names):
    if missing := [name for name in names if name not in figures]:
        raise bench_figures.BenchError(f"no {', '.join(missing)} in the logs")
    return [figures[name] for name in names]


def judge_window(figures):
    erased, programmed, reference, bitline, erased_bitline = need(
        figures, "i_erased_ua", "i_programmed_ua", "i_reference_ua", "v_bl_mv", "v_bl_erased_mv")
    shown = {"erased_ua": erased, "programmed_ua": programmed, "reference_ua": reference,
             "erased_margin_ua": erased - reference, "programmed_margin_ua": reference - programmed,
             "v_bl_mv": bitline, "v_bl_erased_mv": erased_bitline}
    misses = []
    if erased - reference < MARGIN_MIN_UA:
        misses.append(f"erased margin under {MARGIN_MIN_UA:g} uA")
    if reference - programmed < MARGIN_MIN_UA:
        misses.append(f"programmed margin under {MARGIN_MIN_UA:g} uA")
    for name in ("v_bl_mv", "v_bl_erased_mv"):
        if not BITLINE_MV[0] <= shown[name] <= BITLINE_MV[1]:
            misses.append(f"{name} outside {BITLINE_MV[0]:g} to {BITLINE_MV[1]:g} mV")
    return shown, misses


def judge_access(figures):
    if figures.get("access_void"):
        return {"access_void": 1}, ["reads wrong, so no access time"]
    (access,) = need(figures, "t_access_ns")
    shown = {"t_access_ns": access}
    shown.update({f"q{bit}_ns": figures[f"t_access_q{bit}_ns"] for bit in range(4) if f"t_access_q{bit}_ns" in figures})
    return shown, [] if access <= ACCESS_MAX_NS else [f"over {ACCESS_MAX_NS:g} ns"]


def case_line(name, condition, bench, verdict, text):
    return f"{name:16} {condition:22} {bench:7} {verdict:5} {text}"


def main():
    judges = {"window": judge_window, "access": judge_access}
    failed = 0
    print(case_line("case", "condition", "bench", "", "figures"))
    for name, corner, vdd, temp, passives in CASES:
        condition = f"{corner} {passives or ''} {vdd:g} V {temp:g} C".replace("  ", " ")
        for bench in BENCHES:
            out = OUT / f"{name}_{bench}"
            try:
                config = PASSIVES if passives else bench_figures.CONFIG
                run = bench_figures.simulate(bench, corner, out, at=[("vdd", vdd), ("temp", temp)], config=config)
                shown, misses = judges[bench](run.figures)
            except bench_figures.BenchError as error:
                print(case_line(name, condition, bench, "FAIL", f"no figures: {error}"), flush=True)
                failed += 1
                continue
            text = " ".join(f"{key}={value:.4g}" for key, value in shown.items())
            text += f" cpu_s={run.cpu_seconds:.0f}"
            if misses:
                text += " (" + ", ".join(misses) + ")"
                failed += 1
            print(case_line(name, condition, bench, "FAIL" if misses else "PASS", text), flush=True)
    total = len(CASES) * len(BENCHES)
    print(f"{total - failed} of {total} cases pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
