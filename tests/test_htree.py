import re

import pytest

from kurowire import htree, ring_sta
from kurowire.htree import HtreeError, WireRC
from kurowire.thermal import Coefficients
from test_ring_sta import spef_nets

ROOT = htree.ROOT
LIBERTY = ROOT / "lib" / "boost" / "tt_025C_0v40" / "kurowire_boost__tt_025C_0v40.lib"
BOOST = "kurowire__boost_drv"
CLKBUF = "sky130_fd_sc_hd__clkbuf_4"
SIGNS = {0: (-1, 1), 1: (1, 1), 2: (-1, -1), 3: (1, -1)}
MM = 1e-3
UM = 1e-6
# met4 card sky130_fd_pr__res_generic_m4: tc1 3.424e-3, tc2 -7.739e-7, tref 30 C
CARD = dict(tc1=3.424e-3, tc2=-7.739e-7, tref=30.0)
FACTOR_25 = 1 + 3.424e-3 * -5 - 7.739e-7 * 25          # 0.9828606525
FACTOR_125 = 1 + 3.424e-3 * 95 - 7.739e-7 * 95 ** 2     # 1.3182955525
FLAT = Coefficients("met4", "made up", 0.0, 0.0, 25.0)
ONE_PER_UM = WireRC(1e6, 1e-10, "made up")               # 1 ohm and 0.1 fF a micrometre


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def full():
    return htree.build_tree()


@pytest.fixture(scope="module")
def ci():
    return htree.build_tree(htree.CI_LEVELS, htree.CI_SIDE)


@pytest.fixture(scope="module")
def wire():
    return htree.read_wire_rc()


@pytest.fixture(scope="module")
def ci_nets(ci):
    return htree.build_nets(ci, 25)


# GEOMETRY
def test_driver_count_and_names_per_level(full, ci):
    assert [len(full.level(level)) for level in (1, 2, 3, 4)] == [1, 4, 16, 64]
    assert [len(ci.level(level)) for level in (1, 2)] == [1, 4]
    assert [driver.name for driver in ci] == ["d", "d0", "d1", "d2", "d3"]
    names = [driver.name for driver in full]
    assert names == sorted(names, key=lambda name: (len(name), name))
    assert names[:6] == ["d", "d0", "d1", "d2", "d3", "d00"] and names[-1] == "d333"
    assert len(set(names)) == 85

    assert [sink.name for sink in htree.sinks(ci)][:5] == ["s00", "s01", "s02", "s03", "s10"]
    assert len(htree.sinks(full)) == 256 and htree.sinks(full)[-1].name == "s3333"


@pytest.mark.parametrize("level, millimetres", [(1, 2.0), (2, 1.0), (3, 0.5), (4, 0.25)])
def test_arm_lengths(level, millimetres):
    assert htree.arm(level, 8e-3) == near(millimetres * MM, 1e-12)


@pytest.mark.parametrize("levels, side, message", [(0, 8e-3, "levels of at least 1, not 0"),
                                                   (1.5, 8e-3, "not 1.5"), (2, 0.0, "side must be a positive"),
                                                   (2, -2e-3, "not -0.002")])
def test_bad_tree_shape_fails(levels, side, message):
    with pytest.raises(HtreeError, match=message):
        htree.build_tree(levels, side)


def test_one_level_and_a_tiny_side_still_build():
    tree = htree.build_tree(1, 1e-9)
    assert len(tree) == 1 and [sink.name for sink in htree.sinks(tree)] == ["s0", "s1", "s2", "s3"]


