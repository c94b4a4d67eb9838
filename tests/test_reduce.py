import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kurowire import corners, extract, grid, reduce, spef, spice, sta, thermal, wires
from kurowire.layout import read_wire_cells
from kurowire.liberty import read_header
from kurowire.pending import pending_rows
from kurowire.rcnet import (FORMS, TWO_MOMENT_SPLIT, Network, ReductionError, elmore_pi, moments, path_resistance,
                            two_moment_ladder)
from kurowire.rcnet import reduce as reduce_form

ROOT = reduce.ROOT
LIBERTY = ROOT / "lib" / "rc" / "tt_025C_1v80" / "kurowire_rc__tt_025C_1v80.lib"
BUF_2 = "sky130_fd_sc_hd__buf_2"
R_TOTAL = 3e3
C_TOTAL = 200e-15
C_LOAD = 50e-15
SECTIONS = 400
MOMENT_TOLERANCE = 0.005
ELMORE_TOLERANCE = 0.02


# pytest.approx also allows 1e-12 absolute, which would pass any ohm, femtofarad or picosecond in SI units
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def uniform_line(name, resistance, capacitance, sections):
    """Pi sections with half a section's capacitance at each end, so m1 is exactly R C / 2."""
    nodes = ["drv"] + [f"n{k}" for k in range(1, sections)] + ["rcv"]
    resistors = [(nodes[k], nodes[k + 1], resistance / sections, "met2") for k in range(sections)]
    caps = {node: capacitance / sections for node in nodes[1:-1]}
    caps["drv"] = caps["rcv"] = capacitance / (2 * sections)
    return Network(name, "drv", "rcv", resistors, caps)


def lumped(name, resistance, farads, at):
    return Network(name, "drv", "rcv", [("drv", "rcv", resistance, "met2")], {at: farads})


