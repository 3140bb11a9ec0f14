"""Block delays and figures of the model bench, on synthetic waves with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import slice as readslice  # noqa: E402
import stimulus  # noqa: E402

VDD = 1.2
STEP = 0.005e-9
CHARGES = {"q_erased": 1.5e-15, "q_programmed": -0.2e-15, "q_reference": 0.6e-15, "q_per_volt": 2.75e-15}


def time_axis(stop_ns):
    return np.arange(0, stop_ns * 1e-9, STEP)


def edge(time, middle_ns, length_ns=0.1, rising=True):
    """A straight rail-to-rail edge whose midpoint is at middle_ns."""
    level = np.clip((time - (middle_ns - length_ns / 2) * 1e-9) / (length_ns * 1e-9), 0, 1) * VDD
    return level if rising else VDD - level


def pulse(time, up_ns, down_ns, length_ns=0.1):
    return edge(time, up_ns, length_ns) - edge(time, down_ns, length_ns)


def test_first_crossing_known_answer_and_direction():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9) * VDD
    assert model_bench.first_crossing(time, signal, VDD / 2, 0, 10e-9, rising=True) == pytest.approx(2.5e-9)
    assert model_bench.first_crossing(time, signal, VDD / 2, 0, 10e-9, rising=False) == pytest.approx(7.5e-9)
    assert model_bench.first_crossing(time, signal, VDD / 2, 3e-9, 10e-9) == pytest.approx(7.5e-9)
    assert model_bench.first_crossing(time, signal, 2 * VDD, 0, 10e-9) is None


def test_slew_and_ramp_known_answer():
    time = time_axis(10)
    rising = edge(time, 5.0, length_ns=0.5)
    assert model_bench.slew(time, rising, VDD, 0, 10e-9, True, "x") == pytest.approx(0.3e-9, abs=0.01e-9)
    falling = edge(time, 5.0, length_ns=2.0, rising=False)
    assert model_bench.slew(time, falling, VDD, 0, 10e-9, False, "x") == pytest.approx(1.2e-9, abs=0.01e-9)
    assert model_bench.Edge(0.0, 0.3).ramp == pytest.approx(0.5)
    assert model_bench.ramp(5.0, 0.5) == [(4.75, "0"), (5.25, "{vdd}")]
    assert model_bench.ramp(5.0, 0.5, rising=False) == [(4.75, "{vdd}"), (5.25, "0")]


def test_a_missing_edge_fails():
    time = time_axis(10)
    with pytest.raises(model_bench.ModelBenchError, match="did not rise"):
        model_bench.crossing(time, 0 * time, VDD / 2, 0, 10e-9, True, "SAE")


def decoder_columns(pa3, pb3, dp0, slow_length=0.1):
    time = time_axis(40)
    columns = {"time": time, "clk_in": edge(time, 30.05), "clk": edge(time, 30.10)}
    for node, at in (("pa3", pa3), ("pb3", pb3), ("dp0", dp0)):
        columns[node] = edge(time, 30.10 + at, slow_length if at == max(pa3, pb3, dp0) else 0.1)
    return columns


@pytest.mark.parametrize("order", [(0.2, 0.3, 0.4), (0.4, 0.3, 0.2)])
def test_decoder_takes_the_slowest_output_in_either_order(order):
    found, buffered, node = model_bench.decoder_edge(decoder_columns(*order, slow_length=0.5), 30.0, VDD)
    assert found.delay == pytest.approx(0.4, abs=0.005)
    assert found.slew == pytest.approx(0.3, abs=0.01)
    assert buffered == pytest.approx(0.05, abs=0.005)
    assert node == ("dp0" if order[2] == 0.4 else "pa3")


def test_decoder_output_that_never_rises_fails():
    columns = decoder_columns(0.2, 0.3, 0.4)
    columns["pb3"] = 0 * columns["time"]
    with pytest.raises(model_bench.ModelBenchError, match="pb3"):
        model_bench.decoder_edge(columns, 30.0, VDD)


def test_wordline_edges_known_answer():
    time = time_axis(70)
    columns = {"time": time, "pa": edge(time, 60.0, 0.3), "wl15": edge(time, 60.25, 0.2),
               "dwl": edge(time, 60.15, 0.4)}
    found = model_bench.wordline_edges(columns, 60.0, VDD)
    assert found["wl15"].delay == pytest.approx(0.25, abs=0.005)
    assert found["dwl"].delay == pytest.approx(0.15, abs=0.005)
    assert found["dwl"].slew == pytest.approx(0.24, abs=0.01)


def strobe_columns(rises, strobes):
    time = time_axis(rises[-1] + 20)
    dummy, strobe = 0 * time, 0 * time + VDD
    for rise, delay in zip(rises, strobes):
        dummy = dummy + pulse(time, rise + 0.5, rise + 10.5)
        strobe = strobe - pulse(time, rise + 0.5 + delay, rise + 10.3)
    return {"time": time, "dwl": dummy, "rst": strobe}


@pytest.mark.parametrize("strobes", [(2.0, 2.3, 2.1), (2.3, 2.0, 2.1)])
def test_bitline_takes_the_slowest_read_in_either_order(strobes):
    rises = [520.0, 540.0, 560.0]
    found = model_bench.bitline_edge(strobe_columns(rises, strobes), rises, VDD)
    assert found.delay == pytest.approx(2.3, abs=0.005)


def test_strobe_that_never_falls_fails():
    rises = [520.0, 540.0, 560.0]
    columns = strobe_columns(rises, (2.0, 2.0, 2.0))
    columns["rst"] = 0 * columns["rst"] + VDD
    with pytest.raises(model_bench.ModelBenchError, match="RST"):
        model_bench.bitline_edge(columns, rises, VDD)


def sense_columns(rises, resolve, winners):
    """The strobe falls 3 ns into each read; bit b's winning node rises resolve[read][b] later."""
    time = time_axis(rises[-1] + 20)
    columns = {"time": time, "rst": 0 * time + VDD}
    for bit in range(4):
        columns[f"one{bit}"], columns[f"zero{bit}"] = 0 * time, 0 * time
    for number, rise in enumerate(rises):
        columns["rst"] = columns["rst"] - pulse(time, rise + 3.0, rise + 10.3)
        for bit in range(4):
            node = f"{winners[number]}{bit}"
            # the winner's midpoint lands where the nodes are half the supply apart
            columns[node] = columns[node] + pulse(time, rise + 3.0 + resolve[number][bit], rise + 10.3, 0.2)
    return columns


