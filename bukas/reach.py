"""Reach of the production trim at each process and passives, and the
block terms that set the untrimmed gain there.

    python3 -m bukas.reach              the bench, under signoff
    python3 -m bukas.reach corners      the production points, for --corner
    python3 -m bukas.reach table RUNS   the tables of doc/corners.rst

At 27 C and 1.8 V, whatever the corner's own temperature and supply, the
top-step gain is taken at every trim code, and the model's terms at trim
code 8 split it by block:

    |S21|(7, 8) = 2 |Yin(8)| |c(7, 8)| |Zt(8)|

RUNS is the --out folder of `signoff sim doc/reach.toml reach` at every
production point.
"""
import math
import os
import sys

from . import datasheet, model, rf, spice, trim
from .rf import MeasurementError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "nominal", "high")
TYPICAL = "tt"
MID_TRIM = trim.MID_TRIM
TOP_CODE = trim.TOP_CODE
TWO_DB = 20 * math.log10(2)
# the terms come from a deck cut by 0 V sources, so their product is the
# s-parameter run's gain to within rounding; more than this is a broken cut
TERM_TOLERANCE_DB = 0.01
TERMS = ("yin", "c", "zt")
TERM_FIGURES = {"yin": "yin_db", "c": "c_top_db", "zt": "zt_db"}


def point_name(process, passives):
    if passives == "nominal":
        return TYPICAL if process == TYPICAL else f"{process}_nominal"
    return f"{process}_r{passives}"


POINTS = {point_name(process, passives): (process, passives)
          for process in PROCESSES for passives in PASSIVES}


# measurements

def step_figures(gains):
    """Figures of the top-step gain over the trim codes; gains maps every
    trim code to dB. The reach leaves out one step at each end, where a
    die can land half a step from the target."""
    steps = trim.step_figures(gains)
    values = {code: gains[code] for code in trim.TRIM_CODES}
    first, last = min(trim.TRIM_CODES), max(trim.TRIM_CODES)
    figures = {f"top_gain_code{code}_db": values[code] for code in trim.TRIM_CODES}
    figures["step_max_db"] = steps["trim_step_max_db"]
    figures["step_min_db"] = steps["trim_step_min_db"]
    figures["span_db"] = values[last] - values[first]
    figures["reach_db"] = values[last - 1] - values[first + 1]
    return figures


def term_figures(yin, c_top, zt, current):
    """The terms at trim code 8 in dB (Yin in dB S, Zt in dB ohm), and the
    reference current in uA."""
    current = rf.finite(current, "reference current")
    if current < model.REFERENCE_FLOOR:
        raise MeasurementError(f"the reference is off: {current:g} A at trim code {MID_TRIM}")
    return {
        "yin_db": rf.db20(rf.finite_complex(yin, "yin")),
        "c_top_db": rf.db20(rf.finite_complex(c_top, "c")),
        "zt_db": rf.db20(rf.finite_complex(zt, "zt")),
        "iref8_ua": current * 1e6,
    }


def term_gain_db(figures):
    return TWO_DB + sum(figures[TERM_FIGURES[term]] for term in TERMS)


def deviations(points, reference=TYPICAL):
    """By point, each term's and the code-8 gain's deviation in dB from the
    reference point; points maps names to figures. The terms' deviations
    add up to the gain's."""
    if reference not in points:
        raise MeasurementError(f"no figures at {reference}, the reference point")
    centre = points[reference]
    result = {}
    for name, figures in points.items():
        shifts = {term: figures[TERM_FIGURES[term]] - centre[TERM_FIGURES[term]] for term in TERMS}
        shifts["gain"] = figures[f"top_gain_code{MID_TRIM}_db"] - centre[f"top_gain_code{MID_TRIM}_db"]
        result[name] = shifts
    return result


def reaches(figures, target=trim.TARGET_DB):
    """How far the target lies outside the trim range in dB: negative where
    code 15 stays below it, positive where code 0 is above it, else 0."""
    low = figures[f"top_gain_code{min(trim.TRIM_CODES)}_db"]
    high = figures[f"top_gain_code{max(trim.TRIM_CODES)}_db"]
    if high < target:
        return high - target
    if low > target:
        return low - target
    return 0.0


# the bench

def procedure(folder):
    temp, vdd = trim.PRODUCTION
    figures = step_figures(trim.top_gains(folder, temp, vdd, trim.TRIM_CODES))

    spice.run(trim.deck("bukas block terms", model.CUT_AMPLIFIER, model.terms_deck(temp, vdd)),
              folder, "terms")
    currents, terms_at = model.read_terms(folder)
    terms = terms_at[MID_TRIM]
    figures.update(term_figures(terms["yin"], terms["c"][TOP_CODE], terms["zt"], currents[MID_TRIM]))
    figures["term_error_db"] = term_gain_db(figures) - figures[f"top_gain_code{MID_TRIM}_db"]
    return figures


