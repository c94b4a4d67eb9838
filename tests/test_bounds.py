import csv
import itertools
import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from kurowire import bounds, corners, grid, htree, htree_runs, structures
from kurowire.structures import BOOST, CLKBUF, CONV, TREE_CORNER, TREE_SINK, TreeEdge

LIB = Path(__file__).resolve().parent.parent / "lib"


def read_basis(variant):
    with open(bounds.basis_path(grid.bounds_path(variant)), newline="") as handle:
        return [dict(row, variant=variant) for row in csv.DictReader(line for line in handle if not line.startswith("#"))]


BASIS = read_basis("rc") + read_basis("boost")
COMMITTED = {variant: grid.read_bounds(grid.bounds_path(variant)) for variant in ("rc", "boost")}

# Listed misses of the bounds runs at every locked corner and at the boost window corners (signoff/pending,
# bounds:layout_margin): the value met lies within 2% of a 1-2-5 step, so a 2% layout change would move the index.
NEAR_STEP = {
    ("load", "nand2_1", "tt_125C_1v80"), ("load", "nand2_1", "ff_100C_1v65"), ("load", "nand2_1", "tt_100C_1v80"),
    ("load", "nand2_1", "tt_150C_1v80"),
    ("slew", "nand2_1", "tt_n40C_0v50"), ("slew", "nand2_1", "tt_125C_0v50"), ("slew", "buf_2", "tt_n40C_0v60"),
    ("slew", "buf_8", "tt_n40C_0v60"), ("slew", "clkbuf_4", "tt_n40C_0v60"), ("slew", "inv_4", "tt_n40C_0v60"),
    ("slew", "clkbuf_4", "tt_n40C_1v20"), ("slew", "inv_4", "tt_n40C_1v20"), ("slew", "nand2_1", "ff_100C_1v65"),
    ("slew", "buf_8", "ff_n40C_1v65"), ("slew", "nand2_1", "tt_150C_1v80"),
    ("slew", "inv_4", "tt_040C_0v40"),
}


# pytest.approx also allows 1e-12 absolute, which would pass any femtofarad, femtojoule or picowatt
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# COMMITTED BOUNDS
@pytest.mark.parametrize("variant", ["rc", "boost"])
def test_basis_covers_every_row(variant):
    assert {(row["cell"], row["corner"]) for row in BASIS if row["variant"] == variant} == set(COMMITTED[variant])


def test_each_variant_has_its_own_table():
    assert grid.bounds_path("rc") == grid.bounds_path("plain") == LIB / "index_bounds.csv"
    assert grid.bounds_path("boost") == LIB / "index_bounds_boost.csv"
    # a kit cell at a corner of both tables keeps each variant's own range
    assert COMMITTED["rc"][("inv_4", "tt_025C_0v40")] != COMMITTED["boost"][("inv_4", "tt_025C_0v40")]


@pytest.mark.parametrize("row", BASIS, ids=lambda row: f"{row['variant']}-{row['cell']}-{row['corner']}")
@pytest.mark.parametrize("quantity, column, scale, position", [
    ("load", "load_met_pf", 1e-12, 3),
    ("slew", "slew_met_ns", 1e-9, 1),
])
def test_layout_change_leaves_bounds(row, quantity, column, scale, position, request):
    if (quantity, row["cell"], row["corner"]) in NEAR_STEP:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed: within 2% of a 1-2-5 step"))
    met = float(row[column]) * scale
    committed = COMMITTED[row["variant"]][(row["cell"], row["corner"])][position]
    for shift in (1.02, 0.98):
        assert grid.round_up_125(met * shift) == near(committed, 1e-9), f"{quantity} met {met:.6g} x {shift}"


