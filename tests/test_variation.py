import math
import re
from pathlib import Path

import jinja2
import numpy
import pytest

from kurowire import spice, variation
from kurowire.variation import Device, VariationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BOOST = (ROOT / "cells" / "kurowire__boost_drv.sp", "kurowire__boost_drv")
CONV = (ROOT / "cells" / "kurowire__conv_drv.sp", "kurowire__conv_drv")
# a copy of build/extracted/sky130_fd_sc_hd__clkbuf_4.spice, because the unit tests run before any extraction
CLKBUF = (CASES / "variation_clkbuf_4.spice", "sky130_fd_sc_hd__clkbuf_4")
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
REVIEW_VT = {NFET: 0.694, LVT: 0.611, PFET: 0.766, HVT: 0.897}
VDD = 0.4


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def cell_devices(which):
    netlist, cell = which
    return variation.devices(netlist, cell)


def names_of(drivers, device_list):
    return [variation.instance(driver, device.name, device.model) for driver in drivers for device in device_list]


# DEVICES
def test_boost_driver_devices_in_netlist_order():
    found = cell_devices(BOOST)
    assert [device.name for device in found] == ["xn1", "xp1", "xn5", "xp5", "xnh", "xph", "xc1", "xp4", "xp3", "xn2",
                                                 "xc4", "xc2", "xn4", "xn3", "xp2", "xc3"]
    assert found[0] == Device("xn1", NFET, 4.0, 0.15)
    assert found[4] == Device("xnh", LVT, 4.0, 0.15)
    assert found[6] == Device("xc1", PFET, 4.2, 1.0)
    assert found[-1] == Device("xc3", NFET, 0.75, 1.0)


def test_conv_driver_and_clkbuf_devices():
    assert [device.name for device in cell_devices(CONV)] == ["xn1", "xp1", "xn5", "xp5"]
    clkbuf = cell_devices(CLKBUF)
    assert [device.name for device in clkbuf] == [f"x{k}" for k in range(10)]
    assert {device.model for device in clkbuf} == {NFET, HVT}
    assert clkbuf[0] == Device("x0", HVT, 1.0, 0.15)
    assert clkbuf[1] == Device("x1", NFET, 0.42, 0.15)


def test_continuation_lines_are_joined():
    assert variation.devices(CASES / "variation_faults.sp", "continued") == [Device("xn1", NFET, 1.0, 0.15)]


@pytest.mark.parametrize("cell, message", [
    ("no_model", "device xp1 has no MOS model .'VPB' in its place"),
    ("no_width", "device xn1 has no w"),
    ("unreadable_length", r"device xn1 has an unreadable l \(l=0.1x5\)"),
    ("three_nodes", "device xn1 has 3 nodes, not 4"),
    ("no_device", "no MOS device"),
    ("open_end", "has no .ends"),
    ("missing_cell", "no .subckt missing_cell"),
])
def test_faulty_netlist_fails_by_name(cell, message):
    with pytest.raises(VariationError, match=message):
        variation.devices(CASES / "variation_faults.sp", cell)


def test_missing_netlist_fails_by_name(tmp_path):
    with pytest.raises(VariationError, match=r"netlist .*absent.sp of kurowire__boost_drv is missing"):
        variation.devices(tmp_path / "absent.sp", "kurowire__boost_drv")


def test_instance_names_are_lower_case():
    assert variation.instance("d0", "XN1", NFET) == "m.xd0.xn1.msky130_fd_pr__nfet_01v8"
    assert variation.instance("d", "x0", HVT) == "m.xd.x0.msky130_fd_pr__pfet_01v8_hvt"
    with pytest.raises(VariationError, match="device 'x.1' is not a single word"):
        variation.instance("d", "x.1", NFET)


def test_polarity_by_model():
    assert [variation.polarity(model) for model in (NFET, PFET, HVT)] == [1, -1, -1]
    with pytest.raises(VariationError, match="'nokit_nfet' is not a sky130 nfet or pfet model"):
        variation.polarity("nokit_nfet")


