import pytest

from bukas import trim
from bukas.rf import MeasurementError


def gain_curve(offset_db):
    # 0.3 dB a code, the largest step of the ladder, the target at code 8
    return {code: 9.20 + offset_db + 0.3 * (code - 8) for code in range(16)}


def stepped_curve(steps):
    gains = {0: 7.0}
    for code, step in enumerate(steps, start=1):
        gains[code] = gains[code - 1] + step
    return gains


def test_known_gain_curve_picks_the_code_nearest_the_target():
    assert trim.TARGET_DB == pytest.approx(9.20)
    assert trim.choose_code(gain_curve(0.0)) == 8
    # 1.0 dB high: code 8 - 3.33 -> code 5 gives 9.30 dB
    assert trim.choose_code(gain_curve(1.0)) == 5
    # 1.6 dB low: the target lies between codes 13 (9.10) and 14 (9.40)
    assert trim.choose_code(gain_curve(-1.6)) == 13


def test_a_die_at_9_db_is_trimmed_up_to_the_target():
    # 9.0 dB at code 8: code 9 (9.3 dB) is nearest 9.20 dB, not code 8
    assert trim.choose_code({code: 9.0 + 0.3 * (code - 8) for code in range(16)}) == 9


def test_a_curve_out_of_range_picks_the_end_code():
    assert trim.choose_code(gain_curve(-5.0)) == 15
    assert trim.choose_code(gain_curve(5.0)) == 0


def test_reversed_step_order_fails_with_a_clear_message():
    curve = gain_curve(0.0)
    reversed_curve = {code: curve[15 - code] for code in range(16)}
    with pytest.raises(MeasurementError, match="gain falls as the trim code rises"):
        trim.choose_code(reversed_curve)


def test_missing_measurement_fails_with_a_clear_message():
    curve = gain_curve(0.0)
    del curve[11]
    with pytest.raises(MeasurementError, match=r"no top-step gain for trim codes \[11\]"):
        trim.choose_code(curve)
    curve = gain_curve(0.0)
    curve[4] = float("nan")
    with pytest.raises(MeasurementError, match="trim code 4"):
        trim.choose_code(curve)


def test_set_point_drives_the_pins():
    lines = trim.set_point(-40, 1.7, 3, 9)
    assert "option temp = -40" in lines
    assert "alter vsupply dc = 1.7" in lines
    gains = [line for line in lines if line.startswith("alter vgain")]
    assert gains[:3] == [f"alter vgain{bit} dc = 1.7" for bit in range(3)]
    assert gains[3:] == [f"alter vgain{bit} dc = 0" for bit in range(3, 7)]
    trims = [line.split()[-1] for line in lines if line.startswith("alter vtrim")]
    assert trims == ["1.7", "0", "0", "1.7"]


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError):
        trim.corner_conditions()


def test_drift_is_taken_at_the_frozen_code_and_the_ends():
    production = gain_curve(0.0)
    here = {code: gain + 0.01 * code for code, gain in production.items()}
    here[8] -= 0.5
    figures = trim.drift_figures(production, here, 8)
    assert figures["gain_drift_code0_db"] == pytest.approx(0.0)
    assert figures["gain_drift_code15_db"] == pytest.approx(0.15)
    assert figures["gain_drift_db"] == pytest.approx(0.08 - 0.5)
    # 0.3 dB a code, less the 0.5 dB dip at code 8
    assert figures["gain_rise_min_db"] == pytest.approx(0.31 - 0.5)


def test_drift_picks_the_largest_magnitude_in_either_order():
    production = gain_curve(0.0)
    low = dict(production)
    low[0] -= 0.4
    low[15] += 0.2
    assert trim.drift_figures(production, low, 8)["gain_drift_db"] == pytest.approx(-0.4)
    high = dict(production)
    high[0] += 0.2
    high[15] -= 0.4
    assert trim.drift_figures(production, high, 8)["gain_drift_db"] == pytest.approx(-0.4)
    high[15] += 0.9
    assert trim.drift_figures(production, high, 8)["gain_drift_db"] == pytest.approx(0.5)


def test_drift_fails_on_a_missing_or_garbled_gain():
    production = gain_curve(0.0)
    here = dict(production)
    del here[15]
    with pytest.raises(MeasurementError, match="trim code 15"):
        trim.drift_figures(production, here, 8)
    here = dict(production)
    here[3] = float("nan")
    with pytest.raises(MeasurementError, match="trim code 3"):
        trim.drift_figures(production, here, 8)
    with pytest.raises(MeasurementError, match="production"):
        trim.drift_figures({}, dict(production), 8)


def test_steps_are_the_largest_and_smallest_rise_over_both_curves():
    production = stepped_curve([0.2] * 7 + [0.29] + [0.2] * 7)
    here = stepped_curve([0.25] * 14 + [0.12])
    figures = trim.step_figures(production, here)
    assert figures["trim_step_max_db"] == pytest.approx(0.29)
    assert figures["trim_step_min_db"] == pytest.approx(0.12)
    swapped = trim.step_figures(here, production)
    assert swapped == pytest.approx(figures)


def test_a_falling_step_is_kept_with_its_sign():
    gains = stepped_curve([0.3] * 3 + [-0.1] + [0.3] * 11)
    assert trim.step_figures(gains)["trim_step_min_db"] == pytest.approx(-0.1)
    assert trim.step_figures(gains)["trim_step_max_db"] == pytest.approx(0.3)


def test_steps_fail_on_a_missing_or_garbled_gain():
    gains = stepped_curve([0.25] * 15)
    del gains[9]
    with pytest.raises(MeasurementError, match="trim codes \\[9\\]"):
        trim.step_figures(gains)
    gains = stepped_curve([0.25] * 15)
    gains[4] = float("nan")
    with pytest.raises(MeasurementError, match="trim code 4"):
        trim.step_figures(gains)
    with pytest.raises(MeasurementError):
        trim.step_figures()
