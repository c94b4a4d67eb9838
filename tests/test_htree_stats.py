import math
import re

import pytest

from kurowire import htree_stats
from kurowire.htree_stats import HtreeStatsError, NoCrossing

NS = 1e-9
SINKS = htree_stats.sink_names(2)


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def arrival(**late):
    """Every sink of the 16-sink tree at 100 ns, except those given in ns."""
    found = dict.fromkeys(SINKS, 100 * NS)
    found.update({sink: value * NS for sink, value in late.items()})
    return found


# SHARING RULE
def test_sinks_share_only_the_root_when_their_first_digits_differ():
    assert htree_stats.shares_only_root("s03", "s12")
    assert not htree_stats.shares_only_root("s10", "s13")
    assert len(htree_stats.root_pairs(SINKS)) == 120 - 4 * 6
    assert len(htree_stats.root_pairs(htree_stats.sink_names(4))) == 32640 - 4 * 2016
    with pytest.raises(HtreeStatsError, match="'d0' is not a sink name"):
        htree_stats.shares_only_root("d0", "s12")


# STATISTICS
def test_pair_skew_sign_and_sigma_by_hand():
    # s12 alone 4 ns late. Its pairs: 4 with s0x before it (-4 ns), 8 with s2x and s3x after it (+4 ns),
    # and 84 more pairs at 0. Over the 96, sum 16 and sum of squares 192 (ns, ns^2), so
    # sigma = sqrt((192 - 16^2/96) / 95) = 1.41173 ns.
    skews = htree_stats.pair_skews(arrival(s12=104))
    assert len(skews) == 96
    assert skews[("s03", "s12")] == near(-4 * NS)
    assert skews[("s12", "s33")] == near(4 * NS)
    assert ("s10", "s12") not in skews and ("s12", "s03") not in skews
    assert htree_stats.sigma(list(skews.values())) == near(math.sqrt((192 - 16**2 / 96) / 95) * NS)


def test_figures_of_three_samples_by_hand():
    # Sample 0: s12 104, s30 98 ns. Sample 1: s30 105, s12 98. Sample 2: s00 102. Every other sink 100 ns.
    # Global skews 6, 7 and 2 ns: mean 5, sigma sqrt((1 + 4 + 9) / 2) = sqrt(7), mean + 3 sigma 5 + 3 sqrt(7),
    # largest 7 in sample 1.
    # Delays less 100 ns over the 48: sum 7, squares 53, so mean 100 + 7/48 and sigma sqrt((53 - 49/48) / 47).
    # Pair skews over 3 x 96 pairs. Sample 0: s12's pairs 4 x -4, 7 x +4 and +6 with s30, s30's other 11 pairs
    # +2 each, giving sum 40 and squares 256. Sample 1: s12's 4 x +2, 7 x -2 and -7, s30's other 11 x -5, giving
    # sum -68 and squares 368. Sample 2: s00's 12 pairs +2, giving sum 24 and squares 48. In all 288 values, sum
    # -4 and squares 672, so sigma sqrt((672 - 16/288) / 287) = 1.53012 ns.
    arrivals = {0: arrival(s12=104, s30=98), 1: arrival(s30=105, s12=98), 2: arrival(s00=102)}
    found = htree_stats.statistics(arrivals)
    assert (found["samples"], found["sinks"], found["pairs"]) == (3, 16, 96)
    assert found["delay_mean"] == near((100 + 7 / 48) * NS)
    assert found["delay_sigma"] == near(math.sqrt((53 - 49 / 48) / 47) * NS)
    assert found["pair_sigma"] == near(math.sqrt((672 - 16 / 288) / 287) * NS)
    assert found["skew_mean"] == near(5 * NS)
    assert found["skew_sigma"] == near(math.sqrt(7) * NS)
    assert found["skew_bound"] == near((5 + 3 * math.sqrt(7)) * NS)
    assert (found["skew_largest"], found["largest_sample"]) == (near(7 * NS), 1)
    assert found["extremes"][0] == ("s12", "s30") and found["extremes"][1] == ("s30", "s12")


@pytest.mark.parametrize("late, early", [("s12", "s30"), ("s30", "s12")])
def test_latest_and_earliest_in_both_orders(late, early):
    skew, latest, earliest = htree_stats.global_skew(arrival(**{late: 103, early: 99}))
    assert (skew, latest, earliest) == (near(4 * NS), late, early)


