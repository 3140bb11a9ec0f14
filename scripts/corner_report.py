#!/usr/bin/env python3
"""Edge currents, their margins to the reference cell and V_BL at every corner and crossing, from the window bench."""

import sys
from pathlib import Path

import spicerun

ROOT = Path(__file__).resolve().parent.parent

# name, process, supply, temperature, passives
CONDITIONS = [
    ("tt", "tt", 1.20, 27, None),
    ("ss", "ss", 1.08, -20, None),
    ("ff", "ff", 1.32, 85, None),
    ("sf", "sf", 1.08, -20, None),
    ("fs", "fs", 1.08, 85, None),
    ("ss_hot", "ss", 1.08, 85, None),
    ("ff_hot_low", "ff", 1.08, 85, None),
    ("ff_cold_high", "ff", 1.32, -20, None),
    ("ss_bcs_passives", "ss", 1.08, -20, "bcs"),
    ("ff_wcs_passives", "ff", 1.32, 85, "wcs"),
]


def main():
    deck = (ROOT / "benches" / "window.spice").read_text()
    charges = (ROOT / "benches" / "charges.spice").read_text()
    print(f"{'condition':18} {'erased uA':>10} {'programmed uA':>14} {'reference uA':>13} {'erased margin':>14} {'programmed margin':>18} {'V_BL mV':>8}")
    for name, process, vdd, temp, passive in CONDITIONS:
        values = spicerun.run(deck, {".include charges.spice": charges}, process, temp, vdd, passive=passive)
        erased, programmed, reference = values["i_erased_ua"], values["i_programmed_ua"], values["i_reference_ua"]
        print(f"{name:18} {erased:10.2f} {programmed:14.3f} {reference:13.2f} {erased - reference:14.2f} "
              f"{reference - programmed:18.2f} {values['v_bl_mv']:8.0f}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        sys.exit(f"corner_report: {error}")
