# ============================================================================
# test_noise.py  Noise bench logs, band fit and frequency noise
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from ermo import noise
from ermo.waveform import RecordError

CASES = Path(__file__).resolve().parent / "cases"

# band run grid, 10 points a decade from 1 Hz to 100 kHz
GRID = 10 ** (np.arange(51) / 10)

# synthetic band run of noise_cells.log
FLOOR   = 2e-16
FLICKER = 3e-11
WHOLE   = 2e-5 ** 2


def density(floor, flicker, frequency=GRID):
    return np.sqrt(floor + flicker / frequency)


def real_log():
    return (CASES / "noise_tt.log").read_text()


def row(index, frequency, value):
    return f"{index}\t{frequency:.10e}\t{value:.10e}\t"


def table_row(text, index):
    return next(line for line in text.splitlines() if line.startswith(f"{index}\t"))


# ----------------------------------------------------------------------------
# Cell runs and frequency noise
# ----------------------------------------------------------------------------

def test_frequency_noise_known_answer():
    # 1 mV over 1e8 V/s is 10 ps an edge, and 22 edges give 2.2e-21 s^2.
    assert noise.frequency_noise(1e-3, 1e8, 5e6) == pytest.approx(2 * 5e6 ** 3 * 22 * 1e-22, rel=1e-12)
    with pytest.raises(ValueError):
        noise.frequency_noise(0.0, 1e8, 5e6)


def test_crossing_slew_of_a_sine():
    time = np.arange(0.0, 2e-6, 0.1e-9)
    record = {"time": time, "v(xdut.p0)": 0.4 + 0.2 * np.sin(2 * np.pi * 3e6 * time),
              "v(xdut.n0)": 0.4 - 0.2 * np.sin(2 * np.pi * 3e6 * time)}
    assert noise.crossing_slew(record, 0.0, 2e-6) == pytest.approx(0.4 * 2 * np.pi * 3e6, rel=1e-3)


def test_noise_log_is_read():
    found = noise.results((CASES / "noise_cells.log").read_text())
    assert found["differential"] == pytest.approx(2.5e-4)
    assert found["single-ended"] == pytest.approx(1.5e-4)
    assert found["single-ended_feed_share"] == pytest.approx((2 * 3e-5 ** 2 + 4e-5 ** 2) / 1.5e-4 ** 2)
    assert found["point"]["bias"] == pytest.approx(0.2846)


def test_noise_log_without_total_fails():
    text = (CASES / "noise_cells.log").read_text().replace("onoise_total = 1.5e-04", "")
    with pytest.raises(RecordError):
        noise.results(text)


# ----------------------------------------------------------------------------
# Band fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("floor, flicker", [
    (2e-16, 3e-11),    # corner near 150 kHz, 1/f over the whole table
    (1e-14, 3e-14),    # corner at 3 Hz, the floor over nearly all of it
    (1e-15, 1e-12),    # corner at 1 kHz
])
def test_fit_recovers_both_terms(floor, flicker):
    fitted = noise.fit_band(GRID, density(floor, flicker))
    assert fitted == pytest.approx((floor, flicker), rel=0.01)


@pytest.mark.parametrize("floor, flicker", [(2e-16, 3e-11), (1e-15, 1e-12)])
def test_fit_keeps_a_small_floor_under_ripple(floor, flicker):
    # A fit on absolute error turns the first of these floors negative.
    ripple = 1 + 0.001 * np.random.default_rng(1).standard_normal(len(GRID))
    fitted = noise.fit_band(GRID, density(floor, flicker) * ripple)
    assert fitted == pytest.approx((floor, flicker), rel=0.01)


@pytest.mark.parametrize("scale_floor, scale_flicker", [(2, 1), (1, 2)])
def test_fit_sees_a_factor_of_2(scale_floor, scale_flicker):
    base = 1e-15, 1e-12
    fitted = noise.fit_band(GRID, density(base[0] * scale_floor, base[1] * scale_flicker))
    assert fitted[0] / base[0] == pytest.approx(scale_floor, rel=0.01)
    assert fitted[1] / base[1] == pytest.approx(scale_flicker, rel=0.01)


def test_fit_of_pure_flicker_holds_the_floor_at_zero():
    # A floor slightly below zero fits best, and is held at zero.
    floor, flicker = noise.fit_band(GRID, np.sqrt(1e-11 / GRID - 1e-18))
    assert floor == 0.0
    assert flicker == pytest.approx(1e-11, rel=0.01)


