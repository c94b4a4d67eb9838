import math
from argparse import Namespace
import numpy as np
import pytest

from kurowire import characterize, corners, grid, owncells
from kurowire.cells import cell_def
from kurowire.liberty import InputPin, Table, read_header

VDD = 1.8
SLEWS = [100e-12, 200e-12]
LOADS = [10e-15, 20e-15]


# pytest.approx also allows 1e-12 absolute, which would pass any femtofarad, femtojoule or picowatt
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# STATES AROUND AN EDGE
@pytest.mark.parametrize("cell, related_pin, out_edge, before, after", [
    ("buf_2", "A", "rise", "!A", "A"),
    ("buf_2", "A", "fall", "A", "!A"),
    ("inv_4", "A", "rise", "A", "!A"),
    ("inv_4", "A", "fall", "!A", "A"),
    ("nand2_1", "B", "fall", "A&!B", "A&B"),
    ("nand2_1", "B", "rise", "A&B", "A&!B"),
    ("nand2_1", "A", "fall", "!A&B", "A&B"),
])
def test_states_around(cell, related_pin, out_edge, before, after):
    definition = cell_def(cell)
    arc = next(arc for arc in definition.arcs if arc.related_pin == related_pin)
    assert characterize._states_around(definition, arc, out_edge) == (before, after)


# INTERNAL ENERGY
def uniform(value):
    return Table(SLEWS, LOADS, [[value] * len(LOADS) for _ in SLEWS])


def energy(out_edge, tswitch, leak_before, leak_after):
    return characterize.internal_energy(uniform(-1e-13), uniform(1e-9), uniform(tswitch), VDD, out_edge,
                                        leak_before, leak_after)


def test_internal_energy_subtracts_load_only_when_rising():
    rise = energy("rise", 0.5e-9, 0.0, 0.0)
    fall = energy("fall", 0.5e-9, 0.0, 0.0)

    # 1.8e-13 J supplied, less 10 fF and 20 fF times 3.24 V^2
    assert rise.values == near(np.array([[1.476e-13, 1.152e-13]] * 2), 1e-9)
    assert fall.values == near(np.full((2, 2), 1.8e-13), 1e-9)


# 3 uW over 0.2 ns and 1 uW over 0.8 ns is 1.4 fJ; swapped, 2.6 fJ
@pytest.mark.parametrize("leak_before, leak_after, leaked", [(3e-6, 1e-6, 1.4e-15), (1e-6, 3e-6, 2.6e-15)])
@pytest.mark.parametrize("out_edge, load_share", [("rise", [3.24e-14, 6.48e-14]), ("fall", [0.0, 0.0])])
def test_internal_energy_leakage_before_and_after_switch(leak_before, leak_after, leaked, out_edge, load_share):
    result = energy(out_edge, 0.2e-9, leak_before, leak_after)
    expected = [1.8e-13 - leaked - share for share in load_share]
    assert result.values == near(np.array([expected] * 2), 1e-9)


# REFINEMENT SPLITS
AXIS = [1.0, 2.0]
KNOWN = {(1.0, 1.0), (1.0, 2.0), (2.0, 1.0), (2.0, 2.0), (1.5, 1.5)}
SPLIT = [1.0, 1.5, 2.0]


def test_no_split_fits_small_budget():
    candidates = {("slew", 0): 0.10, ("load", 0): 0.05}
    assert grid.choose_splits(AXIS, AXIS, candidates, KNOWN, 3) == (AXIS, AXIS)


def test_large_budget_takes_every_split():
    candidates = {("slew", 0): 0.10, ("load", 0): 0.05}
    assert grid.choose_splits(AXIS, AXIS, candidates, KNOWN, 100) == (SPLIT, SPLIT)


# each split costs two grid points and two centres, so a budget of 4 takes one
@pytest.mark.parametrize("slew_miss, load_miss, chosen", [
    (0.10, 0.05, (SPLIT, AXIS)),
    (0.05, 0.10, (AXIS, SPLIT)),
])
def test_worse_miss_split_first(slew_miss, load_miss, chosen):
    candidates = {("slew", 0): slew_miss, ("load", 0): load_miss}
    assert grid.choose_splits(AXIS, AXIS, candidates, KNOWN, 4) == chosen


# BOUND AT A MIDPOINT
def plane(base):
    return [[base * (1 + s + c) for c in AXIS] for s in AXIS]


@pytest.mark.parametrize("factor, fails", [
    (1 / 1.051, True), (1 / 0.949, True),
    (1 / 1.049, False), (1 / 0.951, False),
])
def test_bound_ratio_relative(factor, fails):
    values = plane(50e-12)
    estimate = 50e-12 * 4.0
    ratio = grid.bound_ratio(AXIS, AXIS, values, 0, 0, estimate * factor)
    assert (ratio > 1.0) is fails