def test_sense_known_answer_and_slowest_bit_of_each_direction():
    rises = [520.0, 540.0]
    resolve = [[0.3, 0.4, 0.3, 0.3], [0.3, 0.3, 0.3, 0.6]]
    found = model_bench.sense_edges(sense_columns(rises, resolve, ["one", "zero"]), rises, VDD)
    assert found["rising"].delay == pytest.approx(0.4, abs=0.005)
    assert found["falling"].delay == pytest.approx(0.6, abs=0.005)
    resolve.reverse()
    found = model_bench.sense_edges(sense_columns(rises, resolve, ["zero", "one"]), rises, VDD)
    assert found["rising"].delay == pytest.approx(0.4, abs=0.005)
    assert found["falling"].delay == pytest.approx(0.6, abs=0.005)


def test_sense_keeps_the_nodes_around_the_decision():
    rises = [520.0, 540.0]
    found = model_bench.sense_edges(sense_columns(rises, [[0.3] * 4, [0.5] * 4], ["one", "zero"]), rises, VDD)
    offsets, one, zero = found["falling"].nodes
    assert offsets[0] == pytest.approx(-model_bench.REPLAY_BEFORE_NS)
    assert np.interp(0.0, offsets, np.abs(one - zero)) == pytest.approx(VDD / 2, abs=0.01)
    assert zero[-1] == pytest.approx(VDD) and one[-1] == pytest.approx(0)


def test_a_direction_that_never_decides_fails():
    rises = [520.0, 540.0]
    with pytest.raises(model_bench.ModelBenchError, match="falling"):
        model_bench.sense_edges(sense_columns(rises, [[0.3] * 4, [0.3] * 4], ["one", "one"]), rises, VDD)


def test_a_latch_that_never_resolves_fails():
    rises = [520.0]
    columns = sense_columns(rises, [[0.3] * 4], ["one"])
    columns["one2"] = 0 * columns["time"]
    with pytest.raises(model_bench.ModelBenchError, match="latch 2"):
        model_bench.sense_edges(columns, rises, VDD)


def test_output_known_answer_both_directions():
    time = time_axis(40)
    columns = {"time": time, "one": pulse(time, 20.0, 25.0, 0.2), "zero": pulse(time, 30.0, 35.0, 0.2)}
    columns["q"] = pulse(time, 20.4, 30.7)
    delays = model_bench.output_edges(columns, {"rising": 20.0, "falling": 30.0}, VDD)
    assert delays["rising"] == pytest.approx(0.4, abs=0.005)
    assert delays["falling"] == pytest.approx(0.7, abs=0.005)


