"""Production trim of the top-step gain, and the figures taken at the
trimmed code.

The code is searched once per die at 27 C and 1.8 V, as on the tester,
and then frozen; the figures are taken with that code at the corner's
own temperature and supply.
"""
import math
import os
import sys

from . import rf, spice
from .rf import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The frozen code's gain falls by up to 0.8 dB at the hot corners at 1.7 V
# and rises by up to 0.3 dB at ff, 0 C, 1.9 V between 27 C, 1.8 V and the
# corners, so the production target sits near the middle of that span in
# the 8.5 to 9.5 dB window.
TARGET_DB = 9.20
MID_TRIM = 8
TRIM_CODES = range(16)
GAIN_CODES = range(8)
TOP_CODE = 7
F0 = 2.44e9
BAND = (2.40e9, 2.4835e9, 9)
STABILITY = (0.1e9, 10e9, 20)
PRODUCTION = (27.0, 1.8)
DRIFT_CODES = (0, 8, 15)
SOURCE_OHM = 50.0


def choose_code(gains):
    """The trim code whose top-step gain is nearest TARGET_DB. gains maps
    every trim code to a gain in dB; the gain must rise with the code."""
    missing = [code for code in TRIM_CODES if code not in gains]
    if missing:
        raise MeasurementError(f"no top-step gain for trim codes {missing}")
    values = {code: rf.finite(gains[code], f"gain at trim code {code}") for code in TRIM_CODES}
    for code in list(TRIM_CODES)[1:]:
        if values[code] <= values[code - 1]:
            raise MeasurementError(
                f"gain falls as the trim code rises: {values[code - 1]:.3f} dB at code {code - 1}, "
                f"{values[code]:.3f} dB at code {code}")
    return min(TRIM_CODES, key=lambda code: (abs(values[code] - TARGET_DB), code))


def drift_figures(production, here, code):
    """Gain at the corner minus the gain at 27 C and 1.8 V, at the frozen
    code and at trim codes 0, 8 and 15; both map trim codes to dB.
    gain_drift_db is the drift of largest magnitude among those codes, and
    gain_rise_min_db the smallest rise of the corner's gain from one code
    to the next."""
    codes = sorted({code, *DRIFT_CODES})
    drifts = {}
    for each in codes:
        for name, gains in (("production", production), ("corner", here)):
            if each not in gains:
                raise MeasurementError(f"no {name} top-step gain for trim code {each}")
        drifts[each] = (rf.finite(here[each], f"gain at trim code {each}")
                        - rf.finite(production[each], f"production gain at trim code {each}"))
    missing = [each for each in TRIM_CODES if each not in here]
    if missing:
        raise MeasurementError(f"no top-step gain at the corner for trim codes {missing}")
    rises = [rf.finite(here[each], f"gain at trim code {each}") - here[each - 1]
             for each in list(TRIM_CODES)[1:]]
    figures = {f"gain_drift_code{each}_db": drifts[each] for each in DRIFT_CODES}
    figures["gain_drift_db"] = rf.worst_abs([drifts[each] for each in codes], "gain drifts")
    figures["gain_rise_min_db"] = min(rises)
    return figures


def step_figures(*curves):
    """Largest and smallest rise of the top-step gain from one trim code to
    the next, over every curve given; each maps all 16 trim codes to dB."""
    steps = []
    for gains in curves:
        missing = [code for code in TRIM_CODES if code not in gains]
        if missing:
            raise MeasurementError(f"no top-step gain for trim codes {missing}")
        values = [rf.finite(gains[code], f"gain at trim code {code}") for code in TRIM_CODES]
        steps += [high - low for low, high in zip(values, values[1:])]
    if not steps:
        raise MeasurementError("no gain curve to take the trim steps from")
    return {"trim_step_max_db": max(steps), "trim_step_min_db": min(steps)}


def pin_levels(prefix, count, ones, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if bit in ones else 0}" for bit in range(count)]


def set_point(temp, vdd, gain_code, trim_code):
    """Control lines that set temperature, supply and both codes."""
    lines = [f"option temp = {temp}", f"alter vsupply dc = {vdd}"]
    lines += pin_levels("gain", 7, set(range(gain_code)), vdd)
    lines += pin_levels("trim", 4, {bit for bit in range(4) if trim_code >> bit & 1}, vdd)
    return lines


def deck(title, circuit, control):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in
              ("spice/coil.spice", "spice/bukas.spice", "benches/pins.spice")]
    lines += circuit
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def two_port():
    return [f".include {os.path.join(ROOT, 'benches/ports.spice')}"]


