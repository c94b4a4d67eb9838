import pytest

from kurowire import characterize, corners, liberty, spice
from kurowire.cells import cell_def
from kurowire.characterize import Job, bench_context, open_session
from kurowire.liberty import Table
from kurowire.spice import Point

CELL = "sky130_fd_sc_hd__buf_2"
BOUNDS = (20e-12, 5e-9, 1e-15, 0.5e-12)  # first row of lib/index_bounds.csv
AC_FREQUENCY = 1e6
AC_LOAD = 10e-15
HOLD = 100e-9
ARC_EXPECTS = ("delay", "slew", "charge", "npts")
ARC_STOP = 3e-9
ARC_TMAX = 5e-12
ARC_TSTART = 10e-12
SLEWS = (100e-12, 200e-12)
LOADS = (10e-15, 30e-15)


# pytest.approx also allows 1e-12 absolute, which would pass any femtofarad, femtojoule or picowatt
def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def job(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    header = liberty.read_header(kit.shipped_liberty("tt_025C_1v80"))
    corner = corners.parse("tt_025C_1v80")
    session = open_session(CELL, "plain", kit.cell_spice, kit, corner.process, corner.temp, folder / "session",
                           spice.Cache(folder / "cache"))
    with session:
        yield Job(CELL, "plain", corner, kit.cell_spice, kit, header, session)


def batch_context(job, driven, held=None):
    """The bench's names for a batch deck of its own: a second circuit, so a second model load."""
    context = bench_context(CELL, "plain", job.netlist, job.kit, job.corner.process, job.corner.temp)
    return dict(context, corner=job.corner, vdd=job.corner.vdd, driven=driven, held=held or {})


# PIN CAPACITANCE
@pytest.mark.ngspice
def test_pin_capacitance_against_ac_admittance(job):
    pin = characterize.pin_capacitance(job, "A", BOUNDS)
    transient = 0.5 * (pin.rise_capacitance + pin.fall_capacitance)

    point = Point("p0", dict(bias=job.corner.vdd / 2, cload=AC_LOAD, frequency=AC_FREQUENCY), 0, 0, ("cac",))
    folder = job.session.folder.parent / "ac_pincap"
    (measured,), _ = spice.simulate("ac_pincap.sp.j2", batch_context(job, "vin_a"), [point], folder,
                                    job.session.cache, name="ac_pincap")
    assert measured.error == ""

    ratio = measured.values["cac"] / transient
    assert 0.85 < ratio < 1.3, f"AC {measured.values['cac']:.4g} F over transient {transient:.4g} F is {ratio:.3f}"


# LEAKAGE
@pytest.mark.ngspice
def test_leakage_against_dc_supply_current(job):
    vdd = job.corner.vdd
    definition = cell_def(CELL)
    by_op = dict(characterize.leakage(job))
    assert list(by_op) == ["!A", "A"]
    assert by_op["!A"] > 1.1 * by_op["A"]

    states = list(definition.states())
    context = batch_context(job, None)
    points = [Point(f"h{n}", {f"vin_{pin.lower()}": level * vdd for pin, level in state.items()}, HOLD, HOLD / 200,
                    ("current", "npts")) for n, state in enumerate(states)]
    points, _ = spice.simulate("leakage_hold.sp.j2", context, points, job.session.folder.parent / "hold",
                               job.session.cache, name="leakage_hold")

    for state, point in zip(states, points):
        assert point.error == ""
        held = -point.values["current"] * vdd
        assert held == near(by_op[definition.when(state)], 0.02)


# INTERNAL ENERGY
@pytest.mark.ngspice
def test_internal_energy_against_second_load(job):
    vdd = job.corner.vdd
    definition = cell_def(CELL)
    leak = dict(characterize.leakage(job))
    load_energy = (LOADS[1] - LOADS[0]) * vdd * vdd

    for edge in ("rise", "fall"):
        context = job.context("A", edge, ())
        points = [Point(f"e{i}{j}", dict(tslew=slew, cload=load, tstart=ARC_TSTART), ARC_STOP, ARC_TMAX, ARC_EXPECTS)
                  for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)]
        points, _ = job.session.run("arc.cmd.j2", context, points, f"energy {edge}")
        assert [point.error for point in points] == [""] * len(points)
        found = {(point.params["tslew"], point.params["cload"]): point for point in points}

        # supply energy between the loads
        for slew in SLEWS:
            supplied = [-found[(slew, load)].values["charge"] * vdd for load in LOADS]
            step = supplied[1] - supplied[0]
            if edge == "rise":
                assert step == near(load_energy, 0.10)
            else:
                assert abs(step) < 0.10 * load_energy

        # internal energy at both loads
        def table(value):
            return Table(SLEWS, LOADS, [[value(slew, found[(slew, load)]) for load in LOADS] for slew in SLEWS])

        charge = table(lambda slew, point: point.values["charge"])
        stop = table(lambda slew, point: point.stop)
        tswitch = table(lambda slew, point: ARC_TSTART + 0.5 * slew / context["ramp_fraction"])
        before, after = characterize._states_around(definition, definition.arcs[0], edge)
        energy = characterize.internal_energy(charge, stop, tswitch, vdd, edge, leak[before], leak[after])
        for row in energy.values:
            assert row[0] > 0
            assert row[1] == near(row[0], 0.15), f"{edge}: internal energy {row[0]:.4g} J, {row[1]:.4g} J"