def test_q_that_does_not_fall_fails():
    time = time_axis(40)
    columns = {"time": time, "one": pulse(time, 20.0, 25.0), "zero": pulse(time, 30.0, 35.0),
               "q": edge(time, 20.4)}
    with pytest.raises(model_bench.ModelBenchError, match="Q falling"):
        model_bench.output_edges(columns, {"rising": 20.0, "falling": 30.0}, VDD)


def test_output_deck_replays_each_decision_at_its_event():
    offsets = np.linspace(-1.0, 1.5, 6)
    rising = model_bench.Decision(0.2, (offsets, np.array([0.05, 0.1, 0.5, 1.2, 1.2, 1.2]), np.full(6, 0.05)))
    falling = model_bench.Decision(0.3, (offsets, np.full(6, 0.05), np.array([0.05, 0.1, 0.5, 1.2, 1.2, 1.2])))
    text, times = model_bench.output_deck("header.spice", "cells.spice", {"rising": rising, "falling": falling})
    line = next(line for line in text.split("\n") if line.startswith("vone "))
    words = line[line.index("pwl(") + 4:-1].split()
    points = [(float(time[:-1]), float(value)) for time, value in zip(words[0::2], words[1::2])]
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    assert np.interp(times["rising"] + 0.5, *zip(*points)) == pytest.approx(1.2)
    assert np.interp(times["falling"] + 0.5, *zip(*points)) == pytest.approx(0.05)


def test_missing_column_fails():
    time = time_axis(40)
    with pytest.raises(readslice.SliceError, match="q"):
        model_bench.output_edges({"time": time, "one": 0 * time, "zero": 0 * time}, {"rising": 20.0}, VDD)


def test_sense_path_drops_the_timer_and_frees_the_strobe():
    lines = model_bench.sense_path()
    assert lines[0].lower().startswith(".subckt sense_path ")
    assert lines[0].split()[-1] == "RST"
    assert not any(line.lower().startswith("xtimer") for line in lines)
    assert any(" rst " in f" {line.lower()} " and "sense_amp" in line for line in lines)
    assert lines[-1] == ".ends"


def test_worst_pattern_reads_each_bit_both_ways_after_its_complement():
    words = stimulus.WORST_WORDS
    for bit in range(4):
        falling, rising = 0xF & ~(1 << bit), 1 << bit
        pairs = list(zip(words, words[1:]))
        assert (0xF ^ falling, falling) in pairs
        assert (0xF ^ rising, rising) in pairs


def test_word_steps_move_each_cell_by_the_window_in_the_right_direction():
    lines = stimulus.word_steps("xarray", [0x1, 0x3, 0x2], [520.0, 540.0, 560.0], CHARGES)
    swing = CHARGES["q_erased"] - CHARGES["q_programmed"]
    steps = {}
    for line in lines:
        name, _, node, text = line.split(" ", 3)
        values = [float(word) for word in text[4:-1].split()[1::2]]
        times = [float(word[:-1]) for word in text[4:-1].split()[0::2]]
        seconds = np.array(times) * 1e-9
        steps[node] = float(np.sum(np.diff(seconds) * (np.array(values[1:]) + np.array(values[:-1])) / 2))
    assert set(steps) == {"xarray.xr15c3_fg", "xarray.xr15c7_fg"}
    assert steps["xarray.xr15c3_fg"] == pytest.approx(-swing)
    assert steps["xarray.xr15c7_fg"] == pytest.approx(swing)


def test_word_steps_need_a_rise_for_every_word():
    with pytest.raises(stimulus.StimulusError):
        stimulus.word_steps("xarray", [0x1, 0x3], [520.0], CHARGES)


def test_figure_reads_a_number_and_fails_on_missing_or_garbled():
    lines = ["t_access_ns = 2.9360", "bit_errors = 0"]
    assert model_bench.figure(lines, "t_access_ns", "model") == pytest.approx(2.936)
    with pytest.raises(model_bench.ModelBenchError, match="printed no violations"):
        model_bench.figure(lines, "violations", "model")
    with pytest.raises(model_bench.ModelBenchError, match="not a number"):
        model_bench.figure(["t_access_ns = 2.9.3"], "t_access_ns", "model")
