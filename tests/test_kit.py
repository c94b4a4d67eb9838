import pytest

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