# 5% of 10 ps is 0.5 ps, so the 2 ps floor sets the bound
@pytest.mark.parametrize("offset, fails", [
    (2.1e-12, True), (-2.1e-12, True),
    (1.9e-12, False), (-1.9e-12, False),
])
def test_bound_ratio_floor(offset, fails):
    values = plane(2.5e-12)
    estimate = 2.5e-12 * 4.0
    ratio = grid.bound_ratio(AXIS, AXIS, values, 0, 0, estimate + offset)
    assert (ratio > 1.0) is fails


# CELL RECORD
CELL = "sky130_fd_sc_hd__buf_2"
BOUNDS = (20e-12, 5e-9, 1e-15, 0.5e-12)


def arc_result(worst_midpoint, accepted):
    table = Table([1e-9, 2e-9], [1e-15, 2e-15], [[1e-9, 2e-9], [3e-9, 4e-9]])
    return dict(slews=[1e-9, 2e-9], loads=[1e-15, 2e-15], converged=accepted, worst_midpoint=worst_midpoint,
                worst_bound_ratio=0.4 if accepted else 1.3, accepted=accepted,
                midpoints={"delay": [0.5], "slew": [-0.25]}, delay=table, transition=table, charge=table,
                stop=table, tswitch=table, results={(1e-9, 1e-15): dict(delay=1e-9, slew=1e-9)})


def stub_cell(monkeypatch, tmp_path, results):
    """buf_2 at tt_025C_1v80 with leakage, pin capacitance and arcs stood in; the arcs take results in order,
    and an exception among them is raised by its arc."""
    results = iter(results)

    def arc(job, pin, edge, bounds):
        result = next(results)
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.setattr(characterize, "leakage", lambda job: [("!A", 1e-9), ("A", 2e-9)])
    monkeypatch.setattr(characterize, "pin_capacitance", lambda job, pin, bounds: InputPin(pin, 1e-15, 1e-15))
    monkeypatch.setattr(characterize, "characterise_arc", arc)
    monkeypatch.setattr(characterize, "cell_area", lambda lef, cell: 3.75)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in\n")
    return characterize.Job(CELL, "plain", corners.parse("tt_025C_1v80"), netlist, Namespace(cell_lef=None), None, None)


def test_record_gives_the_worst_midpoint_in_percent(monkeypatch, tmp_path):
    job = stub_cell(monkeypatch, tmp_path, [arc_result(0.005, True), arc_result(0.03, False)])

    model, record = characterize.characterise_cell(job, BOUNDS)
    assert [arc["worst_midpoint_pct"] for arc in record["arcs"]] == [near(0.5, 1e-12), near(3.0, 1e-12)]
    # the falling edge that missed is left out alone, and the cell keeps its rising tables
    assert record["failures"] == []
    assert record["left_out_arcs"] == [dict(arc="A-X/fall", reason="a midpoint misses the bound of 5% or 2 ps by "
                                                                   "1.30 times after 0 transients (worst midpoint 3.00%)")]
    assert [sorted(arc.tables) for arc in model.arcs] == [["cell_rise", "rise_transition"]]
    assert [sorted(arc.power) for arc in model.arcs] == [["rise_power"]]


def test_cell_whose_both_edges_miss_is_left_out(monkeypatch, tmp_path):
    job = stub_cell(monkeypatch, tmp_path, [arc_result(0.03, False), arc_result(0.03, False)])
    model, record = characterize.characterise_cell(job, BOUNDS)
    assert model is None and record["failures"] == ["A: both edges left out"]
    assert [entry["arc"] for entry in record["left_out_arcs"]] == ["A-X/rise", "A-X/fall"]


def test_cell_whose_edge_fails_its_run_is_left_out(monkeypatch, tmp_path):
    failed = characterize.PointFailed("probe found no output edge")
    job = stub_cell(monkeypatch, tmp_path, [arc_result(0.005, True), failed])
    model, record = characterize.characterise_cell(job, BOUNDS)

    # the rising edge and the leakage passed, yet a run that failed outright takes the whole cell out
    assert model is None
    assert record["failures"] == ["A fall: probe found no output edge"]
    assert [arc["out_edge"] for arc in record["arcs"]] == ["rise"]
    assert record["left_out_arcs"] == []


# PROBE
class WindowSession:
    """A load's probe points fail in the windows before the one given for it, and are measured from it on."""

    def __init__(self, opens):
        self.opens = opens
        self.sent = 0

    def run(self, template, context, points, where=""):
        for point in points:
            self.sent += 1
            window = int(point.tag.split("_")[0][1:])
            if window >= self.opens[point.params["cload"]]:
                point.values, point.error = {"delay": 1e-10, "slew": 2e-10}, ""
            else:
                point.values, point.error = {}, "measure delay failed"
        return points, len(points)


PROBE_CONTEXT = dict(ramp_fraction=0.6, related_pin="A", output="X", out_edge="rise")


def probe_job(opens):
    return characterize.Job(CELL, "rc", corners.parse("tt_025C_1v80"), None, None, None, WindowSession(opens))


@pytest.mark.parametrize("opens, transients", [({10e-15: 0, 20e-15: 2}, 4), ({10e-15: 2, 20e-15: 0}, 4),
                                               ({10e-15: 0, 20e-15: 0}, 2)])
