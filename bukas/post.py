"""Figures of the testbenches, from the tables that their decks write.

Run in the deck's run folder as `python3 -m bukas.post BENCH`; prints
"name = number" lines and exits non-zero when a table is missing or bad.
"""
import math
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
        offset = rf.finite(single(dc, "offset", f"steps_dc_{code}.txt"), "V(b) - vrs")
        offsets.append(offset)
        figures[f"gain_code{code}_db"] = gains[-1]
        figures[f"offset_code{code}_mv"] = 1e3 * offset
        figures[f"im5_code{code}_ma"] = 1e3 * rf.finite(single(dc, "im5", f"steps_dc_{code}.txt"), "I(M5)")
    errors = rf.step_errors(gains)
    for index, error in enumerate(errors, start=1):
        figures[f"step{index}_error_db"] = error
    figures["step_error_max_db"] = abs(rf.worst_abs(errors, "step errors"))
    figures["offset_max_mv"] = abs(1e3 * rf.worst_abs(offsets, "offsets"))
    figures["copy_ratio_top"] = port_copy_ratio(folder)
    return figures


def port_copy_ratio(folder):
    """Signal current into M5 over the signal current that M2 draws from
    the array's input, at the top code and 2.44 GHz."""
    _, devices = table(folder, "steps_devices.txt")
    path = "steps_devices.txt"
    m5 = [single(devices, f"{name}5", path) for name in ("gm", "gmbs", "gds")]
    m2 = [single(devices, f"{name}2", path) for name in ("gm", "gmbs", "gds")]
    names = ["v(xdut.a)", "v(xdut.xcore.b)", "v(xdut.d)", "v(xdut.xcore.xvi.x)"]
    _, ports = table(folder, "steps_ports.txt", names)
    node_a, node_b, node_d, node_x = (single(ports, name, "steps_ports.txt") for name in names)
    into_m5 = rf.channel_current(*m5, source=node_a, drain=node_b)
    from_input = rf.channel_current(*m2, source=node_x, drain=node_d)
    if from_input == 0:
        raise MeasurementError("steps_ports.txt: no signal current at the array's input")
    return abs(into_m5) / abs(from_input)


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
        offsets.append(rf.finite(single(dc, "offset", name), "V(b) - vrs"))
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


def injected_loop_gain(voltage_run, current_run):
    """Loop gain T at a break point from two runs, as in "Striving for
    small-signal stability" (Tian et al., IEEE Circuits and Devices
    Magazine, 2001). Each run gives (V(x), I(Vbreak)), where x is the plus
    node of the break source and the test current is injected into x; the
    voltage run has the break source at 1 and the current source at 0, the
    current run the other way round. T is positive at DC in a negative
    feedback loop, and exact whatever the impedances on either side."""
    voltage_x, voltage_i = voltage_run
    current_x, current_i = current_run
    denominator = 2 * (voltage_i * current_x - voltage_x * current_i) + voltage_x + current_i
    if denominator == 0:
        raise MeasurementError("loop gain: the two injections are degenerate")
    inner = 1 - 1 / denominator
    if inner == 0:
        raise MeasurementError("loop gain: infinite")
    return -1 / inner


def broken_loop(folder, stem, node):
    """Loop gain at every frequency of a loop broken at node, from the
    voltage and the current injection runs STEM_v.txt and STEM_i.txt."""
    runs = []
    for kind in ("v", "i"):
        name = f"{stem}_{kind}.txt"
        frequencies, columns = table(folder, name, [node, "i(vbreak)"])
        if node not in columns or "i(vbreak)" not in columns:
            raise MeasurementError(f"{name}: no {node} or i(vbreak)")
        runs.append((frequencies, columns[node], columns["i(vbreak)"]))
    (frequencies, voltage_x, voltage_i), (current_frequencies, current_x, current_i) = runs
    if len(frequencies) != len(current_frequencies) or any(
            abs(a - b) > 1e-6 * abs(a) for a, b in zip(frequencies, current_frequencies)):
        raise MeasurementError(f"{stem}: the two runs have different frequencies")
    loop = [injected_loop_gain((vx, vi), (cx, ci))
            for vx, vi, cx, ci in zip(voltage_x, voltage_i, current_x, current_i)]
    return frequencies, loop


