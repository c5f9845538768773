import math
import os
import shutil
import tomllib

import pytest

from bukas import reach, trim
from bukas.rf import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")

# tests/cases/reach_figures.log: 0.25 dB a code from 7.00 dB at code 0,
# except 0.35 dB from code 3 to 4 and 0.15 dB from 4 to 5; terms of
# -29 dB S, -3 dB and 34.9794 dB ohm, which give 9.00 dB with 2
CASE_GAINS = [7.00, 7.25, 7.50, 7.75, 8.10, 8.25, 8.50, 8.75, 9.00, 9.25, 9.50, 9.75, 10.00, 10.25, 10.50, 10.75]

# offsets for synthetic points: Yin moves with process, Zt with passives,
# and c a little at ss
YIN_SHIFT = {"tt": 0.0, "ss": -1.0, "ff": 1.0, "sf": -0.5, "fs": 0.5}
ZT_SHIFT = {"low": -0.4, "nominal": 0.0, "high": 0.4}
C_SHIFT = {"ss": 0.1}


def test_step_figures_known_answer():
    figures = reach.step_figures(dict(enumerate(CASE_GAINS)))
    assert figures["top_gain_code8_db"] == pytest.approx(9.00)
    assert figures["step_max_db"] == pytest.approx(0.35)
    assert figures["step_min_db"] == pytest.approx(0.15)
    assert figures["span_db"] == pytest.approx(3.75)
    # code 14 less code 1, not code 15 less code 0
    assert figures["reach_db"] == pytest.approx(3.25)


def test_step_figures_pick_the_extremes_in_either_order():
    # the large step high in the range and the small one low
    gains = {code: 7.0 + 0.25 * code for code in range(16)}
    gains[2] -= 0.1
    for code in (13, 14, 15):
        gains[code] += 0.2
    figures = reach.step_figures(gains)
    assert figures["step_min_db"] == pytest.approx(0.15)
    assert figures["step_max_db"] == pytest.approx(0.45)
    # mirrored: the large step low, the small one high
    mirrored = {code: 2 * 7.0 + 0.25 * 15 - gains[15 - code] for code in range(16)}
    figures = reach.step_figures(mirrored)
    assert figures["step_max_db"] == pytest.approx(0.45)
    assert figures["step_min_db"] == pytest.approx(0.15)
    assert figures["span_db"] == pytest.approx(3.95)


def test_a_falling_gain_gives_a_negative_step_and_span():
    figures = reach.step_figures({code: 10.0 - 0.2 * code for code in range(16)})
    assert figures["step_max_db"] == pytest.approx(-0.2)
    assert figures["span_db"] == pytest.approx(-3.0)
    assert figures["reach_db"] == pytest.approx(-2.6)


def test_step_figures_fail_on_a_missing_or_garbled_code():
    gains = dict(enumerate(CASE_GAINS))
    del gains[11]
    with pytest.raises(MeasurementError, match=r"trim codes \[11\]"):
        reach.step_figures(gains)
    gains = dict(enumerate(CASE_GAINS))
    gains[3] = "7.7S"
    with pytest.raises(MeasurementError, match="trim code 3"):
        reach.step_figures(gains)
    gains[3] = float("nan")
    with pytest.raises(MeasurementError, match="trim code 3"):
        reach.step_figures(gains)


def test_terms_in_db_add_up_to_the_gain():
    figures = reach.term_figures(0.036 - 0.002j, 0.8j, 51.0 + 3.0j, 156.8e-6)
    assert figures["yin_db"] == pytest.approx(20 * math.log10(abs(0.036 - 0.002j)))
    assert figures["c_top_db"] == pytest.approx(20 * math.log10(0.8))
    assert figures["zt_db"] == pytest.approx(20 * math.log10(abs(51.0 + 3.0j)))
    assert figures["iref8_ua"] == pytest.approx(156.8)
    product = 2 * abs(0.036 - 0.002j) * 0.8 * abs(51.0 + 3.0j)
    assert reach.term_gain_db(figures) == pytest.approx(20 * math.log10(product))


def test_terms_fail_on_a_dead_reference_or_no_signal():
    with pytest.raises(MeasurementError, match="reference is off"):
        reach.term_figures(0.036, 0.8, 51.0, 1e-9)
    with pytest.raises(MeasurementError, match="no dB"):
        reach.term_figures(0.036, 0, 51.0, 150e-6)
    with pytest.raises(MeasurementError, match="not a number"):
        reach.term_figures(0.036, 0.8, 51.0, "garbled")


def test_reach_of_the_target():
    gains = {f"top_gain_code{code}_db": 7.0 + 0.25 * code for code in range(16)}
    assert reach.reaches(gains) == 0.0
    # code 15 at 10.75 dB: 0.33 dB short
    assert reach.reaches(gains, target=11.08) == pytest.approx(-0.33)
    # code 0 at 7.00 dB, above a target of 6.5 dB
    assert reach.reaches(gains, target=6.5) == pytest.approx(0.5)


def test_deviations_split_the_gain_by_block():
    centre = {"top_gain_code8_db": 9.0, "yin_db": -29.0, "c_top_db": -3.0, "zt_db": 35.0}
    slow = {"top_gain_code8_db": 7.7, "yin_db": -30.0, "c_top_db": -2.9, "zt_db": 34.6}
    shifts = reach.deviations({"tt": centre, "ss_rlow": slow})
    assert shifts["tt"] == {"yin": 0.0, "c": 0.0, "zt": 0.0, "gain": 0.0}
    assert shifts["ss_rlow"]["yin"] == pytest.approx(-1.0)
    assert shifts["ss_rlow"]["c"] == pytest.approx(0.1)
    assert shifts["ss_rlow"]["zt"] == pytest.approx(-0.4)
    assert shifts["ss_rlow"]["gain"] == pytest.approx(-1.3)
    with pytest.raises(MeasurementError, match="reference point"):
        reach.deviations({"ss_rlow": slow})


