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


def write_steps(folder, gains_db, offsets_mv, ratio=0.98):
    for code, gain in enumerate(gains_db):
        magnitude = 10 ** (gain / 20)
        s21 = cmath.rect(magnitude, 0.3 * code)
        write(folder / f"steps_{code}.txt", ["frequency", "s_2_1", "s_2_1"],
              [[2.44e9, s21.real, s21.imag]])
        write(folder / f"steps_dc_{code}.txt", ["v-sweep", "offset", "im5", "ibranches", "idiode"],
              [[0, offsets_mv[code] * 1e-3, 2.5e-3, ratio * 3e-3, 3e-3]])


LADDER = [-12.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0]


def test_steps_known_answer(tmp_path):
    gains = [gain + (0.25 if code >= 5 else 0.0) for code, gain in enumerate(LADDER)]
    offsets = [1.0, -4.0, 2.0, 0.5, 0.0, 3.0, -1.0, 2.5]
    write_steps(tmp_path, gains, offsets)
    figures = post.steps(str(tmp_path))
    assert figures["step_error_max_db"] == pytest.approx(0.25, abs=1e-9)
    assert figures["step5_error_db"] == pytest.approx(0.25, abs=1e-9)
    assert figures["offset_max_mv"] == pytest.approx(4.0)
    assert figures["copy_ratio_top"] == pytest.approx(0.98)
    assert figures["gain_code7_db"] == pytest.approx(9.25)


def test_steps_fails_on_a_missing_code(tmp_path):
    write_steps(tmp_path, LADDER, [0.0] * 8)
    (tmp_path / "steps_dc_3.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.steps(str(tmp_path))


def test_steps_fails_on_a_reversed_ladder(tmp_path):
    write_steps(tmp_path, list(reversed(LADDER)), [0.0] * 8)
    with pytest.raises(MeasurementError, match="falls"):
        post.steps(str(tmp_path))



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

def write_servo(folder, code, gain, first, second, sign=1.0):
    rows = []
    for index in range(121):
        frequency = 10 * 10 ** (index / 20)
        s = 1j * frequency
        loop = sign * gain / ((1 + s / first) * (1 + s / second))
        sense = complex(-1 / (1 + loop))
        returned = -loop * sense
        rows.append([frequency, returned.real, returned.imag, sense.real, sense.imag])
    write(folder / f"servo_{code}.txt", ["frequency", "v(bf)", "v(bf)", "v(sense)", "v(sense)"], rows)


def test_servo_takes_the_smaller_margin_from_either_code(tmp_path):
    write_servo(tmp_path, 0, 1000.0, 100.0, 1e6)
    write_servo(tmp_path, 7, 1000.0, 100.0, 2e5)
    figures = post.servo(str(tmp_path))
    assert figures["phase_margin_code0_deg"] > figures["phase_margin_code7_deg"]
    assert figures["phase_margin_deg"] == figures["phase_margin_code7_deg"]
    unity = figures["unity_gain_code7_hz"]
    expected = 180 - math.degrees(math.atan(unity / 100) + math.atan(unity / 2e5))
    assert figures["phase_margin_code7_deg"] == pytest.approx(expected, abs=0.5)
    write_servo(tmp_path, 0, 1000.0, 100.0, 2e5)
    write_servo(tmp_path, 7, 1000.0, 100.0, 1e6)
    figures = post.servo(str(tmp_path))
    assert figures["phase_margin_deg"] == figures["phase_margin_code0_deg"]


def test_servo_with_positive_feedback_has_no_margin(tmp_path):
    write_servo(tmp_path, 0, 1000.0, 100.0, 1e6, sign=-1.0)
    write_servo(tmp_path, 7, 1000.0, 100.0, 1e6)
    assert post.servo(str(tmp_path))["phase_margin_deg"] < 0


def test_supply_reads_a_settled_current_in_milliamps(tmp_path):
    rows = [[t * 1e-7, 13.5e-3 * (1 - math.exp(-t * 1e-7 / 1e-6))] for t in range(201)]
    write(tmp_path / "supply.txt", ["time", "idd"], rows)
    assert post.supply(str(tmp_path))["idd_ma"] == pytest.approx(13.5, rel=1e-3)


def test_supply_fails_while_still_rising(tmp_path):
    rows = [[t * 1e-7, 1e-3 * t * 1e-7 / 1e-6] for t in range(201)]
    write(tmp_path / "supply.txt", ["time", "idd"], rows)
    with pytest.raises(MeasurementError, match="not settled"):
        post.supply(str(tmp_path))


def test_startup_takes_the_smallest_case(tmp_path):
    for code, ramp in post.STARTUP_CASES:
        final = 160e-6 if code != 0 else (48e-6 if ramp == "1m" else 52e-6)
        rows = [[t * 1e-7, final * min(1.0, t / 20)] for t in range(101)]
        write(tmp_path / f"startup_{code}_{ramp}.txt", ["time", "iref"], rows)
    figures = post.startup(str(tmp_path))
    assert figures["iref_ua"] == pytest.approx(48.0)
    assert figures["iref_code0_1u_ua"] == pytest.approx(52.0)


def test_startup_fails_on_a_missing_case(tmp_path):
    with pytest.raises(MeasurementError):
        post.startup(str(tmp_path))


def write_tran(folder, gains_db, emf=6.3246e-3, dwell=100e-9, step=1e-11):
    rows = []
    count = int(8 * dwell / step)
    for index in range(count + 1):
        t = index * step
        code = 7 - min(7, int(t / dwell))
        pins = [1.8 if bit < code else 0.0 for bit in range(7)]
        source = emf * math.sin(2 * math.pi * 2.44e9 * t)
        out = 0.5 * emf * 10 ** (gains_db[code] / 20) * math.sin(2 * math.pi * 2.44e9 * t + 1.0)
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


def test_tran_fails_without_every_code(tmp_path):
    write_tran(tmp_path, LADDER, dwell=100e-9)
    lines = (tmp_path / "tran.txt").read_text().splitlines()
    (tmp_path / "tran.txt").write_text("\n".join(lines[:60000]) + "\n")
    with pytest.raises(MeasurementError, match="gain codes"):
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


def test_p1db_from_a_clipped_tone(tmp_path):
    # output follows the input with 9 dB of gain up to a hard clip of 0.2 V
    slot, step = 12e-9, 2e-12
    rows = []
    for index in range(int(6 * slot / step) + 1):
        t = index * step
        level = -30 + 6 * min(5, int(t / slot))
        emf = math.sqrt(8 * 50 * 1e-3) * 10 ** (level / 20) * math.sin(2 * math.pi * 2.44e9 * t)
        out = max(-0.2, min(0.2, 0.5 * emf * 10 ** (9 / 20)))
        rows.append([t, emf, out])
    write(tmp_path / "p1db.txt", ["time", "v(emf)", "v(rfout)"], rows)
    write(tmp_path / "slot.txt", ["index", "slot"], [[0, slot]])
    figures = post.p1db(str(tmp_path))
    assert figures["small_signal_gain_db"] == pytest.approx(9.0, abs=0.01)
    # a clip at 0.2 V peak gives 1 dB compression near 0.2 V / 0.75 of the tone
    assert -3.5 < figures["op1db_dbm"] < -1.0
