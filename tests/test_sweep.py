# ============================================================================
# test_sweep.py  Bracketed SNDR peak, 0 dB crossing and amplitude grid
# ============================================================================
import numpy as np
import pytest

from ermo import model, plots, spectrum
from ermo.sweep import bracketed_peak, zero_crossing
from test_spectrum import tone_and_noise

GRID = model.AMPLITUDES


def peaked(best_dbfs, best_db=58.4, slope=0.69):
    """SNDR falling slope dB per dB of amplitude on either side of best_dbfs."""
    return {dbfs: best_db - slope * abs(dbfs - best_dbfs) for dbfs in GRID}


# ----------------------------------------------------------------------------
# Amplitude grid
# ----------------------------------------------------------------------------

def test_signoff_grid(monkeypatch):
    monkeypatch.delenv("ERMO_CURVES", raising=False)
    assert GRID == [-30, -27, -24, -21, -18, -15, -12, -9, -6, -3, -0.5]
    assert model.amplitudes_at(512) == [-60] + GRID
    assert model.amplitudes_at(256) == [-60]


def test_curve_grid(monkeypatch):
    monkeypatch.setenv("ERMO_CURVES", "1")
    for osr in model.RATIOS:
        amplitudes = model.amplitudes_at(osr)
        assert amplitudes[0] == model.SMALL
        assert len(set(amplitudes)) == len(amplitudes)
        assert set(GRID) < set(amplitudes)
        levels = sorted(amplitudes)
        assert levels[0] == -100 and levels[-1] == 0
        assert max(np.diff(levels)) <= 5


# ----------------------------------------------------------------------------
# Peak
# ----------------------------------------------------------------------------

def test_interior_peak():
    assert bracketed_peak(peaked(-21), GRID) == (-21, pytest.approx(58.4))
    assert bracketed_peak(peaked(-3), GRID) == (-3, pytest.approx(58.4))


def test_peak_at_low_end_fails():
    sndr = peaked(-40)
    with pytest.raises(ValueError, match=r"low end of the grid \(-30 dBFS\)") as error:
        bracketed_peak(sndr, GRID)
    assert f"{sndr[-30]:.2f} dB" in str(error.value)
    assert f"{sndr[-27]:.2f} dB at -27 dBFS" in str(error.value)


def test_peak_at_high_end_fails():
    with pytest.raises(ValueError, match=r"high end of the grid \(-0.5 dBFS\)"):
        bracketed_peak(peaked(0), GRID)


def test_unequal_values_in_both_orders():
    sndr = peaked(-21)
    sndr[-18] = sndr[-21] + 0.3
    assert bracketed_peak(sndr, GRID)[0] == -18
    sndr[-21], sndr[-18] = sndr[-18], sndr[-21]
    assert bracketed_peak(sndr, GRID)[0] == -21

    # neither the order of the grid nor that of the table matters
    backwards = dict(reversed(list(sndr.items())))
    assert bracketed_peak(backwards, list(reversed(GRID))) == bracketed_peak(sndr, GRID)


def test_ties():
    sndr = peaked(-21)
    sndr[-15] = sndr[-21]
    assert bracketed_peak(sndr, GRID) == (-21, pytest.approx(58.4))

    # a best value shared with an end is not bracketed
    sndr = peaked(-21)
    sndr[-30] = sndr[-21]
    with pytest.raises(ValueError, match="low end"):
        bracketed_peak(sndr, GRID)
    sndr = peaked(-21)
    sndr[-0.5] = sndr[-21]
    with pytest.raises(ValueError, match="high end"):
        bracketed_peak(sndr, GRID)


@pytest.mark.parametrize("value, message", [
    (float("nan"), "not finite"),
    (float("inf"), "not finite"),
    (None, "not a number"),
    ("52.4 dB", "not a number"),
])
def test_garbled_values_fail(value, message):
    sndr = peaked(-21)
    sndr[-24] = value
    with pytest.raises(ValueError, match=f"-24 dBFS is {message}"):
        bracketed_peak(sndr, GRID)


def test_missing_and_short_grids_fail():
    sndr = peaked(-21)
    del sndr[-24]
    with pytest.raises(ValueError, match="no SNDR at -24 dBFS"):
        bracketed_peak(sndr, GRID)
    with pytest.raises(ValueError, match="at least 3"):
        bracketed_peak({-6: 50.0, -3: 52.0}, [-6, -3])
    with pytest.raises(ValueError, match="twice"):
        bracketed_peak(peaked(-21), GRID + [-21])


def test_points_beside_the_grid_are_ignored():
    # A curve point beside the grid (here a higher one at -35 dBFS) must not move the peak.
    sndr = peaked(-21)
    sndr[-35] = 70.0
    assert bracketed_peak(sndr, GRID)[0] == -21


# ----------------------------------------------------------------------------
# 0 dB crossing
# ----------------------------------------------------------------------------