def test_fit_of_white_noise_holds_the_flicker_term_at_zero():
    floor, flicker = noise.fit_band(GRID, np.sqrt(1e-16 - 1e-19 / GRID))
    assert flicker == 0.0
    assert floor == pytest.approx(1e-16, rel=0.01)


@pytest.mark.parametrize("values", [
    np.sqrt(1e-11 / GRID - 0.5e-16),    # needs a floor far below zero
    np.sqrt(1e-11 / GRID ** 2),         # 1/f^2
])
def test_fit_that_misses_the_table_fails(values):
    with pytest.raises(RecordError):
        noise.fit_band(GRID, values)


def test_densities_of_fit_and_table():
    values = density(FLOOR, FLICKER)
    assert noise.fit_density(FLOOR, FLICKER, 10.0) == pytest.approx(np.sqrt(2e-16 + 3e-12))
    assert noise.table_density(GRID, values, 1e3) == pytest.approx(np.sqrt(2e-16 + 3e-14), rel=1e-9)

    # halfway between grid points on a 1/f slope
    pure = np.sqrt(1e-12 / GRID)
    assert noise.table_density(GRID, pure, 10 ** 2.05) == pytest.approx(np.sqrt(1e-12 / 10 ** 2.05), rel=1e-9)
    with pytest.raises(ValueError):
        noise.table_density(GRID, values, 0.5)


# ----------------------------------------------------------------------------
# Band rms
# ----------------------------------------------------------------------------

def test_band_edges_follow_the_spectrum():
    assert noise.band_edges(512) == pytest.approx((47.684, 24414.06), rel=1e-4)
    assert noise.band_edges(256) == pytest.approx((95.367, 48828.12), rel=1e-4)
    with pytest.raises(ValueError):
        noise.band_edges(128)


def test_band_rms_against_closed_form_and_integral():
    low, high = 47.684, 24414.06

    # 1e-16 * 24366.4 + 1e-11 * ln(512) = 6.4820e-11 V^2
    assert noise.band_rms(1e-16, 1e-11, low, high) == pytest.approx(np.sqrt(6.4820e-11), rel=1e-4)

    frequency = np.geomspace(low, high, 200001)
    power = noise.fit_density(1e-16, 1e-11, frequency) ** 2
    integral = np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))
    assert noise.band_rms(1e-16, 1e-11, low, high) == pytest.approx(np.sqrt(integral), rel=1e-6)


@pytest.mark.parametrize("term", [0, 1])
def test_band_rms_sees_a_factor_of_2(term):
    terms = [1e-16, 1e-11]
    base = noise.band_rms(*terms, 47.684, 24414.06) ** 2
    terms[term] *= 2
    grown = noise.band_rms(*terms, 47.684, 24414.06) ** 2
    share = [1e-16 * (24414.06 - 47.684), 1e-11 * np.log(512)][term]
    assert grown - base == pytest.approx(share, rel=1e-4)


def test_band_rms_refuses_a_reversed_band_or_negative_terms():
    with pytest.raises(ValueError):
        noise.band_rms(1e-16, 1e-11, 24414.06, 47.684)
    with pytest.raises(ValueError):
        noise.band_rms(-1e-16, 1e-11, 47.684, 24414.06)


def test_level_under_full_scale():
    # full scale is 0.2 V peak, 0.14142 V rms
    assert noise.below_full_scale_db(14.142e-6) == pytest.approx(80.0, abs=1e-3)
    assert noise.below_full_scale_db(28.284e-6) == pytest.approx(80.0 - 6.0206, abs=1e-3)


# ----------------------------------------------------------------------------
# Flicker contributors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_contributors_in_both_orders(order):
    powers = dict(list({"xdut.xmp3": 4.0, "xnext.xmn1": 1.0, "xdut.xmp5": 3.0, "xfeed.xrt1": 2.0}.items())[::order])
    assert noise.largest(powers, 20.0) == [("xdut.xmp3", 0.2), ("xdut.xmp5", 0.15), ("xfeed.xrt1", 0.1)]


def test_cell_devices_add_over_the_cells():
    powers = {"xdut.xmp3": 4.0, "xbias1.xmp3": 1.5, "xdut.xmp5": 5.0, "xfeed.xrt1": 2.0, "rsrc": 0.5}
    assert noise.by_cell_device(powers) == {"xmp3": 5.5, "xmp5": 5.0, "xrt1": 2.0, "rsrc": 0.5}


