import re
import shutil

import pytest

from kurowire import corners, ring_sta
from kurowire.rcnet import Network
from kurowire.ring_sta import RingStaError
from kurowire.structures import ENABLE, RINGS

RINGS_BY_NAME = {ring.name: ring for ring in RINGS}
BUFFER_RING = RINGS_BY_NAME["r_buf2_m2"]
INVERTER_RING = RINGS_BY_NAME["r_inv4_m2"]
BUFFER = BUFFER_RING.chain
LIBERTY = ring_sta.ROOT / "lib" / "rc" / "tt_025C_1v80" / "kurowire_rc__tt_025C_1v80.lib"
CORNER = corners.parse("tt_025C_1v80")
STRAP_FARADS = 2e-15


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def stage_wire(name, ohms=900.0, farads=78e-15, sections=3):
    """About 1 mm of met2 as a ladder of equal sections, half a section's capacitance at each end."""
    nodes = ["d"] + [f"m{k}" for k in range(1, sections)] + ["s"]
    resistors = [(nodes[k], nodes[k + 1], ohms / sections, "met2") for k in range(sections)]
    share = farads / sections
    capacitance = {node: share for node in nodes[1:-1]}
    capacitance.update(d=share / 2, s=share / 2)
    return Network(name, "d", "s", resistors, capacitance)


def stage_wires(ring):
    return [stage_wire(f"w{k}") for k in range(1, ring.stages + 1)]


