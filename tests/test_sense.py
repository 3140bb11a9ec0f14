"""Known answers for the trip, offset and trim measures of scripts/sense.py."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sense  # noqa: E402

VDD = 1.2
PERIOD = 20e-9
STROBE = 1.5e-9
NAMES = ["clk", "xslice.xcolumns.sae", "xslice.xcolumns.rsn"] + [f"xslice.xcolumns.sn{b}" for b in range(4)] + \
        [f"q{b}" for b in range(4)] + [f"vsl{b}" for b in range(4)] + ["vslref"]


def write_waves(path, cells, trips, reference=10e-6, gain=0.05e6):
    """Reads at 20 ns with cell currents cells[read][bit]; bit b reads 1 above trips[b].

    SN - RSN at the strobe is gain * (trip - cell), so it crosses zero exactly at the trip.
    """
    rows = []
    for read, currents in enumerate(cells):
        start = read * PERIOD
        for offset in np.linspace(0, PERIOD, 81)[:-1]:
            time = start + offset
            high = 0.0 + 1e-10 <= offset < PERIOD / 2
            clk = VDD if 0.1e-9 <= offset < PERIOD / 2 else 0.0
            sae = VDD if STROBE <= offset < PERIOD / 2 else 0.0
            sense_time = max(0.0, offset - 0.1e-9) / STROBE if high else 0.0
            nodes, outputs = [], []
            for bit in range(4):
                nodes.append(0.6 + gain * (trips[bit] - currents[bit]) * sense_time)
                decided = offset >= STROBE + 0.2e-9
                outputs.append(VDD * (currents[bit] > trips[bit]) if decided or read else 0.0)
            rows.append([time, clk, sae, 0.6, *nodes, *outputs, *currents, reference])
    text = "time " + " ".join(f"v({name})" if not name.startswith("vsl") else f"i({name})" for name in NAMES) + "\n"
    text += "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sense.py"), *map(str, args)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.split("\n") if " = " in line}


def staircase(steps=9, low=6e-6, step=1e-6):
    return [[low + k * step] * 4 for k in range(steps)]


def test_offset_known_trip(tmp_path):
    waves = tmp_path / "waves.txt"
    write_waves(waves, staircase(), [10.4e-6, 10.4e-6, 10.4e-6, 10.4e-6])
    done = run("offset", waves, "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["offset_ua"] == pytest.approx(0.4, abs=0.02)
    assert found["offset_b2_ua"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("worst", [0, 3])
def test_offset_picks_the_worst_bit_in_either_order(tmp_path, worst):
    trips = [10.2e-6] * 4
    trips[worst] = 7.5e-6
    trips[3 - worst] = 11.0e-6
    waves = tmp_path / "waves.txt"
    write_waves(waves, staircase(), trips)
    found = figures(run("offset", waves, "--vdd", VDD).stdout)
    assert found["worst_bit"] == worst
    assert found["offset_ua"] == pytest.approx(-2.5, abs=0.02)
    assert found[f"offset_b{3 - worst}_ua"] == pytest.approx(1.0, abs=0.02)


def test_sign_of_offset_follows_the_trip(tmp_path):
    waves = tmp_path / "waves.txt"
    write_waves(waves, staircase(), [9.0e-6] * 4)
    assert figures(run("offset", waves, "--vdd", VDD).stdout)["offset_ua"] == pytest.approx(-1.0, abs=0.02)


def test_no_flip_is_an_error(tmp_path):
    waves = tmp_path / "waves.txt"
    write_waves(waves, staircase(), [20e-6] * 4)
    done = run("offset", waves, "--vdd", VDD)
    assert done.returncode == 2 and "offset_ua" not in done.stdout


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run("offset", tmp_path / "absent.txt", "--vdd", VDD).returncode == 2
    waves = tmp_path / "waves.txt"
    write_waves(waves, staircase(), [10.4e-6] * 4)
    lines = waves.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines))
    assert run("offset", garbled, "--vdd", VDD).returncode == 2
    header, *rest = waves.read_text().split("\n")
    dropped = tmp_path / "dropped.txt"
    dropped.write_text(" ".join(header.split()[:-1]) + "\n" + "\n".join(" ".join(line.split()[:-1]) for line in rest))
    assert run("offset", dropped, "--vdd", VDD).returncode == 2


def test_trimmed_charge_lands_on_the_target(tmp_path):
    """The reference rises 10 uA per fC; a cell of 10.5 uA flips between steps 2 and 3."""
    references = [0.2e-15 + 0.15e-15 * k for k in range(5)]
    reference_currents = [10e-6 + (q - 0.5e-15) * 1e10 for q in references]
    rows = []
    for k, ref in enumerate(reference_currents):
        rows.append([10.5e-6] * 4)
    waves = tmp_path / "trim.txt"
    # Reference currents differ per read, so the trip of bit 0 follows the reference.
    write_steps(waves, rows, reference_currents)
    found = sense.trimmed_charge(sense.load(waves), VDD, references)
    # bit 0 trips where the reference equals 10.5 uA, at 0.55 fC; 10 uA needs 0.05 fC less
    assert found == pytest.approx(0.5e-15, abs=0.005e-15)


def write_steps(path, cells, references, gain=0.05e6):
    rows = []
    for read, (currents, reference) in enumerate(zip(cells, references)):
        start = read * PERIOD
        for offset in np.linspace(0, PERIOD, 81)[:-1]:
            clk = VDD if 0.1e-9 <= offset < PERIOD / 2 else 0.0
            sae = VDD if STROBE <= offset < PERIOD / 2 else 0.0
            high = 0.1e-9 <= offset < PERIOD / 2
            scale = max(0.0, offset - 0.1e-9) / STROBE if high else 0.0
            nodes = [0.6 + gain * (reference - current) * scale for current in currents]
            outputs = [VDD * (current > reference) for current in currents]
            rows.append([start + offset, clk, sae, 0.6, *nodes, *outputs, *currents, reference])
    text = "time " + " ".join(f"v({name})" if not name.startswith("vsl") else f"i({name})" for name in NAMES) + "\n"
    path.write_text(text + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
