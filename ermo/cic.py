# ============================================================================
# cic.py  CIC decimator reference and its Icarus bench
# ============================================================================
"""Bit-exact references of ermo_cic and ermo_cic_iq, and the benches that hold the RTL to them."""

import os
import sys
from pathlib import Path

import numpy as np

from . import logic

# ----------------------------------------------------------------------------
# Decimator
# ----------------------------------------------------------------------------
WIDTH = 31
MASK = (1 << WIDTH) - 1
SKIP = 3
RATIOS = {0: 512, 1: 256}
SHIFTS = {0: 0, 1: 3}
WORD_SCALE = 2 ** 27


def decimate(counts, osr_sel):
    """(clock, word) of every valid word of ermo_cic.

    counts and osr_sel hold the inputs at each clock edge, with rst_n released
    before the first. Clock k is the one whose edge sets valid and data.
    """
    if len(counts) != len(osr_sel):
        raise ValueError(f"{len(counts)} counts but {len(osr_sel)} osr_sel values")
    count_q = integ1 = integ2 = integ3 = 0
    delay1 = delay2 = delay3 = 0
    phase, skip, osr_q = 0, SKIP, 0
    words = []
    for clock, (count, select) in enumerate(zip(counts, osr_sel)):
        count, select = int(count), int(select)
        if not 0 <= count <= 15 or select not in RATIOS:
            raise ValueError(f"clock {clock}: count {count} or osr_sel {select} out of range")

        comb1 = (integ3 - delay1) & MASK
        comb2 = (comb1 - delay2) & MASK
        comb3 = (comb2 - delay3) & MASK
        restart = select != osr_q
        tick = not restart and phase == RATIOS[osr_q] - 1

        if restart:
            phase, skip = 1, SKIP
        elif tick:
            phase = 0
            delay1, delay2, delay3 = integ3, comb1, comb2
            if skip:
                skip -= 1
            else:
                words.append((clock, (comb3 << SHIFTS[osr_q]) & MASK))
        else:
            phase += 1

        integ3 = (integ3 + integ2) & MASK
        integ2 = (integ2 + integ1) & MASK
        integ1 = (integ1 + count_q) & MASK
        count_q = count
        osr_q = select
    return words


def decimate_pair(counts_i, counts_q, osr_sel):
    """(clock, word_i, word_q) of every valid word of ermo_cic_iq.

    Each channel's words are those of ermo_cic on its own counts, one clock
    later, because Q passes the shared combs on the clock after the tick. A
    word whose valid would fall after the last clock is not returned.
    """
    if len(counts_i) != len(counts_q):
        raise ValueError(f"{len(counts_i)} counts on I but {len(counts_q)} on Q")
    words_i = decimate(counts_i, osr_sel)
    words_q = decimate(counts_q, osr_sel)
    return [(clock + 1, word_i, word_q) for (clock, word_i), (_, word_q) in zip(words_i, words_q)
            if clock + 1 < len(osr_sel)]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# Each constant follows a change of osr_sel, so every valid word of it lies
# wholly inside the constant. Odd extra clocks move the changes off the word
# boundaries.
SEED = 2512
RANDOM_WORDS = 1100
CONSTANT_WORDS = 8
CONSTANTS = (0, 11, 15)


def stimulus(seed=SEED, random_words=RANDOM_WORDS, constant_words=CONSTANT_WORDS):
    """counts, osr_sel and the constant segments as (first clock, last clock, count)."""
    rng = np.random.default_rng(seed)
    counts, selects, constants = [], [], []
    for select in (0, 1):
        length = random_words * RATIOS[select] + int(rng.integers(1, 100))
        counts += [int(value) for value in rng.integers(0, 16, length)]
        selects += [select] * length
    for value in CONSTANTS:
        for select in (0, 1):
            length = (constant_words + SKIP) * RATIOS[select] + int(rng.integers(1, 100))
            constants.append((len(counts), len(counts) + length, value))
            counts += [value] * length
            selects += [select] * length
    return counts, selects, constants


# The pair's constants differ between I and Q, so a word taken from the wrong
# channel shows. The two boundary segments end on the clock after a tick
# (while Q is served) and on a tick. Segments of whole words plus 1 to 99
# clocks never end there.
CONSTANT_PAIRS = ((0, 15), (11, 0), (15, 11))
BOUNDARY_WORDS = 6