def test_every_child_at_its_parents_tip(full):
    by_name = {driver.name: driver for driver in full}
    for driver in full:
        if driver.parent is None:
            assert (driver.name, driver.x, driver.y) == ("d", 4 * MM, 4 * MM)
            continue
        parent = by_name[driver.parent]
        assert driver.parent == driver.name[:-1] and driver.level == parent.level + 1
        sx, sy = SIGNS[int(driver.name[-1])]
        length = 8e-3 / 2 ** (parent.level - 1) / 4
        assert (driver.x, driver.y) == (near(parent.x + sx * length, 1e-12), near(parent.y + sy * length, 1e-12))
    for sink in htree.sinks(full):
        parent = by_name[sink.driver]
        assert sink.driver == "d" + sink.name[1:-1]
        sx, sy = SIGNS[int(sink.name[-1])]
        assert (sink.x, sink.y) == (near(parent.x + sx * 0.25 * MM, 1e-12), near(parent.y + sy * 0.25 * MM, 1e-12))


def test_root_to_sink_wire_is_equal_for_every_sink(full, ci):
    lengths = htree.sink_wire_lengths(full)
    assert len(lengths) == 256
    assert all(length == near((4 + 2 + 1 + 0.5) * MM, 1e-12) for length in lengths.values())
    assert all(length == near((1 + 0.5) * MM, 1e-12) for length in htree.sink_wire_lengths(ci).values())


def test_sinks_share_only_the_root_exactly_when_their_first_digits_differ(full, ci):
    for tree in (full, ci):
        names = [sink.name for sink in htree.sinks(tree)]
        expected = [(a, b) for i, a in enumerate(names) for b in names[i + 1:] if a[1] != b[1]]
        assert htree.root_only_pairs(tree) == expected
    assert len(htree.root_only_pairs(ci)) == 16 * 12 // 2


# NETS
def test_card_and_hand_factors():
    card = htree.wire_card()
    assert dict(tc1=card.tc1, tc2=card.tc2, tref=card.tref) == CARD
    assert card.factor(125) == near(FACTOR_125, 1e-12)
    assert card.factor(25) == near(FACTOR_25, 1e-12)


def test_equal_resistance_to_every_sink(full, wire):
    resistances = htree.sink_resistances(full, htree.build_nets(full, 25))
    assert len(resistances) == 256
    hand = wire.ohms_per_m * 7.5 * MM * FACTOR_25
    assert all(ohms == near(hand, 1e-9) for ohms in resistances.values())


def test_total_capacitance_is_six_arms_and_r_is_scaled_at_125C(full, wire):
    cool, hot = htree.build_nets(full, 25), htree.build_nets(full, 125)
    for name, millimetres in (("d", 2.0), ("d1", 1.0), ("d23", 0.5), ("d302", 0.25)):
        length = 6 * millimetres * MM
        assert htree.total_capacitance(hot[name]) == near(wire.farads_per_m * length, 1e-12)
        assert htree.total_resistance(hot[name]) == near(wire.ohms_per_m * length * FACTOR_125, 1e-12)
        assert htree.total_resistance(cool[name]) == near(wire.ohms_per_m * length * FACTOR_25, 1e-12)
        tips = [htree.total_resistance_to_tip(hot[name], node) for node in hot[name].tips]
        assert tips == [near(wire.ohms_per_m * 2 * millimetres * MM * FACTOR_125, 1e-12)] * 4


def test_segments_never_over_250um(full, wire):
    nets = htree.build_nets(full, 25)
    longest = wire.ohms_per_m * 250 * UM * FACTOR_25
    for name, count in (("d", 48), ("d0", 24), ("d00", 12), ("d000", 6)):
        assert len(nets[name].resistors) == count
    assert all(ohms <= longest * (1 + 1e-12) for net in nets.values() for _, _, ohms in net.resistors)


@pytest.mark.parametrize("arm_um, per_arm", [(250.0, 1), (251.0, 2), (500.0, 2), (501.0, 3)])
def test_an_arm_just_past_250um_takes_another_segment(arm_um, per_arm):
    tree = htree.build_tree(1, 4 * arm_um * UM)
    net = htree.build_nets(tree, 25, ONE_PER_UM, FLAT)["d"]
    assert len(net.resistors) == 6 * per_arm
    assert [ohms for _, _, ohms in net.resistors] == [near(arm_um / per_arm, 1e-9)] * (6 * per_arm)
    assert htree.total_capacitance(net) == near(6 * arm_um * 1e-16, 1e-12)


