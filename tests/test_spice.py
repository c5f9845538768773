import math
import os
import shutil

import pytest

from bukas import spice, trim
from bukas.rf import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_read_table_pairs_complex_columns():
    scale, columns = spice.read_table(os.path.join(CASES, "wrdata_complex.txt"), ["s_2_1"])
    assert scale == [2.4e9, 2.44e9]
    assert columns["s_2_1"] == [complex(2.0, -1.0), complex(2.5, 0.5)]
    assert columns["v(b)"] == [1.3, 1.31]


def test_read_table_fails_on_garbled_and_missing_files(tmp_path):
    with pytest.raises(MeasurementError, match="unreadable"):
        spice.read_table(os.path.join(CASES, "wrdata_garbled.txt"))
    with pytest.raises(MeasurementError, match="fields"):
        spice.read_table(os.path.join(CASES, "wrdata_short_row.txt"))
    with pytest.raises(MeasurementError, match="missing"):
        spice.read_table(str(tmp_path / "absent.txt"))
    with pytest.raises(MeasurementError, match="not complex"):
        spice.read_table(os.path.join(CASES, "wrdata_complex.txt"), ["v(b)"])


PAD = [
    # matched pi attenuator of exactly a quarter of the power (6.02 dB) between rfin and rfout
    "Rshunt1 rfin 0 150",
    "Rseries rfin rfout 37.5",
    "Rshunt2 rfout 0 150",
]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("temp, expected_db", [(27.0, 6.13), (105.0, 6.91)])
def test_noise_figure_of_a_matched_pad(tmp_path, monkeypatch, temp, expected_db):
    # a matched pad of loss L at temperature T has F = 1 + (L - 1) T / 290
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    circuit = [line for line in trim.noise_fixture(PAD) if not line.startswith("Cpad")]
    figure = trim.noise_figure(str(tmp_path), "pad", circuit, trim.set_point(temp, 1.8, 0, 8))
    kelvin = temp + 273.15
    assert figure == pytest.approx(10 * math.log10(1 + 3 * kelvin / 290), abs=0.01)
    assert figure == pytest.approx(expected_db, abs=0.01)
