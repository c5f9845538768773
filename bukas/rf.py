import cmath
import math

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasurementError(ValueError):
    pass


def finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number: {value!r}")
    if math.isnan(number) or math.isinf(number):
        raise MeasurementError(f"{name}: not finite: {value!r}")
    return number


def db20(value):
    magnitude = abs(value)
    if magnitude == 0 or math.isnan(magnitude) or math.isinf(magnitude):
        raise MeasurementError(f"no dB of {value!r}")
    return 20.0 * math.log10(magnitude)


def db10(value):
    value = finite(value, "power ratio")
    if value <= 0:
        raise MeasurementError(f"no dB of a power ratio of {value!r}")
    return 10.0 * math.log10(value)


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| of a two-port."""
    delta = s11 * s22 - s12 * s21
    if abs(s12 * s21) == 0:
        raise MeasurementError("K is undefined where s12 s21 is zero")
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def noise_factor(inoise_density, source_ohm):
    """Noise factor from the input-referred noise voltage density (V/rtHz)
    of a noiseless source resistor, referred to 290 K."""
    density = finite(inoise_density, "input noise")
    source_ohm = finite(source_ohm, "source resistance")
    if density <= 0 or source_ohm <= 0:
        raise MeasurementError("input noise and source resistance must be positive")
    return 1.0 + density ** 2 / (4.0 * BOLTZMANN * T0 * source_ohm)


def noise_figure_db(inoise_density, source_ohm):
    return db10(noise_factor(inoise_density, source_ohm))


def step_errors(gains_db):
    """Deviation of each step from 3 dB; gains in code order 0 (lowest) to 7 (highest)."""
    gains = [finite(g, f"gain of code {code}") for code, g in enumerate(gains_db)]
    if len(gains) != 8:
        raise MeasurementError(f"eight gain codes expected, got {len(gains)}")
    errors = []
    for code in range(1, 8):
        step = gains[code] - gains[code - 1]
        if step <= 0:
            raise MeasurementError(f"gain falls from code {code - 1} to code {code}")
        errors.append(step - 3.0)
    return errors


def worst_abs(values, name="values"):
    values = [finite(v, name) for v in values]
    if not values:
        raise MeasurementError(f"{name}: nothing measured")
    return max(values, key=abs)


def ladder_errors(gains_db):
    """Deviation of each code's gain from the top code's minus 3 dB per step."""
    gains = [finite(g, f"gain of code {code}") for code, g in enumerate(gains_db)]
    if len(gains) != 8:
        raise MeasurementError(f"eight gain codes expected, got {len(gains)}")
    top = gains[7]
    return [gains[code] - (top - 3.0 * (7 - code)) for code in range(8)]


def absolute_errors(gains_db):
    """Deviation of each code's gain from its nominal +9, +6 ... -12 dB."""
    gains = [finite(g, f"gain of code {code}") for code, g in enumerate(gains_db)]
    if len(gains) != 8:
        raise MeasurementError(f"eight gain codes expected, got {len(gains)}")
    return [gains[code] - (9.0 - 3.0 * (7 - code)) for code in range(8)]


