import math
import re

import numpy as np
import pytest

from kurowire import boost, corners, owncells, spice, startup
from kurowire.rings import RingError
from kurowire.startup import StartupError

VDD = 0.4


def square(periods, period=10e-6, low=0.0, high=VDD, start=0.0, points=40):
    """A square wave that starts low, with straight edges of a tenth of its period."""
    time, values = [start], [low]
    for k in range(periods):
        t0 = start + k * period
        time += [t0 + 0.3 * period, t0 + 0.4 * period, t0 + 0.8 * period, t0 + 0.9 * period]
        values += [low, high, high, low]
    return np.array(time), np.array(values)


# FULL SWINGS
def test_full_rises_count_each_period_once():
    time, values = square(7)
    ends = startup.full_rises(time, values, VDD, 0.0)
    assert ends == pytest.approx([4e-6 + k * 10e-6 for k in range(7)])


def test_full_rises_before_the_start_are_not_counted():
    time, values = square(7)
    assert len(startup.full_rises(time, values, VDD, 35e-6)) == 3


@pytest.mark.parametrize("low, high, expected", [
    (0.2 * VDD, 0.8 * VDD, 5),            # at each limit
    (0.2 * VDD + 1e-3, 0.8 * VDD, 0),     # never low enough to arm
    (0.2 * VDD, 0.8 * VDD - 1e-3, 0),     # never high enough to count
])
def test_full_rises_just_past_each_limit(low, high, expected):
    time, values = square(5, low=low, high=high)
    assert len(startup.full_rises(time, values, VDD, 0.0)) == expected


def test_a_loop_stuck_near_mid_rail_has_no_full_swing():
    time = np.linspace(0, 1e-3, 2001)
    values = 0.5 * VDD + 0.25 * VDD * np.sin(2 * math.pi * time / 1e-4)
    assert startup.full_rises(time, values, VDD, 0.0) == []


@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1.0, 2.0], [0.0, 0.4], "3 times for 2 values"),
    ([0.0], [0.0], "1 times for 1 values"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.4], "not finite"),
    ([0.0, 2.0, 1.0], [0.0, 0.4, 0.0], "out of order"),
])
def test_garbled_loop_waveform_fails(time, values, message):
    with pytest.raises(StartupError, match=message):
        startup.full_rises(time, values, VDD, 0.0)


def test_steady_period_from_the_later_half_by_hand():
    assert startup.steady_period([1.0, 3.0, 4.0, 5.0, 6.0, 8.0]) == pytest.approx((8.0 - 5.0) / 2)
    assert math.isnan(startup.steady_period([1.0, 2.0, 3.0]))


# HELD LEVELS
@pytest.mark.parametrize("values, rail, expected", [
    (dict(xmin=0.01, xmax=0.05), 0.0, 0.05 / VDD),        # the greatest is furthest
    (dict(xmin=-0.03, xmax=0.01), 0.0, 0.03 / VDD),       # the least is furthest
    (dict(xmin=0.30, xmax=0.39), VDD, 0.10 / VDD),    # high rail, least is furthest
    (dict(xmin=0.39, xmax=0.42), VDD, 0.02 / VDD),        # high rail, greatest is furthest
])
def test_off_rail_takes_the_furthest_of_either_extreme(values, rail, expected):
    assert startup.off_rail(values, rail, VDD) == pytest.approx(expected)


@pytest.mark.parametrize("values, message", [
    (dict(xmin=0.0), "no finite xmax"),
    (dict(xmin=math.nan, xmax=0.1), "no finite xmin"),
    (dict(xmin=0.2, xmax=0.1), "exceeds its greatest"),
])
def test_missing_or_garbled_hold_figures_fail(values, message):
    with pytest.raises(StartupError, match=message):
        startup.off_rail(values, 0.0, VDD)