# the tables

def read_point(runs, name):
    """A point's figures from the bench's log, its steps taken again from
    the 16 gains."""
    path = os.path.join(runs, "spec", "reach", name, "command.log")
    printed = datasheet.read_figures(path)
    gains = {code: datasheet.figure(printed, f"top_gain_code{code}_db", path) for code in trim.TRIM_CODES}
    figures = step_figures(gains)
    for term in TERMS:
        figures[TERM_FIGURES[term]] = datasheet.figure(printed, TERM_FIGURES[term], path)
    figures["iref8_ua"] = datasheet.figure(printed, "iref8_ua", path)
    error = term_gain_db(figures) - figures[f"top_gain_code{MID_TRIM}_db"]
    if abs(error) > TERM_TOLERANCE_DB:
        raise MeasurementError(f"{path}: the terms give {error:+.3f} dB against the top-step gain")
    return figures


def read_points(runs):
    return {name: read_point(runs, name) for name in POINTS}


def signed(value):
    return f"{value:+.2f}"


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" for text in row[1:]]
    return lines


def reach_table(points):
    rows = []
    for name, figures in points.items():
        short = reaches(figures)
        rows.append([
            name,
            f"{figures[f'top_gain_code{MID_TRIM}_db']:.2f} dB",
            f"{figures['top_gain_code0_db']:.2f} dB",
            f"{figures['top_gain_code15_db']:.2f} dB",
            f"{figures['span_db']:.2f} dB",
            f"{figures['reach_db']:.2f} dB",
            f"{figures['step_max_db']:.3f} dB",
            f"{figures['step_min_db']:.3f} dB",
            "yes" if short == 0 else f"no, {abs(short):.2f} dB {'short' if short < 0 else 'over'}",
        ])
    header = ["Point", "Code 8", "Code 0", "Code 15", "Span", "Reach", "Largest step", "Smallest step",
              f"Reaches {trim.TARGET_DB:g} dB"]
    return list_table((12, 10, 10, 10, 9, 9, 10, 10, 14), header, rows)


def terms_table(points):
    shifts = deviations(points)
    rows = []
    for name, figures in points.items():
        shift = shifts[name]
        rows.append([
            name,
            f"{figures['yin_db']:.2f}",
            f"{figures['c_top_db']:.2f}",
            f"{figures['zt_db']:.2f}",
            f"{figures['iref8_ua']:.1f} uA",
            *(signed(shift[term]) for term in TERMS),
            signed(shift["gain"]),
        ])
    header = ["Point", "Yin (dB S)", "c(7) (dB)", "Zt (dB ohm)", "I(8)",
              "Yin shift", "c shift", "Zt shift", "Gain shift"]
    return list_table((12, 10, 10, 10, 10, 10, 10, 10, 10), header, rows)


def split(points, high, low):
    """The code-8 gain of high less that of low, and each term's share."""
    return {term: points[high][TERM_FIGURES[term]] - points[low][TERM_FIGURES[term]] for term in TERMS} | {
        "gain": points[high][f"top_gain_code{MID_TRIM}_db"] - points[low][f"top_gain_code{MID_TRIM}_db"]}


def spread_table(points):
    """The code-8 gain's spread split by block: over all points, over
    process at nominal passives, and over passives at each process."""
    def gain(name):
        return points[name][f"top_gain_code{MID_TRIM}_db"]

    def extremes(names):
        return max(names, key=gain), min(names, key=gain)

    pairs = [("all points", *extremes(list(points)))]
    pairs.append(("process, nominal passives",
                  *extremes([point_name(process, "nominal") for process in PROCESSES])))
    for process in PROCESSES:
        pairs.append((f"passives at {process}", point_name(process, "high"), point_name(process, "low")))
    rows = []
    for label, high, low in pairs:
        share = split(points, high, low)
        rows.append([label, f"{high} less {low}", signed(share["gain"]), *(signed(share[term]) for term in TERMS)])
    header = ["Spread", "Points", "Gain", "Yin", "c(7)", "Zt"]
    return list_table((22, 26, 13, 13, 13, 13), header, rows)


def tables(runs):
    points = read_points(runs)
    return "\n".join([*reach_table(points), "", *terms_table(points), "", *spread_table(points)])


def main(argv):
    try:
        if len(argv) == 1:
            folder = os.environ.get("SIGNOFF_DIR") or os.path.join(trim.ROOT, "build", "reach_bench")
            spice.print_figures(procedure(folder))
            return 0
        if len(argv) == 2 and argv[1] == "corners":
            print(",".join(POINTS))
            return 0
        if len(argv) == 3 and argv[1] == "table":
            print(tables(argv[2]))
            return 0
    except MeasurementError as error:
        print(f"reach failed: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m bukas.reach [corners | table RUNS]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
