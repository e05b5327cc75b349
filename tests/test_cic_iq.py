# ============================================================================
# test_cic_iq.py  Pair decimator reference, word records and flow inputs
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from ermo import cic, flow, logic
from ermo.cic import WORD_SCALE, compare_pairs, decimate, decimate_pair

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("select", [0, 1])
def test_steady_counts_keep_their_channels(select):
    ratio = cic.RATIOS[select]
    clocks = 10 * ratio
    pairs = decimate_pair([11] * clocks, [3] * clocks, [select] * clocks)
    assert [clock for clock, _, _ in pairs] == [ratio * number for number in range(4, 10)]
    assert all((word_i, word_q) == (11 * WORD_SCALE, 3 * WORD_SCALE) for _, word_i, word_q in pairs)


def test_pair_is_two_single_channels_one_clock_later():
    rng = np.random.default_rng(7)
    selects = [0] * 5000 + [1] * 3001 + [0] * 4000
    counts_i = [int(value) for value in rng.integers(0, 16, len(selects))]
    counts_q = [int(value) for value in rng.integers(0, 16, len(selects))]
    words_i = decimate(counts_i, selects)
    words_q = decimate(counts_q, selects)
    assert len(words_i) == 6 + 8 + 4
    expected = [(clock_i + 1, word_i, word_q) for (clock_i, word_i), (_, word_q) in zip(words_i, words_q)]
    assert decimate_pair(counts_i, counts_q, selects) == expected


def test_word_due_after_the_last_clock_is_dropped():
    counts = [5] * 4 * 256
    assert decimate(counts, [1] * len(counts)) == [(1023, 5 * WORD_SCALE)]
    assert decimate_pair(counts, counts, [1] * len(counts)) == []


@pytest.mark.parametrize("counts_i, counts_q, selects", [([1, 2], [1], [0, 0]), ([1], [16], [0]), ([1], [1], [2])])
def test_bad_pair_input_fails(counts_i, counts_q, selects):
    with pytest.raises(ValueError):
        decimate_pair(counts_i, counts_q, selects)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_compare_pairs_counts_each_channel():
    expected = [(10, 5, 6), (20, 7, 8), (30, 9, 9)]
    assert compare_pairs(expected, expected) == []
    assert len(compare_pairs(expected, [(10, 5, 6), (20, 7, 1), (30, 9, 9)])) == 1
    assert len(compare_pairs(expected, [(10, 5, 6), (20, None, 8), (30, 9, 9)])) == 1
    assert len(compare_pairs(expected, [(10, 5, 6), (30, 9, 9)])) == 2
    assert len(compare_pairs(expected[:2], expected)) == 2
    assert len(compare_pairs(expected, [(10, 5, 6), (21, 7, 8), (30, 9, 9)])) == 4


def test_swapped_channels_are_caught():
    expected = [(10, 5, 6), (20, 7, 8), (30, 9, 9)]
    swapped = [(clock, word_q, word_i) for clock, word_i, word_q in expected]
    assert len(compare_pairs(expected, swapped)) == 4
    assert len(compare_pairs(swapped, expected)) == 4


def test_constant_pair_misses_catch_a_swapped_or_absent_word():
    segment = [(0, 5000, 11, 0)]
    good = [(clock, 11 * WORD_SCALE, 0) for clock in range(1001, 1001 + cic.CONSTANT_WORDS)]
    assert cic.constant_pair_misses(good, segment) == []
    swapped = [(clock, word_q, word_i) for clock, word_i, word_q in good]
    assert len(cic.constant_pair_misses(swapped, segment)) == 2 * cic.CONSTANT_WORDS
    assert len(cic.constant_pair_misses(good[:-1], segment)) == 2


def test_pair_stimulus_holds_both_ratios_constants_and_boundaries():
    counts_i, counts_q, selects, constants = cic.stimulus_pair(random_words=5, constant_words=1)
    assert len(counts_i) == len(counts_q) == len(selects)
    assert set(selects) == {0, 1}
    assert sorted((value_i, value_q) for _, _, value_i, value_q in constants) == sorted(cic.CONSTANT_PAIRS * 2)
    for first, last, value_i, value_q in constants:
        assert value_i != value_q
        assert set(counts_i[first:last]) == {value_i} and set(counts_q[first:last]) == {value_q}
        assert selects[first] != selects[first - 1]

    # one change lands on the clock where Q is served, one on a tick
    changes = [clock for clock in range(1, len(selects)) if selects[clock] != selects[clock - 1]]
    lengths = [(selects[start], end - start) for start, end in zip(changes, changes[1:])]
    assert (0, cic.BOUNDARY_WORDS * 512) in lengths
    assert (1, cic.BOUNDARY_WORDS * 256 - 1) in lengths
    pairs = decimate_pair(counts_i, counts_q, selects)
    assert set(changes) & {clock for clock, _, _ in pairs}


