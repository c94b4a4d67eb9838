import pytest
from pytest import approx as _approx

from kurowire import corners, energy, spice
from kurowire.energy import Cycle, EnergyError

CORNER = corners.parse("tt_025C_0v40")
VDD = 0.4


def approx(value):
    """Relative only: the default absolute tolerance of 1e-12 would pass any femtojoule."""
    return _approx(value, rel=1e-9, abs=0)


@pytest.fixture
def model(cases):
    return energy.read_cell(cases / "boost_energy.lib")


# READING THE LIBRARY
def test_library_gives_leakage_and_every_table(model):
    assert (model.leak_low, model.leak_high) == (approx(5e-9), approx(0.6e-9))
    # at the first grid point, in SI units
    assert model.at("cell_rise", 500e-9, 0.5e-15) == approx(2e-6)
    assert model.at("rise_power", 500e-9, 0.5e-15) == approx(17e-15)


def test_table_between_points_by_hand(model):
    # 1 us lies a third of the way from 0.5 to 2 us, 1 fF a seventh of the way from 0.5 to 4 fF
    weights = (2 / 3 * 6 / 7, 1 / 3 * 6 / 7, 2 / 3 / 7, 1 / 3 / 7)
    corner_values = (17.0, 17.5, 16.0, 15.8)
    assert model.at("rise_power", 1e-6, 1e-15) == approx(sum(w * v for w, v in zip(weights, corner_values)) * 1e-15)


def test_table_in_the_last_interval_of_both_axes(model):
    # halfway along the last slew interval (2 to 8 us) and a quarter along the load interval
    expected = (0.5 * 0.75 * 0.0175 + 0.5 * 0.75 * 0.019 + 0.5 * 0.25 * 0.0158 + 0.5 * 0.25 * 0.0149) * 1e-12
    assert model.at("rise_power", 5e-6, 0.5e-15 + 0.25 * 3.5e-15) == approx(expected)


def test_library_without_the_cell_fails(cases, tmp_path):
    text = (cases / "boost_energy.lib").read_text().replace('cell ("kurowire__boost_drv")', 'cell ("other")')
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(EnergyError, match="holds no kurowire__boost_drv"):
        energy.read_cell(tmp_path / "other.lib")


def test_library_without_a_leakage_state_fails(cases, tmp_path):
    text = (cases / "boost_energy.lib").read_text().replace('when : "!A";', 'when : "B";')
    (tmp_path / "state.lib").write_text(text)
    with pytest.raises(EnergyError, match="no leakage_power when !A"):
        energy.read_cell(tmp_path / "state.lib")


def test_library_without_a_fall_table_fails(cases, tmp_path):
    # a library that leaves the falling edge out has no energy to check at that corner
    text = (cases / "boost_energy.lib").read_text().replace("fall_power (", "fall_other (")
    (tmp_path / "fall.lib").write_text(text)
    with pytest.raises(EnergyError, match="no fall_power table"):
        energy.read_cell(tmp_path / "fall.lib")


def test_garbled_or_missing_library_fails(tmp_path, cases):
    with pytest.raises(Exception, match="missing"):
        energy.read_cell(tmp_path / "none.lib")
    text = (cases / "boost_energy.lib").read_text()
    (tmp_path / "garbled.lib").write_text(text.replace("cell (", "cell ((", 1))
    with pytest.raises(Exception, match="parse"):
        energy.read_cell(tmp_path / "garbled.lib")


# FIGURES
def values(**changes):
    found = dict(charge_first=-90e-15, charge=-100e-15, current_high=-1e-9, current_low=-10e-9, npts=3000.0,
                 x_0=11e-6, inbar_0=12e-6, x_1=21.5e-6, inbar_1=22e-6, x_2=31e-6, inbar_2=32e-6, x_3=41.5e-6,
                 inbar_3=42e-6, boost_n_high_a=0.4, boost_n_high_b=0.4, boost_n_low_a=0.69, boost_n_low_b=0.69,
                 boost_p_high_a=-0.3, boost_p_high_b=-0.3, boost_p_low_a=0.0, boost_p_low_b=0.0)
    found.update(changes)
    return found


def test_cycle_energy_by_hand(model):
    # 200 fC from 0.4 V is 80 fJ; A is low for half the 1 us ramp and the last hold less half the ramp, 10 us in
    # all, at 5 nW (50 fJ), and high for 10 us at 0.6 nW (6 fJ); the load takes 0.16 fJ
    cycle = Cycle(10e-6, 1e-6, 1e-8)
    found = energy.figures(values(charge=-200e-15, charge_first=-190e-15), cycle, model, VDD, 1e-6, 1e-15)
    low_time = 0.5e-6 + (50e-6 - 40e-6 - 0.5e-6)      # from the cycle's start to mid-ramp, and after the fall
    high_time = 10e-6
    hand = 200e-15 * 0.4 - 5e-9 * low_time - 0.6e-9 * high_time - 1e-15 * 0.4 ** 2
    assert low_time == approx(10e-6)
    assert found["supplied_j"] == approx(80e-15)
    assert found["cycle_j"] == approx(hand)          # 80 - 50 - 6 - 0.16 = 23.84 fJ
    assert found["cycle_j"] == approx(23.84e-15)
    table = model.at("rise_power", 1e-6, 1e-15) + model.at("fall_power", 1e-6, 1e-15)
    assert found["error"] == approx(hand / table - 1)
    # the run's own held power in place of the library's leakage: 10 nA and 1 nA from 0.4 V, 4 nW and 0.4 nW
    assert (found["held_low_w"], found["held_high_w"]) == (approx(4e-9), approx(0.4e-9))
    assert found["own_leakage_j"] == approx(80e-15 - 4e-9 * low_time - 0.4e-9 * high_time - 0.16e-15)
    # the first cycle, from signoff's start state, 10 fC less: 4 fJ less
    assert found["first_cycle_j"] == approx(hand - 4e-15)