def servo(folder):
    figures = {}
    margins = []
    unities = []
    for code in (0, 7):
        frequencies, loop = broken_loop(folder, f"servo_{code}", "v(sgo)")
        margin, unity = rf.phase_margin(frequencies, loop)
        figures[f"phase_margin_code{code}_deg"] = margin
        figures[f"unity_gain_code{code}_hz"] = unity
        figures[f"dc_loop_gain_code{code}_db"] = rf.db20(loop[0])
        margins.append(margin)
        unities.append(unity)
    figures["phase_margin_deg"] = min(margins)
    figures["unity_gain_max_hz"] = max(unities)
    return figures


BIAS_TRIM_CODES = (0, 15)
BIAS_VSG_TOLERANCE = 5e-3


def bias_loop(folder):
    """Loop of the constant-gm core, broken on its gate line, at the trim
    codes of least and most current. Its feedback is positive, so the
    injected loop gain is negative at DC and its negative is measured."""
    figures = {}
    margins = []
    gains = []
    for code in BIAS_TRIM_CODES:
        # the ac runs must sit on the state that the core powers up into
        name = f"bias_loop_op_{code}.txt"
        _, columns = table(folder, name)
        held = rf.finite(single(columns, "vsg", name), "diode vsg")
        name = f"bias_loop_tran_{code}.txt"
        times, columns = table(folder, name)
        if "vsg" not in columns:
            raise MeasurementError(f"{name}: no vsg")
        stop = times[-1]
        powered = settled_mean(times, columns["vsg"], 0.8 * stop, stop)
        if abs(held - powered) > BIAS_VSG_TOLERANCE:
            raise MeasurementError(
                f"trim code {code}: the diode's vsg is {held:.4f} V at the operating point "
                f"and {powered:.4f} V after power-up")
        figures[f"vsg_code{code}_v"] = held

        frequencies, loop = broken_loop(folder, f"bias_loop_{code}", "v(pbo)")
        gain, margin, peak, at = rf.positive_loop_margins(frequencies, [-value for value in loop])
        figures[f"dc_loop_gain_code{code}"] = gain
        figures[f"gain_margin_code{code}_db"] = margin
        figures[f"loop_gain_peak_code{code}_db"] = rf.db20(peak)
        figures[f"loop_gain_peak_code{code}_hz"] = at
        margins.append(margin)
        gains.append(gain)
    figures["dc_loop_gain_max"] = max(gains)
    figures["gain_margin_db"] = min(margins)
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


RESTART_START_MAX = 0.3
RESTART_GAP_MIN = 1.0
STARTUP_CASES = [(0, "1u"), (8, "1u"), (15, "1u"), (0, "1m"), (8, "1m"), (15, "1m")]


def startup(folder):
    """Reference current after each power-up, and what the start-up device
    still passes there, as a share of the reference and as the distance of
    its gate-source voltage below its threshold."""
    figures = {}
    references, shares, margins = [], [], []
    for code, ramp in STARTUP_CASES:
        name = f"startup_{code}_{ramp}.txt"
        times, columns = table(folder, name)
        missing = [column for column in ("iref", "istart", "vgs", "vth") if column not in columns]
        if missing:
            raise MeasurementError(f"{name}: no {', '.join(missing)}")
        stop = times[-1]
        start = 0.95 * stop
        reference = settled_mean(times, columns["iref"], start, stop)
        if reference <= 0:
            raise MeasurementError(f"{name}: reference current {reference:g} A")
        # leakage of either sign counts against the reference
        kick = settled_mean(times, [abs(value) for value in columns["istart"]], start, stop)
        off = settled_mean(times, [vth - vgs for vgs, vth in zip(columns["vgs"], columns["vth"])], start, stop)
        figures[f"iref_code{code}_{ramp}_ua"] = 1e6 * reference
        figures[f"startup_code{code}_{ramp}_pct"] = 100 * kick / reference
        figures[f"ms3_below_vth_code{code}_{ramp}_v"] = off
        references.append(1e6 * reference)
        shares.append(100 * kick / reference)
        margins.append(off)
    figures["iref_ua"] = min(references)
    figures["startup_current_max_pct"] = max(shares)
    figures["ms3_below_vth_min_v"] = min(margins)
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


SETTLE_DELAY = 100e-9
SETTLE_WIDTH = 10e-9


