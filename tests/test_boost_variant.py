import json
import re
import shutil
from pathlib import Path

import pytest

from kurowire import bounds, characterize, cli, corners, grid, liberty, owncells, spice
from kurowire.cells import CELLS, OWN_CELLS, VARIANT_CELLS, ArcDef, cell_def
from kurowire.characterize import CharacterisationError, Job, SwitchedPoint
from kurowire.kit import subckt_ports
from kurowire.liberty import Table
from kurowire.spice import Point, PointFailed
from kurowire.structures import Edge, edges

ROOT = Path(__file__).resolve().parent.parent
BOOST = "kurowire__boost_drv"
CONV = "kurowire__conv_drv"
NAND = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_4"
CORNER = corners.parse("tt_025C_0v40")
VDD = 0.4
BOUNDS = (500e-9, 50e-6, 1e-15, 2e-12)   # boost_drv at tt_025C_0v40


# pytest.approx also allows 1e-12 absolute, which would pass any femtofarad, femtojoule or picowatt
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def header(kit):
    return liberty.read_header(kit.shipped_liberty("tt_025C_1v80"))


def wave(commands, source="vin_a"):
    """Times and levels of the last PWL that the commands give a source."""
    found = re.findall(rf"alter @{source}\[pwl\]=\[ (.*?) \]", commands)
    values = [float(word) for word in found[-1].split()]
    return values[0::2], values[1::2]


def measure_option(commands, name, option):
    line = next(line for line in commands.splitlines() if f"kw_{name}__" in line and line.startswith("meas"))
    return [float(value) for value in re.findall(rf"\b{option}=(\S+)", line)]


# CELLS
def test_own_cells_are_buffers_beside_the_five_kit_cells():
    for cell in (BOOST, CONV):
        definition = cell_def(cell)
        assert (definition.inputs, definition.output, definition.function) == (("A",), "X", "A")
        assert definition.arcs == (ArcDef("A", "positive_unate"),)
    assert len(CELLS) == 5 and not set(OWN_CELLS) & set(CELLS)
    assert VARIANT_CELLS["boost"] == (BOOST, CONV, NAND, INV)


def test_unknown_own_cell_fails_by_name():
    with pytest.raises(KeyError, match="kurowire__boost_4"):
        cell_def("kurowire__boost_4")


# CORNERS
WINDOW = [("tt_000C_0v38", 0.38, 0.0), ("tt_000C_0v40", 0.40, 0.0), ("tt_000C_0v42", 0.42, 0.0),
          ("tt_025C_0v38", 0.38, 25.0), ("tt_025C_0v40", 0.40, 25.0), ("tt_025C_0v42", 0.42, 25.0),
          ("tt_040C_0v38", 0.38, 40.0), ("tt_040C_0v40", 0.40, 40.0), ("tt_040C_0v42", 0.42, 40.0)]


@pytest.mark.parametrize("name, vdd, temp", WINDOW)
def test_boost_variant_has_each_window_corner(name, vdd, temp):
    found = {corner.name: corner for corner in corners.variant_corners("boost")}
    assert found[name].process == "tt"
    assert found[name].vdd == near(vdd, 1e-12)
    assert found[name].temp == temp


def test_boost_variant_has_the_nine_window_corners_only():
    assert [corner.name for corner in corners.variant_corners("boost")] == [name for name, _, _ in WINDOW]


def test_boost_sample_corner_is_a_window_corner():
    assert set(corners.SAMPLE_BOOST) <= set(corners.variant_corners("boost"))


# NETLISTS
def extracted(build, *cells):
    folder = build / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} A B VGND VNB VPB VPWR Y\n.ends\n")
    return folder


def test_boost_takes_own_netlists_and_extracted_kit_netlists(kit, tmp_path):
    folder = extracted(tmp_path, NAND)
    assert characterize.netlist_for(BOOST, "boost", kit, tmp_path) == owncells.netlist_path(BOOST)
    assert characterize.netlist_for(CONV, "boost", kit, tmp_path) == owncells.netlist_path(CONV)
    assert characterize.netlist_for(NAND, "boost", kit, tmp_path) == folder / f"{NAND}.spice"