# CROSSING
def exponential(gates, slope=20.0, start=1e-12):
    return [start * math.exp(slope * gate) for gate in gates]


def test_crossing_off_the_grid_in_both_axes():
    gates = [0.0, 0.1, 0.2, 0.3, 0.4]
    currents = exponential(gates)
    # log current is linear in the gate voltage here, so the interpolation is exact
    target = 1e-12 * math.exp(20.0 * 0.237)
    assert variation.log_crossing(gates, currents, target) == near(0.237, 1e-12)


def test_crossing_in_the_last_interval():
    gates = [0.0, 0.1, 0.2, 0.3, 0.4]
    target = 1e-12 * math.exp(20.0 * 0.391)
    assert variation.log_crossing(gates, exponential(gates), target) == near(0.391, 1e-12)


def test_crossing_on_a_grid_point_and_the_first_of_two():
    gates = [0.0, 0.1, 0.2, 0.3]
    assert variation.log_crossing(gates, [1e-9, 1e-7, 1e-8, 1e-6], 1e-7) == near(0.1, 1e-12)
    assert variation.log_crossing(gates, [1e-9, 1e-8, 2e-9, 1e-6], 5e-9) == near(0.1 * math.log(5) / math.log(10), 1e-12)


@pytest.mark.parametrize("currents, message", [
    ([1e-12, 1e-11, 1e-10, 1e-9], "does not reach 1e-08 A up to 0.3 V"),
    ([2e-8, 3e-8, 4e-8, 5e-8], "already at or over"),
    ([1e-9, 0.0, 1e-7, 1e-6], "log is undefined"),
    ([1e-9, 1e-9, 1e-7], "4 gate voltages and 3 currents"),
])
def test_crossing_not_found_fails(currents, message):
    gates = [0.0, 0.1, 0.2, 0.3]
    with pytest.raises(VariationError, match=message):
        variation.log_crossing(gates, currents, 1e-8)


# DRAWS
def chain_lists():
    boost = cell_devices(BOOST)
    return {driver: boost for driver in ("d", "d0", "d1", "d2", "d3")}


def test_draws_follow_the_fixed_order():
    lists = chain_lists()
    found = variation.draws(["d3", "d", "d1", "d0", "d2"], lists, 100, 7)
    assert list(found) == ["d", "d0", "d1", "d2", "d3"]
    assert list(found["d2"]) == ["supply"] + [device.name for device in lists["d2"]]
    # five drivers, each a supply and 16 devices
    sequence = numpy.random.Generator(numpy.random.PCG64(107)).standard_normal(5 * 17)
    flat = [value for driver in found.values() for value in driver.values()]
    assert flat == list(sequence)


def test_sample_alone_equals_sample_in_a_full_run():
    lists = chain_lists()
    drivers = sorted(lists)
    full = [variation.draws(drivers, lists, 1000, sample) for sample in range(12)]
    assert variation.draws(drivers, lists, 1000, 9) == full[9]
    assert variation.draws(drivers, lists, 991, 18) == full[9]
    assert full[8] != full[9]


@pytest.mark.parametrize("base_seed, sample, message", [(-1, 0, "base seed"), (0, 1.5, "sample"),
                                                        (0, -2, "sample")])
def test_draws_refuse_a_bad_seed(base_seed, sample, message):
    with pytest.raises(VariationError, match=message):
        variation.draws(["d"], chain_lists(), base_seed, sample)


def test_draws_need_a_device_list_for_every_driver():
    with pytest.raises(VariationError, match="driver d4 has no device list"):
        variation.draws(["d", "d4"], chain_lists(), 0, 0)


# SETTINGS
def one_driver(z_supply, z_n, z_p):
    draw = {"d0": {"supply": z_supply, "xn1": z_n, "xp1": z_p}}
    loaded = {"m.xd0.xn1.msky130_fd_pr__nfet_01v8": 0.002, "m.xd0.xp1.msky130_fd_pr__pfet_01v8_hvt": -0.014}
    return draw, loaded


