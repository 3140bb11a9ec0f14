#!/usr/bin/env python3
"""Writes the deck of sequencer_alone.cir, with its times and paths filled in, into a folder and runs it there,
which writes sequencer_alone.vcd beside it.

The VCD is not committed: tests/test_readout_captured.py makes it in a folder of its own. Run from anywhere after
make build, which compiles the sequencer that the deck loads.
"""

import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
VVP = ROOT / "build" / "sequencer" / "autoload_sequencer.vvp"
PERIOD_NS = 10.0
RESET_NS = 2.5
START_NS = 12.0
END_NS = 1812.0
EDGE_NS = 0.1
TIMEOUT_S = 120


class CaseError(Exception):
    pass


def make(folder):
    """Writes the deck into folder, runs ngspice there (at most TIMEOUT_S) and returns the VCD's path."""
    if not VVP.is_file():
        raise CaseError(f"{VVP} not found; run make build first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "sequencer_alone.vcd"
    # From a clone's 55-character path to the compiled sequencer, d_cosim ran it with no word passed on or stalled,
    # while the same file worked from shorter paths; the cause was not traced further. The deck loads it through a
    # short link in its own folder, as signoff's runs do.
    link = folder / "sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    deck = (HERE / "sequencer_alone.cir").read_text()
    fills = {"@RESET_NS@": RESET_NS, "@RESET_END_NS@": RESET_NS + EDGE_NS, "@START_NS@": START_NS,
             "@START_RISEN_NS@": START_NS + EDGE_NS, "@START_FALL_NS@": START_NS + PERIOD_NS,
             "@START_FALLEN_NS@": START_NS + PERIOD_NS + EDGE_NS, "@END_NS@": END_NS, "@VVP@": link.name, "@VCD@": vcd.name}
    for name, value in fills.items():
        if name not in deck:
            raise CaseError(f"sequencer_alone.cir has no {name}")
        deck = deck.replace(name, f"{value:g}" if isinstance(value, float) else str(value))
    (folder / "sequencer_alone.cir").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", "sequencer_alone.cir"], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise CaseError(f"ngspice ran over {TIMEOUT_S} s") from error
    if run.returncode != 0 or not vcd.is_file() or not vcd.stat().st_size:
        raise CaseError(f"ngspice exited with {run.returncode} and wrote no VCD: {run.stdout[-500:]}{run.stderr[-500:]}")
    return vcd


if __name__ == "__main__":
    try:
        print(make(sys.argv[1] if len(sys.argv) > 1 else "."))
    except CaseError as error:
        sys.exit(f"make_sequencer_alone: {error}")
