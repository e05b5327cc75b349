# ============================================================================
# test_pull.py  Beat run of the pair and its pull
# ============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from ermo import pull, spectrum
from ermo.waveform import RecordError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 1e-9
SLOPE = 9e6
FREQUENCY_I = 5.2e6


def phase_of(time, mean, wobble, beat, angle):
    """Ring phase in turns for a frequency mean + wobble cos(2 pi beat t + angle)."""
    steady = mean * time
    if wobble == 0:
        return steady
    return steady + wobble / (2 * np.pi * beat) * (np.sin(2 * np.pi * beat * time + angle) - np.sin(angle))


def write_pair(path, split=200e3, wobble_i=0.0, wobble_q=0.0, angle=0.7, stop=pull.STOP, late=None, third=0.0,
               jitter=0.0):
    """Restored phases of two rings that beat at split, as sines through vdd / 2.

    The two rings pull in opposite senses, as two coupled rings do. third adds
    a wobble at three times the beat to ring I, and jitter a seeded random
    phase error of that rms in turns, drawn every 20 ns. With late, phase
    ph_i3 stays low until that moment.
    """
    time = np.arange(0.0, stop + STEP / 2, STEP)
    columns = {"v(vin_i)": np.full_like(time, pull.LEVEL_I), "v(vin_q)": np.full_like(time, pull.LEVEL_Q)}
    rings = {
        "i": phase_of(time, FREQUENCY_I, wobble_i, split, angle) + phase_of(time, 0.0, third, 3 * split, 3 * angle),
        "q": phase_of(time, FREQUENCY_I + split, -wobble_q, split, angle),
    }
    knots = np.arange(0.0, stop + 40e-9, 20e-9)
    noise = np.random.default_rng(7)
    for channel in rings:
        rings[channel] += np.interp(time, knots, jitter * noise.standard_normal(len(knots)))
    for channel, turns in rings.items():
        for index in range(pull.STAGES):
            columns[f"v(ph_{channel}{index})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (turns - index / 22)))
    if late is not None:
        columns["v(ph_i3)"] = np.where(time < late, 0.0, columns["v(ph_i3)"])
    names = list(columns)
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path / pull.RECORD, data, fmt="%.12e", header=" ".join(["time"] + names), comments="")


def expected_dbfs(pull_hz):
    return 20 * np.log10(pull_hz / SLOPE / spectrum.FULL_SCALE_V)


# ----------------------------------------------------------------------------
# Known pull
# ----------------------------------------------------------------------------

def test_known_wobble_reads_back(tmp_path):
    write_pair(tmp_path, wobble_i=800.0, wobble_q=800.0)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert found["pull_hz_i"] == pytest.approx(800.0, rel=0.03)
    assert found["pull_hz_q"] == pytest.approx(800.0, rel=0.03)
    assert found["beat_hz"] == pytest.approx(200e3, rel=0.005)
    assert found["beats"] == pytest.approx(200e3 * (pull.STOP - found["start_us"] * 1e-6), rel=0.02)
    assert found["iq_pull_dbfs"] == pytest.approx(expected_dbfs(800.0), abs=0.3)


def test_steady_pair_reads_near_zero(tmp_path):
    # The limit is about 127 Hz, so the measurement's own floor must sit far under it
    write_pair(tmp_path)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert found["pull_hz_i"] < 2.0
    assert found["pull_hz_q"] < 2.0


def test_wobble_with_third_harmonic(tmp_path):
    # at the beat's peak both terms add
    write_pair(tmp_path, wobble_i=600.0, third=200.0)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert found["pull_hz_i"] == pytest.approx(800.0, rel=0.03)


@pytest.mark.parametrize("wobble", [0.0, 800.0])
def test_edge_jitter_is_rejected(tmp_path, wobble):
    # 6e-5 turns is about 12 ps an edge, some 150 Hz rms on a raw turn frequency
    write_pair(tmp_path, wobble_i=wobble, wobble_q=wobble, jitter=6e-5)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert found["pull_hz_i"] == pytest.approx(wobble, abs=40.0)
    assert found["pull_hz_q"] == pytest.approx(wobble, abs=40.0)