def test_missing_own_netlist_fails_by_name(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(owncells, "netlist_path", lambda cell: tmp_path / f"{cell}.sp")
    with pytest.raises(CharacterisationError, match=rf"{tmp_path / BOOST}\.sp, the netlist of {BOOST}, is missing"):
        characterize.netlist_for(BOOST, "boost", kit, tmp_path)


def test_boost_kit_cell_without_extraction_fails(kit, tmp_path):
    with pytest.raises(CharacterisationError, match=f"{NAND}.spice is missing; run kurowire extract"):
        characterize.netlist_for(NAND, "boost", kit, tmp_path)


@pytest.mark.parametrize("variant", ["rc", "plain"])
def test_own_cell_outside_boost_fails_by_name(kit, tmp_path, variant):
    with pytest.raises(CharacterisationError, match=f"{CONV} is one of kurowire's own cells, characterised in "
                                                    f"variant boost only, not {variant}"):
        characterize.netlist_for(CONV, variant, kit, tmp_path)


def test_extraction_passes_own_cells_over(tools, tmp_path):
    # the stand-in for signoff extract fails on a cell that the kit does not have
    folder = characterize.extract([BOOST, NAND], cli.SAMPLE_CONFIG, tmp_path / "build")
    assert sorted(path.name for path in folder.iterdir()) == sorted(f"{cell}.spice" for cell in CELLS)


# AREA
@pytest.mark.parametrize("cell, key", [(BOOST, "boost_um2"), (CONV, "conv_um2")])
def test_own_area_comes_from_the_design_table(cell, key):
    assert characterize.own_area(cell) == owncells.areas(owncells.read_table())[key]


def constant(value):
    return Table([1e-9, 2e-9], [1e-15, 2e-15], [[value, value], [value, value]])


def accepted_arc(job, pin, edge, bounds):
    return dict(slews=[1e-9, 2e-9], loads=[1e-15, 2e-15], results={(1e-9, 1e-15): dict(delay=1e-9, slew=1e-9)},
                converged=True, worst_midpoint=0.001, midpoints={},
                worst_bound_ratio=0.1, accepted=True, delay=constant(1e-9), transition=constant(1e-9),
                charge=constant(-1e-15), stop=constant(5e-9), tswitch=constant(1e-9))


@pytest.mark.parametrize("cell, key", [(BOOST, "boost_um2"), (CONV, "conv_um2")])
def test_characterised_own_cell_takes_the_design_table_area(cell, key, monkeypatch, header):
    monkeypatch.setattr(characterize, "held_leakage", lambda job, bounds, wait: [("!A", 1e-9), ("A", 2e-9)])
    monkeypatch.setattr(characterize, "pin_capacitance", lambda job, pin, bounds: liberty.InputPin(pin, 1e-15, 1e-15))
    monkeypatch.setattr(characterize, "characterise_arc", accepted_arc)
    job = Job(cell, "boost", CORNER, owncells.netlist_path(cell), None, header, None)

    model, record = characterize.characterise_cell(job, BOUNDS)
    assert record["failures"] == []
    assert model.area == owncells.areas(owncells.read_table())[key]
    assert record["netlist"] == str(owncells.netlist_path(cell))


def test_own_cell_switches_first_ten_times_faster_than_its_index(monkeypatch, header):
    seen = []

    def recording_arc(job, pin, edge, bounds):
        seen.append(job.first_slew)
        return accepted_arc(job, pin, edge, bounds)

    monkeypatch.setattr(characterize, "held_leakage", lambda job, bounds, wait: [("!A", 1e-9), ("A", 2e-9)])
    monkeypatch.setattr(characterize, "pin_capacitance", lambda job, pin, bounds: liberty.InputPin(pin, 1e-15, 1e-15))
    monkeypatch.setattr(characterize, "characterise_arc", recording_arc)
    job = Job(BOOST, "boost", CORNER, owncells.netlist_path(BOOST), None, header, None)
    characterize.characterise_cell(job, BOUNDS)
    assert seen == [near(0.1 * BOUNDS[0], 1e-15)] * 2


def test_own_cell_with_a_failed_arc_has_no_held_states(monkeypatch, header):
    def one_edge(job, pin, edge, bounds):
        if edge == "fall":
            raise PointFailed("no output edge")
        return accepted_arc(job, pin, edge, bounds)

    held = []
    monkeypatch.setattr(characterize, "held_leakage", lambda job, bounds, wait: held.append(wait) or [])
    monkeypatch.setattr(characterize, "pin_capacitance", lambda job, pin, bounds: liberty.InputPin(pin, 1e-15, 1e-15))
    monkeypatch.setattr(characterize, "characterise_arc", one_edge)
    job = Job(BOOST, "boost", CORNER, owncells.netlist_path(BOOST), None, header, None)
    model, record = characterize.characterise_cell(job, BOUNDS)
    assert model is None and held == []
    assert record["failures"] == ["A fall: no output edge",
                                  "leakage: not every arc was measured, so the held states have no wait"]


# BENCH
def test_own_bench_holds_the_dynamic_nodes_at_power_up(kit):
    deck = spice.render("bench.sp.j2", characterize.bench_context(
        BOOST, "boost", owncells.netlist_path(BOOST), kit, "tt", 25.0), [])
    assert "VPRESET preset 0 pwl(0 1 1 1)\n" in deck
    assert "SPRESET_boost_n vpwr xdut.boost_n preset 0 kw_preset\n" in deck
    assert "SPRESET_boost_p 0 xdut.boost_p preset 0 kw_preset\n" in deck
    assert deck.index("XDUT ") < deck.index("SPRESET_") < deck.index(".end\n")
    assert ".option method=gear\n" in deck


def test_conventional_driver_has_no_preset(kit):
    deck = spice.render("bench.sp.j2", characterize.bench_context(
        CONV, "boost", owncells.netlist_path(CONV), kit, "tt", 25.0), [])
    assert "preset" not in deck.lower()
    assert ".option method=gear\n" in deck


def test_unknown_power_up_level_fails(monkeypatch):
    monkeypatch.setattr(owncells, "PRESET", {"boost_n": "vcc", "boost_p": "0"})
    with pytest.raises(CharacterisationError, match="power-up level 'vcc' of boost_n"):
        characterize.presets(BOOST)


def kit_renders(kit, header):
    """The kit cells' bench and commands, with the machine's paths left out."""
    parts = []
    for cell in ("sky130_fd_sc_hd__buf_2", NAND):
        context = characterize.bench_context(cell, "rc", kit.cell_spice, kit, "tt", 25.0)
        parts.append(spice.render("bench.sp.j2", dict(context, model_lib="MODELS", includes=["NETLIST"]), []))
        job = Job(cell, "rc", corners.parse("tt_025C_0v60"), None, kit, header, None)
        definition = cell_def(cell)
        arc = definition.arcs[0]
        for edge in ("rise", "fall"):
            context = job.context(arc.related_pin, edge, arc.side_inputs)
            point = job.arc_point(context, characterize._tag("p", 1.5e-10, 2.5e-14), 1.5e-10, 2.5e-14, 3.2e-9, 8e-12)
            parts.append(spice.render(job.template("arc"), context, [point]))
            point = Point("cr_x", dict(tslew=1.5e-10, cload=2.5e-14, tstart=1e-11), 1e-9, 2.5e-12, ("charge", "npts"))
            parts.append(spice.render(job.template("pincap"), context, [point]))
        for n, state in enumerate(definition.states()):
            context = job.levels([(pin, level * job.corner.vdd) for pin, level in state.items()])
            parts.append(spice.render(job.template("leakage"), context, [Point(f"s{n}", dict(state), 0, 0, ("power",))]))
    return "".join(f"=== part {n}\n{part}" for n, part in enumerate(parts))


def test_kit_benches_and_commands_are_unchanged(kit, header, cases):
    # rendered before own cells arrived; a change here moves every kit cell's cache key
    assert kit_renders(kit, header) == (cases / "kit_benches.txt").read_text()


# OWN ARC POINTS
@pytest.mark.parametrize("cell", [BOOST, CONV])
@pytest.mark.parametrize("out_edge, levels", [("rise", [VDD, VDD, 0.0, 0.0, VDD]), ("fall", [0.0, 0.0, VDD, VDD, 0.0])])
def test_own_arc_starts_preset_and_switches_once_before_its_edge(cell, out_edge, levels, header):
    job = Job(cell, "boost", CORNER, None, None, header, None)
    context = job.context("A", out_edge)
    slew, load, window, tmax, settle = 1e-6, 1e-13, 20e-6, 50e-9, 30e-6
    point = job.arc_point(context, "p_x", slew, load, window, tmax, settle=settle)
    commands = spice.render(job.template("arc"), context, [point])
    ramp = slew / context["ramp_fraction"]
    first, start = 2 * tmax, 2 * tmax + settle

    times, values = wave(commands)
    assert times == near([0.0, first, first + ramp, start, start + ramp], 1e-9)
    assert values == near(levels, 1e-12)
    assert point.stop == near(start + window, 1e-12)
    assert commands.count("\ntran ") == 1

    # the preset lets go before the first edge
    if cell == BOOST:
        release_times, release_levels = wave(commands, "vpreset")
        assert release_levels == [1.0, 1.0, 0.0] and release_times[-1] < first
        assert commands.index("@vpreset") < commands.index("\ntran ")
    else:
        assert "vpreset" not in commands

    # only the measured edge is measured, and the charge from just before it
    assert measure_option(commands, "delay", "td") == near([start, start], 1e-9)
    assert measure_option(commands, "slew", "td") == near([start, start], 1e-9)
    assert measure_option(commands, "settled", "at") == near([start], 1e-9)
    charge_from = measure_option(commands, "charge", "from")[0]
    assert first + ramp < charge_from < start
    assert point.rest == (0.0 if out_edge == "rise" else VDD)


def test_kit_arc_point_is_not_switched(header):
    job = Job(NAND, "boost", CORNER, None, None, header, None)
    point = job.arc_point(job.context("A", "rise", (("B", 1),)), "p_x", 1e-6, 1e-13, 20e-6, 50e-9, settle=30e-6)
    assert type(point) is Point
    assert point.params == dict(tslew=1e-6, cload=1e-13, tstart=100e-9)
    assert job.template("arc") == "arc.cmd.j2"


# SETTLED OUTPUT
def switched_point(rest, watched=("settled",)):
    return characterize._switched("p_x", dict(tslew=1e-6, cload=1e-13), 1e-7, 3e-5, 2e-5, 5e-8,
                                  characterize.ARC_EXPECTS + watched, rest, VDD, watched)


# 2% of 0.4 V is 8 mV
@pytest.mark.parametrize("rest, settled, refused", [
    (0.0, 0.0079, False), (0.0, 0.0081, True), (0.0, -0.0081, True), (0.0, -0.0079, False),
    (VDD, VDD - 0.0079, False), (VDD, VDD - 0.0081, True), (VDD, VDD + 0.0081, True), (VDD, VDD + 0.0079, False),
])
def test_output_must_have_settled_before_the_measured_edge(rest, settled, refused):
    point = switched_point(rest)
    values = dict(delay=1e-6, slew=1e-6, charge=-1e-13, npts=200.0, settled=settled)
    spice.classify(point, values, [])
    assert bool(point.error) is refused
    if refused:
        assert "had not settled" in point.error and point.values == {}


@pytest.mark.parametrize("name, held, refused", [("held", 0.0079, False), ("held", 0.0081, True)])
def test_hold_must_keep_its_level_to_the_end(name, held, refused):
    point = switched_point(0.0, ("settled", "held"))
    spice.classify(point, dict(delay=1e-6, slew=1e-6, charge=-1e-13, npts=200.0, settled=0.0, held=held), [])
    assert bool(point.error) is refused


# in_bar, the complement of A, must lie within the same 8 mV of its rail when the measured edge starts
@pytest.mark.parametrize("rest, inner, refused", [
    (VDD, VDD - 0.0079, False), (VDD, VDD - 0.0081, True), (0.0, 0.0079, False), (0.0, 0.0081, True),
])
def test_inner_node_must_have_settled_before_the_measured_edge(rest, inner, refused):
    point = characterize._switched("p_x", dict(tslew=1e-6, cload=1e-13), 1e-7, 3e-5, 2e-5, 5e-8,
                                   characterize.ARC_EXPECTS + ("settled",), 0.0, VDD, inner_rest={"in_bar": rest})
    values = dict(delay=1e-6, slew=1e-6, charge=-1e-13, npts=200.0, settled=0.0, inner_in_bar=inner,
                  innerat_in_bar=5e-6)
    spice.classify(point, values, [])
    assert bool(point.error) is refused
    if refused:
        assert point.error.startswith("in_bar at") and "had not settled" in point.error
    else:
        # the time from the first switch, at 0.1 us, until in_bar entered its band
        assert point.inner_wait() == near(4.9e-6, 1e-9)
    # the band edge that the crossing measures lies inside the rail by the band
    assert point.inner_level == {"in_bar": near(VDD - 0.008 if rest else 0.008, 1e-9)}


def test_missing_inner_level_fails():
    point = characterize._switched("p_x", dict(tslew=1e-6, cload=1e-13), 1e-7, 3e-5, 2e-5, 5e-8,
                                   characterize.ARC_EXPECTS + ("settled",), 0.0, VDD, inner_rest={"in_bar": VDD})
    spice.classify(point, dict(delay=1e-6, slew=1e-6, charge=-1e-13, npts=200.0, settled=0.0), [])
    assert point.error == "no value for inner_in_bar, innerat_in_bar"


def test_missing_settled_level_fails():
    point = switched_point(0.0)
    spice.classify(point, dict(delay=1e-6, slew=1e-6, charge=-1e-13, npts=200.0), [])
    assert point.error == "no value for settled"


def test_garbled_settled_level_fails_the_session_output():
    point = switched_point(0.0)
    lines = ["kw_delay__p_x = 1.0e-06", "kw_settled__p_x = not-a-number"]
    assert "unparsed line" in spice.parse_point(lines, point)


def test_widened_point_waits_and_measures_four_times_longer():
    point = switched_point(VDD)
    wider = point.widened()
    settle, window = point.params["tstart"] - point.params["tfirst"], point.stop - point.params["tstart"]
    assert isinstance(wider, SwitchedPoint) and (wider.rest, wider.band) == (point.rest, point.band)
    assert wider.params["tstart"] - wider.params["tfirst"] == near(4 * settle, 1e-12)
    assert wider.params["tstart"] - wider.params["tcharge"] == near(point.params["tstart"] - point.params["tcharge"], 1e-12)
    assert wider.stop - wider.params["tstart"] >= 4 * window
    assert (wider.tmax, wider.window_scale) == (4 * point.tmax, 4.0)


# SETTLE FROM THE OPPOSITE EDGE
class EdgeSession:
    """Measures each point at a fixed delay and slew for its output edge, settled at its rest level; the
    corner probes of an edge in failing find no output edge."""

    def __init__(self, timing, failing=(), inner=0.0):
        self.timing = timing
        self.failing = failing
        self.inner = inner          # time from the first switch until the inner node enters its band
        self.sent = []

    def run(self, template, context, points, where=""):
        for point in points:
            if context["out_edge"] in self.failing and point.tag.startswith("q"):
                raise PointFailed(f"{where}: no output edge")
            self.sent.append((template, context["out_edge"], point))
            delay, slew = self.timing[context["out_edge"]]
            point.values, point.error = dict(delay=delay, slew=slew, charge=-1e-15, npts=200.0, settled=point.rest), ""
            for node, rest in point.inner_rest.items():
                point.values.update({f"inner_{node}": rest, f"innerat_{node}": point.params["tfirst"] + self.inner})
        return points, len(points)

    run_with_retry = run


@pytest.mark.parametrize("timing", [{"rise": (1e-6, 2e-6), "fall": (5e-6, 7e-6)},
                                    {"rise": (5e-6, 7e-6), "fall": (1e-6, 2e-6)}])
@pytest.mark.parametrize("out_edge, opposite", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("first_slew", [0.0, 0.1 * BOUNDS[0]])
def test_own_point_waits_the_first_switch_window(timing, out_edge, opposite, first_slew, header):
    """With a first switch faster than the index, every grid point waits the window of the fastest slew index;
    with none, the measured slew's."""
    session = EdgeSession(timing)
    job = Job(BOOST, "boost", CORNER, None, None, header, session, first_slew=first_slew)
    result = characterize.characterise_arc(job, "A", out_edge, BOUNDS)
    assert result["accepted"]

    fraction = job.context("A", opposite)["ramp_fraction"]
    delay, slew = timing[opposite]
    grid_points = [point for _, edge, point in session.sent if edge == out_edge and point.tag.startswith("p")]
    assert len({point.params["tslew"] for point in grid_points}) > 1
    for point in grid_points:
        wait = point.params["tstart"] - point.params["tfirst"]
        expected = (BOUNDS[0] if first_slew else point.params["tslew"]) / fraction \
            + characterize.WINDOW_MARGIN * (delay + slew)
        assert wait == near(expected, 1e-9)

    # the opposite edge's corner probes belong to its own arc
    assert job.transients == sum(1 for _, edge, _ in session.sent if edge == out_edge)


@pytest.mark.parametrize("inner, dominates", [(30e-6, True), (1e-6, False)])
@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_own_point_waits_for_its_inner_node(inner, dominates, out_edge, header):
    """in_bar settles long after X near threshold: a grid point waits the margin over the probes' inner settling
    where that is longer than the first switch's window, and that window where it is not."""
    timing = {"rise": (1e-6, 2e-6), "fall": (1e-6, 2e-6)}
    session = EdgeSession(timing, inner=inner)
    job = Job(BOOST, "boost", CORNER, None, None, header, session, first_slew=0.1 * BOUNDS[0])
    result = characterize.characterise_arc(job, "A", out_edge, BOUNDS)
    opposite = "fall" if out_edge == "rise" else "rise"
    window = BOUNDS[0] / job.context("A", opposite)["ramp_fraction"] + characterize.WINDOW_MARGIN * 3e-6
    expected = characterize.INNER_MARGIN * inner if dominates else window
    assert (characterize.INNER_MARGIN * inner > window) == dominates
    grid_points = [point for _, edge, point in session.sent if edge == out_edge and point.tag.startswith("p")]
    assert grid_points and result["inner_wait"] == near(characterize.INNER_MARGIN * inner, 1e-9)
    for point in grid_points:
        assert point.params["tstart"] - point.params["tfirst"] == near(expected, 1e-9)
        # in_bar is the complement of A before the measured edge
        assert point.inner_rest == {"in_bar": VDD if out_edge == "rise" else 0.0}
    assert {template for template, _, _ in session.sent} == {"arc_switched.cmd.j2"}


def test_own_arc_fails_when_the_opposite_edge_is_not_found(header):
    job = Job(BOOST, "boost", CORNER, None, None, header, EdgeSession({"rise": (1e-6, 2e-6), "fall": (1e-6, 2e-6)},
                                                                     failing=("fall",)))
    with pytest.raises(PointFailed, match="no output edge"):
        characterize.characterise_arc(job, "A", "rise", BOUNDS)


class HoldingSession:
    """Refuses a point whose wait after the first switch is shorter than needed, as an unsettled output is."""

    def __init__(self, needed):
        self.needed = needed
        self.waits = []

    def run(self, template, context, points, where=""):
        for point in points:
            wait = point.params["tstart"] - point.params["tfirst"]
            self.waits.append(wait)
            if wait < self.needed:
                point.values, point.error = {}, "output at 0.4 V (settled), so the cell had not settled"
            else:
                point.values, point.error = dict(delay=1e-6, slew=2e-6, charge=-1e-15, npts=200.0,
                                                 settled=point.rest, **inner_settled(point)), ""
        return points, len(points)


def inner_settled(point, after=0.0):
    """Inner node values of a point whose inner nodes entered their band after this long from the first switch."""
    found = {}
    for node, rest in point.inner_rest.items():
        found.update({f"inner_{node}": rest, f"innerat_{node}": point.params["tfirst"] + after})
    return found


@pytest.mark.parametrize("needed, tries", [(3e-6, 2), (0.5e-6, 1), (10e-6, 3)])
def test_own_corner_probe_waits_the_least_that_settles(needed, tries, header):
    session = HoldingSession(needed)
    job = Job(BOOST, "boost", CORNER, None, None, header, session, first_slew=0.25e-6)
    found = characterize.corner_probe(job, job.context("A", "rise"), [1e-6, 1e-4], [1e-15, 1e-12])
    assert set(found) == {(1e-6, 1e-15), (1e-6, 1e-12), (1e-4, 1e-15), (1e-4, 1e-12)}
    # waits of 1, 4 and 16 us from four times the first switch's slew, for each of the four corners
    assert session.waits[:tries] == [near(1e-6 * 4 ** k, 1e-9) for k in range(tries)]
    assert len(session.waits) == 4 * tries and job.transients == 4 * tries


def test_own_corner_probe_that_never_settles_fails(header):
    session = HoldingSession(1e4)
    job = Job(BOOST, "boost", CORNER, None, None, header, session, first_slew=0.25e-6)
    with pytest.raises(PointFailed, match="did not settle after the first switch"):
        characterize.held_corner_probe(job, job.context("A", "rise"), [1e-6, 1e-4], [1e-15, 1e-12])


# LEAKAGE
class HoldSession:
    def __init__(self, power):
        self.power = power
        self.sent = []

    def run_with_retry(self, template, context, points, where=""):
        for point in points:
            self.sent.append((template, context, point))
            point.values = dict(power=self.power[point.tag], settled=point.rest, held=point.rest, npts=200.0,
                                **inner_settled(point))
        return points, len(points)


def test_own_leakage_holds_after_switching_into_each_state(header):
    session = HoldSession({"h0": 3e-9, "h1": 1e-9})
    job = Job(BOOST, "boost", CORNER, None, None, header, session)
    wait = 37e-6
    assert characterize.held_leakage(job, BOUNDS, wait) == [("!A", 3e-9), ("A", 1e-9)]

    for (template, context, point), level in zip(session.sent, (0.0, VDD)):
        assert template == "leakage_switched.cmd.j2"
        commands = spice.render(template, context, [point])
        times, values = wave(commands)
        assert values == [VDD - level, VDD - level, level]
        assert times[1] == point.params["tfirst"] and times[2] > times[1]
        assert point.params["tstart"] - point.params["tfirst"] == near(wait, 1e-12)
        assert point.stop - point.params["tstart"] == near(wait, 1e-12)
        assert measure_option(commands, "current", "from") == near([point.params["tstart"]], 1e-9)
        # the held level is read one step inside the run, which ngspice may end a rounding short of its stop
        assert measure_option(commands, "held", "at") == near([point.stop - point.tmax], 1e-9)
        assert (point.rest, point.watched) == (level, ("settled", "held"))
        # in_bar, the complement of A, must have settled when the hold starts
        assert point.inner_rest == {"in_bar": VDD - level}
        assert measure_option(commands, "inner_in_bar", "at") == near([point.params["tstart"]], 1e-9)
        assert "\nop\n" not in commands


def measured(slew, load, delay, out_slew):
    return dict(slews=[slew, 2 * slew], loads=[load, 2 * load], results={(slew, load): dict(delay=delay, slew=out_slew)})


@pytest.mark.parametrize("order", [1, -1])
def test_held_state_wait_is_the_longest_fastest_edge_window(order):
    # 1 us of ramp at a fraction of 0.6 and three times (2 + 3) us, against 1 us and three times (-4 + 1) us
    found = [measured(0.6e-6, 1e-15, 2e-6, 3e-6), measured(0.6e-6, 1e-15, -4e-6, 1e-6)][::order]
    assert characterize.fastest_window(found, 0.6) == near(1e-6 + 15e-6, 1e-12)


def test_held_state_wait_without_an_arc_fails():
    with pytest.raises(CharacterisationError, match="no arc measured"):
        characterize.fastest_window([], 0.6)


def test_kit_leakage_stays_an_operating_point(header):
    job = Job(NAND, "boost", CORNER, None, None, header, None)
    assert job.template("leakage") == "leakage.cmd.j2"


# BOUNDS
def test_boost_structures():
    assert edges("boost") == [
        Edge(BOOST, "met4", 10.0, BOOST), Edge(BOOST, "met4", 10.0, NAND), Edge(NAND, "met4", 0.0, BOOST),
        Edge(CONV, "met4", 10.0, CONV), Edge(INV, "met4", 0.0, BOOST)]
    assert bounds.structure_cells("boost", VARIANT_CELLS["boost"]) == [BOOST, NAND, CONV, INV]


def test_rc_structures_hold_no_own_cell():
    assert not {cell for edge in edges("rc") for cell in (edge.driver, edge.receiver)} & set(OWN_CELLS)


def row(cell, corner, value="1"):
    return dict(cell=cell, corner=corner, slew_min_ns=value, slew_max_ns="10", load_min_pf="0.001", load_max_pf="1")


def test_merge_keeps_rows_in_order_and_replaces_their_own():
    kept = [row("buf_2", "tt_025C_0v40"), row("nand2_1", "tt_025C_0v40"), row("buf_2", "tt_025C_1v80")]
    fresh = [row("boost_drv", "tt_025C_0v40", "2"), row("nand2_1", "tt_025C_0v40", "3")]
    assert bounds.merged(kept, fresh) == [kept[0], fresh[1], kept[2], fresh[0]]
    assert bounds.merged([], fresh) == fresh
    assert bounds.merged(kept, []) == kept


def test_missing_bounds_file_keeps_no_row(tmp_path):
    assert bounds.read_rows(tmp_path / "index_bounds.csv", grid.FIELDS) == []


@pytest.mark.parametrize("text, message", [
    ("cell,corner,slew_min_ns\nbuf_2,tt_025C_1v80,1\n", "columns"),
    ("cell,corner,slew_min_ns,slew_max_ns,load_min_pf,load_max_pf\nbuf_2,tt_025C_1v80,1,2\n", "row 2"),
    ("cell,corner,slew_min_ns,slew_max_ns,load_min_pf,load_max_pf\nbuf_2,tt_025C_1v80,1,2,3,4,5\n", "row 2"),
])
def test_garbled_bounds_file_fails_before_it_is_rewritten(tmp_path, text, message):
    path = tmp_path / "index_bounds.csv"
    path.write_text("# generated by kurowire bounds\n" + text)
    with pytest.raises(grid.BoundsError, match=message):
        bounds.read_rows(path, grid.FIELDS)


def test_boost_bounds_keep_every_other_row(tools, tmp_path, monkeypatch, kit):
    build = tmp_path / "build"
    for cell in (NAND, INV):
        folder = build / "extracted"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(subckt_ports(kit.cell_spice, cell))}\n.ends\n")
    path = tmp_path / "index_bounds_boost.csv"
    shutil.copy(grid.bounds_path("boost"), path)
    shutil.copy(bounds.basis_path(grid.bounds_path("boost")), bounds.basis_path(path))
    before = path.read_text().splitlines()

    def fixed_rows(corner, cells, jobs, pool, progress=None, variant="rc"):
        assert variant == "boost" and set(jobs) == {BOOST, CONV, NAND, INV}
        return [dict(row(cell.split("__")[1], corner.name, "7"), load_met_pf="1", slew_met_ns="9", own_slew_ns="3",
                     arriving_slew_ns="4") for cell in cells]

    monkeypatch.setattr(bounds, "corner_bounds", fixed_rows)
    corner_list = [corners.parse("tt_025C_0v40"), corners.parse("tt_040C_0v38")]
    assert bounds.generate(corner_list, path, build=build, jobs=2, variant="boost") == path

    after = path.read_text().splitlines()
    assert after[0].startswith("# generated by kurowire bounds")
    kept = [line for line in before if "tt_025C_0v40" not in line and "tt_040C_0v38" not in line]
    assert [line for line in after if line in kept] == kept
    # the kit cells at the corner the rc table shares take the boost structures' own range
    for cell in ("nand2_1", "inv_4", "boost_drv", "conv_drv"):
        assert f"{cell},tt_025C_0v40,7,10,0.001,1" in after and f"{cell},tt_040C_0v38,7,10,0.001,1" in after
    assert set(grid.read_bounds(path)) == {(found["cell"], found["corner"])
                                           for found in bounds.read_rows(bounds.basis_path(path), bounds.BASIS_FIELDS)}


# COMMANDS
def library(build, variant, corner="tt_025C_0v40"):
    return build / "lib" / variant / corner / f"kurowire_{variant}__{corner}.lib"


def test_two_variants_at_one_corner_write_two_libraries(tools, tmp_path):
    build = tmp_path / "build"
    for variant in ("rc", "boost"):
        assert cli.main(["--build", str(build), "--jobs", "2", "characterize", "--variant", variant,
                         "--cells", "nand2_1", "--corners", "tt_025C_0v40"]) == 0
    assert library(build, "rc") != library(build, "boost")
    for variant in ("rc", "boost"):
        assert f'cell ("{NAND}")' in library(build, variant).read_text()
        record = json.loads((library(build, variant).parent / "record.json").read_text())
        assert record["variant"] == variant


def test_boost_library_records_each_netlist(tools, tmp_path):
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "--jobs", "2", "characterize", "--variant", "boost",
                     "--cells", f"{BOOST},nand2_1", "--corners", "tt_025C_0v40"]) == 0
    text = library(build, "boost").read_text()
    assert f'cell ("{BOOST}")' in text and f'cell ("{NAND}")' in text
    record = json.loads((library(build, "boost").parent / "record.json").read_text())
    netlists = {found["cell"]: (found["netlist"], found["netlist_sha256"]) for found in record["cells"]}
    own = owncells.netlist_path(BOOST)
    assert netlists[BOOST] == (str(own), characterize.file_digest(own))
    extracted_nand = (build / "extracted" / f"{NAND}.spice").resolve()
    assert netlists[NAND] == (str(extracted_nand), characterize.file_digest(extracted_nand))