def test_settings_by_hand():
    draw, loaded = one_driver(1.5, 2.0, -0.5)
    found = variation.settings(draw, VDD, loaded, {NFET: 0.7, HVT: 0.9, PFET: 0.8})
    assert found["supply"] == {"d0": near(0.4 * (1 + 0.05 / 3 * 1.5), 1e-12)}
    assert found["delvto"]["m.xd0.xn1.msky130_fd_pr__nfet_01v8"] == near(0.002 + 0.05 / 3 * 0.7 * 2.0, 1e-12)
    # a pfet's |V_T| rises as its delvto falls, so z = -0.5 raises delvto
    assert found["delvto"]["m.xd0.xp1.msky130_fd_pr__pfet_01v8_hvt"] == near(-0.014 + 0.05 / 3 * 0.9 * 0.5, 1e-12)


def test_settings_at_zero_keep_the_loaded_values():
    draw, loaded = one_driver(0.0, 0.0, 0.0)
    found = variation.settings(draw, VDD, loaded, REVIEW_VT)
    assert found == dict(supply={"d0": VDD}, delvto=loaded)


def test_settings_without_a_loaded_value_fail():
    draw, loaded = one_driver(0.0, 1.0, 1.0)
    del loaded["m.xd0.xp1.msky130_fd_pr__pfet_01v8_hvt"]
    with pytest.raises(VariationError, match="device xp1 of driver d0 has no loaded delvto"):
        variation.settings(draw, VDD, loaded, REVIEW_VT)


def test_loaded_value_without_a_draw_fails():
    draw, loaded = one_driver(0.0, 1.0, 1.0)
    loaded["m.xd1.xn1.msky130_fd_pr__nfet_01v8"] = 0.0
    with pytest.raises(VariationError, match="loaded delvto without a draw: m.xd1.xn1"):
        variation.settings(draw, VDD, loaded, REVIEW_VT)


def test_one_device_loaded_under_two_models_fails():
    draw, loaded = one_driver(0.0, 1.0, 1.0)
    loaded["m.xd0.xn1.msky130_fd_pr__pfet_01v8"] = 0.0
    with pytest.raises(VariationError, match="are both device xn1 of driver d0"):
        variation.settings(draw, VDD, loaded, REVIEW_VT)


def test_settings_need_a_supply_above_zero():
    draw, loaded = one_driver(0.0, 1.0, 1.0)
    with pytest.raises(VariationError, match="nominal supply must be above 0 V"):
        variation.settings(draw, 0.0, loaded, REVIEW_VT)


def test_settings_without_a_threshold_fail():
    draw, loaded = one_driver(0.0, 1.0, 1.0)
    with pytest.raises(VariationError, match="no .V_T. for model sky130_fd_pr__pfet_01v8_hvt"):
        variation.settings(draw, VDD, loaded, {NFET: 0.7})


# COMMANDS
def test_command_lines():
    names = ["m.xd.x0.msky130_fd_pr__pfet_01v8_hvt"]
    assert variation.read_loaded_commands(names) == ["set numdgt=15", "print @m.xd.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]",
                                                     "set numdgt=6"]
    lines = variation.alter_commands(dict(supply={"d0": 0.41, "d": 0.39}, delvto={names[0]: -0.0125}))
    assert lines == ["alter @vd[dc]=0.39", "alter @vd0[dc]=0.41",
                     "alter @m.xd.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]=-0.0125"]
    with pytest.raises(VariationError, match="supply of d is nan"):
        variation.alter_commands(dict(supply={"d": float("nan")}, delvto={}))


def test_other_error_line_fails():
    with pytest.raises(VariationError, match="no such parameter delvtx"):
        variation.check_alters(["", "Error: no such parameter delvtx."])
    variation.check_alters(["", "Warning: xd:kurowire_pd2nw: IKR too small - model effect disabled!"])
    with pytest.raises(VariationError, match="alter of m.xd.x1.msky130_fd_pr__pfet_01v8: no such device"):
        variation.check_alters("\nError: no such device or model name m.xd.x1.msky130_fd_pr__pfet_01v8\n")


