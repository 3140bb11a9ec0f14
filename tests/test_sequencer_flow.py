"""Report parsing of scripts/sequencer_flow.py on typed report excerpts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_flow"
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_flow  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402


def case_text(name):
    return (CASES / name).read_text()


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Known answers

def test_route_violations_from_last_pass():
    assert sequencer_flow.route_violations(case_text("route.log"), case_text("route_drc.rpt")) == 2


def test_clean_route_with_empty_report():
    log = case_text("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert sequencer_flow.route_violations(log, "") == 0


def test_corner_figures():
    slow = sequencer_flow.corner_figures(case_text("slow.log"))
    assert slow == {"setup": 0.697, "hold": 0.131, "antenna_nets": 0, "antenna_pins": 0, "check_types": 0}
    fast = sequencer_flow.corner_figures(case_text("fast.log"))
    assert fast == {"setup": 0.768, "hold": -0.042, "antenna_nets": 1, "antenna_pins": 2, "check_types": 6}


def test_figures_take_worst_corner_and_add_antennas_and_check_types():
    values = sequencer_flow.figures(CASES / "route.log", CASES / "route_drc.rpt",
                                    [CASES / "slow.log", CASES / "fast.log"])
    assert values == {"route_violations": 9, "check_type_violations": 6, "setup_slack_ns": 0.697,
                      "hold_slack_ns": -0.042}


def test_check_types_by_kind():
    counts = sequencer_flow.check_type_violations(case_text("fast.log"))
    assert counts == {"slew": 2, "capacitance": 3, "fanout": 1}
    assert sequencer_flow.check_type_violations(case_text("slow.log")) == {"slew": 0, "capacitance": 0, "fanout": 0}


@pytest.mark.parametrize("order", ["slow_first", "fast_first"])
def test_check_types_worst_corner_in_both_orders(tmp_path, order):
    # slow lists one slew violator, fast six violators of all kinds
    slow_text = case_text("slow.log").replace("check types begin\n", SLEW_SECTION)
    slow = write(tmp_path, "slow.log", slow_text)
    paths = [slow, CASES / "fast.log"] if order == "slow_first" else [CASES / "fast.log", slow]
    values = sequencer_flow.figures(CASES / "route.log", CASES / "route_drc.rpt", paths)
    assert values["check_type_violations"] == 6
    assert values["route_violations"] == 9
    only_slow = sequencer_flow.figures(CASES / "route.log", CASES / "route_drc.rpt", [slow])
    assert only_slow["check_type_violations"] == 1
    assert only_slow["route_violations"] == 3


# Reports that must fail

SLEW_SECTION = """check types begin
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
mem_clk                                 0.25    0.34   -0.09 (VIOLATED)
"""


def replace_once(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("check types end\n", ""), "between its markers"),
    (lambda text: text.replace("check types begin\n", ""), "between its markers"),
    (lambda text: text + "check types begin\ncheck types end\n", "between its markers"),
    (lambda text: replace_once(text, "-0.13 (VIOLATED)", "-0.13 (VIOLATED) 2"), "unreadable line"),
    (lambda text: replace_once(text, "_235_/B                                 1.50",
                               "_235_/B                                 1.5.0"), "unreadable line"),
    (lambda text: replace_once(text, "Limit Fanout  Slack", "Limit Cap Slack"), "unreadable header"),
    (lambda text: replace_once(text, "max fanout\n", "max fanout\n\nmax fanout\n"), "lists no violator"),
    (lambda text: replace_once(text, "max slew\n", "max slew\nmax slew\n"), "lists no violator"),
    (lambda text: replace_once(text, "check types begin\nmax slew\n", "check types begin\n"), "before any"),
    (lambda text: text.replace("_133_/Y                                 0.30    0.36   -0.06 (VIOLATED)\n\n"
                               "clkbuf_0_clk/X                          0.30    0.35   -0.05 (VIOLATED)\n\n"
                               "_141_/Y                                 0.30    0.31   -0.01 (VIOLATED)\n", ""),
     "lists no violator"),
], ids=["no_end", "no_begin", "twice", "trailing_field", "garbled_number", "wrong_header", "empty_section",
        "repeated_section", "row_outside_section", "empty_last_section"])
def test_garbled_check_types(change, message):
    with pytest.raises(FlowError, match=message):
        sequencer_flow.corner_figures(change(case_text("fast.log")))


def test_repeated_check_type_section():
    text = replace_once(case_text("fast.log"), "check types end", SLEW_SECTION.replace("check types begin\n", "")
                        + "check types end")
    with pytest.raises(FlowError, match="lists 'max slew' twice"):
        sequencer_flow.check_type_violations(text)

def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        sequencer_flow.figures(CASES / "route.log", tmp_path / "5_route_drc.rpt", [CASES / "slow.log"])


def test_missing_corner_log(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        sequencer_flow.figures(CASES / "route.log", CASES / "route_drc.rpt", [CASES / "slow.log", tmp_path / "fast.log"])


def test_garbled_drc_report():
    with pytest.raises(FlowError, match="DRC report unreadable"):
        sequencer_flow.route_violations(case_text("route.log"), case_text("garbled_drc.rpt"))


def test_report_disagrees_with_log():
    with pytest.raises(FlowError, match="says 2 violations"):
        sequencer_flow.route_violations(case_text("route.log"), "")


def test_route_log_cut_short():
    log = case_text("route.log").split("[INFO DRT-0198]")[0]
    with pytest.raises(FlowError, match="ends before"):
        sequencer_flow.route_violations(log, case_text("route_drc.rpt"))


def test_route_log_without_count():
    with pytest.raises(FlowError, match="no 'Number of violations'"):
        sequencer_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_garbled_slack():
    with pytest.raises(FlowError, match="no 'worst slack min'"):
        sequencer_flow.corner_figures(case_text("garbled_corner.log"))


def test_repeated_slack():
    with pytest.raises(FlowError, match="two 'worst slack max'"):
        sequencer_flow.corner_figures(case_text("slow.log") + "worst slack max 1.000\n")


def test_missing_antenna_summary():
    text = case_text("slow.log").replace("[INFO ANT-0001] Found 0 pin violations.\n", "")
    with pytest.raises(FlowError, match="antenna summary"):
        sequencer_flow.corner_figures(text)


def test_warning_in_timing_log():
    text = "Warning: There is 1 input port missing set_input_delay.\n" + case_text("slow.log")
    with pytest.raises(FlowError, match="warnings or errors"):
        sequencer_flow.corner_figures(text)


def test_empty_corner_log(tmp_path):
    path = write(tmp_path, "slow.log", "")
    with pytest.raises(FlowError, match="no 'worst slack max'"):
        sequencer_flow.figures(CASES / "route.log", CASES / "route_drc.rpt", [path])


# Run folder

def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    arguments = type("Arguments", (), {"out": None})()
    with pytest.raises(FlowError, match="no run folder"):
        sequencer_flow.run_folder(arguments)


def test_run_folder_in_git_tree(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    arguments = type("Arguments", (), {"out": str(ROOT / "flow" / "run")})()
    with pytest.raises(FlowError, match="project tree"):
        sequencer_flow.run_folder(arguments)


def test_run_folder_in_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    arguments = type("Arguments", (), {"out": str(tmp_path / "run")})()
    with pytest.raises(FlowError, match="inside FLOW_HOME"):
        sequencer_flow.run_folder(arguments)
