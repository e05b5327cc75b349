# ============================================================================
# test_pair.py  Coupled pair model, parameter files and the pair bench
# ============================================================================
import subprocess
from pathlib import Path
from time import monotonic

import numpy as np
import pytest

from ermo import model, noise, pair, pair_sweep, pull
from ermo.tune import column
from ermo.waveform import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CLOCK = 25e6
LINE = (0, 0, 0, 0, 10.0e6, -3.0e6)


def parameters(folder, name, poly=LINE, sf=0.0, seed=1, floor=0.0, flicker=0.0):
    path = folder / f"{name}.txt"
    model.write_parameters(path, poly, np.zeros(11), np.zeros(11), sf, seed=seed, floor=floor, flicker=flicker)
    return path


def phases(folder, files, pulls, clocks, level=0.8):
    """Ring phases (cycles) and counts of both rings, one row a clock."""
    (folder / "stimulus.txt").write_text(pair.stimulus_line(256, level, 0.0, 0.0, 0, *pulls))
    program = pair.compile_pair(folder, ROOT)
    model.run_bench(folder, program, [f"+model_i={files[0]}", f"+model_q={files[1]}",
                                      f"+stimulus={folder / 'stimulus.txt'}", "+phases=phases.txt",
                                      f"+clocks={clocks}"], "phases")
    return np.loadtxt(folder / "phases.txt")


def single_words(folder, path, offset, amplitude, frequency, words, name):
    """Words of one model_tb channel at OSR 256."""
    (folder / f"{name}_stimulus.txt").write_text(f"1 {offset:.9f} {amplitude:.9e} {frequency:.9e} {words}\n")
    program = model.compile_bench(folder, ROOT, 1)
    model.run_bench(folder, program, [f"+model={path}", f"+stimulus={folder / f'{name}_stimulus.txt'}",
                                      f"+out={name}"], name)
    return [int(value) for value in (folder / f"{name}_0.txt").read_text().split()]


# ----------------------------------------------------------------------------
# Coupling
# ----------------------------------------------------------------------------

def test_each_clock_steps_by_its_own_pull(tmp_path):
    # Rings 100 kHz apart with unequal pulls. Each clock's step must be the
    # ring's own frequency plus its own K times the sine of the other's lead,
    # so a swapped sign or a swapped K fails by kilohertz.
    files = (parameters(tmp_path, "i", poly=(0, 0, 0, 0, 0, 4.0e6)),
             parameters(tmp_path, "q", poly=(0, 0, 0, 0, 0, 4.1e6)))
    record = phases(tmp_path, files, (3e3, 5e3), 3000)
    turns_i, turns_q = record[:, 0], record[:, 1]
    step_i = (np.diff(turns_i) % 1.0) * CLOCK
    step_q = (np.diff(turns_q) % 1.0) * CLOCK
    lead = 2 * np.pi * (turns_q[:-1] - turns_i[:-1])
    assert np.max(np.abs(step_i - (4.0e6 + 3e3 * np.sin(lead)))) < 1e-3
    assert np.max(np.abs(step_q - (4.1e6 - 5e3 * np.sin(lead)))) < 1e-3


def test_rings_apart_wobble_by_their_pull(tmp_path):
    files = (parameters(tmp_path, "i", poly=(0, 0, 0, 0, 0, 4.0e6)),
             parameters(tmp_path, "q", poly=(0, 0, 0, 0, 0, 4.1e6)))
    record = phases(tmp_path, files, (2e3, 700.0), 5000)
    for column_index, pull_hz in ((0, 2e3), (1, 700.0)):
        hertz = (np.diff(record[:, column_index]) % 1.0) * CLOCK
        assert np.max(np.abs(hertz - np.mean(hertz))) == pytest.approx(pull_hz, rel=0.02)


def test_rings_within_the_lock_range_lock_with_q_ahead(tmp_path):
    # 1 kHz apart and 1 kHz of pull each: the rings lock at the mean
    # frequency, with Q ahead by asin(1 kHz / 2 kHz) / 2 pi = 1/12 cycle.
    files = (parameters(tmp_path, "i", poly=(0, 0, 0, 0, 0, 4.0e6)),
             parameters(tmp_path, "q", poly=(0, 0, 0, 0, 0, 4.001e6)))
    record = phases(tmp_path, files, (1e3, 1e3), 200000)
    late = record[-20000:]
    hertz_i = (np.diff(late[:, 0]) % 1.0) * CLOCK
    hertz_q = (np.diff(late[:, 1]) % 1.0) * CLOCK
    assert np.mean(hertz_i) == pytest.approx(4.0005e6, abs=1.0)
    assert np.mean(hertz_q) == pytest.approx(4.0005e6, abs=1.0)
    lead = (late[-1, 1] - late[-1, 0] + 0.5) % 1.0 - 0.5
    assert lead == pytest.approx(1 / 12, abs=1e-3)


