import json
import re
import shutil

import pytest

from kurowire import extract, grid, reduce, spef, spice, sta, wires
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