def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees of a loop gain T(f) (complex), at its first
    unity crossing from above. Returns (margin, unity frequency)."""
    if len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise MeasurementError("loop gain: frequencies and values do not match")
    magnitudes = [abs(finite_complex(t, "loop gain")) for t in loop_gain]
    if magnitudes[0] <= 1.0:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    for index in range(1, len(frequencies)):
        if magnitudes[index] <= 1.0:
            f0, f1 = frequencies[index - 1], frequencies[index]
            m0, m1 = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = m0 / (m0 - m1)
            unity = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            p0 = cmath.phase(loop_gain[index - 1])
            p1 = cmath.phase(loop_gain[index])
            step = math.remainder(p1 - p0, 2 * math.pi)
            phase = p0 + share * step
            margin = 180.0 + math.degrees(math.remainder(phase, 2 * math.pi))
            if margin > 180.0:
                margin -= 360.0
            return margin, unity
    raise MeasurementError("loop gain never falls to unity")


def positive_loop_margins(frequencies, loop_gain, dc_phase_limit=5.0):
    """Margins of a loop whose feedback is positive at DC, such as a
    constant-gm core. loop_gain is its return ratio L(f), positive at the
    lowest frequency. The gain margin is the smallest -20 log |L| wherever
    L crosses the positive real axis, the lowest frequency included, so a
    loop gain that climbs back towards 1 in phase is caught as well as one
    near 1 at DC. Returns (dc loop gain, gain margin in dB, peak |L|,
    frequency of the peak)."""
    if len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise MeasurementError("loop gain: frequencies and values do not match")
    values = [finite_complex(value, "loop gain") for value in loop_gain]
    first = values[0]
    if first.real <= 0 or abs(math.degrees(cmath.phase(first))) > dc_phase_limit:
        raise MeasurementError(
            f"loop gain at {frequencies[0]:g} Hz is {first:.4g}, not positive feedback at dc")
    crossings = [abs(first)]
    for before, after in zip(values, values[1:]):
        if before.imag == 0 or (after.imag != 0 and (before.imag > 0) == (after.imag > 0)):
            continue
        share = before.imag / (before.imag - after.imag)
        point = before + share * (after - before)
        if point.real > 0:
            crossings.append(abs(point))
    peak = max(range(len(values)), key=lambda index: abs(values[index]))
    margin = min(-db20(crossing) if crossing else math.inf for crossing in crossings)
    return abs(first), margin, abs(values[peak]), frequencies[peak]


def channel_current(gm, gmbs, gds, source, drain):
    """Small-signal drain current of a MOS whose gate and body are at AC
    ground, from its conductances and the complex source and drain voltages."""
    for value, name in ((gm, "gm"), (gmbs, "gmbs"), (gds, "gds")):
        if finite(value, name) < 0:
            raise MeasurementError(f"{name} is negative: {value!r}")
    source = finite_complex(source, "source voltage")
    drain = finite_complex(drain, "drain voltage")
    return -(gm + gmbs) * source + gds * (drain - source)


def finite_complex(value, name):
    if not isinstance(value, complex):
        value = complex(finite(value, name))
    if any(math.isnan(part) or math.isinf(part) for part in (value.real, value.imag)):
        raise MeasurementError(f"{name}: not finite: {value!r}")
    return value


def tone_amplitude(times, values, frequency, start, stop):
    """Amplitude of the component at frequency over [start, stop], by
    trapezoidal projection on sine and cosine over whole periods."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasurementError("tone: times and values do not match")
    period = 1.0 / frequency
    cycles = math.floor((stop - start) / period + 1e-9)
    if cycles < 1:
        raise MeasurementError("tone: window shorter than one period")
    stop = start + cycles * period
    if times[0] > start or times[-1] < stop:
        raise MeasurementError("tone: window outside the waveform")
    window = [(t, finite(v, "waveform")) for t, v in zip(times, values) if start < t < stop]
    window = [(start, interpolate(times, values, start))] + window + [(stop, interpolate(times, values, stop))]
    in_phase = quadrature = 0.0
    for (t0, v0), (t1, v1) in zip(window, window[1:]):
        width = t1 - t0
        in_phase += 0.5 * width * (v0 * math.cos(2 * math.pi * frequency * t0)
                                   + v1 * math.cos(2 * math.pi * frequency * t1))
        quadrature += 0.5 * width * (v0 * math.sin(2 * math.pi * frequency * t0)
                                     + v1 * math.sin(2 * math.pi * frequency * t1))
    span = stop - start
    return 2.0 * math.hypot(in_phase, quadrature) / span


def interpolate(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = finite(values[index - 1], "waveform"), finite(values[index], "waveform")
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise MeasurementError("tone: window outside the waveform")