@pytest.fixture(scope="module")
def built_nets(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("reduce_wires")
    contacts = extract.tech_contacts(kit.base / "libs.tech" / "magic" / f"{kit.name}.tech")
    built = {}
    for wire in read_wire_cells():
        if wire.name in ("w_met2_1mm", "w_met4_1mm"):
            wires.build_wire(kit, wire, folder / wire.name, contacts)
            data = json.loads((folder / wire.name / f"{wire.name}.rc.json").read_text())
            built[wire.name] = Network.from_wire(extract.WireNet.from_json(data))
    return built


# MOMENTS
def test_uniform_line_moments():
    line = uniform_line("w_uniform", R_TOTAL, C_TOTAL, SECTIONS)
    m1, m2 = moments(line)
    assert m1 == near(R_TOTAL * C_TOTAL / 2, MOMENT_TOLERANCE)
    assert m2 == near(5 * R_TOTAL ** 2 * C_TOTAL ** 2 / 24, MOMENT_TOLERANCE)

    loaded, = moments(line, 1, load=C_LOAD)
    assert loaded == near(R_TOTAL * (C_TOTAL / 2 + C_LOAD), MOMENT_TOLERANCE)

    assert path_resistance(line) == near(R_TOTAL, 1e-9)


def test_loop_against_series_equivalent():
    first, second, third = 700.0, 300.0, 1500.0
    parallel = first * (second + third) / (first + second + third)
    caps = {"a": 31e-15, "b": 17e-15, "rcv": 9e-15}
    looped = Network("w_loop", "drv", "rcv", [("drv", "a", 1200.0, "met2"), ("a", "b", first, "met2"),
                                              ("a", "m", second, "via"), ("m", "b", third, "met3"),
                                              ("b", "rcv", 850.0, "met2")], dict(caps))
    series = Network("w_series", "drv", "rcv", [("drv", "a", 1200.0, "met2"), ("a", "b", parallel, "met2"),
                                                ("b", "rcv", 850.0, "met2")], dict(caps))

    assert path_resistance(looped) == near(1200.0 + parallel + 850.0, 1e-9)
    hand_m1 = 1200.0 * caps["a"] + (1200.0 + parallel) * caps["b"] + (1200.0 + parallel + 850.0) * caps["rcv"]
    assert moments(looped, 1)[0] == near(hand_m1, 1e-9)
    for looped_moment, series_moment in zip(moments(looped, 3), moments(series, 3)):
        assert looped_moment == near(series_moment, 1e-9)


# FORMS WITH NO LOAD
@pytest.mark.parametrize("source", ["uniform", pytest.param("w_met4_1mm", marks=pytest.mark.magic)])
def test_forms_carry_no_load(source, request):
    if source == "uniform":
        network = uniform_line("w_uniform", R_TOTAL, C_TOTAL, SECTIONS)
    else:
        network = request.getfixturevalue("built_nets")[source]
    resistance = path_resistance(network)
    m1, m2 = moments(network)

    for form in FORMS:
        shape = reduce_form(network, form)
        assert shape.total_capacitance == near(network.total_capacitance, 1e-9), form
        assert path_resistance(shape) == near(resistance, 1e-9), form

    elmore_m1, = moments(reduce_form(network, "elmore"), 1)
    assert elmore_m1 == near(m1, 1e-6)

    ladder = reduce_form(network, "two_moment")
    ladder_m1, ladder_m2 = moments(ladder)
    assert ladder_m1 == near(m1, 1e-6)
    assert ladder_m2 == near(m2, 1e-6)
    assert min(ohms for _, _, ohms, _ in ladder.resistors) > 0
    assert len(ladder.capacitance) == 3 and min(ladder.capacitance.values()) > 0


def test_npi5_sections_of_uniform_line():
    line = uniform_line("w_uniform", R_TOTAL, C_TOTAL, SECTIONS)
    shape = reduce_form(line, "npi5")

    nodes = ["drv"] + [f"w_uniform:{k}" for k in range(1, 5)] + ["rcv"]
    assert [(first, second) for first, second, _, _ in shape.resistors] == list(zip(nodes, nodes[1:]))
    for _, _, ohms, _ in shape.resistors:
        assert ohms == near(R_TOTAL / 5, 1e-9)
    expected = [C_TOTAL / 10] + [C_TOTAL / 5] * 4 + [C_TOTAL / 10]
    assert [shape.capacitance.get(node, 0.0) for node in nodes] == [near(value, 1e-9) for value in expected]

    # pi sections of a uniform line keep m1 exactly, so any shift of C along the form shows here
    assert moments(shape, 1)[0] == near(R_TOTAL * C_TOTAL / 2, 1e-9)


def test_two_moment_ladder_of_uniform_line():
    line = uniform_line("w_uniform", R_TOTAL, C_TOTAL, SECTIONS)
    ladder = two_moment_ladder(line)

    (_, middle, r1, _), (_, _, r2, _) = ladder.resistors
    assert r1 == near(TWO_MOMENT_SPLIT * R_TOTAL, 1e-9)
    assert r2 == near((1 - TWO_MOMENT_SPLIT) * R_TOTAL, 1e-9)

    c1, c2, c3 = ladder.capacitance["drv"], ladder.capacitance[middle], ladder.capacitance["rcv"]
    assert min(c1, c2, c3) > 0
    assert c1 / C_TOTAL == near(0.044, 0.01)


# FORMS THAT CANNOT BE FITTED
@pytest.mark.parametrize("network", [
    lumped("w_lumped_far", 1234.5, 77.7e-15, "rcv"),
    lumped("w_lumped_far", 3e3, 200e-15, "rcv"),
    Network("w_near_only", "drv", "rcv", [("drv", "n1", 410.0, "met2"), ("n1", "rcv", 655.0, "met2")],
            {"drv": 43e-15}),
], ids=["lumped_rc", "lumped_rc_3k", "near_only"])
def test_two_moment_without_positive_solution_fails(network):
    with pytest.raises(ReductionError, match=rf"{network.name}: form two_moment"):
        two_moment_ladder(network)


@pytest.mark.parametrize("resistance, farads", [
    (3e3, 200e-15),
    (987.0, 333e-15),
    (1234.5, 77.7e-15),
])
def test_elmore_with_all_capacitance_at_the_sink_fails(resistance, farads):
    with pytest.raises(ReductionError, match="w_lumped_far: form elmore"):
        elmore_pi(lumped("w_lumped_far", resistance, farads, "rcv"))


def test_elmore_with_all_capacitance_at_the_driver_fails():
    with pytest.raises(ReductionError, match="w_near_only: form elmore"):
        elmore_pi(lumped("w_near_only", 655.0, 43e-15, "drv"))


# ELMORE DELAY IN NGSPICE
@pytest.mark.ngspice
@pytest.mark.magic
def test_elmore_delay_against_ngspice(built_nets, cases, tmp_path):
    network = built_nets["w_met2_1mm"]
    spef.write_spice(tmp_path / "wire.sp", network, "wire")
    deck = shutil.copy(cases / "elmore_step.sp", tmp_path / "elmore_step.sp")

    code, text = spice.run_ngspice(deck, tmp_path / "elmore_step.log")
    assert code == 0, text[-500:]
    found = dict(re.findall(r"^(area_drv|area_rcv|settled)\s*=\s*(\S+)", text, re.M))
    assert set(found) == {"area_drv", "area_rcv", "settled"}, text[-500:]
    assert float(found["settled"]) > 0.999

    # the input ramp's own area is subtracted, so the step's start and rise drop out
    measured = float(found["area_rcv"]) - float(found["area_drv"])
    m1, = moments(network, 1)
    assert measured == near(m1, ELMORE_TOLERANCE)


# OPENSTA READING
@pytest.fixture
def sta_set(tmp_path):
    network = Network("w_hand", "d", "s", [("d", "a", 410.0, "met2"), ("a", "b", 655.0, "met2"),
                                           ("b", "s", 290.0, "met2")],
                      {"d": 3.3e-15, "a": 21.7e-15, "b": 18.2e-15, "s": 6.4e-15})
    good = spef.write_spef(tmp_path / "good.spef", "w_hand", network)
    verilog = spef.write_verilog(tmp_path / "w_hand.v", "w_hand", BUF_2, BUF_2)
    return good, verilog


def garbled_copy(good, folder, how):
    lines = good.read_text().splitlines()
    start = lines.index("*RES")
    if how == "truncated":
        lines[start + 2] = lines[start + 2][:len(lines[start + 2]) // 2]
    elif how == "resistor_dropped":
        del lines[start + 2]
    elif how == "keyword_dropped":
        del lines[start]
    path = folder / f"{how}.spef"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.sta
def test_garbled_spef_fails_the_opensta_check(sta_set, tmp_path):
    good, verilog = sta_set
    report = sta.read_check(LIBERTY, verilog, "w_hand", good, tmp_path / "good")
    assert "drv/X" in report

    garbled = garbled_copy(good, tmp_path, "truncated")
    with pytest.raises(sta.StaError, match=r"truncated\.spef.*syntax error"):
        sta.read_check(LIBERTY, verilog, "w_hand", garbled, tmp_path / "truncated")

    with pytest.raises(sta.StaError, match=r"cannot read file .*missing\.spef"):
        sta.read_check(LIBERTY, verilog, "w_hand", tmp_path / "missing.spef", tmp_path / "missing")


@pytest.mark.sta
@pytest.mark.parametrize("how", ["resistor_dropped", "keyword_dropped"])
def test_spef_with_a_lost_resistor_fails_the_opensta_check(sta_set, tmp_path, how):
    good, verilog = sta_set
    garbled = garbled_copy(good, tmp_path, how)
    with pytest.raises(sta.StaError):
        sta.read_check(LIBERTY, verilog, "w_hand", garbled, tmp_path / how)


# ERRORS AND WORST POINT
def playback_row(form, wire, delay, slew=40e-12):
    return dict(wire=wire, layer="met2", corner="tt_025C_1v80", form=form, slew=100e-12,
                delayrise=delay, slewrise=slew, delayfall=delay, slewfall=slew)


@pytest.mark.parametrize("full, value, ratio", [
    (10e-12, 11.9e-12, 0.95),
    (10e-12, 12.1e-12, 1.05),
    (10e-12, 8.1e-12, 0.95),
    (1000e-12, 1049e-12, 0.98),
    (1000e-12, 1051e-12, 1.02),
    (1000e-12, 949e-12, 1.02),
])
def test_errors_against_the_bound(full, value, ratio):
    rows = [playback_row("full", "w_met2_3mm", full), playback_row("npi5", "w_met2_3mm", value)]
    found = reduce.errors(rows)
    assert len(found) == len(reduce.QUANTITIES)

    by_quantity = {entry["quantity"]: entry for entry in found}
    for quantity in ("delayrise", "delayfall"):
        assert by_quantity[quantity]["error_pct"] == near(100 * (value - full) / full, 1e-9)
        assert by_quantity[quantity]["ratio"] == near(ratio, 1e-9)
        assert (by_quantity[quantity]["ratio"] > 1.0) == (ratio > 1.0)
    for quantity in ("slewrise", "slewfall"):
        assert by_quantity[quantity]["ratio"] == 0.0


def test_errors_need_the_full_row():
    with pytest.raises(KeyError):
        reduce.errors([playback_row("npi5", "w_met2_3mm", 11e-12)])


def test_worst_pick_both_orders():
    entries = [
        dict(form="elmore", layer="met2", ratio=0.80, tag="elmore_met2_low"),
        dict(form="elmore", layer="met2", ratio=1.30, tag="elmore_met2_high"),
        dict(form="elmore", layer="met4", ratio=0.60, tag="elmore_met4"),
        dict(form="npi5", layer="met2", ratio=0.30, tag="npi5_met2_low"),
        dict(form="npi5", layer="met2", ratio=0.45, tag="npi5_met2_high"),
    ]
    for order in (entries, entries[::-1]):
        picked = {key: entry["tag"] for key, entry in reduce.worst(order).items()}
        assert picked == {("elmore", "met2"): "elmore_met2_high", ("elmore", "met4"): "elmore_met4",
                          ("npi5", "met2"): "npi5_met2_high"}


# VERDICT PER FORM AND LAYER
REFUSED = [dict(wire="w_met2_0p5mm", form="two_moment", reason="w_met2_0p5mm: form two_moment has no positive ladder")]


@pytest.mark.parametrize("form, layer, ratio, written", [
    ("npi5", "met2", 0.6, True),
    ("npi5", "met2", 1.0, True),
    ("npi5", "met2", 1.01, False),
    ("two_moment", "met2", 0.6, False),     # refused on a met2 wire
    ("two_moment", "met4", 0.6, True),      # the refusal is on met2 only
    ("npi5", "met4", None, False),          # no playback point
])
def test_form_verdict(form, layer, ratio, written):
    entry = None if ratio is None else dict(form=form, layer=layer, ratio=ratio)
    assert reduce.form_verdict(form, layer, entry, REFUSED, read_wire_cells()) is written


# PENDING LIST
VERDICTS = {("elmore", "met2"): False, ("npi5", "met2"): True}


@pytest.mark.parametrize("keys, flagged", [
    (["reduce:elmore/met2"], []),
    ([], ["reduce:elmore/met2"]),
    (["reduce:elmore/met2", "reduce:npi5/met2"], ["reduce:npi5/met2"]),
])
def test_pending_check(keys, flagged):
    rows = {key: "not written: worst +19.12% (3.82 times the bound)" for key in keys}
    problems = reduce.check_pending(VERDICTS, rows)
    assert len(problems) == len(flagged)
    for problem, key in zip(problems, flagged):
        assert problem.startswith(key + " ")


def test_pending_rows_read(cases):
    rows = pending_rows(cases / "pending_good")
    assert list(rows) == ["reduce:elmore/met2", "reduce:corners"]
    assert rows["reduce:corners"].startswith("SPEF per corner")


def test_pending_row_without_reason_fails(cases):
    with pytest.raises(ValueError, match=r"pending_no_reason:3:"):
        pending_rows(cases / "pending_no_reason")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending_rows(tmp_path / "pending")


# PLAYBACK LEVELS
# 50% input, 20% and 80% slew thresholds in tests/cases/header.lib
@pytest.mark.parametrize("vdd", [1.8, 1.6, 0.6])
def test_playback_levels(cases, vdd):
    mid, low, high, ramp_fraction = reduce.playback_levels(read_header(cases / "header.lib"), vdd)
    assert (mid, low, high) == (near(0.5 * vdd, 1e-12), near(0.2 * vdd, 1e-12), near(0.8 * vdd, 1e-12))
    assert ramp_fraction == near(0.6, 1e-12)


# PLAYBACK SLEWS
def test_draw_slews():
    bounds = grid.read_bounds(ROOT / "lib" / "index_bounds.csv")[("buf_2", "tt_025C_1v80")]
    index = reduce.liberty_index(LIBERTY, BUF_2)
    assert index
    dense = grid.geometric(bounds[0], bounds[1], 150)
    given = sorted(set(index) | set(dense))

    drawn = reduce.draw_slews(bounds, [reduce.SEED, 0, 0], given)
    assert len(drawn) == reduce.SLEWS_PER_CELL
    for slew in drawn:
        assert bounds[0] <= slew <= bounds[1]
        closest = min(abs(slew / value - 1) for value in given + grid.initial_grid(bounds)[0])
        assert closest > reduce.INDEX_CLEARANCE, f"{slew:.4g} s lies {100 * closest:.2f}% from an index value"

    assert reduce.draw_slews(bounds, [reduce.SEED, 0, 0], given) == drawn
    assert reduce.draw_slews(bounds, [reduce.SEED, 0, 1], given) != drawn
    assert reduce.draw_slews(bounds, [reduce.SEED + 1, 0, 0], given) != drawn


# R AT EACH CORNER
# one met2 element and one via2 element, tc1, tc2 and tref of their cards in sky130A
HAND_NETWORK = Network("w_met2_3mm", "d", "s", [("d", "a", 892.6, "met2"), ("a", "b", 3.41, "via2"),
                                                ("b", "s", 410.0, "met2")],
                       {"d": 3.3e-15, "a": 21.7e-15, "b": 18.2e-15, "s": 6.4e-15})


def test_scaled_r_at_125_against_hand_value(kit):
    coefficients = thermal.kit_coefficients(kit)
    hot = reduce.corner_networks({"w_met2_3mm": HAND_NETWORK}, corners.parse("tt_125C_1v80"), coefficients)

    met2, via2, _ = (ohms for _, _, ohms, _ in hot["w_met2_3mm"].resistors)
    # 892.6 (1 + 3.161e-3 x 95 - 7.272e-7 x 95^2) and 3.41 (1 + 2.366e-3 x 95 - 1.025e-5 x 95^2)
    assert met2 == near(1154.785, 1e-6)
    assert via2 == near(3.86102, 1e-5)
    assert hot["w_met2_3mm"].capacitance == HAND_NETWORK.capacitance

    cold = reduce.corner_networks({"w_met2_3mm": HAND_NETWORK}, corners.parse("tt_n40C_0v50"), coefficients)
    # 892.6 (1 - 3.161e-3 x 70 - 7.272e-7 x 70^2)
    assert cold["w_met2_3mm"].resistors[0][2] == near(691.9138, 1e-6)


def spef_sections(path):
    lines = path.read_text().splitlines()
    caps = lines[lines.index("*CAP") + 1:lines.index("*RES")]
    resistors = lines[lines.index("*RES") + 1:lines.index("*END")]
    total = next(line for line in lines if line.startswith("*D_NET"))
    return ([float(line.split()[-1]) for line in caps], [float(line.split()[-1]) for line in resistors], total,
            [line for line in lines if line.startswith("//")])


def test_spef_at_two_corners(kit, tmp_path):
    coefficients = thermal.kit_coefficients(kit)
    wire = next(wire for wire in read_wire_cells() if wire.name == "w_met2_3mm")
    found = {}
    for name in ("tt_025C_1v80", "tt_125C_1v80"):
        corner = corners.parse(name)
        network = reduce.corner_networks({wire.name: HAND_NETWORK}, corner, coefficients)[wire.name]
        spice_path, spef_path = reduce.write_wire(tmp_path, wire, corner, "full", network)
        assert spef_path == tmp_path / "spef" / name / wire.name / "full.spef"
        assert spice_path == tmp_path / "spice" / name / wire.name / "full.sp"
        found[name] = spef_sections(spef_path)

    (cool_caps, cool_res, cool_total, cool_notes), (hot_caps, hot_res, hot_total, hot_notes) = found.values()
    assert hot_caps == cool_caps and hot_total == cool_total
    assert len(hot_res) == len(cool_res) == 3
    for hot, cool in zip(hot_res, cool_res):
        assert hot > cool * 1.05
    # met2 from 25 to 125 C, each value as the SPEF rounds it
    assert hot_res[0] / cool_res[0] == near(1.29373202 / (1 - 3.161e-3 * 5 - 7.272e-7 * 25), 1e-5)

    assert any("R is at 125 C" in line for line in hot_notes)
    assert any("R is at 25 C" in line for line in cool_notes)
    assert not any("extraction's temperature" in line for line in hot_notes + cool_notes)


# PLAYBACK CORNERS
def test_playback_corners():
    assert [corner.name for corner in corners.PLAYBACK] == ["tt_025C_1v80", "tt_025C_0v60", "ss_n40C_1v40",
                                                            "tt_125C_1v80", "tt_n40C_0v50"]
    locked = corners.variant_corners("rc")
    assert all(corner in locked for corner in corners.PLAYBACK)
    assert set(corners.SAMPLE) < set(corners.PLAYBACK)


def test_playback_corner_outside_the_written_ones_fails(kit, tmp_path):
    with pytest.raises(reduce.PlaybackError, match=r"tt_025C_0v60, ss_n40C_1v40, tt_125C_1v80, tt_n40C_0v50 are not"):
        reduce.run(tmp_path, corner_list=[corners.parse("tt_025C_1v80")], kit=kit)


# EXTRAPOLATED COLUMN
def corner_rows(name):
    return [dict(playback_row(form, "w_met2_3mm", delay), corner=name) for form, delay in (("full", 1e-10),
                                                                                          ("npi5", 1.01e-10))]


def test_extrapolated_column_from_temperature():
    found = reduce.errors([row for name in ("tt_n40C_0v50", "tt_125C_1v80", "tt_150C_1v80") for row in corner_rows(name)])
    flags = {(entry["corner"], entry["extrapolated"]) for entry in found}
    assert flags == {("tt_n40C_0v50", False), ("tt_125C_1v80", False), ("tt_150C_1v80", True)}

    assert "extrapolated" in reduce.temperature_note(corners.parse("tt_150C_1v80"))
    assert "extrapolated" not in reduce.temperature_note(corners.parse("tt_125C_1v80"))
    assert "extrapolated" not in reduce.temperature_note(corners.parse("tt_n40C_0v50"))


def test_refused_fit_carries_the_flag():
    far = {"w_lumped_far": lumped("w_lumped_far", 3e3, 200e-15, "rcv")}
    for name, flagged in (("tt_150C_1v80", True), ("tt_125C_1v80", False), ("tt_n40C_0v50", False)):
        _, refused = reduce.fit_forms(far, corners.parse(name))
        assert {entry["form"] for entry in refused} == {"elmore", "two_moment"}
        assert {(entry["corner"], entry["extrapolated"]) for entry in refused} == {(name, flagged)}


# EDGE RESOLUTION
FORM_PAIR = ("full", "npi5")


@pytest.mark.parametrize("count, missing", [(10, 0), (9, 1), (1, 1), (150, 0)])
def test_edge_resolution_limit(count, missing):
    values = {"edgefall_full": 40.0, "edgefall_npi5": float(count)}
    found = reduce.unresolved(values, FORM_PAIR, "fall")
    assert len(found) == missing
    if missing:
        assert found[0].startswith(f"npi5 fall edge holds {count} time points")


def test_edge_resolution_without_a_count_fails():
    with pytest.raises(reduce.PlaybackError, match="edgerise_npi5"):
        reduce.unresolved({"edgerise_full": 40.0}, FORM_PAIR, "rise")


@pytest.mark.parametrize("first, second", [("full", "npi5"), ("npi5", "full")])
def test_refined_window_picks_fastest_and_slowest(first, second):
    values = {f"delayfall_{first}": -8.0e-4, f"slewfall_{first}": 2.0e-4,
              f"delayfall_{second}": 5.0e-4, f"slewfall_{second}": 1.0e-4,
              "delayrise_full": 9.0e-3, "slewrise_full": 8.0e-3}
    span, step = reduce.refined_window(values, FORM_PAIR, "fall", ramp=6.0e-4)
    assert step == near(1.0e-4 / reduce.STEPS_PER_EDGE, 1e-12)
    assert span == near(6.0e-4 + reduce.SETTLE * 1.0e-3, 1e-12)


@pytest.mark.parametrize("values, message", [
    ({"delayfall_full": 1e-4, "slewfall_full": 2e-5, "delayfall_npi5": 1e-4}, "slewfall_npi5"),
    ({"delayfall_full": 1e-4, "slewfall_full": 2e-5, "delayfall_npi5": 1e-4, "slewfall_npi5": 0.0}, "fall slew of 0 s"),
])
def test_refined_window_from_missing_or_garbled_values_fails(values, message):
    with pytest.raises(reduce.PlaybackError, match=message):
        reduce.refined_window(values, FORM_PAIR, "fall", ramp=1e-4)


def test_edge_points_are_one_edge_each():
    rise = reduce.edge_point(1.344e-9, "rise", 3e-8, 1.5e-11, FORM_PAIR)
    fall = reduce.edge_point(1.344e-9, "fall", 3e-8, 1.5e-11, FORM_PAIR)
    assert rise.tag != fall.tag
    assert (rise.params["rising"], fall.params["rising"]) == (1.0, 0.0)
    assert set(fall.expects) == {"delayfall_full", "slewfall_full", "edgefall_full",
                                 "delayfall_npi5", "slewfall_npi5", "edgefall_npi5", "npts"}


# READING LIBRARY
def test_reading_library_own_then_sample(tmp_path):
    hot, sample = corners.parse("tt_125C_1v80"), corners.SAMPLE[0]
    with pytest.raises(reduce.PlaybackError, match=f"holds {BUF_2}"):
        reduce.reading_library(tmp_path, hot, BUF_2, {})

    fallback, own = reduce.library_path(tmp_path, "rc", sample), reduce.library_path(tmp_path, "rc", hot)
    fallback.parent.mkdir(parents=True)
    shutil.copy(LIBERTY, fallback)
    assert reduce.reading_library(tmp_path, hot, BUF_2, {}) == (fallback, False)

    own.parent.mkdir(parents=True)
    own.write_text('library (other) {\n  cell (sky130_fd_sc_hd__inv_4) {\n    area : 1;\n  }\n}\n')
    assert reduce.reading_library(tmp_path, hot, BUF_2, {}) == (fallback, False)

    shutil.copy(LIBERTY, own)
    assert reduce.reading_library(tmp_path, hot, BUF_2, {}) == (own, True)


# SEVERAL SPEF IN ONE OPENSTA PROCESS
@pytest.mark.sta
def test_several_spef_in_one_process(sta_set, tmp_path):
    good, verilog = sta_set
    other = spef.write_spef(tmp_path / "other.spef", "w_hand", Network(
        "w_hand", "d", "s", [("d", "a", 820.0, "met2"), ("a", "s", 1310.0, "met2")],
        {"d": 5.1e-15, "a": 43.4e-15, "s": 2.7e-15}))
    sets = [sta.ReadSet(verilog, "w_hand", path) for path in (good, other, good)]
    reports = sta.read_checks(LIBERTY, sets, tmp_path / "good")
    assert len(reports) == 3 and all("drv/X" in report for report in reports)
    loads = [re.search(r"Total capacitance:\s*(\S+)", report).group(1) for report in reports]
    assert loads[0] == loads[2] != loads[1]


@pytest.mark.sta
@pytest.mark.parametrize("how", ["truncated", "resistor_dropped", "keyword_dropped"])
def test_garbled_spef_among_good_ones_fails_by_name(sta_set, tmp_path, how):
    good, verilog = sta_set
    garbled = garbled_copy(good, tmp_path, how)
    sets = [sta.ReadSet(verilog, "w_hand", path) for path in (good, garbled, good)]
    with pytest.raises(sta.StaError) as failure:
        sta.read_checks(LIBERTY, sets, tmp_path / "mixed")
    lines = str(failure.value).splitlines()[1:]
    assert len(lines) == 1 and f"{how}.spef" in lines[0]


@pytest.mark.sta
def test_missing_spef_among_good_ones_fails_by_name(sta_set, tmp_path):
    good, verilog = sta_set
    sets = [sta.ReadSet(verilog, "w_hand", path) for path in (good, tmp_path / "missing.spef", good)]
    with pytest.raises(sta.StaError) as failure:
        sta.read_checks(LIBERTY, sets, tmp_path / "missing")
    lines = str(failure.value).splitlines()[1:]
    assert len(lines) == 1 and re.search(r"missing\.spef: Error: cannot read file .*missing\.spef", lines[0])


def test_set_without_its_end_marker_fails():
    text = "kurowire set 0 begin\nreport\nkurowire set 0 end\nkurowire set 1 begin\nhalf a report\n"
    chunks, outside = sta.split_sets(text, 2)
    assert chunks == ["report", None] and outside == []
    with pytest.raises(sta.StaError, match=r"late\.spef: the set was not read to its end"):
        sta.check_report(chunks[1], sta.ReadSet(Path("w.v"), "w_hand", Path("late.spef")))


def test_warning_outside_every_set_is_kept_apart():
    text = "Warning: liberty line 3\nkurowire set 0 begin\nreport\nkurowire set 0 end\n"
    chunks, outside = sta.split_sets(text, 1)
    assert chunks == ["report"]
    assert sta.complaints(outside) == ["Warning: liberty line 3"]


# twelve sets that OpenSTA never reached: ten are named and the other two counted
def test_failures_past_ten_are_counted(monkeypatch, tmp_path):
    monkeypatch.setattr(sta.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, ""))
    sets = [sta.ReadSet(Path("w.v"), "w_hand", Path(f"{index}.spef")) for index in range(12)]
    with pytest.raises(sta.StaError) as failure:
        sta.read_checks(LIBERTY, sets, tmp_path)
    lines = str(failure.value).splitlines()
    assert len(lines) == 12 and lines[-1] == "... and 2 more"
    assert "9.spef" in lines[-2] and "10.spef" not in str(failure.value)


@pytest.mark.parametrize("count, sizes", [(200, [200]), (201, [200, 1]), (3, [3])])
def test_reading_groups_by_count(monkeypatch, tmp_path, count, sizes):
    seen = []
    monkeypatch.setattr(reduce, "read_checks", lambda liberty, sets, where, name: seen.append(len(sets)))
    sets = [sta.ReadSet(Path("w.v"), "w_hand", Path(f"{index}.spef")) for index in range(count)]
    assert reduce.read_all({LIBERTY: sets}, tmp_path, jobs=2) == len(sizes)
    assert sorted(seen, reverse=True) == sizes


def test_failed_group_fails_the_reading(monkeypatch, tmp_path):
    def reader(liberty, sets, where, name):
        if any(one.spef.name == "bad.spef" for one in sets):
            raise sta.StaError("OpenSTA on bad.spef: Error: syntax error")

    monkeypatch.setattr(reduce, "read_checks", reader)
    sets = {LIBERTY: [sta.ReadSet(Path("w.v"), "w_hand", Path("good.spef"))],
            ROOT / "other.lib": [sta.ReadSet(Path("w.v"), "w_hand", Path("bad.spef"))]}
    with pytest.raises(sta.StaError, match=r"bad\.spef"):
        reduce.read_all(sets, tmp_path, jobs=2)