def test_flicker_sources_of_a_device_add():
    text = (CASES / "noise_cells.log").read_text()
    powers = noise.flicker_powers(noise.section(text, "input"))
    assert powers["xdut.xmp5"] == pytest.approx(3e-6 ** 2 + 4e-6 ** 2)
    assert powers["xdut.xmp3"] == pytest.approx(8e-6 ** 2)
    assert powers["xfeed.xrt1"] == pytest.approx(1e-6 ** 2)
    assert powers["rsrc"] == 0.0


# ----------------------------------------------------------------------------
# Band run of a log
# ----------------------------------------------------------------------------

def test_band_run_of_a_synthetic_log():
    found = noise.results((CASES / "noise_cells.log").read_text())["input"]
    assert (found["floor"], found["flicker"]) == pytest.approx((FLOOR, FLICKER), rel=1e-3)
    assert found["density_10hz"] == pytest.approx(np.sqrt(2e-16 + 3e-12), rel=1e-4)
    assert found["table_1khz"] == pytest.approx(np.sqrt(2e-16 + 3e-14), rel=1e-9)
    assert found["rms_512"] == pytest.approx(np.sqrt(FLOOR * (24414.06 - 47.684) + FLICKER * np.log(512)), rel=1e-4)
    assert found["rms_256"] == pytest.approx(np.sqrt(FLOOR * (48828.12 - 95.367) + FLICKER * np.log(512)), rel=1e-4)

    # xdut.xmp5 comes third only if its two sources add
    names = [name for name, _ in found["contributors"]]
    assert names == ["xdut.xmp3", "xnext.xmn1", "xdut.xmp5"]
    assert found["contributors"][0][1] == pytest.approx(64e-12 / WHOLE)
    assert found["cell_devices"][1] == ("xmn1", pytest.approx(36e-12 / WHOLE))
    assert found["feed_share"] == pytest.approx((1e-12 + 4e-12) / WHOLE)


def test_band_run_of_a_real_log():
    found = noise.results(real_log())["input"]
    assert found["table_10hz"] == pytest.approx(1.6086903598e-06, rel=1e-9)
    assert found["density_10hz"] == pytest.approx(found["table_10hz"], rel=0.01)
    assert found["density_1khz"] == pytest.approx(found["table_1khz"], rel=0.01)
    assert found["contributors"][0][0] in ("xdut.xmp3", "xdut.xmp4")
    assert found["feed_share"] > 0


# ----------------------------------------------------------------------------
# Missing, cut and garbled band runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["noise_cut.log", "noise_garbled.log"])
def test_cut_or_garbled_log_fails(name):
    with pytest.raises(RecordError):
        noise.results((CASES / name).read_text())


def test_log_without_band_run_fails():
    with pytest.raises(RecordError):
        noise.results(real_log().replace("== input", ""))


def test_log_without_table_fails():
    text = real_log()
    with pytest.raises(RecordError):
        noise.results(text[:text.index("Index   frequency")])


def test_table_with_a_point_missing_fails():
    text = real_log()
    with pytest.raises(RecordError):
        noise.results(text.replace(table_row(text, 50) + "\n", ""))


def test_table_with_frequencies_out_of_order_fails():
    text = real_log()
    swapped = text.replace(table_row(text, 20), row(20, GRID[21], 5e-7)).replace(table_row(text, 21), row(21, GRID[20], 5e-7))
    with pytest.raises(RecordError):
        noise.results(swapped)


@pytest.mark.parametrize("value", [0.0, -1.6e-6])
def test_table_with_a_non_positive_density_fails(value):
    text = real_log()
    with pytest.raises(RecordError):
        noise.results(text.replace(table_row(text, 10), row(10, 10.0, value)))


def test_band_run_without_its_total_or_its_flicker_fails():
    part = noise.section(real_log(), "input")
    with pytest.raises(RecordError):
        noise.band_noise(part.replace("inoise_total = ", "inoise_sum = "))
    with pytest.raises(RecordError):
        noise.band_noise(part.replace("_flicker =", "_other =").replace("1/f noise", "other").replace("_1overf", "_other"))


def test_garbled_noise_source_fails():
    part = noise.section(real_log(), "input")
    with pytest.raises(RecordError):
        noise.band_noise(part.replace("nsg13_lv_pmos_flicker = 0.0", "nsg13_lv_pmos_flicker = O.0", 1))
