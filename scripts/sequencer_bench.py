#!/usr/bin/env python3
"""Runs the sequencer's self-checking testbench and its reset test in Icarus, and prints their two counts."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer"

BENCHES = {
    "sequencer_tb": {
        "sources": ["rtl/autoload_sequencer.sv", "rtl/agofloat_model.sv", "tb/sequencer_tb.sv"],
        "parameters": {"CASES": f'"{CASES}"'},
        "figure": "failures",
    },
    "sequencer_reset_tb": {
        "sources": ["rtl/autoload_sequencer.sv", "tb/sequencer_reset_tb.sv"],
        "parameters": {},
        "figure": "reset_unknowns",
    },
}


class BenchError(Exception):
    pass


def parse_count(log, name):
    """The count printed once as 'name = N' in a testbench log; anything else is an error."""
    found = [line.strip() for line in log.splitlines() if line.split("=")[0].strip() == name]
    if not found:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines in the log: {found}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if not match:
        raise BenchError(f"unreadable line '{found[0]}'")
    return int(match.group(1))


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(top, bench, folder, iverilog, vvp):
    image = folder / f"{top}.vvp"
    command = [iverilog, "-g2012", "-o", str(image), "-s", top]
    for name, value in bench["parameters"].items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(ROOT / source) for source in bench["sources"]]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile (exit {compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / f"{top}.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"{top} stopped with exit {simulated.returncode}:\n{log[-2000:]}")
    return log


def output_folder(argument):
    if argument is not None:
        return Path(argument)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise BenchError("no run folder: SIGNOFF_DIR is not set and --out was not given")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder when not run by signoff (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = output_folder(arguments.out)
        folder.mkdir(parents=True, exist_ok=True)
        iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
        counts = {}
        for top, bench in BENCHES.items():
            log = run_bench(top, bench, folder, iverilog, vvp)
            counts[bench["figure"]] = parse_count(log, bench["figure"])
            failures = [line for line in log.splitlines() if "failure:" in line]
            if failures:
                print(f"{top}: first of {len(failures)} failure lines (all in {folder / (top + '.log')}):",
                      file=sys.stderr)
                print("\n".join(failures[:20]), file=sys.stderr)
    except BenchError as error:
        print(f"sequencer_bench: error: {error}", file=sys.stderr)
        return 2

    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