# CUT NETLIST
def instances(verilog):
    """{instance: (cell, {pin: net})} of a flat Verilog module."""
    found = {}
    for match in re.finditer(r"^\s*(\S+) (\w+) \((.*)\);$", verilog, re.MULTILINE):
        cell, name, pins = match.groups()
        if cell == "module":
            continue
        found[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", pins)))
    return found


@pytest.mark.parametrize("ring", [BUFFER_RING, INVERTER_RING], ids=lambda ring: ring.name)
def test_cut_verilog_opens_the_loop_at_the_nand(tmp_path, ring):
    verilog = ring_sta.write_cut_verilog(tmp_path / "cut.v", ring).read_text()
    output = "X" if ring.chain == BUFFER else "Y"
    found = instances(verilog)
    assert f"module {ring.name} (en, loop_in, loop_out);" in verilog
    assert "  input loop_in;" in verilog and "  output loop_out;" in verilog
    assert found["nand"] == (ENABLE, {"A": "en", "B": "loop_in", "Y": "y"})
    assert found[f"c{ring.stages}"][1][output] == "loop_out"

    # each stage takes the net the one before drives
    driven = [found[f"c{k}"][1][output] for k in range(1, ring.stages + 1)]
    assert driven == [f"s{k}" for k in range(1, ring.stages)] + ["loop_out"]
    assert [found[f"c{k}"][1]["A"] for k in range(1, ring.stages + 1)] == ["y"] + driven[:-1]
    assert len(found) == ring.stages + 1
    assert all(cell == ring.chain for name, (cell, _) in found.items() if name != "nand")


def spef_nets(text):
    """{net: lines} of each *D_NET block."""
    found = {}
    for block in text.split("*D_NET ")[1:]:
        lines = block.split("*END")[0].splitlines()
        found[lines[0].split()[0]] = lines
    return found


def test_cut_spef_names_every_net_of_the_cut_netlist(tmp_path):
    ring = BUFFER_RING
    verilog = ring_sta.write_cut_verilog(tmp_path / "cut.v", ring).read_text()
    text = ring_sta.write_cut_spef(tmp_path / "cut.spef", ring, stage_wires(ring), STRAP_FARADS).read_text()
    nets = spef_nets(text)
    stage_nets = [pins["X"] for name, (_, pins) in instances(verilog).items() if name != "nand"]
    assert sorted(nets) == sorted(["y"] + stage_nets)
    assert all(nets[name][0] == f"{name} 78" for name in stage_nets)

    # stage wires from each output to the next input
    assert "*I c1:X O" in nets["s1"] and "*I c2:A I" in nets["s1"]
    assert "*I c5:X O" in nets["loop_out"] and "*P loop_out O" in nets["loop_out"]
    assert not any(line.startswith("*I loop_out") for line in text.splitlines())

    # strap
    assert nets["y"][0] == "y 2"
    assert nets["y"][nets["y"].index("*CAP") + 1] == "1 nand:Y 2"
    resistors = nets["y"][nets["y"].index("*RES") + 1:]
    assert [line.split()[1:3] for line in resistors] == [["nand:Y", "c1:A"]]

    ports = text.split("*PORTS\n", 1)[1].split("\n\n", 1)[0].splitlines()
    assert sorted(ports) == ["en I", "loop_in I", "loop_out O"]


def test_cut_spef_with_a_wrong_count_of_wires_fails(tmp_path):
    with pytest.raises(RingStaError, match="4 stage wires for 5 stages"):
        ring_sta.write_cut_spef(tmp_path / "cut.spef", BUFFER_RING, stage_wires(BUFFER_RING)[:-1], STRAP_FARADS)


# OPENSTA ON THE CUT RING
def cut_ring(folder):
    ring = BUFFER_RING
    verilog = ring_sta.write_cut_verilog(folder / "cut.v", ring)
    spef = ring_sta.write_cut_spef(folder / "cut.spef", ring, stage_wires(ring), STRAP_FARADS)
    return ring, verilog, spef


@pytest.mark.sta
def test_opensta_reads_the_cut_ring_with_every_driver_annotated(tmp_path):
    ring, verilog, spef = cut_ring(tmp_path)
    load = ring_sta.pin_capacitance(LIBERTY, ENABLE, "B")
    timed = ring_sta.time_ring(ring, LIBERTY, verilog, spef, tmp_path / "sta", load, 0.3)
    assert 1 <= timed["passes"] <= ring_sta.PASSES
    assert timed["rise"] > 0 and timed["fall"] > 0
    assert timed["period"] == near(timed["rise"] + timed["fall"], 1e-12)
    assert ring_sta.unannotated(timed["text"]) == []

    # the first pass on the 5-pi form of the extracted wires, in ring_sta_paths.log, gave 1.822037 ns rising
    # and 2.553176 ns falling
    assert timed["rise"] == near(1.822037e-9, 0.05)
    assert timed["fall"] == near(2.553176e-9, 0.05)


def drop_loop_net(text):
    return re.sub(r"\*D_NET loop_out .*?\*END\n", "", text, flags=re.DOTALL)


def uncut_loop_net(text):
    """The loop net as the closed ring names it: s5, ending at the NAND's B pin."""
    head, block = text.split("*D_NET loop_out ")
    block = block.replace("*P loop_out O", "*I nand:B I").replace("loop_out:", "s5:").replace("loop_out", "nand:B")
    return head + "*D_NET s5 " + block


@pytest.mark.sta
@pytest.mark.parametrize("change, message", [(drop_loop_net, "leaves c5/X unannotated"),
                                             (uncut_loop_net, "Warning .* net s5 not found")], ids=["dropped", "uncut"])
def test_spef_without_the_loop_net_fails(tmp_path, change, message):
    ring, verilog, spef = cut_ring(tmp_path)
    spef.write_text(change(spef.read_text()))
    load = ring_sta.pin_capacitance(LIBERTY, ENABLE, "B")
    with pytest.raises(RingStaError, match=message):
        ring_sta.time_ring(ring, LIBERTY, verilog, spef, tmp_path / "sta", load, 0.3)


# PATH REPORT
def test_path_delays_from_the_committed_log(cases):
    paths = ring_sta.parse_paths((cases / "ring_sta_paths.log").read_text())
    # loop_in at 0.000000 ns on both edges; loop_out at 1.822037 ns after a rising launch, 2.553176 ns after a
    # falling one
    assert paths["rise"]["delay"] == pytest.approx(1.822037 - 0.0, abs=1e-9)
    assert paths["fall"]["delay"] == pytest.approx(2.553176 - 0.0, abs=1e-9)
    assert paths["rise"]["end_slew"] == pytest.approx(0.202134, abs=1e-9)
    assert paths["fall"]["end_slew"] == pytest.approx(0.440466, abs=1e-9)

    # buffers do not invert, so the NAND alone turns each edge over
    assert paths["rise"]["end_edge"] == "fall"
    assert paths["fall"]["end_edge"] == "rise"


def test_path_delay_counts_from_the_arrival_at_the_cut(cases):
    text = (cases / "ring_sta_paths.log").read_text()
    text = text.replace("0.002441    0.325336    0.000000    0.000000 ^ loop_in",
                        "0.002441    0.325336    0.000000    0.100000 ^ loop_in")
    assert ring_sta.parse_paths(text)["rise"]["delay"] == pytest.approx(1.822037 - 0.1, abs=1e-9)


def test_log_without_loop_out_or_an_edge_fails(cases):
    text = (cases / "ring_sta_paths.log").read_text()
    without = "\n".join(line for line in text.splitlines() if "loop_out (out)" not in line)
    with pytest.raises(RingStaError, match="no arrival at loop_in or loop_out"):
        ring_sta.parse_paths(without)
    with pytest.raises(RingStaError, match=r"path reports for \['rise'\] only"):
        ring_sta.parse_paths(text.split("kurowire edge fall")[0])


# SETTLING THE CUT TRANSITION
def path_block(edge, end_edge, end_time, end_slew):
    sense = {"rise": "^", "fall": "v"}
    return [f"kurowire edge {edge}",
            f"   0.002441    0.300000    0.000000    0.000000 {sense[edge]} loop_in (in)",
            f"               {end_slew:.6f}    0.036005    {end_time:.6f} {sense[end_edge]} loop_out (out)",
            f"                                       {end_time:.6f}   data arrival time", ""]


def canned_report(rise_slew, fall_slew, rise_end="fall", fall_end="rise"):
    """A pass whose rising launch reaches loop_out with rise_slew and whose falling launch with fall_slew."""
    lines = ["Found 2 unannotated drivers.", " en", " loop_in", "Found 0 partially unannotated drivers."]
    lines += path_block("rise", rise_end, 1.8, rise_slew) + path_block("fall", fall_end, 2.5, fall_slew)
    return "\n".join(lines)


class FakeSta:
    """Stands in for run_sta; answer(settings) gives the loop_out slews of the rising and falling launch."""

    def __init__(self, answer, **edges):
        self.answer = answer
        self.edges = edges
        self.passes = []

    def __call__(self, folder, name, settings):
        self.passes.append(dict(settings))
        return canned_report(*self.answer(settings), **self.edges)


def time_fake(monkeypatch, tmp_path, fake, start):
    monkeypatch.setattr(ring_sta, "run_sta", fake)
    return ring_sta.time_ring(BUFFER_RING, LIBERTY, tmp_path / "cut.v", tmp_path / "cut.spef", tmp_path, 0.0024,
                              start)


@pytest.mark.parametrize("moved, passes", [(0.0099, 1), (0.0101, 2)])
def test_transition_settles_under_one_percent(monkeypatch, tmp_path, moved, passes):
    # the rising launch returns falling, so its slew sets the next pass's falling transition
    fake = FakeSta(lambda settings: (0.2 * (1 + moved), 0.2 * (1 - moved)))
    timed = time_fake(monkeypatch, tmp_path, fake, 0.2)
    assert timed["passes"] == passes
    assert timed["rise"] == near(1.8e-9, 1e-9) and timed["fall"] == near(2.5e-9, 1e-9)
    assert timed["period"] == near(4.3e-9, 1e-9)
    if passes == 2:
        assert fake.passes[1]["fall_transition"] == near(0.2 * (1 + moved), 1e-6)
        assert fake.passes[1]["rise_transition"] == near(0.2 * (1 - moved), 1e-6)


def test_transition_feeds_the_opposite_launch_edge(monkeypatch, tmp_path):
    fake = FakeSta(lambda settings: (0.15, 0.45))
    time_fake(monkeypatch, tmp_path, fake, 0.3)
    assert len(fake.passes) == 2
    assert fake.passes[1]["fall_transition"] == near(0.15, 1e-9)
    assert fake.passes[1]["rise_transition"] == near(0.45, 1e-9)


def test_transition_still_moving_fails_after_every_pass(monkeypatch, tmp_path):
    fake = FakeSta(lambda settings: (1.1 * settings["fall_transition"], 1.1 * settings["rise_transition"]))
    with pytest.raises(RingStaError, match=f"r_buf2_m2: .* after {ring_sta.PASSES} passes"):
        time_fake(monkeypatch, tmp_path, fake, 0.2)
    assert len(fake.passes) == ring_sta.PASSES


def test_both_launches_on_the_same_end_edge_fail(monkeypatch, tmp_path):
    fake = FakeSta(lambda settings: (0.2, 0.2), fall_end="fall")
    with pytest.raises(RingStaError, match="same edge"):
        time_fake(monkeypatch, tmp_path, fake, 0.2)


# INDEX RANGE
# (slew low, slew high, load low, load high); the NAND's two arcs differ so that a swap shows
RANGES = {(ENABLE, "A"): (0.02, 2.0, 0.0001, 0.002), (ENABLE, "B"): (0.02, 2.0, 0.0001, 0.01),
          (BUFFER, "A"): (0.02, 5.0, 0.001, 0.5)}
CELLS_OF = {"nand": ENABLE, "c1": BUFFER}


def pin(name, slew, cap=None):
    return dict(pin=name, cap=cap, slew=slew, time=0.0, edge="rise")


def one_path(*pins):
    return {"rise": dict(pins=[pin("loop_in", 0.3, 0.0024), *pins, pin("loop_out", 0.2)])}


@pytest.mark.parametrize("slew, outside", [(5.001, True), (4.999, False)])
def test_slew_past_the_top_of_its_index(slew, outside):
    found = ring_sta.outside_range(one_path(pin("c1/A", slew)), RANGES, CELLS_OF)
    assert bool(found) == outside
    if outside:
        assert found[0].startswith("c1/A slew 5.001 ns on the rise path")


@pytest.mark.parametrize("cap, outside", [(0.5001, True), (0.4999, False)])
def test_load_past_the_top_of_its_index(cap, outside):
    found = ring_sta.outside_range(one_path(pin("c1/A", 0.1), pin("c1/X", 0.2, cap)), RANGES, CELLS_OF)
    assert bool(found) == outside
    if outside:
        assert found[0].startswith("c1/X load 0.5001 pF")


@pytest.mark.parametrize("related, outside", [("B", False), ("A", True)])
def test_arc_follows_the_input_pin_before_it(related, outside):
    path = one_path(pin(f"nand/{related}", 0.3), pin("nand/Y", 0.1, 0.005))
    assert bool(ring_sta.outside_range(path, RANGES, CELLS_OF)) == outside


def test_pin_without_a_table_fails():
    with pytest.raises(RingStaError, match="no delay table of sky130_fd_sc_hd__buf_2 from pin A"):
        ring_sta.outside_range(one_path(pin("c1/A", 0.1)), {key: RANGES[key] for key in RANGES if key[0] != BUFFER},
                               CELLS_OF)


def test_table_ranges_from_the_committed_liberty():
    ranges = ring_sta.table_ranges(LIBERTY, {ENABLE, BUFFER})
    assert ranges[(BUFFER, "A")] == (0.02, 5.0, 0.001, 0.5)
    assert {(ENABLE, "A"), (ENABLE, "B")} <= set(ranges)
    with pytest.raises(RingStaError, match="holds no sky130_fd_sc_hd__inv_1"):
        ring_sta.table_ranges(LIBERTY, {BUFFER, "sky130_fd_sc_hd__inv_1"})


# SDF AND REPORT_DCALC
def test_iopath_of_c1_from_the_committed_sdf(cases):
    text = (cases / "ring_sta.sdf").read_text()
    # (IOPATH A X (0.359773::0.370973) (0.245247::0.267480)): the max of each triple
    assert ring_sta.sdf_iopath(text, "c1") == dict(rise=pytest.approx(0.370973, abs=1e-9),
                                                   fall=pytest.approx(0.267480, abs=1e-9))
    assert ring_sta.sdf_iopath(text, "c2") == dict(rise=pytest.approx(0.454461, abs=1e-9),
                                                   fall=pytest.approx(0.323779, abs=1e-9))


def test_sdf_without_the_instance_fails(cases):
    text = (cases / "ring_sta.sdf").read_text()
    with pytest.raises(RingStaError, match="no cell for instance c1"):
        ring_sta.sdf_iopath(text.replace("(INSTANCE c1)", "(INSTANCE c9)"), "c1")


def test_dcalc_delays_from_the_committed_log(cases):
    found = ring_sta.dcalc_delays((cases / "ring_sta_dcalc.log").read_text())
    assert found == dict(rise=pytest.approx(0.370973, abs=1e-9), fall=pytest.approx(0.267480, abs=1e-9))


def test_dcalc_log_without_the_marker_or_an_edge_fails(cases):
    text = (cases / "ring_sta_dcalc.log").read_text()
    with pytest.raises(RingStaError, match="no report_dcalc"):
        ring_sta.dcalc_delays(text.replace("kurowire dcalc", ""))
    with pytest.raises(RingStaError, match=r"delays for \['rise'\] only"):
        ring_sta.dcalc_delays(text.split("A v -> X v")[0])


def swap_edges(text):
    return text.replace("A ^ -> X ^", "A swap").replace("A v -> X v", "A ^ -> X ^").replace("A swap", "A v -> X v")


@pytest.mark.sta
@pytest.mark.parametrize("change, differs", [(str, False), (swap_edges, True)], ids=["as written", "swapped"])
def test_sdf_check_against_report_dcalc(cases, tmp_path, monkeypatch, change, differs):
    # a stand-in writes the SDF; OpenSTA itself reads it back
    real_run_sta = ring_sta.run_sta

    def write_sdf(folder, name, settings, script=ring_sta.SCRIPT):
        if script == ring_sta.READ_SCRIPT:
            return real_run_sta(folder, name, settings, script)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(cases / "ring_sta.sdf", settings["sdf"])
        return change((cases / "ring_sta_dcalc.log").read_text())

    monkeypatch.setattr(ring_sta, "run_sta", write_sdf)
    verilog = ring_sta.write_cut_verilog(tmp_path / "cut.v", BUFFER_RING)
    timed = dict(settings=dict(liberty=LIBERTY, verilog=verilog.resolve(), top=BUFFER_RING.name))
    if differs:
        with pytest.raises(RingStaError, match="c1's IOPATH differs from report_dcalc: rise 0.370973 against 0.267480"):
            ring_sta.sdf_check(BUFFER_RING, timed, tmp_path / "sta")
    else:
        found = ring_sta.sdf_check(BUFFER_RING, timed, tmp_path / "sta")
        assert found["iopath"] == found["dcalc"]


# GAPS
ALL_FORMS = {("npi5", "met2"), ("npi5", "met4")}
TABLES = {ENABLE: {(related, edge) for related in "AB" for edge in ("rise", "fall")},
          BUFFER: {("A", "rise"), ("A", "fall")}}


def holding(*cells):
    return {cell: TABLES[cell] for cell in cells}


@pytest.mark.parametrize("cells, forms, reason, key", [
    (None, ALL_FORMS, "no rc library at tt_025C_1v80", "chains:liberty:tt_025C_1v80/present"),
    (holding(BUFFER), ALL_FORMS, f"{ENABLE} is not in the rc library at tt_025C_1v80",
     f"chains:liberty:{ENABLE}/tt_025C_1v80/present"),
    (holding(ENABLE), ALL_FORMS, f"{BUFFER} is not in the rc library at tt_025C_1v80",
     f"chains:liberty:{BUFFER}/tt_025C_1v80/present"),
    (holding(ENABLE, BUFFER), {("npi5", "met4"), ("two_moment", "met2")}, "the 5-pi form is not written on met2",
     "reduce:npi5/met2"),
], ids=["no library", "nand missing", "buffer missing", "form not written"])
def test_timing_gap(cells, forms, reason, key):
    assert ring_sta.timing_gap(BUFFER_RING, CORNER, cells, forms) == (reason, key)


def test_no_gap_when_everything_is_present():
    assert ring_sta.timing_gap(BUFFER_RING, CORNER, holding(ENABLE, BUFFER), ALL_FORMS) is None


@pytest.mark.parametrize("rows, stands", [
    ({f"chains:liberty:{BUFFER}/tt_025C_1v80/present": "reason"}, True),
    ({"chains:liberty:tt_025C_1v80/present": "reason"}, True),
    ({f"chains:liberty:{ENABLE}/tt_025C_1v80/present": "reason"}, False),
    ({f"chains:liberty:{BUFFER}/tt_025C_0v60/present": "reason", "chains:liberty:tt_025C_0v60/present": "reason"},
     False),
    ({}, False),
], ids=["own row", "corner row", "other cell", "other corner", "none"])
def test_gap_explained(rows, stands):
    gap = ring_sta.timing_gap(BUFFER_RING, CORNER, holding(ENABLE), ALL_FORMS)
    assert ring_sta.explained(gap, rows, CORNER, "chains") == stands


def fake_build(tmp_path, cases):
    build = tmp_path / "build"
    (build / "reduce").mkdir(parents=True)
    (build / "reduce" / "forms.csv").write_text("form,layer,written\nnpi5,met2,True\nnpi5,met4,True\n")
    liberty = build / "lib" / "rc" / "tt_025C_1v80" / "kurowire_rc__tt_025C_1v80.lib"
    liberty.parent.mkdir(parents=True)
    # holds nand2_1 and inv_4, not buf_2
    shutil.copy(cases / "nand_inv_rc.lib", liberty)
    return build


MISSING = f"chains:liberty:{BUFFER}/tt_025C_1v80/present"


@pytest.mark.parametrize("pending, key, reason, problem", [
    ({}, MISSING, f"{BUFFER} is not in the rc library at tt_025C_1v80", True),
    ({MISSING: "reason"}, MISSING, f"{BUFFER} is left out of the rc library at tt_025C_1v80", False),
    ({"chains:liberty:tt_025C_1v80/present": "reason"}, "chains:liberty:tt_025C_1v80/present",
     "the rc library at tt_025C_1v80 is left out of the release", False),
    ({f"chains:liberty:{ENABLE}/tt_025C_1v80/present": "reason"}, f"chains:liberty:{ENABLE}/tt_025C_1v80/present",
     f"{ENABLE} is left out of the rc library at tt_025C_1v80", False),
    ({"chains:liberty:sky130_fd_sc_hd__inv_4/tt_025C_1v80/present": "reason"}, MISSING,
     f"{BUFFER} is not in the rc library at tt_025C_1v80", True),
], ids=["no row", "own row", "corner row", "the other cell listed", "an unrelated cell listed"])
def test_time_all_carries_the_gap(tmp_path, cases, pending, key, reason, problem):
    build = fake_build(tmp_path, cases)
    rows = [dict(ring="r_buf2_m2", corner="tt_025C_1v80", status="measured", period_s=4.4e-9),
            dict(ring="r_buf2_m2", corner="tt_025C_0v60", status="no library")]
    problems = ring_sta.time_all(build, rows, pending, jobs=1)
    assert rows[0]["timed"] is False
    assert rows[0]["gap"] == reason
    assert rows[0]["gap_key"] == key
    assert rows[0]["period_s"] == 4.4e-9
    assert "timed" not in rows[1]
    if problem:
        assert len(problems) == 1 and key in problems[0]
    else:
        assert problems == []


# PIN CAPACITANCE
def test_pin_capacitance_from_the_committed_liberty():
    assert ring_sta.pin_capacitance(LIBERTY, ENABLE, "B") == near(0.002425605556, 1e-9)
    assert ring_sta.pin_capacitance(LIBERTY, BUFFER, "A") == near(0.001894577778, 1e-9)


def test_missing_pin_capacitance_fails():
    with pytest.raises(RingStaError, match="no pin C of"):
        ring_sta.pin_capacitance(LIBERTY, ENABLE, "C")
    with pytest.raises(RingStaError, match="no pin A of sky130_fd_sc_hd__inv_1"):
        ring_sta.pin_capacitance(LIBERTY, "sky130_fd_sc_hd__inv_1", "A")


def test_an_edge_left_out_of_a_cell_is_a_gap_with_its_own_row():
    ring, corner = RINGS[0], corners.parse("tt_025C_1v80")
    cells = {ENABLE: {("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}, ring.chain: {("A", "rise")}}
    gap = ring_sta.timing_gap(ring, corner, cells, {("npi5", ring.layer)})
    assert gap[1] == f"characterize:{ring.chain}/tt_025C_1v80/A-X/fall"
    assert ring_sta.explained(gap, {gap[1]: "left out"}, corner, "chains")
    assert ring_sta.explained(gap, {"chains:liberty:tt_025C_1v80/present": "x"}, corner, "chains")
    assert not ring_sta.explained(gap, {}, corner, "chains")


def test_nand_takes_its_b_input_arc():
    ring, corner = RINGS[0], corners.parse("tt_025C_1v80")
    cells = {ENABLE: {("A", "rise"), ("A", "fall"), ("B", "rise")}, ring.chain: {("A", "rise"), ("A", "fall")}}
    assert ring_sta.timing_gap(ring, corner, cells, {("npi5", ring.layer)})[1] == \
        f"characterize:{ENABLE}/tt_025C_1v80/B-Y/fall"


def test_a_form_gap_is_not_explained_by_the_corner_row():
    ring, corner = RINGS[0], corners.parse("tt_025C_1v80")
    cells = {ENABLE: {("B", "rise"), ("B", "fall")}, ring.chain: {("A", "rise"), ("A", "fall")}}
    gap = ring_sta.timing_gap(ring, corner, cells, set())
    assert gap[1] == f"reduce:npi5/{ring.layer}"
    assert not ring_sta.explained(gap, {"chains:liberty:tt_025C_1v80/present": "x"}, corner, "chains")


@pytest.mark.parametrize("key", ["chains:liberty:tt_025C_1v80/present",
                                 "chains:liberty:sky130_fd_sc_hd__buf_2/tt_025C_1v80/present"])
def test_a_library_or_cell_on_the_pending_list_is_not_timed(key):
    ring, corner = RINGS[0], corners.parse("tt_025C_1v80")
    cells = {ENABLE: {("B", "rise"), ("B", "fall")}, ring.chain: {("A", "rise"), ("A", "fall")}}
    assert ring_sta.timing_gap(ring, corner, cells, {("npi5", ring.layer)}) is None
    gap = ring_sta.timing_gap(ring, corner, cells, {("npi5", ring.layer)}, listed={key: "left out"})
    assert gap[1] == key and ring_sta.explained(gap, {key: "left out"}, corner, "chains")
