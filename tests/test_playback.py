import json

import pytest

from kurowire import corners, extract, grid, reduce, spice, wires
from kurowire.layout import read_wire_cells
from kurowire.liberty import read_header
from kurowire.rcnet import Network
from kurowire.kit import short_name

ROOT = reduce.ROOT


@pytest.fixture(scope="module")
def one_mm_nets(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("playback_wires")
    contacts = extract.tech_contacts(kit.base / "libs.tech" / "magic" / "sky130A.tech")
    built = {}
    for wire in read_wire_cells():
        if wire.name in ("w_met2_1mm", "w_met4_1mm"):
            wires.build_wire(kit, wire, folder / wire.name, contacts)
            data = json.loads((folder / wire.name / f"{wire.name}.rc.json").read_text())
            built[wire.name] = (wire, Network.from_wire(extract.WireNet.from_json(data)))
    return built


# 5-PI PLAYBACK
@pytest.mark.ngspice
@pytest.mark.magic
def test_npi5_playback_on_1mm_runs(one_mm_nets, kit, tmp_path):
    corner = corners.parse("tt_025C_1v80")
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    bounds_table = grid.read_bounds(ROOT / "lib" / "index_bounds.csv")
    cache = spice.Cache(tmp_path / "cache")
    rows = []
    for wire, network in one_mm_nets.values():
        bounds = bounds_table[(short_name(wire.repeater), corner.name)]
        shapes = {"full": network, "npi5": reduce.reduce(network, "npi5")}
        rows += reduce.playback_run(kit, header, corner, wire, shapes, bounds, [100e-12], tmp_path / wire.name, cache,
                                    tmp_path, variant="plain")
    found = reduce.errors(rows)
    assert {entry["layer"] for entry in found} == {"met2", "met4"}
    missed = [f"{e['wire']} {e['quantity']} {e['error_pct']:+.2f}%" for e in found if e["ratio"] > 1.0]
    assert not missed, f"npi5 playback misses the bound: {missed}"
