import math
from pathlib import Path

import numpy as np
import pytest

from kurowire import boost, corners, owncells, spice, startup
from kurowire.boost import BoostError, Element, Timing

CASES = Path(__file__).resolve().parent / "cases"
CORNER = corners.parse("tt_025C_0v40")


def nfet(name, d, g, s, b):
    return Element(name, "nfet", (d, g, s, b), f"X{name} {d} {g} {s} {b} {owncells.NFET} w=1 l=0.15")


def pfet(name, d, g, s, b):
    return Element(name, "pfet", (d, g, s, b), f"X{name} {d} {g} {s} {b} {owncells.PFET} w=1 l=0.15")


# CORNERS
def test_ladder_has_the_seventeen_tt_corners():
    found = boost.ladder_corners()
    assert len(found) == 17
    assert {corner.temp for corner in found} == {-40.0, 25.0, 125.0}
    assert min(corner.vdd for corner in found if corner.temp == -40.0) == pytest.approx(0.50)
    assert sorted({corner.vdd for corner in found if corner.temp == 25.0}) == [0.4, 0.5, 0.6, 0.8, 1.2, 1.8]
    assert len(boost.window_corners()) == 9


# NETLIST
def test_committed_cell_reads_with_every_device_and_well():
    elements = boost.read_cell(owncells.netlist_path(owncells.BOOST))
    names = {element.name for element in elements}
    assert set(owncells.BOOST_DEVICES) <= names
    assert {"DW1", "DW2", "DW3", "DW4", "DW5"} <= names


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (".subckt other A X VPWR VGND VPB VNB\n.ends\n", "no .subckt"),
    (".subckt kurowire__boost_drv A X VPWR VGND\nXN1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "has ports"),
    (".subckt kurowire__boost_drv A X VPWR VGND VPB VNB\nR1 a b 10\n.ends\n", "unparsed line"),
    (".subckt kurowire__boost_drv A X VPWR VGND VPB VNB\n.ends\n", "no device"),
])
def test_bad_cell_netlist_fails_by_name(tmp_path, text, message):
    path = tmp_path / "cell.sp"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BoostError, match=message) as failure:
        boost.read_cell(path)
    assert str(path) in str(failure.value)


# JUNCTIONS
def test_junction_polarity_of_each_device_kind():
    elements = [nfet("N4", "boost_p", "preset_p", "VGND", "boost_p"),
                pfet("P4", "boost_n", "preset_n", "VPWR", "boost_n"),
                Element("DW1", "diode", ("VNB", "in_bar"), "DDW1 VNB in_bar kurowire_pd2nw")]
    assert boost.junctions(elements) == [
        ("N4 source", "boost_p", "VGND"),                  # p-well over n+ source
        ("P4 source", "VPWR", "boost_n"),                  # p+ source over n-well
        ("DW1", "VNB", "in_bar"),
    ]


def test_capacitor_with_tied_plate_has_no_junction():
    assert boost.junctions([pfet("C1", "in_bar", "boost_n", "in_bar", "in_bar")]) == []


def test_terminal_pairs_skip_tied_terminals():
    pairs = boost.terminal_pairs([pfet("C1", "in_bar", "boost_n", "in_bar", "in_bar")])
    assert pairs == [("C1", "in_bar", "boost_n")]


@pytest.mark.parametrize("values, labels, expected", [
    ([0.1, 0.3], ["a", "b"], ("b", 0.3)),
    ([0.3, 0.1], ["a", "b"], ("a", 0.3)),
])
def test_worst_picks_the_greatest_in_either_order(values, labels, expected):
    assert boost.worst(np.array(values), labels) == expected


@pytest.mark.parametrize("values, labels", [([], []), ([0.1, 0.2], ["a"])])
def test_worst_of_nothing_or_unmatched_fails(values, labels):
    with pytest.raises(BoostError):
        boost.worst(np.array(values), labels)


# WAVEFORMS
def test_crossing_interpolates_in_each_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert boost.crossing(time, values, 0.25, 0.0, falling=False) == pytest.approx(1.25)
    assert boost.crossing(time, values, 0.25, 0.0, falling=True) == pytest.approx(3.75)
    assert boost.crossing(time, values, 0.25, 3.9, falling=True) is None


@pytest.mark.parametrize("text, message", [(None, "no waveforms"), ("1 2 3\n4 5 6\n", "columns"), ("x y\n", "unreadable")])
def test_bad_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "probe.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BoostError, match=message):
        boost.read_waves(path, names=("a",))


