"""The Verilog-A model of the amplifier, its parameters from the block
terms, and its gain against the transistors.

Every term is a ratio at one cut of the loaded amplifier, read by a 0 V
source at the port, so that the magnitude of their product is |S21|:

    |S21|(k, t) = 2 |Yin(t)| |c(k, t)| |Zt(t)|

Yin is the current into the array's input per volt of source emf, c(k, t)
the current into the common-gate stage over the array's input current,
and Zt the voltage at rfout into 50 ohm per ampere into the common-gate
stage. Between trim codes 0, 8 and 15 each term follows the reference
current I(t) as a power law, with one exponent each side of code 8.
"""
import cmath
import math
import os
import sys

from . import rf, spice, trim
from .rf import MeasurementError

ROOT = trim.ROOT
OSDI = os.path.join(ROOT, "build", "model", "bukas.osdi")
TERM_TRIM_CODES = (0, 8, 15)
COMPARE_TRIM_CODES = (0, 4, 8, 12, 15)
MID_TRIM = trim.MID_TRIM
TOP_CODE = trim.TOP_CODE
PAD_FARAD = 100e-15
REFERENCE = "@m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[id]"
# a reference under this is a cell that did not start, never a trim step
REFERENCE_FLOOR = 10e-6


def exponent(value, reference, current, current_reference, name):
    """Power-law exponent a of X(t) = X(8) (I(t) / I(8))^a from one code."""
    value = rf.finite(value, name)
    reference = rf.finite(reference, name)
    if value <= 0 or reference <= 0:
        raise MeasurementError(f"{name}: magnitudes must be positive")
    spread = math.log(current / current_reference)
    if abs(spread) < 1e-6:
        raise MeasurementError(f"{name}: the reference current does not move with the trim code")
    return math.log(value / reference) / spread


def power_law(value8, low, high, current, current8, code):
    """X(t) from X(8) and the exponents, as the model evaluates it."""
    return value8 * (current / current8) ** (high if code > MID_TRIM else low)


def fit_port(s11):
    """Resistance and capacitance of a port in parallel, whose reflection
    between 50 ohm ports behind the 100 fF pads is s11 at the carrier."""
    s11 = rf.finite_complex(s11, "reflection")
    if s11 == -1:
        raise MeasurementError("a reflection of -1 is a short")
    admittance = (1 - s11) / (1 + s11) / trim.SOURCE_OHM - 2j * math.pi * trim.F0 * PAD_FARAD
    if admittance.real <= 0:
        raise MeasurementError(f"port conductance {admittance.real:.4g} S is not positive")
    return 1.0 / admittance.real, admittance.imag / (2 * math.pi * trim.F0)


def parameters(terms_at, currents, ports):
    """Model card parameters. terms_at maps each of trim codes 0, 8 and 15
    to a dict with yin, zt (complex or magnitudes) and c, a list of eight
    values in gain code order; currents maps the 16 trim codes to the
    reference current in A; ports is (s11, s22) at the top code."""
    missing = [code for code in trim.TRIM_CODES if code not in currents]
    if missing:
        raise MeasurementError(f"no reference current for trim codes {missing}")
    current = {code: rf.finite(currents[code], f"reference at trim code {code}") for code in trim.TRIM_CODES}
    low = [code for code in trim.TRIM_CODES if current[code] < REFERENCE_FLOOR]
    if low:
        raise MeasurementError(f"the reference is off at trim codes {low}")
    missing = [code for code in TERM_TRIM_CODES if code not in terms_at]
    if missing:
        raise MeasurementError(f"no block terms at trim codes {missing}")
    for code in TERM_TRIM_CODES:
        if len(terms_at[code]["c"]) != len(trim.GAIN_CODES):
            raise MeasurementError(f"eight array terms expected at trim code {code}")

    card = {}

    def term(name, magnitude):
        centre = magnitude(MID_TRIM)
        card[name] = centre
        card[f"{name}_low"] = exponent(magnitude(0), centre, current[0], current[MID_TRIM], f"{name} at code 0")
        card[f"{name}_high"] = exponent(magnitude(15), centre, current[15], current[MID_TRIM], f"{name} at code 15")

    term("yin", lambda code: abs(terms_at[code]["yin"]))
    for gain_code in trim.GAIN_CODES:
        term(f"c{gain_code}", lambda code: abs(terms_at[code]["c"][gain_code]))
    term("zt", lambda code: abs(terms_at[code]["zt"]))
    for code in trim.TRIM_CODES:
        card[f"iref{code}"] = current[code]
    card["rin"], card["cin"] = fit_port(ports[0])
    card["rout"], card["cout"] = fit_port(ports[1])
    return card


