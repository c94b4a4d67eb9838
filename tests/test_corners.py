import pytest

from kurowire import corners
from kurowire.corners import Corner, CornerError


@pytest.mark.parametrize("name, process, vdd, temp", [
    ("tt_025C_1v80", "tt", 1.80, 25.0),
    ("tt_n40C_0v60", "tt", 0.60, -40.0),
    ("ff_n40C_1v95", "ff", 1.95, -40.0),
    ("tt_150C_1v80", "tt", 1.80, 150.0),
])
def test_kit_names_parse_and_round_trip(name, process, vdd, temp):
    corner = corners.parse(name)
    assert (corner.process, corner.temp) == (process, temp)
    assert corner.vdd == pytest.approx(vdd)
    assert corner.name == name


@pytest.mark.parametrize("name", ["tt_25C_1v80", "xx_025C_1v80", "tt_025C_1.80", "tt_025C_1v8", "tt_-40C_1v80", ""])
def test_garbled_name_fails(name):
    with pytest.raises(CornerError):
        corners.parse(name)


@pytest.mark.parametrize("temp, extrapolated", [
    (-40.01, True), (-40.0, False), (-39.99, False),
    (124.99, False), (125.0, False), (125.01, True),
])
def test_extrapolated_flag_at_model_limits(temp, extrapolated):
    assert Corner("tt", 1.8, temp).extrapolated is extrapolated


def test_extrapolated_flag_from_temperature_not_name():
    assert Corner("tt", 1.8, 150).extrapolated

    # named tt_125C_1v80, yet past the limit
    corner = Corner("tt", 1.8, 125.4)
    assert corner.name == "tt_125C_1v80"
    assert corner.extrapolated


def test_rc_variant_has_22_distinct_corners():
    found = corners.variant_corners("rc")
    assert len(found) == 22
    assert len(set(found)) == 22
    assert len({corner.name for corner in found}) == 22


def test_unknown_variant_fails():
    with pytest.raises(CornerError):
        corners.variant_corners("boosted")