def tone_fit(times, values, frequency, start, stop):
    """Amplitude of the tone at frequency over [start, stop], by a least-squares
    fit of offset, slope, cosine and sine to the samples. Unlike a projection
    on interpolated samples it has no error from the step size, which matters
    when two short windows are compared to a hundredth of a dB."""
    centre = 0.5 * (start + stop)
    omega = 2 * math.pi * frequency
    rows = []
    for t, v in zip(times, values):
        if start <= t <= stop:
            x = t - centre
            rows.append(([1.0, x / (stop - start), math.cos(omega * x), math.sin(omega * x)],
                         rf.finite(v, "waveform")))
    if len(rows) < 8 or (stop - start) * frequency < 1:
        raise MeasurementError(f"tone: too few samples between {start:g} s and {stop:g} s")
    size = 4
    normal = [[sum(row[i] * row[j] for row, _ in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in rows) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(normal[r][column]))
        if abs(normal[pivot][column]) < 1e-12 * len(rows):
            raise MeasurementError("tone: the fit is singular")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for r in range(column + 1, size):
            share = normal[r][column] / normal[column][column]
            for c in range(column, size):
                normal[r][c] -= share * normal[column][c]
            right[r] -= share * right[column]
    solution = [0.0] * size
    for r in reversed(range(size)):
        solution[r] = (right[r] - sum(normal[r][c] * solution[c] for c in range(r + 1, size))) / normal[r][r]
    return math.hypot(solution[2], solution[3])


def tran(folder, window=40e-9):
    times, columns = table(folder, "tran.txt")
    names = ["v(emf)", "v(rfout)", "v(supply)"] + [f"v(gain{bit})" for bit in range(7)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"tran.txt: no {', '.join(missing)}")
    level = 0.5 * max(columns["v(supply)"])
    pins = [columns[f"v(gain{bit})"] for bit in range(7)]

    def gain(start, stop, measure=rf.tone_amplitude):
        emf = measure(times, columns["v(emf)"], CARRIER, start, stop)
        if emf < 1e-6:
            return None
        out = measure(times, columns["v(rfout)"], CARRIER, start, stop)
        return rf.db20(2 * out / emf)

    gains = {}
    settle = {}
    segments = [segment for segment in code_segments(times, pins, level)
                if segment[2] - segment[1] >= 2 * window]
    for index, (code, start, stop) in enumerate(segments):
        final = gain(stop - window, stop)
        if final is None:
            continue
        gains[code] = final
        if index == 0 or segments[index - 1][0] == code:
            continue
        # gain error a fixed time after the gain pin's edge, against the end of the dwell
        centre = start + SETTLE_DELAY
        if centre + 0.5 * SETTLE_WIDTH > stop - window:
            raise MeasurementError(f"tran: the dwell at gain code {code} is too short to settle")
        early = gain(centre - 0.5 * SETTLE_WIDTH, centre + 0.5 * SETTLE_WIDTH, tone_fit)
        late = gain(stop - window, stop, tone_fit)
        if early is None or late is None:
            raise MeasurementError(f"tran: no tone {SETTLE_DELAY * 1e9:g} ns into gain code {code}")
        error = early - late
        if code not in settle or abs(error) > abs(settle[code]):
            settle[code] = error
    missing = [code for code in GAIN_CODES if code not in gains]
    if missing:
        raise MeasurementError(f"tran: no settled window for gain codes {missing}")
    entered = [code for code in GAIN_CODES if code != segments[0][0]]
    missing = [code for code in entered if code not in settle]
    if missing:
        raise MeasurementError(f"tran: no code change into gain codes {missing}")
    ordered = [gains[code] for code in GAIN_CODES]
    figures = {f"gain_code{code}_db": gains[code] for code in GAIN_CODES}
    figures["gain_error_max_db"] = abs(rf.worst_abs(rf.absolute_errors(ordered)))
    figures["ladder_error_max_db"] = abs(rf.worst_abs(rf.ladder_errors(ordered)))
    for code in sorted(settle):
        figures[f"settle_error_code{code}_db"] = settle[code]
    figures["settle_error_max_db"] = abs(rf.worst_abs(settle.values(), "settling errors"))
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


def p1db_levels(folder, settle=4e-9):
    """Available source power and output power, both in dBm, at each level
    of the p1db deck's stepped tone."""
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
    return inputs, outputs


def p1db(folder, settle=4e-9):
    inputs, outputs = p1db_levels(folder, settle)
    op1db, small_signal = compression_point(inputs, outputs)
    return {"op1db_dbm": op1db, "small_signal_gain_db": small_signal, "levels": float(len(inputs))}


RAILED_MIN = 0.1
RECOVERED = 10e-3
SETTLE_MIN = 30e-6
END_WINDOW = 1e-6


def last_change(times, values, tolerance):
    """Time of the last sample that differs from its predecessor by more than
    tolerance, or None for a flat waveform."""
    last = None
    for index in range(1, len(values)):
        if abs(values[index] - values[index - 1]) > tolerance:
            last = times[index]
    return last


def restart(folder):
    """Reference current at the end of a run that starts the core with its
    diode node at the supply and its cascode line at 0 V. The run must start
    in that state, and the figure is the mean over its last 5 percent."""
    times, columns = table(folder, "restart.txt")
    missing = [name for name in ("iref", "nb", "vcas") if name not in columns]
    if missing:
        raise MeasurementError(f"restart.txt: no {', '.join(missing)}")
    nb, vcas = rf.finite(columns["nb"][0], "nb"), rf.finite(columns["vcas"][0], "vcas")
    if vcas > RESTART_START_MAX or nb - vcas < RESTART_GAP_MIN:
        raise MeasurementError(
            f"restart.txt: the run starts with nb at {nb:.2f} V and vcas at {vcas:.2f} V, not in the stuck state")
    stop = times[-1]
    reference = settled_mean(times, columns["iref"], 0.95 * stop, stop)
    return {"restart_iref_ua": 1e6 * reference, "restart_nb_start_v": nb}


def recovery(folder):
    """Node b against vrs after a start with the servo railed, a supply step
    and a gain code change. The run must start railed and leave the loop at
    least SETTLE_MIN after its last disturbance. rail_exit_us, the first time
    that b comes within RECOVERED of vrs, is left out when it never does."""
    times, columns = table(folder, "recovery.txt")
    names = ["v(xdut.xcore.b)", "v(xdut.xcore.vrs)", "v(xdut.sg)", "v(supply)", "v(gain6)"]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"recovery.txt: no {', '.join(missing)}")
    offsets = [rf.finite(b, "v(b)") - rf.finite(vrs, "vrs")
               for b, vrs in zip(columns["v(xdut.xcore.b)"], columns["v(xdut.xcore.vrs)"])]
    if abs(offsets[0]) < RAILED_MIN:
        raise MeasurementError(
            f"recovery.txt: node b starts {1e3 * offsets[0]:.1f} mV from vrs, so the servo was not railed")

    supply = columns["v(supply)"]
    if max(supply) - min(supply) < 0.05:
        raise MeasurementError("recovery.txt: the supply does not step")
    level = 0.5 * max(supply)
    pin = columns["v(gain6)"]
    if not (any(value > level for value in pin) and any(value < level for value in pin)):
        raise MeasurementError("recovery.txt: the gain code does not change")
    events = [t for t in (last_change(times, supply, 1e-3), last_change(times, pin, 1e-3)) if t is not None]
    stop = times[-1]
    if stop - max(events) < SETTLE_MIN:
        raise MeasurementError(
            f"recovery.txt: {1e6 * (stop - max(events)):.1f} us after the last disturbance, "
            f"{1e6 * SETTLE_MIN:g} us needed")

    figures = {
        "offset_start_mv": 1e3 * offsets[0],
        "sg_start_v": columns["v(xdut.sg)"][0],
        "offset_end_mv": 1e3 * abs(settled_mean(times, offsets, stop - END_WINDOW, stop)),
        "sg_end_v": settled_mean(times, columns["v(xdut.sg)"], stop - END_WINDOW, stop),
    }
    exit_time = next((t for t, offset in zip(times, offsets) if abs(offset) < RECOVERED), None)
    if exit_time is not None:
        figures["rail_exit_us"] = 1e6 * exit_time
    return figures