# PRESET IN NGSPICE
@pytest.mark.ngspice
def test_switch_preset_matches_an_initial_condition(kit, header, tmp_path):
    """A switch from a top-level rail reaches the node inside the cell, and released before the first edge
    gives the edges that .ic gives at the same supply."""
    netlist = owncells.netlist_path(BOOST)
    cache = spice.Cache(tmp_path / "cache")
    context = characterize.bench_context(BOOST, "boost", netlist, kit, "tt", 25.0)
    held = spice.render("bench.sp.j2", dict(context, preset=[]), []).replace(
        "\n.end\n", f"\n.ic v(xdut.boost_n)={VDD} v(xdut.boost_p)=0\n.end\n")
    found = {}
    for name, deck in (("switch", spice.render("bench.sp.j2", context, [])), ("ic", held)):
        session = spice.Session(deck, tmp_path / name, cache, kit.model_lib, includes=[netlist],
                                saved=context["saved"], label=name)
        with session:
            job = Job(BOOST, "boost", CORNER, netlist, kit, header, session)
            for edge in ("rise", "fall"):
                arc = job.context("A", edge)
                if name == "ic":
                    arc = dict(arc, preset=[])
                point = job.arc_point(arc, "p_x", 1e-6, 1e-12, 20e-6, 20e-9, settle=20e-6)
                session.run(job.template("arc"), arc, [point])
                assert point.error == ""
                found[(name, edge)] = point.values
    for edge in ("rise", "fall"):
        for quantity in ("delay", "slew", "charge"):
            assert found[("switch", edge)][quantity] == near(found[("ic", edge)][quantity], 1e-4)