def test_crossing_known_answers():
    assert zero_crossing({-95: -3.0, -90: 2.0, -85: 7.0}) == pytest.approx(-92.0)
    assert zero_crossing({-100: -10.0, -95: -5.0, -85: 5.0}) == pytest.approx(-90.0)

    # a line of slope 1 through 0 dB at -87.3 dBFS
    line = {dbfs: dbfs + 87.3 for dbfs in range(-100, 1, 5)}
    assert zero_crossing(line) == pytest.approx(-87.3)


def test_crossing_on_a_point():
    assert zero_crossing({-95: -2.0, -90: 0.0, -85: 3.0}) == pytest.approx(-90.0)


def test_crossing_ignores_order():
    ordered = {-100: -8.0, -95: -2.5, -90: 3.0}
    backwards = dict(reversed(list(ordered.items())))
    assert zero_crossing(backwards) == zero_crossing(ordered) == pytest.approx(-95 + 2.5 / 5.5 * 5)


def test_double_crossing_takes_the_lowest_rise():
    sndr = {-100: -10.0, -95: 1.0, -90: -1.0, -85: 5.0, -80: 10.0}
    assert zero_crossing(sndr) == pytest.approx(-100 + 10 / 11 * 5)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="already 3.00 dB at the lowest amplitude"):
        zero_crossing({-80: 3.0, -75: 8.0})
    with pytest.raises(ValueError, match="never reaches 0 dB"):
        zero_crossing({-100: -20.0, -95: -15.0, -90: -12.0})
    with pytest.raises(ValueError, match="not finite"):
        zero_crossing({-100: -5.0, -95: float("nan"), -90: 5.0})
    with pytest.raises(ValueError, match="at least 2"):
        zero_crossing({-90: 1.0})


# ----------------------------------------------------------------------------
# Bench figures from synthetic records
# ----------------------------------------------------------------------------

def runs_of(sndr_512, sndr_256):
    """{osr: {dbfs: words}} of tones of known SNDR, 4 counts full scale."""
    runs = {}
    for osr, table in ((512, sndr_512), (256, sndr_256)):
        runs[osr] = {}
        for seed, (dbfs, value) in enumerate(table.items()):
            amplitude = 2.0 * 10 ** (dbfs / 20)
            runs[osr][dbfs], _ = tone_and_noise(osr, amplitude, value, 5.0, seed)
    return runs


def test_figures_pick_the_bracketed_peak():
    sndr = {model.SMALL: 30.0, **peaked(-18, best_db=57.0)}
    runs = runs_of(sndr, {model.SMALL: 22.0})
    table = model.sndr_table(runs)
    found = model.figures(runs, table)
    assert found["sndr_peak_db"] == pytest.approx(57.0, abs=0.1)
    assert found["sndr_peak_amplitude_dbfs"] == -18
    assert found["dr_osr512_db"] == pytest.approx(90.0, abs=0.1)
    assert found["dr_osr256_db"] == pytest.approx(82.0, abs=0.1)
    assert len(table) == len(GRID) + 2


def test_figures_stop_on_an_edge_peak():
    sndr = {model.SMALL: 30.0, **peaked(-33, best_db=57.0)}
    runs = runs_of(sndr, {model.SMALL: 22.0})
    with pytest.raises(ValueError, match="low end"):
        model.figures(runs, model.sndr_table(runs))


def test_figures_give_the_crossings_with_curves():
    curve = {dbfs: dbfs + 88.0 for dbfs in range(-100, -35, 5)}
    sndr_512 = {model.SMALL: 28.0, **curve, **peaked(-18, best_db=57.0)}
    sndr_256 = {dbfs: value - 6.0 for dbfs, value in sndr_512.items()}
    runs = runs_of(sndr_512, sndr_256)
    found = model.figures(runs, model.sndr_table(runs), curves=True)
    assert found["sndr_zero_osr512_dbfs"] == pytest.approx(-88.0, abs=0.1)
    assert found["sndr_zero_osr256_dbfs"] == pytest.approx(-82.0, abs=0.1)
    assert spectrum.dynamic_range_db(28.0) == pytest.approx(found["dr_osr512_db"], abs=0.1)


# ----------------------------------------------------------------------------
# Curve plot
# ----------------------------------------------------------------------------

def test_curve_legend_figures():
    amplitudes = np.arange(-100.0, 1.0, 5.0)
    dynamic_range, crossing = plots.curve_figures(amplitudes, amplitudes + 86.0)
    assert dynamic_range == pytest.approx(86.0)
    assert crossing == pytest.approx(-86.0)


def test_curve_without_its_figures_fails():
    amplitudes = np.arange(-50.0, 1.0, 5.0)
    with pytest.raises(plots.PlotError, match="no -60 dBFS point"):
        plots.curve_figures(amplitudes, amplitudes + 86.0)
    amplitudes = np.arange(-80.0, 1.0, 5.0)
    with pytest.raises(plots.PlotError, match="no 0 dB crossing"):
        plots.curve_figures(amplitudes, amplitudes + 86.0)


def test_garbled_sndr_table_fails(tmp_path, capsys):
    (tmp_path / "sndr.csv").write_text("osr,amplitude_dbfs,sndr_db\n512,-60,30.8\n512,-30,4x8.7\n")
    assert plots.main(["--model", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "unreadable line" in capsys.readouterr().err