HEADROOM_CODES = (0, 8, 15)
DIODE_UNITS = 191
SATURATION_MARGIN = 0.05
VTP_MARGIN = 0.1
NODE_A = (0.45, 0.75)
DIODE_VSG_MAX = 0.95
NODE_D_MIN = 0.75
IREF_MIN = 40e-6


def headroom_margins(columns, path):
    """Margins of one operating point, each one 0 or more when met, and the
    budget of the mirror diode at the worst crossings."""
    def value(name):
        return abs(rf.finite(single(columns, name, path), name))

    for name in ("iref", "iin", "vdd", "d", "a", "rd_id", "rd_vth", "rc_vgs", "rc_vth"):
        value(name)
    if value("iref") < IREF_MIN:
        raise MeasurementError(f"{path}: reference current {1e6 * value('iref'):.1f} uA, the bias is off")
    # the replica unit must carry the diode's unit current, or it is not the unit
    ratio = value("rd_id") * DIODE_UNITS / value("iin")
    if abs(ratio - 1) > 0.05:
        raise MeasurementError(f"{path}: replica unit carries {ratio:.3f} of the diode's unit current")

    margins = {}
    devices = [name[:-4] for name in columns if name.endswith("_vds")]
    if not devices:
        raise MeasurementError(f"{path}: no saturated devices")
    for device in devices:
        margins[f"sat_{device}"] = value(f"{device}_vds") - value(f"{device}_vdsat") - SATURATION_MARGIN
    margins["vtp_over_cascode"] = value("rd_vth") - (value("rc_vgs") - value("rc_vth")) - VTP_MARGIN
    margins["node_a_low"] = value("a") - NODE_A[0]
    margins["node_a_high"] = NODE_A[1] - value("a")
    budget = {
        "diode_vsg": DIODE_VSG_MAX - (value("vdd") - value("d")),
        "node_d": value("d") - NODE_D_MIN,
    }
    return margins, budget


