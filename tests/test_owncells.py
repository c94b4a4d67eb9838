import csv
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from kurowire import cli, owncells, spice

CASES = Path(__file__).resolve().parent / "cases"
SETTLED = 1e-3        # V


@pytest.fixture(scope="module")
def devices():
    return owncells.read_table()


def table_rows():
    with open(owncells.TABLE, newline="") as handle:
        return {row["device"]: row for row in csv.DictReader(handle)}


def instances(cell):
    """Transistor lines of a committed netlist as (name, nodes, parameters)."""
    found = []
    for line in owncells.netlist_path(cell).read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            parameters = dict(word.split("=") for word in words[6:])
            found.append((words[0][1:], words[1:5], parameters))
    return found


def wells():
    found = {}
    for line in owncells.netlist_path(owncells.BOOST).read_text().splitlines():
        match = re.match(r"D(\w+) .* area=(\S+) pj=(\S+)$", line)
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return found


# COMMITTED NETLISTS
@pytest.mark.parametrize("cell", [owncells.BOOST, owncells.CONV])
def test_committed_netlist_is_what_the_table_gives(cell, devices):
    assert owncells.netlist_path(cell).read_text() == owncells.netlist(cell, devices)


def test_cells_command_writes_and_checks(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(owncells, "CELLS_DIR", tmp_path)
    boost, conv = (tmp_path / f"{cell}.sp" for cell in (owncells.BOOST, owncells.CONV))

    assert cli.main(["cells", "--check"]) == 1
    assert f"{boost} is missing" in capsys.readouterr().err

    assert cli.main(["cells"]) == 0
    assert capsys.readouterr().out.split() == ["wrote", str(boost), "wrote", str(conv)]
    assert cli.main(["cells", "--check"]) == 0

    conv.write_text(conv.read_text().replace(" w=4 ", " w=4.2 "))
    assert cli.main(["cells", "--check"]) == 1
    problems = capsys.readouterr().err.splitlines()
    assert len(problems) == 1 and str(conv) in problems[0]


# DESIGN TABLE
@pytest.mark.parametrize("name, message", [
    ("absent", "the design table is missing"),
    ("wrong_header", "the header must be device,role,w,l,fingers"),
    ("unknown_device", "'N6' is not a device of kurowire__boost_drv"),
    ("sized_twice", "N1 is sized twice"),
    ("missing_c4", "no size for C4"),
    ("unreadable_width", "N1 has an unreadable size"),
    ("zero_width", "N1 needs a positive w and l"),
    ("negative_length", "N1 needs a positive w and l"),
    ("zero_fingers", "at least one finger"),
])
def test_bad_design_table_fails_by_path(name, message):
    path = CASES / f"boost_table_{name}.csv"
    with pytest.raises(owncells.CellTableError) as error:
        owncells.read_table(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


# KIT DIODES
def kit_parameters(subckt):
    text = owncells.kit_diode_path().read_text()
    block = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends\s+{subckt}\s*$", text, re.MULTILINE | re.DOTALL).group(0)
    model = block[block.index("\n.model"):]
    return re.findall(r"^\+\s*(\w+)\s*=\s*(.*?)\s*$", model, re.MULTILINE)


@pytest.mark.parametrize("short", ["pd2nw", "pw2dn", "ps2dn"])
def test_diode_card_is_the_kits_without_series_resistance(short):
    kit = kit_parameters(owncells.KIT_DIODES[short])
    card = owncells.diode_card(short)

    assert card[0] == f".model kurowire_{short} d"
    assert {"rs", "trs"} <= {name for name, _ in kit}
    copied = [tuple(part.strip() for part in line.lstrip("+").split("=", 1)) for line in card[1:]]
    assert copied == [(name, value) for name, value in kit if name not in ("rs", "trs")]


def test_kit_file_without_the_subckt_fails_by_name():
    path = CASES / "diodes_pd2nw_only.spice"
    assert owncells.diode_card("pd2nw", path)[1:] == ["+ level = 3", "+ cj = {sw_nw_pw_cj*1e-12}", "+ mj = 0.4509",
                                                      "+ js = 4.21e-018", "+ n = 1.0791"]
    with pytest.raises(owncells.CellTableError, match="no .subckt sky130_fd_pr__model__parasitic__diode_pw2dn") as error:
        owncells.diode_card("pw2dn", path)
    assert str(path) in str(error.value)


# WELL GEOMETRY
def test_preset_well_by_hand(devices):
    # P4 and P3 side by side: each 0.42 + 2 x 0.18 wide and 0.15 + 2 x 0.29 + 2 x 0.18 high, 0.27 apart
    width, height = 0.78 + 0.27 + 0.78, 1.09
    assert owncells.well_boxes(devices)["DW2"] == pytest.approx((width, height))
    assert wells()["DW2"] == pytest.approx((width * height, 2 * (width + height)), rel=1e-3)
    assert wells()["DW2"] == pytest.approx((1.9947, 5.84), rel=1e-3)


def test_deep_nwell_by_hand(devices):
    # DW3 holds C2 and C3, 12.6 + 0.36 and 0.75 + 0.36 wide, 1.0 + 0.58 + 0.36 high; DW4 holds N4 and N3,
    # 2.1 + 0.36 and 0.42 + 0.36 wide, 0.27 apart, and as high as DW2
    capacitor_well = (12.96 + 0.27 + 1.11, 1.94)
    preset_well = (2.46 + 0.27 + 0.78, 1.09)
    width = capacitor_well[0] + preset_well[0] + 2 * 1.5
    height = max(capacitor_well[1], preset_well[1]) + 2 * 1.5
    assert (width, height) == pytest.approx((20.85, 4.94))
    assert owncells.well_boxes(devices)["DW5"] == pytest.approx((width, height))
    assert wells()["DW5"] == pytest.approx((102.999, 51.58), rel=1e-3)


# AREAS
def test_capacitor_share_by_hand(devices):
    capacitors = (4.56 + 1.11 + 12.96 + 1.11) * 1.94                    # C1, C4, C2 and C3, all 1.0 long
    wells_drawn = 5.94 * 1.94 + 1.83 * 1.09 + 20.85 * 4.94              # DW1, DW2 and DW5
    # N1, P1, N5, P5, NH, PH, N2 and P2, all 0.15 long
    others = (4.36 + 2.36 + 1.36 + 2.36 + 4.36 + 0.78 + 0.78 + 0.78) * 1.09
    found = owncells.areas(devices)
    assert found["capacitors_um2"] == pytest.approx(38.2956)
    assert found["boost_um2"] == pytest.approx(wells_drawn + others)
    assert found["capacitor_share"] == pytest.approx(capacitors / (wells_drawn + others))
    assert found["capacitor_share"] == pytest.approx(0.28325, abs=1e-5)


# NETLIST DEVICES
def test_boosted_netlist_has_each_device_once_at_its_table_size():
    rows = table_rows()
    found = instances(owncells.BOOST)
    assert Counter(name for name, _, _ in found) == Counter(list(owncells.BOOST_DEVICES))
    for name, _, parameters in found:
        row = rows[name]
        assert float(parameters["w"]) == float(row["w"]), name
        assert float(parameters["l"]) == float(row["l"]), name
        assert int(parameters["nf"]) == int(row["fingers"]), name


def test_design_document_gives_each_device_its_table_size():
    """doc/boost.rst's device table repeats the design table's sizes, so it is held to them."""
    lines = (Path(__file__).resolve().parents[1] / "doc" / "boost.rst").read_text().splitlines()
    rules = [number for number, line in enumerate(lines) if line.startswith("====== ")][:3]
    size_column = lines[rules[0]].rindex(" =") + 1
    found = {}
    for line in lines[rules[1] + 1:rules[2]]:
        names = [name.strip() for name in line[:6].split(",")]
        sizes = [size.split(" x ") for size in line[size_column:].split(", ")]
        assert len(names) == len(sizes), line
        for name, (w, l) in zip(names, sizes):
            found[name] = (float(w), float(l))
    assert found == {name: (float(row["w"]), float(row["l"])) for name, row in table_rows().items()}


def test_holder_drives_x_from_in_bar_with_an_lvt_pull_down():
    found = {name: (nodes, line) for name, nodes, line in holder_lines()}
    assert found["NH"][0] == ["X", "in_bar", "VGND", "VNB"] and " sky130_fd_pr__nfet_01v8_lvt " in found["NH"][1]
    assert found["PH"][0] == ["X", "in_bar", "VPWR", "VPB"] and " sky130_fd_pr__pfet_01v8 " in found["PH"][1]


def holder_lines():
    for line in owncells.netlist_path(owncells.BOOST).read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XNH", "XPH"):
            yield words[0][1:], words[1:5], line


def test_conventional_netlist_has_the_output_stage_on_in_bar():
    found = {name: nodes for name, nodes, _ in instances(owncells.CONV)}
    assert sorted(found) == ["N1", "N5", "P1", "P5"]
    elements = [line for line in owncells.netlist_path(owncells.CONV).read_text().splitlines()
                if not line.startswith(("*", ".subckt", ".ends"))]
    assert len(elements) == 4
    assert found["N5"][1] == found["P5"][1] == "in_bar"


# SECOND COMPUTATION
def test_junction_area_is_width_times_diffusion():
    parameters = {name: parameters for name, _, parameters in instances(owncells.BOOST)}["C2"]
    assert float(parameters["ad"]) == pytest.approx(12.6 * 0.29)
    assert float(parameters["ad"]) == pytest.approx(float(parameters["w"]) * owncells.DIFFUSION)


# NGSPICE
def feed(kit, tmp_path_factory, name):
    lines = (CASES / name).read_text().splitlines()
    deck = tmp_path_factory.mktemp("pw2dn") / name
    deck.write_text("\n".join([lines[0], f".lib {kit.model_lib} tt", *owncells.diode_card("pw2dn"), *lines[1:]]) + "\n")
    code, text = spice.run_ngspice(deck, deck.with_suffix(".log"))
    assert code == 0, text[-2000:]
    return {node: float(value) for node, value in re.findall(r"^v\((\w+)\) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def fed_diodes(kit, tmp_path_factory):
    return feed(kit, tmp_path_factory, "pw2dn_feed.sp")


@pytest.fixture(scope="module")
def floating_wells(kit, tmp_path_factory):
    return feed(kit, tmp_path_factory, "pw2dn_float.sp")


@pytest.mark.ngspice
def test_copied_pw2dn_settles_at_its_feed(fed_diodes):
    assert abs(fed_diodes["copy"] - 0.4) < SETTLED


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: with its anode on the 0 V source the kit's own pw2dn settles at "
                                       "0.4 V too; the fault needs the p-well on a high-impedance node, as in the cell")
def test_kits_pw2dn_does_not_settle_at_its_feed(fed_diodes):
    assert abs(fed_diodes["kit"] - 0.4) > SETTLED


# at zero bias no current flows, so both p-wells must sit at their feed
@pytest.mark.ngspice
def test_copied_pw2dn_holds_a_floating_well(floating_wells):
    assert abs(floating_wells["copy"] - 0.4) < SETTLED


@pytest.mark.ngspice
def test_kits_pw2dn_pulls_a_floating_well_off_its_feed(floating_wells):
    assert abs(floating_wells["kit"] - 0.4) > 0.1


# VERILOG MODELS
@pytest.mark.yosys
@pytest.mark.parametrize("cell", [owncells.BOOST, owncells.CONV])
@pytest.mark.parametrize("define, ports", [("", 2), ("-DUSE_POWER_PINS", 6)])
def test_verilog_model_reads_in_yosys(cell, define, ports):
    path = owncells.CELLS_DIR / f"{cell}.v"
    # the A to X path is a $specify2 cell, which sat cannot model, so it is counted and then dropped
    script = (f"read_verilog -specify {define} {path}; hierarchy -check -top {cell}; "
              f"select -assert-count {ports} {cell}/x:*; select -assert-count 1 {cell}/t:$specify2; "
              f"delete {cell}/t:$specify2; sat -prove X A -verify")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "warning" not in result.stdout.lower()
