import functools
import json
import math
import re

import pytest

from kurowire import coupling, extract, layout, wires
from kurowire.extract import WireNet
from kurowire.kit import lef_layer
from kurowire.layout import GAP, LAYER_WIDTH, MIN_SPACING, PITCH, LayoutError, RingNet
from kurowire.structures import RINGS, Ring

RING = {ring.name: ring for ring in RINGS}
BUILT = ("r_buf2_m4", "r_buf2_m2")
CELL_HEIGHT = 2.72
STACK_CONTACTS = {"met2": ("mcon", "via"), "met4": ("mcon", "via", "via2", "via3")}
MIN_SEGMENTS = 50
CHAIN = "sky130_fd_sc_hd__buf_2"


# pytest.approx also allows 1e-12 absolute, which would pass any ohm or femtofarad in SI units
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def centreline(points):
    assert all(x1 == x2 or y1 == y2 for (x1, y1), (x2, y2) in zip(points, points[1:])), points
    return sum(math.hypot(x2 - x1, y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def close_runs(nets, layer):
    """Parallel runs facing over more than a cell height that break the ring's spacing."""
    width = LAYER_WIDTH[layer]
    return [run for run in layout.facing_runs(nets, width) if run[1] > CELL_HEIGHT and
            (run[0] < MIN_SPACING[layer] or (run[2] != run[3] and run[0] < GAP[layer] - width))]


def least_spacing(nets, layer, same):
    width = LAYER_WIDTH[layer]
    return min(run[0] for run in layout.facing_runs(nets, width)
               if run[1] > CELL_HEIGHT and (run[2] == run[3]) == same)


def touching(nets, layer):
    """Pairs of stage wires whose drawn runs overlap or touch."""
    boxes = [(net.name, box) for net in nets if net.name != "s0"
             for box in layout.polyline_boxes(net.points, LAYER_WIDTH[layer], layer)]
    return {(one, other) for i, (one, a) in enumerate(boxes) for other, b in boxes[i + 1:]
            if one != other and a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2}


# MADE-UP PINS
# a chain cell 1.84 um wide and a NAND 1.38 um wide, each pin on the 0.005 um grid
PINS = {CHAIN: {"A": (0.25, 1.2), "X": (1.15, 2.0)}, "nand": {"A": (0.3, 1.0), "B": (0.7, 1.3), "Y": (1.2, 1.1)}}
NAND_WIDTH = 1.38
CHAIN_WIDTH = 1.84


def made_up(stages, stage_mm=1.0, layer="met4"):
    ring = Ring(f"r_test_{stages}", CHAIN, layer, stage_mm, stages, "rc")
    return layout.ring_nets(ring, PINS, NAND_WIDTH, CHAIN_WIDTH)


def made_up_pin(origin, end):
    instance, pin = end.split("/")
    if instance == "nand":
        x, y = PINS["nand"][pin]
        return x - NAND_WIDTH, y
    (x0, y0), (x, y) = origin[int(instance[1:]) - 1], PINS[CHAIN][pin]
    return x0 + x, y0 + y


# The last stage binds: past its hairpin it falls from its cell to below the NAND and comes back across the
# columns' offset, so its fixed part is the longest. At the limit its hairpin stands a pitch left of the column.
def last_stage_limit(stages, layer):
    pitch, gap = PITCH[layer], GAP[layer]
    up = (stages + 1) // 2
    fall = up * (gap + pitch) / (stages - up)
    column = -round(CHAIN_WIDTH + gap)
    (xx, xy), (bx, by) = PINS[CHAIN]["X"], PINS["nand"]["B"]
    hairpin = column - pitch
    return (xy + gap / 2) + (column + xx - hairpin) + fall + (bx - NAND_WIDTH - hairpin) + (by + gap / 2)


@pytest.mark.parametrize("stages", [5, 6])
def test_made_up_ring_closes_at_the_nand(stages):
    nets, origin = made_up(stages)

    assert [net.name for net in nets] == [f"s{k}" for k in range(stages + 1)]
    assert nets[0].driver == "nand/Y" and nets[-1].receiver == "nand/B"
    assert [net.receiver for net in nets[:-1]] == [f"c{k + 1}/A" for k in range(stages)]
    for net in nets:
        assert net.points[0] == pytest.approx(made_up_pin(origin, net.driver), abs=1e-9)
        assert net.points[-1] == pytest.approx(made_up_pin(origin, net.receiver), abs=1e-9)
    for net in nets[1:]:
        assert centreline(net.points) == pytest.approx(1000.0, rel=0, abs=1e-6)
    assert close_runs(nets, "met4") == [] and touching(nets, "met4") == set()


def test_stage_too_short_for_its_hairpins_fails():
    limit = last_stage_limit(5, "met4")
    assert limit == near(77.0 + 46.15 + 292.5 + 196.32 + 76.3, 1e-12)

    nets, _ = made_up(5, (limit + 0.001) / 1000)
    assert centreline(nets[-1].points) == pytest.approx(limit + 0.001, rel=0, abs=1e-6)
    assert close_runs(nets, "met4") == []
    with pytest.raises(LayoutError, match=re.escape(f"r_test_5 s5: a stage of {limit - 0.001:g} um is too short")):
        made_up(5, (limit - 0.001) / 1000)


def test_touch_check_sees_two_wires_on_one_centreline():
    nets = [RingNet("s1", "c1/X", "c2/A", ((0.0, 0.0), (100.0, 0.0))),
            RingNet("s2", "c2/X", "c3/A", ((50.0, 0.0), (150.0, 0.0)))]
    assert touching(nets, "met4") == {("s1", "s2")}


def test_facing_runs_reports_two_wires_on_one_centreline():
    nets = [RingNet("s1", "c1/X", "c2/A", ((0.0, 0.0), (100.0, 0.0))),
            RingNet("s2", "c2/X", "c3/A", ((50.0, 0.0), (150.0, 0.0)))]
    assert [run[2:] for run in layout.facing_runs(nets, 0.3)] == [("s1", "s2")]


# THE KIT'S RINGS
@pytest.fixture(scope="module")
def drawn(kit):
    return {ring.name: layout.ring_geometry(kit, ring) for ring in RINGS}


@functools.cache
def pin_offset(kit, cell, pin, clearance):
    return layout.landing(kit, cell, pin, clearance)


def kit_pin(kit, context, end):
    instance, pin = end.split("/")
    placed = {item["name"]: item for item in context["instances"]}[instance]
    clearance = layout.RING_CLEARANCE if instance != "nand" and pin == "A" else 0
    x, y = pin_offset(kit, placed["cell"], pin, clearance)
    return placed["x"] + x, placed["y"] + y


def test_rings_hold_odd_and_even_stage_counts():
    assert {ring.stages % 2 for ring in RINGS} == {0, 1}


@pytest.mark.parametrize("name", RING)
def test_stage_wires_are_the_stage_length(drawn, name):
    ring = RING[name]
    nets = drawn[name]["nets"]

    assert [net.name for net in nets] == [f"s{k}" for k in range(ring.stages + 1)]
    for net in nets[1:]:
        assert centreline(net.points) == pytest.approx(ring.stage_mm * 1000.0, rel=0, abs=1e-6)


@pytest.mark.parametrize("name", RING)
def test_ring_closes_at_the_nand(kit, drawn, name):
    context = drawn[name]
    nets = context["nets"]

    assert nets[0].driver == "nand/Y" and nets[-1].receiver == "nand/B"
    assert [net.receiver.split("/")[0] for net in nets[:-1]] == [net.driver.split("/")[0] for net in nets[1:]]
    for net in nets:
        assert net.points[0] == pytest.approx(kit_pin(kit, context, net.driver), abs=1e-6)
        assert net.points[-1] == pytest.approx(kit_pin(kit, context, net.receiver), abs=1e-6)


@pytest.mark.parametrize("name", RING)
def test_parallel_runs_keep_their_spacing(drawn, name):
    layer = RING[name].layer
    nets = drawn[name]["nets"]
    width = LAYER_WIDTH[layer]

    assert close_runs(nets, layer) == []
    assert touching(nets, layer) == set()
    assert least_spacing(nets, layer, same=True) == near(PITCH[layer] - width, 1e-9)
    assert least_spacing(nets, layer, same=False) == near(GAP[layer] - width, 1e-9)


# EXTRACTION OF BUILT RINGS
@pytest.fixture(scope="module")
def contacts(kit):
    return extract.tech_contacts(coupling.tech_path(kit))


@pytest.fixture(scope="module")
def built(kit, contacts, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    return {name: (wires.build_ring(kit, RING[name], folder / name, contacts), folder / name) for name in BUILT}


@pytest.mark.magic
@pytest.mark.parametrize("name", BUILT)
def test_stage_wire_r_against_hand_value(kit, contacts, built, name):
    record, folder = built[name]
    ring = RING[name]
    run = lef_layer(kit.tech_lef("nom"), ring.layer)["RESISTANCE"] * ring.stage_mm * 1000.0 / LAYER_WIDTH[ring.layer]
    stack = 2 * sum(contacts[contact] for contact in STACK_CONTACTS[ring.layer])
    without_li1 = [layer for layer in extract.LAYERS if layer != "li1"]

    assert [net["wire"] for net in record["nets"]] == [f"s{k + 1}" for k in range(ring.stages)]
    for net in record["nets"]:
        data = json.loads((folder / f"{name}_{net['wire']}.rc.json").read_text())
        assert WireNet.from_json(data).total_ohms(without_li1) == near(run + stack, 0.02)
        assert net["run_ohms"] == near(run, 0.01)


@pytest.mark.magic
@pytest.mark.parametrize("name", BUILT)
def test_stage_wires_have_segments(built, name):
    record, _ = built[name]
    assert all(net["segments"] >= MIN_SEGMENTS for net in record["nets"]), record["nets"]


@pytest.mark.magic
@pytest.mark.parametrize("name", BUILT)
def test_stage_wires_under_the_coupling_gate(built, name):
    record, _ = built[name]
    layer = record["layer"]
    rows = {row["wire"]: row for row in record["coupling"]}

    assert record["halo_um"] > GAP[layer] - LAYER_WIDTH[layer]
    assert rows["s1"]["nearest"] == "s2"
    for k in range(1, RING[name].stages + 1):
        assert 0 < rows[f"s{k}"]["share"] < wires.COUPLING_LIMIT, rows[f"s{k}"]


# ONE PAIR AGAINST TWO LAWS
@pytest.fixture(scope="module")
def pair(kit, built):
    _, folder = built["r_buf2_m4"]
    return coupling.pair_coupling(kit, RING["r_buf2_m4"], folder, "s1", "s2")


@pytest.mark.magic
def test_magic_pair_against_sidewall_law(pair):
    assert [spacing for spacing, _ in pair["runs"]] == [near(GAP["met4"] - LAYER_WIDTH["met4"], 1e-9)]
    assert pair["magic"] == near(pair["sidewall"], 0.10)


@pytest.mark.magic
@pytest.mark.xfail(strict=True, reason="Magic's sidewall law falls as 1/s and a line over a ground plane as 1/s^2: "
                                       "over the 402 um run at 149.7 um Magic gives s1 to s2 259.8 aF, 20.0 times "
                                       "the image estimate of 13.0 aF")
def test_magic_pair_against_image_method(pair):
    assert pair["image"] / 2 < pair["magic"] < 2 * pair["image"]


# IMAGE METHOD
# r = (0.3 + 0.9) / 4 = 0.3 um. In units of 1 / (2 pi eps): P11 = ln(2 * 3 / 0.3) = ln 20 = 2.9957323 and
# P12 = ln(sqrt(4^2 + 6^2) / 4) = ln 1.8027756 = 0.5893275. The inverse of [[P11, P12], [P12, P11]] is
# [[P11, -P12], [-P12, P11]] / (P11^2 - P12^2), so the mutual is 0.5893275 / (8.9744119 - 0.3473069) = 0.0683112
# times 2 pi eps = 2 pi * 3.9 * 8.8541878e-12 = 2.1696676e-10 F/m, or 14.82125 aF/um.
def test_image_method_against_hand():
    assert coupling.image_per_um(0.3, 0.9, 3.0, 4.0) == near(14.82125, 1e-5)


# far from the plane the mutual falls as 1/s^2; nearer the plane the images take more of the field
def test_image_method_falls_with_spacing_and_height():
    base = coupling.image_per_um(0.3, 0.845, 4.4436, 150.0)
    assert coupling.image_per_um(0.3, 0.845, 4.4436, 75.0) / base == near(4.0, 0.01)
    assert coupling.image_per_um(0.3, 0.845, 2.2218, 150.0) < 0.5 * base


# TECH LINES
# the style's (hrlc) and (lrlc) variants give met4 53.7 aF, its (hrhc) and (lrhc) 65.4 aF, each with 0.30 um
def test_tech_lines_of_the_plain_variant(kit):
    path = coupling.tech_path(kit)
    assert coupling.tech_height(path, "met4") == (4.0211, 0.845)
    assert coupling.tech_sidewall(path, "met4") == (94.0, 0.57)


def test_tech_line_missing_or_garbled_fails(cases, tmp_path):
    assert coupling.tech_sidewall(cases / "m4_height_in_si_only.tech", "met4") == (94.0, 0.57)
    with pytest.raises(coupling.CouplingError, match="no height allm4 line"):
        coupling.tech_height(cases / "m4_height_in_si_only.tech", "met4")
    with pytest.raises(coupling.CouplingError, match=r"garbled_height_sidewall\.tech:3: unparsed line"):
        coupling.tech_height(cases / "m4_garbled_height_sidewall.tech", "met4")
    with pytest.raises(coupling.CouplingError, match=r"garbled_height_sidewall\.tech:4: unparsed line .*O\.57"):
        coupling.tech_sidewall(cases / "m4_garbled_height_sidewall.tech", "met4")
    with pytest.raises(coupling.CouplingError, match="missing"):
        coupling.tech_height(tmp_path / "absent.tech", "met4")


# COUPLING SHARES
def ext_file(folder, lines, scale="scale 1000 1 500000"):
    path = folder / "ring.ext"
    path.write_text("\n".join(["tech sky130A", "style ngspice()", scale] + lines) + "\n")
    return path


def node(name, attofarads):
    return f'node "{name}" 233 {attofarads} 228 3675 m4 ' + " ".join(["0"] * 8)


@pytest.mark.parametrize("coupled, over", [(101.0, True), (99.0, False)])
def test_share_just_past_and_under_one_percent(tmp_path, coupled, over):
    path = ext_file(tmp_path, [node("s1_0", 10000.0 - coupled), node("s2_0", 9000.0), f'cap "s1_0" "s2_0" {coupled}'])
    row = wires.coupling_shares(*wires.read_ext_caps(path), ["s1", "s2"])[0]

    assert row["farads"] == near(10000e-18, 1e-12)
    assert row["share"] == near(coupled / 10000.0, 1e-12)
    assert (row["share"] >= wires.COUPLING_LIMIT) is over


# s1 to s2 comes in two lines, one in each node order; the supply is no neighbour though it couples most
@pytest.mark.parametrize("to_s2, to_s5, nearest", [(30.0, 20.0, "s2"), (20.0, 30.0, "s5")])
def test_nearest_neighbour(tmp_path, to_s2, to_s5, nearest):
    path = ext_file(tmp_path, [node("s1_0", 5000.0), node("s2_0", 5000.0), node("s5_0", 5000.0),
                               f'cap "s2_0" "s1_0" {to_s2 - 10.0}', f'cap "s1_0" "s5_0" {to_s5}',
                               'cap "s1_0" "s2_0" 10.0', 'cap "s1_0" "nand/VPWR" 50.0'])
    row = wires.coupling_shares(*wires.read_ext_caps(path), ["s1", "s2", "s5"])[0]

    assert (row["nearest"], row["nearest_farads"]) == (nearest, near(30e-18, 1e-12))
    assert row["coupled_farads"] == near(50e-18, 1e-12)
    assert row["farads"] == near(5100e-18, 1e-12)


def test_coupling_under_merged_pin_names_counts(tmp_path):
    path = ext_file(tmp_path, [node("s1_0", 5000.0), node("s5_0", 5000.0), 'merge "c1/X" "s1_0"',
                               'merge "nand/B" "s5_0"', 'cap "s1_0" "s5_0" 20.0', 'cap "nand/B" "c1/X" 30.0'])
    row = wires.coupling_shares(*wires.read_ext_caps(path), ["s1", "s5"])[0]
    assert row["coupled_farads"] == near(50e-18, 1e-12)


def test_wire_without_a_node_fails(tmp_path):
    path = ext_file(tmp_path, [node("s1_0", 5000.0), node("s2_0", 5000.0), 'cap "s1_0" "s2_0" 10.0'])
    with pytest.raises(wires.WireError, match="no node s3_0"):
        wires.coupling_shares(*wires.read_ext_caps(path), ["s1", "s2", "s3"])


@pytest.mark.parametrize("line", ['cap "s1_0" "s2_0" 1.2.5', 'cap "s1_0" "s2_0"', 'node "s2_0" 233 7x3.1 228 3675 m4',
                                  'node "s2_0"'])
def test_garbled_ext_line_fails_naming_it(tmp_path, line):
    path = ext_file(tmp_path, [node("s1_0", 5000.0), line])
    with pytest.raises(wires.WireError, match=re.escape(f"ring.ext:5: unparsed line {line!r}")):
        wires.read_ext_caps(path)


@pytest.mark.parametrize("lines, message", [([node("s1_0", 5000.0)], "ring.ext:4: .*no scale line before it"),
                                            ([], "no scale line or no node")])
def test_ext_without_scale_fails(tmp_path, lines, message):
    with pytest.raises(wires.WireError, match=message):
        wires.read_ext_caps(ext_file(tmp_path, lines, scale="units 1"))


def test_missing_ext_fails(tmp_path):
    with pytest.raises(wires.WireError, match="missing"):
        wires.read_ext_caps(tmp_path / "absent.ext")
