#!/usr/bin/env python3
"""CPU time of one full-macro read cycle on one thread, at tt and ss: runs of 2 and 6 reads, differenced."""

import sys
import time
from pathlib import Path

import spicerun
import stimulus

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [("tt", 1.2, 27), ("ss", 1.08, -20)]


def deck(reads):
    charges = stimulus.read_charges()
    image = stimulus.seeded_image("wakeup-image-v1")
    sequence = stimulus.Sequence()
    for address in range(reads):
        sequence.read(address)
    lines = stimulus.charge_sources("xmacro.xarray", stimulus.cell_charges(image, charges, "wakeup-spread-v1"))
    lines += sequence.sources() + [f".tran 0.5n {sequence.end_ns:.1f}n"]
    text = (ROOT / "benches" / "wakeup.spice").read_text()
    text = text.replace(".include ../spice/", f".include {ROOT}/spice/").replace(".include charges.spice", f".include {ROOT}/benches/charges.spice")
    text = text.replace(".include macro_harness.spice", f".include {ROOT}/benches/macro_harness.spice")
    return text, {".include ../build/stimulus/wakeup.spice": "\n".join(lines)}


def main():
    for corner, vdd, temp in CORNERS:
        seconds = {}
        for reads in (2, 6):
            text, replace = deck(reads)
            began = time.time()
            spicerun.run(text, replace, corner, temp, vdd, minutes=60)
            seconds[reads] = time.time() - began
        print(f"cycle_seconds_{corner} = {(seconds[6] - seconds[2]) / 4:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        sys.exit(f"cycle_time: {error}")
