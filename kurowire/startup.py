import math
from pathlib import Path

import numpy as np

from . import boost, owncells, spice
from .characterize import netlist_for
from .rings import ports
from .structures import ENABLE

HOLD_S = 20e-3               # each input level is held this long after a clean edge
EDGE_S = 1e-6                # the ideal input's edges, and the enable's
JUDGED_FROM = 0.02           # X is judged from this share of the hold after its edge to the hold's end
HOLD_STEPS = 4000
RING_STAGES = 8
RING_WINDOW_LOOPS = 64       # the ring runs this many loops of eight probe stages after its enable
RING_STEPS = 4000
RING_RISES = 6               # full rising swings of the loop input that a started ring must show in its window
RAMP_S = 1e-6                # the supply's ramp from 0 in the power-up run
ENABLE_AFTER_RAMP_S = 20e-3
SWING_LOW, SWING_HIGH = 0.2, 0.8
POINTS_CAP = boost.POINTS_CAP
MODES = ("dc", "ramp")


class StartupError(RuntimeError):
    pass


# HELD INPUT
def hold_wave(vdd, edge, level):
    """From the preset state with A high, A falls after two probe edges; for a high hold it rises again
    twenty probe edges later. Returns the wave, the end of the last input edge and the rail X must hold."""
    fall = boost.SETTLE_EDGES * edge
    points = [(0, vdd), (fall, vdd), (fall + EDGE_S, 0)]
    if level == "high":
        rise = fall + EDGE_S + boost.HOLD_EDGES * edge
        points += [(rise, 0), (rise + EDGE_S, vdd)]
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points), points[-1][0], points[-1][1]


def hold_point(level, last_edge):
    stop = last_edge + HOLD_S
    return spice.Point(f"hold_{level}", dict(judged=last_edge + JUDGED_FROM * HOLD_S), stop, HOLD_S / HOLD_STEPS,
                       ("xmin", "xmax", "npts"))


def off_rail(values, rail, vdd):
    """The greatest distance of X from its rail over the judged span, as a share of VDD."""
    for name in ("xmin", "xmax"):
        if name not in values or not math.isfinite(values[name]):
            raise StartupError(f"no finite {name} of X over the hold")
    if values["xmin"] > values["xmax"]:
        raise StartupError(f"X's least value over the hold, {values['xmin']:.6g} V, exceeds its greatest, "
                           f"{values['xmax']:.6g} V")
    return max(abs(values["xmin"] - rail), abs(values["xmax"] - rail)) / vdd


def hold(netlist, wire, corner, kit, edge, folder, cache):
    """X held against each input level for HOLD_S after a clean edge, in the probe's circuit."""
    deck = boost.probe_deck(netlist, wire, corner, kit)
    figures = {}
    with spice.Session(deck, Path(folder) / "hold", cache, kit.model_lib, includes=[netlist, wire],
                       label=f"boost hold {corner.name}", points_cap=POINTS_CAP) as session:
        for level in ("low", "high"):
            wave, last_edge, rail = hold_wave(corner.vdd, edge, level)
            point = hold_point(level, last_edge)
            (point,), _ = session.run("boost_hold.cmd.j2", dict(wave=wave), [point], f"with A {level}")
            if point.error:
                raise StartupError(f"{session.label}: the hold with A {level} failed: {point.error}")
            figures[f"hold_{level}_off_rail"] = off_rail(point.values, rail, corner.vdd)
    return figures


# RING START
def ring_circuit(netlist, nand):
    """The enable NAND, then eight boosted drivers, each into the wire; the NAND's B input closes the loop."""
    node = lambda k: "y" if k == 1 else ("b" if k == RING_STAGES + 1 else f"a{k}")
    drivers = [dict(name=f"d{k}", input=node(k), output=f"x{k}", receiver=node(k + 1))
               for k in range(1, RING_STAGES + 1)]
    return dict(nand_ports=ports(nand, ENABLE, {"A": "en", "B": "b", "Y": "y"}), drivers=drivers)


def loop_delay(probe_figures):
    """Eight boosted stages, each rising and falling once, from the probe run's stage delays."""
    delays = [probe_figures.get("delay_fall_s", float("nan")), probe_figures.get("delay_rise_s", float("nan"))]
    if not all(math.isfinite(delay) and delay > 0 for delay in delays):
        raise StartupError(f"the probe run gives stage delays of {delays[0]:.4g} s falling and {delays[1]:.4g} s "
                           f"rising, so the ring has no window")
    return RING_STAGES * sum(delays)


def ring_timing(mode, loop):
    enable = EDGE_S if mode == "dc" else RAMP_S + ENABLE_AFTER_RAMP_S
    window = RING_WINDOW_LOOPS * loop
    return dict(enable=enable, stop=enable + EDGE_S + window, tmax=window / RING_STEPS)


