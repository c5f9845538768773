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
    assert devices == ["XJ0 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.913333 as=0.746667 "
                       "pd=7.05333 ps=5.72 w=3 l=0.15 mult=3 m=3"]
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
