import pytest

from bukas import extract
from bukas.rf import MeasurementError

HEADER = ["* cell, extracted by Magic", ".subckt cell d g vdd"]
UNIT = "sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15"


def test_parallel_units_become_one_instance():
    lines = HEADER + [
        f"X0 d g vdd vdd {UNIT}",
        f"X1 vdd g d vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=1.0 ps=8 w=3 l=0.15",
        f"X2 d g vdd vdd {UNIT}",
        "C0 d vdd 1.5e-14",
        ".ends",
    ]
    joined = extract.join(lines)
    devices = [line for line in joined if line.startswith("XJ")]
    assert devices == ["XJ0 d__g_vdd g__g_d_vdd vdd__g_d vdd__b_g_d_vdd sky130_fd_pr__pfet_01v8 "
                       "ad=0.913333 as=0.746667 pd=7.05333 ps=5.72 w=3 l=0.15 mult=3 m=3"]
    assert probes(joined) == {"d__g_vdd": "d", "g__g_d_vdd": "g", "vdd__g_d": "vdd", "vdd__b_g_d_vdd": "vdd"}
    assert "C0 d vdd 1.5e-14" in joined
    assert joined[-1] == ".ends"


def test_different_gates_widths_or_bodies_stay_apart():
    lines = HEADER + [
        f"X0 d g vdd vdd {UNIT}",
        f"X1 d vdd vdd vdd {UNIT}",
        "X2 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=1 l=0.15",
        f"X3 d g vdd g {UNIT}",
        ".ends",
    ]
    assert len([line for line in extract.join(lines) if line.startswith("XJ")]) == 4


def test_a_dummy_on_one_net_is_dropped():
    lines = HEADER + [f"X0 vdd vdd vdd vdd {UNIT}", f"X1 d g vdd vdd {UNIT}", ".ends"]
    devices = [line for line in extract.join(lines) if line.startswith("XJ")]
    assert len(devices) == 1 and "mult=1 m=1" in devices[0]


def test_garbled_or_cut_netlists_fail():
    with pytest.raises(MeasurementError, match="no ad"):
        extract.join(HEADER + ["X0 d g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15", ".ends"])
    with pytest.raises(MeasurementError, match="unreadable number"):
        extract.join(HEADER + ["X0 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=x pd=1 as=1 ps=1 w=3 l=0.15", ".ends"])
    with pytest.raises(MeasurementError, match="cut short"):
        extract.join(HEADER + [f"X0 d g vdd vdd {UNIT}"])
    with pytest.raises(MeasurementError, match="multiple"):
        extract.join(HEADER + [f"X0 d g vdd vdd {UNIT} m=2", ".ends"])


def test_missing_source_fails(tmp_path):
    assert extract.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def wires(joined):
    return {frozenset(line.split()[1:3]): float(line.split()[3]) for line in joined if line.startswith("RJ")}


def probes(joined):
    return {line.split()[1]: line.split()[2] for line in joined if line.startswith("RP") and line.split()[3] == "1m"}


RC_HEADER = ["* cell, extracted by Magic", ".subckt cell a g vdd"]


def test_finger_paths_join_in_parallel_and_chains_add():
    lines = RC_HEADER + [
        f"X0 a__t1 g x__t1 vdd {UNIT}",
        f"X1 x__t2 g a__t2 vdd {UNIT}",
        f"X2 x__t3 g vdd vdd {UNIT}",
        "Rw0 a__t1 a 100",
        "Rw1 a__t2 a 300",
        "Rw2 x__t1 x__n1 100",
        "Rw3 x__t2 x__n1 100",
        "Rw4 x__n1 x__t3 200",
        ".ends",
    ]
    joined = extract.join(lines)
    devices = [line.split()[:5] for line in joined if line.startswith("XJ")]
    assert devices == [["XJ0", "a__g_x", "g__g_a_x", "x__g_a", "vdd__b_g_a_x"],
                       ["XJ1", "vdd__g_x", "g__g_vdd_x", "x__g_vdd", "vdd__b_g_vdd_x"]]
    assert "mult=2 m=2" in joined[2]
    assert probes(joined)["vdd__g_x"] == "vdd"
    assert wires(joined) == pytest.approx({frozenset(("a", "a__g_x")): 75.0,
                                           frozenset(("x__g_a", "x__g_vdd")): 250.0})
    assert joined[-1] == ".ends"


