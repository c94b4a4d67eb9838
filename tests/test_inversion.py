import pytest

from kurowire import inversion
from kurowire.inversion import InversionError


def sweep_of(tc_by_supply, room=1e-9):
    """Delays whose TC is the one given at each supply: d(25) = room, d(-40) = room, d(125) = room (1 + 165 TC)."""
    delays = {temp: {} for temp in inversion.TEMPERATURES}
    for supply, tc in tc_by_supply.items():
        for temp, value in ((-40.0, room), (25.0, room), (125.0, room * (1 + inversion.SPAN * tc))):
            delays[temp][supply] = dict(mean=value, rise=value, fall=value)
    return delays


def crossings_of(tc_by_supply):
    return inversion.crossings(inversion.coefficients(sweep_of(tc_by_supply)))


# COEFFICIENT
def test_coefficient_against_hand_value():
    delays = {-40.0: {0.8: dict(mean=2.0e-9)}, 25.0: {0.8: dict(mean=2.2e-9)}, 125.0: {0.8: dict(mean=2.5e-9)}}
    assert inversion.coefficient(delays, 0.8) == pytest.approx(0.5e-9 / (165 * 2.2e-9), rel=1e-12)


def test_coefficient_of_each_edge():
    delays = {-40.0: {0.8: dict(mean=2.0, rise=3.0, fall=1.0)}, 25.0: {0.8: dict(mean=2.0, rise=3.0, fall=1.0)},
              125.0: {0.8: dict(mean=2.0, rise=2.0, fall=2.0)}}
    assert inversion.coefficient(delays, 0.8, "rise") < 0 < inversion.coefficient(delays, 0.8, "fall")
    assert inversion.coefficient(delays, 0.8, "mean") == 0.0


# CROSSINGS
def test_no_crossing():
    points = inversion.coefficients(sweep_of({0.4: -3e-3, 0.425: -2e-3, 0.45: -1e-3}))
    assert inversion.crossings(points) == []
    assert inversion.inversion_supply(points) is None


def test_one_crossing_interpolated():
    # -1e-3 at 0.600 V and +3e-3 at 0.625 V: zero a quarter of the way
    assert crossings_of({0.575: -2e-3, 0.6: -1e-3, 0.625: 3e-3}) == [pytest.approx(0.60625, abs=1e-9)]


@pytest.mark.parametrize("low, high", [(-1e-3, 3e-3), (3e-3, -1e-3)])
def test_crossing_either_sense(low, high):
    found = crossings_of({0.6: low, 0.625: high})
    assert found == [pytest.approx(0.6 + 0.025 * abs(low) / (abs(low) + abs(high)), abs=1e-9)]


def test_two_crossings_give_the_greatest():
    points = inversion.coefficients(sweep_of({0.5: -1e-3, 0.525: 1e-3, 1.2: 1e-3, 1.225: -3e-3}))
    assert inversion.crossings(points) == [pytest.approx(0.5125, abs=1e-9), pytest.approx(1.20625, abs=1e-9)]
    assert inversion.inversion_supply(points) == pytest.approx(1.20625, abs=1e-9), "inversion supply is not the greatest crossing"


def test_crossing_exactly_on_a_sweep_point():
    assert crossings_of({0.6: -1e-3, 0.625: 0.0, 0.65: 2e-3}) == [pytest.approx(0.625, abs=1e-12)]
    assert crossings_of({0.6: -1e-3, 0.625: 0.0, 0.65: -2e-3}) == []


# LIBRARY FIGURE
@pytest.mark.parametrize("figures", [{"c_a": 0.61, "c_b": 0.74}, {"c_b": 0.74, "c_a": 0.61}])
def test_library_figure_is_the_greatest(figures):
    assert inversion.library_figure(figures) == ("c_b", 0.74)


def test_chain_without_a_crossing_gets_no_figure():
    assert inversion.library_figure({"c_a": None, "c_b": 0.55}) == ("c_b", 0.55)
    assert inversion.library_figure({"c_a": None}) == (None, None)


# MISSING AND FAILED
def test_missing_temperature_fails():
    delays = sweep_of({0.6: 1e-3})
    del delays[125.0]
    with pytest.raises(InversionError, match="no sweep at 125 C"):
        inversion.coefficients(delays)


def test_tc_only_where_every_temperature_has_a_delay():
    delays = sweep_of({0.45: -1e-3, 0.5: -1e-3, 0.525: 1e-3})
    del delays[-40.0][0.45]
    assert [supply for supply, _ in inversion.coefficients(delays)] == [0.5, 0.525]


def test_outside_rows_carry_no_delay():
    rows = [dict(chain="c", temp=-40.0, vdd=0.4, status="outside the working range", rise="", fall="", mean=""),
            dict(chain="c", temp=-40.0, vdd=0.5, status="measured", rise=2e-6, fall=1e-6, mean=1.5e-6)]
    assert inversion.delays_of(rows) == {-40.0: {0.5: dict(rise=2e-6, fall=1e-6, mean=1.5e-6)}}


def test_sweep_steps():
    found = inversion.supplies()
    assert (len(found), found[0], found[-1], found[1]) == (57, 0.4, 1.8, 0.425)
    assert inversion.supplies(step=0.1)[-1] == 1.8
    with pytest.raises(InversionError):
        inversion.supplies(step=0.3)


def test_failed_point_fails_the_sweep(monkeypatch, kit, tmp_path):
    from kurowire import chains, spice
    from kurowire.spice import PointFailed

    class Session:
        label = "fake"

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def run(self, template, context, points, where=""):
            for point in points:
                point.values, point.error = {"far": 0.0 if point.params["level"] == 0 else context["vdd"]}, ""
            return points, len(points)

    def no_edge(*args, **kwargs):
        raise PointFailed("fake: no edge through the chain")

    monkeypatch.setattr(inversion, "load_network", lambda build, name: None)
    monkeypatch.setattr(inversion.thermal, "scale", lambda network, temp, coefficients: network)
    monkeypatch.setattr(inversion, "chain_context", lambda *args, **kwargs: {})
    monkeypatch.setattr(inversion, "open_chain_session", lambda *args: Session())
    monkeypatch.setattr(inversion, "chain_delay", no_edge)
    chain = chains.Chain("c", "sky130_fd_sc_hd__buf_2", "met2", 1.0, 5)
    with pytest.raises(PointFailed, match="no edge"):
        inversion.sweep_chain(chain, 25.0, "build", tmp_path, None, kit, {}, [0.6])
