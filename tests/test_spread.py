import math
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from kurowire import boost, corners, owncells, spread
from kurowire.liberty import read_library, read_table
from kurowire.rcnet import Network
from kurowire.spread import SpreadError

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIBERTY = ROOT / "lib" / "boost" / "tt_025C_0v40" / "kurowire_boost__tt_025C_0v40.lib"
CENTRE = corners.parse("tt_025C_0v40")


# CORNERS
def test_boost_window_is_nine_tt_corners():
    found = corners.variant_corners("boost")
    assert [(corner.process, corner.vdd, corner.temp) for corner in found] == [
        ("tt", vdd, temp) for temp in (0.0, 25.0, 40.0) for vdd in (0.38, 0.40, 0.42)]
    assert [corner.name for corner in found] == [
        "tt_000C_0v38", "tt_000C_0v40", "tt_000C_0v42", "tt_025C_0v38", "tt_025C_0v40", "tt_025C_0v42",
        "tt_040C_0v38", "tt_040C_0v40", "tt_040C_0v42"]


def test_extremes_and_centre_lie_in_the_window():
    window = {corner.name for corner in corners.variant_corners("boost")}
    assert {corner.name for corner in spread.EXTREMES} == {"tt_000C_0v38", "tt_000C_0v42", "tt_040C_0v38",
                                                           "tt_040C_0v42"} <= window
    assert spread.CENTRE.name in window


def test_window_corner_by_name_and_a_stranger_fails():
    assert [corner.name for corner in spread.window_corners(["tt_040C_0v42"])] == ["tt_040C_0v42"]
    with pytest.raises(SpreadError, match="tt_025C_0v39 not a corner of the boost window"):
        spread.window_corners(["tt_025C_0v39"])


# STAGE WAVEFORMS
def ramp(time, start, duration, low, high):
    return np.interp(time, [start, start + duration], [low, high])


def hand_waves(timing, vdd, input_lag=2e-9, far_lag=(7e-9, 5e-9)):
    """The driver's input follows the shaped edges input_lag late; the far end follows it far_lag later (rise, fall),
    each edge a straight ramp as long as the input's."""
    time = np.linspace(0, timing.stop, 200001)
    a = np.full_like(time, vdd)
    rcv = np.full_like(time, vdd)
    for start, low, high in ((timing.fall_at, vdd, 0.0), (timing.rise_at, 0.0, vdd), (timing.fall_again_at, vdd, 0.0)):
        lag = far_lag[0] if high > low else far_lag[1]
        a = np.where(time >= start + input_lag, ramp(time, start + input_lag, timing.ramp, low, high), a)
        rcv = np.where(time >= start + input_lag + lag, ramp(time, start + input_lag + lag, timing.ramp, low, high), rcv)
    return {"time": time, "in": a, "a": a, "rcv": rcv}


def test_stage_delays_against_hand_drawn_waves():
    timing = boost.Timing(1e-8)
    figures = spread.stage_delays(hand_waves(timing, 0.4), CENTRE, timing)
    # both ramps share their duration, so each delay is the far end's lag; the rise is the longer one
    assert figures["delay_rise_s"] == pytest.approx(7e-9, rel=1e-3)
    assert figures["delay_fall_s"] == pytest.approx(5e-9, rel=1e-3)
    assert figures["input_slew_rise_s"] == pytest.approx(0.6 * timing.ramp, rel=1e-3)
    assert figures["input_slew_fall_s"] == pytest.approx(0.6 * timing.ramp, rel=1e-3)


def test_far_end_that_never_moves_gives_no_delay():
    timing = boost.Timing(1e-8)
    waves = hand_waves(timing, 0.4)
    waves["rcv"] = np.full_like(waves["time"], 0.4)
    figures = spread.stage_delays(waves, CENTRE, timing)
    assert math.isnan(figures["delay_rise_s"]) and math.isnan(figures["delay_fall_s"])
    assert not spread.settled(figures, timing)


@pytest.mark.parametrize("share, expected", [(0.999, True), (1.001, False)])
def test_settled_just_inside_and_just_past_the_hold_share(share, expected):
    timing = boost.Timing(1e-8)
    limit = boost.CROSSING_SHARE * boost.HOLD_EDGES * timing.edge
    assert spread.settled(dict(delay_rise_s=share * limit, delay_fall_s=1e-9), timing) is expected
    assert spread.settled(dict(delay_rise_s=1e-9, delay_fall_s=share * limit), timing) is expected


def test_negative_or_missing_delay_is_not_settled():
    timing = boost.Timing(1e-8)
    assert not spread.settled(dict(delay_rise_s=-1e-9, delay_fall_s=1e-9), timing)
    assert not spread.settled(dict(delay_rise_s=float("nan"), delay_fall_s=1e-9), timing)


