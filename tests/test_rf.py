import cmath
import math

import pytest

from bukas import rf
from bukas.rf import MeasurementError


def test_db20_of_a_voltage_ratio():
    assert rf.db20(2.0) == pytest.approx(6.0206, abs=1e-4)
    assert rf.db20(complex(0, -0.5)) == pytest.approx(-6.0206, abs=1e-4)


def test_db_rejects_zero_and_nan():
    with pytest.raises(MeasurementError):
        rf.db20(0)
    with pytest.raises(MeasurementError):
        rf.db20(float("nan"))
    with pytest.raises(MeasurementError):
        rf.db10(-1.0)


def test_rollett_of_a_matched_attenuator():
    # matched 6 dB pad: s11 = s22 = 0, s21 = s12 = 0.5
    k, delta = rf.rollett(0, 0.5, 0.5, 0)
    assert k == pytest.approx((1 + 0.25 ** 2) / (2 * 0.25))
    assert delta == pytest.approx(0.25)


def test_rollett_of_a_unilateral_mismatched_amplifier():
    # s11 = 0.5, s22 = 0.6, s12 s21 = 0.1 * 2: delta = 0.3 - 0.2 = 0.1
    k, delta = rf.rollett(0.5, 0.1, 2.0, 0.6)
    assert delta == pytest.approx(0.1)
    assert k == pytest.approx((1 - 0.25 - 0.36 + 0.01) / (2 * 0.2))


def test_rollett_sign_of_the_feedback_product():
    # delta depends on the sign of s12 s21: swapped sign must differ
    _, delta_positive = rf.rollett(0.5, 0.1, 2.0, 0.6)
    _, delta_negative = rf.rollett(0.5, -0.1, 2.0, 0.6)
    assert delta_negative == pytest.approx(0.5)
    assert delta_positive != pytest.approx(delta_negative)


def test_noise_factor_of_a_source_noise_density():
    # input noise equal to the source's own 290 K noise: F = 2, 3.01 dB
    density = math.sqrt(4 * rf.BOLTZMANN * rf.T0 * 50)
    assert rf.noise_factor(density, 50) == pytest.approx(2.0)
    assert rf.noise_figure_db(density, 50) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(math.sqrt(3) * density, 50) == pytest.approx(6.0206, abs=1e-4)


def test_noise_factor_rejects_garbage():
    with pytest.raises(MeasurementError):
        rf.noise_factor("nan", 50)
    with pytest.raises(MeasurementError):
        rf.noise_factor(None, 50)
    with pytest.raises(MeasurementError):
        rf.noise_factor(1e-9, 0)


LADDER = [-12.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0]


def test_step_errors_of_an_exact_ladder():
    assert rf.step_errors(LADDER) == pytest.approx([0.0] * 7)


def shifted_from(ladder, code, offset):
    return [gain + (offset if index >= code else 0.0) for index, gain in enumerate(ladder)]


def test_step_error_worst_is_picked_from_either_order():
    small_then_large = shifted_from(shifted_from(LADDER, 2, 0.1), 6, -0.3)
    assert rf.step_errors(small_then_large) == pytest.approx([0, 0.1, 0, 0, 0, -0.3, 0])
    assert rf.worst_abs(rf.step_errors(small_then_large)) == pytest.approx(-0.3)
    large_then_small = shifted_from(shifted_from(LADDER, 2, -0.3), 6, 0.1)
    assert rf.worst_abs(rf.step_errors(large_then_small)) == pytest.approx(-0.3)
    assert rf.worst_abs([0.2, -0.5]) == -0.5
    assert rf.worst_abs([-0.5, 0.2]) == -0.5


def test_step_errors_fail_on_a_reversed_ladder():
    with pytest.raises(MeasurementError, match="falls"):
        rf.step_errors(list(reversed(LADDER)))


def test_step_errors_fail_on_missing_or_garbled_codes():
    with pytest.raises(MeasurementError):
        rf.step_errors(LADDER[:7])
    garbled = list(LADDER)
    garbled[3] = "x"
    with pytest.raises(MeasurementError):
        rf.step_errors(garbled)


def test_ladder_and_absolute_errors():
    shifted = [gain - 0.7 for gain in LADDER]
    assert rf.ladder_errors(shifted) == pytest.approx([0.0] * 8)
    assert rf.absolute_errors(shifted) == pytest.approx([-0.7] * 8)
    doubled = [2 * gain for gain in LADDER]
    assert max(map(abs, rf.ladder_errors(doubled))) == pytest.approx(21.0)


def two_pole_loop(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return -(-gain / ((1 + s / first) * (1 + s / second)))


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (1 + index / 50) for index in range(351)]
    loop = [two_pole_loop(f) for f in frequencies]
    margin, unity = rf.phase_margin(frequencies, loop)
    # |T| = 1 near 786 kHz, phase there -90 - 38.2 degrees
    expected_unity = 786e3
    assert unity == pytest.approx(expected_unity, rel=0.02)
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 50 < margin < 53


