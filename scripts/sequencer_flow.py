#!/usr/bin/env python3
"""Autoload sequencer through the stock ORFS flow on ihp-sg13g2, with routing and corner timing figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_INPUTS = ROOT / "flow" / "sequencer"
RTL = ROOT / "rtl" / "autoload_sequencer.sv"
DESIGN = "autoload_sequencer"
PLATFORM = "ihp-sg13g2"
INPUT_FILES = ("config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl", "corner_timing.tcl")
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTE_COMPLETE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type: \S.*$", re.MULTILINE)
DRC_BBOX = re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$",
                      re.MULTILINE)
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", re.MULTILINE)
TROUBLE = re.compile(r"^.*\b(?:Warning|Error|ERROR|WARNING)\b.*$", re.MULTILINE)
CHECK_TYPES_BEGIN = "check types begin"
CHECK_TYPES_END = "check types end"
CHECK_SECTIONS = {"max slew": ("slew", "Slew"), "max capacitance": ("capacitance", "Cap"),
                  "max fanout": ("fanout", "Fanout")}
CHECK_ROW = re.compile(rf"^\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)$")
DASHES = re.compile(r"^-{20,}$")


class FlowError(Exception):
    pass


# Report parsing

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(log_text, drc_text):
    """Violations left by the last detailed-route pass, checked against its DRC report."""
    counts = list(ROUTE_VIOLATIONS.finditer(log_text))
    completions = list(ROUTE_COMPLETE.finditer(log_text))
    if not counts:
        raise FlowError("no 'Number of violations' line in the detailed-route log")
    if not completions or completions[-1].start() < counts[-1].start():
        raise FlowError("detailed-route log ends before 'Complete detail routing'")
    final = int(counts[-1].group(1))

    entries = len(DRC_ENTRY.findall(drc_text))
    boxes = len(DRC_BBOX.findall(drc_text))
    if drc_text.strip() and (entries == 0 or entries != boxes):
        raise FlowError(f"DRC report unreadable: {entries} violation lines, {boxes} boxes")
    if entries != final:
        raise FlowError(f"detailed-route log says {final} violations, its DRC report lists {entries}")
    return final


def check_type_violations(log_text):
    """Slew, capacitance and fanout violators listed by report_check_types -violators between its markers."""
    lines = log_text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == CHECK_TYPES_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == CHECK_TYPES_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise FlowError("timing log lacks exactly one report_check_types between its markers")

    counts = {kind: 0 for kind, _ in CHECK_SECTIONS.values()}
    seen = set()
    section = None
    expect_header = False
    for line in lines[begins[0] + 1:ends[0]]:
        text = line.strip()
        if not text:
            continue
        if text in CHECK_SECTIONS:
            if section is not None and counts[CHECK_SECTIONS[section][0]] == 0:
                raise FlowError(f"report_check_types section '{section}' lists no violator")
            if text in seen:
                raise FlowError(f"report_check_types lists '{text}' twice")
            seen.add(text)
            section = text
            expect_header = True
            continue
        if section is None:
            raise FlowError(f"unreadable line before any report_check_types section: '{text}'")
        if expect_header:
            if text.split() != ["Pin", "Limit", CHECK_SECTIONS[section][1], "Slack"]:
                raise FlowError(f"unreadable header of report_check_types section '{section}': '{text}'")
            expect_header = False
            continue
        if DASHES.match(text):
            continue
        if not CHECK_ROW.match(text):
            raise FlowError(f"unreadable line in report_check_types section '{section}': '{text}'")
        counts[CHECK_SECTIONS[section][0]] += 1
    if section is not None and counts[CHECK_SECTIONS[section][0]] == 0:
        raise FlowError(f"report_check_types section '{section}' lists no violator")
    return counts


def corner_figures(log_text):
    """Setup and hold slack and antenna counts from one corner_timing.tcl log."""
    trouble = TROUBLE.findall(log_text)
    if trouble:
        raise FlowError(f"timing log has warnings or errors, first: {trouble[0].strip()}")

    slacks = {}
    for kind, value in WORST_SLACK.findall(log_text):
        if kind in slacks:
            raise FlowError(f"timing log has two 'worst slack {kind}' lines")
        slacks[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"timing log has no 'worst slack {kind}' line")

    nets = ANTENNA_NETS.findall(log_text)
    pins = ANTENNA_PINS.findall(log_text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("timing log lacks exactly one antenna summary")
    checks = check_type_violations(log_text)
    return {"setup": slacks["max"], "hold": slacks["min"], "antenna_nets": int(nets[0]), "antenna_pins": int(pins[0]),
            "check_types": sum(checks.values())}


def figures(route_log, drc_report, corner_logs):
    drc = route_violations(read_report(route_log), read_report(drc_report))
    corners = [corner_figures(read_report(path)) for path in corner_logs]
    if not corners:
        raise FlowError("no corner timed")

    # Antenna nets and slew, capacitance and fanout violators count as routing violations
    antennas = max(corner["antenna_nets"] for corner in corners)
    check_types = max(corner["check_types"] for corner in corners)
    return {
        "route_violations": drc + antennas + check_types,
        "check_type_violations": check_types,
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
    }


# Run folder

def run_folder(arguments):
    if arguments.out:
        folder = Path(arguments.out)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise FlowError("no run folder: set SIGNOFF_DIR or give --out")
    folder = folder.resolve()

    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if folder.is_relative_to(flow_home):
        raise FlowError(f"run folder {folder} is inside FLOW_HOME")
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"run folder {folder} is in the project tree outside build/")
    return folder


def prepare(folder):
    # Stale results would let make skip steps, so every run starts from an empty work area.
    design_dir = folder / "design"
    for stale in ("design", "logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    design_dir.mkdir(parents=True)
    (folder / "timing").mkdir()

    for name in INPUT_FILES:
        shutil.copy2(FLOW_INPUTS / name, design_dir / name)
    shutil.copy2(RTL, design_dir / RTL.name)
    return design_dir


# Flow and timing

def run_flow(folder, design_dir, environment):
    flow_home = environment["FLOW_HOME"]
    command = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={design_dir}/config.mk", f"WORK_HOME={folder}", "finish"]
    log = folder / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("ORFS flow failed (exit %d), end of %s:\n%s" % (result.returncode, log, "\n".join(tail)))


def time_corner(corner, folder, design_dir, results, environment):
    library = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / CORNER_LIBS[corner]
    if not library.is_file():
        raise FlowError(f"missing Liberty {library}")
    for needed in (results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"missing flow result {needed}")

    corner_environment = dict(environment, CORNER_LIB=str(library), FINAL_ODB=str(results / "6_final.odb"),
                              FINAL_SPEF=str(results / "6_final.spef"), SDC_PATH=str(design_dir / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(design_dir / "corner_timing.tcl")]
    log = folder / "timing" / f"{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=folder / "timing", env=corner_environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"openroad timing at the {corner} corner failed (exit {result.returncode}), see {log}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder for a manual run (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")

        folder = run_folder(arguments)
        design_dir = prepare(folder)
        environment = dict(os.environ, PWD=str(folder))

        run_flow(folder, design_dir, environment)

        results = folder / "results" / PLATFORM / DESIGN / "base"
        logs = folder / "logs" / PLATFORM / DESIGN / "base"
        reports = folder / "reports" / PLATFORM / DESIGN / "base"
        corner_logs = [time_corner(corner, folder, design_dir, results, environment) for corner in CORNER_LIBS]

        values = figures(logs / "5_2_route.log", reports / "5_route_drc.rpt", corner_logs)
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {values['route_violations']}")
    print(f"check_type_violations = {values['check_type_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
