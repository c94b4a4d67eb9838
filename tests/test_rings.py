import json
from pathlib import Path

import pytest

from kurowire import corners, rings
from kurowire.rings import RingError
from kurowire.spice import PointFailed
from kurowire.structures import ENABLE, RINGS

CASES = Path(__file__).resolve().parent / "cases"


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def crossings(first_fall, period, high, count=rings.CROSSINGS):
    """Loop-input crossings of a ring that starts high: a fall, then a rise after period - high, and so on."""
    values = {}
    for k in range(1, count + 1):
        fall = first_fall + (k - 1) * period
        values[f"fall{k}"] = fall
        values[f"rise{k}"] = fall + (period - high)
    return values


# PERIOD FROM CROSSINGS
def test_period_and_shares_by_hand():
    values = crossings(1.0e-9, 4.0e-9, 1.5e-9)
    figures = rings.period_figures(values)
    assert figures["period_s"] == near(4.0e-9, 1e-12)
    assert figures["rise_share"] == near(1.5 / 4.0, 1e-12)
    assert figures["fall_share"] == near(2.5 / 4.0, 1e-12)


def test_first_two_periods_are_dropped():
    values = crossings(1.0e-9, 4.0e-9, 2.0e-9)
    # the start-up stretches the first two periods; the mean of the next six must not see it
    for k in (1, 2):
        values[f"rise{k}"] -= 1.0e-9 * (3 - k)
        values[f"fall{k}"] -= 1.0e-9 * (3 - k)
    assert rings.period_figures(values)["period_s"] == near(4.0e-9, 1e-12)


def test_rise_and_fall_shares_swap_with_the_duty():
    short_high = rings.period_figures(crossings(0.0, 4.0e-9, 1.0e-9))
    long_high = rings.period_figures(crossings(0.0, 4.0e-9, 3.0e-9))
    assert short_high["rise_share"] == near(0.25, 1e-12)
    assert long_high["rise_share"] == near(0.75, 1e-12)


def test_crossings_out_of_order_fail():
    values = crossings(0.0, 4.0e-9, 2.0e-9)
    values["rise5"], values["rise6"] = values["rise6"], values["rise5"]
    with pytest.raises(RingError, match="out of order"):
        rings.period_figures(values)


def test_missing_crossing_fails():
    values = crossings(0.0, 4.0e-9, 2.0e-9)
    del values[f"rise{rings.CROSSINGS}"]
    with pytest.raises(KeyError):
        rings.period_figures(values)


# STOP TIME AND STEP
def stage_figures(rise, fall, slew_rise, slew_fall):
    return dict(rise=rise, fall=fall, slewrise=slew_rise, slewfall=slew_fall)


def test_timing_from_the_one_stage_runs():
    stages = {"st0": stage_figures(1e-10, 2e-10, 5e-11, 8e-11), "st1": stage_figures(3e-10, 4e-10, 9e-11, 6e-11)}
    timing = rings.timing_from_stages(stages)
    assert timing["period_s"] == near(1.0e-9, 1e-12)
    assert timing["stop_s"] == near(rings.STOP_PERIODS * 1.0e-9, 1e-12)
    assert timing["step_s"] == near(rings.STEP_SHARE * 5e-11, 1e-12)


@pytest.mark.parametrize("order", [("st0", "st1"), ("st1", "st0")])
def test_fastest_edge_sets_the_step_in_either_order(order):
    figures = {"st0": stage_figures(1e-10, 1e-10, 7e-11, 9e-11), "st1": stage_figures(1e-10, 1e-10, 8e-11, 3e-11)}
    timing = rings.timing_from_stages({name: figures[name] for name in order})
    assert timing["step_s"] == near(rings.STEP_SHARE * 3e-11, 1e-12)


def test_stage_without_a_delay_fails():
    with pytest.raises(RingError):
        rings.timing_from_stages({"st0": stage_figures(0.0, 0.0, 1e-11, 1e-11)})


