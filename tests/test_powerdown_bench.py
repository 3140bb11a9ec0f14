"""The power-down bench's samples and averages, read back from the control lines that stimulus.py writes."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import stimulus  # noqa: E402

CHARGES = {name: 1e-15 for name in ("q_erased", "q_programmed", "q_reference", "q_per_volt", "q_slice_erased",
                                    "q_slice_programmed", "q_slice_reference", "q_slice_per_volt")}


@pytest.fixture(scope="module")
def bench():
    lines, _, control = stimulus.powerdown(CHARGES)
    clock = next(line for line in lines if line.startswith("vclk_in"))
    words = re.search(r"pwl\((.*)\)", clock)[1].split()
    points = [(float(time.rstrip("n")), 0.0 if level == "0" else 1.0) for time, level in zip(words[::2], words[1::2])]
    power = next(line for line in lines if line.startswith("vpd_in"))
    words = re.search(r"pwl\((.*)\)", power)[1].split()
    pd_rise = [float(time.rstrip("n")) for time, level in zip(words[::2], words[1::2]) if level != "0"][-1]
    return points, pd_rise, control


def level(points, when):
    """CLK level at a time, from the PWL corners."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def test_parking_samples_in_each_part(bench):
    points, pd_rise, control = bench
    samples = {}
    for line in control:
        if match := re.match(r"meas tran off_(\w+?)_0 find rail_0 at=([\d.]+)n", line):
            samples[match[1]] = float(match[2])
    assert sorted(samples) == ["high", "low", "run_high", "run_low"]
    assert all(when > pd_rise + 1000 for when in samples.values())
    assert level(points, samples["high"]) == 1 and level(points, samples["run_high"]) == 1
    assert level(points, samples["low"]) == 0 and level(points, samples["run_low"]) == 0
    # the running part toggles within a period of each running sample
    for name in ("run_high", "run_low"):
        when = samples[name]
        assert {level(points, when + step) for step in (-15, -5, 5, 15)} == {0.0, 1.0}


def test_running_average_spans_whole_periods(bench):
    points, _, control = bench
    line = next(line for line in control if line.startswith("meas tran idd_run avg"))
    begin, end = (float(value) for value in re.findall(r"(?:from|to)=([\d.]+)n", line))
    periods = (end - begin) / stimulus.PERIOD_NS
    assert periods == pytest.approx(round(periods), abs=1e-9) and round(periods) >= 5
    rising = [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1]
    assert any(abs(time - begin) < 1e-6 for time in rising) and any(abs(time - end) < 1e-6 for time in rising)


def test_current_is_the_worst_part(bench):
    _, _, control = bench
    parts = [line for line in control if re.match(r"meas tran idd_(high|run|low) avg i\(vdd\)", line)]
    assert len(parts) == 3
    text = "\n".join(control)
    for part in ("high", "run", "low"):
        assert f"if idd_{part}_ua > idd_ua" in text and f"let idd_{part}_ua = -idd_{part} * 1e6" in text


def test_parked_nodes_and_rails():
    nodes = dict(stimulus.parked_nodes())
    for row in range(16):
        assert nodes[f"xmacro.wl{row}"] == "vss"
    for node in ("xmacro.rwl", "xmacro.dwl", "xmacro.xcolumns.xtimer.late", "xmacro.xcolumns.rdl",
                 "xmacro.xcolumns.pdl", "xmacro.xcolumns.xclampref.sk", "xmacro.xcolumns.nbt"):
        assert nodes[node] == "vss"
    for bit in range(4):
        assert nodes[f"xmacro.xcolumns.dl{bit}"] == "vss" and nodes[f"xmacro.xcolumns.xclamp{bit}.sk"] == "vss"
        assert nodes[f"xmacro.xcolumns.sn{bit}"] == "vdd"
    assert nodes["xmacro.xcolumns.rsn"] == "vdd" and nodes["xmacro.xcolumns.rst"] == "vdd"


def test_each_node_is_held_to_its_own_rail(bench):
    _, _, control = bench
    nodes = stimulus.parked_nodes()
    for index, (node, rail) in enumerate(nodes):
        expected = (f"let rail_{index} = abs(v({node}))" if rail == "vss"
                    else f"let rail_{index} = abs(v(vdd) - v({node}))")
        assert expected in control
