# ============================================================================
# test_pair_sweep.py  Tuning sweep of the I/Q pair and its gain mismatch
# ============================================================================
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ermo import pair_sweep, tune
from ermo.waveform import RecordError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 1e-9
OFFSET = -2.0e6


def input_at(time):
    """The pair sweep's input schedule, sampled."""
    level = np.zeros_like(time)
    for value, begin in zip(tune.LEVELS, tune.level_starts(pair_sweep.PERIODS, pair_sweep.SETTLE)):
        level[time >= begin] = value
    level[time < tune.LEAD] = tune.LEVELS[0]
    return level


def write_sweep(path, slope_i, slope_q, stop=None, offset_q=OFFSET):
    """Restored phases of two rings on straight tuning lines, as sines through vdd / 2."""
    stop = pair_sweep.windows()[-1][2] if stop is None else stop
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vin = input_at(time)
    columns = {"v(vin_i)": vin, "v(vin_q)": vin}
    for channel, slope, offset in (("i", slope_i, OFFSET), ("q", slope_q, offset_q)):
        frequency = offset + slope * vin
        turns = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP)])
        for index in range(pair_sweep.STAGES):
            columns[f"v(ph_{channel}{index})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (turns - index / 22)))
        for name, sign in zip(pair_sweep.ring_columns(channel), (1, -1)):
            columns[name] = 0.4 + sign * 0.2 * np.sin(2 * np.pi * turns)
    names = list(columns)
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path / pair_sweep.RECORD, data, fmt="%.12e", header=" ".join(["time"] + names), comments="")


# ----------------------------------------------------------------------------
# Known slopes
# ----------------------------------------------------------------------------

def test_known_slopes_read_back(tmp_path):
    write_sweep(tmp_path, 9.0e6, 9.09e6)
    found = pair_sweep.results(tmp_path, VDD)
    assert found["slope_i"] == pytest.approx(9.0e6, rel=1e-3)
    assert found["slope_q"] == pytest.approx(9.09e6, rel=1e-3)
    assert found["gain_mismatch_pct"] == pytest.approx(100 * (1 - 9.0 / 9.09), abs=0.02)
    for channel, slope in (("i", 9.0e6), ("q", 9.09e6)):
        level, frequency = found[channel]["table"][-1]
        assert level == pytest.approx(1.0)
        assert frequency == pytest.approx(OFFSET + slope, rel=1e-3)
        assert len(found[channel]["poly"]) == 6
        assert np.max(np.abs(found[channel]["rise"])) < 2e-3


def test_schedule_keeps_the_levels_and_shortens_the_windows():
    ours, tunes = pair_sweep.windows(), tune.windows()
    assert [level for level, *_ in ours] == tune.LEVELS
    for (_, begin, end), (_, tune_begin, tune_end) in zip(ours, tunes):
        assert end - begin == pytest.approx((tune_end - tune_begin) * 0.75, abs=1.1e-8)
    assert ours[-1][2] < 0.72 * tunes[-1][2]


@pytest.mark.parametrize("slope_i, slope_q, expected", [(9.0e6, 9.09e6, 0.990099), (9.09e6, 9.0e6, 1.0)])
def test_gain_mismatch_of_known_slopes(slope_i, slope_q, expected):
    assert pair_sweep.gain_mismatch_pct(slope_i, slope_q) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("slope_q", [0.0, -9e6, float("nan")])
def test_gain_mismatch_needs_rising_slopes(slope_q):
    with pytest.raises(ValueError):
        pair_sweep.gain_mismatch_pct(9e6, slope_q)


def test_deck_follows_the_shorter_schedule():
    text = pair_sweep.deck("header.spice", "cells.spice")
    for begin in tune.level_starts(pair_sweep.PERIODS, pair_sweep.SETTLE)[1:]:
        assert f"{begin:.6g} " in text
    assert re.search(r"^Rsrc_i src_i vin_i 100$", text, re.M)
    assert re.search(r"^Rsrc_q src_q vin_q 100$", text, re.M)
    assert len(re.findall(r"^XMloadn_", text, re.M)) == 22
    assert f"{pair_sweep.windows()[-1][2]:.6g} 0 " in text


def test_ring_at_seven_tenths_of_the_slowest_reads(tmp_path):
    # Q at 0.7 of the tune bench's slowest ring at every level, as a Q core
    # with four times its feed resistance nearly is: a gain row, not a failure
    floor = tune.FLOOR_HZ_PER_V * 0.7
    write_sweep(tmp_path, 9.0e6, floor, offset_q=0.7 * tune.FLOOR_HZ - floor * 0.6)
    found = pair_sweep.results(tmp_path, VDD)
    assert found["gain_mismatch_pct"] == pytest.approx(100 * (9.0e6 / floor - 1), rel=1e-3)


def test_fixed_phase_offsets_leave_the_frequency_alone():
    # Each restorer late by its own fixed part of a turn, as mismatch makes
    # it, in a window of 1.8 periods: a line through every edge leans on the
    # offsets, and the groups of whole periods do not
    time = np.arange(0.0, 2.0e-6, 0.2e-9)
    ring = 2.7e6
    offsets = np.random.default_rng(5).normal(0.0, 0.004, pair_sweep.STAGES)
    record = {"time": time}
    for index, offset in enumerate(offsets):
        record[tune.column(f"ph{index}")] = VDD / 2 * (1 + np.sin(2 * np.pi * (ring * time - index / 22 - offset)))
    start, stop = 0.3e-6, 0.3e-6 + 1.8 / ring
    assert pair_sweep.frequency(record, start, stop, VDD / 2) == pytest.approx(ring, rel=2e-5)
    assert abs(tune.phase_frequency(record, start, stop, VDD / 2) / ring - 1) > 2e-4


def test_window_without_two_whole_periods_fails():
    time = np.arange(0.0, 2.0e-6, 0.2e-9)
    record = {"time": time}
    for index in range(pair_sweep.STAGES):
        record[tune.column(f"ph{index}")] = VDD / 2 * (1 + np.sin(2 * np.pi * (1e6 * time - index / 22)))
    with pytest.raises(RecordError, match="two whole periods"):
        pair_sweep.frequency(record, 0.1e-6, 0.9e-6, VDD / 2)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_short_record_fails(tmp_path):
    write_sweep(tmp_path, 9e6, 9e6, stop=pair_sweep.windows()[-1][2] - 1e-6)
    with pytest.raises(RecordError, match="ends"):
        pair_sweep.results(tmp_path, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        pair_sweep.results(tmp_path, VDD)


def test_stopped_ring_fails(tmp_path):
    write_sweep(tmp_path, 9e6, 9e6)
    record = tmp_path / pair_sweep.RECORD
    lines = record.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(ph_q4)")
    held = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0.0"
        held.append(" ".join(fields))
    record.write_text("\n".join([lines[0]] + held) + "\n")
    with pytest.raises(RecordError):
        pair_sweep.results(tmp_path, VDD)


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "pair_garbled.dat", tmp_path / pair_sweep.RECORD)
    with pytest.raises(RecordError, match="unreadable"):
        pair_sweep.results(tmp_path, VDD)
