"""Known answers for the read-slice measures of scripts/slice.py, offset_bench.py and trim_bench.py."""

import itertools
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import offset_bench  # noqa: E402
import slice as readslice  # noqa: E402
import trim_bench  # noqa: E402

VDD = 1.2
NS = 1e-9
STROBE_NS = 1.103
SAE_RAMP_NS = 0.2
CELL_SLOPE = 1e-6 / NS
REFERENCE_SLOPE = -0.5e-6 / NS
TIME_STEP_NS = 0.01


# Synthetic slice waves

def strobe_of(rise_ns):
    return (rise_ns + STROBE_NS) * NS


def latch(decision, fast, slow, strobe, after_ns):
    """Latch node pair (one, zero) after the strobe: both rise, the faster one wins and the other falls back."""
    winner = [(0.0, 0.0), (0.3, 0.3 * fast), (1.0, VDD), (after_ns, VDD)]
    loser = [(0.0, 0.0), (0.3, 0.3 * slow), (1.0, 0.0), (after_ns, 0.0)]
    points = (winner, loser) if decision else (loser, winner)
    return [[(strobe + t * NS, v) for t, v in nodes] for nodes in points]


def slice_waves(reads, q_levels=None, sae=True, latches=True, late_ns=None):
    """Columns of a slice run. reads: [(decisions, cells, reference, fast, slow)], one entry per read.

    Cell and reference currents ramp through the read, so only the value at the strobe is the one given. The
    faster latch node rises at fast V/ns and the slower at slow V/ns until they part.
    """
    rise_times = readslice.rises(len(reads))
    end = rise_times[-1] + readslice.PERIOD_NS
    time = np.round(np.arange(0.0, end + TIME_STEP_NS / 2, TIME_STEP_NS), 6) * NS
    columns = {"time": time, "clk": np.zeros_like(time), "sae": np.zeros_like(time), "vslref": np.zeros_like(time)}
    for bit in range(readslice.BITS):
        for name in ("one", "zero", "q", "vsl"):
            columns[f"{name}{bit}"] = np.zeros_like(time)
    if late_ns is not None:
        columns["late"] = np.zeros_like(time)

    for k, (rise, (decisions, cells, reference, fast, slow)) in enumerate(zip(rise_times, reads)):
        inside = (time >= rise * NS) & (time < (rise + readslice.PERIOD_NS) * NS)
        high = (time >= rise * NS) & (time < (rise + readslice.PERIOD_NS / 2) * NS)
        strobe = strobe_of(rise)
        columns["clk"][high] = VDD
        if sae:
            ramp = np.clip((time - strobe) / (SAE_RAMP_NS * NS) + 0.5, 0.0, 1.0) * VDD
            columns["sae"] = np.where(high, ramp, columns["sae"])
        if late_ns is not None:
            ramp = np.clip((time - (rise + late_ns) * NS) / (SAE_RAMP_NS * NS) + 0.5, 0.0, 1.0) * VDD
            columns["late"] = np.where(high, ramp, columns["late"])
        columns["vslref"][inside] = reference + REFERENCE_SLOPE * (time[inside] - strobe)
        for bit in range(readslice.BITS):
            columns[f"vsl{bit}"][inside] = cells[bit] + CELL_SLOPE * (time[inside] - strobe)
            level = VDD * decisions[bit] if q_levels is None else q_levels[k][bit]
            columns[f"q{bit}"][inside] = level
            if latches:
                one, zero = latch(decisions[bit], fast[bit], slow[bit], strobe, 8.0)
                for name, nodes in (("one", one), ("zero", zero)):
                    times, values = zip(*nodes)
                    columns[f"{name}{bit}"] = np.where(high, np.interp(time, times, values), columns[f"{name}{bit}"])
    return columns


READS = [
    ([1, 0, 1, 0], [12e-6, 7e-6, 15e-6, 3e-6], 10.0e-6, [1.0, 0.9, 1.2, 1.1], [0.8, 0.6, 0.7, 0.9]),
    ([0, 1, 1, 0], [8e-6, 13e-6, 11e-6, 9e-6], 10.4e-6, [1.1, 1.0, 0.9, 1.3], [0.5, 0.85, 0.8, 0.7]),
    ([1, 1, 0, 1], [14e-6, 16e-6, 6e-6, 10.5e-6], 9.7e-6, [0.95, 1.05, 1.0, 1.2], [0.9, 0.75, 0.6, 1.0]),
]


def expected_split(decision, fast, slow):
    """one - zero when the faster node reaches LATCH_LEVEL * VDD."""
    level = readslice.LATCH_LEVEL * VDD
    gap = level - level * slow / fast
    return gap if decision else -gap


# load

def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


def test_load_names_and_values(tmp_path):
    path = write_table(tmp_path / "waves.txt", ["time", "v(xslice.xcolumns.sae)", "i(vsl0)", "v(q2)"],
                       [["0", "0.1", "2e-6", "1.2"], ["1e-9", "0.7", "3e-6", "0"], ["2e-9", "1.1", "-1e-6", "0.5"]])
    columns = readslice.load(path)
    assert sorted(columns) == ["q2", "sae", "time", "vsl0"]
    assert list(columns["sae"]) == [0.1, 0.7, 1.1]
    assert list(columns["vsl0"]) == [2e-6, 3e-6, -1e-6]
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]


@pytest.mark.parametrize("header, rows", [
    (["time", "v(sae)"], [["0", "0.1"], ["1e-9", "0.x7"]]),
    (["time", "v(sae)", "v(clk)"], [["0", "0.1"], ["1e-9", "0.7"]]),
    (["time", "v(sae)"], [["0", "0.1"], ["1e-9"]]),
    (["time", "v(sae)"], [["2e-9", "0.1"], ["1e-9", "0.7"]]),
    (["time", "v(sae)"], [["0", "0.1"], ["1e-9", "nan"]]),
    (["time", "v(sae)"], [["0", "0.1"]]),
], ids=["garbled", "missing_column", "short_row", "backwards", "not_finite", "one_row"])
def test_load_rejects_bad_tables(tmp_path, header, rows):
    with pytest.raises(readslice.SliceError):
        readslice.load(write_table(tmp_path / "waves.txt", header, rows))


