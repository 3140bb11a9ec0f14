"""The array netlist: its cells, their nets and the roles that the benches charge by."""

import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import make_array  # noqa: E402


def cells():
    found = {}
    for line in make_array.lines():
        words = line.split()
        if len(words) == 7 and words[-1] == "fgcell":
            found[words[0]] = words[1:4]
    return found


def test_cell_count_and_names():
    found = cells()
    assert len(found) == 19 * 24
    for name in ("xr0c0", "xr15c15", "xguard7", "xref_left15", "xref15", "xref_right15", "xrep_left15", "xrep15",
                 "xright15", "xdum_guard", "xtop_ref", "xbottom_rep_left"):
        assert name in found


def test_reference_and_replica_side_by_side_in_row_15():
    found = cells()
    assert found["xref15"] == ["RBL", "RWL", "RCG"]
    assert found["xrep15"] == ["PBL", "DWL", "DCG"]
    roles = Counter(role for _, (role, _, _) in make_array.floating_gates())
    assert roles == {"data": 256, "reference": 1, "replica": 1, "off": 19 * 24 - 258}
    active = {gate: role for gate, (role, _, _) in make_array.floating_gates() if role in ("reference", "replica")}
    assert active == {"xref15.fg": "reference", "xrep15.fg": "replica"}


def test_dummies_take_the_nets_of_the_cell_they_guard():
    found = cells()
    assert found["xguard3"] == ["VSS", "WL3", "CG3"]
    assert found["xleft3"] == ["VSS", "WL3", "CG3"]
    assert found["xref_left15"] == ["VSS", "RWL", "RCG"]
    assert found["xref_right15"] == ["VSS", "RWL", "RCG"]
    assert found["xrep_left15"] == ["VSS", "DWL", "DCG"]
    assert found["xright15"] == ["VSS", "DWL", "DCG"]
    assert found["xref_left3"] == ["VSS", "VSS", "RCG"]
    assert found["xright3"] == ["VSS", "VSS", "DCG"]


def test_only_data_reference_and_replica_cells_reach_a_bitline():
    found = cells()
    drains = {name: nets[0] for name, nets in found.items() if nets[0] != "VSS"}
    assert len(drains) == 256 + 32
    assert Counter(drains.values()) == {**{f"BL{c}": 16 for c in range(16)}, "RBL": 16, "PBL": 16}


def test_select_gates_on_each_line():
    gates = Counter(nets[1] for nets in cells().values())
    for row in range(16):
        assert gates[f"WL{row}"] == 18
    assert gates["DWL"] == 18
    assert gates["RWL"] == 3


def test_no_unused_subcircuit():
    text = "\n".join(make_array.lines())
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


def test_committed_netlists_are_current():
    assert (ROOT / "spice" / "cell_array.spice").read_text() == "\n".join(make_array.lines()) + "\n"
    assert (ROOT / "spice" / "read_slice.spice").read_text() == "\n".join(make_array.slice_lines()) + "\n"