# SECOND COMPUTATION
@pytest.mark.parametrize("estimate, passed", [(1.0999e-9, True), (1.1001e-9, False), (0.9001e-9, True),
                                              (0.8999e-9, False)])
def test_second_computation_bound(estimate, passed):
    row = dict(ring="r_buf2_m2", corner="tt_025C_1v80", status="measured", period_s=1.0e-9, loop_estimate_s=estimate)
    assert rings.second_computation(row)["passed"] is passed
    assert bool(rings.problems([row])) is not passed


def test_second_computation_is_a_gate_at_one_corner_only():
    row = dict(ring="r_inv4_m2", corner="tt_n40C_0v50", status="measured", period_s=1.0e-9, loop_estimate_s=0.8e-9)
    assert not rings.second_computation(row)["passed"]
    assert rings.problems([row]) == []


def test_second_computation_catches_a_lost_edge():
    # with only the rising delays summed, twice the loop delay would be about half the period
    stages = {"st0": stage_figures(1e-10, 1.2e-10, 1e-11, 1e-11), "st1": stage_figures(2e-10, 1.8e-10, 1e-11, 1e-11)}
    full = rings.loop_estimate(stages)
    row = dict(status="measured", period_s=full, loop_estimate_s=sum(s["rise"] for s in stages.values()))
    assert not rings.second_computation(row)["passed"]


# STOP DOUBLING
class FakeSession:
    """Answers each ring run with the crossings that fit before its stop time."""

    label = "fake ring"

    def __init__(self, period):
        self.period = period
        self.stops = []

    def run(self, template, context, points, where=""):
        for point in points:
            self.stops.append(point.stop)
            values = crossings(self.period, self.period, self.period / 2)
            kept = {key: value for key, value in values.items() if value < point.stop}
            missing = [key for key in values if key not in kept]
            point.values, point.error = (dict(kept, npts=100.0), "") if not missing else \
                ({}, f"measure {', '.join(missing)} failed")
        return points, len(points)


def test_short_run_doubles_its_stop_time():
    session = FakeSession(1e-9)
    figures = rings.ring_period(session, 1.8, dict(stop_s=3e-9, step_s=1e-12, period_s=1e-9), "t", "here")
    assert figures["doublings"] == 2
    assert session.stops == [3e-9, 6e-9, 12e-9]
    assert figures["period_s"] == near(1e-9, 1e-9)


def test_run_still_short_after_three_doublings_fails_by_name():
    session = FakeSession(1e-9)
    with pytest.raises(RingError, match="fake ring here: fewer than 8 periods after 3 doublings"):
        rings.ring_period(session, 1.8, dict(stop_s=1e-9, step_s=1e-12, period_s=1e-9), "t", "here")
    assert len(session.stops) == rings.STOP_DOUBLINGS + 1


def test_failed_transient_is_not_taken_for_a_short_run():
    class Failing(FakeSession):
        def run(self, template, context, points, where=""):
            for point in points:
                point.values, point.error = {}, "transient failed: timestep too small"
            return points, len(points)

    with pytest.raises(PointFailed, match="timestep too small"):
        rings.ring_period(Failing(1e-9), 1.8, dict(stop_s=1e-8, step_s=1e-12, period_s=1e-9), "t", "")


# WORKING RANGE
class LevelSession:
    label = "fake stages"

    def __init__(self, levels):
        self.levels = levels

    def run(self, template, context, points, where=""):
        for point in points:
            point.values, point.error = dict(self.levels[point.params["level"] > 0]), ""
        return points, len(points)


def level_circuit():
    return dict(lead=False, stages=[
        dict(name="st0", cell=ENABLE, output="o0", input_inverted=False, inverting=True),
        dict(name="st1", cell="sky130_fd_sc_hd__buf_2", output="o1", input_inverted=True, inverting=False)])


