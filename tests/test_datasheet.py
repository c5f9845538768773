import cmath
import os

import pytest

from bukas import datasheet, trim
from bukas.rf import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_gain(folder, name, code, gain_db):
    s21 = cmath.rect(10 ** (gain_db / 20), 0.7)
    with open(folder / f"{name}_{code}.txt", "w") as handle:
        handle.write(" frequency s_2_1 s_2_1\n")
        handle.write(f" 2.44e9 {s21.real:.12e} {s21.imag:.12e}\n")


def test_top_gains_known_answer(tmp_path):
    for code in range(16):
        write_gain(tmp_path, "top", code, 6.0 + 0.25 * code)
    gains = trim.read_top_gains(str(tmp_path), range(16))
    assert gains[0] == pytest.approx(6.0)
    assert gains[15] == pytest.approx(9.75)


def test_top_gains_fail_on_a_missing_code(tmp_path):
    for code in range(15):
        write_gain(tmp_path, "top", code, 9.0)
    with pytest.raises(MeasurementError, match="top_15.txt"):
        trim.read_top_gains(str(tmp_path), range(16))


def test_figures_of_a_bench_log():
    figures = datasheet.read_figures(os.path.join(CASES, "trim_figures.log"))
    assert figures == {"gain_before_db": pytest.approx(8.76577), "trim_code": 10.0,
                       "nf_top_db": pytest.approx(6.91359)}
    with pytest.raises(MeasurementError, match="no figure gain_after_db"):
        datasheet.figure(figures, "gain_after_db", "trim")


def test_garbled_or_missing_log_fails():
    with pytest.raises(MeasurementError, match="trim_code"):
        datasheet.read_figures(os.path.join(CASES, "trim_figures_garbled.log"))
    with pytest.raises(MeasurementError, match="missing log"):
        datasheet.read_figures(os.path.join(CASES, "no_such.log"))


def test_decks_must_reproduce_the_bench():
    datasheet.agree(9.245, 9.25, "gain")
    with pytest.raises(MeasurementError, match="gain"):
        datasheet.agree(9.27, 9.25, "gain")
    with pytest.raises(MeasurementError):
        datasheet.agree(-9.25, 9.25, "gain")
    with pytest.raises(MeasurementError):
        datasheet.agree(float("nan"), 9.25, "gain")


def test_trim_folder_needs_the_models_and_cells(tmp_path):
    folder = tmp_path / "trim" / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    for name in ("header.spice", "command.log"):
        (folder / name).write_text("* x\n")
    with pytest.raises(MeasurementError, match="cells.spice"):
        datasheet.trim_folder(str(tmp_path), "tt")
    (folder / "cells.spice").write_text("* x\n")
    assert datasheet.trim_folder(str(tmp_path), "tt") == str(folder)


def test_spread_picks_both_ends_in_either_order():
    low, typical, high = datasheet.spread({"tt": 0.16, "ss_hot": 0.24, "ff_hot_lv": 0.12})
    assert low == (0.12, "ff_hot_lv") and high == (0.24, "ss_hot") and typical == 0.16
    low, typical, high = datasheet.spread({"tt": 0.16, "ss_hot": 0.12, "ff_hot_lv": 0.24})
    assert low == (0.12, "ss_hot") and high == (0.24, "ff_hot_lv")
    low, typical, high = datasheet.spread({"ss_hot": -0.5, "ff_hot": 0.3})
    assert low == (-0.5, "ss_hot") and high == (0.3, "ff_hot") and typical is None
    with pytest.raises(MeasurementError):
        datasheet.spread({})


