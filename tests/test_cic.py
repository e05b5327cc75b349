# ============================================================================
# test_cic.py  Decimator reference, word records and flow reports
# ============================================================================
from pathlib import Path

import pytest

from ermo import cic, flow, logic
from ermo.cic import WORD_SCALE, compare, decimate

CASES = Path(__file__).resolve().parent / "cases"


def steady(value, select, words):
    clocks = (words + cic.SKIP) * cic.RATIOS[select]
    return decimate([value] * clocks, [select] * clocks)


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("select", [0, 1])
@pytest.mark.parametrize("value", [0, 11, 15])
def test_steady_count_gives_one_full_scale(value, select):
    # The integrators wrap many times over these records.
    words = steady(value, select, 10)
    assert len(words) == 10
    assert all(word == value * WORD_SCALE for _, word in words)


def test_count_of_eleven_reads_above_signed_range():
    assert steady(11, 0, 4)[-1][1] == 1476395008


@pytest.mark.parametrize("select", [0, 1])
def test_valid_after_reset(select):
    ratio = cic.RATIOS[select]
    clocks = [clock for clock, _ in steady(5, select, 6)]
    assert clocks == [ratio * number - 1 for number in range(4, 10)]


def test_valid_after_ratio_change():
    # The change lands mid-word, and its clock is the first of the new word.
    change = 3 * 512 + 100
    selects = [0] * change + [1] * 2000
    clocks = [clock for clock, _ in decimate([7] * len(selects), selects)]
    assert clocks == [change + 256 * number - 1 for number in range(4, 8)]

    back = change + 1000
    selects = [0] * change + [1] * (back - change) + [0] * 3000
    clocks = [clock for clock, _ in decimate([7] * len(selects), selects)]
    assert clocks == [back + 512 * number - 1 for number in range(4, 6)]


def test_impulse_by_hand():
    # One count at clock 1019, OSR 256. The word at clock k holds the kernel
    # tap k - 4 - 1019 of three cascaded 256-long boxcars, shifted left by 3:
    # taps 0, 256 and 512 are 1, C(258,2) - 3 = 33150 and
    # C(514,2) - 3 C(258,2) + 3 = 32385, which add up to 256^2.
    counts = [0] * 2048
    counts[1019] = 1
    words = decimate(counts, [1] * len(counts))
    assert words == [(1023, 8), (1279, 265200), (1535, 259080), (1791, 0), (2047, 0)]


def test_impulse_taps_add_up_to_square_of_ratio():
    counts = [0] * 8 * 512
    counts[2100] = 1
    words = decimate(counts, [0] * len(counts))
    assert sum(word for _, word in words) == 512 ** 2


@pytest.mark.parametrize("counts, selects", [([1, 2], [0]), ([16], [0]), ([1], [2]), ([-1], [1])])
def test_bad_input_fails(counts, selects):
    with pytest.raises(ValueError):
        decimate(counts, selects)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_compare_counts_wrong_late_missing_and_extra_words():
    expected = [(10, 5), (20, 6), (30, 7)]
    assert compare(expected, expected) == []
    assert len(compare(expected, [(10, 5), (20, 9), (30, 7)])) == 1
    assert len(compare(expected, [(10, 5), (21, 6), (30, 7)])) == 2
    assert len(compare(expected, [(10, 5), (30, 7)])) == 1
    assert len(compare([(10, 5), (30, 7)], expected)) == 1
    assert len(compare(expected, [(10, 5), (20, None), (30, 7)])) == 1