def test_phase_margin_of_an_inverted_loop_is_not_positive():
    frequencies = [10 ** (1 + index / 50) for index in range(351)]
    loop = [-two_pole_loop(f) for f in frequencies]
    margin, _ = rf.phase_margin(frequencies, loop)
    assert margin < 0


def test_phase_margin_fails_without_a_crossing():
    with pytest.raises(MeasurementError):
        rf.phase_margin([1, 10, 100], [10, 5, 2])
    with pytest.raises(MeasurementError):
        rf.phase_margin([1, 10], [0.5, 0.1])
    with pytest.raises(MeasurementError):
        rf.phase_margin([1, 10], [10, float("nan")])


def test_positive_loop_margin_at_dc():
    frequencies = [10 ** (3 + index / 20) for index in range(121)]
    loop = [0.5 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 5e7)) for f in frequencies]
    gain, margin, peak, at = rf.positive_loop_margins(frequencies, loop)
    assert gain == pytest.approx(0.5, rel=1e-3)
    assert margin == pytest.approx(6.02, abs=0.01)
    assert peak == pytest.approx(0.5, rel=1e-3)
    assert at == frequencies[0]


def test_positive_loop_margin_takes_the_worse_crossing_in_either_order():
    # -j0.3 to +j0.4 crosses the positive axis at 0.6857, 3.28 dB;
    # the crossing on the negative axis is no positive feedback and is left out
    frequencies = [1, 10, 100, 1000, 1e4]
    rising = [0.5, 0.6 - 0.3j, 0.8 + 0.4j, -0.9 - 0.1j, 0.1 + 0.1j]
    gain, margin, peak, at = rf.positive_loop_margins(frequencies, rising)
    assert gain == 0.5
    assert margin == pytest.approx(-20 * math.log10(0.6 + 0.2 * 3 / 7), abs=1e-3)
    assert peak == pytest.approx(abs(-0.9 - 0.1j))
    assert at == 1000
    falling = [0.8, 0.6 - 0.3j, 0.4 + 0.4j, 0.1 + 0.1j, 0.05]
    _, margin, _, _ = rf.positive_loop_margins(frequencies, falling)
    assert margin == pytest.approx(-20 * math.log10(0.8), abs=1e-3)


def test_positive_loop_margin_fails_on_negative_feedback_or_garbage():
    with pytest.raises(MeasurementError, match="not positive"):
        rf.positive_loop_margins([1, 10], [-0.5, -0.4])
    with pytest.raises(MeasurementError, match="not positive"):
        rf.positive_loop_margins([1, 10], [0.5j, 0.4])
    with pytest.raises(MeasurementError):
        rf.positive_loop_margins([1, 10], [0.5, float("nan")])
    with pytest.raises(MeasurementError):
        rf.positive_loop_margins([1, 10, 100], [0.5, 0.4])


def test_tone_amplitude_of_a_known_sine():
    frequency = 2.44e9
    step = 1 / frequency / 40
    times = [index * step for index in range(4000)]
    values = [0.3 + 0.02 * math.sin(2 * math.pi * frequency * t + 0.4)
              + 0.005 * math.sin(2 * math.pi * 2 * frequency * t) for t in times]
    amplitude = rf.tone_amplitude(times, values, frequency, 10e-9, 30e-9)
    assert amplitude == pytest.approx(0.02, rel=1e-3)


def test_tone_amplitude_fails_outside_the_waveform():
    times = [index * 1e-11 for index in range(100)]
    values = [0.0] * 100
    with pytest.raises(MeasurementError):
        rf.tone_amplitude(times, values, 2.44e9, 0.5e-9, 5e-9)
    with pytest.raises(MeasurementError):
        rf.tone_amplitude(times, values[:-1], 2.44e9, 0, 0.5e-9)


def test_channel_current_signs():
    # source pulled down 0.1 V: the channel draws (gm + gmbs) x 0.1 plus gds x 0.1
    assert rf.channel_current(0.025, 0.003, 0.002, -0.1, 0.0) == pytest.approx(0.003)
    # drain swing alone
    assert rf.channel_current(0.025, 0.003, 0.002, 0.0, 0.5) == pytest.approx(0.001)
    assert rf.channel_current(0.025, 0.0, 0.0, 0.1j, 0.0) == pytest.approx(-0.0025j)


def test_channel_current_refuses_bad_conductances():
    with pytest.raises(MeasurementError):
        rf.channel_current(-0.025, 0.0, 0.0, 0.1, 0.0)
    with pytest.raises(MeasurementError):
        rf.channel_current(float("nan"), 0.0, 0.0, 0.1, 0.0)