def model_gain_db(card, gain_code, trim_code):
    """|S21| in dB that the model gives at one pair of codes."""
    current = card[f"iref{trim_code}"]
    current8 = card[f"iref{MID_TRIM}"]

    def value(name):
        return power_law(card[name], card[f"{name}_low"], card[f"{name}_high"], current, current8, trim_code)

    return rf.db20(2 * value("yin") * value(f"c{gain_code}") * value("zt"))


def model_line(card):
    fields = " ".join(f"{name}={value:.9g}" for name, value in card.items())
    return f".model bukas_va bukas {fields}"


def terms_deck(temp, vdd):
    """Control lines of the terms run: the reference at the 16 trim codes
    (dc), then at trim codes 0, 8 and 15 the cut currents and the output
    at every gain code (ac at the carrier)."""
    control = []
    for code in trim.TRIM_CODES:
        control += trim.set_point(temp, vdd, TOP_CODE, code)
        control += ["op", f"let iref = {REFERENCE}", f"wrdata reference_{code}.txt iref"]
    for code in TERM_TRIM_CODES:
        for gain_code in trim.GAIN_CODES:
            control += trim.set_point(temp, vdd, gain_code, code)
            control += [f"ac lin 1 {trim.F0} {trim.F0}",
                        "let into_array = i(vcutd)", "let into_cg = i(vcuta)", "let output = v(rfout)",
                        f"wrdata terms_{gain_code}_{code}.txt into_array into_cg output"]
    control += trim.set_point(temp, vdd, TOP_CODE, MID_TRIM)
    return control


# the amplifier cut at the array's input and output, between a 50 ohm
# source and load behind the pads
CUT_AMPLIFIER = [
    "Vsource emf 0 dc 0 ac 1",
    f"Rsource emf rfin {trim.SOURCE_OHM}",
    "Cpadin rfin 0 100f",
    "Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6 trim0 trim1 trim2 trim3",
    "+ sg sg pb pb d darray a acg vdd 0 bukas_core",
    "Vcutd d darray 0",
    "Vcuta a acg 0",
    "Cpadout rfout 0 100f",
    f"Rload rfout 0 {trim.SOURCE_OHM}",
]


def read_terms(folder):
    """Reference currents and the terms Yin, c(k) and Zt from a terms run."""
    currents = {}
    for code in trim.TRIM_CODES:
        _, columns = spice.read_table(os.path.join(folder, f"reference_{code}.txt"))
        values = columns.get("iref")
        if not values:
            raise MeasurementError(f"no reference current at trim code {code}")
        currents[code] = values[0]
    terms_at = {}
    for code in TERM_TRIM_CODES:
        rows = []
        for gain_code in trim.GAIN_CODES:
            name = f"terms_{gain_code}_{code}.txt"
            _, columns = spice.read_table(os.path.join(folder, name), ["into_array", "into_cg", "output"])
            rows.append(cut_terms(columns["into_array"][0], columns["into_cg"][0], columns["output"][0]))
        top = rows[TOP_CODE]
        terms_at[code] = {"yin": top["yin"], "zt": top["zt"], "c": [row["c"] for row in rows],
                          "s21": [row["s21"] for row in rows]}
    return currents, terms_at


def cut_terms(into_array, into_cg, output, emf=1.0):
    """Yin, c and Zt of one ac point from the two cut currents and the
    output voltage, and the |S21| that their product gives."""
    into_array = rf.finite_complex(into_array, "array input current")
    into_cg = rf.finite_complex(into_cg, "common-gate input current")
    output = rf.finite_complex(output, "output voltage")
    if into_array == 0 or into_cg == 0:
        raise MeasurementError("no signal current at a cut")
    yin = into_array / emf
    c = into_cg / into_array
    zt = output / into_cg
    return {"yin": yin, "c": c, "zt": zt, "s21": 2 * yin * c * zt}


def port_control(temp, vdd):
    control = trim.set_point(temp, vdd, TOP_CODE, MID_TRIM)
    return control + [f"sp lin 1 {trim.F0} {trim.F0}", "wrdata ports.txt s_1_1 s_2_2"]


def read_ports(folder):
    _, columns = spice.read_table(os.path.join(folder, "ports.txt"), ["s_1_1", "s_2_2"])
    return columns["s_1_1"][0], columns["s_2_2"][0]


def block_card(folder, temp, vdd, name):
    """Run the block terms at one temperature and supply, and return the
    model card with the typical cut check: the terms' product against
    the s-parameter run's |S21| at the top code and trim code 8."""
    here = os.path.join(folder, name)
    spice.run(trim.deck("bukas block terms", CUT_AMPLIFIER, terms_deck(temp, vdd)), here, "terms")
    spice.run(trim.deck("bukas ports", trim.two_port(), port_control(temp, vdd)), here, "ports")
    currents, terms_at = read_terms(here)
    s11, s22 = read_ports(here)
    card = parameters(terms_at, currents, (s11, s22))
    return card, terms_at


