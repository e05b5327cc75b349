# ============================================================================
# test_idle.py  Idle-tone map: levels, zone widths, map files, model run
# ============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from ermo import idle
from ermo.waveform import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# 10 MHz/V through -3 MHz: 4.4 counts at 0.8 V, 0.88 counts per 100 mV
LINE = np.array([0, 0, 0, 0, 1.0e7, -3.0e6])


# ----------------------------------------------------------------------------
# Parameters and levels
# ----------------------------------------------------------------------------

def test_polynomial_is_read_beside_other_keys():
    assert np.array_equal(idle.read_polynomial(CASES / "idle_model.txt"), LINE)


@pytest.mark.parametrize("case, message", [
    ("idle_model_garbled.txt", "not a number"),
    ("idle_model_absent.txt", "no model parameters"),
])
def test_bad_parameter_files_fail(case, message):
    with pytest.raises(RecordError, match=message):
        idle.read_polynomial(CASES / case)


def test_parameter_file_without_one_poly_fails(tmp_path):
    text = (CASES / "idle_model.txt").read_text()
    (tmp_path / "none.txt").write_text(text.replace("poly", "# poly"))
    (tmp_path / "twice.txt").write_text(text + "poly 0 0 0 0 1 0\n")
    (tmp_path / "short.txt").write_text(text.replace("1.0e7 -3.0e6", "1.0e7"))
    for name, message in (("none", "0 poly lines"), ("twice", "2 poly lines"), ("short", "6 finite values")):
        with pytest.raises(RecordError, match=message):
            idle.read_polynomial(tmp_path / f"{name}.txt")


def test_count_is_22_f_over_fs():
    assert idle.count_at(LINE, 0.8) == pytest.approx(4.4, abs=1e-12)
    assert idle.count_at(LINE, 1.0) == pytest.approx(6.16, abs=1e-12)


def test_level_inverts_the_count():
    assert idle.level_at(LINE, 4.0) == pytest.approx((4.0 * 25e6 / 22 + 3e6) / 1e7, abs=1e-12)
    curved = np.array([0, 0, 0, 2.0e6, 6.0e6, -2.0e6])
    for count in (2.5, 3.3, 4.5):
        assert idle.count_at(curved, idle.level_at(curved, count)) == pytest.approx(count, abs=1e-9)


def test_level_out_of_range_or_falling_fails():
    with pytest.raises(ValueError, match="outside"):
        idle.level_at(LINE, 7.0)
    with pytest.raises(ValueError, match="does not rise"):
        idle.level_at(-LINE, 4.0)


def test_fraction_grid():
    values = idle.fractions(0.02, 0.0005, 0.02)
    assert len(values) == 50 + 2 * 81 - 6
    assert values[0] == 0.0 and values[-1] < 1.0
    assert np.all(np.diff(values) > 0)
    for centre in (0.0, 0.5):
        near = values[np.abs((values - centre + 0.5) % 1.0 - 0.5) <= 0.02 + 1e-9]
        assert len(near) == 81
    with pytest.raises(ValueError):
        idle.fractions(0.01, 0.02, 0.01)


def test_levels_span_one_count_about_0_8_v():
    levels = idle.dc_levels(LINE, [0.0, 0.5, 0.8, 0.74, 0.76])
    counts = {fraction: count for fraction, count, _ in levels}

    # 4.4 counts at 0.8 V puts the window at 3.75 to 4.75
    assert counts == {0.0: pytest.approx(4.0), 0.5: pytest.approx(4.5), 0.8: pytest.approx(3.8),
                      0.74: pytest.approx(4.74), 0.76: pytest.approx(3.76)}
    for _, count, volts in levels:
        assert idle.count_at(LINE, volts) == pytest.approx(count, abs=1e-9)


# ----------------------------------------------------------------------------
# Zone width and worst floor
# ----------------------------------------------------------------------------

def test_zone_width_on_a_uniform_grid():
    values = np.arange(100) / 100
    floors = np.full(100, 90.0)
    floors[[10, 11, 12]] = 70.0
    assert idle.zone_width(values, floors) == pytest.approx(0.03)
    floors[[99, 0]] = 73.9
    assert idle.zone_width(values, floors) == pytest.approx(0.05)
    floors[50] = 74.0
    assert idle.zone_width(values, floors) == pytest.approx(0.05)