def synthetic_waves(timing, vdd=0.4, eta_n=0.7, eta_p=0.75, bump=0.2, x_low=0.01, x_high=0.39):
    """Waveforms drawn by hand: V_IN_BAR rises at the fall of A and falls at its rise, each boosted node
    follows it by its efficiency, and boost_p starts from its preset with a bump at the first edge."""
    time = np.linspace(0.0, timing.stop, 4001)
    a = np.where((time >= timing.fall_at) & (time < timing.rise_at), 0.0, vdd)
    a = np.where(time >= timing.fall_again_at, 0.0, a)
    in_bar = vdd - a
    boost_n = np.where(in_bar > 0.5 * vdd, vdd * (1 + eta_n), vdd)
    boost_p = np.where(in_bar > 0.5 * vdd, 0.0, -eta_p * vdd)
    boost_p = np.where((time >= timing.fall_at) & (time < timing.fall_at + timing.edge), bump, boost_p)
    boost_p = np.where(time < timing.fall_at, 0.0, boost_p)
    x = np.where(a > 0.5 * vdd, x_high, x_low)
    return {"time": time, "a": a, "x": x, "rcv": x, "xdut.in_bar": in_bar, "xdut.boost_n": boost_n,
            "xdut.boost_p": boost_p, "xdut.preset_n": boost_n, "xdut.preset_p": boost_p}


def test_analyse_against_hand_drawn_waveforms():
    timing = Timing(1e-6)
    elements = boost.read_cell(owncells.netlist_path(owncells.BOOST))
    figures = boost.analyse(synthetic_waves(timing), elements, CORNER, timing)
    assert figures["eta_probe_n"] == pytest.approx(0.7)
    assert figures["eta_probe_p"] == pytest.approx(0.75)
    assert figures["boost_n_high_v"] == pytest.approx(0.68)
    assert figures["boost_p_low_v"] == pytest.approx(-0.3)
    # the bump of boost_p over N4's grounded source is the worst junction, 0.2 V
    assert figures["forward_junction"] == "N4 source"
    assert figures["forward_bias_v"] == pytest.approx(0.2)
    # boost_n at 0.68 V against a grounded terminal, or boost_p at -0.3 V against VPWR, whichever is greater
    assert figures["device_v"] == pytest.approx(0.7)
    assert figures["x_low_v"] == pytest.approx(0.01)
    assert figures["x_high_v"] == pytest.approx(0.39)


# RANGE LIMITS
def range_figures(**changes):
    figures = dict(vdd=0.4, forward_bias_v=0.1, forward_junction="N4 source", device_v=0.7,
                   device_pair="N5 boost_n-VGND", x_low_v=0.01, x_high_v=0.39)
    figures.update(changes)
    return figures


@pytest.mark.parametrize("changes, message", [
    (dict(forward_bias_v=0.3001), "forward biased by 0.300 V"),
    (dict(device_v=1.9501), "sees 1.950 V"),
    (dict(x_low_v=0.04001), "idle low output at 10.0% of VDD"),
    (dict(x_high_v=0.35999), "idle high output at 90.0% of VDD"),
])
def test_corner_just_past_each_limit_is_outside(changes, message):
    failed = boost.inside_range(range_figures(**changes))
    assert len(failed) == 1 and message in failed[0]


@pytest.mark.parametrize("changes", [dict(forward_bias_v=0.3), dict(device_v=1.95),
                                     dict(x_low_v=boost.RAIL_SHARE * 0.4), dict(x_high_v=(1 - boost.RAIL_SHARE) * 0.4)])
def test_corner_at_each_limit_is_inside(changes):
    assert boost.inside_range(range_figures(**changes)) == []


# NODE AND CAPACITOR BENCHES
def test_node_netlist_drops_the_capacitor_and_opens_the_node():
    text = boost.node_netlist(owncells.netlist_path(owncells.BOOST), "n")
    assert not any(line.split()[:1] == ["XC1"] for line in text.splitlines())
    assert ".subckt kw_node_n A X VPWR VGND VPB VNB boost_n" in text
    assert any(line.split()[:1] == ["XC2"] for line in text.splitlines())


