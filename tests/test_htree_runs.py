import math

import pytest
from pytest import approx as _approx

from kurowire import htree, htree_runs, spice, variation
from kurowire.htree_runs import Clock, HtreeRunError, TreePoint

# the repository root, whose lib/ holds the committed boost sample at tt_025C_0v40, so that the tests run
# before any build
BUILD = htree.ROOT


def approx(value, rel=1e-9):
    return _approx(value, rel=rel, abs=0)


# CLOCK
def test_clock_edges_follow_the_half_period():
    clock = Clock(10e-6, 1e-8, 1e-6, 2e-6)
    # the first falling edge waits two of the longer ramp, and the preset is released a quarter of that in
    assert (clock.first, clock.release) == (approx(4e-6), approx(1e-6))
    assert (clock.rise, clock.fall, clock.stop) == (approx(14e-6), approx(24e-6), approx(34e-6))
    # the 50% crossing of each measured edge is half its own ramp in
    assert clock.starts() == {"rise": approx(14.5e-6), "fall": approx(25e-6)}


def test_doubled_clock_doubles_every_hold_and_keeps_the_step():
    clock = Clock(10e-6, 1e-8).doubled()
    assert (clock.half, clock.tmax, clock.ramp) == (approx(20e-6), approx(1e-8), approx(htree_runs.ROOT_RAMP))
    assert clock.stop - clock.rise == approx(40e-6)


# SWING
def point(supplies):
    return TreePoint("s0r0", Clock(10e-6, 1e-8), [], supplies, ())


@pytest.mark.parametrize("high, refused", [(0.98 * 0.41 - 1e-4, True), (0.98 * 0.41 + 1e-4, False)])
def test_swing_is_judged_against_each_driver_own_supply(high, refused):
    # d0's supply is 0.41 V in this sample, so 98% of it is 0.4018 V, above 98% of the nominal 0.40 V
    values = dict(low_d=0.0, high_d=0.4, end_d=0.0, low_d0=0.0, high_d0=high, end_d0=0.0)
    message = point({"d": 0.40, "d0": 0.41}).refusal(values)
    assert bool(message) is refused
    if refused:
        assert "d0" in message and "short of 98%" in message


@pytest.mark.parametrize("where", ["low_d", "end_d"])
def test_output_that_does_not_fall_back_is_refused(where):
    values = dict(low_d=0.0, high_d=0.4, end_d=0.0)
    values[where] = 0.02 * 0.4 + 1e-4
    assert point({"d": 0.40}).refusal(values)


class Refusing:
    """Stands in for a session: refuses the first `refusals` runs of each sample as short of their swing."""

    def __init__(self, refusals):
        self.refusals = refusals
        self.halves = []

    def run(self, template, context, points, where=""):
        for found in points:
            self.halves.append(found.clock.half)
            if len(self.halves) <= self.refusals:
                found.values, found.error = {}, "1 driver outputs short of 98% of their supply"
            else:
                found.values, found.error = {"npts": 10.0}, ""
        return points, len(points)


class Tiny:
    name = "boost"
    cell = "kurowire__boost_drv"
    drivers = ["d"]
    sinks = ["s0"]
    devices = {"d": [variation.Device("xn1", "sky130_fd_pr__nfet_01v8", 1.0, 0.15)]}

    class corner:
        vdd = 0.4


LOADED = {"m.xd.xn1.msky130_fd_pr__nfet_01v8": 0.0}
VT = {"sky130_fd_pr__nfet_01v8": 0.694}


@pytest.mark.parametrize("refusals", [0, 1, 2])
def test_sample_reruns_with_every_edge_time_doubled(refusals, monkeypatch):
    monkeypatch.setattr(htree_runs, "expects", lambda setup_, nominal: ())
    session = Refusing(refusals)
    found, reruns = htree_runs.run_sample(Tiny, session, Clock(10e-6, 1e-8), 3, LOADED, VT, 100)
    assert reruns == refusals
    assert session.halves == [approx(10e-6 * 2 ** k) for k in range(refusals + 1)]


def test_sample_that_never_settles_fails_by_name(monkeypatch):
    monkeypatch.setattr(htree_runs, "expects", lambda setup_, nominal: ())
    with pytest.raises(HtreeRunError, match="boost: sample 3 failed after 2 reruns"):
        htree_runs.run_sample(Tiny, Refusing(3), Clock(10e-6, 1e-8), 3, LOADED, VT, 100)


# SLICES AND LEVELS
@pytest.mark.parametrize("text, found", [("0:40", (0, 40)), ("160:200", (160, 200))])
def test_sample_range(text, found):
    assert htree_runs.sample_range(text) == found


