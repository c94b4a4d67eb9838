import pytest

from kurowire import corners, liberty
from kurowire.characterize import library_path
from kurowire.liberty import Arc, CellModel, InputPin, LibertyError, Table

SLEWS = [10e-12, 100e-12]
LOADS = [1e-15, 5e-15, 20e-15]


def small_table(base):
    return Table(SLEWS, LOADS, [[base * (1 + row + 2 * column) for column in range(3)] for row in range(2)])


def small_model():
    tables = {"cell_rise": small_table(100e-12), "rise_transition": small_table(20e-12),
              "cell_fall": small_table(110e-12), "fall_transition": small_table(18e-12)}
    power = {"rise_power": small_table(1e-15), "fall_power": small_table(0.9e-15)}
    return CellModel("sky130_fd_sc_hd__buf_2", 1.84 * 2.72, "X", "(A)", [InputPin("A", 2.1e-15, 1.9e-15)],
                     [Arc("A", "positive_unate", tables, power)], [("!A", 1e-9), ("A", 2e-9)],
                     max_capacitance=20e-15, max_transition=100e-12)


@pytest.fixture(scope="module")
def header(cases):
    return liberty.read_header(cases / "header.lib")


def output_pin(library):
    cell = library.get_groups("cell")[0]
    return next(pin for pin in cell.get_groups("pin") if pin.args[0] == "X")


# SHIPPED HEADER
def test_shipped_header_thresholds_and_units(kit):
    header = liberty.read_header(kit.shipped_liberty("tt_025C_1v80"))
    for edge in ("rise", "fall"):
        assert header.numbers[f"input_threshold_pct_{edge}"] == 50.0
        assert header.numbers[f"output_threshold_pct_{edge}"] == 50.0
        assert header.numbers[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.numbers[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.numbers["slew_derate_from_library"] == 1.0
    assert header.strings["time_unit"] == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")


# percents as written in tests/cases/header.lib
@pytest.mark.parametrize("name, percent", [
    ("input_threshold_pct_rise", 50.0), ("input_threshold_pct_fall", 50.0),
    ("output_threshold_pct_rise", 50.0), ("output_threshold_pct_fall", 50.0),
    ("slew_lower_threshold_pct_rise", 20.0), ("slew_lower_threshold_pct_fall", 20.0),
    ("slew_upper_threshold_pct_rise", 80.0), ("slew_upper_threshold_pct_fall", 80.0),
])
def test_threshold_is_the_written_percent_over_100(header, name, percent):
    assert header.threshold(name) == pytest.approx(percent / 100, rel=1e-12, abs=0)


def test_threshold_not_in_the_header_fails(header):
    with pytest.raises(KeyError):
        header.threshold("slew_lower_threshold_pct")


def test_garbled_header_fails(cases):
    with pytest.raises(LibertyError, match="slew_lower_threshold_pct_rise"):
        liberty.read_header(cases / "header_garbled.lib")


@pytest.mark.parametrize("name", ["no_such_header.lib", "header_no_slew_upper_fall.lib", "header_no_load_unit.lib"])
def test_missing_header_fails(cases, name):
    with pytest.raises(LibertyError):
        liberty.read_header(cases / name)


# TABLE LOOKUP
def curved(slew, load):
    return 1 + 2 * slew + 3 * load + 5 * slew * load + slew * slew


@pytest.fixture(scope="module")
def curved_table():
    slews, loads = [1.0, 2.0, 4.0], [1.0, 3.0, 4.0]
    return Table(slews, loads, [[curved(slew, load) for load in loads] for slew in slews])


def test_lookup_off_grid(curved_table):
    # first interval, u = v = 0.25 between 12, 22, 28 and 48
    assert curved_table.lookup(1.25, 1.5) == pytest.approx(19.125, rel=1e-12)

    # last interval, u = 0.75 and v = 0.25 between 48, 94, 61 and 117
    assert curved_table.lookup(3.5, 3.25) == pytest.approx(87.625, rel=1e-12)


def test_lookup_on_node_is_exact(curved_table):
    assert curved_table.lookup(2.0, 3.0) == curved(2.0, 3.0)
    assert curved_table.lookup(4.0, 4.0) == curved(4.0, 4.0)


def test_lookup_beyond_last_index_extrapolates(curved_table):
    # u = 1.5 and v = 2 on the last interval
    assert curved_table.lookup(5.0, 5.0) == pytest.approx(173.0, rel=1e-12)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([1, 2], [1, 2, 3], [[1, 2], [3, 4]]),
    ([1, 2], [1, 2], [1, 2, 3, 4]),
    ([2, 1], [1, 2], [[1, 2], [3, 4]]),
    ([1, 1], [1, 2], [[1, 2], [3, 4]]),
    ([1, 2], [1, 3, 2], [[1, 2, 3], [4, 5, 6]]),
])
def test_bad_table_fails(index_1, index_2, values):
    with pytest.raises(LibertyError):
        Table(index_1, index_2, values)


