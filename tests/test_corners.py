import re
import tomllib
from pathlib import Path

import pytest

from kurowire import corners
from kurowire.corners import Corner, CornerError

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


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


# LOCKED CORNER TABLE
def _locked_names(name):
    return [entry["name"] for entry in tomllib.loads((SIGNOFF / name).read_text())["corner"]]


@pytest.mark.parametrize("variant, name, count", [("rc", "chains.limits.toml", 33),
                                                  ("plain", "chains_plain.limits.toml", 16)])
def test_variant_corners_are_the_locked_table(variant, name, count):
    found = corners.variant_corners(variant)
    assert [corner.name for corner in found] == _locked_names(name)
    assert len(set(found)) == count


def test_sample_corners_are_locked_corners():
    assert set(corners.SAMPLE) <= set(corners.variant_corners("rc"))
    assert set(corners.SAMPLE_PLAIN) <= set(corners.variant_corners("plain"))


def test_every_shipped_corner_is_in_both_variants():
    plain = set(corners.variant_corners("plain"))
    assert plain <= set(corners.variant_corners("rc"))
    assert all(corner.process in ("ss", "ff") or corner.vdd == 1.8 for corner in plain)


def test_locked_table_reads_its_corners(cases):
    assert corners.read_locked(cases / "locked_good.toml") == (Corner("tt", 0.5, -40.0), Corner("ss", 1.6, 100.0))


@pytest.mark.parametrize("case, message", [
    ("locked_no_name.toml", "corner 2 has no name"),
    ("locked_garbled_name.toml", "corner 1: corner name 'tt_25C_1v80'"),
    ("locked_vdd_disagrees.toml", "tt_025C_0v80 has vdd = 1.6"),
    ("locked_temp_disagrees.toml", "tt_n40C_0v80 has temp = 40"),
    ("locked_process_disagrees.toml", "ss_100C_1v60 has process = 'ff'"),
    ("locked_twice.toml", "tt_025C_1v80 is listed twice"),
    ("locked_garbled.toml", "locked_garbled.toml"),
    ("locked_missing.toml", "locked corner table is missing"),
])
def test_bad_locked_table_fails_with_path_and_corner(cases, case, message):
    with pytest.raises(CornerError, match=re.escape(message)) as failure:
        corners.read_locked(cases / case)
    assert case in str(failure.value)


def test_missing_locked_file_fails_the_variant(tmp_path):
    with pytest.raises(CornerError, match="missing"):
        corners.variant_corners("rc", locked={"rc": tmp_path / "chains.limits.toml"})


def test_unknown_variant_fails():
    with pytest.raises(CornerError):
        corners.variant_corners("boosted")