def test_sigma_of_a_constant_and_of_two_values():
    assert htree_stats.sigma([1.7e-7] * 5) == 0.0
    # two values 2 ns apart: each 1 ns off the mean, sigma sqrt(2 / 1) ns
    assert htree_stats.sigma([101 * NS, 103 * NS]) == near(math.sqrt(2) * NS)
    with pytest.raises(HtreeStatsError, match="two values or more"):
        htree_stats.sigma([NS])


def test_samples_with_different_sinks_fail():
    with pytest.raises(HtreeStatsError, match="sample 1 and sample 0 differ in sink s21"):
        htree_stats.statistics({0: arrival(), 1: {sink: 1e-7 for sink in SINKS if sink != "s21"}})
    with pytest.raises(HtreeStatsError, match="two samples or more"):
        htree_stats.statistics({0: arrival()})


# NOMINAL CHECKS
def test_partial_swing_just_under_the_share_fails_by_name():
    # 98% of 0.40 V is 0.392 V: d0 swings 0.3915 V, d1 0.3925 V
    levels = dict(d0=(0.004, 0.3955), d1=(0.003, 0.3955))
    misses = htree_stats.swing_misses(levels, 0.40)
    assert list(misses) == ["d0"]
    assert misses["d0"] == near(0.3915 / 0.40)


def test_swing_against_each_drivers_own_supply():
    levels = dict(d0=(0.0, 0.385), d1=(0.0, 0.385))
    assert list(htree_stats.swing_misses(levels, dict(d0=0.39, d1=0.40))) == ["d1"]
    with pytest.raises(HtreeStatsError, match="driver d1: no supply"):
        htree_stats.swing_misses(levels, dict(d0=0.39))
    with pytest.raises(HtreeStatsError, match="driver d0: output levels None"):
        htree_stats.swing_misses(dict(d0=None), 0.40)


def test_sink_that_did_not_cross_fails_by_name():
    delays = {sink: dict(rise=1e-7, fall=1.1e-7) for sink in SINKS}
    delays["s21"] = dict(rise=1e-7, fall=float("nan"))
    delays["s32"] = dict(rise=None, fall=1.1e-7)
    with pytest.raises(NoCrossing, match="no 50% crossing at s21 fall, s32 rise"):
        htree_stats.sample_rows("boost", 0, 100, 0, delays)
    with pytest.raises(NoCrossing, match="s33 rise, s33 fall"):
        htree_stats.crossings({sink: dict(rise=1e-7, fall=1e-7) for sink in SINKS[:-1]}, SINKS)
    delays["s21"] = dict(rise=1e-7, fall="failed")
    with pytest.raises(HtreeStatsError, match="sink s21: fall delay 'failed' is not a number"):
        htree_stats.crossings(delays)


# SAMPLE CSV
def test_read_and_write_round_trip(cases, tmp_path):
    rows = htree_stats.read_samples(cases / "htree_stats_good.csv")
    assert len(rows) == 48
    assert rows[1] == dict(tree="boost", sample=0, seed=100, reruns=0, sink="s01", rise_s=1.201e-6, fall_s=1.501e-6)
    written = htree_stats.write_samples(tmp_path / "again.csv", list(reversed(rows)))
    assert written.read_text() == (cases / "htree_stats_good.csv").read_text()
    assert htree_stats.tree_figures(rows)["boost"]["fall"]["rerun_samples"] == 1


@pytest.mark.parametrize("case, message", [
    ("not_a_number", "line 3: rise_s 'oops' is not a number"),
    ("not_finite", "line 2: fall_s is nan, not a finite delay"),
    ("negative", "line 2: rise_s -1.2e-06 is not a positive delay"),
    ("short_row", "line 2: 6 fields for the 7 columns"),
    ("too_many_reruns", "line 2: 3 reruns, outside 0 to 2"),
    ("wrong_header", "line 1: header tree,sample,seed,reruns,sink,rise,fall"),
    ("duplicate", r"line 4: boost sample 0 sink s00 again, first at \S+ line 2"),
    ("missing_sink", "line 18: boost sample 1 lacks sink s21 of the other samples"),
    ("seed", "line 18: boost seed 102 of sample 1 gives base seed 101"),
    ("incomplete", "every boost sample lacks sink s33 of a 2-level tree"),
    ("header_only", "a header and no samples")])
def test_garbled_sample_csv_fails(cases, case, message):
    path = cases / f"htree_stats_{case}.csv"
    with pytest.raises(HtreeStatsError, match=re.escape(str(path)) + r"\S*:? " + message):
        htree_stats.read_samples(path)