def test_start_and_mode(tmp_path):
    write_pair(tmp_path, wobble_i=300.0)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE)

    # phase 10 rises last, 10/22 of a turn after phase 0, in its third turn
    assert found["start_us"] == pytest.approx((2 + 10 / 22) / FREQUENCY_I * 1e6, rel=0.01)
    assert found["mode_ratio_i"] == pytest.approx(1.0, abs=0.01)
    assert found["mode_ratio_q"] == pytest.approx(1.0, abs=0.01)


def test_pull_is_referred_through_its_own_slope(tmp_path):
    write_pair(tmp_path, wobble_i=500.0, wobble_q=500.0)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE / 2)
    assert found["iq_pull_dbfs"] == pytest.approx(expected_dbfs(2 * 500.0), abs=0.3)


@pytest.mark.parametrize("wobble_i, wobble_q", [(1600.0, 400.0), (400.0, 1600.0)])
def test_larger_ring_is_taken(tmp_path, wobble_i, wobble_q):
    write_pair(tmp_path, wobble_i=wobble_i, wobble_q=wobble_q)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert found["pull_hz_i"] == pytest.approx(wobble_i, rel=0.03)
    assert found["pull_hz_q"] == pytest.approx(wobble_q, rel=0.03)
    assert found["iq_pull_dbfs"] == pytest.approx(expected_dbfs(1600.0), abs=0.3)


def test_dbfs_of_a_known_wobble():
    # 1.8 kHz on 9 MHz/V is 200 uV, 60 dB under the 0.2 V full-scale amplitude
    assert pull.dbfs(1800.0, 9e6) == pytest.approx(-60.0, abs=1e-9)
    with pytest.raises(ValueError):
        pull.dbfs(1800.0, -9e6)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_too_few_beats_fail(tmp_path):
    write_pair(tmp_path, split=120e3, wobble_i=500.0)
    with pytest.raises(RecordError, match="beats"):
        pull.results(tmp_path, VDD, SLOPE, SLOPE)


def test_late_phase_sets_the_start(tmp_path):
    # The start is a figure for the pair_start row to judge, not a failed record
    write_pair(tmp_path, late=1.2e-6, wobble_i=800.0, wobble_q=800.0)
    found = pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert 1.2 < found["start_us"] < 1.2 + 3 / FREQUENCY_I * 1e6
    assert found["pull_hz_i"] == pytest.approx(800.0, rel=0.03)


def test_phase_that_never_rises_gives_no_start(tmp_path):
    write_pair(tmp_path, late=pull.STOP + 1e-6)
    with pytest.raises(pull.RingMiss, match="ph_i3") as miss:
        pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert miss.value.start_us is None


def test_too_few_beats_keep_the_start(tmp_path):
    write_pair(tmp_path, split=120e3)
    with pytest.raises(pull.RingMiss, match="beats") as miss:
        pull.results(tmp_path, VDD, SLOPE, SLOPE)
    assert 0 < miss.value.start_us < 1.0


def test_short_record_fails(tmp_path):
    write_pair(tmp_path, stop=15e-6)
    with pytest.raises(RecordError, match="ends"):
        pull.results(tmp_path, VDD, SLOPE, SLOPE)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        pull.results(tmp_path, VDD, SLOPE, SLOPE)


@pytest.mark.parametrize("case, reason", [("pull_garbled.dat", "unreadable"), ("pull_columns.dat", "no column")])
def test_garbled_record_fails(tmp_path, case, reason):
    shutil.copy(CASES / case, tmp_path / pull.RECORD)
    with pytest.raises(RecordError, match=reason):
        pull.results(tmp_path, VDD, SLOPE, SLOPE)