# STAGE RUN
class StageSession:
    """Stands in for the stage's ngspice session; only its closing is watched."""

    def __init__(self, deck, folder, cache, model_lib, **options):
        self.closed = False

    def close(self):
        self.closed = True


def test_stage_reads_each_window_from_the_file_its_commands_write(monkeypatch, tmp_path):
    sessions, commands, read = [], [], []

    def session(*args, **options):
        sessions.append(StageSession(*args, **options))
        return sessions[-1]

    def windows(session, cache, commands_of, analyse):
        for k in range(3):
            timing = boost.Timing(boost.FIRST_EDGE * 4 ** k)
            commands.append(commands_of(k, timing))
            yield timing, analyse(k, ["kw_npts__probe = 2.000000e+02"], timing)

    def window(lines, path, corner, timing):
        read.append(path)
        return dict(settled=len(read) == 2, edge_s=timing.edge)

    monkeypatch.setattr(spread, "stage_deck", lambda *args: "* stage\n")
    monkeypatch.setattr(spread.spice, "Session", session)
    monkeypatch.setattr(boost, "cached_windows", windows)
    monkeypatch.setattr(spread, "_window", window)
    folder = tmp_path / "stage"
    figures = spread.stage(owncells.CONV, tmp_path / "conv.sp", tmp_path / "wire.sp", CENTRE,
                           Namespace(model_lib=tmp_path / "models.lib"), folder, None)

    # the second window settles, so the third is never read
    assert figures == dict(settled=True, edge_s=4 * boost.FIRST_EDGE)
    assert read == [folder / "stage0.txt", folder / "stage1.txt"]
    assert [line for text in commands for line in text.splitlines() if line.startswith("wrdata")] == [
        "wrdata stage0.txt v(in) v(a) v(rcv)", "wrdata stage1.txt v(in) v(a) v(rcv)"]
    assert sessions[0].closed


# SPREAD AND SPEED-UP
def rows_of(delays):
    """delays: {(cell, corner): (rise, fall)}"""
    return [dict(cell=cell, corner=corner, delay_rise_s=rise, delay_fall_s=fall)
            for (cell, corner), (rise, fall) in delays.items()]


NAMES = [corner.name for corner in spread.EXTREMES]


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_max_less_min_in_either_order(order):
    boosted = [10e-9, 40e-9, 25e-9, 15e-9][::order]
    conventional = [100e-9, 90e-9, 300e-9, 120e-9][::order]
    rows = rows_of({**{(owncells.BOOST, name): (value, 2 * value) for name, value in zip(NAMES, boosted)},
                    **{(owncells.CONV, name): (value, value / 2) for name, value in zip(NAMES, conventional)}})
    found = spread.spread(rows, NAMES)
    assert found[(owncells.BOOST, "rise")] == pytest.approx(30e-9)
    assert found[(owncells.BOOST, "fall")] == pytest.approx(60e-9)
    assert found[(owncells.CONV, "rise")] == pytest.approx(210e-9)
    assert found[(owncells.CONV, "fall")] == pytest.approx(105e-9)


def test_spread_without_a_corner_or_with_a_failed_delay_fails():
    rows = rows_of({(cell, name): (1e-9, 1e-9) for cell in spread.DRIVERS for name in NAMES[:-1]})
    with pytest.raises(SpreadError, match=f"no rise delay of {owncells.BOOST} at {NAMES[-1]}"):
        spread.spread(rows, NAMES)
    rows = rows_of({(cell, name): (1e-9, float("nan") if name == NAMES[0] else 1e-9)
                    for cell in spread.DRIVERS for name in NAMES})
    with pytest.raises(SpreadError, match="no fall delay"):
        spread.spread(rows, NAMES)


def test_speedup_is_conventional_over_boosted_at_each_corner():
    rows = rows_of({(owncells.BOOST, "tt_025C_0v40"): (50e-9, 40e-9), (owncells.CONV, "tt_025C_0v40"): (130e-9, 160e-9),
                    (owncells.CONV, "tt_000C_0v38"): (1e-6, 1e-6)})
    assert spread.speedups(rows) == {("tt_025C_0v40", "rise"): pytest.approx(2.6),
                                     ("tt_025C_0v40", "fall"): pytest.approx(4.0)}


def test_table_prints_paper_figures_beside_and_a_missing_sta_row():
    rows = rows_of({(cell, name): (1e-6 * (k + 1), 2e-6 * (k + 1))
                    for k, name in enumerate(NAMES) for cell in spread.DRIVERS})
    outcome = dict(rows=rows, speedup={}, spread={f"{cell} {edge}": value for (cell, edge), value
                                                  in spread.spread(rows, NAMES).items()},
                   sta=[dict(cell=owncells.CONV, missing="kurowire__conv_drv is left out of x.lib")])
    text = spread.table(outcome)
    assert "| boosted | 3000 | 6000 | 50.2 | 45.1 |" in text
    assert "| ratio, conventional over boosted | 1.00 | 1.00 | 3.34 | 3.57 |" in text
    assert "not computed, kurowire__conv_drv is left out of x.lib" in text


