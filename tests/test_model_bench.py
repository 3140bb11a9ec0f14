"""Block delays and figures of the model bench, on synthetic waves with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import slice as readslice  # noqa: E402

VDD = 1.2
STEP = 0.01e-9


def ramp(time, start, rising=True, edge=0.1e-9):
    """A rail-to-rail edge starting at start, half the supply at start + edge / 2."""
    level = np.clip((time - start) / edge, 0, 1) * VDD
    return level if rising else VDD - level


def pulse(time, start, stop):
    return ramp(time, start) - ramp(time, stop) + 0 * time


def synthetic_waves(reads, edges):
    """Waves of reads at the given CLK rises, where edges[read][bit] gives (p0, dwl, sae, resolved, q) times."""
    time = np.arange(0, reads[-1] * 1e-9 + 20e-9, STEP)
    columns = {"time": time, "clk": 0 * time, "p0": 0 * time, "dwl": 0 * time, "sae": 0 * time}
    for bit in range(4):
        columns[f"one{bit}"] = 0 * time
        columns[f"zero{bit}"] = 0 * time
        columns[f"q{bit}"] = 0 * time
    for number, rise in enumerate(reads):
        rise *= 1e-9
        fall = rise + 10e-9
        columns["clk"] += pulse(time, rise - 0.05e-9, fall)
        first = edges[number][0]
        columns["p0"] += pulse(time, rise + first[0] - 0.05e-9, fall)
        columns["dwl"] += pulse(time, rise + first[1] - 0.05e-9, fall)
        columns["sae"] += pulse(time, rise + first[2] - 0.05e-9, fall)
        for bit in range(4):
            resolved, changed = edges[number][bit][3], edges[number][bit][4]
            node = "one" if number % 2 == 0 else "zero"
            columns[f"{node}{bit}"] += pulse(time, rise + resolved - 0.05e-9, fall)
    # Q toggles up, down and up, and holds between reads
    for bit in range(4):
        level = 0 * time
        for number, rise in enumerate(reads):
            when = rise * 1e-9 + edges[number][bit][4] - 0.05e-9
            level = np.where(time >= when, ramp(time, when, rising=number % 2 == 0), level)
        columns[f"q{bit}"] = level
    return columns


def edge_set(p0, dwl, sae, resolved, q):
    return [(p0 * 1e-9, dwl * 1e-9, sae * 1e-9, resolved * 1e-9, q * 1e-9)] * 4


def test_first_crossing_known_answer_and_direction():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9) * VDD
    assert model_bench.first_crossing(time, signal, VDD / 2, 0, 10e-9, rising=True) == pytest.approx(2.5e-9)
    assert model_bench.first_crossing(time, signal, VDD / 2, 0, 10e-9, rising=False) == pytest.approx(7.5e-9)
    assert model_bench.first_crossing(time, signal, VDD / 2, 3e-9, 10e-9) == pytest.approx(7.5e-9)
    assert model_bench.first_crossing(time, signal, 2 * VDD, 0, 10e-9) is None


def test_delays_known_answer():
    reads = [520.0, 540.0, 560.0]
    edges = [edge_set(0.2, 0.35, 2.4, 2.55, 2.95)] * 3
    columns = synthetic_waves(reads, edges)
    paths = model_bench.toggled_paths(columns, reads, VDD)
    assert len(paths) == 12
    delays = paths[0].delays()
    assert delays["decoder"] == pytest.approx(0.2, abs=0.02)
    assert delays["wordline"] == pytest.approx(0.15, abs=0.02)
    assert delays["bitline"] == pytest.approx(2.05, abs=0.02)
    assert delays["sense"] == pytest.approx(0.15, abs=0.02)
    assert delays["output"] == pytest.approx(0.40, abs=0.02)
    assert paths[0].access == pytest.approx(2.95, abs=0.02)
    assert sum(delays.values()) == pytest.approx(paths[0].access)


@pytest.mark.parametrize("slow_read", [0, 2])
def test_slowest_read_is_picked_in_either_order(slow_read):
    reads = [520.0, 540.0, 560.0]
    edges = [edge_set(0.2, 0.35, 2.4, 2.55, 2.95)] * 3
    edges[slow_read] = edge_set(0.2, 0.35, 3.4, 3.55, 3.95)
    columns = synthetic_waves(reads, edges)
    slowest = max(model_bench.toggled_paths(columns, reads, VDD), key=lambda path: path.access)
    assert slowest.access == pytest.approx(3.95, abs=0.02)
    assert slowest.delays()["bitline"] == pytest.approx(3.05, abs=0.02)


def test_a_bit_that_does_not_toggle_fails():
    reads = [520.0, 540.0, 560.0]
    columns = synthetic_waves(reads, [edge_set(0.2, 0.35, 2.4, 2.55, 2.95)] * 3)
    columns["q2"] = 0 * columns["time"]
    with pytest.raises(model_bench.ModelBenchError, match="Q2"):
        model_bench.toggled_paths(columns, reads, VDD)


def test_missing_signal_fails():
    reads = [520.0, 540.0, 560.0]
    columns = synthetic_waves(reads, [edge_set(0.2, 0.35, 2.4, 2.55, 2.95)] * 3)
    del columns["sae"]
    with pytest.raises(readslice.SliceError, match="sae"):
        model_bench.toggled_paths(columns, reads, VDD)


def test_sae_that_never_rises_fails():
    reads = [520.0, 540.0, 560.0]
    columns = synthetic_waves(reads, [edge_set(0.2, 0.35, 2.4, 2.55, 2.95)] * 3)
    columns["sae"] = 0 * columns["time"]
    with pytest.raises(model_bench.ModelBenchError, match="SAE"):
        model_bench.toggled_paths(columns, reads, VDD)


def test_figure_reads_a_number_and_fails_on_missing_or_garbled():
    lines = ["t_access_ns = 2.9360", "bit_errors = 0"]
    assert model_bench.figure(lines, "t_access_ns", "model") == pytest.approx(2.936)
    with pytest.raises(model_bench.ModelBenchError, match="printed no violations"):
        model_bench.figure(lines, "violations", "model")
    with pytest.raises(model_bench.ModelBenchError, match="not a number"):
        model_bench.figure(["t_access_ns = 2.9.3"], "t_access_ns", "model")
