# ============================================================================
# test_model.py  Ring model, edge offsets and start phase
# ============================================================================
from pathlib import Path

import subprocess

import numpy as np
import pytest

from ermo import model, steps, tune
from ermo.tuning import agreement_pct
from ermo.waveform import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CLOCK = 25e6
VDD = 1.2

# A ring at fs / 44 moves half an edge spacing each clock.
SLOW_HZ = CLOCK / 44


def counts(folder, level=0.8, clocks=120, poly=(0, 0, 0, 0, 0, SLOW_HZ), rise=None, fall=None,
           sf=0.0, seed=1, start=0.01, name="run", floor=0.0, flicker=0.0):
    """Counts of the model, the first of them after reset, one a clock."""
    rise = np.zeros(11) if rise is None else rise
    fall = np.zeros(11) if fall is None else fall
    model.write_parameters(folder / "model.txt", poly, rise, fall, sf, start=start, seed=seed,
                           floor=floor, flicker=flicker)
    (folder / "stimulus.txt").write_text(f"0 {level} 0 0 0\n")
    program = model.compile_bench(folder, ROOT, 1)
    model.run_bench(folder, program, [f"+model={folder / 'model.txt'}", f"+stimulus={folder / 'stimulus.txt'}",
                                      f"+counts={name}.txt", f"+clocks={clocks}"], name)
    return [int(value) for value in (folder / f"{name}.txt").read_text().split()]


# ----------------------------------------------------------------------------
# Model in Verilator
# ----------------------------------------------------------------------------

def test_mean_count_is_22_f_over_fs(tmp_path):
    poly = (0, 0, 0, 0, 10.0e6, -3.0e6)
    found = counts(tmp_path, level=0.8, clocks=2001, poly=poly)
    expected = 22 * (10.0e6 * 0.8 - 3.0e6) / CLOCK
    assert np.mean(found[1:]) == pytest.approx(expected, abs=1e-3)


def test_half_spacing_steps_count_every_other_clock(tmp_path):
    # From a phase of 0.01 cycles only phase 0 is high, and each later clock
    # crosses an edge (at even multiples of 1/44) every other time.
    found = counts(tmp_path, clocks=60)
    assert found[0] == 1
    assert found[1:12] == [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]


def test_edge_offsets_move_counts_by_hand(tmp_path):
    # Phase 3 rises at 6/44, and a rising offset of +1/44 moves that edge
    # from clock 6 to clock 7. Phase 0 falls at 22/44, and a falling offset
    # of -1/44 moves it from clock 22 to clock 21. A sign error would move
    # them the other way.
    base = counts(tmp_path, clocks=60, name="base")
    rise, fall = np.zeros(11), np.zeros(11)
    rise[3], fall[0] = 1 / 44, -1 / 44
    moved = counts(tmp_path, clocks=60, rise=rise, fall=fall, name="moved")
    changed = {index: (base[index], moved[index]) for index in range(60) if base[index] != moved[index]}
    assert changed == {6: (1, 0), 7: (0, 1), 21: (0, 1), 22: (1, 0), 50: (1, 0), 51: (0, 1)}
    assert sum(moved) == sum(base)


def test_seed_repeats_and_noise_off_is_exact(tmp_path):
    poly = (0, 0, 0, 0, 10.0e6, -3.0e6)
    first = counts(tmp_path, clocks=400, poly=poly, sf=5e3, seed=3, name="first")
    again = counts(tmp_path, clocks=400, poly=poly, sf=5e3, seed=3, name="again")
    other = counts(tmp_path, clocks=400, poly=poly, sf=5e3, seed=4, name="other")
    quiet = counts(tmp_path, clocks=400, poly=poly, name="quiet")
    assert first == again
    assert first != other
    assert quiet == counts(tmp_path, clocks=400, poly=poly, name="quiet_again")
    assert first != quiet


def test_input_noise_seeds_repeat(tmp_path):
    poly = (0, 0, 0, 0, 10.0e6, -3.0e6)
    noisy = {"poly": poly, "clocks": 400, "floor": 2e-12, "flicker": 2e-9}
    first = counts(tmp_path, seed=3, name="first", **noisy)
    assert first == counts(tmp_path, seed=3, name="again", **noisy)
    assert first != counts(tmp_path, seed=4, name="other", **noisy)
    assert first != counts(tmp_path, clocks=400, poly=poly, seed=3, name="quiet")