def full_rises(time, values, vdd, start):
    """Rising swings from below SWING_LOW to above SWING_HIGH of VDD after start, and the time each ends."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise StartupError(f"{len(time)} times for {len(values)} values of the loop input")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise StartupError("the loop input's waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise StartupError("the loop input's times are out of order")
    low, high = SWING_LOW * vdd, SWING_HIGH * vdd
    ends, armed = [], False
    for moment, value in zip(time, values):
        if moment < start:
            continue
        if value <= low:
            armed = True
        elif value >= high and armed:
            ends.append(float(moment))
            armed = False
    return ends


def ring_start(netlist, nand, wire, corner, kit, loop, folder, cache):
    """Full rising swings of the loop input after the enable, from the DC state with the enable low and from a
    supply ramp with the enable raised ENABLE_AFTER_RAMP_S later. No boosted node is forced."""
    circuit = ring_circuit(netlist, nand)
    deck = spice.render("ring_start.sp.j2", dict(corner=corner, model_lib=kit.model_lib, netlist=netlist, nand=nand,
                                                 wire=wire, temp=f"{corner.temp:g}", stages=RING_STAGES,
                                                 cell=owncells.BOOST, enable_cell=ENABLE, **circuit), [])
    session = spice.Session(deck, Path(folder) / "ring_start", cache, kit.model_lib, includes=[netlist, nand, wire],
                            saved=["v(b)"], label=f"boost ring start {corner.name}", points_cap=POINTS_CAP)
    figures = {}
    try:
        for mode in MODES:
            timing = ring_timing(mode, loop)
            name = f"ring_{mode}.txt"
            commands = spice.render("ring_start.cmd.j2", dict(vdd=corner.vdd, mode=mode, ramp=RAMP_S, edge=EDGE_S,
                                                              name=name, **timing), [])
            ends = boost.cached_run(session, cache, commands,
                                    lambda lines: loop_rises(lines, session.folder / name, corner.vdd, timing))
            figures[f"ring_start_{mode}_rises"] = len(ends)
            figures[f"ring_start_{mode}_period_s"] = steady_period(ends)
    finally:
        session.close()
    return figures


def loop_rises(lines, path, vdd, timing):
    waves = boost.window_waves(lines, path, ("b",))
    return full_rises(waves["time"], waves["b"], vdd, timing["enable"])


def steady_period(ends):
    """The mean period over the later half of the swings, where the ring has settled; nan below four swings."""
    if len(ends) < 4:
        return float("nan")
    later = ends[len(ends) // 2:]
    return (later[-1] - later[0]) / (len(later) - 1)


# ONE CORNER
def corner_figures(netlist, build, corner, kit, wire, probe_figures, folder, cache):
    nand = Path(netlist_for(ENABLE, "boost", kit, build)).resolve()
    figures = hold(netlist, wire, corner, kit, probe_figures["edge_s"], folder, cache)
    figures.update(ring_start(netlist, nand, wire, corner, kit, loop_delay(probe_figures), folder, cache))
    return figures


def failures(figures):
    """Each held level or start whose figure misses its row, with the figure."""
    failed = []
    for level in ("low", "high"):
        share = figures[f"hold_{level}_off_rail"]
        if share > boost.RAIL_SHARE:
            failed.append(f"X held {100 * share:.1f}% of VDD from its rail with A {level}")
    for mode, words in (("dc", "from its DC state"), ("ramp", "after the supply ramp")):
        rises = figures[f"ring_start_{mode}_rises"]
        if rises < RING_RISES:
            failed.append(f"the ring swung {rises} times {words}, fewer than {RING_RISES}")
    return failed


# REPORT
def table(rows):
    lines = ["| Corner | X from its rail after 20 ms, A low, A high (% of VDD) | Ring swings from DC, after the ramp | "
             "Ring period from DC, after the ramp (ns) | Holds and starts |", "|---|---|---|---|---|"]
    for row in rows:
        if "hold_low_off_rail" not in row:
            continue
        periods = ", ".join("" if not math.isfinite(row[f"ring_start_{mode}_period_s"])
                            else f"{row[f'ring_start_{mode}_period_s'] * 1e9:.5g}" for mode in MODES)
        failed = row["held_failed"]
        lines.append(f"| {row['corner']} | {100 * row['hold_low_off_rail']:.1f}, {100 * row['hold_high_off_rail']:.1f} | "
                     f"{row['ring_start_dc_rises']}, {row['ring_start_ramp_rises']} | {periods} | "
                     f"{'yes' if not failed else 'no: ' + '; '.join(failed)} |")
    return "\n".join(lines) + "\n"