def test_uncoupled_rings_keep_their_counts(tmp_path):
    files = (parameters(tmp_path, "i", poly=(0, 0, 0, 0, 0, 4.0e6)),
             parameters(tmp_path, "q", poly=(0, 0, 0, 0, 0, 4.0e6 + 50e3)))
    record = phases(tmp_path, files, (0.0, 0.0), 4001)
    assert np.mean(record[1:, 2]) == pytest.approx(22 * 4.0e6 / CLOCK, abs=2e-3)
    assert np.mean(record[1:, 3]) == pytest.approx(22 * 4.05e6 / CLOCK, abs=2e-3)
    hertz = (np.diff(record[:, 0]) % 1.0) * CLOCK
    assert np.ptp(hertz) < 1e-3


@pytest.mark.parametrize("case", ["tone", "level"])
def test_uncoupled_pair_words_equal_single_runs(tmp_path, case):
    # Q's sine is model_tb's, bit for bit. I's cosine is matched at zero
    # frequency, where it is the level offset + amplitude.
    noisy = {"sf": 0.05, "floor": 2.5e-16, "flicker": 2.6e-11}
    files = {channel: parameters(tmp_path, channel, seed=pair.SEEDS[channel], **noisy) for channel in pair.CHANNELS}
    words = 12
    if case == "tone":
        offset, amplitude, frequency, channel, single = 0.8, 0.1, 9.7e3, 1, (0.8, 0.1, 9.7e3)
    else:
        offset, amplitude, frequency, channel, single = 0.75, 0.125, 0.0, 0, (0.875, 0.0, 0.0)
    found, _ = pair.convert(tmp_path, ROOT, "pair", files, 256, amplitude, frequency, {"i": 0.0, "q": 0.0},
                            offset_v=offset, words=words)
    expected = single_words(tmp_path, files[pair.CHANNELS[channel]], *single, words, "single")
    assert found[channel] == expected

    pulled, _ = pair.convert(tmp_path, ROOT, "pulled", files, 256, amplitude, frequency, {"i": 3e3, "q": 3e3},
                             offset_v=offset, words=words)
    assert pulled[channel] != expected


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def sweep_channel(slew, ring, noisy=True):
    """A channel of the pair sweep whose p0 - n0 is a triangle of the given slew at the noise level."""
    level, start, stop = next(window for window in pair_sweep.windows() if abs(window[0] - noise.LEVEL) < 1e-9)
    time = np.linspace(start - 50e-9, stop + 50e-9, 40001)
    period = 1 / ring
    difference = slew * period / 2 * (2 * np.abs(((time / period) % 1.0) - 0.5) - 0.5)
    record = {"time": time}
    if noisy:
        record[column("p0")] = 0.3 + difference / 2
        record[column("n0")] = 0.3 - difference / 2
    table = [(window[0], ring * window[0] / level) for window in pair_sweep.windows()]
    return {"table": table, "poly": [0, 0, 0, 0, ring / level, 0], "rise": np.full(11, 1e-3),
            "fall": np.full(11, -2e-3), "record": record}


def test_frequency_noise_from_the_channel_sweep():
    slew, ring, rms = 60e6, 4.7e6, 0.23e-3
    found = pair.frequency_noise(sweep_channel(slew, ring), {"differential": rms})
    assert found == pytest.approx(2 * ring ** 3 * 22 * (rms / slew) ** 2, rel=1e-3)


def test_sweep_without_the_ring_nodes_fails():
    with pytest.raises(RecordError, match="crossing slew"):
        pair.frequency_noise(sweep_channel(60e6, 4.7e6, noisy=False), {"differential": 0.23e-3})


