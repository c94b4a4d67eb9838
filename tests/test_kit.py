import ast
from pathlib import Path

import pytest

from kurowire import kit as kit_module
from kurowire.kit import Kit, KitError, cell_area, subckt_ports


def test_nokit_is_refused():
    with pytest.raises(KitError):
        Kit.open(name="nokit")


def test_buf2_area_from_kit_lef(kit):
    assert cell_area(kit.cell_lef, "sky130_fd_sc_hd__buf_2") == pytest.approx(1.84 * 2.72)


@pytest.mark.parametrize("lef", ["size_no_by.lef", "size_not_a_number.lef"])
def test_garbled_size_line_fails(cases, lef):
    with pytest.raises(KitError):
        cell_area(cases / lef, "sky130_fd_sc_hd__buf_2")


def test_missing_macro_fails(cases):
    assert cell_area(cases / "buf_2_only.lef", "sky130_fd_sc_hd__buf_2") == pytest.approx(1.84 * 2.72)
    with pytest.raises(KitError):
        cell_area(cases / "buf_2_only.lef", "sky130_fd_sc_hd__inv_4")


def test_buf2_ports_in_kit_order(kit):
    assert subckt_ports(kit.cell_spice, "sky130_fd_sc_hd__buf_2") == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


# the kit reader knows nothing of temperature scaling
def test_kit_does_not_import_thermal():
    names = []
    for node in ast.walk(ast.parse(Path(kit_module.__file__).read_text())):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            names += [f"{node.module or ''}.{alias.name}" for alias in node.names]
    assert names
    assert not [name for name in names if "thermal" in name.split(".")]


# MODEL SETS
@pytest.mark.parametrize("models, folder", [("combined", "combined"), ("ngspice", "ngspice")])
def test_model_set_chooses_the_model_library(kit, models, folder):
    from kurowire.kit import Kit

    assert Kit.open(model_set=models).model_lib == kit.base / "libs.tech" / folder / "sky130.lib.spice"


def test_unknown_model_set_fails():
    from kurowire.kit import Kit, KitError

    with pytest.raises(KitError, match="nokit"):
        Kit.open(model_set="nokit")


@pytest.mark.parametrize("argv", [["--models", "ngspice", "characterize"],
                                  ["--build", "study", "--models", "ngspice", "library"]])
def test_other_model_set_refused_outside_a_study(argv, capsys):
    from kurowire import cli

    assert cli.main(argv) == 2
    assert "serves a study" in capsys.readouterr().err
