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
    """The tune bench's input schedule, sampled."""
    level = np.zeros_like(time)
    for value, begin in zip(tune.LEVELS, tune.level_starts()):
        level[time >= begin] = value
    level[time < tune.level_starts()[0]] = tune.LEVELS[0]
    return level


def write_sweep(path, slope_i, slope_q, stop=None):
    """Restored phases of two rings on straight tuning lines, as sines through vdd / 2."""
    stop = tune.windows()[-1][2] if stop is None else stop
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vin = input_at(time)
    columns = {"v(vin_i)": vin, "v(vin_q)": vin}
    for channel, slope in (("i", slope_i), ("q", slope_q)):
        frequency = OFFSET + slope * vin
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


@pytest.mark.parametrize("slope_i, slope_q, expected", [(9.0e6, 9.09e6, 0.990099), (9.09e6, 9.0e6, 1.0)])
def test_gain_mismatch_of_known_slopes(slope_i, slope_q, expected):
    assert pair_sweep.gain_mismatch_pct(slope_i, slope_q) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("slope_q", [0.0, -9e6, float("nan")])
def test_gain_mismatch_needs_rising_slopes(slope_q):
    with pytest.raises(ValueError):
        pair_sweep.gain_mismatch_pct(9e6, slope_q)


def test_deck_follows_the_tune_schedule():
    text = pair_sweep.deck("header.spice", "cells.spice")
    for begin in tune.level_starts()[1:]:
        assert f"{begin:.6g} " in text
    assert re.search(r"^Rsrc_i src_i vin_i 100$", text, re.M)
    assert re.search(r"^Rsrc_q src_q vin_q 100$", text, re.M)
    assert len(re.findall(r"^XMloadn_", text, re.M)) == 22
    assert f"{tune.windows()[-1][2]:.6g} 0 " in text


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_short_record_fails(tmp_path):
    write_sweep(tmp_path, 9e6, 9e6, stop=20e-6)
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
