# ============================================================================
# test_readout.py  Readout bench pattern, deck and decoding
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from ermo import clocked, readout, steps
from ermo.readout import FIRST, LAST, PatternError, toggled
from ermo.waveform import RecordError, read_record

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 0.5e-9


def quiet():
    return [0] * readout.PHASES, [[] for _ in range(readout.PHASES)]


def at(clock, offset):
    """A moment offset after the clock edge that opens clock's period."""
    return steps.edge(clock - 1) + offset


def record_of(expected, settle=2e-9, first=FIRST):
    """Adder bits and edge bits that change settle after each clock edge."""
    last = first + len(expected)
    time = np.arange(0.0, readout.stop_time(last) + STEP / 2, STEP)
    clock = np.floor((time - steps.FIRST_EDGE - settle) / steps.CLOCK).astype(int)
    index = np.clip(clock - first, -1, len(expected) - 1)
    phases = [()] + list(expected)
    record = {"time": time}
    for bit in range(readout.BITS):
        record[f"v(y{bit})"] = np.array([VDD * ((len(phases[row + 1]) >> bit) & 1) for row in index])
    for phase in range(readout.PHASES):
        record[f"v(d{phase})"] = np.array([VDD * (phase in phases[row + 1]) for row in index])
    return record


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_two_phases_in_one_clock():
    initial, toggles = quiet()
    toggles[2] = [at(5, 10e-9)]
    toggles[5] = [at(5, 22e-9)]
    assert toggled(initial, toggles, 3, 7) == [(), (), (2, 5), ()]


def test_first_clock_compares_with_reset():
    initial, toggles = quiet()
    initial[7] = 1
    toggles[7] = [at(5, 30e-9), at(6, 6e-9)]
    assert toggled(initial, toggles, 3, 8) == [(7,), (), (7,), (7,), ()]


def test_two_toggles_in_one_clock_are_rejected():
    initial, toggles = quiet()
    toggles[4] = [at(6, 8e-9), at(6, 30e-9)]
    with pytest.raises(PatternError, match="ph4 toggles twice"):
        toggled(initial, toggles, 3, 8)


@pytest.mark.parametrize("offset", [2e-9, steps.CLOCK - 3e-9])
def test_toggles_near_a_clock_edge_are_rejected(offset):
    initial, toggles = quiet()
    toggles[9] = [at(5, offset)]
    with pytest.raises(PatternError, match="ph9 .* of a clock edge"):
        toggled(initial, toggles, 3, 8)


def test_pattern_covers_every_count():
    initial, toggles = readout.pattern()
    expected = toggled(initial, toggles, FIRST, LAST)
    sizes = [len(phases) for phases in expected]
    assert len(sizes) == 27
    assert set(sizes) == set(range(readout.PHASES + 1))
    assert any(sizes[index:index + 3] == [0, 11, 0] for index in range(len(sizes)))
    for phase, times in enumerate(toggles):
        rises = [time for number, time in enumerate(times) if (initial[phase] + number) % 2 == 0]
        falls = [time for number, time in enumerate(times) if (initial[phase] + number) % 2 == 1]
        assert rises and falls and max(times) < steps.edge(LAST - 1)


def test_pattern_is_seeded():
    assert readout.pattern() == readout.pattern()
    assert readout.pattern(seed=readout.SEED + 1) != readout.pattern()


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_drives_the_pattern():
    initial, toggles = readout.pattern()
    text = readout.deck("header.spice", "netlist.spice", initial, toggles)
    edges = np.array([steps.edge(clock) for clock in range(FIRST, LAST)])
    levels = [np.zeros(readout.PHASES)]
    for phase in range(readout.PHASES):
        points = re.search(rf"^Vph{phase} phsrc{phase} 0 pwl\((.*)\)$", text, re.M).group(1).split()
        moments = [float(value) for value in points[0::2]]
        values = [1.0 if value == "{vdd}" else float(value) for value in points[1::2]]
        levels.append(np.interp(edges, moments, values))
        assert re.search(rf"^Rph{phase} phsrc{phase} ph{phase} 15000$", text, re.M)
        assert re.search(rf"^XCph{phase} ph{phase} 0 cparasitic c=5f$", text, re.M)
    sampled = np.array(levels[1:]).T
    changed = np.diff(np.vstack([np.zeros(readout.PHASES), sampled]), axis=0) != 0
    assert [tuple(np.nonzero(row)[0]) for row in changed] == toggled(initial, toggles, FIRST, LAST)
    assert clocked.OPTIONS in text
    assert f".tran {clocked.TRAN_STEP:.6g} {readout.stop_time(LAST):.6g} 0 {clocked.MAX_STEP:.6g}" in text
    assert "wrdata readout.dat " + " ".join(readout.COLUMNS) in text


# ----------------------------------------------------------------------------
# Decoding
# ----------------------------------------------------------------------------

def test_right_counts_give_no_error():
    initial, toggles = readout.pattern()
    expected = toggled(initial, toggles, FIRST, LAST)
    assert readout.results(record_of(expected), VDD, expected) == []


def test_one_wrong_bit_gives_one_error():
    initial, toggles = readout.pattern()
    expected = toggled(initial, toggles, FIRST, LAST)
    record = record_of(expected)
    clock = FIRST + 9
    inside = (record["time"] > steps.edge(clock) + 5e-9) & (record["time"] < steps.edge(clock + 1))
    record["v(y2)"] = np.where(inside, VDD - record["v(y2)"], record["v(y2)"])
    wrong = readout.results(record, VDD, expected)
    assert len(wrong) == 1
    assert wrong[0].startswith(f"clock {clock} ")
    assert f"expected {len(expected[9])}" in wrong[0]
    assert f"seen at {list(expected[9])}" in wrong[0]


def test_sample_waits_for_the_adder():
    # A count that settles 30 ns after its clock edge is still read right,
    # and one that takes a whole clock is wrong wherever the count changes.
    initial, toggles = readout.pattern()
    expected = toggled(initial, toggles, FIRST, LAST)
    assert readout.results(record_of(expected, settle=30e-9), VDD, expected) == []
    late = readout.results(record_of(expected, settle=38e-9), VDD, expected)
    sizes = [0] + [len(phases) for phases in expected]
    assert len(late) == sum(before != after for before, after in zip(sizes, sizes[1:]))


def test_bit_between_levels_is_an_error():
    initial, toggles = readout.pattern()
    expected = toggled(initial, toggles, FIRST, LAST)
    record = record_of(expected)
    record["v(y1)"] = np.where(np.abs(record["time"] - readout.sample_time(FIRST + 4)) < 2e-9, 0.6, record["v(y1)"])
    wrong = readout.results(record, VDD, expected)
    assert len(wrong) == 1
    assert "between the logic levels" in wrong[0] and f"clock {FIRST + 4}" in wrong[0]


def test_short_record_fails():
    initial, toggles = readout.pattern()
    expected = toggled(initial, toggles, FIRST, LAST)
    record = record_of(expected)
    keep = record["time"] < readout.sample_time(LAST - 2)
    with pytest.raises(RecordError, match="before the sample of clock"):
        readout.results({name: values[keep] for name, values in record.items()}, VDD, expected)


def test_cut_or_garbled_file_fails():
    with pytest.raises(RecordError, match="before"):
        read_record(CASES / "readout_cut.txt", readout.COLUMNS, until=readout.stop_time(LAST))
    with pytest.raises(RecordError, match="unreadable"):
        read_record(CASES / "readout_garbled.txt", readout.COLUMNS)
