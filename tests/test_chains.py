import json

import pytest

from kurowire import chains, extract, spice, thermal, wires
from kurowire.chains import Chain
from kurowire.layout import read_wire_cells
from kurowire.rcnet import Network

BUFFER = "sky130_fd_sc_hd__buf_2"
TC2_VIA = -1.903e-7
INVERTER = "sky130_fd_sc_hd__inv_4"


# pytest.approx also allows 1e-12 absolute, which would pass any ohm of a small element
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# EDGES
@pytest.mark.parametrize("cell, stages, first, end_first", [
    (BUFFER, 5, "rise", "rise"),
    (INVERTER, 6, "fall", "fall"),
    (INVERTER, 5, "fall", "rise"),
])
def test_edges_at_both_ends(cell, stages, first, end_first):
    context = chains.measure_context(Chain("c", cell, "met2", 1.0, stages), 1.8)
    second = "rise" if first == "fall" else "fall"
    assert (context["first"], context["second"]) == (first, second)
    assert context["end_first"] == end_first
    assert context["end_second"] == ("rise" if end_first == "fall" else "fall")
    assert (context["start"], context["end"], context["mid"]) == ("a1", f"a{stages + 1}", 0.9)


def test_ring_chains_follow_the_ring_table():
    found = {chain.name: chain for chain in chains.ring_chains()}
    assert len(found) == 9
    assert found["c_inv4_m2"].stages == 6 and found["c_inv4_m2"].inverting
    assert found["c_buf8_m4_10mm"].wire == "w_met4_10mm"
    assert found["c_buf2_m2"].wire == "w_met2_1mm" and not found["c_buf2_m2"].inverting


# GRADIENT CONFIGURATIONS
@pytest.mark.parametrize("base, step, segments", [(70.0, 10.0, (80.0, 90.0, 100.0)), (110.0, -10.0, (100.0, 90.0, 80.0))])
def test_gradient_configurations(base, step, segments):
    gradient, uniform, mean = chains.gradient_configurations(Chain("c", BUFFER, "met2", 1.0, 3), base, step)
    assert (gradient.devices, gradient.wires) == (base, (base,) + segments)
    assert (uniform.devices, uniform.wires) == (base, (base,) * 4)
    assert (mean.devices, mean.wires) == (90.0, (90.0,) * 4)
    assert gradient.hottest == max((base,) + segments)


def toy_network():
    return Network("toy", "d", "s", [("d", "m", 100.0, "met2"), ("m", "s", 7.0, "via")], {"m": 1e-15, "s": 2e-15})


def test_each_segment_scaled_at_its_own_temperature(kit):
    coefficients = thermal.kit_coefficients(kit)
    gradient, _, _ = chains.gradient_configurations(Chain("c", BUFFER, "met2", 1.0, 3))
    networks = chains.configuration_networks(toy_network(), gradient, coefficients)
    assert len(networks) == 4

    # res_generic_m2 and mrcvia of the kit, from tref 30 C
    for network, temp in zip(networks, (70.0, 80.0, 90.0, 100.0)):
        (_, _, metal, _), (_, _, via, _) = network.resistors
        delta = temp - 30.0
        assert metal == near(100.0 * (1 + 3.161e-3 * delta - 7.272e-7 * delta * delta), 1e-9)
        assert via == near(7.0 * (1 + 1.081e-3 * delta + TC2_VIA * delta * delta), 1e-9)
        assert network.capacitance == {"m": 1e-15, "s": 2e-15}


def test_chain_deck_holds_each_segment(kit, tmp_path):
    coefficients = thermal.kit_coefficients(kit)
    chain = Chain("c", BUFFER, "met2", 1.0, 2)
    gradient, _, _ = chains.gradient_configurations(chain)
    networks = chains.configuration_networks(toy_network(), gradient, coefficients)
    kit_build = tmp_path / "build"
    (kit_build / "extracted").mkdir(parents=True)
    (kit_build / "extracted" / f"{BUFFER}.spice").write_text(
        f".subckt {BUFFER} A VGND VNB VPB VPWR X\n.ends\n")
    context = chains.chain_context(chain, tmp_path / "deck", networks, kit, kit_build, "tt", 70.0, "gradient")
    deck = spice.render("chain.sp.j2", context, [])
    assert deck.count(f" {BUFFER}\n") == 4
    assert "XWs2 y2 a3 seg2" in deck and "Xload a3 0 0 vpwr vpwr open" in deck
    for index, temp in enumerate((70.0, 80.0, 90.0)):
        written = (tmp_path / "deck" / "wires" / f"seg{index}.sp").read_text()
        ohms = float(next(line.split()[3] for line in written.splitlines() if line.startswith("Rmet2")))
        delta = temp - 30.0
        assert ohms == near(100.0 * (1 + 3.161e-3 * delta - 7.272e-7 * delta * delta), 1e-5)


def test_wrong_number_of_wires_fails(kit, tmp_path):
    with pytest.raises(chains.ChainError, match="3 wire networks for 3 stages"):
        chains.chain_context(Chain("c", BUFFER, "met2", 1.0, 3), tmp_path, [toy_network()] * 3, kit,
                             tmp_path, "tt", 25.0, "")


# SECOND COMPUTATION
# A chain of n equal stages, each driven through the same wire, is n times one stage. buf_2's rising and
# falling stages differ by about 30% at 1.80 V, so a swapped edge or a factor of 2 shows; inv_4 checks
# that the edges flip along an inverting chain. inv_4's own input sees the next stage's Miller charge,
# and the last cell of a chain drives no wire, so its chains carry an end effect of about 2%.
@pytest.fixture(scope="module")
def one_mm_met2(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("chain_wire")
    contacts = extract.tech_contacts(kit.base / "libs.tech" / "magic" / "sky130A.tech")
    wire = next(wire for wire in read_wire_cells() if wire.name == "w_met2_1mm")
    wires.build_wire(kit, wire, folder / wire.name, contacts)
    data = json.loads((folder / wire.name / f"{wire.name}.rc.json").read_text())
    return Network.from_wire(extract.WireNet.from_json(data))


@pytest.mark.ngspice
@pytest.mark.magic
@pytest.mark.parametrize("cell, short, long, tolerance", [(BUFFER, 1, 5, 0.01), (INVERTER, 2, 6, 0.03)])
def test_chain_delay_is_stage_delays(kit, tmp_path, one_mm_met2, cell, short, long, tolerance):
    found = {}
    for stages in (short, long):
        chain = Chain(f"c{stages}", cell, "met2", 1.0, stages)
        context = chains.chain_context(chain, tmp_path / str(stages), [one_mm_met2] * (stages + 1), kit, tmp_path,
                                       "tt", 25.0, "second computation", variant="plain")
        with chains.open_chain_session(context, tmp_path / str(stages) / "session", spice.Cache(tmp_path / "cache"),
                                       kit) as session:
            found[stages] = chains.chain_delay(session, chain, 1.8, "d")
    for edge in ("rise", "fall"):
        assert found[long][edge] == near(found[short][edge] * long / short, tolerance), edge
    if cell == BUFFER:
        assert abs(found[short]["rise"] / found[short]["fall"] - 1) > 0.1
