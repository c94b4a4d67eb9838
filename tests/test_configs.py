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
    with pytest.raises(CharacterisationError):
        netlist_for("sky130_fd_sc_hd__buf_2", "boost", kit, tmp_path)
