import pytest

from bukas import spread
from bukas.rf import MeasurementError


def write_samples(root, values):
    for number, value in enumerate(values, start=1):
        folder = root / "spec" / "steps" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"step1_error_db = 0.01\nstep_error_max_db = {value}\n")


def test_known_spread(tmp_path):
    write_samples(tmp_path, [0.1, 0.3, 0.2, 0.2])
    figures = spread.spread(spread.collect(str(tmp_path), 4))
    assert figures["samples"] == 4
    assert figures["step_error_mean_db"] == pytest.approx(0.2)
    assert figures["step_error_sigma_db"] == pytest.approx(0.0816497, rel=1e-5)
    assert figures["step_error_3sigma_db"] == pytest.approx(0.2 + 3 * 0.0816497, rel=1e-5)
    assert figures["step_error_worst_db"] == pytest.approx(0.3)


def test_worst_in_either_order():
    assert spread.spread([0.5, 0.1])["step_error_worst_db"] == 0.5
    assert spread.spread([0.1, 0.5])["step_error_worst_db"] == 0.5


def test_missing_or_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [0.1, 0.2, 0.3])
    with pytest.raises(MeasurementError, match="3 samples found, 4 expected"):
        spread.collect(str(tmp_path), 4)
    (tmp_path / "spec" / "steps" / "tt_sample_2" / "post.log").write_text("step_error_max_db = nan\n")
    with pytest.raises(MeasurementError):
        spread.collect(str(tmp_path), 3)
    (tmp_path / "spec" / "steps" / "tt_sample_2" / "post.log").write_text("step1_error_db = 0.1\n")
    with pytest.raises(MeasurementError, match="no step_error_max_db"):
        spread.collect(str(tmp_path), 3)
