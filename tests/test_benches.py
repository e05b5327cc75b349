# ============================================================================
# test_benches.py  Tune, startup and steps measurements on synthetic records
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from ermo import clocked, ngspice, startup, steps, tune
from ermo.tuning import nonlinearity_pct
from ermo.waveform import RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 1e-9


def ring_record(frequency_of, stop, delay=3e-9, duty=0.5, stages=11, extra=None):
    """Sine-edged restored phases and a leading differential first stage.

    frequency_of(time) gives the ring frequency. Phase k lags phase 0 by k / 22
    of a period, and the restored phases lag the ring by delay.
    """
    time = np.arange(0.0, stop + STEP, STEP)
    cycles = np.cumsum(frequency_of(time)) * STEP
    record = {"time": time}
    for index in range(stages):
        lag = cycles - index / (2 * stages)
        restored = np.interp(time - delay, time, lag)
        shape = np.sin(2 * np.pi * restored) - np.cos(np.pi * duty)
        record[f"v(ph{index})"] = VDD / 2 * (1 + np.tanh(4 * shape))
        record[f"v(xdut.p{index})"] = 0.4 + 0.2 * np.sin(2 * np.pi * lag)
        record[f"v(xdut.n{index})"] = 0.4 - 0.2 * np.sin(2 * np.pi * lag)
    return record


def schedule(bow):
    """A tuning curve with a known cubic bow, held at each level of the tune bench."""
    def curve(vin):
        return 2.5e6 + 9.5e6 * (vin - 0.6) + bow * 1e7 * (vin - 0.8) ** 3

    def frequency_of(time):
        result = np.full_like(time, curve(tune.LEVELS[0]))
        for level, begin in zip(tune.LEVELS, tune.level_starts()):
            result[time >= begin] = curve(level)
        return result
    return curve, frequency_of


def with_input(record):
    vin = np.full_like(record["time"], tune.LEVELS[0])
    for level, begin in zip(tune.LEVELS, tune.level_starts()):
        vin[record["time"] >= begin] = level
    record["v(vin)"] = vin
    return record


# ----------------------------------------------------------------------------
# Tune
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bowed():
    curve, frequency_of = schedule(bow=1.0)
    record = with_input(ring_record(frequency_of, tune.windows()[-1][2]))
    return curve, record


def test_tune_deck_follows_schedule():
    deck = (ROOT / "benches" / "tune.sp").read_text()
    points = re.findall(r"([0-9.]+)u ([01]\.[0-9]{3})", deck.split("Rsrc")[0])
    steps = [(float(moment) * 1e-6, float(level)) for moment, level in points[0::2]]
    assert len(steps) == len(tune.LEVELS) - 1
    for (moment, before), begin, level in zip(steps, tune.level_starts()[1:], tune.LEVELS):
        assert moment == pytest.approx(begin, abs=1e-9)
        assert before == pytest.approx(level, abs=1e-4)
    stop = float(re.search(r"^\.tran \S+ ([0-9.]+)u", deck, re.M).group(1)) * 1e-6
    assert stop >= tune.windows()[-1][2]


