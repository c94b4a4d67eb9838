import json

import pytest

from kurowire import chain_sta, chains, extract, spice, wires
from kurowire.chain_sta import ChainStaError
from kurowire.chains import Chain
from kurowire.layout import read_wire_cells
from kurowire.rcnet import Network

BUFFER = "sky130_fd_sc_hd__buf_2"


def report_text(cases):
    return (cases / "chain_sta_rise.txt").read_text() + "\n" + (cases / "chain_sta_fall.txt").read_text()


# REPORT
def test_chain_delay_from_the_path_report(cases):
    # s1/A at 0.400583 ns and load/A at 2.859346 ns rising; falling read from the second report
    found = chain_sta.parse_report(report_text(cases), "s1/A", "load/A")
    assert found["rise"] == pytest.approx(2.859346 - 0.400583, abs=1e-9)
    assert 1.0 < found["fall"] < found["rise"]


def test_missing_pin_or_edge_fails(cases):
    with pytest.raises(ChainStaError, match="no arrival at s9/A"):
        chain_sta.parse_report(report_text(cases), "s9/A", "load/A")
    with pytest.raises(ChainStaError, match="path reports for"):
        chain_sta.parse_report((cases / "chain_sta_rise.txt").read_text(), "s1/A", "load/A")
    with pytest.raises(ChainStaError, match="other edge"):
        chain_sta.parse_report(report_text(cases).replace("^ s1/A", "v s1/A", 1), "s1/A", "load/A")


def test_one_edge_when_the_other_is_left_out(cases):
    rise_only = (cases / "chain_sta_rise.txt").read_text()
    assert set(chain_sta.parse_report(rise_only, "s1/A", "load/A", edges=("rise",))) == {"rise"}
    with pytest.raises(ChainStaError, match="path reports for"):
        chain_sta.parse_report(rise_only, "s1/A", "load/A")


def toy_network():
    return Network("toy", "d", "s", [("d", "m", 100.0, "met2"), ("m", "s", 50.0, "met2")], {"m": 3e-15, "s": 1e-15})


def test_verilog_and_spef_name_every_stage(tmp_path):
    chain = Chain("c_toy", BUFFER, "met2", 1.0, 2)
    verilog = chain_sta.write_chain_verilog(tmp_path / "c.v", chain).read_text()
    assert f"{BUFFER} s0 (.A(in), .X(w0));" in verilog
    assert f"{BUFFER} load (.A(w2), .X(out));" in verilog
    spef = chain_sta.write_chain_spef(tmp_path / "c.spef", chain, [toy_network()] * 3).read_text()
    assert spef.count("*D_NET") == 3
    assert "*I s2:X O" in spef and "*I load:A I" in spef and "*I s1:A I" in spef
    assert "*D_NET w1 4" in spef


# SECOND COMPUTATION
# OpenSTA on the committed plain Liberty and the 5-pi form against the direct ngspice run of the same
# chain, each edge within the specification's path bound of 10%.
@pytest.mark.ngspice
@pytest.mark.magic
@pytest.mark.sta
def test_sta_chain_delay_against_ngspice(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain_sta")
    contacts = extract.tech_contacts(kit.base / "libs.tech" / "magic" / "sky130A.tech")
    wire = next(wire for wire in read_wire_cells() if wire.name == "w_met2_1mm")
    wires.build_wire(kit, wire, folder / wire.name, contacts)
    network = Network.from_wire(extract.WireNet.from_json(json.loads((folder / wire.name / f"{wire.name}.rc.json").read_text())))
    chain = Chain("c_buf2_m2_3", BUFFER, "met2", 1.0, 3)
    networks = [network] * 4
    context = chains.chain_context(chain, folder / "spice", networks, kit, folder, "tt", 25.0, "second computation",
                                   variant="plain")
    with chains.open_chain_session(context, folder / "spice" / "session", spice.Cache(folder / "cache"), kit) as session:
        direct = chains.chain_delay(session, chain, 1.8, "d")
    liberty = chain_sta.ROOT / "lib" / "plain" / "tt_025C_1v80" / "kurowire_plain__tt_025C_1v80.lib"
    timed = chain_sta.chain_sta_delay(chain, networks, liberty, folder / "sta", 0.05)
    for edge in ("rise", "fall"):
        assert timed[edge] == pytest.approx(direct[edge], rel=0.10, abs=0), edge