@pytest.mark.parametrize("level, rail, edges", [("low", 0.0, 1), ("high", VDD, 2)])
def test_hold_wave_ends_on_the_rail_of_its_level(level, rail, edges):
    wave, last_edge, found_rail = startup.hold_wave(VDD, 1e-6, level)
    numbers = [float(word) for word in wave.split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert found_rail == rail and levels[-1] == rail
    assert levels[0] == VDD
    assert last_edge == pytest.approx(times[-1])
    assert sum(1 for a, b in zip(levels, levels[1:]) if a != b) == edges
    assert all(b >= a for a, b in zip(times, times[1:]))


def figures(**changes):
    found = dict(hold_low_off_rail=0.03, hold_high_off_rail=0.02, ring_start_dc_rises=19,
                 ring_start_ramp_rises=19)
    found.update(changes)
    return found


@pytest.mark.parametrize("changes, message", [
    (dict(hold_low_off_rail=0.1001), "with A low"),
    (dict(hold_high_off_rail=0.1001), "with A high"),
    (dict(ring_start_dc_rises=startup.RING_RISES - 1), "from its DC state"),
    (dict(ring_start_ramp_rises=startup.RING_RISES - 1), "after the supply ramp"),
])
def test_just_past_each_limit_fails_by_name(changes, message):
    failed = startup.failures(figures(**changes))
    assert len(failed) == 1 and message in failed[0]


def test_at_each_limit_passes():
    assert startup.failures(figures(hold_low_off_rail=0.1, hold_high_off_rail=0.1,
                                    ring_start_dc_rises=startup.RING_RISES,
                                    ring_start_ramp_rises=startup.RING_RISES)) == []


# RING
def test_loop_delay_by_hand():
    assert startup.loop_delay(dict(delay_fall_s=1e-6, delay_rise_s=2e-6)) == pytest.approx(8 * 3e-6)


@pytest.mark.parametrize("delays", [dict(delay_fall_s=math.nan, delay_rise_s=2e-6),
                                    dict(delay_fall_s=1e-6, delay_rise_s=-2e-6), dict(delay_fall_s=1e-6)])
def test_loop_delay_without_both_stage_delays_fails(delays):
    with pytest.raises(StartupError, match="no window"):
        startup.loop_delay(delays)


def test_ring_timing_starts_the_window_at_the_enable():
    dc, ramp = startup.ring_timing("dc", 1e-5), startup.ring_timing("ramp", 1e-5)
    assert dc["enable"] == startup.EDGE_S
    assert ramp["enable"] == pytest.approx(startup.RAMP_S + startup.ENABLE_AFTER_RAMP_S)
    for timing in (dc, ramp):
        assert timing["stop"] - timing["enable"] == pytest.approx(startup.EDGE_S + 64 * 1e-5)


def test_ring_circuit_follows_the_nands_port_order(kit):
    circuit = startup.ring_circuit(owncells.netlist_path(owncells.BOOST), kit.cell_spice)
    assert circuit["nand_ports"] == ["en", "b", "0", "0", "vpwr", "vpwr", "y"]
    drivers = circuit["drivers"]
    assert [(driver["input"], driver["receiver"]) for driver in drivers[:2]] == [("y", "a2"), ("a2", "a3")]
    assert drivers[-1]["receiver"] == "b" and len(drivers) == startup.RING_STAGES


def test_ring_circuit_with_a_port_it_cannot_drive_fails(tmp_path):
    nand = tmp_path / "nand.spice"
    nand.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B C VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(RingError, match="port C of"):
        startup.ring_circuit(owncells.netlist_path(owncells.BOOST), nand)


# SECOND COMPUTATIONS
# A pulse of a period known by hand, through ngspice's own wrdata: the count must be exact
@pytest.mark.ngspice
def test_full_rises_of_a_known_pulse_in_ngspice(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text("* pulse of 10 us\nV1 b 0 pulse(0 0.4 2u 1u 1u 4u 10u)\n.control\ntran 0.1u 95u\n"
                    "wrdata pulse.txt v(b)\n.endc\n.end\n")
    code, text = spice.run_ngspice(deck, tmp_path / "pulse.log")
    assert code == 0, text[-2000:]
    waves = boost.read_waves(tmp_path / "pulse.txt", ("b",))
    # rises end at 2.8 us + 10 us k; after 20 us that is 22.8, ..., 92.8 us
    ends = startup.full_rises(waves["time"], waves["b"], VDD, 20e-6)
    assert len(ends) == 8
    assert ends[0] == pytest.approx(22.8e-6, abs=0.15e-6)
    assert startup.steady_period(ends) == pytest.approx(10e-6, rel=1e-3)


def lumped_wire(path):
    path.write_text(".subckt wire x rcv\nR1 x mid 800\nC1 mid 0 380f\nR2 mid rcv 800\nC2 rcv 0 380f\n.ends wire\n")
    return path.resolve()


# The session's measures against a batch run of the same hold read from its waveform, with the rail
# taken from the input's last level
@pytest.mark.ngspice
def test_hold_figure_against_a_batch_waveform(kit, tmp_path):
    corner = corners.Corner("tt", VDD, 25.0)
    netlist = owncells.netlist_path(owncells.BOOST).resolve()
    wire = lumped_wire(tmp_path / "wire.sp")
    edge = 4.1e-6
    found = startup.hold(netlist, wire, corner, kit, edge, tmp_path, spice.Cache(tmp_path / "cache"))
    for level in ("low", "high"):
        wave, last_edge, _ = startup.hold_wave(VDD, edge, level)
        stop = last_edge + startup.HOLD_S
        deck = boost.probe_deck(netlist, wire, corner, kit).replace(".end\n", "")
        deck += (f".control\nalter @va[pwl]=[ {wave} ]\ntran {startup.HOLD_S / 16000:g} {stop:.9g} 0 "
                 f"{startup.HOLD_S / startup.HOLD_STEPS:g}\nwrdata {level}.txt v(a) v(x)\n.endc\n.end\n")
        path = tmp_path / f"batch_{level}.sp"
        path.write_text(deck)
        code, text = spice.run_ngspice(path, tmp_path / f"batch_{level}.log")
        assert code == 0, text[-2000:]
        waves = boost.read_waves(tmp_path / f"{level}.txt", ("a", "x"))
        rail = VDD if waves["a"][-1] > VDD / 2 else 0.0
        judged = waves["time"] >= last_edge + startup.JUDGED_FROM * startup.HOLD_S
        second = float(np.max(np.abs(waves["x"][judged] - rail))) / VDD
        assert found[f"hold_{level}_off_rail"] == pytest.approx(second, abs=0.005), (level, found)