# COMMITTED SAMPLE
SAMPLE_LIBRARY = ROOT / "lib" / "boost" / "tt_025C_0v40" / "kurowire_boost__tt_025C_0v40.lib"


@pytest.mark.parametrize("cell", [
    BOOST,
    CONV,
    NAND,
    INV,
])
def test_boost_sample_holds_each_cell_of_the_variant(cell):
    assert f'cell ("{cell}")' in SAMPLE_LIBRARY.read_text()


def cell_block(text, cell):
    start = text.index(f'cell ("{cell}")')
    following = text.find("    cell (", start + 1)
    return text[start:following if following > 0 else len(text)]


@pytest.mark.parametrize("cell", [
    BOOST,
    pytest.param(CONV, marks=pytest.mark.xfail(strict=True, reason=(
        "the falling delay crosses zero inside the slew index of 200 ns to 1 ms, and a midpoint misses the bound "
        "of 5% or 2 ps by 49.99 times in run W12 (signoff/pending, characterize:kurowire__conv_drv/tt_025C_0v40/A-X/fall)"))),
    NAND,
    INV,
])
def test_boost_sample_holds_both_edges_of_each_cell(cell):
    block = cell_block(SAMPLE_LIBRARY.read_text(), cell)
    assert all(name in block for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))


def test_boost_sample_areas_come_from_the_design_table_and_the_kit(kit):
    text = SAMPLE_LIBRARY.read_text()
    area = float(re.search(rf'cell \("{BOOST}"\) {{\s*area : (\S+);', text).group(1))
    assert area == near(owncells.areas(owncells.read_table())["boost_um2"], 1e-6)
    area = float(re.search(rf'cell \("{NAND}"\) {{\s*area : (\S+);', text).group(1))
    assert area == near(characterize.cell_area(kit.cell_lef, NAND), 1e-6)