def headroom(folder):
    figures = {}
    smallest = []
    for code in HEADROOM_CODES:
        name = f"headroom_{code}.txt"
        _, columns = table(folder, name)
        margins, budget = headroom_margins(columns, name)
        figures[f"iref_code{code}_ua"] = 1e6 * columns["iref"][0]
        figures[f"vsg_md_code{code}_v"] = columns["vdd"][0] - columns["d"][0]
        figures[f"node_d_code{code}_v"] = columns["d"][0]
        figures[f"node_a_code{code}_v"] = columns["a"][0]
        for key, margin in {**margins, **budget}.items():
            figures[f"{key}_margin_code{code}_v"] = margin
        figures[f"margin_min_code{code}_v"] = min(margins.values())
        figures[f"mirror_budget_code{code}_v"] = min(budget.values())
        smallest.append(min(margins.values()))
    figures["headroom_margin_min_v"] = min(smallest)
    return figures


TRIM_CODES = range(16)
TRIM_BITS = 4


def reference(folder):
    """Reference current of the constant-gm core at each trim code, top gain
    code, and its smallest rise from one code to the next."""
    currents = []
    for code in TRIM_CODES:
        name = f"reference_{code}.txt"
        _, columns = table(folder, name)
        supply = rf.finite(single(columns, "vsupply", name), "supply")
        for bit in range(TRIM_BITS):
            pin = rf.finite(single(columns, f"pin{bit}", name), f"trim{bit}")
            if (pin > 0.5 * supply) != bool(code >> bit & 1):
                raise MeasurementError(f"{name}: trim{bit} at {pin:.3f} V does not give code {code}")
        current = rf.finite(single(columns, "iref", name), "reference current")
        # a failed operating point can leave the core off, which must never pass
        if current < IREF_MIN:
            raise MeasurementError(f"{name}: reference current {1e6 * current:.2f} uA, the bias is off")
        currents.append(current)
    figures = {f"iref_code{code}_ua": 1e6 * current for code, current in zip(TRIM_CODES, currents)}
    rises = [100 * (upper - lower) / lower for lower, upper in zip(currents, currents[1:])]
    for code, rise in enumerate(rises):
        figures[f"iref_rise_code{code}_pct"] = rise
    figures["iref_rise_min_pct"] = min(rises)
    figures["iref_span"] = currents[-1] / currents[0]
    return figures


BENCHES = {"bias_loop": bias_loop, "steps": steps, "array": array, "sparam": sparam, "servo": servo, "supply": supply,
           "startup": startup, "tran": tran, "p1db": p1db, "headroom": headroom,
           "reference": reference, "recovery": recovery, "restart": restart}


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
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
