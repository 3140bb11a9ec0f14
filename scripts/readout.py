#!/usr/bin/env python3
"""Read words and access times of the macro from an ngspice wrdata transient."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 4
SIGNALS = ("clk",) + tuple(f"q{bit}" for bit in range(BITS))
UNKNOWN_LOW = 0.3
UNKNOWN_HIGH = 0.7


class ReadoutError(Exception):
    pass


@dataclass
class Waves:
    source: Path
    time: np.ndarray
    clk: np.ndarray
    q: list[np.ndarray]


@dataclass
class Read:
    rise: float
    fall: float
    start: list[int]
    bits: list[int | None]

    def word(self) -> str:
        if None in self.bits:
            return "x"
        return format(sum(value << bit for bit, value in enumerate(self.bits)), "x")


@dataclass
class Comparison:
    rows: list[tuple[int, str, str, int]]
    bit_errors: int
    wrong_reads: list[int]
    missing: int
    extra: int


# Input files

def read_text(path: Path, what: str) -> str:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReadoutError(f"{path}: {what} file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadoutError(f"{path}: cannot read {what} file ({error})") from None
    if not text.strip():
        raise ReadoutError(f"{path}: {what} file is empty")
    return text


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def is_number(field: str) -> bool:
    return NUMBER.fullmatch(field) is not None


def signal_name(column: str) -> str:
    name = column.lower()
    voltage = re.fullmatch(r"v\((.*)\)", name)
    if voltage:
        name = voltage.group(1)
    return name


def find_column(source: Path, header: list[str], signal: str) -> int:
    names = [signal_name(column) for column in header]
    matches = [index for index, name in enumerate(names) if re.split(r"[.:/]", name)[-1] == signal]

    # A top-level node wins over hierarchical ones of the same name
    if len(matches) > 1:
        matches = [index for index in matches if names[index] == signal] or matches
    if not matches:
        raise ReadoutError(f"{source}: no column for {signal} (columns: {' '.join(header)})")
    if len(matches) > 1:
        found = " ".join(header[index] for index in matches)
        raise ReadoutError(f"{source}: several columns match {signal} ({found})")
    return matches[0]


def data_lines(body: list[str], first_number: int) -> list[int]:
    return [first_number + index for index, line in enumerate(body) if line.strip()]


def check_fields(source: Path, body: list[str], first_number: int, width: int) -> None:
    for number in data_lines(body, first_number):
        fields = body[number - first_number].split()
        if len(fields) != width:
            raise ReadoutError(f"{source}:{number}: {len(fields)} fields, header has {width}")
        for field in fields:
            if not is_number(field):
                raise ReadoutError(f"{source}:{number}: non-numeric field '{field}'")


def load_waves(path) -> Waves:
    source = Path(path)
    text = read_text(source, "waves")
    lines = text.splitlines()

    # Header
    header_index = next(index for index, line in enumerate(lines) if line.strip())
    header = lines[header_index].split()
    if any(is_number(field) for field in header):
        raise ReadoutError(f"{source}: first line holds numbers, not column names "
                           "(write the waves with 'set wr_vecnames')")
    time_columns = [index for index, column in enumerate(header) if column.lower() == "time"]
    if not time_columns:
        raise ReadoutError(f"{source}: no time column (columns: {' '.join(header)})")
    columns = [time_columns[0]] + [find_column(source, header, signal) for signal in SIGNALS]

    # Samples
    body = lines[header_index + 1:]
    first_number = header_index + 2
    rows = sum(1 for line in body if line.strip())
    if rows < 2:
        raise ReadoutError(f"{source}: {rows} data lines, at least 2 needed")

    # Parse in bulk and rescan by line only on a failure, because a rescan of a long run takes seconds
    try:
        data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header) or not np.isfinite(data).all():
        check_fields(source, body, first_number, len(header))
        raise ReadoutError(f"{source}: data lines do not parse as {len(header)} numbers each")

    # Time order
    # One row per signal, because np.interp copies a strided column on every call
    data = np.ascontiguousarray(data.T)
    time = data[columns[0]]
    if any(not np.array_equal(data[index], time) for index in time_columns[1:]):
        raise ReadoutError(f"{source}: {len(time_columns)} time columns that differ "
                           "(write the waves with 'set wr_singlescale')")
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        number = data_lines(body, first_number)[backwards[0] + 1]
        raise ReadoutError(f"{source}:{number}: time goes backwards")
    if time[-1] <= time[0]:
        raise ReadoutError(f"{source}: time does not advance")

    return Waves(source, time, data[columns[1]], [data[index] for index in columns[2:]])


def load_expected(path) -> list[int]:
    source = Path(path)
    text = read_text(source, "expected")
    words = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        token = stripped.split(maxsplit=1)[0]
        if not re.fullmatch(r"[0-9a-fA-F]", token):
            raise ReadoutError(f"{source}:{number}: expected one hex digit 0-f, found '{token}'")
        words.append(int(token, 16))
    if not words:
        raise ReadoutError(f"{source}: no expected words")
    return words


# Edges and samples

def crossings(time: np.ndarray, values: np.ndarray, threshold: float) -> tuple[np.ndarray, np.ndarray]:
    above = values >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    before = values[index]
    after = values[index + 1]
    times = time[index] + (threshold - before) / (after - before) * (time[index + 1] - time[index])
    return times, after >= threshold


def sample(waves: Waves, instant: float) -> list[float]:
    return [float(np.interp(instant, waves.time, q)) for q in waves.q]


def find_reads(waves: Waves, vdd: float) -> list[Read]:
    threshold = 0.5 * vdd
    times, rising = crossings(waves.time, waves.clk, threshold)
    reads = []

    # Crossings alternate, so a rising one is followed by its falling edge
    for index in np.nonzero(rising)[0]:
        if index + 1 >= len(times):
            break
        rise, fall = float(times[index]), float(times[index + 1])
        start = [int(level >= threshold) for level in sample(waves, rise)]
        bits = []
        for level in sample(waves, fall):
            if UNKNOWN_LOW * vdd < level < UNKNOWN_HIGH * vdd:
                bits.append(None)
            else:
                bits.append(int(level >= threshold))
        reads.append(Read(rise, fall, start, bits))

    if not reads:
        raise ReadoutError(f"{waves.source}: CLK has no complete high phase at 50% of VDD ({threshold:g} V)")
    return reads


# Words

def compare(reads: list[Read], expected: list[int]) -> Comparison:
    rows = []
    wrong_reads = []
    for number in range(max(len(reads), len(expected))):
        if number >= len(reads):
            rows.append((number, "-", format(expected[number], "x"), BITS))
        elif number >= len(expected):
            rows.append((number, reads[number].word(), "-", BITS))
        else:
            word = expected[number]
            errors = sum(reads[number].bits[bit] != (word >> bit) & 1 for bit in range(BITS))
            rows.append((number, reads[number].word(), format(word, "x"), errors))
            if errors:
                wrong_reads.append(number)
    bit_errors = sum(row[3] for row in rows)
    missing = max(len(expected) - len(reads), 0)
    extra = max(len(reads) - len(expected), 0)
    return Comparison(rows, bit_errors, wrong_reads, missing, extra)


def plural(count: int, noun: str) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def count_mismatch(comparison: Comparison, reads: list[Read], expected: list[int], skip: int) -> str | None:
    if comparison.missing:
        excess = f"{plural(comparison.missing, 'read')} missing from the waves"
    elif comparison.extra:
        excess = f"{plural(comparison.extra, 'read')} in the waves beyond the expected words"
    else:
        return None
    return (f"{excess} ({plural(len(reads), 'read')} after skipping {skip}, "
            f"{plural(len(expected), 'expected word')})")


def words_report(reads: list[Read], expected: list[int], skip: int) -> list[str]:
    comparison = compare(reads, expected)
    lines = [f"read {number} word {word} expected {wanted}" for number, word, wanted, _ in comparison.rows]
    mismatch = count_mismatch(comparison, reads, expected, skip)
    if mismatch:
        lines.append(f"note: {mismatch}, {BITS} bit errors each")
    lines.append(f"bit_errors = {comparison.bit_errors}")
    lines.append(f"words_read = {len(reads)}")
    return lines


# Access time

def access_report(waves: Waves, reads: list[Read], expected: list[int], vdd: float, skip: int) -> list[str]:
    comparison = compare(reads, expected)
    reasons = []
    mismatch = count_mismatch(comparison, reads, expected, skip)
    if mismatch:
        reasons.append(mismatch)
    if comparison.wrong_reads:
        number, word, wanted, _ = comparison.rows[comparison.wrong_reads[0]]
        reasons.append(f"{plural(len(comparison.wrong_reads), 'wrong read')}, "
                       f"first read {number} word {word} expected {wanted}")
    if reasons:
        return void(reasons, comparison.bit_errors)

    threshold = 0.5 * vdd
    q_crossings = [crossings(waves.time, q, threshold)[0] for q in waves.q]
    slowest = [None] * BITS
    toggles = [0] * BITS
    previous = list(reads[0].start)

    for number, (read, word) in enumerate(zip(reads, expected)):
        for bit in range(BITS):
            value = (word >> bit) & 1
            if value == previous[bit]:
                continue
            toggles[bit] += 1
            times = q_crossings[bit]
            last = np.searchsorted(times, read.fall, side="right") - 1
            if last < 0 or times[last] < read.rise:
                reasons.append(f"q{bit} changed before CLK rose in read {number}, "
                               "so its access time is undefined")
                continue
            delay = float(times[last]) - read.rise
            if slowest[bit] is None or delay > slowest[bit][0]:
                slowest[bit] = (delay, number, read.rise)
        previous = [(word >> bit) & 1 for bit in range(BITS)]

    if not any(toggles):
        reasons.append("no bit toggled in any read")
    if reasons:
        return void(reasons, comparison.bit_errors)

    overall = max((entry + (bit,) for bit, entry in enumerate(slowest) if entry), key=lambda entry: entry[0])
    delay, number, rise, bit = overall
    lines = [f"bit_errors = {comparison.bit_errors}", f"t_access_ns = {delay * 1e9:.4f}",
             f"slowest: read {number} bit q{bit}, CLK rising at {rise * 1e9:.4f} ns"]
    for bit, entry in enumerate(slowest):
        if entry:
            lines.append(f"t_access_q{bit}_ns = {entry[0] * 1e9:.4f}")
    for bit in range(BITS):
        lines.append(f"toggles_q{bit} = {toggles[bit]}")
    return lines


def void(reasons: list[str], bit_errors: int) -> list[str]:
    """No access time, but the bit errors still stand, so a wrong read fails a row by its figure."""
    return [f"bit_errors = {bit_errors}", "access_void = 1"] + [f"reason: {reason}" for reason in reasons]


# Command line

def parse_arguments(argv: list[str] | None) -> argparse.Namespace:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("waves", type=Path, help="wrdata file with time, clk and q0..q3 columns")
    common.add_argument("expected", type=Path, help="one hex word (Q3..Q0) per read")
    common.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    common.add_argument("--skip", type=int, default=0, help="reads to drop at the start of the waves")

    parser = argparse.ArgumentParser(description="Words and access time from a transient of the macro.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("words", parents=[common], help="sampled words and bit errors")
    commands.add_parser("access", parents=[common], help="slowest access time of the toggled bits")
    return parser.parse_args(argv)


def run(arguments: argparse.Namespace) -> list[str]:
    if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
        raise ReadoutError(f"--vdd must be a positive voltage, got {arguments.vdd}")
    if arguments.skip < 0:
        raise ReadoutError(f"--skip must not be negative, got {arguments.skip}")

    waves = load_waves(arguments.waves)
    expected = load_expected(arguments.expected)
    reads = find_reads(waves, arguments.vdd)[arguments.skip:]

    if arguments.command == "words":
        return words_report(reads, expected, arguments.skip)
    return access_report(waves, reads, expected, arguments.vdd, arguments.skip)


def main(argv: list[str] | None = None) -> int:
    arguments = parse_arguments(argv)
    try:
        lines = run(arguments)
    except ReadoutError as error:
        print(f"readout: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
