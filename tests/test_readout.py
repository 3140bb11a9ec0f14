"""Known-answer checks of scripts/readout.py on synthetic transients."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import readout  # noqa: E402

VDD = 1.2
PERIOD_NS = 10.0
FIRST_RISE_NS = 2.0
HIGH_NS = 5.0
EDGE_NS = 0.1
TOLERANCE_NS = 0.02
HEADER = ["time", "v(clk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"]


# Synthetic waves

def ramp_points(changes, initial, end_ns):
    points = [(0.0, initial)]
    level = initial
    for instant, new_level in changes:
        points += [(instant - EDGE_NS / 2, level), (instant + EDGE_NS / 2, new_level)]
        level = new_level
    points.append((end_ns, level))
    return points


def write_waves(path, words, delays_ns, overrides=None, initial=0, header=HEADER, time_scale=1.0,
                invert_clk=False):
    # Q[b] crosses 50% at its delay after the CLK rise of every read that changes it.
    # overrides maps (read, bit) to a tuple of delays, and three of them make Q bounce.
    delays = delays_ns if isinstance(delays_ns, (list, tuple)) else [delays_ns] * 4
    overrides = overrides or {}
    end_ns = FIRST_RISE_NS + len(words) * PERIOD_NS - 1.0

    # Edges
    clk_changes = []
    q_changes = [[] for _ in range(4)]
    levels = [(initial >> bit) & 1 for bit in range(4)]
    for number, word in enumerate(words):
        rise = FIRST_RISE_NS + number * PERIOD_NS
        clk_changes += [(rise, 1), (rise + HIGH_NS, 0)]
        for bit in range(4):
            if (word >> bit) & 1 == levels[bit]:
                continue
            for delay in overrides.get((number, bit), (delays[bit],)):
                levels[bit] ^= 1
                q_changes[bit].append((rise + delay, levels[bit]))

    # Every corner of every signal sits on the shared grid, so linear interpolation is exact
    corners = [ramp_points(clk_changes, 0, end_ns)]
    corners += [ramp_points(q_changes[bit], (initial >> bit) & 1, end_ns) for bit in range(4)]
    grid = np.unique([instant for points in corners for instant, _ in points])
    columns = [grid * 1e-9 * time_scale]
    for points in corners:
        instants, values = zip(*points)
        columns.append(np.interp(grid, instants, values) * VDD)
    if invert_clk:
        columns[1] = VDD - columns[1]

    lines = [" ".join(header)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_expected(path, words):
    lines = ["# word per read, Q3..Q0", ""]
    lines += [f"{word:x}    read {number}" for number, word in enumerate(words)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, command, waves, expected, *options, vdd=VDD):
    status = readout.main([command, str(waves), str(expected), "--vdd", str(vdd), *options])
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, flags=re.MULTILINE))
    return status, captured.out, figures, captured.err


def run_script(*arguments):
    command = [sys.executable, str(SCRIPTS / "readout.py"), *map(str, arguments), "--vdd", str(VDD)]
    return subprocess.run(command, capture_output=True, text=True, timeout=30)


def within_tolerance(figure, target_ns):
    return figure is not None and abs(float(figure) - target_ns) <= TOLERANCE_NS


# Damaged files

def edit_lines(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def garble_number(lines):
    fields = lines[3].split()
    fields[2] = "1.2.0e-1"
    lines[3] = " ".join(fields)


def swap_rows(lines):
    lines[5], lines[6] = lines[6], lines[5]


def drop_field(lines):
    lines[3] = lines[3].rsplit(maxsplit=1)[0]


def repeat_time(lines, offset=0.0):
    for index, line in enumerate(lines):
        fields = line.split()
        if index == 0:
            lines[index] = " ".join(["time", fields[1], "time"] + fields[2:])
        else:
            lines[index] = " ".join(fields[:2] + [repr(float(fields[0]) + offset)] + fields[2:])


def shift_second_time(lines):
    repeat_time(lines, offset=1e-12)


def drop_header(lines):
    del lines[0]


def keep_one_row(lines):
    del lines[2:]


# Access time

def test_access_of_single_rise(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.70)
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert within_tolerance(figures.get("t_access_ns"), 1.70)
    assert within_tolerance(figures.get("t_access_q0_ns"), 1.70)
    assert "access_void" not in figures


@pytest.mark.parametrize("delays, slow_bit, slow_ns", [
    ([1.90, 1.20, 1.00, 1.00], 0, 1.90),
    ([1.20, 1.90, 1.00, 1.00], 1, 1.90),
])
def test_access_picks_slower_bit(tmp_path, capsys, delays, slow_bit, slow_ns):
    words = [0x3, 0x0, 0x3]
    waves = write_waves(tmp_path / "waves.txt", words, delays)
    expected = write_expected(tmp_path / "expected.txt", words)
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert within_tolerance(figures.get("t_access_ns"), slow_ns)
    assert within_tolerance(figures.get("t_access_q0_ns"), delays[0])
    assert within_tolerance(figures.get("t_access_q1_ns"), delays[1])
    assert f"bit q{slow_bit}," in output
    assert figures["toggles_q0"] == "3" and figures["toggles_q2"] == "0"


@pytest.mark.parametrize("time_scale", [0.5, 2.0])
def test_access_time_scale_error_is_caught(tmp_path, capsys, time_scale):
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.70, time_scale=time_scale)
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert not within_tolerance(figures.get("t_access_ns"), 1.70)


def test_access_swapped_edge_is_caught(tmp_path, capsys):
    # An inverted CLK makes the script time and sample Q from the wrong edges
    waves = write_waves(tmp_path / "waves.txt", [0x1, 0x0, 0x1], 1.70, invert_clk=True)
    expected = write_expected(tmp_path / "expected.txt", [0x1, 0x0])
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert not within_tolerance(figures.get("t_access_ns"), 1.70)


def test_access_takes_last_crossing(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.0, overrides={(0, 0): (1.0, 1.3, 1.9)})
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert within_tolerance(figures.get("t_access_ns"), 1.90)


def test_access_slowest_over_reads(tmp_path, capsys):
    words = [0x1, 0x0, 0x1, 0x0]
    waves = write_waves(tmp_path / "waves.txt", words, 1.2, overrides={(2, 0): (1.8,)})
    expected = write_expected(tmp_path / "expected.txt", words)
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert within_tolerance(figures.get("t_access_q0_ns"), 1.80)
    assert "slowest: read 2 bit q0, CLK rising at 22.0000 ns" in output


def test_access_skip_uses_level_at_first_edge(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x1, 0x1, 0x0], [1.40, 1.0, 1.0, 1.0])
    expected = write_expected(tmp_path / "expected.txt", [0x1, 0x0])
    status, output, figures, _ = run(capsys, "access", waves, expected, "--skip", "1")
    assert status == 0
    assert within_tolerance(figures.get("t_access_ns"), 1.40)
    assert figures["toggles_q0"] == "1"
    assert "slowest: read 1 bit q0," in output


@pytest.mark.parametrize("delay_ns, expected_words, reason", [
    (HIGH_NS + 1.0, [0x1, 0x3], "2 wrong reads, first read 0 word 0 expected 1"),
    (1.70, [0x1, 0x1], "1 wrong read, first read 1 word 3 expected 1"),
], ids=["late", "wrong_value"])
def test_wrong_read_voids_access(tmp_path, capsys, delay_ns, expected_words, reason):
    waves = write_waves(tmp_path / "waves.txt", [0x1, 0x3], delay_ns)
    expected = write_expected(tmp_path / "expected.txt", expected_words)
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert figures.get("access_void") == "1"
    assert f"reason: {reason}" in output
    assert not any(name.startswith("t_access") for name in figures)


def test_missing_read_voids_access(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x1, 0x0], 1.70)
    expected = write_expected(tmp_path / "expected.txt", [0x1, 0x0, 0x1])
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert figures.get("access_void") == "1"
    assert "reason: 1 read missing from the waves" in output
    assert "t_access_ns" not in figures


def test_no_toggle_voids_access(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x5, 0x5], 1.0, initial=0x5)
    expected = write_expected(tmp_path / "expected.txt", [0x5, 0x5])
    status, output, figures, _ = run(capsys, "access", waves, expected)
    assert status == 0
    assert figures.get("access_void") == "1"
    assert "t_access_ns" not in figures


# Words

def test_words_match(tmp_path, capsys):
    words = [0x5, 0xa, 0x3, 0xc]
    waves = write_waves(tmp_path / "waves.txt", words, 1.5)
    expected = write_expected(tmp_path / "expected.txt", words)
    status, output, figures, _ = run(capsys, "words", waves, expected)
    assert status == 0
    assert "read 1 word a expected a" in output
    assert figures == {"bit_errors": "0", "words_read": "4"}


def test_words_flipped_bit(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x5, 0xa, 0x3], 1.5)
    expected = write_expected(tmp_path / "expected.txt", [0x5, 0xb, 0x3])
    status, output, figures, _ = run(capsys, "words", waves, expected)
    assert status == 0
    assert "read 1 word a expected b" in output
    assert figures["bit_errors"] == "1"


def test_words_missing_read(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x5, 0xa], 1.5)
    expected = write_expected(tmp_path / "expected.txt", [0x5, 0xa, 0x3])
    status, output, figures, _ = run(capsys, "words", waves, expected)
    assert status == 0
    assert "read 2 word - expected 3" in output
    assert "note: 1 read missing" in output
    assert figures == {"bit_errors": "4", "words_read": "2"}


def test_words_mid_rail_is_unknown(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x1], HIGH_NS)
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    status, output, figures, _ = run(capsys, "words", waves, expected)
    assert status == 0
    assert "read 0 word x expected 1" in output
    assert figures["bit_errors"] == "1"


def test_words_hierarchical_names(tmp_path, capsys):
    header = ["TIME", "V(XDUT.CLK)", "v(xdut.q0)", "v(xdut.q1)", "V(Q2)", "xdut.q3"]
    waves = write_waves(tmp_path / "waves.txt", [0x9, 0x6], 1.5, header=header)
    expected = write_expected(tmp_path / "expected.txt", [0x9, 0x6])
    status, output, figures, _ = run(capsys, "words", waves, expected)
    assert status == 0
    assert figures["bit_errors"] == "0"


def test_words_repeated_time_columns(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x9, 0x6], 1.5)
    edit_lines(waves, repeat_time)
    expected = write_expected(tmp_path / "expected.txt", [0x9, 0x6])
    status, output, figures, _ = run(capsys, "words", waves, expected)
    assert status == 0
    assert figures["bit_errors"] == "0"


# Command line

def test_command_line_words(tmp_path):
    waves = write_waves(tmp_path / "waves.txt", [0x5, 0xa], 1.5)
    expected = write_expected(tmp_path / "expected.txt", [0x5, 0xa])
    result = run_script("words", waves, expected, "--skip", "0")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "read 0 word 5 expected 5",
        "read 1 word a expected a",
        "bit_errors = 0",
        "words_read = 2",
    ]


# Bad input

def test_missing_file_exits_2(tmp_path):
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    result = run_script("words", tmp_path / "absent.txt", expected)
    assert result.returncode == 2
    assert "not found" in result.stderr
    assert result.stdout == ""


def test_garbled_number_exits_2(tmp_path):
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.70)
    edit_lines(waves, garble_number)
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    result = run_script("access", waves, expected)
    assert result.returncode == 2
    assert "waves.txt:4: non-numeric field '1.2.0e-1'" in result.stderr
    assert result.stdout == ""


def test_missing_q2_column_exits_2(tmp_path):
    header = ["time", "v(clk)", "v(q0)", "v(q1)", "v(q4)", "v(q3)"]
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.70, header=header)
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    result = run_script("words", waves, expected)
    assert result.returncode == 2
    assert "no column for q2" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("change, message", [
    (swap_rows, "time goes backwards"),
    (drop_field, "waves.txt:4: 5 fields, header has 6"),
    (shift_second_time, "time columns that differ"),
    (drop_header, "not column names"),
    (keep_one_row, "at least 2"),
    (list.clear, "waves file is empty"),
], ids=["backwards", "ragged", "time_columns_differ", "no_header", "one_row", "empty"])
def test_bad_waves_exit_2(tmp_path, capsys, change, message):
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.70)
    edit_lines(waves, change)
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    status, output, figures, error = run(capsys, "words", waves, expected)
    assert status == 2
    assert output == ""
    assert message in error


@pytest.mark.parametrize("text, message", [
    ("1\n12\n", "found '12'"),
    ("1\ng bad digit\n", "found 'g'"),
    ("# only a comment\n\n", "no expected words"),
    ("", "expected file is empty"),
])
def test_bad_expected_exits_2(tmp_path, capsys, text, message):
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.70)
    expected = tmp_path / "expected.txt"
    expected.write_text(text)
    status, output, figures, error = run(capsys, "access", waves, expected)
    assert status == 2
    assert output == ""
    assert message in error


def test_clk_without_edges_exits_2(tmp_path, capsys):
    waves = write_waves(tmp_path / "waves.txt", [0x1], 1.70)
    expected = write_expected(tmp_path / "expected.txt", [0x1])
    status, output, figures, error = run(capsys, "words", waves, expected, vdd=3.3)
    assert status == 2
    assert output == ""
    assert "no complete high phase" in error
