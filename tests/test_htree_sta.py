import re

import pytest

from kurowire import htree, htree_sta, ring_sta
from kurowire.htree_sta import HtreeStaError
from kurowire.liberty import read_table

ROOT = htree.ROOT
BOOST = "kurowire__boost_drv"
CLKBUF = "sky130_fd_sc_hd__clkbuf_4"
# the committed sample libraries, so that the tests run before any build; the rc sample has no 0.40 V corner
BOOST_LIBERTY = ROOT / "lib" / "boost" / "tt_025C_0v40" / "kurowire_boost__tt_025C_0v40.lib"
RC_LIBERTY = ROOT / "lib" / "rc" / "tt_025C_0v60" / "kurowire_rc__tt_025C_0v60.lib"
SINK_CELL = "sky130_fd_sc_hd__inv_4"
INPUT_TRANSITION = 2e-6
EDGES = ("rise", "fall")


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def sink_farads(liberty):
    assert liberty.is_file(), f"{liberty} is missing"
    return ring_sta.pin_capacitance(liberty, SINK_CELL, "A") * 1e-12


@pytest.fixture(scope="module")
def ci():
    tree = htree.build_tree(htree.CI_LEVELS, htree.CI_SIDE)
    return tree, htree.build_nets(tree, 25)


@pytest.fixture(scope="module")
def one_level():
    tree = htree.build_tree(1, htree.SIDE)
    return tree, htree.build_nets(tree, 25)


@pytest.fixture(scope="module")
def ci_boost(ci, tmp_path_factory):
    tree, nets = ci
    return htree_sta.time_tree(tree, nets, BOOST, BOOST_LIBERTY, tmp_path_factory.mktemp("ci_boost"),
                               sink_farads(BOOST_LIBERTY), INPUT_TRANSITION)


# REPORT PARSING
@pytest.fixture(scope="module")
def one_level_log(cases):
    return (cases / "htree_sta_one_level.log").read_text()


def test_recorded_report_of_one_level_parses(one_level, one_level_log):
    paths = htree_sta.parse_report(one_level_log, one_level[0])
    assert sorted(paths) == sorted((f"s{k}", edge) for k in range(4) for edge in EDGES)
    assert paths[("s0", "rise")]["arrival"] == 3255.779541
    assert paths[("s3", "fall")]["arrival"] == 2654.541016
    driver = paths[("s0", "fall")]["pins"][2]
    assert (driver["pin"], driver["cap"], driver["slew"], driver["edge"]) == ("d/X", 0.938896, 657.911255, "fall")
    assert htree_sta.annotation_gaps(one_level_log) == ([], [])


def garble_number(text):
    return text.replace("3255.779541   data arrival time", "3255.77 9541   data arrival time", 1)


def drop_block(text):
    return re.sub(r"kurowire path s2 fall\n.*?(?=kurowire path)", "", text, count=1, flags=re.DOTALL)


@pytest.mark.parametrize("change, message", [
    (garble_number, "unparsed line '3255.77 9541   data arrival time'"),
    (lambda text: text.replace("^ d/X (kurowire", "^ d/X(kurowire", 1), r"unparsed line .*d/X\(kurowire"),
    (lambda text: text.replace("Path Type: max", "Path Type: min", 1), "unparsed line 'Path Type: min'"),
    (drop_block, "no rise and fall arrival at s2"),
    (lambda text: text.split("kurowire end")[0], "stops before the last path report"),
    (lambda text: text.replace("^ s0 (out)", "v s0 (out)", 1), "rise path report to s0 reaches it fall"),
    (lambda text: text.replace("^ d/X (kurowire", "^ d1/X (kurowire", 1), "runs through clk d/A d1/X s0"),
], ids=["number", "pin", "path type", "missing path", "truncated", "edge", "route"])
def test_garbled_report_fails(one_level, one_level_log, change, message):
    with pytest.raises(HtreeStaError, match=message):
        htree_sta.parse_report(change(one_level_log), one_level[0])


def test_annotation_report_missing_or_miscounted_fails(one_level_log):
    with pytest.raises(HtreeStaError, match="no count of unannotated drivers"):
        htree_sta.annotation_gaps(one_level_log.split("kurowire path", 1)[1])
    with pytest.raises(HtreeStaError, match="counts 2 unannotated drivers and lists 1"):
        htree_sta.annotation_gaps(one_level_log.replace("Found 1 unannotated", "Found 2 unannotated"))


# OPENSTA ON THE TREES
@pytest.mark.sta
def test_ci_boost_tree_times_every_sink_alike(ci, ci_boost):
    tree, _ = ci
    arrivals = ci_boost["arrivals"]
    assert sorted(arrivals) == sorted(sink.name for sink in htree.sinks(tree)) and len(arrivals) == 16
    assert ring_sta.complaints(ci_boost["text"]) == []
    for edge in EDGES:
        values = [arrivals[sink][edge] for sink in arrivals]
        assert min(values) > 0
        assert max(values) == near(min(values), 1e-6)

    # the first run of this tree gave 4.337396 us rising and 3.416764 us falling at every sink
    assert arrivals["s00"]["rise"] == near(4.337396e-6, 0.05)
    assert arrivals["s00"]["fall"] == near(3.416764e-6, 0.05)
    assert ci_boost["pins"]["d0/X"]["rise"]["load"] == near(htree.total_capacitance(ci[1]["d0"]) +
                                                            4 * sink_farads(BOOST_LIBERTY), 1e-5)