def test_node_netlist_without_its_capacitor_fails(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("\n".join(line for line in owncells.netlist_path(owncells.BOOST).read_text().splitlines()
                              if not line.startswith("XC1 ")) + "\n")
    with pytest.raises(BoostError, match="0 lines of C1"):
        boost.node_netlist(path, "n")


def test_capacitor_deck_refuses_a_transistor(kit):
    with pytest.raises(BoostError, match="not a MOS capacitor"):
        boost.capacitor_deck(nfet("N5", "X", "boost_n", "VGND", "VNB"), CORNER, kit, 0.4, 0.1, 1e-6, "test")


# EFFICIENCY BY CAPACITANCE
def probe_figures(timing, eta_probe_n, eta_probe_p):
    """The probe figures that the capacitance method reads: each node's path and V_IN_BAR around its edge."""
    return dict(edge_s=timing.edge, eta_probe_n=eta_probe_n, eta_probe_p=eta_probe_p,
                path_n=[[timing.fall_at, 0.4], [timing.fall_at + timing.edge, 0.68]],
                path_p=[[timing.rise_at, 0.0], [timing.rise_at + timing.edge, -0.3]],
                in_bar_before_n_v=0.0, in_bar_end_n_v=0.4, in_bar_before_p_v=0.4, in_bar_end_p_v=0.0)


def test_efficiency_gap_is_the_distance_between_the_two_methods(monkeypatch, tmp_path):
    # C_boost of 30 fF beside a node of 10 fF on either side gives 0.75
    monkeypatch.setattr(boost, "capacitance", lambda *args: 30e-15)
    monkeypatch.setattr(boost, "node_capacitance", lambda *args: 10e-15)
    timing = Timing(1e-6)
    found = boost.efficiency(owncells.netlist_path(owncells.BOOST), None, CORNER, None,
                             probe_figures(timing, 0.7, 0.8), tmp_path, None)
    assert found["eta_cap_n"] == pytest.approx(0.75) and found["eta_cap_p"] == pytest.approx(0.75)
    assert found["eta_gap_n"] == pytest.approx(0.05) and found["eta_gap_p"] == pytest.approx(0.05)


# OXIDE CAPACITANCE
def test_cox_from_the_kit_pfet(kit):
    assert boost.oxide_capacitance(kit, owncells.PFET) == pytest.approx(3.9 * boost.EPSILON_0 / 4.23e-9)


@pytest.mark.parametrize("name, message", [("models_two_toxe.spice", r"toxe \[4e-09, 5e-09\]"),
                                           ("models_no_toxe.spice", r"toxe \[\]")])
def test_cox_needs_one_oxide_thickness(kit, name, message):
    with pytest.raises(BoostError, match=message):
        boost.oxide_capacitance(kit, owncells.PFET, CASES / name)


def test_cox_without_model_file_fails(kit, tmp_path):
    with pytest.raises(BoostError, match="missing"):
        boost.oxide_capacitance(kit, owncells.PFET, tmp_path / "none.spice")


# SECOND COMPUTATION
# C1 at 1.8 V in accumulation holds nearly its whole oxide capacitance, so the bench must land within 25%
@pytest.mark.ngspice
def test_boost_capacitors_against_w_l_cox(kit, tmp_path):
    found = boost.cox_check(owncells.netlist_path(owncells.BOOST), kit, tmp_path, spice.Cache(tmp_path / "cache"))
    for side in ("n", "p"):
        assert abs(found[f"cox_ratio_{side}"] - 1) < boost.COX_AGREEMENT, found


@pytest.fixture
def cox_benches(monkeypatch):
    """The capacitor benches of the Cox check, stood in: each records its capacitor, corner and swing."""
    benches = []

    def capacitance(element, corner, kit, start, end, ramp, folder, cache, label):
        benches.append(dict(capacitor=element.name, corner=corner, start=start, end=end, label=label))
        return 30e-15

    monkeypatch.setattr(boost, "capacitance", capacitance)
    monkeypatch.setattr(boost, "oxide_capacitance", lambda kit, model: 1e-2)
    return benches


def test_cox_check_holds_each_capacitor_at_1v8_in_accumulation(cox_benches, tmp_path):
    boost.cox_check(owncells.netlist_path(owncells.BOOST), None, tmp_path, None)

    # C1 is a pfet, whose gate goes above its plate; C2 an nfet, whose gate goes below
    assert [(bench["capacitor"], bench["label"]) for bench in cox_benches] == [("C1", "cox_n"), ("C2", "cox_p")]
    assert [(bench["start"], bench["end"]) for bench in cox_benches] == [
        (pytest.approx(1.75), pytest.approx(1.85)), (pytest.approx(-1.75), pytest.approx(-1.85))]


def test_cox_check_runs_at_the_corner_its_table_names(cox_benches, tmp_path):
    found = boost.cox_check(owncells.netlist_path(owncells.BOOST), None, tmp_path, None)
    assert {(bench["corner"].vdd, bench["corner"].temp) for bench in cox_benches} == {(1.8, 25.0)}
    assert "| C at 1.8 V, 25 C (fF) |" in boost.cox_table(found)


# SIGN-OFF BENCH
@pytest.mark.parametrize("environment", [{}, dict(SIGNOFF_PROCESS="tt", SIGNOFF_VDD="low", SIGNOFF_TEMP="25",
                                                  SIGNOFF_NETLIST="cell.sp", SIGNOFF_DIR=".")])
def test_bench_needs_signoffs_environment(environment):
    with pytest.raises(BoostError, match="environment"):
        boost.bench("build", environment)


# REPORT
def test_table_marks_an_outside_corner_with_its_figure():
    row = dict(range_figures(x_low_v=0.05), corner="tt_125C_0v40", temp=125.0, extrapolated=False,
               boost_n_high_v=0.66, boost_p_low_v=-0.28, eta_probe_n=0.66, eta_probe_p=0.70,
               delay_fall_s=1.1e-7, delay_rise_s=math.nan, outside=["idle low output at 12.5% of VDD"])
    line = boost.table([row]).splitlines()[2]
    assert "no: idle low output at 12.5% of VDD" in line
    assert "| 110,  |" in line


# COMMAND
def stand_in_figures(corner, outside=(), held=False):
    figures = dict(range_figures(), corner=corner.name, vdd=corner.vdd, temp=corner.temp,
                   extrapolated=corner.extrapolated, boost_n_high_v=0.69, boost_p_low_v=-0.28, eta_probe_n=0.72,
                   eta_probe_p=0.75, delay_fall_s=1.4e-6, delay_rise_s=1.7e-6, outside=list(outside))
    if not outside:
        figures.update(eta_cap_n=0.71, eta_cap_p=0.75, eta_gap_n=0.01, eta_gap_p=0.0, c_boost_n_f=2.8e-14,
                       c_boost_p_f=2.8e-14, c_node_n_f=1.1e-14, c_node_p_f=9e-15)
    if held:
        figures.update(hold_low_off_rail=0.987, hold_high_off_rail=0.031, ring_start_dc_rises=0,
                       ring_start_ramp_rises=19, ring_start_dc_period_s=math.nan, ring_start_ramp_period_s=8.6e-5)
        figures["held_failed"] = startup.failures(figures)
    return figures


@pytest.fixture
def stand_ins(monkeypatch):
    monkeypatch.setattr(boost, "corner_figures", lambda netlist, build, corner, *rest, held=False: stand_in_figures(
        corner, ["idle low output at 11.7% of VDD"] if corner.temp == 125.0 else (), held))
    monkeypatch.setattr(boost, "cox_check", lambda *args: {"c_boost_n_cox_f": 3.6e-14, "wlcox_n_f": 3.4e-14,
                                                           "cox_ratio_n": 1.05, "c_boost_p_cox_f": 6.8e-14,
                                                           "wlcox_p_f": 7.0e-14, "cox_ratio_p": 0.98})


def test_boost_command_writes_the_table(stand_ins, tmp_path, capsys):
    from kurowire import cli

    assert cli.main(["--build", str(tmp_path), "--jobs", "2", "boost", "--corners", "tt_025C_0v40,tt_125C_0v40"]) == 0
    printed = capsys.readouterr().out
    assert "1 of 2 corners inside the range" in printed
    assert (tmp_path / "boost" / "range_efficiency.csv").read_text().count("\n") == 3
    # only the window corner holds its levels and starts the ring
    held = [line for line in printed.splitlines() if line.startswith("| tt_") and "Ring swings" not in line
            and "98.7, 3.1" in line]
    assert len(held) == 1 and held[0].startswith("| tt_025C_0v40 |")
    assert ("| 0, 19 | , 86000 | no: X held 98.7% of VDD from its rail with A low; the ring swung 0 times from its "
            "DC state, fewer than 6 |") in held[0]


def test_boost_bench_prints_each_figure(stand_ins, tmp_path, monkeypatch, capsys):
    from kurowire import cli

    for name, value in dict(SIGNOFF_PROCESS="tt", SIGNOFF_VDD="0.4", SIGNOFF_TEMP="25", SIGNOFF_DIR=str(tmp_path),
                            SIGNOFF_NETLIST=str(owncells.netlist_path(owncells.BOOST))).items():
        monkeypatch.setenv(name, value)
    assert cli.main(["--build", str(tmp_path), "boost", "--bench"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "eta_probe_n = 0.72" in printed and "eta_gap_n = 0.01" in printed and "outside_range = 0" in printed
    assert "hold_low_off_rail = 0.987" in printed and "ring_start_dc_rises = 0" in printed