@pytest.mark.parametrize("share, inside", [(0.0999, True), (0.1001, False)])
def test_stage_output_just_inside_and_past_the_rail_rule(share, inside):
    vdd = 1.0
    # input low: the NAND's output is high, the buffer behind an inverting shaper sees high and drives high
    levels = {False: {"o0": vdd * (1 - share), "o1": vdd}, True: {"o0": 0.0, "o1": 0.0}}
    failed = rings.stage_levels(LevelSession(levels), level_circuit(), vdd, "t")
    assert (not failed) is inside
    if not inside:
        assert "stage 0 (nand2_1)" in failed[0]


def test_stage_at_the_wrong_rail_is_outside():
    levels = {False: {"o0": 1.0, "o1": 0.0}, True: {"o0": 0.0, "o1": 1.0}}
    failed = rings.stage_levels(LevelSession(levels), level_circuit(), 1.0, "t")
    assert len(failed) == 2 and all("stage 1" in line for line in failed)


# CELL NETLISTS AGAINST THE CHARACTERISATION RECORD
def write_record(build, ring, corner, netlists):
    path = Path(build) / "lib" / ring.variant / corner.name / "record.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(dict(cells=[dict(cell=cell, netlist=str(netlist)) for cell, netlist in netlists.items()])))
    return path


def test_deck_netlists_equal_to_the_record(tmp_path):
    ring = RINGS[0]
    corner = corners.parse("tt_025C_1v80")
    netlists = {ENABLE: (tmp_path / "a.spice").resolve(), ring.chain: (tmp_path / "b.spice").resolve()}
    write_record(tmp_path, ring, corner, netlists)
    assert rings.check_record(ring, corner, netlists, tmp_path) == ([], True)


def test_deck_netlist_other_than_the_record_is_named(tmp_path):
    ring = RINGS[0]
    corner = corners.parse("tt_025C_1v80")
    netlists = {ENABLE: (tmp_path / "a.spice").resolve(), ring.chain: (tmp_path / "b.spice").resolve()}
    write_record(tmp_path, ring, corner, {ENABLE: netlists[ENABLE], ring.chain: tmp_path / "plain" / "b.spice"})
    differ, read = rings.check_record(ring, corner, netlists, tmp_path)
    assert read and len(differ) == 1 and ring.chain in differ[0]


def test_no_record_is_said(tmp_path):
    ring = RINGS[0]
    assert rings.check_record(ring, corners.parse("tt_025C_1v80"), {}, tmp_path) == ([], False)


def test_garbled_record_fails(tmp_path):
    ring = RINGS[0]
    corner = corners.parse("tt_025C_1v80")
    path = Path(tmp_path) / "lib" / "rc" / corner.name / "record.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cells": [{"cell": "x"')
    with pytest.raises(RingError, match="unreadable"):
        rings.check_record(ring, corner, {}, tmp_path)


@pytest.mark.parametrize("ring", [ring for ring in RINGS if ring.variant == "rc"][:1] + [RINGS[-1]],
                         ids=lambda ring: ring.name)
def test_ring_takes_the_characterisation_netlists(kit, tmp_path, ring):
    from kurowire.characterize import netlist_for

    build = tmp_path
    (build / "extracted").mkdir()
    for cell in (ENABLE, ring.chain):
        if ring.variant == "rc" or cell == ENABLE:
            (build / "extracted" / f"{cell}.spice").write_text(f".subckt {cell} A X\n.ends\n")
    found = rings.ring_netlists(ring, kit, build)
    assert found == {cell: Path(netlist_for(cell, ring.variant, kit, build)).resolve() for cell in (ENABLE, ring.chain)}


# CIRCUITS
def netlist(tmp_path, cell, ports):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} {' '.join(ports)}\n.ends\n")
    return path


def circuits(tmp_path, ring):
    from kurowire.cells import cell_def

    netlists = {ENABLE: netlist(tmp_path, ENABLE, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]),
                ring.chain: netlist(tmp_path, ring.chain, ["A", "VGND", "VNB", "VPB", "VPWR", cell_def(ring.chain).output])}
    record = dict(strap=dict(farads=1.5e-16))
    return rings.ring_circuit(ring, netlists, record), rings.stage_circuit(ring, netlists, record)


