"""Known-answer checks of the sequencer's passed-on words in scripts/readout.py, on typed VCDs."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import readout  # noqa: E402

CASES = ROOT / "tests" / "cases" / "readout"
PERIOD_PS = 10_000
DELAY_PS = 100
NAMES = ("sys", "load_valid") + tuple(f"load_a{bit}" for bit in range(6)) + tuple(f"load_d{bit}" for bit in range(4))
IMAGE = [(7 * address + 3) % 16 for address in range(64)]


# Typed VCDs

def vcd_text(words, first_rise=2, names=NAMES, timescale="1 ps"):
    """A VCD as eprvcd writes it: each word is passed on for one period, one period apart, 100 ps after a clock rise.

    words holds (address, data) pairs, either of which may be None for unknown bits.
    """
    identifiers = {name: chr(33 + index) for index, name in enumerate(names)}
    changes = {}

    def change(time, name, level):
        if name in identifiers:
            changes.setdefault(time, []).append(f"{level}{identifiers[name]}")

    rises = first_rise + 2 * len(words) + 2
    for cycle in range(1, rises):
        change(cycle * PERIOD_PS, "sys", 1)
        change(cycle * PERIOD_PS + PERIOD_PS // 2, "sys", 0)
    for number, (address, data) in enumerate(words):
        start = (first_rise + 2 * number) * PERIOD_PS + DELAY_PS
        change(start, "load_valid", 1)
        change(start + PERIOD_PS, "load_valid", 0)
        for bit in range(6):
            change(start, f"load_a{bit}", "x" if address is None else (address >> bit) & 1)
        for bit in range(4):
            change(start, f"load_d{bit}", "x" if data is None else (data >> bit) & 1)

    lines = ["$date December 25, 2026 $end", "$version ngspice 45 $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {identifier} {name} $end" for name, identifier in identifiers.items()]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{identifier}" for identifier in identifiers.values()]
    lines.append("$end")
    for time in sorted(changes):
        lines.append(f"#{time}")
        lines += changes[time]
    return "\n".join(lines) + "\n"


def in_order(image=IMAGE):
    return [(address, word) for address, word in enumerate(image)]


def write_case(tmp_path, words, expected=IMAGE, **options):
    vcd = tmp_path / "captured.vcd"
    vcd.write_text(vcd_text(words, **options))
    words_file = tmp_path / "wakeup.words"
    words_file.write_text("".join(f"{word:x}\n" for word in expected))
    return vcd, words_file


def run(capsys, vcd, expected):
    status = readout.main(["captured", str(vcd), str(expected)])
    output = capsys.readouterr()
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output.out, flags=re.MULTILINE)}
    return status, output.out, figures, output.err


# Known answers

def test_every_word_right(tmp_path, capsys):
    status, output, figures, _ = run(capsys, *write_case(tmp_path, in_order()))
    assert status == 0
    assert figures == {"bit_errors": 0, "words_captured": 64}
    assert "word 5 address 5 data 6 expected 6" in output


def test_wrong_bits_counted_one_by_one(tmp_path, capsys):
    words = in_order()
    words[9] = (9, IMAGE[9] ^ 0b0001)
    words[40] = (40, IMAGE[40] ^ 0b1110)
    status, _, figures, _ = run(capsys, *write_case(tmp_path, words))
    assert status == 0
    assert figures == {"bit_errors": 4, "words_captured": 64}


def test_unknown_data_bits_are_errors(tmp_path, capsys):
    words = in_order()
    words[3] = (3, None)
    status, output, figures, _ = run(capsys, *write_case(tmp_path, words))
    assert figures["bit_errors"] == 4
    assert "word 3 address 3 data x" in output


def test_seeded_image_against_ngspice_vcd(tmp_path, capsys):
    # The sequencer alone in ngspice with Q tied to d (the case's own deck, run here), read against the seeded image
    sys.path.insert(0, str(CASES))
    import make_sequencer_alone

    expected = CASES / "wakeup.words"
    errors = sum(bin(word ^ 0xD).count("1") for word in readout.load_expected(expected))
    status, output, figures, _ = run(capsys, make_sequencer_alone.make(tmp_path), expected)
    assert status == 0
    assert figures == {"bit_errors": errors, "words_captured": 64}
    assert errors == 141
    assert "word 63 address 63 data d expected f" in output


def test_word_taken_before_the_clock_edge(tmp_path, capsys):
    # Words that change exactly on the clock edge are taken by the next edge, as by a register.
    vcd, expected = write_case(tmp_path, in_order())
    vcd.write_text(vcd.read_text().replace(f"#{2 * PERIOD_PS + DELAY_PS}\n", f"#{2 * PERIOD_PS}\n", 1))
    status, _, figures, _ = run(capsys, vcd, expected)
    assert figures == {"bit_errors": 0, "words_captured": 64}


# Order and count

@pytest.mark.parametrize("first, second, errors", [(20, 21, 0), (21, 20, 12)], ids=["in_order", "swapped"])
def test_two_words_in_both_orders(tmp_path, capsys, first, second, errors):
    words = in_order()
    words[20], words[21] = (first, IMAGE[first]), (second, IMAGE[second])
    status, _, figures, _ = run(capsys, *write_case(tmp_path, words))
    assert status == 0
    assert figures["bit_errors"] == errors


def test_missing_word(tmp_path, capsys):
    words = in_order()
    del words[30]
    status, output, figures, _ = run(capsys, *write_case(tmp_path, words))
    assert figures == {"bit_errors": 8, "words_captured": 63}
    assert "1 address never passed on, first 30" in output
    assert "1 word out of order" in output


def test_duplicated_word(tmp_path, capsys):
    words = in_order()
    words.insert(11, (10, IMAGE[10]))
    status, output, figures, _ = run(capsys, *write_case(tmp_path, words))
    assert figures == {"bit_errors": 4, "words_captured": 65}
    assert "word 11 address 10 data" in output and "(duplicated)" in output


def test_last_word_missing(tmp_path, capsys):
    status, _, figures, _ = run(capsys, *write_case(tmp_path, in_order()[:63]))
    assert figures == {"bit_errors": 4, "words_captured": 63}


def test_unknown_address_is_a_stray(tmp_path, capsys):
    words = in_order()
    words[7] = (None, IMAGE[7])
    status, output, figures, _ = run(capsys, *write_case(tmp_path, words))
    # the stray word, address 7 never passed on, and address 8 after 6
    assert figures["bit_errors"] == 12
    assert "1 word with no valid address" in output


# Bad input

def test_no_words_fails(tmp_path, capsys):
    status, output, _, error = run(capsys, *write_case(tmp_path, []))
    assert status == 2
    assert output == ""
    assert "no words" in error


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("$var wire 1 \" load_valid $end\n", ""), "no variable for load_valid"),
    (lambda text: text.replace("$enddefinitions $end\n", ""), "unexpected"),
    (lambda text: text.replace("$timescale 1 ps $end", "$timescale 3 ps $end"), "unreadable timescale"),
    (lambda text: text.replace("\n1\"\n", "\n1?\n", 1), "unreadable value change '1?'"),
    (lambda text: text.replace(f"#{PERIOD_PS}\n", "#10x00\n", 1), "unreadable time"),
    (lambda text: text.replace(f"#{2 * PERIOD_PS}\n", "#5\n", 1), "time goes backwards"),
    (lambda text: text.split("$enddefinitions")[0], "no $enddefinitions"),
    (lambda text: "", "VCD file is empty"),
], ids=["no_valid", "no_end_of_header", "timescale", "unknown_identifier", "time", "backwards", "cut_short", "empty"])
def test_garbled_vcd_fails(tmp_path, capsys, change, message):
    vcd, expected = write_case(tmp_path, in_order())
    vcd.write_text(change(vcd.read_text()))
    status, output, _, error = run(capsys, vcd, expected)
    assert status == 2
    assert output == ""
    assert message in error


def test_missing_vcd_fails(tmp_path, capsys):
    _, expected = write_case(tmp_path, in_order())
    status, output, _, error = run(capsys, tmp_path / "absent.vcd", expected)
    assert status == 2
    assert "not found" in error


def test_clock_that_never_rises_fails(tmp_path, capsys):
    vcd, expected = write_case(tmp_path, in_order())
    lines = [line for line in vcd.read_text().splitlines() if not line.startswith("1!")]
    vcd.write_text("\n".join(lines) + "\n")
    status, _, _, error = run(capsys, vcd, expected)
    assert status == 2
    assert "sys never rises" in error
