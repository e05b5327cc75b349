# ============================================================================
# test_pair_mismatch.py  Gain error statistics of the pair's samples
# ============================================================================
import math

import pytest

from ermo import pair_mismatch
from ermo.waveform import RecordError


def write_run(root, name, slope_i, slope_q, printed=None):
    folder = root / "spec" / "pair_sweep" / name
    folder.mkdir(parents=True)
    mismatch = 100 * abs(slope_i / slope_q - 1) if printed is None else printed
    folder.joinpath("command.log").write_text(
        f"# pair: sweep done\nslope_i_hz_per_v = {slope_i:.9g}\nslope_q_hz_per_v = {slope_q:.9g}\n"
        f"iq_gain_mismatch_pct = {mismatch:.9g}\n")


def test_known_errors(tmp_path):
    errors = [0.002, -0.001, 0.0015, -0.0015]
    for sample, error in enumerate(errors, start=1):
        write_run(tmp_path, f"tt_sample_{sample}", 9e6 * (1 + error), 9e6)
    write_run(tmp_path, "tt", 9e6, 9e6)
    runs = pair_mismatch.read_runs([tmp_path])
    assert [sample for sample, _ in runs["tt"]] == [1, 2, 3, 4]
    row = pair_mismatch.summary(runs["tt"])
    assert row["mean_pct"] == pytest.approx(0.025, abs=1e-6)
    assert row["worst_pct"] == pytest.approx(0.2, abs=1e-6)
    assert row["sigma_pct"] == pytest.approx(0.17559, abs=1e-4)
    assert row["three_sigma_pct"] == pytest.approx(0.025 + 3 * 0.17559, abs=3e-4)


def test_worst_keeps_its_sign_in_both_orders(tmp_path):
    for sample, error in enumerate([0.001, -0.004], start=1):
        write_run(tmp_path / "a", f"tt_sample_{sample}", 9e6 * (1 + error), 9e6)
    for sample, error in enumerate([-0.004, 0.001], start=1):
        write_run(tmp_path / "b", f"tt_sample_{sample}", 9e6 * (1 + error), 9e6)
    for folder in ("a", "b"):
        row = pair_mismatch.summary(pair_mismatch.read_runs([tmp_path / folder])["tt"])
        assert row["worst_pct"] == pytest.approx(-0.4, abs=1e-6)


def test_image_rejection_of_known_gain_error():
    assert pair_mismatch.image_rejection_db(0.01) == pytest.approx(20 * math.log10(2.01 / 0.01))
    assert pair_mismatch.image_rejection_db(0.02) == pytest.approx(pair_mismatch.image_rejection_db(0.01) - 6.0, abs=0.05)


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "pair_sweep" / "tt_sample_1"
    folder.mkdir(parents=True)
    folder.joinpath("command.log").write_text("slope_i_hz_per_v = 9e6\n")
    with pytest.raises(RecordError, match="slope_q_hz_per_v"):
        pair_mismatch.read_runs([tmp_path])


def test_disagreeing_log_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", 9.09e6, 9e6, printed=0.1)
    with pytest.raises(RecordError, match="disagree"):
        pair_mismatch.read_runs([tmp_path])


def test_no_samples_fail(tmp_path):
    write_run(tmp_path, "tt", 9e6, 9e6)
    with pytest.raises(RecordError):
        pair_mismatch.read_runs([tmp_path])
    with pytest.raises(RecordError):
        pair_mismatch.read_runs([tmp_path / "nothing"])
    with pytest.raises(RecordError):
        pair_mismatch.summary([(1, 0.001)])