# UPPER BOUNDS
@pytest.mark.parametrize("own, arriving", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_slew_bound_takes_wire_input(own, arriving):
    assert bounds.slew_bound(own, [arriving]) == near(0.5e-9, 1e-12)


def test_slew_bound_without_wire_input():
    assert bounds.slew_bound(100e-12, []) == near(0.2e-9, 1e-12)


@pytest.mark.parametrize("driver, wire", [(3.0, 4.0), (4.0, 3.0)])
def test_input_slew_is_root_sum_of_squares(driver, wire):
    assert bounds.input_slew(driver, wire) == near(5.0, 1e-12)


# 1.5 * 100 + 300 = 450 fF rounds to 500 fF, while the longest wire's pair gives 200 fF and the margin on
# wire and pin together gives 1 pF
@pytest.mark.parametrize("driven", list(itertools.permutations([(130e-15, 2e-15), (100e-15, 300e-15), (20e-15, 10e-15)])))
def test_load_bound_takes_largest_wire_and_pin(driven):
    assert bounds.load_bound(list(driven)) == near(500e-15, 1e-12)


def test_load_bound_margin_on_wire():
    assert bounds.load_bound([(140e-15, 5e-15)]) == near(500e-15, 1e-12)


# DISTRIBUTED LINE
def image_far_end(t, terms=20):
    """Far-end step response of the open line by the method of images, t in units of R*C."""
    return 2 * sum((-1) ** k * math.erfc((2 * k + 1) / (2 * math.sqrt(t))) for k in range(terms))


# early on many series terms count, so a wrong term shows; at the half point, where the delay test
# looks, the first term alone lies within 0.1%
@pytest.mark.parametrize("t", [0.05, 0.1, 0.2])
def test_far_end_against_images(t):
    assert bounds._far_end(t) == near(image_far_end(t), 1e-6)


def test_line_delay_against_hand_value():
    half = brentq(lambda t: bounds._far_end(t) - 0.5, 1e-3, 5.0)
    assert half == near(0.377, 0.01)


def test_line_slew_against_hand_value():
    ten_to_ninety = bounds.line_slew(1.0, 1.0, 0.1, 0.9)
    assert ten_to_ninety == near(0.9, 0.01)

    base = bounds.line_slew(1e3, 100e-15)
    assert bounds.line_slew(2e3, 100e-15) == near(2 * base, 1e-9)
    assert bounds.line_slew(1e3, 300e-15) == near(3 * base, 1e-9)


# LOWER BOUNDS
@pytest.mark.parametrize("upper, least_met, lower", [
    (5e-9, 60e-12, 20e-12),    # least met over the margin governs
    (2e-9, 90e-12, 20e-12),    # span below the upper bound governs
    (1e-12, 10e-15, 5e-15),
    (1e-12, 3e-15, 2e-15),
])
def test_lower_bound(upper, least_met, lower):
    assert bounds.lower_bound(upper, least_met) == near(lower, 1e-12)


# the smallest wire, 3 fF, lies below the smallest pin, 7 fF, and must not be taken for it
@pytest.mark.parametrize("driven", list(itertools.permutations([(130e-15, 7e-15), (100e-15, 300e-15), (3e-15, 10e-15)])))
def test_least_pin_load_takes_smallest_pin(driven):
    assert bounds.least_pin_load(list(driven)) == near(7e-15, 1e-12)


# WIRE AT TEMPERATURE
def test_wire_r_scaled_by_the_layer_card(kit):
    cold_r, cold_c = bounds.wire(kit, "met4", 1.0, 30.0)
    hot_r, hot_c = bounds.wire(kit, "met4", 1.0, 125.0)
    delta = 125.0 - 30.0
    assert hot_r == near(cold_r * (1 + 3.424e-3 * delta - 7.739e-7 * delta * delta), 1e-12)
    assert hot_c == cold_c


# H-TREES
# reports/wire_table.csv, row w_met4_10mm, in ohm/m at 25 C and F/m, so the hand values below stay fixed
PER_METRE = (0.1539799e6, 0.0759319e-9)
TREE_PINS = {CLKBUF: 2.1e-15, TREE_SINK: 3.4e-15, BOOST: 8.2e-15, CONV: 6.0e-15}


def tree_wires(variant):
    return {edge: bounds.edge_wire(None, edge, 25.0, PER_METRE) for edge in structures.tree_edges(variant)}


@pytest.mark.parametrize("variant, trees", [("rc", {"clkbuf": CLKBUF}), ("boost", {"boost": BOOST, "conv": CONV})])
def test_tree_edges_at_the_tree_corner(variant, trees):
    found = [edge for edge in structures.edges(variant, TREE_CORNER) if isinstance(edge, TreeEdge)]
    assert [(edge.tree, edge.level) for edge in found] == [(tree, level) for tree in trees for level in (1, 2, 3, 4)]
    for edge in found:
        assert edge.driver == trees[edge.tree]
        assert edge.receiver == (TREE_SINK if edge.level == 4 else trees[edge.tree])
        assert edge.into_sinks == (edge.level == 4)
        assert (edge.layer, edge.receivers) == ("met4", 4)
    assert [edge.arm_mm for edge in found[:4]] == [2.0, 1.0, 0.5, 0.25]
    assert [edge for edge in structures.edges(variant, TREE_CORNER) if not isinstance(edge, TreeEdge)] == \
        structures.edges(variant)


@pytest.mark.parametrize("variant", ["rc", "boost"])
def test_tree_edges_at_no_other_corner(variant):
    names = {corner for _, corner in COMMITTED[variant]} | {corner.name for corner in corners.BOOST_WINDOW}
    names |= {corner.name for corner in corners.variant_corners(variant)}
    names.discard(TREE_CORNER)
    assert len(names) > 5
    for name in sorted(names) + [None]:
        assert structures.edges(variant, name) == structures.edges(variant), name


def test_tree_edges_follow_the_tree():
    assert (structures.TREE_CORNER, structures.TREE_LEVELS, structures.TREE_LAYER, structures.TREE_SINK) == \
        (htree.CORNER, htree.LEVELS, htree.LAYER, htree_runs.SINK_CELL)
    assert structures.TREE_SIDE_MM == near(htree.SIDE * 1e3, 1e-12)
    for level in (1, 2, 3, 4):
        assert structures.tree_arm_mm(level) == near(htree.arm(level) * 1e3, 1e-12)
    trees = {tree: (driver, variant) for variant, pairs in structures.VARIANT_TREES.items() for tree, driver in pairs}
    assert trees == htree_runs.TREES


@pytest.mark.parametrize("variant", ["rc", "boost"])
def test_structure_cells_take_the_tree_cells_at_its_corner(variant):
    found = bounds.structure_cells(variant, [], ["tt_025C_1v80", TREE_CORNER])
    assert {cell for edge in structures.tree_edges(variant) for cell in (edge.driver, edge.receiver)} <= set(found)


# six arms of wire and four receiver pins; the last level's receivers are inv_4 pins
@pytest.mark.parametrize("variant, tree, level, load", [
    ("rc", "clkbuf", 1, 6 * 2e-3 * 0.0759319e-9 + 4 * 2.1e-15),      # 919.5828 fF
    ("rc", "clkbuf", 4, 6 * 0.25e-3 * 0.0759319e-9 + 4 * 3.4e-15),   # 127.4979 fF
    ("boost", "boost", 1, 6 * 2e-3 * 0.0759319e-9 + 4 * 8.2e-15),    # 943.9828 fF
    ("boost", "conv", 4, 6 * 0.25e-3 * 0.0759319e-9 + 4 * 3.4e-15),
])
def test_tree_edge_load_by_hand(variant, tree, level, load):
    loads = bounds.edge_loads(tree_wires(variant), TREE_PINS)
    (edge,) = [edge for edge in loads if edge.tree == tree and edge.level == level]
    assert sum(loads[edge]) == near(load, 1e-9)
    assert loads[edge][1] == near(4 * TREE_PINS[edge.receiver], 1e-12)


def test_tree_load_by_hand_in_figures():
    loads = bounds.edge_loads(tree_wires("rc"), TREE_PINS)
    assert [sum(load) for load in loads.values()] == [near(919.5828e-15, 1e-6), near(463.9914e-15, 1e-6),
                                                      near(236.1957e-15, 1e-6), near(127.4979e-15, 1e-6)]


def test_tree_edge_without_the_wire_fails():
    (edge, *_) = structures.tree_edges("rc")
    with pytest.raises(grid.BoundsError, match="clkbuf tree's level 1 needs the H nets' wire per length"):
        bounds.edge_wire(None, edge, 25.0, None)


# the root-to-tip R of two arms carrying the net's six arms of C
@pytest.mark.parametrize("level, arm", [(2, 1e-3), (4, 0.25e-3)])
def test_tree_edge_wire_slew_by_hand(level, arm):
    ramp = (brentq(lambda t: image_far_end(t) - 0.8, 1e-3, 5.0) - brentq(lambda t: image_far_end(t) - 0.2, 1e-3, 5.0))
    resistance, capacitance = 2 * arm * PER_METRE[0], 6 * arm * PER_METRE[1]
    (edge,) = [edge for edge in tree_wires("rc") if edge.level == level]
    assert bounds.tip_slew(*bounds.edge_wire(None, edge, 25.0, PER_METRE)[:2]) == \
        near(ramp * resistance * capacitance, 1e-6)


def test_tree_wire_slew_in_figures():
    # level 1: 615.92 ohm and 911.18 fF, RC = 561.2 ps, times about 0.565 for 20 to 80% at the far end
    wires = tree_wires("rc")
    assert [bounds.tip_slew(r, c) for r, c, _ in wires.values()] == [
        near(0.3171e-9, 2e-3), near(0.3171e-9 / 4, 2e-3), near(0.3171e-9 / 16, 2e-3), near(0.3171e-9 / 64, 2e-3)]


def test_tree_wire_is_the_tree_nets():
    per_metre = bounds.tree_wire(25.0)
    tree = htree.build_tree()
    nets = htree.build_nets(tree, 25.0)
    for edge in structures.tree_edges("rc"):
        net = nets[tree.level(edge.level)[0].name]
        resistance, capacitance, receivers = bounds.edge_wire(None, edge, 25.0, per_metre)
        assert resistance == near(htree.total_resistance_to_tip(net, net.tips[0]), 1e-9)
        assert capacitance == near(htree.total_capacitance(net), 1e-9)
        assert receivers == len(net.tips)
    assert per_metre[0] == near(PER_METRE[0], 1e-6) and per_metre[1] == near(PER_METRE[1], 1e-6)


def test_tree_wire_at_temperature():
    cold, hot = bounds.tree_wire(25.0), bounds.tree_wire(125.0)
    delta = 125.0 - 30.0
    assert hot[0] / cold[0] == near((1 + 3.424e-3 * delta - 7.739e-7 * delta ** 2) /
                                    (1 - 3.424e-3 * 5.0 - 7.739e-7 * 25.0), 1e-9)
    assert hot[1] == cold[1]


def test_missing_wire_table_fails_the_tree_wire(tmp_path):
    with pytest.raises(htree.HtreeError, match="wire table is missing"):
        bounds.tree_wire(25.0, tmp_path / "wire_table.csv")


def test_clock_slew():
    # the clock's 1 us ramp, 0 to 100%, has 0.6 us between the 20 and 80% thresholds
    assert bounds.clock_slew(0.2, 0.8) == near(0.6e-6, 1e-12)
    assert bounds.clock_slew(0.1, 0.9) == near(0.8e-6, 1e-12)


def made_up_slews(wires, edge_load):
    """Each driver's output slew at each load, 1 us per pF plus a driver's own offset, all unequal."""
    offset = {CLKBUF: 1e-9, BOOST: 2e-9, CONV: 3e-9}
    return {driver: {edge_load[edge]: edge_load[edge] * 1e6 + offset[driver] for edge in wires if edge.driver == driver}
            for driver in {edge.driver for edge in wires}}


@pytest.mark.parametrize("variant, roots", [("rc", [CLKBUF]), ("boost", [BOOST, CONV])])
def test_clock_slew_reaches_the_root_drivers(variant, roots):
    wires = tree_wires(variant)
    edge_load = {edge: sum(load) for edge, load in bounds.edge_loads(wires, TREE_PINS).items()}
    slews = made_up_slews(wires, edge_load)
    arriving = bounds.arriving_slews(wires, edge_load, slews, 0.2, 0.8)
    for root in roots:
        assert arriving[root][0] == near(0.6e-6, 1e-12)
        assert arriving[root].count(arriving[root][0]) == 1
        # the clock, then the tips of levels 1 to 3
        assert len(arriving[root]) == 4
        levels = [edge for edge in wires if edge.driver == root and not edge.into_sinks]
        assert arriving[root][1:] == [near(bounds.input_slew(slews[root][edge_load[edge]],
                                                             bounds.tip_slew(*wires[edge][:2])), 1e-12)
                                      for edge in levels]
    # the sinks are capacitors, not inv_4 inputs
    assert TREE_SINK not in arriving


def test_clock_slew_sets_the_root_floor():
    # clkbuf_4 at the tree corner: its own slew at the 2 pF load bound is 1.43 ms, a level-2 input meets 657 us,
    # and the clock's 0.6 us is the least slew met, so the floor falls from 5 us to 0.2 us
    assert bounds.lower_bound(bounds.slew_bound(1.43e-3, [657e-6, 0.6e-6]), 0.6e-6) == near(0.2e-6, 1e-12)


# OpenSTA's figures of the nominal trees at tt_025C_0v40 that lay outside the tables before the trees joined
def test_committed_bounds_cover_the_timed_trees():
    slew_min, slew_max, _, load_max = COMMITTED["rc"][("clkbuf_4", TREE_CORNER)]
    assert slew_min <= 0.6e-6 and slew_max > 657e-6 and load_max > 0.918e-12
    assert COMMITTED["boost"][("boost_drv", TREE_CORNER)][0] <= 400e-9
    assert COMMITTED["boost"][("conv_drv", TREE_CORNER)][0] <= 0.6e-6


# WORKERS
class PoolOpened(Exception):
    pass


@pytest.mark.parametrize("jobs, workers", [(3, 3), (None, 8)])
def test_pool_takes_the_jobs_given_or_one_a_core(monkeypatch, tmp_path, jobs, workers):
    opened = []

    def executor(max_workers):
        opened.append(max_workers)
        raise PoolOpened

    monkeypatch.setattr(bounds, "ThreadPoolExecutor", executor)
    monkeypatch.setattr(bounds.os, "sched_getaffinity", lambda pid: set(range(8)))
    with pytest.raises(PoolOpened):
        bounds.generate([corners.parse("tt_025C_1v80")], tmp_path / "index_bounds.csv", build=tmp_path, jobs=jobs)
    assert opened == [workers]