def test_input_noise_goes_through_the_tuning_slope(tmp_path):
    # 10 mV rms a clock on a 10 MHz/V line moves the phase by 0.004 cycles
    # rms a clock, so a block of 1000 clocks sums 22 x that x sqrt(1000)
    # counts rms, 7.74 counts^2, plus about 1/6 from the two ends' rounding.
    slope, sigma, block = 10.0e6, 10e-3, 1000
    found = counts(tmp_path, clocks=400 * block, poly=(0, 0, 0, 0, slope, -3.0e6), floor=2 * sigma ** 2 / CLOCK)
    sums = np.sum(np.reshape(found, (-1, block)), axis=1)
    expected = 22 ** 2 * block * (slope * sigma / CLOCK) ** 2 + 1 / 6
    assert np.var(sums) == pytest.approx(expected, rel=0.3)
    assert np.mean(sums) / block == pytest.approx(22 * (slope * 0.8 - 3.0e6) / CLOCK, abs=1e-3)


def test_icarus_counts_as_verilator(tmp_path):
    poly = (0, 0, 0, 0, 10.0e6, -3.0e6)
    expected = counts(tmp_path, clocks=300, poly=poly, name="verilated")
    program = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / name) for name in model.SOURCES)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+model={tmp_path / 'model.txt'}",
                           f"+stimulus={tmp_path / 'stimulus.txt'}", "+counts=icarus.txt", "+clocks=300"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "$finish called" in done.stdout
    assert [int(value) for value in (tmp_path / "icarus.txt").read_text().split()] == expected


@pytest.mark.parametrize("case", ["model_short.txt", "model_garbled.txt", "model_absent.txt"])
def test_bad_parameter_file_fails(tmp_path, case):
    (tmp_path / "stimulus.txt").write_text("0 0.8 0 0 0\n")
    program = model.compile_bench(tmp_path, ROOT, 1)
    with pytest.raises(RecordError):
        model.run_bench(tmp_path, program, [f"+model={CASES / case}", f"+stimulus={tmp_path / 'stimulus.txt'}",
                                            "+counts=run.txt", "+clocks=10"], "bad")


@pytest.mark.parametrize("change", [("floor ", None), ("flicker ", None), ("floor ", "floor -1e-14")])
def test_input_noise_keys_are_required(tmp_path, change):
    counts(tmp_path, clocks=10, name="good")
    key, replacement = change
    lines = [line if not line.startswith(key) else replacement
             for line in (tmp_path / "model.txt").read_text().splitlines()]
    (tmp_path / "bad.txt").write_text("\n".join(line for line in lines if line is not None) + "\n")
    program = model.compile_bench(tmp_path, ROOT, 1)
    with pytest.raises(RecordError):
        model.run_bench(tmp_path, program, [f"+model={tmp_path / 'bad.txt'}", f"+stimulus={tmp_path / 'stimulus.txt'}",
                                            "+counts=run.txt", "+clocks=10"], "bad")


def test_negative_input_noise_is_refused(tmp_path):
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "model.txt", np.zeros(6), np.zeros(11), np.zeros(11), 0.0, floor=-1e-14)


def test_short_word_file_fails(tmp_path):
    (tmp_path / "words.txt").write_text("1476395008\n" * 100)
    with pytest.raises(RecordError):
        model.read_words(tmp_path / "words.txt")


# ----------------------------------------------------------------------------
# Synthetic ring records
# ----------------------------------------------------------------------------

def ring_record(frequency, stop, rise=None, fall=None, phase=0.0, step=0.2e-9):
    """Restored phases of an ideal ring, edges at k/22 plus the offsets, 0.1 ns ramps."""
    rise = np.zeros(11) if rise is None else rise
    fall = np.zeros(11) if fall is None else fall
    time = np.arange(0.0, stop, step)
    cycles = phase + frequency * time
    record = {"time": time}
    ramp = 0.1e-9 * frequency
    for index in range(11):
        position = (cycles - index / 22 - rise[index]) % 1.0
        width = 0.5 + fall[index] - rise[index]
        level = np.clip(np.minimum(position, width - position) / ramp + 0.5, 0.0, 1.0)
        record[f"v(ph{index})"] = VDD * level
        record[f"v(xdut.ph{index})"] = VDD * level
    return record


def test_window_offsets_find_known_offsets():
    rise, fall = np.zeros(11), np.zeros(11)
    rise[4], fall[7] = 0.01, -0.02
    record = ring_record(3e6, 2e-6, rise, fall)
    found_rise, found_fall = tune.window_offsets(record, 0.1e-6, 1.9e-6, VDD / 2)
    expected_rise = rise - np.mean(rise)
    expected_fall = fall - np.mean(rise)
    assert np.allclose(found_rise, expected_rise, atol=1e-3)
    assert np.allclose(found_fall, expected_fall, atol=1e-3)


def test_window_offsets_fail_on_a_stuck_phase():
    # A phase with no edge would give a NaN offset. The ring-order check of
    # phase_frequency stops it before any offset is taken.
    record = ring_record(3e6, 2e-6)
    record["v(ph5)"] = np.zeros_like(record["time"])
    with pytest.raises(RecordError, match="out of ring order"):
        tune.window_offsets(record, 0.1e-6, 1.9e-6, VDD / 2)