def bench_log(folder, name, source):
    target = os.path.join(folder, "spec", "reach", name)
    os.makedirs(target)
    shutil.copy(os.path.join(CASES, source), os.path.join(target, "command.log"))


def test_a_point_is_read_from_the_bench_log(tmp_path):
    bench_log(tmp_path, "tt", "reach_figures.log")
    figures = reach.read_point(str(tmp_path), "tt")
    assert figures["top_gain_code8_db"] == pytest.approx(9.00)
    assert figures["reach_db"] == pytest.approx(3.25)
    assert figures["step_max_db"] == pytest.approx(0.35)
    assert figures["zt_db"] == pytest.approx(34.9794)
    assert figures["iref8_ua"] == pytest.approx(150.0)


def test_a_garbled_short_or_missing_log_fails(tmp_path):
    bench_log(tmp_path, "tt", "reach_figures_garbled.log")
    bench_log(tmp_path, "ss_rlow", "reach_figures_short.log")
    with pytest.raises(MeasurementError, match="zt_db"):
        reach.read_point(str(tmp_path), "tt")
    with pytest.raises(MeasurementError, match="top_gain_code11_db"):
        reach.read_point(str(tmp_path), "ss_rlow")
    with pytest.raises(MeasurementError, match="missing log"):
        reach.read_point(str(tmp_path), "ff_rhigh")


def test_terms_that_miss_the_gain_fail(tmp_path):
    target = tmp_path / "spec" / "reach" / "tt"
    target.mkdir(parents=True)
    with open(os.path.join(CASES, "reach_figures.log")) as handle:
        text = handle.read()
    # a Zt 6 dB low, as from a cut read at half the current
    (target / "command.log").write_text(text.replace("zt_db = 34.9794", "zt_db = 28.9588"))
    with pytest.raises(MeasurementError, match="against the top-step gain"):
        reach.read_point(str(tmp_path), "tt")


def synthetic_runs(folder):
    with open(os.path.join(CASES, "reach_figures.log")) as handle:
        base = dict(line.split(" = ") for line in handle.read().splitlines())
    for name, (process, passives) in reach.POINTS.items():
        yin, c, zt = YIN_SHIFT[process], C_SHIFT.get(process, 0.0), ZT_SHIFT[passives]
        lines = [f"top_gain_code{code}_db = {gain + yin + c + zt:.6f}" for code, gain in enumerate(CASE_GAINS)]
        lines += [f"yin_db = {float(base['yin_db']) + yin:.6f}", f"c_top_db = {float(base['c_top_db']) + c:.6f}",
                  f"zt_db = {float(base['zt_db']) + zt:.6f}", f"iref8_ua = {base['iref8_ua']}"]
        target = os.path.join(folder, "spec", "reach", name)
        os.makedirs(target)
        with open(os.path.join(target, "command.log"), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def table_row(text, first):
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    row = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        row.append(line[len("     - "):])
    return row


def test_tables_of_fifteen_points(tmp_path):
    synthetic_runs(str(tmp_path))
    text = reach.tables(str(tmp_path))
    # ff with high passives is highest, ss with low passives lowest
    assert table_row(text, "all points") == ["ff_rhigh less ss_rlow", "+2.70", "+2.00", "-0.10", "+0.80"]
    assert table_row(text, "process, nominal passives") == ["ff_nominal less ss_nominal", "+1.90", "+2.00",
                                                            "-0.10", "+0.00"]
    assert table_row(text, "passives at ss") == ["ss_rhigh less ss_rlow", "+0.80", "+0.00", "+0.00", "+0.80"]
    # the reach table first, then the terms table, both with a row per point
    reach_row, terms_row = [index for index, line in enumerate(text.splitlines()) if line == "   * - ss_rlow"]
    assert reach_row < terms_row
    assert table_row(text, "ss_rlow")[0] == "7.70 dB"
    assert table_row(text, "ss_rlow")[-1] == "yes"
    terms = text.splitlines()[terms_row + 1:terms_row + 9]
    assert [line[len("     - "):] for line in terms] == [
        "-30.00", "-2.90", "34.58", "150.0 uA", "-1.00", "+0.10", "-0.40", "-1.30"]


def test_tables_fail_without_every_point(tmp_path):
    synthetic_runs(str(tmp_path))
    shutil.rmtree(tmp_path / "spec" / "reach" / "fs_rhigh")
    with pytest.raises(MeasurementError, match="fs_rhigh"):
        reach.tables(str(tmp_path))


def corners_of(path):
    corners = {}
    while path:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
        for corner in config.get("corner", []):
            assert corner["name"] not in corners, f"{corner['name']} is defined twice"
            corners[corner["name"]] = corner
        path = config.get("include")
    return corners


def test_every_point_is_a_corner_at_the_production_point():
    corners = corners_of("doc/reach.toml")
    for name, (process, passives) in reach.POINTS.items():
        corner = corners[name]
        assert corner["process"] == process
        assert (corner["temp"], corner["vdd"]) == trim.PRODUCTION
        if passives == "nominal":
            assert "res" not in corner and "cap" not in corner
        else:
            assert corner["res"] == corner["cap"] == passives
    # corners that doc/datasheet.toml also defines are the same
    for name, corner in corners_of("doc/datasheet.toml").items():
        assert corners[name] == corner