def cell_table(liberty, cell, edge):
    for group in ring_sta.parsed(liberty).get_groups("cell"):
        if str(group.args[0]).strip('"') == cell:
            timing = next(pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "X")
            return read_table(timing.get_groups("timing")[0].get_groups(f"cell_{edge}")[0], 1.0, 1.0, 1.0)
    raise AssertionError(f"{liberty} holds no {cell}")


@pytest.mark.sta
@pytest.mark.parametrize("edge", EDGES)
def test_one_stage_arrival_is_the_table_at_the_lumped_load(tmp_path, one_level, edge):
    tree, nets = one_level
    load = sink_farads(BOOST_LIBERTY)
    timed = htree_sta.time_tree(tree, nets, BOOST, BOOST_LIBERTY, tmp_path, load, INPUT_TRANSITION)

    # the lumped load is the whole 12 mm net plus the four sink loads, against which OpenSTA's own load is held
    lumped = htree.total_capacitance(nets["d"]) + 4 * load
    assert timed["pins"]["d/X"][edge]["load"] == near(lumped, 1e-5)
    table = cell_table(BOOST_LIBERTY, BOOST, edge)
    hand = table.lookup(INPUT_TRANSITION * 1e9, lumped * 1e12) * 1e-9

    # The sink's arrival adds the wire's own delay from d/X (0.15 ns of 3256 ns rising in the first run), and
    # the net's RC, under 1 ns, is far below its 0.66 to 0.83 us output edges, so its effective load is the
    # lumped one. A doubled load moves the table by 12% and the other edge's table lies 18 to 23% away.
    assert timed["arrivals"]["s0"][edge] == near(hand, 1e-3)
    assert timed["arrivals"]["s0"][edge] > hand
    assert htree_sta.range_check(timed) == 2


@pytest.mark.sta
def test_clkbuf_tree_times(tmp_path, ci):
    tree, nets = ci
    timed = htree_sta.time_tree(tree, nets, CLKBUF, RC_LIBERTY, tmp_path, sink_farads(RC_LIBERTY), INPUT_TRANSITION)
    arrivals = timed["arrivals"]
    assert len(arrivals) == 16
    for edge in EDGES:
        values = [arrivals[sink][edge] for sink in arrivals]
        assert min(values) > 0 and max(values) == near(min(values), 1e-6)

    # the committed rc sample at tt_025C_0v60 gave 4.960 us rising and 2.819 us falling
    assert arrivals["s33"]["rise"] == near(4.960e-6, 0.05)
    assert arrivals["s33"]["fall"] == near(2.819e-6, 0.05)


def drop_net(text):
    return re.sub(r"\*D_NET h_d1 .*?\*END\n", "", text, flags=re.DOTALL)


def drop_sink(text):
    return "\n".join(line for line in text.splitlines() if not re.search(r"\bs00\b", line) or line == "s00 O")


@pytest.mark.sta
@pytest.mark.parametrize("change, message", [(drop_net, "leaves d1/X unannotated"),
                                             (drop_sink, "leaves loads of d0/X unannotated")],
                         ids=["net", "sink"])
def test_spef_missing_a_net_or_sink_fails(tmp_path, monkeypatch, ci, change, message):
    written = htree.write_spef

    def changed(path, *args, **kwargs):
        path = written(path, *args, **kwargs)
        path.write_text(change(path.read_text()))
        return path

    monkeypatch.setattr(htree, "write_spef", changed)
    with pytest.raises(HtreeStaError, match=message):
        htree_sta.time_tree(*ci, BOOST, BOOST_LIBERTY, tmp_path, sink_farads(BOOST_LIBERTY), INPUT_TRANSITION)


@pytest.mark.sta
def test_liberty_without_the_cell_fails(tmp_path, ci):
    text = BOOST_LIBERTY.read_text()
    start = text.index(f'    cell ("{BOOST}")')
    end = text.index('    cell ("', start + 1)
    liberty = tmp_path / "without.lib"
    liberty.write_text(text[:start] + text[end:])
    load = sink_farads(BOOST_LIBERTY)
    with pytest.raises(HtreeStaError, match=f"Warning .*module {BOOST} not found"):
        htree_sta.time_tree(*ci, BOOST, liberty, tmp_path / "sta", load, INPUT_TRANSITION)
    with pytest.raises(HtreeStaError, match="absent.lib is missing"):
        htree_sta.time_tree(*ci, BOOST, tmp_path / "absent.lib", tmp_path / "sta", load, INPUT_TRANSITION)


