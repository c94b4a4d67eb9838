import tomllib
from pathlib import Path

import pytest

from kurowire import corners
from kurowire.characterize import CharacterisationError, netlist_for
from kurowire.cli import SAMPLE

ROOT = Path(__file__).resolve().parent.parent


def _config(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


# ONE NETLIST KIND A CONFIGURATION
def test_rc_and_plain_samples_are_separate_configurations():
    extracted = _config("sample_rc.toml")
    plain = _config("sample_plain.toml")
    assert extracted["library"].get("parasitics") == "c"
    assert "parasitics" not in plain["library"]
    assert "netlist" not in plain["library"]


def test_sample_configurations_name_the_sample():
    expected = {variant: ({f"sky130_fd_sc_hd__{cell}" for cell in cells}, {corner.name for corner in corner_list})
                for variant, cells, corner_list, _ in SAMPLE}
    for variant, name in (("rc", "sample_rc.toml"), ("plain", "sample_plain.toml")):
        config = _config(name)
        assert set(config["library"]["cells"]) == expected[variant][0]
        assert {corner["name"] for corner in config["corner"]} == expected[variant][1]
        for corner in config["corner"]:
            parsed = corners.parse(corner["name"])
            assert (corner["vdd"], corner["temp"], corner["process"]) == (parsed.vdd, parsed.temp, parsed.process)
            assert corner["lib"] == [f"build/lib/{variant}/{parsed.name}/kurowire_{variant}__{parsed.name}.lib"]


def test_make_test_runs_both_samples():
    makefile = (ROOT / "Makefile").read_text()
    assert "signoff run signoff/sample_rc.toml" in makefile
    assert "signoff run signoff/sample_plain.toml" in makefile


# NETLIST RULE
def test_rc_netlist_is_the_signoff_extraction(tmp_path, kit):
    with pytest.raises(CharacterisationError, match="missing"):
        netlist_for("sky130_fd_sc_hd__buf_2", "rc", kit, tmp_path)
    extracted = tmp_path / "extracted" / "sky130_fd_sc_hd__buf_2.spice"
    extracted.parent.mkdir()
    extracted.write_text("* stand-in\n")
    assert netlist_for("sky130_fd_sc_hd__buf_2", "rc", kit, tmp_path) == extracted
    assert netlist_for("sky130_fd_sc_hd__buf_2", "plain", kit, tmp_path) == kit.cell_spice
    assert netlist_for("sky130_fd_sc_hd__buf_2", "boost", kit, tmp_path) == extracted
    with pytest.raises(CharacterisationError, match="variant 'boosted' has no netlist rule"):
        netlist_for("sky130_fd_sc_hd__buf_2", "boosted", kit, tmp_path)


# RELEASE CONFIGURATIONS
@pytest.mark.parametrize("name, variant", [("chains", "rc"), ("chains_plain", "plain")])
def test_release_configuration_is_generated_from_lock_and_list(name, variant):
    from kurowire.configs import release_config
    from kurowire.pending import pending_rows

    assert (ROOT / "signoff" / f"{name}.toml").read_text() == release_config(name, pending_rows())
    config = _config(f"{name}.toml")
    assert config["include"] == f"signoff/{name}.limits.toml"
    assert {corner["name"] for corner in config["corner"]} <= {corner.name for corner in corners.variant_corners(variant)}


def test_listed_corner_loses_its_lib():
    from kurowire.configs import release_config

    text = release_config("chains_plain", {"chains_plain:liberty:ss_100C_1v40/present": "median 12%",
                                           "chains_plain:liberty:sky130_fd_sc_hd__buf_2/ss_100C_1v60/present": "x",
                                           "chains:liberty:ff_100C_1v65/present": "another configuration"})
    assert 'name = "ss_100C_1v40"' not in text
    assert 'name = "ss_100C_1v60"' in text
    assert 'name = "ff_100C_1v65"' in text
    assert text.count("[[corner]]") == 15


def test_listed_cells_and_corners_are_read_by_key():
    from kurowire.cli import listed_cells, listed_corners

    rows = {"chains:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present": "misses by 2.1",
            "chains:liberty:ss_100C_1v40/present": "median 10.8%",
            "chains_plain:liberty:sky130_fd_sc_hd__buf_2/ss_100C_1v40/present": "another configuration",
            "chains:arcs:something": "not a left-out part",
            "characterize:kurowire__boost_drv/tt_025C_0v38/A-X/fall": "signoff reads 10.3% off",
            "characterize:boost": "not an edge"}
    assert listed_cells("chains", rows) == {("sky130_fd_sc_hd__buf_8", "tt_025C_1v80"): "misses by 2.1",
                                            ("kurowire__boost_drv", "tt_025C_0v38", "A-X/fall"): "signoff reads 10.3% off"}
    assert listed_corners("chains", rows) == {"ss_100C_1v40": "median 10.8%"}


def test_left_out_cell_must_be_listed():
    from kurowire.cli import check_left_out

    records = [dict(cell="sky130_fd_sc_hd__buf_8", corner="tt_025C_1v80", failures=["A rise: misses"]),
               dict(cell="sky130_fd_sc_hd__buf_2", corner="tt_025C_1v80", failures=[])]
    assert check_left_out("chains", records, {}) == [
        "chains:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present is left out (A rise: misses) and not on signoff/pending"]
    assert check_left_out("chains", records,
                          {"chains:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present": "misses"}) == []


# SESSION GROUPS
def test_one_session_group_a_cell_process_and_temperature():
    from kurowire.characterize import session_groups

    corner_list = [corners.parse(name) for name in ("tt_025C_0v60", "tt_025C_1v80", "tt_125C_1v80", "ss_100C_1v60")]
    groups = session_groups(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand2_1"], corner_list)
    assert len(groups) == 6
    assert groups[0] == ("sky130_fd_sc_hd__nand2_1", (corner_list[0], corner_list[1]))
    assert {len(found) for _, found in groups} == {1, 2}
    for _, found in groups:
        assert len({(corner.process, corner.temp) for corner in found}) == 1


def test_left_out_edge_must_be_listed_under_the_projects_key():
    from kurowire.cli import check_left_out

    entry = dict(arc="A-X/fall", reason="misses by 7.64 times")
    records = [dict(cell="kurowire__conv_drv", corner="tt_025C_0v40", failures=[], left_out_arcs=[entry])]
    key = "characterize:kurowire__conv_drv/tt_025C_0v40/A-X/fall"
    assert check_left_out("boost", records, {}) == [
        f"{key} is left out (misses by 7.64 times) and not on signoff/pending"]
    assert check_left_out("boost", records, {key: "misses"}) == []
    # a cell left out whole needs no row for its edges
    records[0]["failures"] = ["leakage: held state decays"]
    assert check_left_out("boost", records, {"boost:liberty:kurowire__conv_drv/tt_025C_0v40/present": "x"}) == []


def test_left_out_corner_covers_its_cells():
    from kurowire.cli import check_left_out

    records = [dict(cell="sky130_fd_sc_hd__buf_8", corner="tt_n40C_0v50", failures=["A fall: misses"])]
    assert check_left_out("chains", records, {"chains:liberty:tt_n40C_0v50/present": "every cell misses"}) == []
    assert check_left_out("chains", records, {"chains:liberty:tt_n40C_0v80/present": "another corner"}) != []


# MODEL SET STUDY
@pytest.mark.parametrize("models, folder", [("combined", "build"), ("ngspice", "build/study_ngspice")])
def test_study_config_holds_the_shipped_corners_of_its_model_set(models, folder):
    import tomllib

    from kurowire.configs import study_config
    from kurowire.corners import variant_corners

    parsed = tomllib.loads(study_config(models))
    assert [corner["name"] for corner in parsed["corner"]] == [corner.name for corner in variant_corners("plain")]
    assert all(corner["lib"][0].startswith(f"{folder}/lib/rc/") for corner in parsed["corner"])
    assert parsed["library"]["parasitics"] == "c" and len(parsed["library"]["cells"]) == 5


def test_study_configs_are_no_release_configuration(tmp_path):
    from kurowire.configs import RELEASE, write_study_configs

    names = {path.stem for path in write_study_configs(tmp_path)}
    assert names == {"study_models_combined", "study_models_ngspice"} and not names & set(RELEASE)