def noise_fixture(dut):
    """Noiseless 50 ohm source and load around dut, which joins rfin and rfout."""
    return [
        "Vsource source 0 dc 0 ac 1",
        f"Rsource source rfin {SOURCE_OHM} noisy=0",
        "Cpadin rfin 0 100f",
        *dut,
        "Cpadout rfout 0 100f",
        f"Rload rfout 0 {SOURCE_OHM} noisy=0",
    ]


def amplifier():
    return ["Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6 "
            "trim0 trim1 trim2 trim3 vdd 0 bukas"]


def noise_figure(folder, name, circuit, control):
    """Run a noise deck whose control ends in a noise analysis at F0 and
    return the noise figure in dB, referred to 290 K."""
    control = control + [
        f"noise v(rfout) vsource lin 1 {F0} {F0}",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
    ]
    spice.run(deck("bukas noise", circuit, control), folder, name)
    _, columns = spice.read_table(os.path.join(folder, "noise.txt"))
    if "inoise_spectrum" not in columns or len(columns["inoise_spectrum"]) != 1:
        raise MeasurementError("noise run gave no input noise at the carrier")
    return rf.noise_figure_db(columns["inoise_spectrum"][0], SOURCE_OHM)


def top_gains(folder, temp, vdd, trim_codes, name="top"):
    control = []
    for code in trim_codes:
        control += set_point(temp, vdd, TOP_CODE, code)
        control += [f"sp lin 1 {F0} {F0}", f"wrdata {name}_{code}.txt s_2_1"]
    spice.run(deck("bukas top-step gain", two_port(), control), folder, f"{name}_{temp:g}_{vdd:g}")
    return read_top_gains(folder, trim_codes, name)


def read_top_gains(folder, trim_codes, name="top"):
    """Top-step gains in dB that top_gains left in folder, by trim code."""
    gains = {}
    for code in trim_codes:
        _, columns = spice.read_table(os.path.join(folder, f"{name}_{code}.txt"), ["s_2_1"])
        gains[code] = rf.db20(columns["s_2_1"][0])
    return gains


def trimmed_figures(folder, temp, vdd, trim_code):
    control = []
    for code in GAIN_CODES:
        control += set_point(temp, vdd, code, trim_code)
        control += [f"sp lin {BAND[2]} {BAND[0]} {BAND[1]}",
                    f"wrdata band_{code}.txt s_1_1 s_2_2",
                    f"sp dec {STABILITY[2]} {STABILITY[0]} {STABILITY[1]}",
                    f"wrdata wide_{code}.txt s_1_1 s_1_2 s_2_1 s_2_2"]
    spice.run(deck("bukas trimmed s-parameters", two_port(), control), folder, "trimmed")
    s11, s22, k_values, deltas = [], [], [], []
    for code in GAIN_CODES:
        _, band = spice.read_table(os.path.join(folder, f"band_{code}.txt"), ["s_1_1", "s_2_2"])
        s11 += [rf.db20(value) for value in band["s_1_1"]]
        s22 += [rf.db20(value) for value in band["s_2_2"]]
        _, wide = spice.read_table(os.path.join(folder, f"wide_{code}.txt"),
                                   ["s_1_1", "s_1_2", "s_2_1", "s_2_2"])
        for values in zip(wide["s_1_1"], wide["s_1_2"], wide["s_2_1"], wide["s_2_2"]):
            k, delta = rf.rollett(*values)
            k_values.append(k)
            deltas.append(delta)
    figures = {
        "s11_max_db": max(s11),
        "s22_max_db": max(s22),
        "k_min": min(k_values),
        "delta_max": max(deltas),
    }
    figures["nf_top_db"] = noise_figure(
        folder, "noise", noise_fixture(amplifier()), set_point(temp, vdd, TOP_CODE, trim_code))
    return figures


def corner_conditions():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP and SIGNOFF_VDD must give the corner")


def procedure(folder):
    temp, vdd = corner_conditions()
    production = top_gains(folder, *PRODUCTION, TRIM_CODES, "production")
    code = choose_code(production)
    here = top_gains(folder, temp, vdd, TRIM_CODES)
    figures = {
        "production_gain_before_db": production[MID_TRIM],
        "trim_code": code,
        "production_gain_after_db": production[code],
        "gain_before_db": here[MID_TRIM],
        "gain_after_db": here[code],
    }
    figures.update({f"gain_code{each}_db": here[each] for each in DRIFT_CODES})
    figures.update(drift_figures(production, here, code))
    figures.update(step_figures(production, here))
    figures.update(trimmed_figures(folder, temp, vdd, code))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "trim")
    try:
        figures = procedure(folder)
    except MeasurementError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