def test_usage():
    assert cic.main(["i"]) == 2
    assert cic.main(["iq", "iq"]) == 2


# ----------------------------------------------------------------------------
# Word records
# ----------------------------------------------------------------------------

def test_read_word_pairs(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("2048 1476395008 0\n2560 x 7\n3072 x x\nend 4000\n")
    assert logic.read_word_pairs(path, 4000) == [(2048, 1476395008, 0), (2560, None, 7), (3072, None, None)]


@pytest.mark.parametrize("name", ["cic_iq_cut.txt", "cic_iq_garbled.txt", "cic_iq_garbled_word.txt",
                                  "cic_iq_absent.txt", "cic_garbled.txt"])
def test_bad_pair_record_fails(name):
    with pytest.raises(logic.LogicError):
        logic.read_word_pairs(CASES / name, 3000)


def test_single_record_is_not_read_as_pairs(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("2047 1476395008\nend 3000\n")
    assert logic.read_words(path, 3000) == [(2047, 1476395008)]
    with pytest.raises(logic.LogicError):
        logic.read_word_pairs(path, 3000)


# ----------------------------------------------------------------------------
# Flow inputs and reports
# ----------------------------------------------------------------------------

def test_flow_inputs_of_each_design():
    single = [path.relative_to(flow.ROOT).as_posix() for path in flow.DESIGNS["ermo_cic"][1]]
    assert single == ["rtl/ermo_cic.sv", "flow/config.mk", "flow/constraint.sdc", "flow/corner_slack.tcl",
                      "flow/fastroute.tcl", "flow/make_tracks.tcl"]

    pair = flow.DESIGNS["ermo_cic_iq"][1]
    assert sorted(path.name for path in pair) == sorted(
        ["ermo_cic_iq.sv", "config.mk", "constraint.sdc", "corner_slack.tcl", "fastroute.tcl", "make_tracks.tcl"])
    texts = {path.name: path.read_text() for path in pair}
    assert "export DESIGN_NAME        = ermo_cic_iq\n" in texts["config.mk"]
    assert "current_design ermo_cic_iq\n" in texts["constraint.sdc"]
    assert all(line in texts["constraint.sdc"].replace("  ", " ") for line in flow.DERATE)


def finished_flow(folder, design):
    base = Path("ihp-sg13g2") / design / "base"
    for kind in ("reports", "logs", "results"):
        (folder / kind / base).mkdir(parents=True)
    (folder / "results" / base / "6_final.sdc").write_text("\n".join(flow.DERATE) + "\n")
    (folder / "reports" / base / "corner_slack.rpt").write_text("fast   setup 30.1000 hold 0.0950\nslow   setup 21.5000 hold 0.3000\n")
    (folder / "reports" / base / "5_route_drc.rpt").write_text("")
    (folder / "logs" / base / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    report = (CASES / "cic_flow_report.json").read_text().replace("27.7081", "21.5").replace("0.1032", "0.095")
    (folder / "logs" / base / "6_report.json").write_text(report)


def test_pair_flow_figures(tmp_path):
    finished_flow(tmp_path, "ermo_cic_iq")
    _, setup, hold, violations = flow.figures(tmp_path, "ermo_cic_iq")
    assert (setup, hold, violations) == (21.5, 0.095, 0)


def test_pair_flow_figures_fail_on_the_single_reports(tmp_path):
    finished_flow(tmp_path, "ermo_cic")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path, "ermo_cic_iq")


def test_flow_usage():
    assert flow.main(["ermo_cic_i"]) == 2
    assert flow.main(["ermo_cic_iq", "ermo_cic"]) == 2


def test_flow_run_needs_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="config.mk"):
        flow.run(tmp_path, [flow.ROOT / "rtl" / "ermo_cic_iq.sv"])
    with pytest.raises(flow.FlowError, match="no_such_hook"):
        flow.run(tmp_path, [flow.FLOW / "ermo_cic_iq" / "config.mk", flow.FLOW / "no_such_hook.tcl"])
