#!/usr/bin/env python3
"""Read words and access times of the macro from an ngspice wrdata transient, or the words that the sequencer
passed on from an ngspice VCD of its event nodes."""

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


# Words passed on by the sequencer

VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
VCD_LEVELS = {"0": 0, "1": 1, "x": None, "z": None}
CLOCK = "sys"
VALID = "load_valid"
ADDRESS_BITS = 6
ADDRESS = tuple(f"load_a{bit}" for bit in range(ADDRESS_BITS))
DATA = tuple(f"load_d{bit}" for bit in range(BITS))


@dataclass
class Events:
    source: Path
    changes: dict[str, list[tuple[float, int | None]]]

    def level_before(self, name: str, instant: float) -> int | None:
        """The level that a register clocked at instant would take."""
        level = None
        for time, value in self.changes[name]:
            if time >= instant:
                break
            level = value
        return level


@dataclass
class Captured:
    time: float
    address: int | None
    data: list[int | None]


@dataclass
class Judgement:
    rows: list[str]
    bit_errors: int
    missing: list[int]
    duplicated: int
    out_of_order: int
    strays: int


def load_events(path, names) -> Events:
    """One-bit event nodes from an ngspice VCD (eprvcd). A missing or repeated node or an unreadable line fails."""
    source = Path(path)
    text = read_text(source, "VCD")
    tokens = text.split()
    scale = None
    identifiers = {}
    index = 0

    # Header
    while True:
        if index >= len(tokens):
            raise ReadoutError(f"{source}: no $enddefinitions")
        token = tokens[index]
        if token == "$enddefinitions":
            index += 2
            break
        if not token.startswith("$"):
            raise ReadoutError(f"{source}: unexpected '{token}' in the header")
        try:
            end = tokens.index("$end", index)
        except ValueError:
            raise ReadoutError(f"{source}: {token} without $end") from None
        fields = tokens[index + 1:end]
        if token == "$timescale":
            match = re.fullmatch(r"(1|10|100)\s*([munpf]?s)", "".join(fields))
            if not match:
                raise ReadoutError(f"{source}: unreadable timescale '{' '.join(fields)}'")
            scale = int(match.group(1)) * VCD_UNITS[match.group(2)]
        elif token == "$var":
            if len(fields) != 4 or fields[1] != "1":
                raise ReadoutError(f"{source}: only one-bit variables are read, found '{' '.join(fields)}'")
            name = fields[3]
            if name in identifiers.values():
                raise ReadoutError(f"{source}: {name} is declared twice")
            identifiers[fields[2]] = name
        index = end + 1
    if scale is None:
        raise ReadoutError(f"{source}: no $timescale")
    if missing := [name for name in names if name not in identifiers.values()]:
        raise ReadoutError(f"{source}: no variable for {', '.join(missing)}")

    # Value changes
    changes = {name: [] for name in identifiers.values()}
    time = None
    for token in tokens[index:]:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise ReadoutError(f"{source}: unreadable time '{token}'")
            instant = int(token[1:]) * scale
            if time is not None and instant < time:
                raise ReadoutError(f"{source}: time goes backwards at '{token}'")
            time = instant
            continue
        level, identifier = token[0].lower(), token[1:]
        if level not in VCD_LEVELS or identifier not in identifiers:
            raise ReadoutError(f"{source}: unreadable value change '{token}'")
        changes[identifiers[identifier]].append((0.0 if time is None else time, VCD_LEVELS[level]))
    if time is None:
        raise ReadoutError(f"{source}: no value changes")
    return Events(source, {name: changes[name] for name in names})


def bits_value(bits: list[int | None]) -> int | None:
    if None in bits:
        return None
    return sum(value << bit for bit, value in enumerate(bits))


def captured_words(events: Events) -> list[Captured]:
    """The words that the sensor's registers take: load_addr and load_data at each rising clock edge with load_valid high."""
    clock = events.changes[CLOCK]
    rises = [time for (time, value), (_, before) in zip(clock[1:], clock) if before == 0 and value == 1]
    if not rises:
        raise ReadoutError(f"{events.source}: {CLOCK} never rises")
    words = []
    for rise in rises:
        valid = events.level_before(VALID, rise)
        if valid == 0:
            continue
        address = [events.level_before(name, rise) for name in ADDRESS]
        data = [events.level_before(name, rise) for name in DATA]
        # an unknown load_valid is taken as a word, so that it fails by its address
        words.append(Captured(rise, bits_value(address) if valid == 1 else None, data))
    return words


def judge_captured(words: list[Captured], expected: list[int]) -> Judgement:
    """Every address exactly once and in order, each word against the image at its own address.

    A stray, duplicated, out-of-order or missing word counts as BITS bit errors, on top of the bits that it reads wrong.
    """
    if not words:
        raise ReadoutError("the sequencer passed on no words")
    rows = []
    seen = set()
    previous = None
    errors = duplicated = out_of_order = strays = 0
    for number, word in enumerate(words):
        data = "x" if bits_value(word.data) is None else format(bits_value(word.data), "x")
        if word.address is None or word.address >= len(expected):
            strays += 1
            errors += BITS
            rows.append(f"word {number} address {word.address if word.address is not None else 'x'} data {data} "
                        f"expected - (no such address)")
            continue
        wanted = expected[word.address]
        notes = []
        if word.address in seen:
            duplicated += 1
            errors += BITS
            notes.append("duplicated")
        else:
            seen.add(word.address)
            errors += sum(word.data[bit] != (wanted >> bit) & 1 for bit in range(BITS))
            if word.address != (0 if previous is None else previous + 1):
                out_of_order += 1
                errors += BITS
                notes.append("out of order")
        previous = word.address
        rows.append(f"word {number} address {word.address} data {data} expected {wanted:x}"
                    + "".join(f" ({note})" for note in notes))
    missing = [address for address in range(len(expected)) if address not in seen]
    errors += BITS * len(missing)
    return Judgement(rows, errors, missing, duplicated, out_of_order, strays)


def captured_report(events: Events, expected: list[int]) -> list[str]:
    words = captured_words(events)
    judgement = judge_captured(words, expected)
    lines = list(judgement.rows)
    problems = []
    if judgement.missing:
        count = len(judgement.missing)
        problems.append(f"{count} address{'' if count == 1 else 'es'} never passed on, first {judgement.missing[0]}")
    for count, what in ((judgement.duplicated, "duplicated word"), (judgement.out_of_order, "word out of order"),
                        (judgement.strays, "word with no valid address")):
        if count:
            problems.append(plural(count, what))
    if problems:
        lines.append(f"note: {', '.join(problems)}, {BITS} bit errors each")
    lines.append(f"bit_errors = {judgement.bit_errors}")
    lines.append(f"words_captured = {len(words)}")
    return lines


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
    passed_on = commands.add_parser("captured", help="words passed on by the sequencer, against the image")
    passed_on.add_argument("vcd", type=Path, help="VCD of the sequencer's event nodes (ngspice eprvcd)")
    passed_on.add_argument("expected", type=Path, help="one hex word (Q3..Q0) per address, from address 0")
    return parser.parse_args(argv)


def run(arguments: argparse.Namespace) -> list[str]:
    if arguments.command == "captured":
        events = load_events(arguments.vcd, (CLOCK, VALID) + ADDRESS + DATA)
        return captured_report(events, load_expected(arguments.expected))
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
