"""Figures of the testbenches, from the tables that their decks write.

Run in the deck's run folder as `python3 -m bukas.post BENCH`; prints
"name = number" lines and exits non-zero when a table is missing or bad.
"""
import os
import sys

from . import rf, spice
from .rf import MeasurementError

GAIN_CODES = range(8)
CARRIER = 2.44e9


def table(folder, name, complex_names=()):
    return spice.read_table(os.path.join(folder, name), complex_names)


def single(columns, name, path):
    values = columns.get(name)
    if not values:
        raise MeasurementError(f"{path}: no {name}")
    return values[0]


def steps(folder):
    figures = {}
    gains = []
    offsets = []
    for code in GAIN_CODES:
        _, sp = table(folder, f"steps_{code}.txt", ["s_2_1"])
        gains.append(rf.db20(single(sp, "s_2_1", f"steps_{code}.txt")))
        _, dc = table(folder, f"steps_dc_{code}.txt")
        offset = rf.finite(single(dc, "offset", f"steps_dc_{code}.txt"), "V(b) - vrb")
        offsets.append(offset)
        figures[f"gain_code{code}_db"] = gains[-1]
        figures[f"offset_code{code}_mv"] = 1e3 * offset
        figures[f"im5_code{code}_ma"] = 1e3 * rf.finite(single(dc, "im5", f"steps_dc_{code}.txt"), "I(M5)")
        if code == 7:
            branches = rf.finite(single(dc, "ibranches", "steps_dc_7.txt"), "branch current")
            diode = rf.finite(single(dc, "idiode", "steps_dc_7.txt"), "input current")
            if diode == 0:
                raise MeasurementError("no input current at the top code")
            figures["copy_ratio_top"] = branches / diode
    errors = rf.step_errors(gains)
    for index, error in enumerate(errors, start=1):
        figures[f"step{index}_error_db"] = error
    figures["step_error_max_db"] = abs(rf.worst_abs(errors, "step errors"))
    figures["offset_max_mv"] = abs(1e3 * rf.worst_abs(offsets, "offsets"))
    return figures


def array(folder):
    figures = {}
    levels = []
    offsets = []
    for code in GAIN_CODES:
        name = f"array_{code}.txt"
        _, ac = table(folder, name, ["isignal"])
        levels.append(rf.db20(single(ac, "isignal", name)))
        name = f"array_dc_{code}.txt"
        _, dc = table(folder, name)
        offsets.append(rf.finite(single(dc, "offset", name), "V(b) - vrb"))
        figures[f"signal_code{code}_dbua"] = levels[-1] + 120.0
    errors = rf.step_errors(levels)
    for index, error in enumerate(errors, start=1):
        figures[f"step{index}_error_db"] = error
    figures["step_error_max_db"] = abs(rf.worst_abs(errors, "step errors"))
    figures["offset_max_mv"] = abs(1e3 * rf.worst_abs(offsets, "offsets"))
    return figures


def sparam(folder):
    figures = {}
    s11 = []
    for code in GAIN_CODES:
        _, sp = table(folder, f"sparam_{code}.txt", ["s_1_1", "s_2_1", "s_2_2"])
        s11.append(rf.db20(single(sp, "s_1_1", f"sparam_{code}.txt")))
        figures[f"s11_code{code}_db"] = s11[-1]
        figures[f"s21_code{code}_db"] = rf.db20(single(sp, "s_2_1", f"sparam_{code}.txt"))
        figures[f"s22_code{code}_db"] = rf.db20(single(sp, "s_2_2", f"sparam_{code}.txt"))
    figures["s11_spread_db"] = max(s11) - min(s11)
    return figures


def servo(folder):
    figures = {}
    margins = []
    for code in (0, 7):
        frequencies, columns = table(folder, f"servo_{code}.txt", ["v(bf)", "v(sense)"])
        loop = []
        for returned, injected in zip(columns["v(bf)"], columns["v(sense)"]):
            if injected == 0:
                raise MeasurementError(f"servo_{code}.txt: no signal at the servo input")
            loop.append(-returned / injected)
        margin, unity = rf.phase_margin(frequencies, loop)
        figures[f"phase_margin_code{code}_deg"] = margin
        figures[f"unity_gain_code{code}_hz"] = unity
        figures[f"dc_loop_gain_code{code}_db"] = rf.db20(loop[0])
        margins.append(margin)
    figures["phase_margin_deg"] = min(margins)
    return figures