@pytest.mark.parametrize("late", range(8))
def test_settling_takes_the_latest_after_any_edge(late):
    cycle = Cycle(10e-6, 1e-6, 1e-8)
    base = {}
    for k, edge in enumerate(cycle.edges):
        base.update({f"x_{k}": edge + 1e-6, f"inbar_{k}": edge + 1.5e-6})
    name = sorted(base)[late]
    base[name] += 3e-6
    edge = cycle.edges[int(name[-1])]
    assert energy.settling(values(**base), cycle) == approx(base[name] - edge)


@pytest.mark.parametrize("moved", ["boost_n_high_b", "boost_n_low_b", "boost_p_high_b", "boost_p_low_b"])
def test_drift_takes_the_greatest_move(moved):
    found = values()
    found[moved] += 0.004        # 1% of 0.4 V, the greatest; another node moves 0.5%
    other = "boost_p_low_b" if moved != "boost_p_low_b" else "boost_n_high_b"
    found[other] -= 0.002
    assert energy.drift(found, VDD) == approx(0.01)


@pytest.mark.parametrize("error, passes", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_bound_just_inside_and_past(error, passes):
    assert energy.passed({"tt_025C_0v40": dict(error=error)}) == passes


def test_a_failed_corner_fails_the_check():
    assert not energy.passed({"tt_025C_0v40": dict(error=0.0), "tt_000C_0v42": "a measure failed"})


# RUNS
def test_cycle_deck_starts_from_a_low_with_the_boosted_node_and_saves_the_inner_nodes(kit, tmp_path):
    cycle = Cycle(10e-6, 1e-6 / 0.6, 1e-8)
    deck = energy.cycle_deck("cells/kurowire__boost_drv.sp", CORNER, kit, cycle, 1e-15)
    assert f".ic v(xdut.boost_n)={1.75 * VDD:.10g} v(xdut.boost_p)=0" in deck
    assert ("VA a 0 pwl(0 0 1e-05 0 1.166666667e-05 0.4 2e-05 0.4 2.166666667e-05 0 3e-05 0 3.166666667e-05 0.4 "
            "4e-05 0.4 4.166666667e-05 0)") in deck
    assert "kw_charge_first__cycle integ vpwr#branch from=1e-05 to=3e-05" in deck
    assert "kw_charge__cycle integ vpwr#branch from=3e-05 to=5e-05" in deck
    assert "kw_current_low__cycle avg vpwr#branch from=4.9e-05 to=5e-05" in deck
    # X rises after the first and third edges, and in_bar falls
    assert "kw_x_2__cycle when v(x)=0.392 rise=1 td=3e-05" in deck
    assert "kw_inbar_3__cycle when v(xdut.in_bar)=0.392 rise=1 td=4e-05" in deck
    assert "save v(a) v(x) vpwr#branch v(xdut.in_bar) v(xdut.boost_n) v(xdut.boost_p)" in deck
    assert ".temp 25" in deck and "CLOAD x 0 1e-15" in deck


def test_run_with_a_failed_measure_fails(tools, kit, tmp_path, monkeypatch):
    deck = "* deck\n.control\nmeas tran kw_charge__cycle integ vpwr#branch from=0 to=1\nquit\n.endc\n.end\n"
    monkeypatch.setenv("FAKE_NGSPICE", "")
    with pytest.raises(EnergyError, match="no value for charge_first, current_high"):
        energy.run_deck(deck, tmp_path / "run", "cycle", spice.Cache(tmp_path / "cache"), kit)


def test_cycle_at_tt_025C_0v40_settles_and_measures(kit, tmp_path, cases):
    """One real cycle against the made-up library: the run settles and the supply gives a positive energy;
    the comparison with the written library is made by kurowire energy in make sample."""
    found = energy.check(cases / "boost_energy.lib", CORNER, tmp_path / "run", spice.Cache(tmp_path / "cache"), kit)
    assert found["drift"] <= energy.BOOSTED_DRIFT
    assert found["settling_s"] <= found["hold_s"] / energy.HOLD_MARGIN * 1.01
    assert found["supplied_j"] > 0 and found["held_low_w"] > found["held_high_w"] > 0


def test_library_gives_its_ramp_fraction(model):
    # the made-up library's slew thresholds are 20% and 80%
    assert model.ramp_fraction == approx(0.6)