# WRITER
def test_two_variants_write_two_files(tmp_path, header):
    corner = corners.parse("tt_025C_1v80")
    paths = {}
    for variant in ("rc", "plain"):
        paths[variant] = library_path(tmp_path, variant, corner)
        liberty.write_library(paths[variant], header, corner, variant, [small_model()])

    assert paths["rc"] != paths["plain"]
    assert all(path.is_file() for path in paths.values())
    names = {variant: liberty.read_library(path).args[0] for variant, path in paths.items()}
    assert names == {"rc": "kurowire_rc__tt_025C_1v80", "plain": "kurowire_plain__tt_025C_1v80"}


def test_library_round_trip(tmp_path, header):
    corner = corners.parse("tt_025C_0v60")
    path = liberty.write_library(tmp_path / "round.lib", header, corner, "rc", [small_model()])
    library = liberty.read_library(path)

    assert library["time_unit"] == header.strings["time_unit"]
    size, unit = library.get_attributes("capacitive_load_unit")[0]
    assert (size, unit) == header.capacitive_load_unit
    for name, value in header.numbers.items():
        assert library[name] == value
    assert library.get_groups("operating_conditions")[0].args[0] == corner.name
    assert library["default_operating_conditions"] == corner.name

    # 600 ps at the largest slew and load, read back in ns and pF
    pin = output_pin(library)
    rise = liberty.read_table(pin.get_groups("timing")[0].get_group("cell_rise"))
    assert rise.values[1, 2] == pytest.approx(600e-12, rel=1e-9, abs=0)
    assert rise.index_2[-1] == pytest.approx(20e-15, rel=1e-9, abs=0)
    assert pin["max_capacitance"] == pytest.approx(0.02)


def test_edge_left_out_writes_no_table_of_it(tmp_path, header):
    model = small_model()
    for arc in model.arcs:
        arc.tables = {name: table for name, table in arc.tables.items() if "fall" not in name}
        arc.power = {name: table for name, table in arc.power.items() if "fall" not in name}
    path = liberty.write_library(tmp_path / "rise.lib", header, corners.parse("tt_025C_0v60"), "rc", [model])
    timing = output_pin(liberty.read_library(path)).get_groups("timing")[0]
    assert timing.get_groups("cell_rise") and timing.get_groups("rise_transition")
    assert not timing.get_groups("cell_fall") and not timing.get_groups("fall_transition")
    assert "fall_power" not in path.read_text()


@pytest.mark.parametrize("temp, extrapolated", [(150.0, True), (125.0, False)])
def test_extrapolated_corner_is_flagged_in_comment(tmp_path, header, temp, extrapolated):
    corner = corners.Corner("tt", 1.8, temp)
    path = liberty.write_library(tmp_path / "flag.lib", header, corner, "rc", [small_model()])
    assert ("EXTRAPOLATED" in str(liberty.read_library(path)["comment"])) is extrapolated