@pytest.mark.parametrize("text", ["40:0", "5:5", "a:b", "5", "-1:3"])
def test_garbled_sample_range_fails(text):
    with pytest.raises(HtreeRunError):
        htree_runs.sample_range(text)


def test_predicted_sigmas_by_hand():
    levels = {1: {"rise": 3.0, "fall": 1.0}, 2: {"rise": 4.0, "fall": 2.0}, 3: {"rise": 12.0, "fall": 2.0}}
    found = htree_runs.predicted_sigmas(levels)
    # rise: sqrt(9 + 16 + 144) = 13, and sqrt(2 (16 + 144)) for the levels below the root
    assert found["rise"] == (approx(13.0), approx(math.sqrt(320.0)))
    assert found["fall"] == (approx(3.0), approx(math.sqrt(16.0)))


def test_path_runs_from_the_root_to_the_first_sink():
    class Full:
        tree = htree.build_tree()
    assert htree_runs.path_drivers(Full) == ["d", "d0", "d00", "d000"]


def test_unknown_tree_and_missing_library_fail(tmp_path):
    with pytest.raises(HtreeRunError, match="no tree 'other'"):
        htree_runs.setup("other", BUILD)
    with pytest.raises(HtreeRunError, match="is missing"):
        htree_runs.setup("boost", tmp_path)


# ON THE TWO-LEVEL BOOST TREE
@pytest.fixture(scope="module")
def ci_tree(kit):
    return htree_runs.setup("boost", BUILD, htree.CI_LEVELS, htree.CI_SIDE, kit=kit)


def test_level_benches_hold_the_next_drivers_or_the_sinks(ci_tree, kit):
    first = htree_runs.stage_setup(ci_tree, 1, BUILD, kit)
    assert first.drivers == ["d", "d0", "d1", "d2", "d3"]
    assert htree_runs.stage_targets(first)[:2] == ["a_d0", "a_d1"] and "y_d3" in htree_runs.stage_targets(first)
    last = htree_runs.stage_setup(ci_tree, 2, BUILD, kit)
    assert last.drivers == ["d"] and htree_runs.stage_targets(last) == ["s0", "s1", "s2", "s3"]
    with pytest.raises(HtreeRunError, match="no level 3"):
        htree_runs.stage_setup(ci_tree, 3, BUILD, kit)


def test_sample_with_every_z_at_zero_reproduces_the_nominal_tree(ci_tree, kit, tmp_path, monkeypatch):
    cache = spice.Cache(tmp_path / "cache")
    with htree_runs.open_session(ci_tree, tmp_path / "run", cache, kit, "zero sample") as session:
        clock, values, _ = htree_runs.nominal(ci_tree, session)
        loaded = htree_runs.loaded_delvto(ci_tree, session)
        zeros = {driver: dict({"supply": 0.0}, **{device.name: 0.0 for device in ci_tree.devices[driver]})
                 for driver in ci_tree.drivers}
        monkeypatch.setattr(variation, "draws", lambda drivers, devices, seed, sample: zeros)
        found, reruns = htree_runs.run_sample(ci_tree, session, clock, 0, loaded, {"sky130_fd_pr__nfet_01v8": 0.694,
                                              "sky130_fd_pr__nfet_01v8_lvt": 0.611,
                                              "sky130_fd_pr__pfet_01v8": 0.766}, 100)
    nominal = htree_runs.arrivals(values, ci_tree, clock)
    sample = htree_runs.arrivals(found.values, ci_tree, found.clock)
    assert reruns == 0 and found.alters
    for sink in ci_tree.sinks:
        for edge in ("rise", "fall"):
            assert sample[sink][edge] == approx(nominal[sink][edge], rel=1e-6)


def test_held_clock_falls_after_its_hold_and_stops_a_half_period_later():
    clock = htree_runs.HeldClock(10e-6, 1e-8, 1e-6, 1e-6, 3e-6)
    assert (clock.rise, clock.fall, clock.stop) == (approx(12e-6), approx(15e-6), approx(25e-6))
    assert clock.params()["fall"] == approx(15e-6)


def test_hold_before_the_fall_moves_the_falling_delay(ci_tree, kit, tmp_path):
    """A boosted node decays while the input holds high, so a longer hold gives another falling delay; the
    two holds must both run and give delays within a few percent, not the same number."""
    cache = spice.Cache(tmp_path / "cache")
    with htree_runs.open_session(ci_tree, tmp_path / "run", cache, kit, "hold") as session:
        clock, values, _ = htree_runs.nominal(ci_tree, session)
    found = htree_runs.hold_effect(ci_tree, clock, values, 2, (3e-6, 12e-6), tmp_path, cache, kit)
    short, long = found[3e-6], found[12e-6]
    assert short > 0 and long > 0 and short != long and abs(long / short - 1) < 0.2