def code_gains(folder, name, title, circuit, points, temp, vdd, header=True):
    """|S21| in dB at each (gain code, trim code) of points, from one deck."""
    control = []
    for gain_code, trim_code in points:
        control += trim.set_point(temp, vdd, gain_code, trim_code)
        control += [f"sp lin 1 {trim.F0} {trim.F0}", f"wrdata {name}_{gain_code}_{trim_code}.txt s_2_1"]
    text = trim.deck(title, circuit, control) if header else model_deck(title, circuit, control, vdd)
    spice.run(text, folder, name)
    gains = {}
    for gain_code, trim_code in points:
        path = os.path.join(folder, f"{name}_{gain_code}_{trim_code}.txt")
        _, columns = spice.read_table(path, ["s_2_1"])
        gains[(gain_code, trim_code)] = rf.db20(columns["s_2_1"][0])
    return gains


def model_deck(title, circuit, control, vdd):
    """A deck of the compiled model between the same ports and pin drivers
    as the transistors."""
    if not os.path.exists(OSDI):
        raise MeasurementError(f"no compiled model at {OSDI}; run make model")
    lines = [title, f".param vdd={vdd}"]
    lines += [".subckt bukas rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6",
              "+ trim0 trim1 trim2 trim3 vdd vss",
              "Nva rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6",
              "+ trim0 trim1 trim2 trim3 vdd vss bukas_va",
              ".ends bukas"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in ("benches/pins.spice", "benches/ports.spice")]
    lines += circuit
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_gains(folder, name, card, points, temp, vdd):
    return code_gains(folder, name, "bukas model", [model_line(card)], points, temp, vdd, header=False)


def transistor_gains(folder, name, points, temp, vdd):
    return code_gains(folder, name, "bukas transistors", trim.two_port(), points, temp, vdd)


def comparison(model, transistors):
    """Largest |model - transistors| in dB over the points of both, signed."""
    if set(model) != set(transistors):
        raise MeasurementError("the model and the transistors were run at different codes")
    if not model:
        raise MeasurementError("nothing to compare")
    return rf.worst_abs([model[point] - transistors[point] for point in sorted(model)], "model errors")


def procedure(folder):
    temp, vdd = trim.corner_conditions()
    production_temp, production_vdd = trim.PRODUCTION
    top_codes = [(TOP_CODE, code) for code in trim.TRIM_CODES]

    # production trim on the transistors and on the model
    production_card, _ = block_card(folder, production_temp, production_vdd, "production_terms")
    transistors_top = transistor_gains(folder, "production", top_codes, production_temp, production_vdd)
    transistor_code = trim.choose_code({code: transistors_top[(TOP_CODE, code)] for code in trim.TRIM_CODES})
    model_top = model_gains(folder, "production_model", production_card, top_codes,
                            production_temp, production_vdd)
    model_code = trim.choose_code({code: model_top[(TOP_CODE, code)] for code in trim.TRIM_CODES})

    # the model against the transistors at the corner
    card, terms_at = block_card(folder, temp, vdd, "corner_terms")
    trim_codes = sorted({*COMPARE_TRIM_CODES, transistor_code, model_code})
    points = [(gain_code, code) for code in trim_codes for gain_code in trim.GAIN_CODES]
    transistors = transistor_gains(folder, "corner", points, temp, vdd)
    model = model_gains(folder, "corner_model", card, points, temp, vdd)
    error = comparison(model, transistors)

    product_db = rf.db20(terms_at[MID_TRIM]["s21"][TOP_CODE])
    figures = {
        "gain_error_max_db": abs(error),
        "gain_error_worst_db": error,
        "trim_code": model_code,
        "trim_code_transistors": transistor_code,
        "trim_code_delta": abs(model_code - transistor_code),
        "production_gain_model_db": model_top[(TOP_CODE, model_code)],
        "production_gain_transistors_db": transistors_top[(TOP_CODE, transistor_code)],
        "gain_after_db": model[(TOP_CODE, model_code)],
        "gain_after_transistors_db": transistors[(TOP_CODE, transistor_code)],
        "term_product_error_db": product_db - transistors[(TOP_CODE, MID_TRIM)],
    }
    for code in trim_codes:
        errors = [model[(gain_code, code)] - transistors[(gain_code, code)] for gain_code in trim.GAIN_CODES]
        figures[f"gain_error_trim{code}_db"] = abs(rf.worst_abs(errors, "model errors"))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model_bench")
    try:
        figures = procedure(folder)
    except MeasurementError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
