"""Known-answer tests for the Fowler-Nordheim tunnelling element."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "va" / "fowler_nordheim.va"
TOX = 7.13e-9
AREA = 1e-12

PROBE_LINE = re.compile(r"^\s*(probe\d+)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"error|unknown model|unable to find", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def compile_element(folder):
    if shutil.which("openvaf") is None:
        raise SimulationError("openvaf is not on PATH")
    target = Path(folder) / "fowler_nordheim.osdi"
    result = subprocess.run(
        ["openvaf", str(SOURCE), "-o", str(target)],
        capture_output=True,
        text=True,
        timeout=60,
    )
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return target


def simulate(osdi, folder, circuit, probes):
    """Run an operating point and return the probed values in order."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    lets = "\n".join(f"let probe{index} = {expression}" for index, expression in enumerate(probes))
    names = " ".join(f"probe{index}" for index in range(len(probes)))

    # Load with pre_osdi. A plain osdi command in .control runs after the
    # netlist is parsed, which is too late for the N instances.
    deck = folder / "bench.cir"
    deck.write_text(
        "* fowler_nordheim bench\n"
        f"{circuit.strip()}\n"
        ".control\n"
        "set num_threads=1\n"
        f"pre_osdi {osdi}\n"
        "set numdgt=12\n"
        "op\n"
        f"{lets}\n"
        f"print {names}\n"
        ".endc\n"
        ".end\n"
    )

    # Run in the bench folder so that no project .spiceinit is read.
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=30,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError("ngspice timed out") from error
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice returned {result.returncode}:\n{log}")
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SimulationError("ngspice reported:\n" + "\n".join(errors))

    values = {}
    for line in result.stdout.splitlines():
        match = PROBE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unparsed probe line: {line}") from error
    missing = [f"probe{index}" for index in range(len(probes)) if f"probe{index}" not in values]
    if missing:
        raise SimulationError(f"no value for {missing}:\n{log}")
    ordered = [values[f"probe{index}"] for index in range(len(probes))]
    if not all(math.isfinite(value) for value in ordered):
        raise SimulationError(f"non-finite result {ordered}")
    return ordered


def single_element(voltage, area=AREA, tox=TOX):
    return (
        f".model fnmodel fowler_nordheim area={area} tox={tox}\n"
        f"vdrive p 0 {voltage}\n"
        "vsense p pm 0\n"
        "n1 pm 0 fnmodel\n"
    )


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    return compile_element(tmp_path_factory.mktemp("osdi"))


# Known answers

def test_field_of_6p4_mv_per_cm(osdi, tmp_path):
    voltage = 6.4e8 * TOX
    (current,) = simulate(osdi, tmp_path, single_element(voltage), ["i(vsense)"])
    density = current / AREA
    assert density == pytest.approx(2.74e-6, rel=0.02)


def test_ten_volts_over_7p13_nm(osdi, tmp_path):
    (current,) = simulate(osdi, tmp_path, single_element(10.0), ["i(vsense)"])
    density = current / AREA
    assert density == pytest.approx(3.1e4, rel=0.03)


def test_reversed_voltage_reverses_sign(osdi, tmp_path):
    circuit = (
        f".model fnmodel fowler_nordheim area={AREA} tox={TOX}\n"
        "vforward f 0 10\n"
        "vsense_forward f fm 0\n"
        "n1 fm 0 fnmodel\n"
        "vreverse r 0 -10\n"
        "vsense_reverse r rm 0\n"
        "n2 rm 0 fnmodel\n"
    )
    forward, reverse = simulate(
        osdi, tmp_path, circuit, ["i(vsense_forward)", "i(vsense_reverse)"]
    )
    assert forward > 0
    assert reverse == pytest.approx(-forward, rel=1e-9)


def test_area_scales_current(osdi, tmp_path):
    circuit = (
        f".model single fowler_nordheim area={AREA} tox={TOX}\n"
        f".model double fowler_nordheim area={2 * AREA} tox={TOX}\n"
        "vdrive p 0 10\n"
        "vsense_single p sm 0\n"
        "n1 sm 0 single\n"
        "vsense_double p dm 0\n"
        "n2 dm 0 double\n"
    )
    single, double = simulate(
        osdi, tmp_path, circuit, ["i(vsense_single)", "i(vsense_double)"]
    )
    assert single > 0
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_zero_bias_is_finite_and_zero(osdi, tmp_path):
    values = simulate(
        osdi, tmp_path, single_element(0.0), ["i(vsense)", "@n1[ifn]", "@n1[jfn]"]
    )
    assert values == [0.0, 0.0, 0.0]


# Current readout

def test_operating_point_variable_matches_source(osdi, tmp_path):
    opvar, source = simulate(
        osdi, tmp_path, single_element(10.0), ["@n1[ifn]", "i(vsense)"]
    )
    assert source > 0
    assert opvar == pytest.approx(source, rel=1e-9)


def test_readout_on_subcircuit_nodes(osdi, tmp_path):
    circuit = (
        ".subckt cell drive\n"
        "vsense drive fg 0\n"
        ".ends cell\n"
        f".model fnmodel fowler_nordheim area={AREA} tox={TOX}\n"
        "vdrive d 0 10\n"
        "x1 d cell\n"
        "n1 x1.fg 0 fnmodel\n"
    )
    opvar, source, floating_gate = simulate(
        osdi, tmp_path, circuit, ["@n1[ifn]", "i(v.x1.vsense)", "v(x1.fg)"]
    )
    assert floating_gate == pytest.approx(10.0, rel=1e-12)
    assert opvar / AREA == pytest.approx(3.1e4, rel=0.03)
    assert opvar == pytest.approx(source, rel=1e-9)


# Broken element files

def test_missing_osdi_raises(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path / "absent.osdi", tmp_path, single_element(10.0), ["i(vsense)"])


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_osdi_raises(osdi, tmp_path, damage):
    broken = tmp_path / "broken.osdi"
    if damage == "text":
        broken.write_text("not a shared object\n")
    else:
        broken.write_bytes(osdi.read_bytes()[:8000])
    with pytest.raises(SimulationError):
        simulate(broken, tmp_path, single_element(10.0), ["i(vsense)"])
