"""Log parsing and tool checks of scripts/sequencer_bench.py, without Icarus."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import sequencer_bench  # noqa: E402

BENCH_LOG = """\
605.000 ns zeros slow: failure: address 0 read 1, the image holds 0
1865.000 ns zeros fast: failure: done after 63 words
zeros slow: 2 loads, least setup 5.000 ns over 128 rises, least hold 5.000 ns over 126 changes
failures = 2
tb/sequencer_tb.sv:340: $finish called at 4080000 (1ps)
"""

RESET_LOG = """\
3.100 ns reset asserted, no clock edge yet: mem_pd 1 mem_clk 0 mem_addr 000000 load_valid 0, 0 unknown
reset_checks = 13
reset_unknowns = 0
"""


# Known answers

def test_failures_read_from_bench_log():
    assert sequencer_bench.parse_count(BENCH_LOG, "failures") == 2


def test_reset_unknowns_read_beside_other_counts():
    assert sequencer_bench.parse_count(RESET_LOG, "reset_unknowns") == 0


# Missing and garbled lines

def test_missing_line_fails():
    log = BENCH_LOG.replace("failures = 2\n", "")
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.parse_count(log, "failures")


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 1.5", "failures =",
                                  "failures = 0 0", "failures = 0x3"])
def test_garbled_line_fails(line):
    log = BENCH_LOG.replace("failures = 2", line)
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.parse_count(log, "failures")


def test_repeated_line_fails():
    # A second count, even a clean one, means that two runs were mixed into one log.
    log = BENCH_LOG + "failures = 0\n"
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.parse_count(log, "failures")


def test_empty_log_fails():
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.parse_count("", "reset_unknowns")


# Missing tools

def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.require_tool("iverilog")


def test_script_exits_non_zero_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PATH"] = str(empty)
    result = subprocess.run([sys.executable, str(SCRIPTS / "sequencer_bench.py"), "--out", str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert "failures" not in result.stdout


def test_script_exits_non_zero_without_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPTS / "sequencer_bench.py")], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
