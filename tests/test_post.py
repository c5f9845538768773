import cmath
import math

import pytest

from bukas import post
from bukas.rf import MeasurementError


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def write_steps(folder, gains_db, offsets_mv, ratio=0.75):
    for code, gain in enumerate(gains_db):
        magnitude = 10 ** (gain / 20)
        s21 = cmath.rect(magnitude, 0.3 * code)
        write(folder / f"steps_{code}.txt", ["frequency", "s_2_1", "s_2_1"],
              [[2.44e9, s21.real, s21.imag]])
        write(folder / f"steps_dc_{code}.txt", ["v-sweep", "offset", "im5"],
              [[0, offsets_mv[code] * 1e-3, 2.5e-3]])
    # m5 takes 28 ms x -v(a) plus 2 ms x (v(b) - v(a)); m2 takes 40 ms x -v(x)
    write(folder / "steps_devices.txt", ["v-sweep", "gm5", "gmbs5", "gds5", "gm2", "gmbs2", "gds2"],
          [[0, 25e-3, 3e-3, 2e-3, 40e-3, 0.0, 0.0]])
    node_a = cmath.rect(-0.1 * ratio / 0.75, 0.4)
    node_x = cmath.rect(-0.1, 0.4)
    names = ["v(xdut.a)", "v(xdut.xcore.b)", "v(xdut.d)", "v(xdut.xcore.xvi.x)"]
    header = ["frequency"] + [name for name in names for _ in range(2)]
    values = [node_a, 0j, 0j, node_x]
    write(folder / "steps_ports.txt", header,
          [[2.44e9] + [part for value in values for part in (value.real, value.imag)]])


LADDER = [-12.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0]


def test_steps_known_answer(tmp_path):
    gains = [gain + (0.25 if code >= 5 else 0.0) for code, gain in enumerate(LADDER)]
    offsets = [1.0, -4.0, 2.0, 0.5, 0.0, 3.0, -1.0, 2.5]
    write_steps(tmp_path, gains, offsets)
    figures = post.steps(str(tmp_path))
    assert figures["step_error_max_db"] == pytest.approx(0.25, abs=1e-9)
    assert figures["step5_error_db"] == pytest.approx(0.25, abs=1e-9)
    assert figures["offset_max_mv"] == pytest.approx(4.0)
    assert figures["copy_ratio_top"] == pytest.approx(0.75)
    assert figures["gain_code7_db"] == pytest.approx(9.25)
    write_steps(tmp_path, gains, offsets, ratio=0.9)
    assert post.steps(str(tmp_path))["copy_ratio_top"] == pytest.approx(0.9)


def test_steps_fails_without_the_port_signals(tmp_path):
    write_steps(tmp_path, LADDER, [0.0] * 8)
    (tmp_path / "steps_ports.txt").unlink()
    with pytest.raises(MeasurementError, match="steps_ports.txt"):
        post.steps(str(tmp_path))
    write_steps(tmp_path, LADDER, [0.0] * 8)
    (tmp_path / "steps_devices.txt").write_text(" v-sweep gm5 gmbs5\n 0 0.025 0.003\n")
    with pytest.raises(MeasurementError, match="gds5"):
        post.steps(str(tmp_path))