def test_load_rejects_empty_and_absent(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(readslice.SliceError):
        readslice.load(tmp_path / "empty.txt")
    with pytest.raises(readslice.SliceError):
        readslice.load(tmp_path / "absent.txt")


# reads

def test_reads_known_answers():
    found = readslice.reads(slice_waves(READS, late_ns=6.0), VDD)
    assert len(found) == len(READS)
    for read, rise, (decisions, cells, reference, fast, slow) in zip(found, readslice.rises(len(READS)), READS):
        assert read.rise == rise
        assert read.strobe == pytest.approx(strobe_of(rise), abs=1e-15)
        assert read.decisions == decisions
        assert read.cells == pytest.approx(cells, abs=1e-11)
        assert read.reference == pytest.approx(reference, abs=1e-11)
        splits = [expected_split(*entry) for entry in zip(decisions, fast, slow)]
        assert read.splits == pytest.approx(splits, abs=1e-6)
        assert read.backstop == pytest.approx((rise + 6.0) * NS, abs=1e-15)


def test_reads_resolved_is_slowest_latch():
    found = readslice.reads(slice_waves(READS), VDD)
    for read, (_, _, _, fast, slow) in zip(found, READS):
        times = []
        for bit in range(readslice.BITS):
            winner, loser = 0.3 * fast[bit], 0.3 * slow[bit]
            times.append(0.3 + 0.7 * (VDD / 2 - (winner - loser)) / (VDD - winner + loser))
        assert read.resolved == pytest.approx(read.strobe + max(times) * NS, abs=1e-15)
        assert read.backstop is None


def test_reads_split_sign_follows_decision():
    found = readslice.reads(slice_waves(READS), VDD)
    for read in found:
        for decision, split in zip(read.decisions, read.splits):
            assert (split > 0) == bool(decision)


def test_reads_unresolved_q_fails():
    levels = [[VDD * d for d in decisions] for decisions, *_ in READS]
    levels[1][2] = 0.55 * VDD
    with pytest.raises(readslice.SliceError, match="unresolved"):
        readslice.reads(slice_waves(READS, q_levels=levels), VDD)


def test_reads_without_sae_fails():
    with pytest.raises(readslice.SliceError, match="SAE"):
        readslice.reads(slice_waves(READS, sae=False), VDD)


def test_reads_latch_in_reset_fails():
    with pytest.raises(readslice.SliceError, match="reset"):
        readslice.reads(slice_waves(READS, latches=False), VDD)


def test_reads_missing_column_fails():
    columns = slice_waves(READS)
    del columns["vslref"]
    with pytest.raises(readslice.SliceError, match="vslref"):
        readslice.reads(columns, VDD)


def test_reads_too_short_fails():
    columns = {name: values[:100] for name, values in slice_waves(READS).items()}
    with pytest.raises(readslice.SliceError):
        readslice.reads(columns, VDD)


def test_reads_feed_timer_margin_in_both_orders():
    for late_ns in (6.0, 9.0):
        found = readslice.reads(slice_waves(READS, late_ns=late_ns), VDD)
        least = min((read.rise + late_ns) * NS - read.strobe for read in found)
        assert trim_bench.timer_margin(found) == pytest.approx(least, abs=1e-15)
        assert trim_bench.timer_margin(found[::-1]) == pytest.approx(least, abs=1e-15)
    found[1].backstop = found[1].strobe - 0.2 * NS
    assert trim_bench.timer_margin(found) == pytest.approx(-0.2 * NS, abs=1e-15)


def test_slowest_decision_in_both_orders():
    found = readslice.reads(slice_waves(READS, late_ns=6.0), VDD)
    found[0].resolved = found[0].rise * NS + 3.1 * NS
    found[1].resolved = found[1].rise * NS + 4.2 * NS
    assert trim_bench.slowest_decision(found) == pytest.approx(4.2 * NS, abs=1e-15)
    assert trim_bench.slowest_decision(found[::-1]) == pytest.approx(4.2 * NS, abs=1e-15)


def test_timer_margin_needs_every_backstop():
    with pytest.raises(readslice.SliceError):
        trim_bench.timer_margin(readslice.reads(slice_waves(READS), VDD))


# conditions

def test_conditions_known_answer():
    log = "Circuit: * read slice run\nphase_vdd_v = 1.080000e+00\nphase_temp_c = -2.000000e+01\n"
    assert readslice.conditions(log) == {"phase_vdd_v": 1.08, "phase_temp_c": -20.0}


@pytest.mark.parametrize("log", ["phase_vdd_v = 1.08\n", "phase_vdd_v = 1.08\nphase_temp_c = -2o\n", ""])
def test_conditions_missing_or_garbled(log):
    with pytest.raises(readslice.SliceError):
        readslice.conditions(log)


# trip

TRIP_POINTS = [(8e-6, 0, -0.05), (9e-6, 0, -0.03), (10e-6, 1, 0.01), (11e-6, 1, 0.04)]


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_trip_interpolates_split(order):
    points = {"rising": TRIP_POINTS, "falling": TRIP_POINTS[::-1],
              "shuffled": [TRIP_POINTS[i] for i in (2, 0, 3, 1)]}[order]
    point, side = readslice.trip(points)
    assert side is None
    assert point == pytest.approx(9.75e-6, abs=1e-12)


def test_trip_midpoint_when_splits_do_not_bracket():
    point, side = readslice.trip([(9e-6, 0, 0.01), (10e-6, 1, 0.02)])
    assert (point, side) == (pytest.approx(9.5e-6, abs=1e-12), None)


@pytest.mark.parametrize("decisions", [[0, 1, 0, 1], [1, 1, 0, 0], [0, 1, 1, 0]])
def test_trip_rejects_decisions_that_do_not_change_once(decisions):
    points = [(current, decision, 0.01 if decision else -0.01)
              for (current, _, _), decision in zip(TRIP_POINTS, decisions)]
    with pytest.raises(readslice.SliceError):
        readslice.trip(points)


def test_trip_outside_the_staircase():
    assert readslice.trip([(c, 0, -0.01) for c, _, _ in TRIP_POINTS]) == (None, "above")
    assert readslice.trip([(c, 1, 0.01) for c, _, _ in TRIP_POINTS]) == (None, "below")


# charge_sources

PWL = re.compile(r"^(\S+) (\S+) (\S+) pwl\((.*)\)$")


def pulses(lines):
    """{gate: (times in s, currents in A)} of the current sources, checking the polarity into the gate."""
    found = {}
    for line in lines:
        if match := PWL.match(line):
            name, plus, gate = match[1], match[2], match[3]
            assert name.startswith("iq_") and plus == "0", line
            words = match[4].split()
            times = [float(word.rstrip("n")) * NS for word in words[0::2]]
            assert all(word.endswith("n") for word in words[0::2])
            assert times == sorted(times)
            found[gate.removeprefix("xslice.")] = (np.array(times), np.array([float(w) for w in words[1::2]]))
    return found


def integral(times, currents, until):
    assert np.interp(until, times, currents) == 0, "a pulse runs across the read"
    keep = times <= until
    t, i = times[keep], currents[keep]
    return float(np.sum((t[1:] - t[:-1]) * (i[1:] + i[:-1]) / 2))


def test_charge_sources_carry_the_schedule():
    data = [[0.3e-15 + 0.2e-15 * k * (bit + 1) for k in range(4)] for bit in range(readslice.BITS)]
    data[2] = [1.6e-15, -0.5e-15, 0.8e-15, 0.8e-15]
    plan = readslice.schedule(data, 0.43e-15, 0.41e-15)
    lines = readslice.charge_sources(plan)
    found = pulses(lines)
    assert sorted(found) == sorted(readslice.GATES)
    assert sum(line.startswith("rh_") and line.endswith(" 0 1e15") for line in lines) == len(readslice.GATES)
    for gate, charges in plan.items():
        times, currents = found[gate]
        for k, rise in enumerate(readslice.rises(len(charges))):
            assert integral(times, currents, rise * NS) == pytest.approx(charges[k], rel=1e-5, abs=1e-22)
            if k:
                stepped = integral(times, currents, rise * NS) - integral(times, currents, (rise - 10) * NS)
                assert stepped == pytest.approx(charges[k] - charges[k - 1], rel=1e-5, abs=1e-22)


def test_charge_sources_reject_unequal_lengths():
    plan = readslice.schedule([[1e-15, 2e-15]] * readslice.BITS, 0.4e-15, 0.4e-15)
    plan["xd1.fg"] = [1e-15, 2e-15, 3e-15]
    with pytest.raises(readslice.SliceError):
        readslice.charge_sources(plan)


# offset_bench

def read(rise_index, cells, decisions, splits, reference=10e-6):
    rise = readslice.rises(rise_index + 1)[-1]
    return readslice.Read(rise, strobe_of(rise), list(decisions), list(cells), reference, list(splits))


def staircase(trips, currents, references, gain=5e3):
    """Reads whose bit b decides 1 above trips[b], with a split linear in the distance from it."""
    found = []
    for k, (current, reference) in enumerate(zip(currents, references)):
        cells = [current + 0.1e-6 * bit for bit in range(readslice.BITS)]
        decisions = [int(cell > trip) for cell, trip in zip(cells, trips)]
        splits = [gain * (cell - trip) for cell, trip in zip(cells, trips)]
        found.append(read(k, cells, decisions, splits, reference))
    return found


def bracket_points(trip, charges, per_charge=20e-6 / 1e-15, center=0.43e-15, gain=5e3):
    """(charge, cell current, decision, split) of one bit whose cell rises linearly with its charge."""
    points = []
    for charge in charges:
        cell = 10e-6 + per_charge * (charge - center)
        points.append((charge, cell, int(cell > trip), gain * (cell - trip)))
    return points


COARSE = [0.13e-15, 0.33e-15, 0.53e-15, 0.73e-15]


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_known_answer_in_both_orders(order):
    low, high, guess = readslice.bracket(bracket_points(10.9e-6, COARSE)[::order])
    assert low == pytest.approx(0.33e-15, abs=1e-22) and high == pytest.approx(0.53e-15, abs=1e-22)
    assert guess == pytest.approx(0.43e-15 + 0.9e-6 / (20e-6 / 1e-15), abs=1e-21)


def test_bracket_midpoint_when_splits_disagree():
    points = bracket_points(10.9e-6, COARSE)
    points = [(charge, cell, decision, -split) for charge, cell, decision, split in points]
    low, high, guess = readslice.bracket(points)
    assert guess == pytest.approx((low + high) / 2, abs=1e-22)


def test_bracket_none_when_every_read_decides_alike():
    assert readslice.bracket(bracket_points(30e-6, COARSE)) is None
    assert readslice.bracket(bracket_points(-30e-6, COARSE)) is None


def test_bracket_rejects_decisions_that_do_not_change_once():
    points = bracket_points(10.9e-6, COARSE)
    points[0] = (points[0][0], points[0][1], 1, points[0][3])
    with pytest.raises(readslice.SliceError):
        readslice.bracket(points)


def test_slope_known_answer_and_order():
    points = bracket_points(10e-6, COARSE, per_charge=17e-6 / 1e-15)
    assert readslice.slope(points) == pytest.approx(17e-6 / 1e-15, rel=1e-9)
    assert readslice.slope(points[::-1]) == pytest.approx(17e-6 / 1e-15, rel=1e-9)


@pytest.mark.parametrize("points", [[(0.4e-15, 9e-6, 0, 0.0)], [(0.4e-15, 9e-6, 0, 0.0), (0.4e-15, 9e-6, 0, 0.0)],
                                    [(0.4e-15, 11e-6, 0, 0.0), (0.5e-15, 9e-6, 0, 0.0)]])
def test_slope_needs_two_rising_reads(points):
    with pytest.raises(readslice.SliceError):
        readslice.slope(points)


def balance_waves(balance_slopes, offsets, currents, delay_ns=STROBE_NS - readslice.EDGE_NS / 2, gain=2e4):
    """Reads whose SN - RSN is gain * (B - cell), with B = offsets[b] + balance_slopes[b] * (time from the edge)."""
    rise_times = readslice.rises(len(currents))
    end = rise_times[-1] + readslice.PERIOD_NS
    time = np.round(np.arange(0.0, end + TIME_STEP_NS / 2, TIME_STEP_NS), 6) * NS
    columns = {"time": time, "rsn": np.full_like(time, 0.6)}
    found = []
    for bit in range(readslice.BITS):
        columns[f"sn{bit}"] = np.full_like(time, 0.6)
    for rise, current in zip(rise_times, currents):
        edge = (rise + readslice.EDGE_NS / 2) * NS
        inside = (time >= rise * NS) & (time < (rise + readslice.PERIOD_NS) * NS)
        for bit in range(readslice.BITS):
            point = offsets[bit] + balance_slopes[bit] * (time[inside] - edge)
            columns[f"sn{bit}"][inside] = 0.6 + gain * (point - current)
        found.append(readslice.Read(rise, edge + delay_ns * NS, [0] * 4, [current] * 4, 10e-6, [0.0] * 4))
    return columns, found


SLOPES = [0.1e-6 / NS, 0.4e-6 / NS, -0.3e-6 / NS, 0.2e-6 / NS]
DELAY = (STROBE_NS - readslice.EDGE_NS / 2) * NS
CURRENTS = [8e-6, 8.5e-6, 9e-6, 9.5e-6, 10e-6, 10.5e-6, 11e-6, 11.5e-6, 12e-6]


def early_shift(slope):
    return abs(slope) * (1 - offset_bench.EARLY) * DELAY * 1e6


@pytest.mark.parametrize("scale", [1, 2])
def test_trip_shift_known_answer(scale):
    slopes = [scale * slope for slope in SLOPES]
    runs = [balance_waves(slopes, [9.8e-6, 10.1e-6, 10.4e-6, 10.0e-6], CURRENTS)]
    assert offset_bench.trip_shift(runs) == pytest.approx(early_shift(scale * SLOPES[1]), abs=1e-7)


def test_trip_shift_worst_bit_in_both_orders():
    for slopes in (SLOPES, SLOPES[::-1]):
        columns, found = balance_waves(slopes, [10e-6] * 4, CURRENTS)
        assert offset_bench.trip_shift([(columns, found)]) == pytest.approx(early_shift(SLOPES[1]), abs=1e-7)
        assert offset_bench.trip_shift([(columns, found[::-1])]) == pytest.approx(early_shift(SLOPES[1]), abs=1e-7)


def test_trip_shift_takes_runs_together():
    # Every balance point lies between 9.5 uA, the top of one run, and 10 uA, the bottom of the other.
    offsets = [9.6e-6, 9.4e-6, 10.05e-6, 9.55e-6]
    low = balance_waves(SLOPES, offsets, CURRENTS[:4])
    high = balance_waves(SLOPES, offsets, CURRENTS[4:])
    for runs in ([low, high], [high, low]):
        assert offset_bench.trip_shift(runs) == pytest.approx(early_shift(SLOPES[1]), abs=1e-7)
    for runs in ([low], [high]):
        with pytest.raises(readslice.SliceError):
            offset_bench.trip_shift(runs)


def test_balance_known_points():
    runs = [balance_waves(SLOPES, [9.8e-6, 10.1e-6, 10.4e-6, 10.0e-6], [8e-6, 9e-6, 10e-6, 11e-6, 12e-6])]
    assert offset_bench.balance(runs, 1, 1.0) == pytest.approx(10.1e-6 + SLOPES[1] * DELAY, abs=1e-12)
    assert offset_bench.balance(runs, 2, 0.7) == pytest.approx(10.4e-6 + SLOPES[2] * DELAY * 0.7, abs=1e-12)


def test_trip_shift_fails_without_a_crossing():
    runs = [balance_waves(SLOPES, [13e-6, 10e-6, 10e-6, 10e-6], [8e-6, 9e-6, 10e-6, 11e-6])]
    with pytest.raises(readslice.SliceError, match="bit 0"):
        offset_bench.trip_shift(runs)


def test_trip_shift_fails_without_nodes():
    columns, found = balance_waves(SLOPES, [10e-6] * 4, [8e-6, 9e-6, 10e-6, 11e-6, 12e-6])
    del columns["rsn"]
    with pytest.raises(readslice.SliceError, match="rsn"):
        offset_bench.trip_shift([(columns, found)])


# trim_bench

@pytest.mark.parametrize("trip", [10e-6, 9.2e-6, 10.7e-6])
def test_trim_charge_known_answer(trip):
    per_charge = 20e-6 / 1e-15
    charge = trim_bench.trim_charge(0.43e-15, trip, per_charge)
    assert charge == pytest.approx(0.43e-15 + (trim_bench.TARGET_A - trip) / per_charge, abs=1e-22)
    assert (charge > 0.43e-15) == (trip < trim_bench.TARGET_A)


def test_trim_charge_doubled_slope_halves_the_move():
    move = trim_bench.trim_charge(0.0, 9e-6, 20e-6 / 1e-15)
    assert trim_bench.trim_charge(0.0, 9e-6, 40e-6 / 1e-15) == pytest.approx(move / 2, abs=1e-22)


def test_trim_charge_rejects_a_falling_cell():
    with pytest.raises(readslice.SliceError, match="rise"):
        trim_bench.trim_charge(0.43e-15, 9e-6, -20e-6 / 1e-15)


def edge_reads(expected, cells, references, wrong=()):
    found = []
    for k, (wanted, currents, reference) in enumerate(zip(expected, cells, references)):
        decisions = [bit ^ ((k, b) in wrong) for b, bit in enumerate(wanted)]
        found.append(read(k, currents, decisions, [0.0] * 4, reference))
    return found


EDGE_CELLS = [[21e-6, 20.5e-6, 0.8e-6, 0.9e-6], [1e-6, 0.7e-6, 19.9e-6, 22e-6],
              [0.95e-6, 25e-6, 24e-6, 23e-6], [20.2e-6, 0.1e-6, 0.2e-6, 0.3e-6]]
EDGE_REFERENCES = [10e-6, 10.2e-6, 9.8e-6, 10.1e-6]
MIXED = trim_bench.EXPECTED[:4]


def test_edge_expected_words_cover_both_edges():
    for bit in range(readslice.BITS):
        assert {word[bit] for word in trim_bench.EXPECTED} == {0, 1}


def test_edge_check_known_answer():
    errors, margin = trim_bench.edge_check(edge_reads(MIXED, EDGE_CELLS, EDGE_REFERENCES),
                                           MIXED)
    assert errors == 0
    # least: read 2, bit 0 (programmed, 9.8 - 0.95 uA)
    assert margin == pytest.approx(8.85, abs=1e-9)


@pytest.mark.parametrize("programmed, erased", [(3.0, 3.5), (3.5, 3.0)])
def test_edge_check_least_margin_in_both_orders(programmed, erased):
    cells = [row[:] for row in EDGE_CELLS]
    cells[0][3] = EDGE_REFERENCES[0] - programmed * 1e-6
    cells[1][2] = EDGE_REFERENCES[1] + erased * 1e-6
    for order in (slice(None), slice(None, None, -1)):
        found = edge_reads(MIXED[order], cells[order], EDGE_REFERENCES[order])
        errors, margin = trim_bench.edge_check(found, MIXED[order])
        assert (errors, margin) == (0, pytest.approx(3.0, abs=1e-9))


def test_edge_check_counts_wrong_decisions_and_negative_margin():
    cells = [row[:] for row in EDGE_CELLS]
    cells[2][0] = 12e-6
    found = edge_reads(MIXED, cells, EDGE_REFERENCES, wrong={(2, 0), (1, 3)})
    errors, margin = trim_bench.edge_check(found, MIXED)
    assert errors == 2
    assert margin == pytest.approx(-(12 - 9.8), abs=1e-9)


def test_edge_check_catches_any_swap():
    found = edge_reads(MIXED, EDGE_CELLS, EDGE_REFERENCES)
    for first, second in itertools.combinations(range(len(MIXED)), 2):
        swapped = [word[:] for word in MIXED]
        swapped[first], swapped[second] = swapped[second], swapped[first]
        assert trim_bench.edge_check(found, swapped)[0] > 0, (first, second)
    for k in range(len(MIXED)):
        inverted = [word[:] for word in MIXED]
        inverted[k] = [1 - bit for bit in inverted[k]]
        assert trim_bench.edge_check(found, inverted)[0] == readslice.BITS


def test_edge_check_rejects_missing_reads():
    found = edge_reads(MIXED, EDGE_CELLS, EDGE_REFERENCES)[:3]
    with pytest.raises(readslice.SliceError):
        trim_bench.edge_check(found, MIXED)


# adverse corner words

def test_edge_words_cover_adverse_pairings():
    kinds = trim_bench.WORDS
    for bit in range(readslice.BITS):
        # a programmed edge read right after a word of four zeros, beside three zeros
        assert any(word[bit] == "P" and all(k.startswith("P") for k in word) and
                   all(k.startswith("P") for k in kinds[n - 1]) for n, word in enumerate(kinds) if n)
        # an erased edge read right after a word of four ones, beside three ones
        assert any(word[bit] == "E" and all(k.startswith("E") for k in word) and
                   all(k.startswith("E") for k in kinds[n - 1]) for n, word in enumerate(kinds) if n)
    assert trim_bench.EXPECTED[:4] == [[1, 1, 0, 0], [0, 0, 1, 1], [0, 1, 1, 1], [1, 0, 0, 0]]
    assert [sum(edge) for edge in trim_bench.EDGES] == [4, 4, 1, 1, 0, 4, 0, 4]


def test_corner_charges_follow_words():
    charges = {"q_slice_erased": 1.0e-15, "q_slice_programmed": 0.2e-15, "q_slice_per_volt": 3e-15}
    data = trim_bench.corner_charges(charges)
    strong = trim_bench.STRONG_V * 3e-15
    assert data[0][2] == pytest.approx(0.2e-15) and data[1][2] == pytest.approx(1.0e-15 + strong)
    assert data[3][4] == pytest.approx(0.2e-15 - strong) and data[2][7] == pytest.approx(1.0e-15)


# strobe lead

def copy_waves(rise_ns, strobe_ns, ready_ns, sides, end_ns=30.0, step_ns=0.01):
    """CLK at the given rise and copy currents whose halved difference ramps from 0 to 6 uA on each bit's side,
    crossing READY_A (3 uA) at ready_ns[bit] after the rise."""
    time = np.round(np.arange(0.0, end_ns + step_ns / 2, step_ns), 6) * NS
    clk = np.clip((time - rise_ns * NS) / (0.1 * NS), 0.0, 1.0) * VDD
    columns = {"time": time, "clk": clk}
    for bit in range(readslice.BITS):
        start = (rise_ns + 0.05) * NS
        slope = 3e-6 / ((ready_ns[bit] - 0.05) * NS)
        difference = np.clip((time - start) * slope, 0.0, 6e-6) * sides[bit]
        columns[f"refcopy{bit}"] = np.full_like(time, 20e-6)
        columns[f"cellcopy{bit}"] = 20e-6 + 2 * difference
    read = readslice.Read(rise_ns - 0.05, (rise_ns + strobe_ns) * NS, [0] * 4, [0.0] * 4, 10e-6, [0.0] * 4)
    return columns, read


def test_ready_time_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    difference = np.array([0.0, 2e-6, 4e-6, 5e-6])
    assert trim_bench.ready_time(time, difference, 0.0, 3 * NS, 1) == pytest.approx(1.5 * NS, abs=1e-15)
    assert trim_bench.ready_time(time, -difference, 0.0, 3 * NS, -1) == pytest.approx(1.5 * NS, abs=1e-15)
    assert trim_bench.ready_time(time, difference, 0.0, 3 * NS, -1) is None
    assert trim_bench.ready_time(time, difference, 0.0, 1.2 * NS, 1) is None


def test_ready_time_must_stay_beyond():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    difference = np.array([0.0, 4e-6, 2e-6, 4e-6, 5e-6])
    assert trim_bench.ready_time(time, difference, 0.0, 4 * NS, 1) == pytest.approx(2.5 * NS, abs=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_strobe_lead_known_answer_in_both_orders(order):
    sides = [1, -1, 1, -1]
    first = copy_waves(2.0, 2.0, [0.6, 1.2, 0.8, 0.9], sides)
    second = copy_waves(2.0, 2.0, [0.5, 0.7, 1.5, 0.4], sides)
    expected = [[1, 0, 1, 0]]
    edges = [[True] * 4]
    leads = [trim_bench.strobe_lead(columns, [read], expected, edges, VDD) for columns, read in (first, second)]
    # the slowest bit of each read is ready 1.2 ns and 1.5 ns after CLK, and SAE comes 2 ns after it
    assert leads[0] == pytest.approx(0.8 * NS, abs=2e-12)
    assert leads[1] == pytest.approx(0.5 * NS, abs=2e-12)
    lead = trim_bench.strobe_lead(first[0], [first[1]], expected, [[True, False, True, True]], VDD)
    assert lead == pytest.approx(1.1 * NS, abs=2e-12)
    # a read of its own per column set; the least lead wins whichever comes first
    pair = [first, second][::order]
    assert min(trim_bench.strobe_lead(c, [r], expected, edges, VDD) for c, r in pair) == pytest.approx(leads[1])


def test_strobe_lead_least_over_reads_in_both_orders():
    sides = [1, 1, -1, -1]
    columns, read = copy_waves(2.0, 2.0, [0.5, 0.6, 0.7, 1.3], sides)
    late = readslice.Read(read.rise, read.strobe - 0.5 * NS, read.decisions, read.cells, read.reference, read.splits)
    for found in ([read, late], [late, read]):
        lead = trim_bench.strobe_lead(columns, found, [[1, 1, 0, 0]] * 2, [[True] * 4] * 2, VDD)
        assert lead == pytest.approx(0.2 * NS, abs=2e-12)


def test_strobe_lead_wrong_side_is_never_ready():
    columns, read = copy_waves(2.0, 2.0, [0.5, 0.6, 0.7, 0.8], [1, 1, 1, 1])
    lead = trim_bench.strobe_lead(columns, [read], [[1, 1, 1, 0]], [[True] * 4], VDD)
    assert lead == pytest.approx(-(readslice.PERIOD_NS / 2 - 2.0 - 0.05) * NS, abs=2e-12)
    assert lead < 0


def test_strobe_lead_skips_reads_without_edges_and_needs_one():
    columns, read = copy_waves(2.0, 2.0, [0.5, 0.6, 0.7, 0.8], [1, 1, 1, 1])
    assert trim_bench.strobe_lead(columns, [read, read], [[1] * 4] * 2, [[True] * 4, [False] * 4], VDD) > 0
    with pytest.raises(readslice.SliceError):
        trim_bench.strobe_lead(columns, [read], [[1] * 4], [[False] * 4], VDD)


def test_strobe_lead_missing_data_fails():
    columns, read = copy_waves(2.0, 2.0, [0.5, 0.6, 0.7, 0.8], [1, 1, 1, 1])
    del columns["refcopy2"]
    with pytest.raises(readslice.SliceError, match="refcopy2"):
        trim_bench.strobe_lead(columns, [read], [[1] * 4], [[True] * 4], VDD)
    columns, read = copy_waves(2.0, 2.0, [0.5, 0.6, 0.7, 0.8], [1, 1, 1, 1])
    columns["clk"] = np.zeros_like(columns["clk"])
    with pytest.raises(readslice.SliceError, match="CLK"):
        trim_bench.strobe_lead(columns, [read], [[1] * 4], [[True] * 4], VDD)
    with pytest.raises(readslice.SliceError):
        trim_bench.strobe_lead(columns, [read, read], [[1] * 4], [[True] * 4], VDD)


# search in one run

class FakeSession:
    """Stands in for readslice.Session: each bit trips at trips[bit] of a cell current linear in its charge."""

    def __init__(self, trips, center=0.43e-15, per_charge=20e-6 / 1e-15, slots=readslice.SEARCH_SLOTS, bias=0.0):
        self.trips, self.center, self.per_charge, self.slots, self.bias = trips, center, per_charge, slots, bias
        self.schedule = {gate: [] for gate in readslice.GATES}
        self.stages = []

    def rest(self, charges):
        for gate in readslice.GATES:
            self.schedule[gate].append(charges.get(gate, self.schedule[gate][-1]))

    def read(self, charges):
        count = len(next(iter(charges.values())))
        self.reads = getattr(self, "reads", 0) + count
        for gate in readslice.GATES:
            self.schedule[gate] += list(charges[gate]) if gate in charges else [self.schedule[gate][-1]] * count
        if len(self.schedule["xd0.fg"]) > self.slots:
            raise readslice.SliceError("over the slots")
        self.stages.append({gate: list(values) for gate, values in charges.items()})
        found = []
        for k in range(len(self.schedule["xd0.fg"]) - count, len(self.schedule["xd0.fg"])):
            cells = [10e-6 + self.per_charge * (self.schedule[f"xd{bit}.fg"][k] - self.center)
                     for bit in range(readslice.BITS)]
            trips = [self.trips[bit] for bit in range(readslice.BITS)]
            found.append(readslice.Read(0.0, 0.0, [int(c > t) for c, t in zip(cells, trips)], cells, 10e-6,
                                        [5e3 * (c - t) + self.bias for c, t in zip(cells, trips)]))
        return found


def test_search_trips_known_answer_in_one_stage_pair():
    session = FakeSession([10.3e-6, 9.1e-6, 11.7e-6, 8.2e-6])
    trips, reference, points = readslice.search_trips(session, 0.43e-15, {})
    assert [trips[bit] for bit in range(4)] == pytest.approx([10.3e-6, 9.1e-6, 11.7e-6, 8.2e-6], abs=1e-12)
    assert reference == pytest.approx(10e-6)
    stages = 1 + readslice.BISECTIONS
    assert len(session.stages) == stages and all(len(points[bit]) == 4 + readslice.BISECTIONS for bit in range(4))


@pytest.mark.parametrize("bias", [0.004, -0.004])
def test_search_trips_bisection_bounds_a_biased_split(bias):
    # a split 4 mV off moves the interpolated trip by 0.8 uA, more than the final bracket is wide
    trips_wanted = [10.3e-6, 9.1e-6, 11.7e-6, 8.2e-6]
    trips, _, _ = readslice.search_trips(FakeSession(trips_wanted, bias=bias), 0.43e-15, {})
    final_bracket = 0.2e-15 * 20e-6 / 1e-15 / 2 ** readslice.BISECTIONS
    for bit, wanted in enumerate(trips_wanted):
        assert abs(trips[bit] - wanted) <= final_bracket + 1e-12


@pytest.mark.parametrize("far", [19.1e-6, 1.6e-6])
def test_search_trips_reads_wide_on_the_right_side(far):
    session = FakeSession([10.3e-6, far, 9.7e-6, 10.0e-6])
    trips, _, points = readslice.search_trips(session, 0.43e-15, {})
    assert trips[1] == pytest.approx(far, abs=1e-12)
    wide = session.stages[1]["xd1.fg"]
    assert all((charge > 0.43e-15) == (far > 10e-6) for charge in wide)
    assert len(session.stages) == 2 + readslice.BISECTIONS
    assert len(points[1]) == 4 + 2 + readslice.BISECTIONS and len(points[0]) == 4 + readslice.BISECTIONS
    assert "xd0.fg" not in session.stages[1]


def test_search_trips_fails_beyond_the_wide_reads():
    with pytest.raises(readslice.SliceError, match="bit 2"):
        readslice.search_trips(FakeSession([10e-6, 10e-6, 40e-6, 10e-6]), 0.43e-15, {})


def test_search_trips_without_fine_keeps_others_fixed():
    session = FakeSession([10.6e-6, 0, 0, 0], slots=6)
    trips, _, points = readslice.search_trips(session, 0.43e-15, {1: 0.1e-15, 2: 0.1e-15, 3: 0.1e-15}, [0],
                                              fine=False)
    assert len(session.stages) == 1 and session.schedule["xd1.fg"] == [0.1e-15] * 4
    assert session.schedule["xref.fg"] == [0.43e-15] * 4
    assert trips[0] == pytest.approx(10.6e-6, abs=1e-12)


def test_wide_charges():
    points = bracket_points(30e-6, COARSE)
    assert readslice.wide_charges(0.43e-15, points) == pytest.approx([0.93e-15, 1.33e-15], abs=1e-22)
    points = bracket_points(-30e-6, COARSE)
    assert readslice.wide_charges(0.43e-15, points) == pytest.approx([-0.07e-15, -0.47e-15], abs=1e-22)
    with pytest.raises(readslice.SliceError):
        readslice.wide_charges(0.43e-15, bracket_points(10.9e-6, COARSE))


# session planning

def test_session_plans_slots_and_holds():
    session = readslice.Session("unused", "h", "n", VDD, 5)
    first = {gate: [0.1e-15 * (n + 1)] * 2 for n, gate in enumerate(readslice.GATES)}
    session._plan(first, 2)
    session.rest({"xref.fg": 0.9e-15})
    assert session.idle == {2}
    plan = session.full()
    assert plan["xref.fg"] == [0.5e-15, 0.5e-15, 0.9e-15, 0.9e-15, 0.9e-15]
    assert plan["xd0.fg"] == [0.1e-15] * 5
    with pytest.raises(readslice.SliceError):
        session._plan({"xd0.fg": [0.0] * 3}, 3)
    with pytest.raises(readslice.SliceError):
        session._plan({"xd9.fg": [0.0]}, 1)


def test_session_needs_every_gate_in_its_first_slot():
    session = readslice.Session("unused", "h", "n", VDD, 4)
    with pytest.raises(readslice.SliceError, match="first slot"):
        session._plan({"xd0.fg": [0.1e-15]}, 1)


def test_session_refuses_to_alter_the_past():
    session = readslice.Session("unused", "h", "n", VDD, 4)
    session.columns = {"time": np.array([0.0, 345e-9])}
    old = readslice.charge_points([0.4e-15, 0.5e-15, 0.6e-15, 0.6e-15])
    later = readslice.charge_points([0.4e-15, 0.5e-15, 0.6e-15, 0.9e-15])
    session._check_past(old, later, "xd0.fg")
    earlier = readslice.charge_points([0.4e-15, 0.7e-15, 0.6e-15, 0.6e-15])
    with pytest.raises(readslice.SliceError, match="before"):
        session._check_past(old, earlier, "xd0.fg")


def test_idle_slot_keeps_clk_low():
    points = readslice.clock_points(3, idle={1}, high=VDD)
    rise = readslice.rises(3)[1]
    assert all(level == 0 for time, level in points if rise <= time <= rise + readslice.PERIOD_NS / 2 + 0.1)
    assert any(level == VDD for time, level in points if time > rise + readslice.PERIOD_NS)


def test_reads_of_chosen_slots_need_their_sense_phase():
    columns = slice_waves(READS)
    rises = readslice.rises(len(READS))
    found = readslice.reads(columns, VDD, [rises[0], rises[2]])
    assert [read.decisions for read in found] == [READS[0][0], READS[2][0]]
    cut = {name: values[: int((rises[2] + 5.0) / TIME_STEP_NS)] for name, values in columns.items()}
    with pytest.raises(readslice.SliceError):
        readslice.reads(cut, VDD, [rises[2]])


@pytest.mark.parametrize("order", [1, -1])
def test_middle_known_answer_in_both_orders(order):
    # the split would guess far from the middle, and the bisection must not follow it
    points = bracket_points(10.9e-6, COARSE, gain=-5e3)[::order]
    assert readslice.middle(points) == pytest.approx(0.43e-15, abs=1e-22)
    points = bracket_points(7.9e-6, COARSE)[::order]
    assert readslice.middle(points) == pytest.approx(0.23e-15, abs=1e-22)


def test_middle_takes_equivocal_overlap_and_rejects_a_wide_one():
    points = [(0.1e-15, 8e-6, 0, 0), (0.2e-15, 9.98e-6, 1, 0), (0.3e-15, 10.01e-6, 0, 0), (0.4e-15, 11e-6, 1, 0)]
    assert readslice.middle(points) == pytest.approx(0.25e-15, abs=1e-22)
    points[1] = (0.2e-15, 9.9e-6, 1, 0)
    with pytest.raises(readslice.SliceError, match="once"):
        readslice.middle(points)
    with pytest.raises(readslice.SliceError, match="both sides"):
        readslice.middle(bracket_points(30e-6, COARSE))


@pytest.mark.parametrize("order", [1, -1])
def test_trip_takes_the_middle_of_equivocal_decisions(order):
    points = [(8e-6, 0, -0.05), (9.98e-6, 1, 0.001), (10.01e-6, 0, -0.001), (11e-6, 1, 0.04)][::order]
    assert readslice.trip(points) == (pytest.approx(9.995e-6, abs=1e-12), None)
    points = [(8e-6, 0, -0.05), (9.9e-6, 1, 0.001), (10.01e-6, 0, -0.001), (11e-6, 1, 0.04)][::order]
    with pytest.raises(readslice.SliceError):
        readslice.trip(points)


@pytest.mark.parametrize("gain", [0.8, 1.25])
def test_second_trim_lands_on_the_target_for_a_linear_latch(gain):
    # bit 0 trips at 9 uA + gain * (reference current - 10 uA), the reference rising 15 uA/fC with its charge
    per_charge = 15e-6 / 1e-15
    nominal = 0.43e-15

    def trip_at(charge):
        return 13e-6 + gain * per_charge * (charge - nominal)

    first = trim_bench.trim_charge(nominal, trip_at(nominal), per_charge)
    second = trim_bench.second_trim(nominal, first, trip_at(nominal), trip_at(first), per_charge)
    assert trip_at(first) != pytest.approx(trim_bench.TARGET_A, abs=0.1e-6)
    assert trip_at(second) == pytest.approx(trim_bench.TARGET_A, abs=1e-12)


def test_second_trim_falls_back_to_the_slope():
    per_charge = 15e-6 / 1e-15
    # a first step shorter than half a staircase step
    second = trim_bench.second_trim(0.43e-15, 0.44e-15, 10.2e-6, 10.1e-6, per_charge)
    assert second == pytest.approx(0.44e-15 - 0.1e-6 / per_charge, abs=1e-22)
    # a secant that falls with the reference charge
    second = trim_bench.second_trim(0.43e-15, 0.53e-15, 11.5e-6, 11.1e-6, per_charge)
    assert second == pytest.approx(0.53e-15 - 1.1e-6 / per_charge, abs=1e-22)


@pytest.mark.parametrize("trip, count", [(10.3e-6, 2), (14.0e-6, 4), (6.5e-6, 4)])
def test_trip_near_known_answer(trip, count):
    session = FakeSession([trip, 0, 0, 0], slots=99)
    session.read({gate: [0.43e-15] for gate in readslice.GATES})
    assert trim_bench.trip_near(session, 0.43e-15, 0.5e-15) == pytest.approx(trip, abs=1e-12)
    assert session.schedule["xref.fg"][-1] == 0.5e-15 and session.reads == 1 + count


def test_trip_near_fails_beyond_its_reads():
    session = FakeSession([25e-6, 0, 0, 0], slots=99)
    session.read({gate: [0.43e-15] for gate in readslice.GATES})
    with pytest.raises(readslice.SliceError, match="above"):
        trim_bench.trip_near(session, 0.43e-15, 0.5e-15)