def stimulus_pair(seed=SEED, random_words=RANDOM_WORDS, constant_words=CONSTANT_WORDS):
    """counts_i, counts_q, osr_sel and the constant segments as (first, last, value_i, value_q)."""
    rng = np.random.default_rng(seed)
    counts_i, counts_q, selects, constants = [], [], [], []

    def extend(values_i, values_q, select):
        counts_i.extend(int(value) for value in values_i)
        counts_q.extend(int(value) for value in values_q)
        selects.extend([select] * len(values_i))

    # random counts at both ratios
    for select in (0, 1):
        length = random_words * RATIOS[select] + int(rng.integers(1, 100))
        extend(rng.integers(0, 16, length), rng.integers(0, 16, length), select)

    # changes of osr_sel on the Q clock and on a tick
    for select, extra in ((0, 0), (1, -1)):
        length = BOUNDARY_WORDS * RATIOS[select] + extra
        extend(rng.integers(0, 16, length), rng.integers(0, 16, length), select)

    # constants, each after a change of osr_sel
    for value_i, value_q in CONSTANT_PAIRS:
        for select in (0, 1):
            length = (constant_words + SKIP) * RATIOS[select] + int(rng.integers(1, 100))
            constants.append((len(selects), len(selects) + length, value_i, value_q))
            extend([value_i] * length, [value_q] * length, select)
    return counts_i, counts_q, selects, constants


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(expected, seen):
    """Words of seen that are wrong, late, early, unknown or missing."""
    expected, seen = dict(expected), dict(seen)
    wrong = []
    for clock in sorted(set(expected) | set(seen)):
        if expected.get(clock) != seen.get(clock):
            wrong.append(f"clock {clock}: expected {expected.get(clock, 'no word')}, saw {seen.get(clock, 'no word')}")
    return wrong


def constant_misses(words, constants):
    """Valid words of a constant segment that are not count times 2^27."""
    wrong = []
    for first, last, value in constants:
        inside = [(clock, word) for clock, word in words if first <= clock < last]
        if len(inside) < CONSTANT_WORDS:
            wrong.append(f"count {value} at clocks {first} to {last}: {len(inside)} words, expected {CONSTANT_WORDS}")
        wrong += [f"clock {clock}: count {value} gave {word}, expected {value * WORD_SCALE}"
                  for clock, word in inside if word != value * WORD_SCALE]
    return wrong


def compare_pairs(expected, seen):
    """Channel words of seen that are wrong, late, early, unknown or missing, I and Q counted apart."""
    expected = {clock: words for clock, *words in expected}
    seen = {clock: words for clock, *words in seen}
    absent = ["no word", "no word"]
    wrong = []
    for clock in sorted(set(expected) | set(seen)):
        for channel, want, got in zip("IQ", expected.get(clock, absent), seen.get(clock, absent)):
            if want != got:
                wrong.append(f"clock {clock} {channel}: expected {want}, saw {got}")
    return wrong


def constant_pair_misses(pairs, constants):
    """Valid words of either channel in a constant segment that are not count times 2^27."""
    wrong = []
    for channel in (0, 1):
        words = [(clock, channel_words[channel]) for clock, *channel_words in pairs]
        # a pair's valid comes one clock after its tick
        segments = [(first + 1, last + 1, values[channel]) for first, last, *values in constants]
        wrong += [f"{'IQ'[channel]}: {line}" for line in constant_misses(words, segments)]
    return wrong


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_single():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/cic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    counts, selects, constants = stimulus()
    expected = decimate(counts, selects)

    try:
        source = folder / "cic_stimulus.txt"
        source.write_text("".join(f"{select} {count:x}\n" for count, select in zip(counts, selects)))
        output = folder / "cic_words.txt"
        logic.simulate("cic_tb", folder, [f"+stimulus={source}", f"+words={output}"])
        seen = logic.read_words(output, len(counts))
    except logic.LogicError as error:
        print(f"cic: {error}", file=sys.stderr)
        return 1

    wrong = compare(expected, seen) + constant_misses(seen, constants)
    for line in wrong[:20]:
        print(f"cic: {line}")
    print(f"cic: {len(counts)} clocks, {len(seen)} words seen, {len(expected)} expected")
    for name, value in (("mismatches", len(wrong)), ("compared", len(expected))):
        print(f"{name} = {value}")
    return 0


def run_pair():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/cic_iq")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    counts_i, counts_q, selects, constants = stimulus_pair()
    expected = decimate_pair(counts_i, counts_q, selects)

    try:
        source = folder / "cic_iq_stimulus.txt"
        source.write_text("".join(f"{select} {count_i:x} {count_q:x}\n"
                                  for count_i, count_q, select in zip(counts_i, counts_q, selects)))
        output = folder / "cic_iq_words.txt"
        logic.simulate("cic_iq_tb", folder, [f"+stimulus={source}", f"+words={output}"],
                       sources=logic.DECIMATOR_IQ)
        seen = logic.read_word_pairs(output, len(selects))
    except logic.LogicError as error:
        print(f"cic_iq: {error}", file=sys.stderr)
        return 1

    wrong = compare_pairs(expected, seen) + constant_pair_misses(seen, constants)
    for line in wrong[:20]:
        print(f"cic_iq: {line}")
    print(f"cic_iq: {len(selects)} clocks, {len(seen)} valid pairs seen, {len(expected)} expected")
    for name, value in (("mismatches", len(wrong)), ("compared", 2 * len(expected))):
        print(f"{name} = {value}")
    return 0


def main(argv):
    if not argv:
        return run_single()
    if argv == ["iq"]:
        return run_pair()
    print("usage: python3 -m ermo.cic [iq]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