@pytest.mark.parametrize("ring", RINGS, ids=lambda ring: ring.name)
def test_ring_closes_at_the_nand_with_an_odd_number_of_inversions(tmp_path, ring):
    loop, _ = circuits(tmp_path, ring)
    nand = loop["instances"][0]
    assert nand["cell"] == ENABLE and nand["ports"][:2] == ["en", "b"] and nand["ports"][-1] == "y"
    assert loop["wires"][-1]["receiver"] == "b" and loop["wires"][0]["driver"] == "x1"
    assert loop["instances"][1]["ports"][0] == "y"
    assert len(loop["wires"]) == ring.stages
    inversions = 1 + sum(rings.inverting(instance["cell"]) for instance in loop["instances"][1:])
    assert inversions % 2 == 1


@pytest.mark.parametrize("ring", [RINGS[0], RINGS[3], RINGS[-1]], ids=lambda ring: ring.name)
def test_one_stage_benches_follow_the_ring(tmp_path, ring):
    loop, stage = circuits(tmp_path, ring)
    assert len(stage["stages"]) == ring.stages + 1
    by_name = {instance["name"]: instance for instance in stage["instances"]}
    assert by_name["stage0"]["cell"] == ENABLE and by_name["shape0"]["cell"] == ring.chain
    assert by_name["shape1"]["cell"] == ENABLE and by_name[f"load{ring.stages}"]["cell"] == ENABLE
    wires = {wire["name"]: wire["subckt"] for wire in stage["wires"]}
    assert wires["before0"] == f"{ring.name}_s{ring.stages}"
    assert wires[f"after{ring.stages}"] == f"{ring.name}_s{ring.stages}"
    assert all(wires[f"after{k}"] == loop["wires"][k - 1]["subckt"] for k in range(1, ring.stages + 1))
    assert {cap["node"] for cap in stage["caps"]} == {"i1", "o0"}
    assert stage["lead"] == (ring.chain == "kurowire__boost_drv")
    assert "preset" not in stage and "preset" not in loop


def test_cell_port_without_a_connection_fails(tmp_path):
    path = netlist(tmp_path, "sky130_fd_sc_hd__buf_2", ["A", "X", "VPWR", "VGND", "SPARE"])
    with pytest.raises(RingError, match="SPARE"):
        rings.ports(path, "sky130_fd_sc_hd__buf_2", {"A": "a", "X": "x"})


def test_unknown_ring_fails():
    with pytest.raises(RingError, match="no ring named r_nokit"):
        rings.ring_by_name("r_nokit")


def test_unknown_corner_of_a_ring_fails():
    with pytest.raises(RingError, match="tt_025C_0v45"):
        rings.ring_corners(RINGS[0], "build", 1, ["tt_025C_0v45"])


def test_lab_results_carry_the_period_of_measured_rows_only():
    rows = [dict(ring="r_buf2_m2", corner="tt_025C_1v80", status="measured", period_s=4e-9),
            dict(ring="r_buf2_m2", corner="tt_n40C_0v50", status="outside the working range: x", period_s=None)]
    found = rings.lab_results(rows)
    assert found[0]["period_s"] == 4e-9 and found[1]["period_s"] is None


def test_rows_of_an_earlier_run_are_kept_where_this_run_did_not_go(tmp_path):
    path = tmp_path / "rings.json"
    path.write_text(json.dumps([dict(ring="r_buf2_m2", corner="tt_025C_1v80", status="measured"),
                                dict(ring="r_buf2_m2", corner="tt_025C_0v60", status="measured")]))
    kept = rings.keep_earlier(path, [dict(ring="r_buf2_m2", corner="tt_025C_1v80", status="measured")])
    assert [row["corner"] for row in kept] == ["tt_025C_0v60"]
    assert rings.keep_earlier(tmp_path / "none.json", []) == []