def settled_mean(times, values, start, stop):
    window = [(t, rf.finite(v, "waveform")) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    area = sum(0.5 * (t1 - t0) * (v0 + v1) for (t0, v0), (t1, v1) in zip(window, window[1:]))
    return area / (window[-1][0] - window[0][0])


def supply(folder):
    times, columns = table(folder, "supply.txt")
    if "idd" not in columns:
        raise MeasurementError("supply.txt: no idd")
    stop = times[-1]
    late = settled_mean(times, columns["idd"], stop - 2e-6, stop)
    early = settled_mean(times, columns["idd"], stop - 4e-6, stop - 2e-6)
    if abs(late - early) > 0.01 * abs(late):
        raise MeasurementError(
            f"supply current has not settled: {1e3 * early:.3f} mA then {1e3 * late:.3f} mA")
    return {"idd_ma": 1e3 * late}


STARTUP_CASES = [(0, "1u"), (8, "1u"), (15, "1u"), (0, "1m"), (8, "1m"), (15, "1m")]


def startup(folder):
    figures = {}
    for code, ramp in STARTUP_CASES:
        times, columns = table(folder, f"startup_{code}_{ramp}.txt")
        if "iref" not in columns:
            raise MeasurementError(f"startup_{code}_{ramp}.txt: no iref")
        stop = times[-1]
        figures[f"iref_code{code}_{ramp}_ua"] = 1e6 * settled_mean(
            times, columns["iref"], 0.95 * stop, stop)
    figures["iref_ua"] = min(figures.values())
    return figures


def code_segments(times, pins, level):
    """Spans of constant thermometer code, as (code, start, stop)."""
    segments = []
    for index, t in enumerate(times):
        code = sum(1 for pin in pins if pin[index] > level)
        if segments and segments[-1][0] == code:
            segments[-1][2] = t
        else:
            segments.append([code, t, t])
    return [tuple(segment) for segment in segments]


def tran(folder, window=40e-9):
    times, columns = table(folder, "tran.txt")
    names = ["v(emf)", "v(rfout)", "v(supply)"] + [f"v(gain{bit})" for bit in range(7)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"tran.txt: no {', '.join(missing)}")
    level = 0.5 * max(columns["v(supply)"])
    pins = [columns[f"v(gain{bit})"] for bit in range(7)]
    gains = {}
    for code, start, stop in code_segments(times, pins, level):
        if stop - start < 2 * window:
            continue
        emf = rf.tone_amplitude(times, columns["v(emf)"], CARRIER, stop - window, stop)
        if emf < 1e-6:
            continue
        out = rf.tone_amplitude(times, columns["v(rfout)"], CARRIER, stop - window, stop)
        gains[code] = rf.db20(2 * out / emf)
    missing = [code for code in GAIN_CODES if code not in gains]
    if missing:
        raise MeasurementError(f"tran: no settled window for gain codes {missing}")
    ordered = [gains[code] for code in GAIN_CODES]
    figures = {f"gain_code{code}_db": gains[code] for code in GAIN_CODES}
    figures["gain_error_max_db"] = abs(rf.worst_abs(rf.absolute_errors(ordered)))
    figures["ladder_error_max_db"] = abs(rf.worst_abs(rf.ladder_errors(ordered)))
    return figures


def compression_point(input_dbm, output_dbm, drop_db=1.0):
    """Output power at which the gain has fallen drop_db below its value
    at the lowest input, by linear interpolation between levels."""
    if len(input_dbm) != len(output_dbm) or len(input_dbm) < 2:
        raise MeasurementError("compression: levels do not match")
    gains = [out - level for level, out in zip(input_dbm, output_dbm)]
    small_signal = gains[0]
    for index in range(1, len(gains)):
        if gains[index] <= small_signal - drop_db:
            g0, g1 = gains[index - 1], gains[index]
            share = (g0 - (small_signal - drop_db)) / (g0 - g1)
            level = input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1])
            return level + small_signal - drop_db, small_signal
    raise MeasurementError(f"no {drop_db:g} dB compression up to {input_dbm[-1]:.1f} dBm input")


def p1db(folder, settle=4e-9):
    _, slot_columns = table(folder, "slot.txt")
    slot = rf.finite(single(slot_columns, "slot", "slot.txt"), "slot")
    times, columns = table(folder, "p1db.txt")
    if "v(emf)" not in columns or "v(rfout)" not in columns:
        raise MeasurementError("p1db.txt: no v(emf) or v(rfout)")
    inputs, outputs = [], []
    start = 0.0
    while start + slot <= times[-1] * (1 + 1e-9):
        emf = rf.tone_amplitude(times, columns["v(emf)"], CARRIER, start + settle, start + slot)
        out = rf.tone_amplitude(times, columns["v(rfout)"], CARRIER, start + settle, start + slot)
        # available power of the source, and power into the 50 ohm load
        inputs.append(rf.db10(emf ** 2 / (8 * 50) / 1e-3))
        outputs.append(rf.db10(out ** 2 / (2 * 50) / 1e-3))
        start += slot
    op1db, small_signal = compression_point(inputs, outputs)
    return {"op1db_dbm": op1db, "small_signal_gain_db": small_signal, "levels": float(len(inputs))}


BENCHES = {"steps": steps, "array": array, "sparam": sparam, "servo": servo, "supply": supply,
           "startup": startup, "tran": tran, "p1db": p1db}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m bukas.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
