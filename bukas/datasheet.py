"""Plots and the characteristics table of doc/datasheet.rst.

    python3 -m bukas.datasheet plots RUNS DOC   draw the PNG files into DOC
    python3 -m bukas.datasheet table SPEC       print the table as reStructuredText

RUNS holds the --out folders of `signoff sim signoff/bukas.toml trim` at
the corners below (RUNS/trim), of the p1db bench at tt (RUNS/p1db) and of
`signoff sim doc/datasheet.toml model` at each process and temperature
of the model's plot (RUNS/model).
SPEC is the spec folder of any signoff sim or run.
"""
import csv
import os
import re
import sys
import tomllib

from . import post, rf, spice, trim
from .rf import MeasurementError

ROOT = trim.ROOT
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TYPICAL = "tt"
SWEEP = (1e9, 4e9, 301)
MATCH_BAND = (2.0e9, 3.0e9)
AGREEMENT_DB = 0.01
SIZE = (5.0, 3.2)
DPI = 90
LARGEST_PNG = 150_000
# the model's trimmed gain against temperature: one corner of
# doc/datasheet.toml for each process, all at 1.8 V
PROCESSES = {"tt": "tt", "ss": "ss_nominal", "ff": "ff_nominal", "sf": "sf_nominal", "fs": "fs_nominal"}
TEMPERATURES = (-40, -10, 27, 60, 105)
MODEL_VDD = 1.8
FIGURE_LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def trim_folder(runs, corner):
    """The trim bench's run folder at corner, with the models and cells that
    it simulated."""
    folder = os.path.join(runs, "trim", "spec", "trim", corner)
    for name in ("header.spice", "cells.spice", "command.log"):
        if not os.path.exists(os.path.join(folder, name)):
            raise MeasurementError(f"{folder}: no {name}; run the trim bench at {corner} first")
    return folder


