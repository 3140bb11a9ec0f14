"""Leaf-cell sheets netlist to the committed devices and port order."""

import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_cells.sh"
EXPECTED_DEVICES = Path(__file__).resolve().parent / "cases" / "leaf_devices.txt"

PORTS = {
    "fgcell": "BL WL CG SL VSS",
    "row_predecoder": "A0 A1 EN P0 P1 P2 P3 VDD VSS",
    "row_driver": "PA PB PD WL CG VDD VSS",
    "col_predecoder": "A0 A1 PDB S0 S1 S2 S3 SB0 SB1 SB2 SB3 VDD VSS",
    "colmux4": "BL0 BL1 BL2 BL3 S0 S1 S2 S3 SB0 SB1 SB2 SB3 DL VDD VSS",
    "bl_clamp": "SN DL VCLAMP DWL NB PD PDB VDD VSS",
    "clamp_bias": "VCLAMP PD PDB VDD VSS",
    "ref_mirror": "RSN NB NBQ NBT PD VDD VSS",
    "sense_amp": "SN RSN RST ONE ZERO VDD VSS",
    "sense_timer": "SNR NB CLK CLKN PD PDB SAE RST VDD VSS",
    "output_latch": "ONE ZERO PD Q VDD VSS",
    "control_buffer": "CLK PD CLKI CLKN PDI PDB VDD VSS",
}
CELLS = list(PORTS)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


def value(text):
    match = NUMBER.match(text.lower())
    assert match, f"not a number: {text}"
    mantissa, suffix = match.groups()
    scale = 1.0
    if suffix:
        key = "meg" if suffix.startswith("meg") else suffix[0]
        assert key in SCALE, f"unknown suffix in {text}"
        scale = SCALE[key]
    return float(f"{float(mantissa) * scale:.6e}")


def device_key(terminals, model, width, length):
    return (tuple(t.lower() for t in terminals), model.lower(), value(width), value(length))


def load_expected():
    devices = defaultdict(list)
    for line in EXPECTED_DEVICES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        cell, *terminals, model, width, length = line.split()
        devices[cell].append(device_key(terminals, model, width, length))
    return devices


def read_netlist(path):
    """Return the real top .subckt ports and the device lines it holds."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    devices = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and ports is None:
            ports = words[2:]
        elif head == ".ends":
            break
        elif ports is not None and head.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            devices.append((plain[:-1], plain[-1], params))
    return ports, devices


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    result = subprocess.run([str(SCRIPT), str(out)], capture_output=True, text=True,
                            timeout=120, cwd=ROOT)
    return out, result


def netlist_of(netlists, cell):
    out, _ = netlists
    path = out / f"{cell}.spice"
    if not path.is_file() or path.stat().st_size == 0:
        pytest.fail(f"no netlist for {cell}")
    return read_netlist(path)


def test_script_succeeds(netlists):
    _, result = netlists
    assert result.returncode == 0, result.stdout + result.stderr


def test_sheet_set_matches_expectation():
    sheets = sorted(p.stem for p in (ROOT / "cells").glob("*.sch"))
    assert sheets == sorted(CELLS)
    assert sorted(load_expected()) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_in_order(netlists, cell):
    ports, _ = netlist_of(netlists, cell)
    assert ports is not None, f"{cell}: no real .subckt line"
    assert ports == PORTS[cell].split()


@pytest.mark.parametrize("cell", CELLS)
def test_devices_match(netlists, cell):
    _, devices = netlist_of(netlists, cell)
    found = sorted(device_key(terminals, model, params["w"], params["l"])
                   for terminals, model, params in devices)
    assert found == sorted(load_expected()[cell])


@pytest.mark.parametrize("cell", CELLS)
def test_single_multiplier(netlists, cell):
    _, devices = netlist_of(netlists, cell)
    for terminals, model, params in devices:
        assert value(params.get("m", "1")) == 1.0, (model, terminals)
        assert value(params.get("ng", "1")) == 1.0, (model, terminals)


def test_value_parses_suffixes():
    assert value("2u") == value("2e-6")
    assert value("0.5e-6") == value("0.5u")
    assert value("10e-6") == value("10u")
    assert value("1meg") == 1e6