def test_garbled_earlier_table_fails(tmp_path):
    path = tmp_path / "rings.json"
    path.write_text('[{"ring": ')
    with pytest.raises(RingError, match="unreadable"):
        rings.keep_earlier(path, [])


def test_negative_slew_fails_by_stage():
    class Session:
        label = "fake stages"

        def run(self, template, context, points, where=""):
            for point in points:
                point.values = {f"st0{key}": 1e-9 for key in ("rise", "fall", "slewrise")}
                point.values.update(st0slewfall=-2e-9, npts=10.0)
                point.error = ""
            return points, len(points)

        run_with_retry = run

    circuit = dict(lead=False, stages=[dict(name="st0")])
    with pytest.raises(RingError, match="stage 0 measured a slew"):
        rings.stage_delays(Session(), circuit, 1.8, "t")


# TABLES AND PLOTS
def timed_row(corner, period, sta):
    parsed = corners.parse(corner)
    return dict(ring="r_buf2_m2", corner=corner, process=parsed.process, vdd=parsed.vdd, temp=parsed.temp,
                status="measured", period_s=period, timed=sta is not None, sta_period_s=sta,
                sta_error=(sta / period - 1) if sta else None, gap="" if sta else "no rc library at " + corner)


def test_ring_table_gives_the_error_of_opensta_against_ngspice():
    text = rings.ring_table([timed_row("tt_025C_1v80", 4.0e-9, 4.4e-9), timed_row("tt_025C_0v60", 1e-5, None)])
    assert "| r_buf2_m2 | tt_025C_1v80 | 4.4 | 4 | +10.00% |" in text
    assert "not timed: no rc library at tt_025C_0v60" in text


def test_lab_results_carry_the_sta_period_of_timed_rows_only():
    found = rings.lab_results([timed_row("tt_025C_1v80", 4.0e-9, 4.4e-9), timed_row("tt_025C_0v60", 1e-5, None)])
    assert found[0]["sta_period_s"] == 4.4e-9 and found[1]["sta_period_s"] is None


def test_plot_draws_one_file_a_ring(tmp_path):
    rows = [timed_row("tt_025C_1v80", 4.0e-9, 4.4e-9), timed_row("tt_025C_1v20", 1.5e-8, None)]
    paths = rings.plot(rows, tmp_path)
    assert [path.name for path in paths] == ["r_buf2_m2.png"] and paths[0].stat().st_size > 1000


# THE RINGS
def test_every_ring_as_the_architecture_gives_it():
    rows = [(ring.name, ring.chain.removeprefix("sky130_fd_sc_hd__"), ring.layer, ring.stage_mm, ring.stages,
             ring.variant) for ring in RINGS]
    assert rows == [
        ("r_buf2_m2", "buf_2", "met2", 1.0, 5, "rc"),
        ("r_buf8_m2", "buf_8", "met2", 1.0, 5, "rc"),
        ("r_clkbuf4_m2", "clkbuf_4", "met2", 1.0, 5, "rc"),
        ("r_inv4_m2", "inv_4", "met2", 1.0, 6, "rc"),
        ("r_buf2_m4", "buf_2", "met4", 1.0, 5, "rc"),
        ("r_buf8_m4", "buf_8", "met4", 1.0, 5, "rc"),
        ("r_clkbuf4_m4", "clkbuf_4", "met4", 1.0, 5, "rc"),
        ("r_inv4_m4", "inv_4", "met4", 1.0, 6, "rc"),
        ("r_buf8_m4_10mm", "buf_8", "met4", 10.0, 8, "rc"),
        ("r_boost_m4_10mm", "kurowire__boost_drv", "met4", 10.0, 8, "boost"),
    ]