# INDEX RANGE
def set_pin(timed, pin, edge, what, value):
    for path in timed["paths"].values():
        for row in path["pins"]:
            if row["pin"] == pin and row["edge"] == edge:
                row[what] = value


@pytest.fixture
def inside(ci_boost):
    """The CI tree's paths with every slew and load at the low end of the boost table's index, and one load at
    its high end."""
    low_slew, high_slew, low_load, high_load = ring_sta.table_ranges(BOOST_LIBERTY, {BOOST})[(BOOST, "A")]
    paths = {key: dict(path, pins=[dict(row) for row in path["pins"]]) for key, path in ci_boost["paths"].items()}
    timed = dict(ci_boost, paths=paths)
    for path in paths.values():
        for row in path["pins"]:
            row["slew"] = low_slew
            row["cap"] = None if row["cap"] is None else low_load
    set_pin(timed, "d3/X", "rise", "cap", high_load)
    return timed, (low_slew, high_slew, low_load, high_load)


@pytest.mark.sta
def test_range_check_passes_every_pin_at_the_index_ends(inside):
    timed, _ = inside
    assert htree_sta.range_check(timed) == 10


@pytest.mark.sta
@pytest.mark.parametrize("pin, edge, what, end, share, message", [
    ("d2/A", "fall", "slew", 0, -1e-4, "d2/A slew .* on the fall path, index "),
    ("d/A", "rise", "slew", 1, 1e-4, "d/A slew .* on the rise path"),
    ("d0/X", "fall", "cap", 2, -1e-4, "d0/X load .* on the fall path"),
    ("d3/X", "rise", "cap", 3, 1e-4, r"d3/X load .* on the rise path, index \S+ to \S+$"),
], ids=["low slew", "high slew", "low load", "high load"])
def test_range_check_names_a_pin_just_outside(inside, pin, edge, what, end, share, message):
    timed, ends = inside
    set_pin(timed, pin, edge, what, ends[end] * (1 + share))
    with pytest.raises(HtreeStaError, match=f"the {BOOST} tree has 1 pin figures outside .*{message}"):
        htree_sta.range_check(timed)


# AGAINST NGSPICE
def arrivals(**errors):
    """Made-up ngspice arrivals of 1 us and OpenSTA ones off them by each sink's error, both edges alike."""
    spice = {sink: {edge: 1e-6 for edge in EDGES} for sink in errors}
    sta = {sink: {edge: 1e-6 * (1 + error) for edge in EDGES} for sink, error in errors.items()}
    return sta, spice


@pytest.mark.parametrize("errors, worst", [(dict(s00=0.03, s01=-0.07), ("s01", -0.07)),
                                           (dict(s00=-0.07, s01=0.03), ("s00", -0.07)),
                                           (dict(s00=-0.03, s01=0.07), ("s01", 0.07)),
                                           (dict(s00=0.07, s01=-0.03), ("s00", 0.07))])
def test_compare_picks_the_worst_by_magnitude(errors, worst):
    found = htree_sta.compare(*arrivals(**errors))
    assert (found["worst"]["sink"], found["worst"]["error"]) == (worst[0], near(worst[1], 1e-9))
    assert found["errors"]["s00"]["fall"] == near(errors["s00"], 1e-9)
    assert found["passed"] and found["over"] == []


def test_compare_flags_a_sink_just_past_the_bound():
    found = htree_sta.compare(*arrivals(s00=0.0999, s01=0.1001, s02=-0.1001, s03=-0.0999))
    assert [(sink, edge) for sink, edge, _ in found["over"]] == [("s01", "rise"), ("s01", "fall"),
                                                                  ("s02", "rise"), ("s02", "fall")]
    assert not found["passed"]
    assert htree_sta.compare(*arrivals(s00=0.0999, s01=-0.0999))["passed"]


def test_compare_takes_a_wider_bound_for_one_edge():
    sta, spice = arrivals(s00=0.12)
    found = htree_sta.compare(sta, spice, dict(rise=0.10, fall=0.15))
    assert [(sink, edge) for sink, edge, _ in found["over"]] == [("s00", "rise")]
    with pytest.raises(HtreeStaError, match="fall path bound 21% is wider than 20%"):
        htree_sta.compare(sta, spice, dict(rise=0.10, fall=0.21))


def test_compare_fails_on_a_missing_or_bad_arrival():
    sta, spice = arrivals(s00=0.01, s01=0.01)
    with pytest.raises(HtreeStaError, match="s01 in only one"):
        htree_sta.compare(sta, {"s00": spice["s00"]})
    with pytest.raises(HtreeStaError, match="ngspice has no fall arrival at s01"):
        htree_sta.compare(sta, dict(spice, s01={"rise": 1e-6}))
    with pytest.raises(HtreeStaError, match="OpenSTA gives s00 the rise arrival 0.0"):
        htree_sta.compare(dict(sta, s00={"rise": 0.0, "fall": 1e-6}), spice)