# NGSPICE SESSIONS
def render_case(name, **context):
    return jinja2.Template((CASES / name).read_text(), undefined=jinja2.StrictUndefined,
                           keep_trailing_newline=True).render(**context)


def open_session(deck, folder, kit, includes=()):
    session = spice.Session(deck, folder, spice.Cache(folder / "cache"), kit.model_lib, includes=includes,
                            label=folder.name)
    session.open()
    return session


def send(session, commands):
    lines, _ = session.send(commands)
    return lines


def printed(lines, vector):
    pattern = re.compile(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$")
    values = [float(match.group(1)) for match in map(pattern.match, lines) if match]
    assert len(values) == 1, f"{vector} not printed once in {lines}"
    return values[0]


@pytest.fixture(scope="module")
def clkbuf_pair(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("variation") / "clkbuf_pair"
    netlist = CLKBUF[0]
    session = open_session(render_case("variation_clkbuf_pair.sp.j2", model_lib=kit.model_lib, netlist=netlist,
                                       vdd=VDD), folder, kit, [netlist])
    yield session
    session.close()


@pytest.fixture(scope="module")
def clkbuf_names():
    return names_of(["d", "d0"], cell_devices(CLKBUF))


@pytest.fixture(scope="module")
def loaded_output(clkbuf_pair, clkbuf_names):
    return send(clkbuf_pair, variation.read_loaded_commands(clkbuf_names))


def test_clkbuf_loaded_delvto(loaded_output, clkbuf_names):
    loaded = variation.parse_loaded(loaded_output, clkbuf_names)
    assert list(loaded) == clkbuf_names
    for name, value in loaded.items():
        if name.endswith(HVT):
            assert value == near(-0.014, 1e-12)
        else:
            assert value == 0.0


def test_clkbuf_shift_is_added_to_the_loaded_delvto(clkbuf_pair, loaded_output, clkbuf_names):
    loaded = variation.parse_loaded(loaded_output, clkbuf_names)
    lists = {"d": cell_devices(CLKBUF), "d0": cell_devices(CLKBUF)}
    draw = variation.draws(["d", "d0"], lists, 20, 3)
    wanted = variation.settings(draw, VDD, loaded, REVIEW_VT)
    variation.check_alters(send(clkbuf_pair, variation.alter_commands(wanted)))

    read = variation.parse_loaded(send(clkbuf_pair, variation.read_loaded_commands(clkbuf_names)), clkbuf_names)
    hvt = "m.xd0.x3.msky130_fd_pr__pfet_01v8_hvt"
    assert read[hvt] == near(-0.014 - 0.05 / 3 * 0.897 * draw["d0"]["x3"], 1e-12)
    assert read == {name: near(value, 1e-12) for name, value in wanted["delvto"].items()}
    supply = send(clkbuf_pair, ["set numdgt=15", "print @vd0[dc]", "set numdgt=6"])
    assert printed(supply, "@vd0[dc]") == near(VDD * (1 + 0.05 / 3 * draw["d0"]["supply"]), 1e-12)

    zero = {driver: {key: 0.0 for key in values} for driver, values in draw.items()}
    variation.check_alters(send(clkbuf_pair, variation.alter_commands(variation.settings(zero, VDD, loaded, REVIEW_VT))))
    read = variation.parse_loaded(send(clkbuf_pair, variation.read_loaded_commands(clkbuf_names)), clkbuf_names)
    assert read[hvt] == near(-0.014, 1e-12)


@pytest.mark.parametrize("planted", ["m.xd0.x3.msky130_fd_pr__pfet_01v8", "m.xd1.x3.msky130_fd_pr__pfet_01v8_hvt",
                                     "m.xd0.x10.msky130_fd_pr__nfet_01v8"])
def test_planted_wrong_instance_fails(clkbuf_pair, planted):
    lines = variation.alter_commands(dict(supply={"d": VDD}, delvto={planted: 0.0,
                                                                      "m.xd.x1.msky130_fd_pr__nfet_01v8": 0.0}))
    with pytest.raises(VariationError, match=f"alter of {re.escape(planted)}: no such device"):
        variation.check_alters(send(clkbuf_pair, lines))


def test_planted_wrong_supply_fails(clkbuf_pair):
    with pytest.raises(VariationError, match="alter of vd9: no such device"):
        variation.check_alters(send(clkbuf_pair, variation.alter_commands(dict(supply={"d9": VDD}, delvto={}))))


@pytest.mark.parametrize("value", ["-1.4O000000000000e-02", "", "-1.4e-02 at 25"])
def test_garbled_print_fails(loaded_output, clkbuf_names, value):
    last = [k for k, line in enumerate(loaded_output) if line.startswith("@m.xd0.x9.")]
    assert len(last) == 1 and "= -1.40000000000000e-02" in loaded_output[last[0]]
    garbled = list(loaded_output)
    garbled[last[0]] = garbled[last[0]].replace("= -1.40000000000000e-02", f"= {value}")
    with pytest.raises(VariationError, match="garbled delvto of m.xd0.x9.msky130_fd_pr__pfet_01v8_hvt"):
        variation.parse_loaded(garbled, clkbuf_names)


def test_missing_print_fails(loaded_output, clkbuf_names):
    kept = [line for line in loaded_output if not line.startswith("@m.xd.x4.")]
    with pytest.raises(VariationError, match=r"no delvto read for m.xd.x4.msky130_fd_pr__nfet_01v8$"):
        variation.parse_loaded(kept, clkbuf_names)


def test_print_of_an_unknown_name_fails(clkbuf_pair):
    names = ["m.xd.x1.msky130_fd_pr__nfet_01v8", "m.xd.x1.msky130_fd_pr__pfet_01v8"]
    output = send(clkbuf_pair, variation.read_loaded_commands(names))
    with pytest.raises(VariationError, match="no delvto read for m.xd.x1.msky130_fd_pr__pfet_01v8"):
        variation.parse_loaded(output, names)


# ONE DEVICE
class Bench:
    """A session on the one-device deck, with the device's loaded delvto read once after the deck loads."""

    def __init__(self, model, kit, folder):
        self.name = variation.instance(variation.BENCH_DRIVER, variation.BENCH_DEVICE, model)
        self.session = open_session(variation.device_deck(model, kit), folder, kit)
        output = send(self.session, variation.read_loaded_commands([self.name]))
        self.loaded = variation.parse_loaded(output, [self.name])[self.name]

    def current(self, gate, shift=0.0):
        """|I_D| at |V_GS| = gate, with delvto at its loaded value plus shift."""
        commands = [f"alter @vgate[dc]={gate!r}"]
        commands += variation.alter_commands(dict(supply={}, delvto={self.name: self.loaded + shift}))
        lines = send(self.session, commands + ["op", "set numdgt=15", "print abs(i(vdrain))", "set numdgt=6"])
        variation.check_alters(lines)
        return printed(lines, "abs(i(vdrain))")


@pytest.fixture(scope="module")
def benches(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("variation_devices")
    opened = {}

    def bench(model):
        if model not in opened:
            opened[model] = Bench(model, kit, folder / model)
        return opened[model]

    yield bench
    for each in opened.values():
        each.session.close()


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("variation_thresholds")
    found = {}

    def threshold(model):
        if model not in found:
            found[model] = variation.threshold(model, kit, folder)
        return found[model]

    return threshold


@pytest.mark.parametrize("gate", [0.40, 0.80])
def test_delvto_down_10_mv_equals_gate_up_10_mv(benches, gate):
    bench = benches(NFET)
    assert bench.loaded == 0.0
    assert bench.current(gate, -0.010) == near(bench.current(gate + 0.010), 0.01)


@pytest.mark.parametrize("model", [NFET, PFET, HVT])
def test_positive_z_raises_the_threshold_of_either_type(benches, model):
    bench = benches(model)
    nominal = bench.current(0.4)
    # ngspice's own sign: a positive delvto slows an nfet and speeds a pfet
    assert (bench.current(0.4, 0.010) < nominal) == (model == NFET)

    currents = {}
    for z in (1.0, -1.0):
        draw = {variation.BENCH_DRIVER: {"supply": 0.0, variation.BENCH_DEVICE: z}}
        delvto = variation.settings(draw, VDD, {bench.name: bench.loaded}, REVIEW_VT)["delvto"][bench.name]
        currents[z] = bench.current(0.4, delvto - bench.loaded)
    assert currents[1.0] < nominal < currents[-1.0]


@pytest.mark.parametrize("model, low, high", [(NFET, 0.6, 0.8), (PFET, 0.7, 0.85), (HVT, 0.8, 1.0)])
def test_threshold_by_hand(benches, thresholds, model, low, high):
    found = thresholds(model)
    assert low < found < high
    # the reported gate voltage lies between sweep points, so this checks the interpolation off the grid
    assert 0.01 < found / variation.THRESHOLD_STEP % 1 < 0.99
    assert benches(model).current(found) == near(100e-9 / 0.15, 0.01)


def test_threshold_of_a_model_outside_the_kit_fails(kit, tmp_path):
    with pytest.raises(VariationError, match="'nokit_pfet' is not a sky130 nfet or pfet model"):
        variation.threshold("nokit_pfet", kit, tmp_path)


def test_sweep_file_garbled_or_short_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0e+00  1.0e-12 \n 5.0e-03  1.O-12 \n")
    with pytest.raises(VariationError, match="line 2: unparsed line"):
        variation.read_sweep(path)
    path.write_text(" 0.0e+00  1.0e-12 \n")
    with pytest.raises(VariationError, match="1 sweep points, not 361"):
        variation.read_sweep(path)
    with pytest.raises(VariationError, match="missing, so ngspice wrote no sweep"):
        variation.read_sweep(tmp_path / "absent.txt")


# ZERO SAMPLE ON A BOOSTED CHAIN
def chain_delays(session, tag):
    # meas keeps seven significant digits whatever numdgt says, so this comparison cannot resolve much below 1e-6
    lines = send(session, ["tran 2n 12u 0 10n",
                           f"meas tran kw_rise__{tag} trig v(a_d) val={VDD / 2} rise=1 targ v(y_d0) val={VDD / 2} rise=1",
                           f"meas tran kw_fall__{tag} trig v(a_d) val={VDD / 2} fall=2 targ v(y_d0) val={VDD / 2} fall=2",
                           "destroy all"])
    point = spice.Point(tag, {}, 0, 0, ("rise", "fall"))
    assert spice.parse_point(lines, point) == ""
    assert point.error == ""
    return point.values


def test_zero_sample_repeats_the_nominal_chain(tmp_path, kit):
    netlist = BOOST[0]
    deck = render_case("variation_boost_chain.sp.j2", model_lib=kit.model_lib, netlist=netlist, vdd=VDD)
    session = open_session(deck, tmp_path / "boost_chain", kit, [netlist])
    try:
        nominal = chain_delays(session, "nominal")
        lists = {"d": cell_devices(BOOST), "d0": cell_devices(BOOST)}
        names = names_of(["d", "d0"], lists["d"])
        loaded = variation.parse_loaded(send(session, variation.read_loaded_commands(names)), names)

        ones = {driver: {key: 1.0 for key in ["supply"] + [device.name for device in lists[driver]]}
                for driver in lists}
        variation.check_alters(send(session, variation.alter_commands(variation.settings(ones, VDD, loaded, REVIEW_VT))))
        moved = chain_delays(session, "ones")

        zero = {driver: {key: 0.0 for key in values} for driver, values in ones.items()}
        variation.check_alters(send(session, variation.alter_commands(variation.settings(zero, VDD, loaded, REVIEW_VT))))
        repeated = chain_delays(session, "zero")
    finally:
        session.close()
    assert abs(moved["rise"] / nominal["rise"] - 1) > 0.01
    assert repeated["rise"] == near(nominal["rise"], 1e-6)
    assert repeated["fall"] == near(nominal["fall"], 1e-6)
