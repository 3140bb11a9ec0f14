"""Figures read back from the logs of signoff sim, and the limits that the crossing table applies to them."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import bench_figures  # noqa: E402
import crossings  # noqa: E402

RUN_LOG = """Circuit: * window
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i_erased_ua         =  2.000000e+01
i_programmed_ua     =  1.000155e+00
tdiff = 1.2e-09 targ= 3e-09 trig= 1.8e-09
v_bl_mv = -3.5E+2
"""
POST_LOG = """t_access_ns = 3.4708
slowest: read 2 bit q3, CLK rising at 560.1233 ns
toggles_q0 = 4
"""


def write_run(out, bench="window", corner="tt", run=RUN_LOG, post=None):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_figures_known_lines():
    assert bench_figures.figures(RUN_LOG) == {"i_erased_ua": 20.0, "i_programmed_ua": 1.000155, "v_bl_mv": -350.0}


def test_figures_conflicting_values_fail():
    with pytest.raises(bench_figures.BenchError):
        bench_figures.figures("a_ua = 1\na_ua = 2\n")
    assert bench_figures.figures("a_ua = 1\nA_UA = 1.0\n") == {"a_ua": 1.0}


def test_read_run_merges_deck_and_post(tmp_path):
    folder = write_run(tmp_path, "access", post=POST_LOG)
    found, where = bench_figures.read_run(tmp_path, "access")
    assert where == folder
    assert found == {"i_erased_ua": 20.0, "i_programmed_ua": 1.000155, "v_bl_mv": -350.0, "t_access_ns": 3.4708,
                     "toggles_q0": 4.0}


@pytest.mark.parametrize("text", ["Error: incomplete or empty netlist", "doAnalyses: TRAN:  Timestep too small; time = 5e-08",
                                  "tran simulation(s) aborted", "Traceback (most recent call last):"])
def test_read_run_fails_on_errors(tmp_path, text):
    write_run(tmp_path, run=RUN_LOG + text + "\n")
    with pytest.raises(bench_figures.BenchError):
        bench_figures.read_run(tmp_path, "window")


def test_read_run_fails_on_errors_in_post(tmp_path):
    write_run(tmp_path, post="readout: error: no clk column\n")
    with pytest.raises(bench_figures.BenchError):
        bench_figures.read_run(tmp_path, "window")


def test_read_run_needs_exactly_one_run(tmp_path):
    with pytest.raises(bench_figures.BenchError):
        bench_figures.read_run(tmp_path, "window")
    write_run(tmp_path, corner="tt")
    write_run(tmp_path, corner="ss")
    with pytest.raises(bench_figures.BenchError):
        bench_figures.read_run(tmp_path, "window")


def window(erased, programmed, reference, bitline=340.0, erased_bitline=280.0):
    return {"i_erased_ua": erased, "i_programmed_ua": programmed, "i_reference_ua": reference, "v_bl_mv": bitline,
            "v_bl_erased_mv": erased_bitline}


def test_window_margins():
    shown, misses = crossings.judge_window(window(13.1, 0.5, 4.6))
    assert shown["erased_margin_ua"] == pytest.approx(8.5)
    assert shown["programmed_margin_ua"] == pytest.approx(4.1)
    assert misses == []
    assert crossings.judge_window(window(8.5, 0.5, 4.6))[1] == ["erased margin under 4 uA"]
    assert crossings.judge_window(window(13.1, 0.7, 4.6))[1] == ["programmed margin under 4 uA"]


@pytest.mark.parametrize("bitline, erased_bitline, misses", [
    (150.0, 450.0, 0), (149.0, 300.0, 1), (300.0, 451.0, 1), (460.0, 140.0, 2)])
def test_window_bitline_range(bitline, erased_bitline, misses):
    assert len(crossings.judge_window(window(20, 1, 10, bitline, erased_bitline))[1]) == misses


def test_window_missing_figure_fails():
    figures = window(20, 1, 10)
    del figures["v_bl_erased_mv"]
    with pytest.raises(bench_figures.BenchError):
        crossings.judge_window(figures)


def test_access_limit():
    assert crossings.judge_access({"t_access_ns": 8.0})[1] == []
    assert crossings.judge_access({"t_access_ns": 8.01})[1] == ["over 8 ns"]
    assert crossings.judge_access({"access_void": 1.0})[1]
    with pytest.raises(bench_figures.BenchError):
        crossings.judge_access({"toggles_q0": 4.0})