@pytest.mark.parametrize("frequency", [0.7e6, 6.3e6])
def test_phase_frequency_of_an_ideal_ring(frequency):
    record = ring_record(frequency, 2e-6, phase=0.21)
    assert tune.phase_frequency(record, 0.1e-6, 1.9e-6, VDD / 2) == pytest.approx(frequency, rel=1e-4)


def test_phase_frequency_rejects_phases_out_of_order():
    record = ring_record(3e6, 2e-6)
    record["v(ph3)"], record["v(ph8)"] = record["v(ph8)"], record["v(ph3)"]
    with pytest.raises(RecordError):
        tune.phase_frequency(record, 0.1e-6, 1.9e-6, VDD / 2)


def test_ring_phase_from_record():
    frequency = 4e6
    record = ring_record(frequency, 2e-6, phase=0.3)
    for moment in (0.5e-6, 0.7321e-6, 1.1e-6):
        found = steps.ring_phase(record, moment, frequency, np.zeros(11), np.zeros(11), VDD / 2)
        expected = (0.3 + frequency * moment) % 1.0
        assert abs((found - expected + 0.5) % 1.0 - 0.5) < 2e-3


def test_ring_phase_needs_edges():
    record = ring_record(4e6, 2e-6)
    with pytest.raises(RecordError):
        steps.ring_phase(record, 1e-9, 4e6, np.zeros(11), np.zeros(11), VDD / 2)


# ----------------------------------------------------------------------------
# Model against a synthetic transistor run
# ----------------------------------------------------------------------------
LEVEL_HZ = {1.0: 6.7e6, 0.8: 4.7e6, 0.6: 2.7e6}


def stepped_record(phase, step=0.25e-9):
    """Restored phases of an ideal ring that follows the steps schedule, and its phase in cycles."""
    first_clock = steps.OPENING
    time = np.arange(0.0, steps.edge(steps.stop_clock(first_clock)) + 50e-9, step)
    hertz = np.full(len(time), LEVEL_HZ[steps.LEVELS[0]])
    for moment, level in zip(steps.steps_at(first_clock), steps.LEVELS[1:]):
        hertz[time >= moment] = LEVEL_HZ[level]
    cycles = phase + np.concatenate([[0.0], np.cumsum(hertz[:-1] * np.diff(time))])
    record = {"time": time}
    ramp = 0.1e-9 * max(LEVEL_HZ.values())
    for index in range(11):
        position = (cycles - index / 22) % 1.0
        level = np.clip(np.minimum(position, 0.5 - position) / ramp + 0.5, 0.0, 1.0)
        record[f"v(xdut.ph{index})"] = VDD * level
    return record, time, cycles, first_clock


def transistor_means(time, cycles, first_clock):
    """Edges crossed between the samples that bound each window, per clock."""
    means = []
    for _, first, last in steps.windows(first_clock):
        begin, end = np.interp([steps.edge(first - 1), steps.edge(last - 1)], time, cycles)
        means.append((np.floor(22 * end) - np.floor(22 * begin)) / (last - first))
    return means


def agreement(tmp_path, phase, error_of_span):
    record, time, cycles, first_clock = stepped_record(phase)
    span = LEVEL_HZ[1.0] - LEVEL_HZ[0.6]
    levels = sorted(LEVEL_HZ)
    model_hz = [LEVEL_HZ[level] + error_of_span * span for level in levels]
    sweep = {"poly": np.concatenate([[0.0] * 3, np.polyfit(levels, model_hz, 2)]),
             "rise": np.zeros(11), "fall": np.zeros(11)}
    means = steps.model_means(record, VDD, first_clock, sweep, tmp_path, ROOT)
    return agreement_pct(transistor_means(time, cycles, first_clock), [means[level] for level in steps.LEVELS])


@pytest.mark.parametrize("phase", np.arange(20) / 20 + 0.013)
def test_model_half_percent_off_reads_half_percent(tmp_path, phase):
    assert agreement(tmp_path, phase, 0.005) == pytest.approx(0.5, abs=0.35)


@pytest.mark.parametrize("phase", [0.013, 0.377, 0.841])
def test_model_at_equal_frequency_reads_zero(tmp_path, phase):
    assert agreement(tmp_path, phase, 0.0) == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Amplitudes
# ----------------------------------------------------------------------------

def test_osr_256_curve_runs_only_where_asked(monkeypatch):
    monkeypatch.delenv("ERMO_CURVES", raising=False)
    assert model.amplitudes_at(256) == [model.SMALL]
    assert model.amplitudes_at(512) == [model.SMALL] + model.AMPLITUDES
    monkeypatch.setenv("ERMO_CURVES", "1")
    assert model.amplitudes_at(256) == model.amplitudes_at(512)
