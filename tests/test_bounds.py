import csv
import itertools
import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from kurowire import bounds, corners, grid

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
