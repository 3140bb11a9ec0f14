"""Floating-gate coupling figures read from a flat netlist."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gate_coupling  # noqa: E402

INTERIOR = [(r, c) for r in range(1, 15) for c in range(1, 15)]


def netlist(data_ff=0.2, reference_ff=0.21, replica_ff=0.19, reverse=False, extra=()):
    """A flat netlist with one capacitor from each interior data cell, the reference and the replica to its gate."""
    pairs = [(f"CG{r}", f"xr{r}c{c}_fg", data_ff) for r, c in INTERIOR]
    pairs += [("RCG", "xref15_fg", reference_ff), ("DCG", "xrep15_fg", replica_ff)]
    lines = [".subckt cell_array BL0 VSS", "X0 a b c VSS sg13_hv_nmos w=2u l=0.45u"]
    for number, (first, second, value) in enumerate(pairs):
        if reverse:
            first, second = second, first
        lines.append(f"Cw{number} {first} {second} {value * 1e-15:.6e}")
    lines += list(extra) + [".ends"]
    return "\n".join(lines) + "\n"


def test_known_answer():
    found = gate_coupling.figures(netlist())
    assert found["data_coupling_ff"] == pytest.approx(0.2)
    assert found["reference_coupling_ff"] == pytest.approx(0.21)
    assert found["coupling_error_pct"] == pytest.approx(5.0, abs=1e-6)
    assert found["replica_coupling_error_pct"] == pytest.approx(-5.0, abs=1e-6)


def test_both_orders_of_the_nets():
    ahead = gate_coupling.figures(netlist(reference_ff=0.23, replica_ff=0.18))
    behind = gate_coupling.figures(netlist(reference_ff=0.23, replica_ff=0.18, reverse=True))
    assert behind == pytest.approx(ahead)
    assert ahead["coupling_error_pct"] == pytest.approx(15.0, abs=1e-6)
    assert ahead["replica_coupling_error_pct"] == pytest.approx(-10.0, abs=1e-6)


def test_yardstick_is_the_mean_of_the_interior_cells():
    text = netlist(data_ff=0.2, reference_ff=0.21)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].startswith("Cw") and words[1].startswith("CG") and int(words[1][2:]) % 2:
            lines[index] = f"{words[0]} {words[1]} {words[2]} 0.22f"
    found = gate_coupling.figures("\n".join(lines))
    assert found["data_coupling_ff"] == pytest.approx(0.21)
    assert found["data_coupling_min_ff"] == pytest.approx(0.2)
    assert found["data_coupling_max_ff"] == pytest.approx(0.22)
    assert found["coupling_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_parallel_pieces_add_and_other_nets_do_not():
    extra = ["Cw900 RCG xref15_fg 0.04f", "Cw901 VSS xref15_fg 0.5f", "C902 xref15_fg xref_left15_fg 0.3f"]
    found = gate_coupling.figures(netlist(reference_ff=0.17, extra=extra))
    assert found["reference_coupling_ff"] == pytest.approx(0.21)


def test_continued_lines_and_suffixes():
    text = netlist(reference_ff=0.0).replace("Cw196 RCG xref15_fg 0.000000e+00", "Cw196 RCG\n+ xref15_fg 210a")
    found = gate_coupling.figures(text)
    assert found["reference_coupling_ff"] == pytest.approx(0.21)


@pytest.mark.parametrize("line", ["Cw999 RCG xref15_fg 0.2x", "Cw999 RCG xref15_fg nan", "Cw999 RCG xref15_fg"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(gate_coupling.CouplingError):
        gate_coupling.figures(netlist(extra=[line]))


def test_missing_reference_fails():
    text = "\n".join(line for line in netlist().splitlines() if "xref15_fg" not in line)
    with pytest.raises(gate_coupling.CouplingError, match="xref15_fg"):
        gate_coupling.figures(text)


def test_netlist_without_capacitors_fails():
    with pytest.raises(gate_coupling.CouplingError):
        gate_coupling.figures(".subckt cell_array A B\nX0 a b c d sg13_hv_nmos\n.ends\n")


@pytest.mark.parametrize("content", [None, ""])
def test_missing_or_empty_netlist_exits_non_zero(tmp_path, content):
    path = tmp_path / "cell_array.spice"
    if content is not None:
        path.write_text(content)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(path))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "gate_coupling.py")], capture_output=True,
                          text=True, env=environment)
    assert done.returncode != 0
    assert "coupling_error_pct" not in done.stdout
