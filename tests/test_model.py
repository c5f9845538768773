import math
import os
import subprocess

import pytest

from bukas import model, rf, trim
from bukas.rf import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CARRIER = 2 * math.pi * 2.44e9


def reflection(resistance, capacitance):
    # a port of resistance and capacitance in parallel, behind the 100 fF pad
    admittance = 1 / resistance + 1j * CARRIER * (capacitance + 100e-15)
    impedance = 1 / admittance
    return (impedance - 50) / (impedance + 50)


def currents():
    # 2 percent a code about 150 uA at code 8
    return {code: 150e-6 * 1.02 ** (code - 8) for code in range(16)}


def terms(current):
    # yin follows I^0.5 below code 8 and I^0.4 above, c(k) follows I^0.2,
    # zt falls as I^-0.1; c(k) is 3 dB a code below 0.8 at the top code
    def at(code):
        ratio = current[code] / current[8]
        low = code < 8
        return {
            "yin": 0.036 * ratio ** (0.5 if low else 0.4),
            "zt": 51.0 * ratio ** -0.1,
            "c": [0.8 * 10 ** (-3 * (7 - k) / 20) * ratio ** 0.2 for k in range(8)],
        }
    return {code: at(code) for code in (0, 8, 15)}


def card():
    current = currents()
    return model.parameters(terms(current), current, (reflection(55.0, 0.2e-12), reflection(45.0, 0.4e-12)))


def test_exponent_of_a_known_power_law():
    assert model.exponent(0.8, 1.0, 80e-6, 100e-6, "x") == pytest.approx(1.0)
    assert model.exponent(0.64, 1.0, 80e-6, 100e-6, "x") == pytest.approx(2.0)
    # a term that rises as the current falls has a negative exponent
    assert model.exponent(1.25, 1.0, 80e-6, 100e-6, "x") == pytest.approx(-1.0)


def test_exponent_fails_on_a_flat_reference_or_a_zero_term():
    with pytest.raises(MeasurementError, match="does not move"):
        model.exponent(0.9, 1.0, 100e-6, 100e-6, "x")
    with pytest.raises(MeasurementError, match="positive"):
        model.exponent(0.0, 1.0, 80e-6, 100e-6, "x")
    with pytest.raises(MeasurementError, match="not a number"):
        model.exponent("garbled", 1.0, 80e-6, 100e-6, "x")


def test_port_fit_recovers_resistance_and_capacitance():
    resistance, capacitance = model.fit_port(reflection(60.0, 0.3e-12))
    assert resistance == pytest.approx(60.0, rel=1e-9)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-9)
    # an inductive port fits a negative capacitance at the carrier
    resistance, capacitance = model.fit_port(reflection(40.0, -0.5e-12))
    assert resistance == pytest.approx(40.0, rel=1e-9)
    assert capacitance == pytest.approx(-0.5e-12, rel=1e-9)


def test_port_fit_fails_on_a_short_or_an_active_port():
    with pytest.raises(MeasurementError, match="short"):
        model.fit_port(-1)
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit_port(1.5)


def test_cut_terms_multiply_to_the_amplifiers_s21():
    values = model.cut_terms(0.02 - 0.01j, 0.015 + 0.002j, 0.75 - 0.1j)
    assert values["yin"] == 0.02 - 0.01j
    assert values["c"] == pytest.approx((0.015 + 0.002j) / (0.02 - 0.01j))
    assert values["zt"] == pytest.approx((0.75 - 0.1j) / (0.015 + 0.002j))
    assert values["s21"] == pytest.approx(2 * (0.75 - 0.1j))
    with pytest.raises(MeasurementError, match="no signal current"):
        model.cut_terms(0, 0.01, 0.5)
    with pytest.raises(MeasurementError, match="not finite"):
        model.cut_terms(0.02, float("nan"), 0.5)


def test_parameters_recover_the_exponents_of_each_term():
    parameters = card()
    assert parameters["yin"] == pytest.approx(0.036)
    assert parameters["yin_low"] == pytest.approx(0.5)
    assert parameters["yin_high"] == pytest.approx(0.4)
    assert parameters["zt_low"] == pytest.approx(-0.1)
    assert parameters["c7"] == pytest.approx(0.8)
    assert parameters["c0"] == pytest.approx(0.8 * 10 ** -1.05)
    assert parameters["c3_high"] == pytest.approx(0.2)
    assert parameters["iref15"] == pytest.approx(150e-6 * 1.02 ** 7)
    assert parameters["rin"] == pytest.approx(55.0)
    assert parameters["cout"] == pytest.approx(0.4e-12)


def test_model_gain_follows_the_equation():
    parameters = card()
    current = currents()
    # top code, trim code 8: 2 x 0.036 x 0.8 x 51
    assert model.model_gain_db(parameters, 7, 8) == pytest.approx(20 * math.log10(2 * 0.036 * 0.8 * 51.0))
    # gain code 3, trim code 12: each term by its own exponent above code 8
    ratio = current[12] / current[8]
    expected = 2 * 0.036 * ratio ** 0.4 * 0.8 * 10 ** -0.6 * ratio ** 0.2 * 51.0 * ratio ** -0.1
    assert model.model_gain_db(parameters, 3, 12) == pytest.approx(20 * math.log10(expected))


def test_parameters_fail_on_a_missing_or_dead_reference_or_short_terms():
    current = currents()
    ports = (reflection(55.0, 0.2e-12), reflection(45.0, 0.4e-12))
    missing = dict(current)
    del missing[5]
    with pytest.raises(MeasurementError, match=r"trim codes \[5\]"):
        model.parameters(terms(current), missing, ports)
    dead = dict(current)
    dead[0] = 1e-9
    with pytest.raises(MeasurementError, match="off at trim codes"):
        model.parameters(terms(current), dead, ports)
    short = terms(current)
    short[15]["c"] = short[15]["c"][:7]
    with pytest.raises(MeasurementError, match="eight array terms"):
        model.parameters(short, current, ports)
    partial = terms(current)
    del partial[0]
    with pytest.raises(MeasurementError, match=r"trim codes \[0\]"):
        model.parameters(partial, current, ports)


def test_comparison_picks_the_worst_in_either_order():
    transistors = {(7, 8): 9.0, (0, 8): -12.0}
    model_high = {(7, 8): 9.1, (0, 8): -11.7}
    assert model.comparison(model_high, transistors) == pytest.approx(0.3)
    model_low = {(7, 8): 8.7, (0, 8): -11.9}
    assert model.comparison(model_low, transistors) == pytest.approx(-0.3)
    with pytest.raises(MeasurementError, match="different codes"):
        model.comparison({(7, 8): 9.0}, transistors)
    with pytest.raises(MeasurementError, match="nothing"):
        model.comparison({}, {})


def test_compiled_model_gives_the_equations_gain(tmp_path, monkeypatch):
    osdi = tmp_path / "bukas.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "bukas.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    monkeypatch.setattr(model, "OSDI", str(osdi))
    parameters = card()
    points = [(7, 8), (0, 0), (3, 12), (5, 15), (7, 4)]
    gains = model.model_gains(str(tmp_path), "check", parameters, points, 27, 1.8)
    for point in points:
        assert gains[point] == pytest.approx(model.model_gain_db(parameters, *point), abs=1e-3)
    # fewer ones on the pins give a lower code
    assert gains[(0, 0)] < gains[(7, 8)] - 20


def test_model_deck_fails_without_a_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", str(tmp_path / "absent.osdi"))
    with pytest.raises(MeasurementError, match="make model"):
        model.model_gains(str(tmp_path), "check", card(), [(7, 8)], 27, 1.8)