def test_probe_counts_each_window_it_runs(opens, transients):
    job = probe_job(opens)
    found = characterize.probe(job, PROBE_CONTEXT, [(1e-12, 10e-15), (1e-12, 20e-15)])
    assert set(found) == {(1e-12, 10e-15), (1e-12, 20e-15)}
    assert job.transients == job.session.sent == transients


def test_probe_without_an_edge_in_any_window_fails():
    job = probe_job({10e-15: characterize.PROBE_WINDOWS})
    with pytest.raises(characterize.PointFailed, match="probe found no output edge at slew 1e-12 s and load 1e-14 F"):
        characterize.probe(job, PROBE_CONTEXT, [(1e-12, 10e-15)])
    assert job.transients == job.session.sent == characterize.PROBE_WINDOWS


def test_listed_edge_leaves_only_its_tables(monkeypatch, tmp_path):
    job = stub_cell(monkeypatch, tmp_path, [arc_result(0.005, True), arc_result(0.005, True)])
    model, record = characterize.characterise_cell(job, BOUNDS, {"A-X/rise": "signoff reads 7% off"})
    assert [sorted(arc.tables) for arc in model.arcs] == [["cell_fall", "fall_transition"]]
    assert [sorted(arc.power) for arc in model.arcs] == [["fall_power"]]
    assert record["failures"] == []
    assert record["left_out_arcs"] == [dict(arc="A-X/rise", reason="listed on signoff/pending (signoff reads 7% off)")]


def test_listed_edges_of_one_cell_and_corner():
    listed = {(CELL, "tt_025C_1v80", "A-X/fall"): "off", (CELL, "tt_025C_0v60", "A-X/rise"): "other corner",
              ("sky130_fd_sc_hd__buf_8", "tt_025C_1v80", "A-X/rise"): "other cell", (CELL, "tt_025C_1v80"): "whole cell"}
    assert characterize.listed_edges(listed, CELL, "tt_025C_1v80") == {"A-X/fall": "off"}
    assert characterize.listed_edges({}, CELL, "tt_025C_1v80") == {}


# PIN CAPACITANCE AND LEAKAGE
class StateSession:
    """Each point takes the values that answer gives for it, and is recorded with its template."""

    def __init__(self, answer):
        self.answer = answer
        self.sent = []

    def run(self, template, context, points, where=""):
        for point in points:
            self.sent.append((template, point))
            point.values, point.error = self.answer(point), ""
        return points, len(points)

    def run_with_retry(self, template, context, points, where=""):
        return self.run(template, context, points, where)


@pytest.fixture
def hand_header(cases):
    return read_header(cases / "header.lib")


def test_leakage_counts_one_transient_a_state():
    powers = dict(s0=1e-9, s1=2e-9, s2=3e-9, s3=4e-9)
    session = StateSession(lambda point: dict(power=powers[point.tag]))
    job = characterize.Job("sky130_fd_sc_hd__nand2_1", "plain", corners.parse("tt_025C_1v80"), None, None, None,
                           session)
    found = characterize.leakage(job)
    assert found == [("!A&!B", 1e-9), ("!A&B", 2e-9), ("A&!B", 3e-9), ("A&B", 4e-9)]
    assert job.transients == len(session.sent) == 4


def test_own_leakage_counts_one_transient_a_held_state(hand_header):
    session = StateSession(lambda point: dict(power=1e-9, settled=point.rest, held=point.rest, npts=200.0))
    job = characterize.Job(owncells.BOOST, "boost", corners.parse("tt_025C_0v40"), None, None, hand_header, session)
    found = characterize.held_leakage(job, BOUNDS, 1e-6)
    assert [state for state, _ in found] == ["!A", "A"]
    assert job.transients == len(session.sent) == 2


def test_pin_capacitance_at_the_middle_of_the_index(hand_header):
    session = StateSession(lambda point: dict(charge=-3.6e-15, npts=200.0))
    job = characterize.Job(CELL, "plain", corners.parse("tt_025C_1v80"), None, None, hand_header, session)
    pin = characterize.pin_capacitance(job, "A", BOUNDS)

    # the geometric middle of 20 ps to 5 ns and of 1 fF to 0.5 pF, on both edges
    assert [point.params["tslew"] for _, point in session.sent] == [near(math.sqrt(1e-19), 1e-12)] * 2
    assert [point.params["cload"] for _, point in session.sent] == [near(math.sqrt(5e-28), 1e-12)] * 2
    assert (pin.rise_capacitance, pin.fall_capacitance) == (near(2e-15, 1e-12), near(2e-15, 1e-12))
    assert job.transients == 2


# SETTLING BAND
# an output exactly the band away from its rest level has settled
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_output_at_the_edge_of_the_band_has_settled(side):
    point = characterize._switched("p_x", dict(tslew=1e-6, cload=1e-13), 1e-7, 3e-5, 2e-5, 5e-8,
                                   characterize.ARC_EXPECTS + ("settled",), 0.0, VDD)
    assert point.band == near(characterize.SETTLED * VDD, 1e-12)
    assert point.refusal(dict(settled=side * point.band)) == ""