def test_constant_misses_catch_a_wrong_or_absent_word():
    segment = [(0, 5000, 11)]
    good = [(clock, 11 * WORD_SCALE) for clock in range(1000, 1000 + cic.CONSTANT_WORDS)]
    assert cic.constant_misses(good, segment) == []
    assert len(cic.constant_misses(good[:-1] + [(4000, 11 * WORD_SCALE // 2)], segment)) == 1
    assert len(cic.constant_misses(good[:-1], segment)) == 1


def test_stimulus_holds_both_ratios_and_every_constant():
    counts, selects, constants = cic.stimulus(random_words=2, constant_words=1)
    assert set(selects) == {0, 1}
    assert sorted(value for _, _, value in constants) == [0, 0, 11, 11, 15, 15]
    for first, last, value in constants:
        assert set(counts[first:last]) == {value}
        assert selects[first] != selects[first - 1]


# ----------------------------------------------------------------------------
# Word records
# ----------------------------------------------------------------------------

def test_read_words(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("2047 1476395008\n2559 x\nend 3000\n")
    assert logic.read_words(path, 3000) == [(2047, 1476395008), (2559, None)]


@pytest.mark.parametrize("name", ["cic_cut.txt", "cic_garbled.txt", "cic_absent.txt"])
def test_bad_word_record_fails(name):
    with pytest.raises(logic.LogicError):
        logic.read_words(CASES / name, 3000)


def test_figure_must_be_printed_once():
    assert logic.figure("reset_tb: ok\nunknown_outputs = 0\n", "unknown_outputs") == 0
    assert logic.figure("failures = 3\n", "failures") == 3
    for text in ["", "failures = 3\nfailures = 0\n", "failures = x\n", "failures = 1.5\n"]:
        with pytest.raises(logic.LogicError):
            logic.figure(text, "failures")


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corner_slack_takes_each_worst(order):
    values = {"slow": (1.5, 0.4), "fast": (9.0, 0.1)}
    text = "\n".join(f"{corner} setup {values[corner][0]} hold {values[corner][1]}" for corner in order)
    slack = flow.corner_slack(text)
    assert min(value[0] for value in slack.values()) == 1.5
    assert min(value[1] for value in slack.values()) == 0.1


@pytest.mark.parametrize("text", ["slow setup 1.5 hold 0.4", "slow setup 1.5 hold 0.4\nfast setup nan? hold 0.1",
                                  "slow setup 1.5 hold 0.4\nfast 9.0 0.1"])
def test_corner_slack_fails_short_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


def test_final_metrics_slack():
    text = (CASES / "cic_flow_report.json").read_text()
    assert flow.worst_slack(text) == (27.7081, 0.1032)
    for garbled in [text.replace("hold__ws", "hold__wns"), text.replace("0.1032", '"0.1032"'), text[:-5]]:
        with pytest.raises(flow.FlowError):
            flow.worst_slack(garbled)


def test_route_violations_agree_with_the_log():
    report = (CASES / "cic_flow_route_drc.rpt").read_text()
    assert flow.route_violations(report, "Number of violations = 7.\nNumber of violations = 2.\n") == 2
    assert flow.route_violations("", "Number of violations = 0.\n") == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, "Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, "")


def finished_flow(folder):
    base = Path("ihp-sg13g2") / "ermo_cic" / "base"
    for kind in ("reports", "logs", "results"):
        (folder / kind / base).mkdir(parents=True)
    (folder / "results" / base / "6_final.sdc").write_text("\n".join(flow.DERATE) + "\n")
    (folder / "reports" / base / "corner_slack.rpt").write_text("slow   setup 27.7081 hold 0.4190\nfast   setup 31.0593 hold 0.1032\n")
    (folder / "reports" / base / "5_route_drc.rpt").write_text("")
    (folder / "logs" / base / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    (folder / "logs" / base / "6_report.json").write_text((CASES / "cic_flow_report.json").read_text())
    return folder / "results" / base / "6_final.sdc"


def test_flow_figures(tmp_path):
    finished_flow(tmp_path)
    slack, setup, hold, violations = flow.figures(tmp_path)
    assert (setup, hold, violations) == (27.7081, 0.1032, 0)


def test_flow_figures_fail_without_derate_or_reports(tmp_path):
    constraints = finished_flow(tmp_path / "derate")
    constraints.write_text(flow.DERATE[0] + "\n")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "derate")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "empty")