# SECOND COMPUTATION: OPENSTA AGAINST THE TABLES BY HAND
def liberty_arc(cell_group, pin):
    return next(group for group in cell_group.get_groups("pin") if group.args[0] == pin)


def test_sta_stage_against_the_tables_by_hand(tmp_path):
    """A wire of 1 ohm into 100 fF: the stage delay is the driver's table at the shaping driver's output slew
    and the wire's capacitance plus the receiver's pin, each edge from its own tables."""
    library = read_library(SAMPLE_LIBERTY)
    cell = next(group for group in library.get_groups("cell") if group.args[0] == owncells.BOOST)
    timing = next(group for group in liberty_arc(cell, "X").get_groups("timing"))
    pin_a = liberty_arc(cell, "A")
    tables = {name: read_table(timing.get_groups(name)[0]) for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    wire_c = 100e-15
    network = Network("lumped", "d", "s", [("d", "s", 1.0, "met4")], {"s": wire_c})
    input_transition = 1000e-9
    found = spread.sta_stage(owncells.BOOST, network, SAMPLE_LIBERTY, tmp_path, f"{input_transition * 1e9:g}")
    for edge in ("rise", "fall"):
        pin_c = float(pin_a[f"{edge}_capacitance"]) * 1e-12
        slew_a = tables[f"{edge}_transition"].lookup(input_transition, pin_c)
        expected = tables[f"cell_{edge}"].lookup(slew_a, wire_c + pin_c)
        assert found[edge] == pytest.approx(expected, rel=0.01), edge
    assert abs(found["rise"] / found["fall"] - 1) > 0.05     # the two edges differ, so a swap shows


def test_second_computation_hands_opensta_the_ramps_20_to_80_share(monkeypatch, tmp_path):
    handed = {}

    def stage(cell, network, liberty, folder, input_transition, edges):
        handed[cell] = (input_transition, edges)
        return {edge: 60e-9 for edge in edges}

    monkeypatch.setattr(spread, "load_network", lambda build, wire: "network")
    monkeypatch.setattr(spread.thermal, "scale", lambda network, temp, coefficients: network)
    monkeypatch.setattr(spread, "sta_stage", stage)
    rows = [dict(cell=cell, corner=CENTRE.name, ramp_s=250e-9, delay_rise_s=50e-9, delay_fall_s=40e-9)
            for cell in spread.DRIVERS]
    found = spread.second_computation(tmp_path, rows, SAMPLE_LIBERTY, None, tmp_path / "sta")

    # 60% of a 250 ns ramp, in OpenSTA's nanoseconds
    assert handed == {owncells.BOOST: ("150", ("rise", "fall")), owncells.CONV: ("150", ("rise",))}
    assert [(entry["error_rise"], entry.get("error_fall")) for entry in found] == [
        (pytest.approx(0.2), pytest.approx(0.5)), (pytest.approx(0.2), None)]
    assert found[1]["left_out"] == ["fall"]


def test_sta_stage_of_a_cell_not_in_the_liberty_fails(tmp_path):
    from kurowire.chain_sta import ChainStaError

    network = Network("lumped", "d", "s", [("d", "s", 1.0, "met4")], {"s": 100e-15})
    with pytest.raises(ChainStaError):
        spread.sta_stage(owncells.CONV, network, SAMPLE_LIBERTY, tmp_path, "1000")


# PLOT
def test_plot_draws_both_drivers_at_both_temperatures(tmp_path):
    rows = [dict(cell=cell, corner=corner.name, vdd=corner.vdd, temp=corner.temp, delay_rise_s=1e-6 * (k + 1),
                 delay_fall_s=2e-6 * (k + 1)) for k, corner in enumerate(corners.variant_corners("boost"))
            for cell in spread.DRIVERS]
    path = spread.plot(rows, tmp_path / "report")
    assert path == tmp_path / "report" / "boost_spread.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_written_edges_come_from_the_liberty():
    # the committed sample holds conv_drv's rising tables only, its falling edge left out and listed
    assert spread.written_edges(SAMPLE_LIBERTY, owncells.CONV) == ("rise",)
    assert spread.written_edges(SAMPLE_LIBERTY, owncells.BOOST) == ("rise", "fall")
    assert spread.written_edges(SAMPLE_LIBERTY, "nokit__buf_1") == ()


def test_garbled_liberty_fails(tmp_path):
    from kurowire.liberty import LibertyError

    path = tmp_path / "x.lib"
    path.write_text("library (x) { cell (")
    with pytest.raises(LibertyError, match="does not parse"):
        spread.written_edges(path, owncells.CONV)