def test_missing_sample_csv_fails(tmp_path):
    with pytest.raises(HtreeStatsError, match="slice.csv: no such sample file"):
        htree_stats.read_samples(tmp_path / "slice.csv")


def test_row_without_a_column_is_not_written(tmp_path):
    with pytest.raises(HtreeStatsError, match="rows.csv, row 1 given: the row lacks fall_s"):
        htree_stats.write_samples(tmp_path / "rows.csv", [dict(tree="boost", sample=0, seed=1, reruns=0, sink="s0",
                                                               rise_s=1e-7)])
    assert not (tmp_path / "rows.csv").exists()


# MERGE
def slices(cases, tmp_path, groups):
    rows = htree_stats.read_samples(cases / "htree_stats_good.csv")
    return [htree_stats.write_samples(tmp_path / f"slice{index}.csv", [row for row in rows if row["sample"] in group])
            for index, group in enumerate(groups)]


@pytest.mark.parametrize("groups", [[(0,), (1, 2)], [(1, 2), (0,)]])
def test_merge_of_two_slices_equals_the_whole(cases, tmp_path, groups):
    merged = htree_stats.merge(slices(cases, tmp_path, groups), tmp_path / "merged.csv")
    assert merged.read_text() == (cases / "htree_stats_good.csv").read_text()


def test_overlapping_or_gapped_slices_fail(cases, tmp_path):
    parts = slices(cases, tmp_path, [(0, 1), (1, 2), (2,)])
    with pytest.raises(HtreeStatsError, match=r"slice1.csv line 2: boost sample 1 is also in \S+slice0.csv"):
        htree_stats.merge(parts[:2], tmp_path / "merged.csv")
    with pytest.raises(HtreeStatsError, match="listed twice"):
        htree_stats.merge([parts[0], parts[0]], tmp_path / "merged.csv")
    first = slices(cases, tmp_path, [(0,)])[0]
    with pytest.raises(HtreeStatsError, match="boost lacks samples 1$"):
        htree_stats.merge([first, parts[2]], tmp_path / "merged.csv")
    assert not (tmp_path / "merged.csv").exists()


# REPORT
def three_trees():
    """boost from made-up arrivals, conv at 5 times and clkbuf at 8 times its delays."""
    arrivals = {0: arrival(s12=104, s30=98), 1: arrival(s30=105, s12=98), 2: arrival(s00=102)}
    found = {}
    for tree, times in (("boost", 1), ("conv", 5), ("clkbuf", 8)):
        scaled = {sample: {sink: value * times for sink, value in by_sink.items()}
                  for sample, by_sink in arrivals.items()}
        found[tree] = {edge: dict(htree_stats.statistics(scaled), rerun_samples=1) for edge in htree_stats.EDGES}
    return found


def test_report_holds_every_table_and_names_the_runs():
    text = htree_stats.report(three_trees(), dict(boost="B7", conv="C7", clkbuf="K7"))
    sections = text.split("## ")[1:]
    assert [section.splitlines()[0] for section in sections] == [
        "Monte Carlo figures", "Ratios between trees", "The paper's figures, compared only"]
    assert ("| boost | rise | B7 | 3 | 1 | 16 | 100.1 ns | 1.052 ns | 1.53 ns | 5 ns | 2.646 ns | 12.94 ns | 7 ns |"
            in text)
    assert "| conv over boost | fall | C7, B7 | 5 | 5 | 5 | 5 | 5 | 5 | 5 |" in text
    assert "| clkbuf over boost | rise | K7, B7 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |" in text
    assert "| Mean delay, conv | 251 ns | 500.7 ns | 500.7 ns | C7 |" in text
    assert "| Delay σ, conv over boost | 6.02 | 5 | 5 | C7, B7 |" in text
    assert "| 3σ skew, conv over boost, beside our global skew mean + 3σ | 9 | 5 | 5 | C7, B7 |" in text
    for section in sections[:2]:
        assert all(run in section for run in ("B7", "C7", "K7"))
    assert all(run in sections[2] for run in ("B7", "C7"))


def test_report_without_a_tree_or_run_fails():
    figures = three_trees()
    with pytest.raises(HtreeStatsError, match="no run named for the clkbuf tree"):
        htree_stats.report(figures, dict(boost="B7", conv="C7"))
    del figures["conv"]
    with pytest.raises(HtreeStatsError, match="conv"):
        htree_stats.report(figures, "G1")


def test_histogram_draws_a_png(tmp_path):
    path = htree_stats.histogram(three_trees(), tmp_path / "report")
    assert path == tmp_path / "report" / "htree_skew.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