def test_zone_width_on_fine_steps_and_in_any_order():
    # fine points 0.001 apart about 0, coarse 0.1 apart elsewhere
    values = np.array([0.0, 0.001, 0.002, 0.1, 0.5, 0.9, 0.998, 0.999])
    floors = np.array([65.0, 66.0, 80.0, 88.0, 88.0, 88.0, 80.0, 70.0])
    assert idle.zone_width(values, floors) == pytest.approx(0.003)
    order = np.random.default_rng(2).permutation(len(values))
    assert idle.zone_width(values[order], floors[order]) == pytest.approx(0.003)


@pytest.mark.parametrize("values, floors", [
    ([0.0, 0.5, 0.5], [70.0, 80.0, 80.0]),
    ([0.0, 0.5, 1.0], [70.0, 80.0, 80.0]),
    ([0.0, 0.5], [70.0, float("nan")]),
    ([0.0, 0.5], [70.0]),
    ([0.0], [70.0]),
])
def test_bad_zone_inputs_fail(values, floors):
    with pytest.raises(ValueError):
        idle.zone_width(values, floors)


def test_summary_picks_the_worst_in_both_orders():
    rows = idle.read_map(CASES / "idle_map.csv")
    found = idle.summary(rows)
    assert found[("tt", -60.0)][:2] == (pytest.approx(65.391), 0.0)
    assert found[("tt", -45.0)][:2] == (pytest.approx(71.598), 0.0)
    assert found[("tt", -60.0)][3] == pytest.approx(0.25)

    rows[0]["floor_db"], rows[2]["floor_db"] = rows[2]["floor_db"], rows[0]["floor_db"]
    found = idle.summary(list(reversed(rows)))
    assert found[("tt", -60.0)][:2] == (pytest.approx(65.391), 0.5)


def test_summary_without_an_amplitude_fails():
    rows = [row for row in idle.read_map(CASES / "idle_map.csv") if row["amplitude_dbfs"] == -60]
    with pytest.raises(ValueError, match="no -45 dBFS point"):
        idle.summary(rows)


# ----------------------------------------------------------------------------
# Batches and map files
# ----------------------------------------------------------------------------

def test_batches_are_equal_and_padded():
    width, groups = idle.batches(list(range(70)), 32)
    assert width == 24
    assert [len(padded) for _, padded in groups] == [24, 24, 24]
    assert [channel for group, _ in groups for channel in group] == list(range(70))
    assert groups[-1][1][-3:] == [69, 69, 69]
    with pytest.raises(ValueError):
        idle.batches([], 32)


def test_map_file_round_trip(tmp_path):
    rows = idle.read_map(CASES / "idle_map.csv")
    idle.write_map(tmp_path / "idle.csv", rows)
    assert idle.read_map(tmp_path / "idle.csv") == rows


@pytest.mark.parametrize("case", ["idle_map_garbled.csv", "idle_map_absent.csv", "idle_model.txt"])
def test_bad_map_files_fail(case):
    with pytest.raises(RecordError):
        idle.read_map(CASES / case)


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def test_noiseless_ring_dips_near_a_whole_count(tmp_path):
    # An ideal first-order loop: the -60 dBFS floor falls well under 74 dB
    # on a whole count and stays near 88 dB a third of a count away.
    shutil.copy(CASES / "idle_model.txt", tmp_path / "model.txt")
    rows, _, _ = idle.run_map(tmp_path, ROOT, "line", [0.0, 0.3], batch=1)
    floor = {(row["count_fraction"], row["amplitude_dbfs"]): row["floor_db"] for row in rows}
    assert len(rows) == 4
    assert floor[(0.0, -60.0)] < 72.0
    assert floor[(0.3, -60.0)] > 82.0
    assert floor[(0.3, -45.0)] > 82.0


def test_model_run_without_parameters_fails(tmp_path):
    with pytest.raises(RecordError, match="no model parameters"):
        idle.run_map(tmp_path, ROOT, "line", [0.0, 0.3], batch=1)