def test_node_names(ci_nets):
    root, leaf = ci_nets["d"], ci_nets["d0"]
    assert (root.name, root.driver, root.tips) == ("h_d", "y_d", ("a_d0", "a_d1", "a_d2", "a_d3"))
    assert (leaf.name, leaf.driver, leaf.tips) == ("h_d0", "y_d0", ("s00", "s01", "s02", "s03"))
    inner = [node for node in root.nodes() if node not in (root.driver, *root.tips)]
    assert inner == [f"h_d_{k}" for k in range(1, len(inner) + 1)]
    assert set(root.capacitance) == set(root.nodes())
    with pytest.raises(HtreeError, match="h_d has no tip s00"):
        htree.total_resistance_to_tip(root, "s00")


# WIRE TABLE
def test_missing_wire_table_fails(tmp_path):
    with pytest.raises(HtreeError, match="wire table is missing"):
        htree.read_wire_rc(tmp_path / "wire_table.csv")


@pytest.mark.parametrize("case, message", [
    ("htree_wire_table_garbled.csv", "row w_met4_10mm has r_ohm_per_um '0.156665x', not a positive number"),
    ("htree_wire_table_no_row.csv", "no row w_met4_10mm")])
def test_garbled_wire_table_fails(cases, case, message):
    with pytest.raises(HtreeError, match=re.escape(message)):
        htree.read_wire_rc(cases / case)


def test_wire_table_values(wire):
    # reports/wire_table.csv, row w_met4_10mm: 0.156665 ohm/um and 0.0759319 fF/um
    assert wire.ohms_per_m == near(0.156665e6, 1e-12)
    assert wire.farads_per_m == near(0.0759319e-9, 1e-12)


# SPICE
def test_spice_lines_of_the_ci_tree(ci, ci_nets):
    lines = htree.spice_lines(ci, ci_nets, BOOST, 2e-15, netlist=ROOT / "cells" / f"{BOOST}.sp")
    assert "xd0 a_d0 y_d0 vdd_d0 0 vdd_d0 0 kurowire__boost_drv" in lines
    assert "vd3 vdd_d3 0 0.4" in lines and "cs33 s33 0 2e-15" in lines
    elements = [line.split()[0] for line in lines if not line.startswith("*")]
    assert len(elements) == len(set(elements))
    assert sum(name.startswith("x") for name in elements) == 5
    assert sum(name.startswith("v") for name in elements) == 5
    assert sum(name.startswith("r") for name in elements) == 12 + 4 * 6

    # the extracted clkbuf_4 as committed for the tests, since the tests run before any build
    clkbuf = htree.spice_lines(ci, ci_nets, CLKBUF, 2e-15, vdd=0.5,
                               netlist=ROOT / "tests" / "cases" / "variation_clkbuf_4.spice")
    assert "xd a_d 0 0 vdd_d vdd_d y_d sky130_fd_sc_hd__clkbuf_4" in clkbuf and "vd vdd_d 0 0.5" in clkbuf


def test_spice_lines_fail_on_a_port_or_net_they_cannot_connect(ci, ci_nets, cases):
    with pytest.raises(HtreeError, match="has ports EN"):
        htree.spice_lines(ci, ci_nets, BOOST, 2e-15, netlist=cases / "htree_driver_enable_port.sp")
    with pytest.raises(HtreeError, match="sink capacitance must be a positive number, not 0"):
        htree.spice_lines(ci, ci_nets, BOOST, 0, netlist=ROOT / "cells" / f"{BOOST}.sp")
    without = {name: net for name, net in ci_nets.items() if name != "d2"}
    with pytest.raises(HtreeError, match="no H net for driver d2"):
        htree.spice_lines(ci, without, BOOST, 2e-15, netlist=ROOT / "cells" / f"{BOOST}.sp")