def test_channel_files_carry_their_own_sweep_and_seed(tmp_path):
    band = {"floor": 2.5e-16, "flicker": 2.6e-11}
    for channel, ring in (("i", 4.7e6), ("q", 4.8e6)):
        pair.write_channel(tmp_path / f"{channel}.txt", sweep_channel(60e6, ring), 0.055, band, pair.SEEDS[channel])
    lines = {channel: dict(line.split(None, 1) for line in (tmp_path / f"{channel}.txt").read_text().splitlines()
                           if not line.startswith("#")) for channel in pair.CHANNELS}
    assert float(lines["i"]["poly"].split()[4]) == pytest.approx(4.7e6 / 0.8)
    assert float(lines["q"]["poly"].split()[4]) == pytest.approx(4.8e6 / 0.8)
    assert [int(lines[channel]["seed"]) for channel in pair.CHANNELS] == [1, 7920]
    assert float(lines["q"]["fall"].split()[0]) == pytest.approx(-2e-3)
    assert float(lines["i"]["flicker"]) == pytest.approx(2.6e-11)


# ----------------------------------------------------------------------------
# Word records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("iq_words_cut.txt", "fewer than"),
    ("iq_words_garbled.txt", "not two words"),
    ("iq_words_absent.txt", "no words"),
])
def test_bad_word_records_fail(case, message):
    with pytest.raises(RecordError, match=message):
        pair.read_words(CASES / case)


def test_word_records_read_both_columns():
    words_i, words_q = pair.read_words(CASES / "iq_words_cut.txt", wanted=120)
    assert len(words_i) == len(words_q) == 120
    assert (words_i[0], words_q[0]) == (738197504, 671088640)


# ----------------------------------------------------------------------------
# Bench failures
# ----------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_SEED", "")):
        monkeypatch.setenv(name, value)
    return tmp_path


def sleeper(folder, *arguments):
    """A stand-in ngspice run that would last a minute."""
    return subprocess.Popen(["sleep", "60"]), monotonic()


def refuse(*arguments, **options):
    raise RecordError("refused")