def test_steps_fails_on_a_missing_code(tmp_path):
    write_steps(tmp_path, LADDER, [0.0] * 8)
    (tmp_path / "steps_dc_3.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.steps(str(tmp_path))


def test_steps_fails_on_a_reversed_ladder(tmp_path):
    write_steps(tmp_path, list(reversed(LADDER)), [0.0] * 8)
    with pytest.raises(MeasurementError, match="falls"):
        post.steps(str(tmp_path))


def write_injections(stem, node, frequencies, admittances):
    """The voltage and current injections of a loop broken at node, from the
    two-port admittances (y11, y12, y21, y22) at each frequency, written as
    STEM_v.txt and STEM_i.txt."""
    for kind in ("v", "i"):
        rows = []
        for frequency in frequencies:
            y11, y12, y21, y22 = admittances(frequency)
            total = y11 + y12 + y21 + y22
            if kind == "v":
                vx, ix = (y12 + y22) / total, -(y11 * y22 - y12 * y21) / total
            else:
                vx, ix = 1 / total, (y21 + y22) / total
            rows.append([frequency, vx.real, vx.imag, ix.real, ix.imag])
        write(stem.parent / f"{stem.name}_{kind}.txt",
              ["frequency", node, node, "i(vbreak)", "i(vbreak)"], rows)


def write_servo(folder, code, gain, first, second, sign=1.0, load=0.25):
    """Break-point runs of a loop whose servo output (admittance y11) drives a
    gate load (y22), with a small feedthrough y21, so that
    T = (y12 + y21) / (y11 + y22)."""
    def admittances(frequency):
        s = 1j * frequency
        y22 = load * 1e-6 * s / first
        return 1e-6 * (1 + s / first), sign * gain * 1e-6 / (1 + s / second), 0.01 * y22, y22

    write_injections(folder / f"servo_{code}", "v(sgo)", [10 * 10 ** (index / 20) for index in range(121)],
                     admittances)


def expected_loop(gain, first, second, sign=1.0, load=0.25):
    def loop(frequency):
        s = 1j * frequency
        y11 = 1 + s / first
        y22 = load * s / first
        y12 = sign * gain / (1 + s / second)
        return (y12 + 0.01 * y22) / (y11 + y22)
    return loop


def write_bias_loop(folder, code, gain, vsg=0.62, powered=None):
    """Runs of the constant-gm loop broken on its gate line: the op and
    power-up vsg of the diode, and the two injections of a loop whose
    feedback is positive, -gain at dc, written as write_servo writes them."""
    write(folder / f"bias_loop_op_{code}.txt", ["supply", "vsg"], [[1.8, vsg]])
    powered = vsg if powered is None else powered
    write(folder / f"bias_loop_tran_{code}.txt", ["time", "vsg"],
          [[index * 1e-7, powered] for index in range(51)])
    def admittances(frequency):
        s = 1j * frequency
        y22 = 0.5e-3 * s / 3e6
        return 1e-3 * (1 + s / 3e6), -gain * 1e-3 / (1 + s / 3e7), 0.01 * y22, y22

    write_injections(folder / f"bias_loop_{code}", "v(pbo)", [1e3 * 10 ** (index / 20) for index in range(141)],
                     admittances)


def test_bias_loop_known_answer(tmp_path):
    write_bias_loop(tmp_path, 0, 0.45)
    write_bias_loop(tmp_path, 15, 0.5)
    figures = post.bias_loop(str(tmp_path))
    assert figures["dc_loop_gain_code0"] == pytest.approx(0.45, rel=1e-3)
    assert figures["gain_margin_code15_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["dc_loop_gain_max"] == pytest.approx(0.5, rel=1e-3)
    assert figures["gain_margin_db"] == figures["gain_margin_code15_db"]
    assert figures["vsg_code0_v"] == pytest.approx(0.62)


def test_bias_loop_takes_the_worse_code_in_either_order(tmp_path):
    write_bias_loop(tmp_path, 0, 0.6)
    write_bias_loop(tmp_path, 15, 0.3)
    figures = post.bias_loop(str(tmp_path))
    assert figures["gain_margin_db"] == pytest.approx(4.44, abs=0.01)
    assert figures["gain_margin_db"] == figures["gain_margin_code0_db"]
    assert figures["dc_loop_gain_max"] == figures["dc_loop_gain_code0"]


def test_bias_loop_fails_on_an_operating_point_that_the_core_does_not_power_up_into(tmp_path):
    write_bias_loop(tmp_path, 0, 0.45)
    write_bias_loop(tmp_path, 15, 0.02, vsg=0.1, powered=0.66)
    with pytest.raises(MeasurementError, match="after power-up"):
        post.bias_loop(str(tmp_path))


def test_bias_loop_fails_on_negative_feedback_or_a_missing_run(tmp_path):
    write_bias_loop(tmp_path, 0, -0.45)
    write_bias_loop(tmp_path, 15, 0.5)
    with pytest.raises(MeasurementError, match="not positive"):
        post.bias_loop(str(tmp_path))
    write_bias_loop(tmp_path, 0, 0.45)
    (tmp_path / "bias_loop_15_i.txt").unlink()
    with pytest.raises(MeasurementError):
        post.bias_loop(str(tmp_path))


def test_servo_loop_gain_from_both_injections(tmp_path):
    write_servo(tmp_path, 0, 1000.0, 100.0, 1e6)
    write_servo(tmp_path, 7, 1000.0, 100.0, 2e5)
    figures = post.servo(str(tmp_path))
    # the gate load adds a quarter to the servo's own capacitance, so unity
    # falls near 75 khz; the voltage injection alone would read about 98 khz
    unity = figures["unity_gain_code7_hz"]
    assert 70e3 < unity < 80e3
    loop = expected_loop(1000.0, 100.0, 2e5)
    assert abs(loop(unity)) == pytest.approx(1.0, rel=0.02)
    expected = 180 + math.degrees(cmath.phase(loop(unity)))
    assert figures["phase_margin_code7_deg"] == pytest.approx(expected, abs=0.5)
    # 1000 at dc, read at 10 hz, an eighth of the way to the pole at 80 hz
    assert figures["dc_loop_gain_code0_db"] == pytest.approx(59.93, abs=0.01)
    assert figures["unity_gain_max_hz"] == pytest.approx(max(unity, figures["unity_gain_code0_hz"]))


def test_servo_takes_the_smaller_margin_from_either_code(tmp_path):
    write_servo(tmp_path, 0, 1000.0, 100.0, 1e6)
    write_servo(tmp_path, 7, 1000.0, 100.0, 2e5)
    figures = post.servo(str(tmp_path))
    assert figures["phase_margin_code0_deg"] > figures["phase_margin_code7_deg"]
    assert figures["phase_margin_deg"] == figures["phase_margin_code7_deg"]
    write_servo(tmp_path, 0, 1000.0, 100.0, 2e5)
    write_servo(tmp_path, 7, 1000.0, 100.0, 1e6)
    figures = post.servo(str(tmp_path))
    assert figures["phase_margin_deg"] == figures["phase_margin_code0_deg"]


def test_servo_with_positive_feedback_has_no_margin(tmp_path):
    write_servo(tmp_path, 0, 1000.0, 100.0, 1e6, sign=-1.0)
    write_servo(tmp_path, 7, 1000.0, 100.0, 1e6)
    assert post.servo(str(tmp_path))["phase_margin_deg"] < 0


def test_servo_fails_without_the_current_run(tmp_path):
    write_servo(tmp_path, 0, 1000.0, 100.0, 1e6)
    write_servo(tmp_path, 7, 1000.0, 100.0, 1e6)
    (tmp_path / "servo_7_i.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.servo(str(tmp_path))


def test_servo_fails_on_a_garbled_table(tmp_path):
    write_servo(tmp_path, 0, 1000.0, 100.0, 1e6)
    write_servo(tmp_path, 7, 1000.0, 100.0, 1e6)
    lines = (tmp_path / "servo_0_v.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "servo_0_v.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        post.servo(str(tmp_path))


def write_recovery(folder, start_mv, end_mv, tau=5e-6, stop=120e-6, supply_step=-0.1):
    """b - vrs decays from start_mv to end_mv with tau, under a supply step
    from 2 to 12 us and gain code 7 from 50 to 70 us; tau None holds the start."""
    names = ["time", "v(xdut.xcore.b)", "v(xdut.xcore.vrs)", "v(xdut.sg)", "v(supply)", "v(gain6)"]
    rows = []
    for index in range(int(round(stop / 1e-7)) + 1):
        t = index * 1e-7
        share = 1.0 if tau is None else math.exp(-t / tau)
        offset = 1e-3 * (end_mv + (start_mv - end_mv) * share)
        supply = 1.9 + (supply_step if 2.05e-6 < t < 12.05e-6 else 0.0)
        pin = 1.9 if 50e-6 < t < 70e-6 else 0.0
        rows.append([t, 1.35 + offset, 1.35, 0.95 - 0.54 * share, supply, pin])
    write(folder / "recovery.txt", names, rows)


# 4 + 296 exp(-t / 5 us) falls under 10 mV at 5 ln(296 / 6) = 19.5 us
def test_recovery_known_answer(tmp_path):
    write_recovery(tmp_path, 300.0, 4.0)
    figures = post.recovery(str(tmp_path))
    assert figures["offset_start_mv"] == pytest.approx(300.0)
    assert figures["offset_end_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["rail_exit_us"] == pytest.approx(19.5, abs=0.11)
    assert figures["sg_start_v"] == pytest.approx(0.41)
    assert figures["sg_end_v"] == pytest.approx(0.95, abs=1e-3)


def test_recovery_takes_the_distance_on_either_side(tmp_path):
    write_recovery(tmp_path, -300.0, -6.0)
    figures = post.recovery(str(tmp_path))
    assert figures["offset_end_mv"] == pytest.approx(6.0, abs=1e-3)
    assert figures["offset_start_mv"] == pytest.approx(-300.0)


def test_recovery_of_a_loop_that_stays_railed(tmp_path):
    write_recovery(tmp_path, 330.0, 330.0, tau=None)
    figures = post.recovery(str(tmp_path))
    assert figures["offset_end_mv"] == pytest.approx(330.0)
    assert "rail_exit_us" not in figures


def test_recovery_fails_on_a_start_that_is_not_railed(tmp_path):
    write_recovery(tmp_path, 50.0, 2.0)
    with pytest.raises(MeasurementError, match="not railed"):
        post.recovery(str(tmp_path))


def test_recovery_fails_without_a_disturbance_or_time_to_settle(tmp_path):
    write_recovery(tmp_path, 300.0, 2.0, supply_step=0.0)
    with pytest.raises(MeasurementError, match="supply does not step"):
        post.recovery(str(tmp_path))
    write_recovery(tmp_path, 300.0, 2.0, stop=90e-6)
    with pytest.raises(MeasurementError, match="after the last disturbance"):
        post.recovery(str(tmp_path))


def test_recovery_fails_on_a_missing_column_or_a_garbled_table(tmp_path):
    write_recovery(tmp_path, 300.0, 2.0)
    path = tmp_path / "recovery.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [line.rsplit(" ", 1)[0] for line in lines[1:]]).replace(" v(gain6)", "") + "\n")
    with pytest.raises(MeasurementError, match="gain6"):
        post.recovery(str(tmp_path))
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        post.recovery(str(tmp_path))
    path.unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.recovery(str(tmp_path))


def test_supply_reads_a_settled_current_in_milliamps(tmp_path):
    rows = [[t * 1e-7, 13.5e-3 * (1 - math.exp(-t * 1e-7 / 1e-6))] for t in range(201)]
    write(tmp_path / "supply.txt", ["time", "idd"], rows)
    assert post.supply(str(tmp_path))["idd_ma"] == pytest.approx(13.5, rel=1e-3)


def test_supply_fails_while_still_rising(tmp_path):
    rows = [[t * 1e-7, 1e-3 * t * 1e-7 / 1e-6] for t in range(201)]
    write(tmp_path / "supply.txt", ["time", "idd"], rows)
    with pytest.raises(MeasurementError, match="not settled"):
        post.supply(str(tmp_path))


def write_startup(folder, references, kicks=None, gates=None, vth=0.8):
    """One table per power-up case, each settling to its reference and its
    start-up current by a fifth of the run; references, kicks and gates map
    a case to its final value."""
    kicks, gates = kicks or {}, gates or {}
    for case in post.STARTUP_CASES:
        final, kick, vgs = references.get(case, 160e-6), kicks.get(case, 1e-12), gates.get(case, -0.7)
        rows = [[t * 1e-7, final * min(1.0, t / 20), kick + 1e-6 * max(0.0, 1 - t / 20), vgs, vth]
                for t in range(101)]
        write(folder / f"startup_{case[0]}_{case[1]}.txt", ["time", "iref", "istart", "vgs", "vth"], rows)


def test_startup_takes_the_smallest_case(tmp_path):
    write_startup(tmp_path, {(0, "1m"): 48e-6, (0, "1u"): 52e-6})
    figures = post.startup(str(tmp_path))
    assert figures["iref_ua"] == pytest.approx(48.0)
    assert figures["iref_code0_1u_ua"] == pytest.approx(52.0)


# 1.6 na of 160 ua is 0.001 percent, and ms3's gate sits 1.5 v below threshold
def test_startup_current_known_answer(tmp_path):
    write_startup(tmp_path, {}, {case: 1.6e-9 for case in post.STARTUP_CASES})
    figures = post.startup(str(tmp_path))
    assert figures["startup_code8_1u_pct"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["startup_current_max_pct"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["ms3_below_vth_min_v"] == pytest.approx(1.5, rel=1e-6)


def test_startup_current_takes_the_largest_in_either_order(tmp_path):
    write_startup(tmp_path, {(15, "1m"): 200e-6}, {(0, "1u"): 3.2e-9, (15, "1m"): 8e-9})
    assert post.startup(str(tmp_path))["startup_current_max_pct"] == pytest.approx(4e-3, rel=1e-6)
    write_startup(tmp_path, {(15, "1m"): 200e-6}, {(0, "1u"): 8e-9, (15, "1m"): 3.2e-9})
    assert post.startup(str(tmp_path))["startup_current_max_pct"] == pytest.approx(5e-3, rel=1e-6)


def test_startup_current_counts_a_leakage_of_either_sign(tmp_path):
    write_startup(tmp_path, {}, {(8, "1m"): -4.8e-9})
    figures = post.startup(str(tmp_path))
    assert figures["startup_code8_1m_pct"] == pytest.approx(3e-3, rel=1e-6)
    assert figures["startup_current_max_pct"] == pytest.approx(3e-3, rel=1e-6)


def test_startup_takes_the_closest_gate_to_threshold_in_either_order(tmp_path):
    write_startup(tmp_path, {}, gates={(15, "1u"): 0.3, (0, "1m"): 0.1})
    figures = post.startup(str(tmp_path))
    assert figures["ms3_below_vth_code15_1u_v"] == pytest.approx(0.5, rel=1e-6)
    assert figures["ms3_below_vth_code0_1u_v"] == pytest.approx(1.5, rel=1e-6)
    assert figures["ms3_below_vth_min_v"] == pytest.approx(0.5, rel=1e-6)
    write_startup(tmp_path, {}, gates={(15, "1u"): 0.1, (0, "1m"): 0.3})
    assert post.startup(str(tmp_path))["ms3_below_vth_min_v"] == pytest.approx(0.5, rel=1e-6)


def test_startup_fails_on_a_missing_case(tmp_path):
    with pytest.raises(MeasurementError):
        post.startup(str(tmp_path))


def test_startup_fails_without_the_start_up_current(tmp_path):
    write_startup(tmp_path, {})
    rows = [[t * 1e-7, 160e-6, -0.7, 0.8] for t in range(101)]
    write(tmp_path / "startup_0_1m.txt", ["time", "iref", "vgs", "vth"], rows)
    with pytest.raises(MeasurementError, match="no istart"):
        post.startup(str(tmp_path))


def test_startup_fails_on_a_dead_reference(tmp_path):
    write_startup(tmp_path, {(8, "1u"): -1e-12})
    with pytest.raises(MeasurementError, match="reference current"):
        post.startup(str(tmp_path))


def test_startup_fails_on_a_garbled_table(tmp_path):
    write_startup(tmp_path, {})
    path = tmp_path / "startup_15_1m.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        post.startup(str(tmp_path))


def write_tran(folder, gains_db, emf=6.3246e-3, dwell=300e-9, step=2e-11, settling=None, tau=40e-9):
    """Gain pins stepped from code 7 down, one dwell each; settling maps a code
    to its gain error in dB just after the change, decaying with tau."""
    settling = settling or {}
    rows = []
    count = int(8 * dwell / step)
    for index in range(count + 1):
        t = index * step
        code = 7 - min(7, int(t / dwell))
        since = t - (7 - code) * dwell
        gain = gains_db[code] + settling.get(code, 0.0) * math.exp(-since / tau)
        pins = [1.8 if bit < code else 0.0 for bit in range(7)]
        source = emf * math.sin(2 * math.pi * 2.44e9 * t)
        out = 0.5 * emf * 10 ** (gain / 20) * math.sin(2 * math.pi * 2.44e9 * t + 1.0)
        rows.append([t, source, 0.6 + out, 1.8] + pins)
    names = ["time", "v(emf)", "v(rfout)", "v(supply)"] + [f"v(gain{bit})" for bit in range(7)]
    write(folder / "tran.txt", names, rows)


def test_tran_gains_and_errors_known_answer(tmp_path):
    gains = [gain - 0.6 for gain in LADDER]
    gains[2] += 0.4
    write_tran(tmp_path, gains)
    figures = post.tran(str(tmp_path))
    assert figures["gain_code7_db"] == pytest.approx(8.4, abs=0.01)
    assert figures["gain_code0_db"] == pytest.approx(-12.6, abs=0.01)
    assert figures["gain_error_max_db"] == pytest.approx(0.6, abs=0.01)
    assert figures["ladder_error_max_db"] == pytest.approx(0.4, abs=0.01)
    assert figures["settle_error_max_db"] == pytest.approx(0.0, abs=1e-3)


# an error e decaying with 40 ns reads e (exp(-2.5) - exp(-7)) = 0.0814 e
# between 95 and 105 ns against the last 40 ns of a 300 ns dwell
def test_tran_settling_known_answer(tmp_path):
    write_tran(tmp_path, LADDER, settling={3: -0.8, 6: 0.5})
    figures = post.tran(str(tmp_path))
    assert figures["settle_error_code3_db"] == pytest.approx(-0.0651, abs=0.003)
    assert figures["settle_error_code6_db"] == pytest.approx(0.0407, abs=0.003)
    assert figures["settle_error_code0_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settle_error_max_db"] == pytest.approx(0.0651, abs=0.003)
    assert "settle_error_code7_db" not in figures


def test_tran_settling_takes_the_worst_in_either_order(tmp_path):
    write_tran(tmp_path, LADDER, settling={3: 0.5, 6: -0.8})
    figures = post.tran(str(tmp_path))
    assert figures["settle_error_code6_db"] == pytest.approx(-0.0651, abs=0.003)
    assert figures["settle_error_max_db"] == pytest.approx(0.0651, abs=0.003)


def test_tran_fails_without_every_code(tmp_path):
    write_tran(tmp_path, LADDER)
    lines = (tmp_path / "tran.txt").read_text().splitlines()
    (tmp_path / "tran.txt").write_text("\n".join(lines[:60000]) + "\n")
    with pytest.raises(MeasurementError, match="gain codes"):
        post.tran(str(tmp_path))


def test_tran_fails_on_a_dwell_too_short_to_settle(tmp_path):
    write_tran(tmp_path, LADDER, dwell=120e-9)
    with pytest.raises(MeasurementError, match="too short"):
        post.tran(str(tmp_path))


def test_tran_fails_on_a_garbled_table(tmp_path):
    write_tran(tmp_path, LADDER, dwell=150e-9)
    lines = (tmp_path / "tran.txt").read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "#", 1)
    (tmp_path / "tran.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        post.tran(str(tmp_path))


def test_main_reports_an_unknown_bench(capsys):
    assert post.main(["post", "nobench"]) == 2


def test_compression_point_known_answer():
    inputs = [-30.0, -28.0, -26.0, -24.0, -22.0]
    gains = [9.0, 9.0, 8.8, 8.5, 7.5]
    outputs = [level + gain for level, gain in zip(inputs, gains)]
    op1db, small = post.compression_point(inputs, outputs)
    # 1 dB down (8.0 dB) halfway between -24 and -22 dBm input: -23 + 8 = -15 dBm
    assert small == pytest.approx(9.0)
    assert op1db == pytest.approx(-15.0)


def test_compression_point_fails_without_compression():
    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        post.compression_point([-30.0, -20.0], [-21.0, -11.0])


def write_stepped_tone(folder, clip):
    """Six levels 6 dB apart from -30 dBm, and an output that follows the
    source with 9 dB of gain up to a hard clip."""
    slot, step = 12e-9, 2e-12
    rows = []
    for index in range(int(6 * slot / step) + 1):
        t = index * step
        level = -30 + 6 * min(5, int(t / slot))
        emf = math.sqrt(8 * 50 * 1e-3) * 10 ** (level / 20) * math.sin(2 * math.pi * 2.44e9 * t)
        out = max(-clip, min(clip, 0.5 * emf * 10 ** (9 / 20)))
        rows.append([t, emf, out])
    write(folder / "p1db.txt", ["time", "v(emf)", "v(rfout)"], rows)
    write(folder / "slot.txt", ["index", "slot"], [[0, slot]])


def test_p1db_from_a_clipped_tone(tmp_path):
    write_stepped_tone(tmp_path, clip=0.2)
    figures = post.p1db(str(tmp_path))
    assert figures["small_signal_gain_db"] == pytest.approx(9.0, abs=0.01)
    # a clip at 0.2 V peak gives 1 dB compression near 0.2 V / 0.75 of the tone
    assert -3.5 < figures["op1db_dbm"] < -1.0


def test_p1db_levels_of_a_linear_tone(tmp_path):
    write_stepped_tone(tmp_path, clip=10.0)
    inputs, outputs = post.p1db_levels(str(tmp_path))
    assert inputs == pytest.approx([-30, -24, -18, -12, -6, 0], abs=0.01)
    assert [out - level for level, out in zip(inputs, outputs)] == pytest.approx([9.0] * 6, abs=0.01)


HEADROOM_POINT = {
    "iref": 160e-6, "iin": 3.82e-3, "vdd": 1.7, "d": 0.80, "a": 0.60,
    "rd_id": 20e-6, "rd_vth": -0.47, "rd_vds": -0.40, "rd_vdsat": -0.25,
    "rc_vgs": -0.90, "rc_vth": -0.60, "rc_vds": -0.50, "rc_vdsat": -0.28,
    "m1_vds": 0.30, "m1_vdsat": 0.10,
    "m8_vds": 0.45, "m8_vdsat": 0.30,
}


def write_headroom(folder, changes=None):
    for code in post.HEADROOM_CODES:
        point = dict(HEADROOM_POINT, **(changes or {}).get(code, {}))
        names = list(point)
        write(folder / f"headroom_{code}.txt", ["supply"] + names, [[1.7] + [point[name] for name in names]])


def test_headroom_margins_known_answer(tmp_path):
    write_headroom(tmp_path)
    figures = post.headroom(str(tmp_path))
    assert figures["sat_m1_margin_code8_v"] == pytest.approx(0.15)
    assert figures["sat_rd_margin_code8_v"] == pytest.approx(0.10)
    assert figures["vtp_over_cascode_margin_code8_v"] == pytest.approx(0.07)
    assert figures["node_a_low_margin_code8_v"] == pytest.approx(0.15)
    assert figures["node_a_high_margin_code8_v"] == pytest.approx(0.15)
    assert figures["diode_vsg_margin_code8_v"] == pytest.approx(0.05)
    assert figures["node_d_margin_code8_v"] == pytest.approx(0.05)
    assert figures["vsg_md_code8_v"] == pytest.approx(0.90)
    assert figures["mirror_budget_code8_v"] == pytest.approx(0.05)
    assert figures["headroom_margin_min_v"] == pytest.approx(0.07)


def test_headroom_takes_the_worst_code_in_either_order(tmp_path):
    write_headroom(tmp_path, {0: {"m8_vds": 0.32}, 15: {"m8_vds": 0.36}})
    assert post.headroom(str(tmp_path))["headroom_margin_min_v"] == pytest.approx(-0.03)
    write_headroom(tmp_path, {0: {"m8_vds": 0.36}, 15: {"m8_vds": 0.32}})
    figures = post.headroom(str(tmp_path))
    assert figures["headroom_margin_min_v"] == pytest.approx(-0.03)
    assert figures["margin_min_code0_v"] == pytest.approx(0.01)


def test_headroom_node_a_too_high_is_a_negative_margin(tmp_path):
    write_headroom(tmp_path, {8: {"a": 0.80}})
    assert post.headroom(str(tmp_path))["headroom_margin_min_v"] == pytest.approx(-0.05)


def test_headroom_fails_with_the_bias_off(tmp_path):
    write_headroom(tmp_path, {15: {"iref": 2e-9}})
    with pytest.raises(MeasurementError, match="bias is off"):
        post.headroom(str(tmp_path))


def test_headroom_fails_on_a_replica_of_another_width(tmp_path):
    write_headroom(tmp_path, {8: {"rd_id": 40e-6}})
    with pytest.raises(MeasurementError, match="replica"):
        post.headroom(str(tmp_path))


def test_headroom_fails_on_a_missing_code_or_column(tmp_path):
    write_headroom(tmp_path)
    (tmp_path / "headroom_8.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.headroom(str(tmp_path))
    write_headroom(tmp_path)
    lines = (tmp_path / "headroom_0.txt").read_text().replace(" d ", " dd ")
    (tmp_path / "headroom_0.txt").write_text(lines)
    with pytest.raises(MeasurementError, match="no d"):
        post.headroom(str(tmp_path))


def write_array(folder, levels_db, offsets_mv):
    for code, level in enumerate(levels_db):
        current = cmath.rect(10 ** (level / 20) * 1e-6, -0.2 * code)
        write(folder / f"array_{code}.txt", ["frequency", "isignal", "isignal"],
              [[2.44e9, current.real, current.imag]])
        write(folder / f"array_dc_{code}.txt", ["supply", "offset", "iload", "isupply"],
              [[1.8, offsets_mv[code] * 1e-3, -4e-5, -1e-2]])


ARRAY_LADDER = [70.0 + 3.0 * code for code in range(8)]


def test_array_known_answer(tmp_path):
    levels = [level - (0.3 if code == 0 else 0.0) for code, level in enumerate(ARRAY_LADDER)]
    levels[5] -= 0.12
    write_array(tmp_path, levels, [0.2, -0.5, 0.1, 0.0, 0.3, 0.2, -0.1, 0.4])
    figures = post.array(str(tmp_path))
    assert figures["step1_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["step5_error_db"] == pytest.approx(-0.12, abs=1e-9)
    assert figures["step6_error_db"] == pytest.approx(0.12, abs=1e-9)
    assert figures["step_error_max_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["signal_code7_dbua"] == pytest.approx(91.0)
    assert figures["offset_max_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("worst", [1, 6])
def test_array_picks_the_worst_step_either_way(tmp_path, worst):
    levels = list(ARRAY_LADDER)
    for code in range(worst, 8):
        levels[code] -= 0.35
    other = 7 - worst
    for code in range(other, 8):
        levels[code] += 0.2
    write_array(tmp_path, levels, [0.0] * 8)
    figures = post.array(str(tmp_path))
    assert figures[f"step{worst}_error_db"] == pytest.approx(-0.35, abs=1e-9)
    assert figures[f"step{other}_error_db"] == pytest.approx(0.2, abs=1e-9)
    assert figures["step_error_max_db"] == pytest.approx(0.35, abs=1e-9)


def test_array_fails_on_a_missing_code(tmp_path):
    write_array(tmp_path, ARRAY_LADDER, [0.0] * 8)
    (tmp_path / "array_4.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.array(str(tmp_path))


def test_array_fails_on_a_garbled_table(tmp_path):
    write_array(tmp_path, ARRAY_LADDER, [0.0] * 8)
    (tmp_path / "array_2.txt").write_text(" frequency isignal isignal\n 2.44e9 0.1 nonsense\n")
    with pytest.raises(MeasurementError):
        post.array(str(tmp_path))


def test_array_fails_without_signal(tmp_path):
    write_array(tmp_path, ARRAY_LADDER, [0.0] * 8)
    write(tmp_path / "array_0.txt", ["frequency", "isignal", "isignal"], [[2.44e9, 0.0, 0.0]])
    with pytest.raises(MeasurementError):
        post.array(str(tmp_path))


def write_reference(folder, currents, supply=1.8, pins=None):
    """One operating point per trim code; pins maps a code to the four pin
    levels written in place of the code's own."""
    pins = pins or {}
    for code, current in enumerate(currents):
        levels = pins.get(code, [supply * (code >> bit & 1) for bit in range(4)])
        write(folder / f"reference_{code}.txt", ["supply", "iref", "pin0", "pin1", "pin2", "pin3", "vsupply"],
              [[supply, current] + levels + [supply]])


def reference_ladder(dips=None):
    """2.5 percent a code from 130 uA, with each dip (code: percent) taken
    from the code below it."""
    currents = []
    for code in range(16):
        below = currents[-1] if currents else 130e-6 / 1.025
        currents.append(below * (1 + (dips or {}).get(code, 2.5) / 100))
    return currents


def test_reference_known_answer(tmp_path):
    write_reference(tmp_path, reference_ladder({6: -3.0}))
    figures = post.reference(str(tmp_path))
    assert figures["iref_code0_ua"] == pytest.approx(130.0)
    assert figures["iref_code5_ua"] == pytest.approx(130.0 * 1.025 ** 5)
    assert figures["iref_code6_ua"] == pytest.approx(130.0 * 1.025 ** 5 * 0.97)
    assert figures["iref_rise_code5_pct"] == pytest.approx(-3.0)
    assert figures["iref_rise_code6_pct"] == pytest.approx(2.5)
    assert figures["iref_rise_min_pct"] == pytest.approx(-3.0)
    assert figures["iref_span"] == pytest.approx(1.025 ** 14 * 0.97)


def test_reference_takes_the_smallest_rise_in_either_order(tmp_path):
    write_reference(tmp_path, reference_ladder({4: -6.0, 12: 1.0}))
    figures = post.reference(str(tmp_path))
    assert figures["iref_rise_code11_pct"] == pytest.approx(1.0)
    assert figures["iref_rise_min_pct"] == pytest.approx(-6.0)
    write_reference(tmp_path, reference_ladder({4: 1.0, 12: -6.0}))
    figures = post.reference(str(tmp_path))
    assert figures["iref_rise_code3_pct"] == pytest.approx(1.0)
    assert figures["iref_rise_min_pct"] == pytest.approx(-6.0)


def test_reference_fails_with_the_bias_off(tmp_path):
    currents = reference_ladder()
    currents[8] = 3e-9
    write_reference(tmp_path, currents)
    with pytest.raises(MeasurementError, match="bias is off"):
        post.reference(str(tmp_path))


def test_reference_fails_on_a_pin_that_missed_its_code(tmp_path):
    write_reference(tmp_path, reference_ladder(), pins={9: [1.8, 0.0, 0.0, 0.0]})
    with pytest.raises(MeasurementError, match="trim3"):
        post.reference(str(tmp_path))


def test_reference_fails_on_a_missing_code(tmp_path):
    write_reference(tmp_path, reference_ladder())
    (tmp_path / "reference_15.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.reference(str(tmp_path))


def test_reference_fails_on_a_garbled_table(tmp_path):
    write_reference(tmp_path, reference_ladder())
    path = tmp_path / "reference_3.txt"
    path.write_text(path.read_text().replace("e-04", "#-04", 1))
    with pytest.raises(MeasurementError, match="unreadable"):
        post.reference(str(tmp_path))
    write_reference(tmp_path, reference_ladder())
    path.write_text(path.read_text().replace(" iref ", " id "))
    with pytest.raises(MeasurementError, match="no iref"):
        post.reference(str(tmp_path))


def write_restart(folder, final_ua, nb_start=1.8, vcas_start=0.0, stop=20e-6):
    """reference rising from 0 to final_ua with a 2 us time constant, nb
    falling from nb_start and vcas rising from vcas_start"""
    rows = []
    for index in range(201):
        t = index * stop / 200
        share = 1 - math.exp(-t / 2e-6)
        rows.append([t, 1e-6 * final_ua * share, nb_start + (0.7 - nb_start) * share,
                     vcas_start + (1.1 - vcas_start) * share])
    write(folder / "restart.txt", ["time", "iref", "nb", "vcas"], rows)


# the mean of 1 - exp(-t / 2 us) over 19 to 20 us is 1 - 1.1e-4
def test_restart_known_answer(tmp_path):
    write_restart(tmp_path, 170.0)
    figures = post.restart(str(tmp_path))
    assert figures["restart_iref_ua"] == pytest.approx(170.0, rel=1e-3)
    assert figures["restart_nb_start_v"] == pytest.approx(1.8)


def test_restart_of_a_core_that_stays_off(tmp_path):
    write_restart(tmp_path, 0.0)
    assert post.restart(str(tmp_path))["restart_iref_ua"] == pytest.approx(0.0)


def test_restart_fails_on_a_start_that_is_not_stuck(tmp_path):
    write_restart(tmp_path, 170.0, nb_start=0.7, vcas_start=1.1)
    with pytest.raises(MeasurementError, match="not in the stuck state"):
        post.restart(str(tmp_path))


def test_restart_fails_on_a_missing_or_garbled_column(tmp_path):
    write(tmp_path / "restart.txt", ["time", "iref", "nb"], [[0.0, 0.0, 1.8], [1e-6, 1e-4, 0.7]])
    with pytest.raises(MeasurementError, match="no vcas"):
        post.restart(str(tmp_path))
    write(tmp_path / "restart.txt", ["time", "iref", "nb", "vcas"],
          [[0.0, 0.0, float("nan"), 0.0], [1e-6, 1e-4, 0.7, 1.1]])
    with pytest.raises(MeasurementError):
        post.restart(str(tmp_path))