# VERILOG AND SPEF


def test_verilog_of_the_ci_tree(tmp_path, ci):
    text = htree.write_verilog(tmp_path / "htree.v", ci, BOOST).read_text()
    assert text.startswith("module htree (clk, s00, s01,") and "  input clk;" in text and "  output s33;" in text
    assert "  wire h_d, h_d0, h_d1, h_d2, h_d3;" in text
    assert "  kurowire__boost_drv d (.A(clk), .X(h_d));" in text
    assert "  kurowire__boost_drv d3 (.A(h_d), .X(h_d3));" in text
    assert "  assign s32 = h_d3;" in text and text.count("assign") == 16


def test_spef_of_the_ci_tree(tmp_path, ci, ci_nets):
    text = htree.write_spef(tmp_path / "htree.spef", ci, ci_nets).read_text()
    nets = spef_nets(text)
    assert sorted(nets) == ["h_d", "h_d0", "h_d1", "h_d2", "h_d3"]
    assert nets["h_d"][0] == f"h_d {htree.total_capacitance(ci_nets['d']) * 1e15:.6g}"
    assert nets["h_d"][1:7] == ["*CONN", "*I d:X O", "*I d0:A I", "*I d1:A I", "*I d2:A I", "*I d3:A I"]
    assert nets["h_d2"][1:7] == ["*CONN", "*I d2:X O", "*P s20 O", "*P s21 O", "*P s22 O", "*P s23 O"]
    caps = nets["h_d"][nets["h_d"].index("*CAP") + 1:nets["h_d"].index("*RES")]
    assert sum(float(line.split()[2]) for line in caps) == near(htree.total_capacitance(ci_nets["d"]) * 1e15, 1e-5)


@pytest.mark.sta
def test_opensta_reads_the_ci_tree_with_every_net_annotated(tmp_path, ci, ci_nets, cases):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing; characterise the boost variant at tt_025C_0v40"
    verilog = htree.write_verilog(tmp_path / "htree.v", ci, BOOST)
    spef = htree.write_spef(tmp_path / "htree.spef", ci, ci_nets, comment="every R at 25 C")
    settings = dict(liberty=LIBERTY, verilog=verilog, spef=spef)
    text = ring_sta.run_sta(tmp_path, "annotation", settings, cases / "htree_annotation.tcl")
    assert ring_sta.unannotated(text, ports=("clk",)) == []
    wire_pf = float(re.search(r"Net h_d\n.*?Wire capacitance: ([\d.]+)", text, re.DOTALL).group(1))
    assert wire_pf == near(htree.total_capacitance(ci_nets["d"]) * 1e12, 1e-5)
    assert "Number of loads: 4" in text.split("Net h_d0")[1]

    # a SPEF that leaves one net out leaves its driver unannotated
    spef.write_text(re.sub(r"\*D_NET h_d1 .*?\*END\n", "", spef.read_text(), flags=re.DOTALL))
    text = ring_sta.run_sta(tmp_path, "dropped", settings, cases / "htree_annotation.tcl")
    assert ring_sta.unannotated(text, ports=("clk",)) == ["d1/X"]


# MAGIC
@pytest.mark.magic
def test_magic_h_against_the_generated_net(tmp_path, wire):
    found = htree.magic_h_check(tmp_path, corner_temp=25)
    assert found["net_ohms"] == near(wire.ohms_per_m * 12 * MM * FACTOR_25, 1e-12)
    assert found["net_farads"] == near(wire.farads_per_m * 12 * MM, 1e-12)
    assert abs(found["ohms_error"]) <= 0.02 and abs(found["farads_error"]) <= 0.02
    assert all(abs(error) <= 0.02 for error in found["tip_errors"]) and found["passed"]