def test_a_capacitor_keeps_its_node_in_the_network():
    lines = RC_HEADER + [
        f"X0 a__t1 g x__t1 vdd {UNIT}",
        f"X1 x__t3 g vdd vdd {UNIT}",
        "Rw0 a__t1 a 100",
        "Rw2 x__t1 x__n1 40",
        "Rw4 x__n1 x__t3 200",
        "Cw0 x__n1 vdd 1e-15",
        ".ends",
    ]
    joined = extract.join(lines)
    assert "Cw0 x__n1 vdd 1e-15" in joined
    assert wires(joined) == pytest.approx({frozenset(("a", "a__g_x")): 100.0,
                                           frozenset(("x__g_a", "x__n1")): 40.0,
                                           frozenset(("x__n1", "x__g_vdd")): 200.0})


def test_a_dummy_in_pieces_of_one_net_is_dropped():
    lines = RC_HEADER + [
        f"X0 vdd__t1 vdd__t2 vdd__t3 vdd__t4 {UNIT}",
        f"X1 a__t1 g vdd vdd {UNIT}",
        "Rw0 vdd__t1 vdd__t2 50",
        "Rw1 vdd__t2 vdd 50",
        "Rw2 vdd__t3 vdd 50",
        "Rw3 vdd__t4 vdd__t3 50",
        "Rw4 a__t1 a 10",
        ".ends",
    ]
    joined = extract.join(lines)
    assert len([line for line in joined if line.startswith("XJ")]) == 1
    assert wires(joined) == pytest.approx({frozenset(("a", "a__g_vdd")): 10.0})


def test_a_wire_without_a_positive_value_fails():
    device = f"X0 a__t1 g vdd vdd {UNIT}"
    with pytest.raises(MeasurementError, match="unreadable number"):
        extract.join(RC_HEADER + [device, "Rw0 a__t1 a ohm", ".ends"])
    with pytest.raises(MeasurementError, match="a wire of"):
        extract.join(RC_HEADER + [device, "Rw0 a__t1 a 0", ".ends"])
    with pytest.raises(MeasurementError, match="a wire of"):
        extract.join(RC_HEADER + [device, "Rw0 a__t1 a -5", ".ends"])


def test_the_piece_named_after_its_net_stays_for_probes():
    lines = RC_HEADER + [
        f"X0 a__t1 g x__t1 vdd {UNIT}",
        f"X1 x__t3 g vdd vdd {UNIT}",
        "Rw0 a__t1 a 100",
        "Rw2 x__t1 x 30",
        "Rw4 x x__t3 70",
        ".ends",
    ]
    assert wires(extract.join(lines)) == pytest.approx({frozenset(("a", "a__g_x")): 100.0,
                                                        frozenset(("x__g_a", "x")): 30.0,
                                                        frozenset(("x", "x__g_vdd")): 70.0})


def test_like_named_terminals_of_two_instances_stay_apart():
    lines = RC_HEADER + [
        f"X0 a__t1 g x__t1 vdd {UNIT}",
        "X1 a__t2 g x__t2 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "Rw0 a__t1 a 100",
        "Rw1 a__t2 a 100",
        "Rw2 x__t1 x__t2 50",
        ".ends",
    ]
    devices = [line.split()[1:4] for line in extract.join(lines) if line.startswith("XJ")]
    assert devices == [["a__g_x", "g__g_a_x", "x__g_a"], ["a__g_x_1", "g__g_a_x_1", "x__g_a_1"]]


def test_a_terminal_keeps_its_own_name_over_its_net_name():
    lines = RC_HEADER + [
        f"X0 a__t1 g x vdd {UNIT}",
        f"X1 x__t3 g vdd vdd {UNIT}",
        "Rw0 a__t1 a 100",
        "Rw2 x x__t3 60",
        ".ends",
    ]
    joined = extract.join(lines)
    assert wires(joined) == pytest.approx({frozenset(("a", "a__g_x")): 100.0,
                                           frozenset(("x__g_a", "x__g_vdd")): 60.0})