def use_models_of(runs, folder):
    """Point trim.deck at a run folder's models and cells. ngspice also gets
    signoff's start-up file, whose ngbehavior=hsa moves the gain by about
    0.13 dB in the kit's models."""
    start_up = os.path.abspath(os.path.join(runs, "trim", "spice"))
    if not os.path.exists(os.path.join(start_up, ".spiceinit")):
        raise MeasurementError(f"{start_up}: no .spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = start_up
    os.environ["SIGNOFF_HEADER"] = os.path.join(os.path.abspath(folder), "header.spice")
    os.environ["SIGNOFF_NETLIST"] = os.path.join(os.path.abspath(folder), "cells.spice")


def read_figures(path):
    """The "name = number" lines of a bench's log, as a dict."""
    if not os.path.exists(path):
        raise MeasurementError(f"missing log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = rf.finite(match.group(2), f"{path}: {match.group(1)}")
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise MeasurementError(f"{where}: no figure {name}")
    return figures[name]


def agree(ours, theirs, what):
    """Fail unless a deck of this script reproduces a bench's own figure."""
    if abs(rf.finite(ours, what) - rf.finite(theirs, what)) > AGREEMENT_DB:
        raise MeasurementError(f"{what}: {ours:.3f} here against {theirs:.3f} from the bench")


def nearest(values, target):
    return min(range(len(values)), key=lambda index: abs(values[index] - target))


# simulations

def sweep(runs, work):
    """S-parameters of every gain code over SWEEP at the production point
    and the mid trim code: frequencies and, by code, s11, s21 and s22."""
    folder = trim_folder(runs, TYPICAL)
    use_models_of(runs, folder)
    start, stop, points = SWEEP
    control = []
    for code in trim.GAIN_CODES:
        control += trim.set_point(*trim.PRODUCTION, code, trim.MID_TRIM)
        control += [f"sp lin {points} {start} {stop}", f"wrdata sweep_{code}.txt s_1_1 s_2_1 s_2_2"]
    spice.run(trim.deck("bukas gain and match sweep", trim.two_port(), control), work, "sweep")
    frequencies, curves = None, {}
    for code in trim.GAIN_CODES:
        scale, columns = spice.read_table(os.path.join(work, f"sweep_{code}.txt"), ["s_1_1", "s_2_1", "s_2_2"])
        if len(scale) != points:
            raise MeasurementError(f"sweep_{code}.txt: {len(scale)} points, {points} expected")
        frequencies = scale
        curves[code] = {name: [rf.db20(value) for value in columns[name]]
                        for name in ("s_1_1", "s_2_1", "s_2_2")}
    top = curves[trim.TOP_CODE]["s_2_1"][nearest(frequencies, trim.F0)]
    agree(top, trim.read_top_gains(folder, [trim.MID_TRIM])[trim.MID_TRIM], "top-step gain at trim code 8, tt")
    return frequencies, curves


def noise_figures(runs, work):
    """Noise figure of the top step at every trim code, tt."""
    folder = trim_folder(runs, TYPICAL)
    use_models_of(runs, folder)
    figures = {}
    for code in trim.TRIM_CODES:
        figures[code] = trim.noise_figure(work, f"noise_{code}", trim.noise_fixture(trim.amplifier()),
                                          trim.set_point(*trim.PRODUCTION, trim.TOP_CODE, code))
    bench = read_figures(os.path.join(folder, "command.log"))
    chosen = int(figure(bench, "trim_code", folder))
    agree(figures[chosen], figure(bench, "nf_top_db", folder), f"noise figure at trim code {chosen}, tt")
    return figures


def trim_curves(runs):
    """Top-step gain at every trim code at each corner's own temperature and
    supply, and the code that the production trim freezes there."""
    curves = {}
    for corner in CORNERS:
        folder = trim_folder(runs, corner)
        gains = trim.read_top_gains(folder, trim.TRIM_CODES)
        code = trim.choose_code(trim.read_top_gains(folder, trim.TRIM_CODES, "production"))
        bench = read_figures(os.path.join(folder, "command.log"))
        agree(gains[code], figure(bench, "gain_after_db", folder), f"trimmed gain at {corner}")
        curves[corner] = (gains, code)
    return curves


def compression(runs):
    folder = os.path.join(runs, "p1db", "spec", "p1db", TYPICAL)
    inputs, outputs = post.p1db_levels(folder)
    op1db, small_signal = post.compression_point(inputs, outputs)
    bench = read_figures(os.path.join(folder, "post.log"))
    agree(op1db, figure(bench, "op1db_dbm", folder), "output 1 dB compression, tt")
    return inputs, outputs, op1db, small_signal


def model_folder(runs, corner, temp, vdd=MODEL_VDD):
    """The model bench's run folder at corner, moved to temp and vdd by
    signoff's --at."""
    folder = os.path.join(runs, "model", "spec", "model", f"{corner}_temp_{float(temp):.1f}_vdd_{vdd:g}")
    if not os.path.exists(os.path.join(folder, "command.log")):
        raise MeasurementError(f"{folder}: no command.log; run the model bench at {corner}, {temp:g} C first")
    return folder


def model_temperature(runs):
    """By process, the trimmed top-step gain at each temperature, on the
    model and on the transistors, each at its own frozen trim code."""
    curves = {}
    for process, corner in PROCESSES.items():
        model, transistors, codes = [], [], set()
        for temp in TEMPERATURES:
            folder = model_folder(runs, corner, temp)
            bench = read_figures(os.path.join(folder, "command.log"))
            model.append(figure(bench, "gain_after_db", folder))
            transistors.append(figure(bench, "gain_after_transistors_db", folder))
            codes.add(int(figure(bench, "trim_code", folder)))
        if len(codes) != 1:
            raise MeasurementError(f"{process}: the model froze trim codes {sorted(codes)} at 27 C, one expected")
        curves[process] = (model, transistors, codes.pop())
    return curves


# plots

def new_figure(panels=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "legend.fontsize": 7, "lines.linewidth": 1.0})
    figure, axes = plt.subplots(1, panels, figsize=SIZE, sharey=panels > 1)
    return figure, axes


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LARGEST_PNG:
        raise MeasurementError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote {path} ({size // 1000} kB)")


def gain_label(code):
    return f"{9 - 3 * (trim.TOP_CODE - code):+d} dB"


def gain_plot(runs, work, doc):
    frequencies, curves = sweep(runs, os.path.join(work, "sweep"))
    gigahertz = [value / 1e9 for value in frequencies]
    figure, axes = new_figure()
    for code in reversed(trim.GAIN_CODES):
        axes.plot(gigahertz, curves[code]["s_2_1"], label=gain_label(code))
    axes.axvline(trim.F0 / 1e9, color="0.6", linewidth=0.6)
    axes.set_xlim(gigahertz[0], gigahertz[-1])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.grid(alpha=0.3)
    axes.legend(ncol=2, loc="lower right", frameon=False)
    save(figure, os.path.join(doc, "datasheet_gain.png"))

    band = [index for index, value in enumerate(frequencies) if MATCH_BAND[0] <= value <= MATCH_BAND[1]]
    figure, (left, right) = new_figure(2)
    for axes, name, title in ((left, "s_1_1", "S11"), (right, "s_2_2", "S22")):
        for code in trim.GAIN_CODES:
            axes.plot([gigahertz[index] for index in band], [curves[code][name][index] for index in band],
                      color=f"C{code}")
        axes.axvspan(trim.BAND[0] / 1e9, trim.BAND[1] / 1e9, color="0.85")
        axes.axhline(-10, color="0.4", linewidth=0.6, linestyle="--")
        axes.set_title(f"{title}, eight gain codes")
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3)
    left.set_ylabel("return loss (dB)")
    save(figure, os.path.join(doc, "datasheet_match.png"))


def trim_plot(runs, work, doc):
    curves = trim_curves(runs)
    figure, axes = new_figure()
    axes.axhspan(8.5, 9.5, color="0.9")
    for index, corner in enumerate(CORNERS):
        gains, code = curves[corner]
        axes.plot(list(trim.TRIM_CODES), [gains[each] for each in trim.TRIM_CODES], marker=".",
                  color=f"C{index}", label=corner)
        axes.plot([code], [gains[code]], marker="o", markersize=6, fillstyle="none", color=f"C{index}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("top-step |S21| at 2.44 GHz (dB)")
    axes.set_xticks(list(trim.TRIM_CODES)[::3])
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", frameon=False)
    save(figure, os.path.join(doc, "datasheet_trim.png"))


def noise_plot(runs, work, doc):
    figures = noise_figures(runs, os.path.join(work, "noise"))
    figure, axes = new_figure()
    axes.plot(list(trim.TRIM_CODES), [figures[code] for code in trim.TRIM_CODES], marker=".")
    axes.axhline(9, color="0.4", linewidth=0.6, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("noise figure at 2.44 GHz (dB)")
    axes.set_xticks(list(trim.TRIM_CODES)[::3])
    axes.grid(alpha=0.3)
    save(figure, os.path.join(doc, "datasheet_noise.png"))


def compression_plot(runs, work, doc):
    inputs, outputs, op1db, small_signal = compression(runs)
    figure, axes = new_figure()
    axes.plot(inputs, outputs, marker=".", label="output power")
    axes.plot(inputs, [level + small_signal for level in inputs], color="0.5", linewidth=0.6,
              linestyle="--", label=f"small-signal gain {small_signal:.1f} dB")
    axes.plot([op1db - small_signal + 1], [op1db], marker="o", fillstyle="none", color="C3",
              label=f"1 dB compression, {op1db:.1f} dBm out")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("output power into 50 ohm (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", frameon=False)
    save(figure, os.path.join(doc, "datasheet_compression.png"))


def model_temperature_plot(runs, work, doc):
    curves = model_temperature(runs)
    figure, axes = new_figure()
    axes.axhspan(8.5, 9.5, color="0.9")
    for index, (process, (model, transistors, code)) in enumerate(curves.items()):
        axes.plot(TEMPERATURES, model, marker=".", color=f"C{index}", label=f"{process}, code {code}")
        axes.plot(TEMPERATURES, transistors, linestyle="none", marker="x", markersize=4, color=f"C{index}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trimmed top-step |S21| (dB)")
    axes.set_xticks(TEMPERATURES)
    axes.grid(alpha=0.3)
    axes.legend(ncol=2, loc="lower left", frameon=False)
    save(figure, os.path.join(doc, "datasheet_temperature.png"))


PLOTS = (gain_plot, trim_plot, noise_plot, compression_plot, model_temperature_plot)


# characteristics table

LABELS = {
    "gain_top_trimmed": "top-step gain after trim",
    "gain_top_trimmed_mismatch": "the same, 30 mismatch dies at each of three corners, each trimmed",
    "gain_drift": "gain drift at the frozen trim code",
    "gain_rise": "smallest gain rise per trim code",
    "step_error": "3 dB step error, untrimmed",
    "step_error_3sigma": "3-sigma step error, 30 mismatch samples",
    "s11": "S11, 2.40 to 2.4835 GHz, all codes",
    "s22": "S22, 2.40 to 2.4835 GHz, all codes",
    "nf_top": "noise figure, top step",
    "supply_current": "supply current, top code, trim code 8",
    "stability_k": "Rollett K, 0.1 to 10 GHz",
    "stability_delta": "\\|delta\\|, 0.1 to 10 GHz",
    "bias_startup": "reference current after power-up",
    "startup_current": "start-up current once running",
    "servo_stability": "sink servo phase margin",
    "function_typical": "gain ladder error from power-up, untrimmed",
    "function": "step ladder error from power-up",
    "model_agreement": "model against transistors, every gain code",
    "model_trim_code": "model's trim code against the transistors'",
    "s11_spread": "S11 spread across gain codes",
    "op1db": "output 1 dB compression, top step",
    "headroom": "mirror headroom margin, trim codes 0, 8, 15",
    "mirror_budget_hot": "mirror diode budget, hot crossings",
    "mirror_budget_cold": "mirror diode budget, fast cold crossing",
    "bias_loop": "bias loop gain margin",
    "gain_settling": "gain error 100 ns after a one-step code change",
    "reference_rise": "smallest reference rise per trim code",
    "servo_recovery": "servo offset after a railed start",
}


def limits():
    """Every [[spec]] row of the configuration, by name, with its figure,
    unit and bounds."""
    rows = {}
    path = os.path.join(ROOT, "signoff", "bukas.toml")
    while path:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            rows[row["name"]] = row
        path = os.path.join(ROOT, config["include"]) if "include" in config else None
    return rows


def read_values(path):
    """Rows of signoff's values.csv: by row name, the value at each place."""
    if not os.path.exists(path):
        raise MeasurementError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        for number, entry in enumerate(csv.DictReader(handle), start=2):
            if not entry.get("row") or not entry.get("where"):
                raise MeasurementError(f"{path}:{number}: no row or place")
            value = rf.finite(entry.get("value"), f"{path}:{number}")
            values.setdefault(entry["row"], {})[entry["where"]] = value
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def spread(places):
    """Least and greatest value with their places, and the typical one
    (None where the row was not run at tt)."""
    if not places:
        raise MeasurementError("no values")
    least = min(places, key=lambda where: places[where])
    greatest = max(places, key=lambda where: places[where])
    return (places[least], least), places.get(TYPICAL), (places[greatest], greatest)


def columns(places, row):
    """Minimum, typical and maximum cells of one row. A row run at one
    place only gives its value under Typical where that place is tt, and
    else under the side that its limit bounds."""
    (least, low), typical, (greatest, high) = spread(places)
    if len(places) == 1:
        where, value = next(iter(places.items()))
        if where.startswith(TYPICAL):
            return "", number(value), ""
        if "max" in row:
            return "", "", f"{number(value)} ({where})"
        return f"{number(value)} ({where})", "", ""
    return (f"{number(least)} ({low})", number(typical) if typical is not None else "",
            f"{number(greatest)} ({high})")


def places_of(places):
    if len(places) == 1:
        return next(iter(places))
    if any("sample" in where for where in places):
        return f"{len(places)} samples"
    return str(len(places))


def number(value):
    if value != 0 and abs(value) < 1:
        return f"{value:.3g}"
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.2f}"


def cell(text):
    return f"     - {text}" if text else "     -"


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g} min")
    if "max" in row:
        parts.append(f"{row['max']:g} max")
    return ", ".join(parts)


def table(spec_folder):
    values = read_values(os.path.join(spec_folder, "values.csv"))
    rows = limits()
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 24 15 8 15 6 11 13 8",
        "",
        "   * - Characteristic",
        "     - Minimum",
        "     - Typical",
        "     - Maximum",
        "     - Unit",
        "     - Limit",
        "     - Figure",
        "     - Corners",
    ]
    for name, places in values.items():
        if name not in rows:
            raise MeasurementError(f"row {name} is not in the configuration")
        row = rows[name]
        least, typical, greatest = columns(places, row)
        lines += [
            f"   * - {LABELS.get(name, name.replace('_', ' '))}",
            cell(least),
            cell(typical),
            cell(greatest),
            cell(row.get("unit", "")),
            cell(bound(row)),
            cell(row["figure"]),
            cell(places_of(places)),
        ]
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "plots":
            runs, doc = argv[2], argv[3]
            work = os.path.join(runs, "decks")
            for plot in PLOTS:
                plot(runs, work, doc)
            return 0
        if len(argv) == 3 and argv[1] == "table":
            print(table(argv[2]))
            return 0
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m bukas.datasheet plots RUNS DOC | table SPEC", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
