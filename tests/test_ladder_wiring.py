import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import ladder_wiring  # noqa: E402
import neighbours  # noqa: E402
import netlist  # noqa: E402

KIT = CASES / "kit"


def test_series_and_parallel():
    branches = [("a", "b", 100.0), ("b", "c", 50.0), ("b", "c", 50.0)]
    whole, voltage = ladder_wiring.solve(branches, "a", "c")
    assert whole == pytest.approx(125.0)
    assert voltage["b"] == pytest.approx(25.0)
    assert sum(ladder_wiring.power(branches, voltage)) == pytest.approx(125.0)


def test_unbalanced_bridge():
    branches = [("a", "c", 1.0), ("a", "d", 2.0), ("c", "b", 2.0), ("d", "b", 1.0), ("c", "d", 1.0)]
    whole, _ = ladder_wiring.solve(branches, "a", "b")
    assert whole == pytest.approx(1.4)


def test_shorts_merge_nodes_and_islands_are_left_out():
    branches = [("a", "b", None), ("b", "c", 10.0), ("c", "d", None), ("x", "y", 5.0)]
    whole, voltage = ladder_wiring.solve(branches, "a", "d")
    assert whole == pytest.approx(10.0)
    assert voltage["x"] == 0.0


def test_ports_shorted_together_give_zero():
    assert ladder_wiring.solve([("a", "b", None), ("b", "c", 3.0)], "a", "b")[0] == 0.0


def test_no_path_and_missing_node_fail():
    with pytest.raises(ladder_wiring.WiringError, match="no path"):
        ladder_wiring.solve([("a", "b", 1.0), ("c", "d", 1.0)], "a", "d")
    with pytest.raises(ladder_wiring.WiringError, match="no node"):
        ladder_wiring.solve([("a", "b", 1.0)], "a", "z")


def test_segment_splits_wiring_between_halves():
    ladder = ladder_wiring.Ladder(netlist.read(CASES / "ladder_segment.spice"), KIT)
    upper, lower = ladder.segment(0)

    # the switch fingers short the 2 ohm wire, so the upper strips sit behind 1 ohm and 3 ohm
    assert (upper["strips"], lower["strips"]) == (2, 1)
    assert upper["device"] == pytest.approx(50.0)
    assert lower["device"] == pytest.approx(100.0)
    assert upper["wiring"] == pytest.approx(101 * 103 / 204 - 50)
    assert lower["wiring"] == pytest.approx(0.75)


def test_loads_reach_vdd():
    ladder = ladder_wiring.Ladder(netlist.read(CASES / "ladder_segment.spice"), KIT)
    (upper,) = ladder.load("mid_p")
    (lower,) = ladder.load("mid_n")
    assert upper["device"] == pytest.approx(100.0) and upper["wiring"] == pytest.approx(3.0)

    # three um at m=2 is 100 ohm
    assert lower["device"] == pytest.approx(100.0) and lower["wiring"] == pytest.approx(4.0)


def test_missing_segment_fails():
    ladder = ladder_wiring.Ladder(netlist.read(CASES / "ladder_segment.spice"), KIT)
    with pytest.raises(ladder_wiring.WiringError, match="segment 1 has no"):
        ladder.segment(1)


def test_missing_port_fails(tmp_path):
    text = (CASES / "ladder_segment.spice").read_text().replace("vdd vss mid_p mid_n", "vdd vss mid_p")
    (tmp_path / "cut.spice").write_text(text)
    with pytest.raises(ladder_wiring.WiringError, match="no port mid_n"):
        ladder_wiring.Ladder(netlist.read(tmp_path / "cut.spice"), KIT)


def test_capacitance_only_netlist_is_refused():
    with pytest.raises(ladder_wiring.WiringError, match="no wire resistors"):
        ladder_wiring.Ladder(netlist.read(CASES / "neighbours.spice"), KIT)


def test_mirrored_names():
    pairs = {"gate_main_p": "gate_main_n", "aux_drain_n": "aux_drain_p", "in_p": "in_n", "shunt_p4": "shunt_n_side4",
             "shunt_n_side11": "shunt_p11", "mid_p": "mid_n", "shunt_n3": "shunt_n3", "vss": "vss", "tail": "tail"}
    for net, mirrored in pairs.items():
        assert neighbours.mirror(net) == mirrored


def test_neighbours_name_the_switch_nodes_and_compare_sides():
    circuit = netlist.name_ladder(netlist.read(CASES / "neighbours.spice"))
    assert circuit.net("m1_10_20#") == "shunt_p0" and circuit.net("m1_30_40#") == "shunt_n_side0"
    assert neighbours.couplings(circuit, "mid_p") == pytest.approx(
        {"vss": 10.0, "gate_main_n": 2.0, "shunt_p0": 1.0, "mid_n": 0.3, "vdd": 0.5})
    lines, worst = neighbours.report(circuit)
    assert worst[0] == "vss" and worst[1] == pytest.approx(5.0)
    assert lines[-1].split()[1:4:2] == ["13.800", "13.810"]


def test_missing_port_exits_non_zero(tmp_path, capsys):
    text = (CASES / "ladder_segment.spice").read_text().replace("vdd vss mid_p mid_n", "vss mid_p mid_n")
    (tmp_path / "cut.spice").write_text(text)
    assert ladder_wiring.main(["ladder_wiring.py", str(tmp_path / "cut.spice")]) == 1
    captured = capsys.readouterr()
    assert "no port vdd" in captured.err and captured.out == ""
