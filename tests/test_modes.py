# ============================================================================
# test_modes.py  Seeded-mode measurements on synthetic records
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from ermo import modes
from ermo.startup import ring_columns
from ermo.waveform import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 1e-9
STAGES = 11


def seeded_record(stop, level=0.6, frequency=2e6, waves=(3, 1), change=(0.5e-6, 0.4e-6), stopped=None):
    """Ring nodes and restored first phase of both seeds.

    Seed i holds three or five waves, as seeded, until change[i] and then
    waves[i]. Stage k lags stage 0 by k * waves / 22 of a period, so the
    summed stage delays are waves / 2 periods. With stopped, every node holds
    its value from that moment on.
    """
    time = np.arange(0.0, stop + STEP / 2, STEP)
    held = time if stopped is None else np.minimum(time, stopped)
    cycles = frequency * held
    record = {"time": time}
    for seed, final, moment in zip(modes.SEEDS, waves, change):
        count = np.where(time < moment, seed.waves, final)
        positives, negatives = ring_columns(seed.instance)
        for stage in range(STAGES):
            swing = 0.2 * np.sin(2 * np.pi * (cycles - count * stage / (2 * STAGES)))
            record[positives[stage]] = 0.4 + swing
            record[negatives[stage]] = 0.4 - swing
        restored = np.sin(2 * np.pi * (cycles - frequency * 3e-9))
        record[seed.phase] = VDD / 2 * (1 + np.tanh(4 * restored))
        record[seed.vin] = np.full_like(time, level - 0.005)
    return record


# ----------------------------------------------------------------------------
# Mode ratio
# ----------------------------------------------------------------------------

def test_fundamental_and_three_wave_rings():
    record = seeded_record(3.3e-6, waves=(3, 1))
    three, five = modes.SEEDS
    ratio, waves, settled = modes.seeded_mode(record, three, 0.6, VDD / 2)
    assert ratio == pytest.approx(1 / 3, abs=0.01)
    assert (waves, settled) == (3, 0.0)
    ratio, waves, settled = modes.seeded_mode(record, five, 0.6, VDD / 2)
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert waves == 1
    assert settled == pytest.approx(0.4e-6, abs=2 * STEP)


def test_five_waves_left_read_one_fifth():
    record = seeded_record(1.2e-6, level=1.0, frequency=6e6, waves=(1, 5), change=(0.2e-6, 2e-6))
    three, five = modes.SEEDS
    assert modes.seeded_mode(record, three, 1.0, VDD / 2)[:2] == (pytest.approx(1.0, abs=0.01), 1)
    assert modes.seeded_mode(record, five, 1.0, VDD / 2)[:2] == (pytest.approx(0.2, abs=0.01), 5)


def test_wave_count_of_the_deck_seeds():
    # The .ic lines of each instance, read as one sample, give its seeded
    # waves with every stage's two nodes apart (loops in antiphase).
    deck = (ROOT / "benches" / "modes.sp").read_text()
    values = {"high": 0.8, "low": 0.1}
    seeded = {name: values[level] for name, level in re.findall(r"v\((xdut\d\.[pn]\d+)\)=\{(high|low)\}", deck)}
    for seed in modes.SEEDS:
        positives, negatives = ring_columns(seed.instance)
        record = {name: np.array([seeded[name[2:-1]]] * 2) for name in positives + negatives}
        assert list(modes.wave_counts(record, seed.instance)) == [seed.waves, seed.waves]
        assert all(record[positive][0] != record[negative][0] for positive, negative in zip(positives, negatives))


def test_deck_follows_runs():
    deck = (ROOT / "benches" / "modes.sp").read_text()
    stops = [float(value) * 1e-6 for value in re.findall(r"^tran \S+ ([0-9.]+)u", deck, re.M)]
    assert stops == pytest.approx([stop for _, _, stop in modes.RUNS], rel=1e-9)
    levels = [float(re.search(r"^\.param level=([0-9.]+)", deck, re.M).group(1))]
    levels += [float(value) for value in re.findall(r"^alterparam level=([0-9.]+)", deck, re.M)]
    assert levels == [level for _, level, _ in modes.RUNS]
    written = re.findall(r"^wrdata modes_(\w+)\.dat (.*)$", deck, re.M)
    assert [(run, names.split()) for run, names in written] == [(run, modes.columns()) for run, _, _ in modes.RUNS]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_fails_when_the_ring_stops():
    record = seeded_record(3.3e-6, waves=(1, 1), stopped=2.0e-6)
    with pytest.raises(RecordError, match="stopped"):
        modes.seeded_mode(record, modes.SEEDS[0], 0.6, VDD / 2)


def test_fails_when_the_mode_changes_late():
    record = seeded_record(3.3e-6, waves=(1, 1), change=(2.5e-6, 0.4e-6))
    with pytest.raises(RecordError, match="too late"):
        modes.seeded_mode(record, modes.SEEDS[0], 0.6, VDD / 2)
    assert modes.seeded_mode(record, modes.SEEDS[1], 0.6, VDD / 2)[1] == 1


def test_fails_without_the_seed_or_at_the_wrong_level():
    record = seeded_record(3.3e-6, waves=(1, 1), change=(0.0, 0.4e-6))
    with pytest.raises(RecordError, match="not the 3 seeded"):
        modes.seeded_mode(record, modes.SEEDS[0], 0.6, VDD / 2)
    with pytest.raises(RecordError, match="input reads"):
        modes.seeded_mode(seeded_record(3.3e-6), modes.SEEDS[1], 1.0, VDD / 2)


def test_fails_on_too_short_a_run():
    record = seeded_record(0.8e-6, waves=(1, 1), change=(0.1e-6, 0.1e-6))
    with pytest.raises(RecordError, match="too few periods"):
        modes.seeded_mode(record, modes.SEEDS[0], 0.6, VDD / 2)


@pytest.mark.parametrize("case, message", [("modes_cut", "before"), ("modes_garbled", "unreadable"), (None, "no such record")])
def test_main_fails_on_bad_records(case, message, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case if case else tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert modes.main() == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "mode_ratio" not in output.out