def test_values_and_table_known_answer():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    assert values["step_error"] == {"tt": 0.16, "ss_hot": 0.24, "ff_hot_lv": 0.12}
    text = datasheet.table(CASES)
    lines = text.splitlines()
    start = lines.index("   * - 3 dB step error, untrimmed")
    assert lines[start + 1:start + 8] == [
        "     - 0.12 (ff_hot_lv)", "     - 0.16", "     - 0.24 (ss_hot)", "     - dB",
        "     - 0.4 max", "     - steps.step_error_max_db", "     - 3"]
    assert "     - supply.idd_ma" in lines


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="values_garbled.csv:3"):
        datasheet.read_values(os.path.join(CASES, "values_garbled.csv"))
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.read_values(str(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nno_such_row,tt,1.0,dB,schematic\n")
    with pytest.raises(MeasurementError, match="no_such_row"):
        datasheet.table(str(tmp_path))


def test_decks_take_signoffs_start_up_file(tmp_path, monkeypatch):
    for name in ("SPICE_USERINIT_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "trim" / "spec" / "trim" / "tt"
    with pytest.raises(MeasurementError, match="spiceinit"):
        datasheet.use_models_of(str(tmp_path), str(folder))
    (tmp_path / "trim" / "spice").mkdir(parents=True)
    (tmp_path / "trim" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    datasheet.use_models_of(str(tmp_path), str(folder))
    assert os.environ["SPICE_USERINIT_DIR"] == str(tmp_path / "trim" / "spice")
    assert os.environ["SIGNOFF_NETLIST"] == str(folder / "cells.spice")


def write_model_log(runs, corner, temp, model_db, transistors_db, code):
    folder = runs / "model" / "spec" / "model" / f"{corner}_temp_{float(temp):.1f}_vdd_1.8"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"gain_error_max_db = 0.09\ntrim_code = {code}\ngain_after_db = {model_db}\n"
        f"gain_after_transistors_db = {transistors_db}\n")


def test_model_temperature_known_answer(tmp_path):
    # the model's gain falls 0.01 dB per C from 9.3 dB at 27 C; the
    # transistors read 0.2 dB under it
    for process, corner in datasheet.PROCESSES.items():
        for temp in datasheet.TEMPERATURES:
            gain = 9.3 - 0.01 * (temp - 27)
            write_model_log(tmp_path, corner, temp, gain, gain - 0.2, 10)
    curves = datasheet.model_temperature(str(tmp_path))
    model, transistors, code = curves["sf"]
    assert code == 10
    assert model[0] == pytest.approx(9.97) and model[-1] == pytest.approx(8.52)
    assert transistors[0] == pytest.approx(9.77)


def test_model_temperature_fails_on_a_missing_run_or_two_codes(tmp_path):
    for process, corner in datasheet.PROCESSES.items():
        for temp in datasheet.TEMPERATURES[:-1]:
            write_model_log(tmp_path, corner, temp, 9.3, 9.2, 10)
    with pytest.raises(MeasurementError, match="105"):
        datasheet.model_temperature(str(tmp_path))
    for process, corner in datasheet.PROCESSES.items():
        write_model_log(tmp_path, corner, 105, 9.3, 9.2, 11 if process == "ff" else 10)
    with pytest.raises(MeasurementError, match="ff: the model froze trim codes \\[10, 11\\]"):
        datasheet.model_temperature(str(tmp_path))


def test_model_temperature_fails_on_a_garbled_log(tmp_path):
    for process, corner in datasheet.PROCESSES.items():
        for temp in datasheet.TEMPERATURES:
            write_model_log(tmp_path, corner, temp, 9.3, 9.2, 10)
    log = tmp_path / "model" / "spec" / "model" / "tt_temp_60.0_vdd_1.8" / "command.log"
    log.write_text("trim_code = 10\ngain_after_db = nan\n")
    with pytest.raises(MeasurementError):
        datasheet.model_temperature(str(tmp_path))


def test_a_row_of_one_place_goes_under_its_bound():
    assert datasheet.columns({"tt": 13.99}, {"max": 18}) == ("", "13.99", "")
    assert datasheet.columns({"ff_cold_rhigh": 0.0146}, {"min": 0}) == ("0.0146 (ff_cold_rhigh)", "", "")
    assert datasheet.columns({"ss_hot": 0.24}, {"max": 0.4}) == ("", "", "0.24 (ss_hot)")
    assert datasheet.columns({"tt": -1.0, "ss_hot": 2.5}, {"max": 3}) == ("-1.00 (tt)", "-1.00", "2.50 (ss_hot)")
    assert datasheet.places_of({"ff sample 1": 1.0, "ff sample 2": 2.0}) == "2 samples"
    assert datasheet.number(9.15e-7) == "9.15e-07" and datasheet.number(421.7) == "422"