def test_tune_reads_known_curve(bowed):
    curve, record = bowed
    figures, table = tune.measure(record, VDD / 2)
    levels = np.array(tune.LEVELS)
    measured = np.array([value for _, value in table])
    assert np.allclose(measured, curve(levels), rtol=2e-5)
    assert figures["nonlinearity_pct"] == pytest.approx(nonlinearity_pct(levels, curve(levels)), abs=0.005)
    assert figures["f_1v0_mhz"] == pytest.approx(curve(1.0) / 1e6, rel=1e-4)
    assert figures["restorer_delay_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["half_period_min_ns"] == pytest.approx(0.5e9 / curve(1.0), rel=2e-3)
    assert 49.0 < figures["duty_min_pct"] <= figures["duty_max_pct"] < 51.0


def test_tune_reads_input_current(bowed):
    # 12 mV across the 100 ohm source at 0.6 V and 5 mV at 1.0 V
    _, record = bowed
    drop = np.where(record["v(vin)"] < 0.61, 0.012, 0.005)
    loaded = dict(record, **{"v(vin)": record["v(vin)"] - drop})
    figures, _ = tune.measure(loaded, VDD / 2)
    assert figures["input_current_0v6_ua"] == pytest.approx(120.0, rel=1e-3)
    assert figures["input_current_1v0_ua"] == pytest.approx(50.0, rel=1e-3)


def test_tune_sees_a_short_duty():
    curve, frequency_of = schedule(bow=0.0)
    record = with_input(ring_record(frequency_of, tune.windows()[-1][2], duty=0.44))
    figures, _ = tune.measure(record, VDD / 2)
    assert figures["duty_min_pct"] == pytest.approx(44.0, abs=0.5)
    assert figures["half_period_min_ns"] == pytest.approx(0.44e9 / curve(1.0), rel=5e-3)


def test_tune_sees_inverted_phases(bowed):
    # An inverted restorer answers each ring crossing with the opposite edge,
    # so its delay reads half a period late at the slowest level.
    curve, record = bowed
    inverted = dict(record, **{f"v({phase})": VDD - record[f"v({phase})"] for phase in tune.PHASES})
    figures, _ = tune.measure(inverted, VDD / 2)
    assert figures["restorer_delay_ns"] == pytest.approx(0.5e9 / curve(tune.LEVELS[0]) + 3.0, abs=0.1)
    assert figures["f_1v0_mhz"] == pytest.approx(curve(1.0) / 1e6, rel=1e-4)


def test_tune_catches_wrong_input(bowed):
    _, record = bowed
    shifted = dict(record, **{"v(vin)": record["v(vin)"] + 0.05})
    with pytest.raises(RecordError, match="input reads"):
        tune.measure(shifted, VDD / 2)


def test_tune_fails_on_truncated_file(bowed, tmp_path):
    _, record = bowed
    names = ["v(vin)"] + [tune.column(name) for name in tune.PHASES + tune.RING]
    keep = slice(0, len(record["time"]) // 2, 20)
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{record[name][index]:.9e}" for name in ["time", *names]) for index in range(*keep.indices(len(record["time"])))]
    (tmp_path / "tune.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="before"):
        tune.read_record(tmp_path / "tune.dat", names, until=tune.windows()[-1][2])


def test_tune_fails_when_a_phase_stops(bowed):
    _, record = bowed
    stuck = dict(record, **{"v(ph7)": np.zeros_like(record["time"])})
    with pytest.raises(RecordError, match="ph7"):
        tune.measure(stuck, VDD / 2)


# ----------------------------------------------------------------------------
# Startup
# ----------------------------------------------------------------------------

def test_startup_fundamental_mode():
    record = ring_record(lambda time: np.where(time > 1e-6, 3e6, 0.0), startup.STOP)
    assert startup.mode_ratio(record, VDD / 2) == pytest.approx(1.0, abs=0.01)
    expected = 1e-6 + 3e-9 + 2 / 3e6 + 10 / 22 / 3e6
    assert startup.start_time(record, VDD / 2) == pytest.approx(expected, abs=5e-9)


def test_startup_third_mode():
    # Three waves in the ring: each stage is one third of the fundamental's
    # stage-to-stage lag apart, so the ratio reads one third.
    record = ring_record(lambda time: np.full_like(time, 9e6), startup.STOP)
    for index in range(11):
        lag = np.cumsum(np.full_like(record["time"], 9e6)) * STEP - 3 * index / 22
        record[f"v(xdut.p{index})"] = 0.4 + 0.2 * np.sin(2 * np.pi * lag)
        record[f"v(xdut.n{index})"] = 0.4 - 0.2 * np.sin(2 * np.pi * lag)
    assert startup.mode_ratio(record, VDD / 2) == pytest.approx(1 / 3, abs=0.01)


def test_startup_fails_without_oscillation():
    record = ring_record(lambda time: np.zeros_like(time), startup.STOP)
    with pytest.raises(RecordError):
        startup.start_time(record, VDD / 2)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
OPENING = 50


def steps_record(count_of, starts=0.3e-6, frequency=5e6, current=-1.5e-4, settle=2e-9, opening=OPENING):
    """Adder bits that change settle after each clock edge, and restored phases
    whose third rise is at starts + 2.25 / frequency plus 1 ns per phase."""
    time = np.arange(0.0, steps.edge(steps.stop_clock(opening)) + STEP / 2, STEP)
    clock = np.floor((time - steps.FIRST_EDGE - settle) / steps.CLOCK).astype(int)
    source = np.interp(time, [0.0, 50e-9], [0.0, steps.LEVELS[0]])
    for moment, before, after in zip(steps.steps_at(opening), steps.LEVELS, steps.LEVELS[1:]):
        source += np.interp(time, [moment, moment + steps.RAMP], [0.0, after - before])
    level = np.full_like(time, steps.LEVELS[0])
    for value, (_, first, _) in zip(steps.LEVELS[1:], steps.windows(opening)[1:]):
        level[clock >= first - steps.GAP] = value
    value = np.array([count_of(lev, number) for lev, number in zip(level, clock)])
    record = {"time": time}
    for bit in range(clocked.BITS):
        record[f"v(y{bit})"] = VDD * ((value >> bit) & 1)
    for phase in range(steps.PHASES):
        moment = np.clip(time - starts - phase * 1e-9, 0.0, None)
        record[f"v(xdut.ph{phase})"] = VDD / 2 * (1 - np.cos(2 * np.pi * frequency * moment))
    record["i(vdd)"] = np.full_like(time, current)
    record["v(src)"] = source
    record["v(vin)"] = source - 0.012
    return record


def test_steps_known_means():
    # 1.0 V alternates 6 and 7, 0.8 V holds 5, 0.6 V alternates 3 and 4.
    pattern = {1.0: (6, 7), 0.8: (5, 5), 0.6: (3, 4)}
    figures, samples, first = steps.results(steps_record(lambda level, clock: pattern[level][clock % 2]), VDD)
    assert first == OPENING
    assert figures["count_1v0"] == pytest.approx(6.5)
    assert figures["count_0v8"] == pytest.approx(5.0)
    assert figures["count_0v6"] == pytest.approx(3.5)
    assert figures["span_counts"] == pytest.approx(3.0)
    assert figures["power_uw"] == pytest.approx(1.5e-4 * 1.2e6 + 0.988 * 0.012 / 100 * 1e6, rel=1e-3)
    assert figures["start_us"] == pytest.approx(0.3 + 2.25 / 5 + 0.010, abs=1e-5)
    assert samples[1.0][:2] == [pattern[1.0][OPENING % 2], pattern[1.0][(OPENING + 1) % 2]]


def test_steps_samples_after_the_adder_settles():
    # Each count is the clock number modulo 12, so a sample taken one clock
    # early or late moves every value.
    _, samples, first = steps.results(steps_record(lambda level, clock: clock % 12, settle=8e-9), VDD)
    for (_, start, stop), values in zip(steps.windows(first), samples.values()):
        assert values == [clock % 12 for clock in range(start, stop)]


def test_steps_opening_follows_the_input():
    for opening in (15, 61):
        assert steps.opening(steps_record(lambda level, clock: 5, opening=opening)) == opening
    record = steps_record(lambda level, clock: 5)
    late = dict(record, **{"v(src)": np.interp(record["time"] - 7e-9, record["time"], record["v(src)"])})
    with pytest.raises(RecordError, match="off the clock grid"):
        steps.opening(late)
    flat = dict(record, **{"v(src)": np.full_like(record["time"], 1.0)})
    with pytest.raises(RecordError, match="never leaves"):
        steps.opening(flat)


def test_steps_fails_on_wrong_level():
    record = steps_record(lambda level, clock: 5)
    low = dict(record, **{"v(src)": np.where(record["time"] > steps.edge(OPENING + 75), record["v(src)"] - 0.01, record["v(src)"])})
    with pytest.raises(RecordError, match="0.8 V window"):
        steps.results(low, VDD)


def test_steps_average_of_known_signals():
    time = np.linspace(0.0, 10.0, 11)
    assert steps.average(time, time, 0.0, 10.0) == pytest.approx(5.0)
    assert steps.average(time, time, 2.5, 4.5) == pytest.approx(3.5)
    step = np.where(time >= 6.0, 1.0, 0.0)
    assert steps.average(time, step, 6.0, 10.0) == pytest.approx(1.0)
    assert steps.average(time, step, 0.0, 5.0) == pytest.approx(0.0)
    with pytest.raises(RecordError, match="cover"):
        steps.average(time, time, 5.0, 11.0)


def test_steps_fails_on_late_start():
    with pytest.raises(RecordError, match="not started"):
        steps.results(steps_record(lambda level, clock: 5, starts=0.6e-6, opening=75), VDD)


def test_steps_fails_on_early_window():
    with pytest.raises(RecordError, match="less than 10 clocks"):
        steps.results(steps_record(lambda level, clock: 5, starts=0.3e-6, opening=25), VDD)


def test_steps_fails_on_stopped_phase_or_mid_rail_sample():
    record = steps_record(lambda level, clock: 5)
    stuck = dict(record, **{"v(xdut.ph4)": np.zeros_like(record["time"])})
    with pytest.raises(RecordError, match="ph4"):
        steps.results(stuck, VDD)
    middle = dict(record, **{"v(y1)": np.full_like(record["time"], 0.6)})
    with pytest.raises(RecordError, match="between the logic levels"):
        steps.results(middle, VDD)


def test_steps_fails_on_short_record():
    record = steps_record(lambda level, clock: 5)
    keep = record["time"] < steps.edge(steps.stop_clock(OPENING) - 20)
    with pytest.raises(RecordError, match="before the last window"):
        steps.results({name: values[keep] for name, values in record.items()}, VDD)


def test_steps_fails_on_cut_or_garbled_file(tmp_path):
    record = steps_record(lambda level, clock: 5)
    names = steps.COLUMNS
    rows = [" ".join(f"{record[name][index]:.9e}" for name in ["time", *names]) for index in range(len(record["time"]))]
    whole = "time " + " ".join(names) + "\n" + "\n".join(rows) + "\n"
    (tmp_path / "cut.dat").write_text(whole[: len(whole) // 2].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(RecordError, match="before the last window"):
        steps.results(read_record(tmp_path / "cut.dat", names), VDD)
    (tmp_path / "garbled.dat").write_text(whole.replace(rows[30], rows[30].replace("e", "x", 1)))
    with pytest.raises(RecordError, match="unreadable"):
        read_record(tmp_path / "garbled.dat", names)


def test_steps_schedule_follows_start_rule():
    latest = steps.START_LIMIT + steps.SETTLE * steps.CLOCK
    assert steps.edge(steps.OPENING) >= latest > steps.edge(steps.OPENING - 1)
    assert [last - first for _, first, last in steps.windows(OPENING)] == [50, 50, 50]
    for (_, before, _), (_, after, _) in zip(steps.windows(OPENING), steps.windows(OPENING)[1:]):
        assert after - before == steps.COUNTED + steps.GAP
    for moment, (_, _, last) in zip(steps.steps_at(OPENING), steps.windows(OPENING)):
        assert steps.edge(last) - moment == pytest.approx(steps.CLOCK / 2)
    assert steps.stop_clock(OPENING) == OPENING + 156


def test_steps_deck_follows_schedule():
    text = steps.deck("header.spice", "netlist.spice", Path(__file__).resolve().parents[1])
    source = next(line for line in text.splitlines() if line.startswith("Vsrc"))
    values = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[:2] == [(0.0, 0.0), (50e-9, steps.LEVELS[0])]
    for index, moment in enumerate(steps.steps_at(steps.OPENING)):
        leave, reach = points[2 + 2 * index], points[3 + 2 * index]
        assert leave == (pytest.approx(moment), steps.LEVELS[index])
        assert reach == (pytest.approx(moment + steps.RAMP), steps.LEVELS[index + 1])
    opened = steps.opening(steps_record(lambda level, clock: 5, opening=steps.OPENING))
    assert opened == steps.OPENING
    tran = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(steps.STOP)
    assert float(tran[4]) == pytest.approx(0.1e-9)
    assert "Vdd vdd 0 {vdd}" in text
    assert "stop when" not in text and "resume" not in text


def test_steps_transient_runs_where_priority_cannot_be_raised(tmp_path, monkeypatch):
    def refuse(increment):
        raise PermissionError("not permitted")

    monkeypatch.setattr(ngspice.os, "nice", refuse)
    (tmp_path / "divider.sp").write_text("divider\nV1 in 0 1\nR1 in out 1k\nR2 out 0 1k\n.op\n.end\n")
    run = ngspice.start(tmp_path, "divider", ahead=steps.AHEAD)
    used, waited = ngspice.finish(tmp_path, run, "divider")
    assert run[0].returncode == 0
    assert used >= 0 and waited >= 0
