# ============================================================================
# test_pair_counts.py  Pair transient schedule, count checks and power
# ============================================================================
import numpy as np
import pytest

from ermo import pair_counts
from ermo.clocked import CLOCK, FIRST_EDGE, edge
from ermo.pair_counts import CHANNELS, LEVELS, OPENING, STOP, count_errors
from ermo.waveform import RecordError

VDD = 1.2
STEP = 0.05e-9
SUPPLY_A = 300e-6
FREQUENCY = {"i": 5.3e6, "q": 6.1e6}


def ring_levels(time, frequency, began, phase=0.0):
    """Eleven restored phases of a ring that starts at began, phase k rising at k/22."""
    turns = np.where(time >= began, phase + (time - began) * frequency, 0.0)
    return [VDD * (((turns - k / 22) % 1.0) < 0.5) * (time >= began) for k in range(11)]


def synthetic(began=0.2e-6, swap=False, corrupt=None):
    """A record of the pair whose counts follow its restored edges exactly."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    moment = (time - FIRST_EDGE) % CLOCK
    rising = np.clip(moment / 0.5e-9, 0, 1)
    falling = np.clip((CLOCK / 2 - moment) / 0.5e-9 + 1, 0, 1)
    clock = np.where(time < FIRST_EDGE, 0.0, VDD * np.minimum(rising, falling))
    record = {"time": time, "v(clk)": clock}
    step = pair_counts.step_time(OPENING)
    for channel in CHANNELS:
        levels = ring_levels(time, FREQUENCY[channel], began, 0.1 if channel == "q" else 0.0)
        for phase, values in enumerate(levels):
            record[f"v(xdut.ph_{channel}{phase})"] = values
        source = np.where(time < 50e-9, time / 50e-9 * LEVELS[0][channel], LEVELS[0][channel])
        source = np.where(time >= step, np.minimum(LEVELS[0][channel] + (time - step) / pair_counts.RAMP
                                                   * (LEVELS[1][channel] - LEVELS[0][channel]), LEVELS[1][channel]),
                          source)
        record[f"v(src_{channel})"] = source
        record[f"v(vin_{channel})"] = source - 100.0 * 40e-6
    record["i(vdd)"] = np.full_like(time, -SUPPLY_A)

    # counts from the edges between clock crossings, shown 2 ns after each edge
    crossing = [edge(number) + 0.25e-9 for number in range(int((STOP - FIRST_EDGE) / CLOCK))]
    for channel in CHANNELS:
        source_channel = ("q" if channel == "i" else "i") if swap else channel
        levels = np.array([record[f"v(xdut.ph_{source_channel}{phase})"] for phase in range(11)]) > VDD / 2
        sampled = np.array([levels[:, np.searchsorted(time, moment)] for moment in crossing])
        counts = np.concatenate([[0], np.sum(sampled[1:] != sampled[:-1], axis=1)])
        if corrupt is not None:
            counts[corrupt] = (counts[corrupt] + 1) % 16
        index = np.clip(np.floor((time - FIRST_EDGE - 2e-9) / CLOCK).astype(int), 0, len(counts) - 1)
        for bit in range(4):
            record[f"v(y_{channel}{bit})"] = VDD * ((counts[index] >> bit) & 1)
    return record


# ----------------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------------

def test_schedule_opens_after_start_limit():
    assert edge(OPENING) >= pair_counts.START_LIMIT + pair_counts.SETTLE * CLOCK
    assert edge(OPENING - 1) < pair_counts.START_LIMIT + pair_counts.SETTLE * CLOCK
    (levels, first, last), (second, first_power, last_power) = pair_counts.windows(OPENING)
    assert levels == {"i": 0.7, "q": 0.9} and second == {"i": 1.0, "q": 1.0}
    assert last - first == 50 and first_power == last + pair_counts.GAP
    assert STOP == edge(last_power)


def test_deck_feeds_both_inputs_and_wires():
    text = pair_counts.deck("header.spice", "cells.spice")
    assert "Rsrc_i src_i vin_i 100" in text and "Rsrc_q src_q vin_q 100" in text
    assert "Lvdd vddwire vdd 1e-09" in text and "Lvss vsswire 0 1e-09" in text
    assert "Xdut vin_i vin_q vdd vss clk rst_n y_i0 y_i1 y_i2 y_i3 y_q0 y_q1 y_q2 y_q3 ermo_iq" in text
    assert f".tran 2e-10 {STOP:.6g} 0 1e-10" in text


# ----------------------------------------------------------------------------
# Count check
# ----------------------------------------------------------------------------

def test_count_errors_known_cases():
    assert count_errors([2, 3, 1], [2, 2, 1], [0, 1, 0, 0]) == []
    assert count_errors([2, 3, 2], [2, 2, 1], [0, 1, 0, 0]) == [2]
    assert count_errors([3, 2], [2, 2], [0, 1, 0]) == []
    assert count_errors([2, 3], [2, 2], [0, 1, 0]) == []
    assert count_errors([3, 3], [2, 2], [0, 1, 0]) == [1]
    assert count_errors([2, 2], [2, 2], [0, 1, 0]) == [1]
    assert count_errors([1, 2], [2, 2], [0, 0, 0]) == [0]


def test_count_errors_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        count_errors([1, 2], [1, 2], [0, 0])


def test_clean_record_has_no_count_error():
    found, means, wrong, first = pair_counts.results(synthetic(), VDD)
    assert wrong == [] and found["count_errors"] == 0
    assert found["counts_checked"] == 2 * (50 + 25) and first == OPENING
    for channel in CHANNELS:
        assert means[(0, channel)] == pytest.approx(22 * FREQUENCY[channel] / 25e6, abs=0.03)


def test_one_wrong_count_is_found():
    clock = OPENING + 7
    found, _, wrong, _ = pair_counts.results(synthetic(corrupt=clock), VDD)
    assert found["count_errors"] == 2
    assert any(f"clock {clock}" in line for line in wrong)


def test_swapped_channels_are_found():
    found, _, _, _ = pair_counts.results(synthetic(swap=True), VDD)
    assert found["count_errors"] > 20


def test_power_of_known_currents():
    found, _, _, _ = pair_counts.results(synthetic(), VDD)
    expected = SUPPLY_A * VDD + 2 * (1.0 - 100 * 40e-6) * 40e-6
    assert found["power_uw"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_late_start_fails():
    with pytest.raises(RecordError, match="had not started"):
        pair_counts.results(synthetic(began=1.1e-6), VDD)


def test_mid_rail_count_bit_fails():
    record = synthetic()
    record["v(y_q2)"] = np.full_like(record["time"], VDD / 2)
    with pytest.raises(RecordError, match="between the logic levels"):
        pair_counts.results(record, VDD)


def test_short_record_fails():
    record = synthetic()
    keep = record["time"] < STOP - 200e-9
    with pytest.raises(RecordError):
        pair_counts.results({name: values[keep] for name, values in record.items()}, VDD)


def test_wrong_input_level_fails():
    record = synthetic()
    record["v(src_i)"] = record["v(src_i)"] + 0.01
    with pytest.raises(RecordError, match="input I"):
        pair_counts.results(record, VDD)


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def line(slope):
    """A straight tuning line through 6 MHz at 0.8 V as a fifth-order polynomial."""
    return {"poly": np.array([0, 0, 0, 0, slope, 6e6 - 0.8 * slope])}


@pytest.mark.parametrize("worse", CHANNELS)
def test_model_error_picks_the_worse_channel(worse):
    sweep = {"i": line(8e6), "q": line(8e6)}
    span = 22 * 8e6 * 0.4 / 25e6
    means = {(0, "i"): 3.0, (0, "q"): 4.0}
    predicted = {"i": 3.0, "q": 4.0}
    predicted[worse] += 0.02 * span
    other = "q" if worse == "i" else "i"
    predicted[other] += 0.005 * span
    assert pair_counts.model_error_pct(means, predicted, sweep) == pytest.approx(2.0)


def test_model_error_fails_on_flat_tuning():
    with pytest.raises(ValueError):
        pair_counts.model_error_pct({(0, "i"): 1, (0, "q"): 1}, {"i": 1, "q": 1}, {"i": line(0.0), "q": line(8e6)})