def test_bench_without_its_inputs_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert pair.main([]) == 1
    assert pair.main(["sweep"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert pair.main(["other"]) == 2


def test_failed_beat_run_stops_the_sweep(bench, monkeypatch, capsys):
    started = []
    monkeypatch.setattr(pair_sweep, "start", lambda *arguments, **options: started.append(sleeper(*arguments)) or started[-1])
    monkeypatch.setattr(pull, "start", refuse)
    assert pair.main([]) == 1
    assert started and started[0][0].poll() is not None
    assert "refused" in capsys.readouterr().err


def test_failed_noise_run_stops_both_runs(bench, monkeypatch):
    started = []
    for module in (pair_sweep, pull):
        monkeypatch.setattr(module, "start", lambda *arguments, **options: started.append(sleeper(*arguments)) or started[-1])
    monkeypatch.setattr(noise, "run", refuse)
    assert pair.main([]) == 1
    assert len(started) == 2 and all(run[0].poll() is not None for run in started)


def test_missing_sweep_record_fails(bench, monkeypatch, capsys):
    monkeypatch.setattr(pair_sweep, "start", lambda folder, *rest, **options: pair.ngspice.start(folder, "empty"))
    (bench / "empty.sp").write_text("deck that writes no record\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    assert pair.main(["sweep"]) == 1
    assert "pair_sweep.dat: no such record" in capsys.readouterr().err


def test_bench_with_a_known_gain_error_reads_its_image(bench, monkeypatch, capsys):
    # Q's tuning line is 1% steeper, which puts the image 20 log10(0.01 / 2.01)
    # under the tone. The transistor runs are stand-ins, the model is real.
    sweep = {"i": sweep_channel(60e6, 4.7e6), "q": sweep_channel(60e6, 4.7e6 * 1.01),
             "slope_i": 4.7e6 / 0.8, "slope_q": 4.7e6 * 1.01 / 0.8, "gain_mismatch_pct": 1.0}
    coupling = {"pull_hz_i": 40.0, "pull_hz_q": 60.0, "iq_pull_dbfs": -95.0, "beat_hz": 150e3, "beats": 3.2,
                "start_us": 0.4, "mode_ratio_i": 1.0, "mode_ratio_q": 1.0}
    cell = {"differential": 1e-6, "input": {"floor": 0.0, "flicker": 0.0}}
    monkeypatch.chdir(ROOT)
    for module in (pair_sweep, pull):
        monkeypatch.setattr(module, "start", lambda *arguments, **options: None)
    monkeypatch.setattr(pair, "finish", lambda folder, run: (1.0, 1.0))
    monkeypatch.setattr(pair_sweep, "results", lambda folder, vdd: sweep)
    monkeypatch.setattr(pull, "results", lambda folder, vdd, slope_i, slope_q: coupling, raising=False)
    monkeypatch.setattr(noise, "run", lambda *arguments: (cell, 0.5))
    assert pair.main([]) == 0

    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            printed[name] = float(value)
    assert list(printed) == ["iq_gain_mismatch_pct", "slope_i_hz_per_v", "slope_q_hz_per_v", "iq_pull_dbfs",
                             "pull_hz_i", "pull_hz_q", "start_us", "mode_ratio_i", "mode_ratio_q",
                             "image_rejection_db", "iq_dr_i_db", "iq_dr_q_db"]
    assert printed["image_rejection_db"] == pytest.approx(20 * np.log10(2.01 / 0.01), abs=0.1)
    assert printed["iq_dr_i_db"] > 60 and printed["iq_dr_q_db"] > 60
    stimulus = (bench / "iq_large_stimulus.txt").read_text().split()
    assert [float(value) for value in stimulus[5:]] == [40.0, 60.0]
    assert "seed 7920" in (bench / "model_q.txt").read_text()


def test_rings_without_a_beat_leave_the_sweep_rows(bench, monkeypatch, capsys):
    # The sweep's rows stand, the start is printed, and the beat rows get no line
    sweep = {"i": sweep_channel(60e6, 4.7e6), "q": sweep_channel(60e6, 1.8e6),
             "slope_i": 4.7e6 / 0.8, "slope_q": 1.8e6 / 0.8, "gain_mismatch_pct": 161.1}
    cell = {"differential": 1e-6, "input": {"floor": 0.0, "flicker": 0.0}}

    def no_beat(*arguments):
        raise pull.RingMiss("0.40 beats of 2900.0 kHz follow the start, fewer than 3", start_us=1.31)

    monkeypatch.chdir(ROOT)
    for module in (pair_sweep, pull):
        monkeypatch.setattr(module, "start", lambda *arguments, **options: None)
    monkeypatch.setattr(pair, "finish", lambda folder, run: (1.0, 1.0))
    monkeypatch.setattr(pair_sweep, "results", lambda folder, vdd: sweep)
    monkeypatch.setattr(pull, "results", no_beat)
    monkeypatch.setattr(noise, "run", lambda *arguments: (cell, 0.5))
    assert pair.main([]) == 0

    printed = capsys.readouterr()
    lines = [line for line in printed.out.splitlines() if not line.startswith("#")]
    assert lines == ["iq_gain_mismatch_pct = 161.1", "slope_i_hz_per_v = 5.875e+06", "slope_q_hz_per_v = 2.25e+06",
                     "start_us = 1.31"]
    assert "fewer than 3" in printed.err


def test_mismatch_sample_couples_its_rings_at_the_bound(bench, monkeypatch, capsys):
    # A sample runs no beat run, and its model takes the pull at the row's bound
    sweep = {"i": sweep_channel(60e6, 4.7e6), "q": sweep_channel(60e6, 4.7e6 * 1.01),
             "slope_i": 4.7e6 / 0.8, "slope_q": 4.7e6 * 1.01 / 0.8, "gain_mismatch_pct": 1.0}
    cell = {"differential": 1e-6, "input": {"floor": 0.0, "flicker": 0.0}}
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(pair_sweep, "start", lambda *arguments, **options: None)
    monkeypatch.setattr(pull, "start", refuse)
    monkeypatch.setattr(pair, "finish", lambda folder, run: (1.0, 1.0))
    monkeypatch.setattr(pair_sweep, "results", lambda folder, vdd: sweep)
    monkeypatch.setattr(noise, "run", lambda *arguments: (cell, 0.5))
    assert pair.main([]) == 0

    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert names == ["iq_gain_mismatch_pct", "slope_i_hz_per_v", "slope_q_hz_per_v", "image_rejection_db",
                     "iq_dr_i_db", "iq_dr_q_db"]
    pulls = [float(value) for value in (bench / "iq_large_stimulus.txt").read_text().split()[5:]]
    assert pulls == pytest.approx([pull.bound_hz(sweep["slope_i"]), pull.bound_hz(sweep["slope_q"])], rel=1e-6)
    assert pull.dbfs(pulls[0], sweep["slope_i"]) == pytest.approx(pull.BOUND_DBFS)
