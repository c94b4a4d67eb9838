import csv
import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, owncells, spice, thermal
from .kit import Kit
from .progress import Progress
from .reduce import load_network
from .spef import write_spice

WIRE = "w_met4_10mm"
LADDER_TEMPERATURES = (-40.0, 25.0, 125.0)
WINDOWS = 12               # probe windows grow by 4 from FIRST_EDGE
FIRST_EDGE = 1e-9          # s
STEPS_PER_EDGE = 400
SETTLE_EDGES = 2           # preset state before the first switch
HOLD_EDGES = 20            # each input level is held this many edge times, longer than a ring half period
POINTS_CAP = 200000
RAMP_SHARE = 0.1           # input ramp over the edge time

# RANGE LIMITS
FORWARD_LIMIT = 0.3        # V, greatest forward bias of any junction
DEVICE_LIMIT = 1.95        # V, greatest voltage between two terminals of any device
RAIL_SHARE = 0.1           # the idle output lies within this share of VDD from its rail
COX_AGREEMENT = 0.25       # C_boost at 1.8 V over W L Cox
EPSILON_0 = 8.854187817e-12

SAVED = ("a", "x", "rcv", "xdut.in_bar", "xdut.boost_n", "xdut.boost_p", "xdut.preset_n", "xdut.preset_p")
PORT_NODES = {"A": "a", "X": "x", "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
CROSSING_SHARE = 0.25      # the output must cross mid-rail within this share of a hold to count as switched


class BoostError(RuntimeError):
    pass


# CORNERS
def ladder_corners():
    """The tt ladder of the locked rc table at -40, 25 and 125 C."""
    return tuple(corner for corner in corners.variant_corners("rc")
                 if corner.process == "tt" and corner.temp in LADDER_TEMPERATURES)


def window_corners():
    return corners.BOOST_WINDOW


# NETLIST
@dataclass(frozen=True)
class Element:
    name: str
    kind: str              # nfet, pfet or diode
    nodes: tuple           # d g s b, or anode cathode
    line: str


_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


def defining_file(path, cell=owncells.BOOST, seen=()):
    """The file that holds .subckt CELL, following .include lines, as signoff hands over a file that includes
    the cell's netlist."""
    path = Path(path)
    if not path.is_file():
        raise BoostError(f"{path}: the netlist of {cell} is missing")
    if path.resolve() in seen:
        raise BoostError(f"{path} includes itself")
    text = path.read_text()
    if re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
        return path.resolve()
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if match:
            included = Path(match.group(1))
            included = included if included.is_absolute() else path.parent / included
            try:
                return defining_file(included, cell, (*seen, path.resolve()))
            except BoostError as error:
                if "no .subckt" not in str(error):
                    raise
    raise BoostError(f"{path}: no .subckt {cell}")


def read_cell(path, cell=owncells.BOOST):
    """The devices and diodes of one subcircuit of a netlist file."""
    path = defining_file(path, cell)
    inside, found, ports = False, [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+") or words[0].startswith(".model"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, tuple(words[2:])
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "Xx" and len(words) >= 6 and words[5] in owncells.MODELS.values():
            kind = "pfet" if words[5] == owncells.PFET else "nfet"
            found.append(Element(words[0][1:], kind, tuple(words[1:5]), line))
        elif words[0][0] in "Dd" and len(words) >= 4:
            found.append(Element(words[0][1:], "diode", tuple(words[1:3]), line))
        else:
            raise BoostError(f"{path}: unparsed line in {cell}: {line.strip()}")
    if ports is None:
        raise BoostError(f"{path}: no .subckt {cell}")
    if tuple(ports) != owncells.PORTS:
        raise BoostError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(owncells.PORTS)}")
    if not found:
        raise BoostError(f"{path}: {cell} has no device")
    return found


def junctions(elements):
    """(label, anode net, cathode net) of every junction; its forward bias is V(anode) - V(cathode)."""
    found = []
    for element in elements:
        if element.kind == "diode":
            anode, cathode = element.nodes
            found.append((element.name, anode, cathode))
            continue
        drain, _, source, body = element.nodes
        for side, net in (("drain", drain), ("source", source)):
            pair = (body, net) if element.kind == "nfet" else (net, body)
            if pair[0] != pair[1]:
                found.append((f"{element.name} {side}", *pair))
    return found


def terminal_pairs(elements):
    """(device, first net, second net) for every two terminals of a device on different nets."""
    found = []
    for element in elements:
        nets = list(dict.fromkeys(element.nodes))
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                found.append((element.name, nets[first], nets[second]))
    return found


def node(net):
    return PORT_NODES.get(net, f"xdut.{net}")


def worst(values, labels):
    """Index, label and value of the greatest entry; a tie keeps the first."""
    if len(values) == 0 or len(values) != len(labels):
        raise BoostError(f"{len(values)} values for {len(labels)} labels")
    index = int(np.argmax(values))
    return labels[index], float(values[index])


# PROBE RUN
@dataclass
class Timing:
    edge: float                # s, the expected edge of the output

    @property
    def ramp(self):
        return RAMP_SHARE * self.edge

    @property
    def fall_at(self):
        return SETTLE_EDGES * self.edge

    @property
    def rise_at(self):
        return self.fall_at + HOLD_EDGES * self.edge

    @property
    def fall_again_at(self):
        return self.rise_at + HOLD_EDGES * self.edge

    @property
    def stop(self):
        return self.fall_again_at + HOLD_EDGES * self.edge

    @property
    def step(self):
        return self.edge / STEPS_PER_EDGE


def input_wave(vdd, timing):
    """Preset state with A high, then A falls, rises and falls again, each level held."""
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in (
        (0, vdd), (timing.fall_at, vdd), (timing.fall_at + timing.ramp, 0), (timing.rise_at, 0),
        (timing.rise_at + timing.ramp, vdd), (timing.fall_again_at, vdd), (timing.fall_again_at + timing.ramp, 0)))


def preset_levels(vdd, instances):
    """The .ic of each boosted node of each instance at its power-up level."""
    return " ".join(f"v({instance}.{net})={vdd if level == 'vdd' else 0:.6g}"
                    for net, level in owncells.PRESET.items() for instance in instances)


def probe_deck(netlist, wire, corner, kit, cell=owncells.BOOST):
    """The probe circuit, sourced once a corner; each window sets the input with alter."""
    return spice.render("boost_probe.sp.j2", dict(cell=cell, corner=corner, model_lib=kit.model_lib, netlist=netlist,
                                                  wire=wire, temp=f"{corner.temp:g}",
                                                  preset=preset_levels(corner.vdd, ("xdut", "xrcv"))), [])


def probe_commands(corner, timing, name):
    return spice.render("boost_probe.cmd.j2", dict(wave=input_wave(corner.vdd, timing), timing=timing, name=name,
                                                   saved=SAVED), [])


def read_waves(path, names=SAVED):
    """wrdata's columns, a time and a value for each vector, as arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise BoostError(f"{path}: ngspice wrote no waveforms")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BoostError(f"{path}: unreadable waveforms: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise BoostError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows for {len(names)} vectors")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossing(time, values, level, start, falling):
    """First time after start at which values cross level in the given sense, by linear interpolation."""
    after = time >= start
    t, v = time[after], values[after]
    above = v > level
    changes = np.nonzero(above[:-1] & ~above[1:])[0] if falling else np.nonzero(~above[:-1] & above[1:])[0]
    if len(changes) == 0:
        return None
    k = changes[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def net_wave(waves, net, vdd):
    name = node(net)
    if name == "0":
        return np.zeros_like(waves["time"])
    if name == "vpwr":
        return np.full_like(waves["time"], vdd)
    if name not in waves:
        raise BoostError(f"net {net} is not among the saved waveforms")
    return waves[name]


def analyse(waves, elements, corner, timing):
    """Boosted levels, efficiency at each boost edge, junction bias, device voltage and idle output levels."""
    vdd = corner.vdd
    time = waves["time"]
    after_fall = time >= timing.fall_at
    before_rise = time <= timing.rise_at
    after_rise = time >= timing.rise_at
    fall_span = after_fall & before_rise
    rise_span = after_rise & (time <= timing.fall_again_at)
    in_bar, boost_n, boost_p = waves["xdut.in_bar"], waves["xdut.boost_n"], waves["xdut.boost_p"]

    figures = dict(corner=corner.name, vdd=vdd, temp=corner.temp, extrapolated=corner.extrapolated, edge_s=timing.edge)
    figures["boost_n_high_v"] = float(boost_n[fall_span].max())
    figures["boost_p_low_v"] = float(boost_p[rise_span].min())

    # efficiency at each boost edge
    in_swing_n = float(in_bar[fall_span].max()) - at(time, in_bar, timing.fall_at)
    in_swing_p = at(time, in_bar, timing.rise_at) - float(in_bar[rise_span].min())
    figures["boost_n_before_v"] = at(time, boost_n, timing.fall_at)
    figures["boost_p_before_v"] = at(time, boost_p, timing.rise_at)
    figures["preset_n_before_v"] = at(time, waves["xdut.preset_n"], timing.fall_at)
    figures["preset_p_before_v"] = at(time, waves["xdut.preset_p"], timing.rise_at)
    figures["in_bar_before_n_v"] = at(time, in_bar, timing.fall_at)
    figures["in_bar_before_p_v"] = at(time, in_bar, timing.rise_at)
    figures["in_bar_swing_n_v"] = in_swing_n
    figures["in_bar_swing_p_v"] = in_swing_p
    figures["eta_probe_n"] = (figures["boost_n_high_v"] - figures["boost_n_before_v"]) / in_swing_n \
        if in_swing_n > 0 else float("nan")
    figures["eta_probe_p"] = (figures["boost_p_before_v"] - figures["boost_p_low_v"]) / in_swing_p \
        if in_swing_p > 0 else float("nan")

    # junctions and device voltages over the whole run
    labels, biases = [], []
    for label, anode, cathode in junctions(elements):
        labels.append(label)
        biases.append(float((net_wave(waves, anode, vdd) - net_wave(waves, cathode, vdd)).max()))
    figures["forward_junction"], figures["forward_bias_v"] = worst(np.array(biases), labels)
    labels, voltages = [], []
    for device, first, second in terminal_pairs(elements):
        labels.append(f"{device} {first}-{second}")
        voltages.append(float(np.abs(net_wave(waves, first, vdd) - net_wave(waves, second, vdd)).max()))
    figures["device_pair"], figures["device_v"] = worst(np.array(voltages), labels)

    # idle output, each level held with the other side preset; the first edge starts from the power-up
    # state, in which neither node is boosted and the output fights, so delays come from the later two
    x = waves["x"]
    figures["x_high_v"] = at(time, x, timing.fall_again_at - timing.ramp)
    figures["x_low_v"] = at(time, x, timing.stop)
    figures["delay_rise_s"] = _delay(time, waves["a"], waves["rcv"], vdd, timing.rise_at, falling=False)
    figures["delay_fall_s"] = _delay(time, waves["a"], waves["rcv"], vdd, timing.fall_again_at, falling=True)
    return figures


def _delay(time, driven, far, vdd, start, falling):
    begin = crossing(time, driven, 0.5 * vdd, start, falling)
    end = crossing(time, far, 0.5 * vdd, start, falling)
    return end - begin if begin is not None and end is not None else float("nan")


def switched(figures, timing):
    """The far end crossed mid-rail after both input edges, early enough to leave an idle hold."""
    limit = CROSSING_SHARE * HOLD_EDGES * timing.edge
    return all(math.isfinite(figures[key]) and 0 < figures[key] < limit for key in ("delay_fall_s", "delay_rise_s"))


def inside_range(figures):
    """Each limit of the working range, with the figure that fails it."""
    vdd = figures["vdd"]
    failed = []
    if figures["forward_bias_v"] > FORWARD_LIMIT:
        failed.append(f"{figures['forward_junction']} forward biased by {figures['forward_bias_v']:.3f} V")
    if figures["device_v"] > DEVICE_LIMIT:
        failed.append(f"{figures['device_pair']} sees {figures['device_v']:.3f} V")
    if figures["x_low_v"] > RAIL_SHARE * vdd:
        failed.append(f"idle low output at {100 * figures['x_low_v'] / vdd:.1f}% of VDD")
    if figures["x_high_v"] < (1 - RAIL_SHARE) * vdd:
        failed.append(f"idle high output at {100 * figures['x_high_v'] / vdd:.1f}% of VDD")
    return failed


# RUNS
def _run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    code, text = spice.run_ngspice(path, folder / f"{name}.log")
    # a bench's measures have no failure of their own to stand on, so any error line fails the run
    fatal = spice.fatal_lines(text) + [line for line in text.splitlines() if line.lower().startswith("error")]
    if fatal:
        raise BoostError(f"{path}: {fatal[0].strip()}")
    if code != 0:
        raise BoostError(f"{path}: ngspice exited {code}; see {folder / (name + '.log')}")
    return text


def _values(text, path):
    """The kw_ values that ngspice printed, by name; a failed measure fails the run."""
    values = {}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if match:
            values[match.group(1)[3:]] = float(match.group(3))
        elif spice.FAILED.search(line):
            raise BoostError(f"{path}: {line.strip()}")
    return values


def wire_subckt(build, corner, folder, coefficients):
    network = thermal.scale(load_network(build, WIRE), corner.temp, coefficients)
    return write_spice(Path(folder) / "wire.sp", network, "wire",
                       f"R at {corner.temp:g} C by the kit's resistor cards").resolve()


def cached_run(session, cache, commands, analyse):
    """The figures of one set of commands, from the cache or else from the session, which opens only then."""
    key = session.key(commands)
    figures = cache.get(key)
    if figures is None:
        if session.process is None:
            session.open()
        lines, _ = session.send(commands.splitlines())
        figures = analyse(lines)
        cache.put(key, figures)
    return figures


def cached_windows(session, cache, commands_of, analyse):
    """Windows whose edge time grows by four from FIRST_EDGE, in one session that opens only for a window the cache
    lacks; yields each window's timing and figures."""
    for k in range(WINDOWS):
        timing = Timing(FIRST_EDGE * 4 ** k)
        yield timing, cached_run(session, cache, commands_of(k, timing),
                                 lambda lines: analyse(k, lines, timing))


def probe(netlist, wire, corner, kit, folder, cache):
    """The probe run in windows that grow by four, in one session, until the far end switches after both
    input edges; where it never does, the window in which V_IN_BAR completed both edges gives the figures."""
    elements = read_cell(netlist)
    folder = Path(folder)
    fallback = None
    session = spice.Session(probe_deck(netlist, wire, corner, kit), folder / "probe", cache, kit.model_lib,
                            includes=[netlist, wire], saved=[f"v({vector})" for vector in SAVED],
                            label=f"boost probe {corner.name}", points_cap=POINTS_CAP)
    try:
        for timing, figures in cached_windows(
                session, cache, lambda k, timing: probe_commands(corner, timing, f"probe{k}.txt"),
                lambda k, lines, timing: _window(lines, folder / "probe" / f"probe{k}.txt", elements, corner, timing)):
            if figures["switched"]:
                return figures
            if fallback is None and figures["in_bar_complete"]:
                fallback = figures
    finally:
        session.close()
    if fallback is not None:
        return fallback
    raise BoostError(f"{corner.name}: V_IN_BAR did not complete both edges within {FIRST_EDGE * 4 ** (WINDOWS - 1):.3g} s")


def window_waves(lines, path, names=SAVED):
    """The waveforms of one window that ngspice ran in full: an error line, a missing point count or a run at the
    cap of time points fails by the file's name."""
    errors = [line for line in lines if re.search(r"\berror\b|timestep too small|simulation interrupted", line, re.I)]
    if errors:
        raise BoostError(f"{path}: {errors[0].strip()}")
    npts = _values("\n".join(lines), path).get("npts")
    if npts is None:
        raise BoostError(f"{path}: no point count printed")
    if npts >= POINTS_CAP:
        raise BoostError(f"{path}: {int(npts)} time points, at the cap of {POINTS_CAP}")
    return read_waves(path, names)


def _window(lines, path, elements, corner, timing):
    waves = window_waves(lines, path)
    figures = analyse(waves, elements, corner, timing)
    figures["switched"] = switched(figures, timing)
    figures["in_bar_complete"] = min(figures["in_bar_swing_n_v"], figures["in_bar_swing_p_v"]) > 0.9 * corner.vdd
    figures.update(_trajectories(waves, timing))
    return figures


TRAJECTORY_POINTS = 60


def _trajectories(waves, timing):
    """Each boosted node from its input edge to its peak, the path that the node bench drives."""
    time = waves["time"]
    found = {}
    for side, net, start, end, pick in (("n", "xdut.boost_n", timing.fall_at, timing.rise_at, np.argmax),
                                        ("p", "xdut.boost_p", timing.rise_at, timing.fall_again_at, np.argmin)):
        span = (time >= start) & (time <= end)
        t, v = time[span], waves[net][span]
        peak = int(pick(v))
        moments = np.linspace(t[0], t[peak], TRAJECTORY_POINTS) if peak > 0 else np.array([t[0], t[0] + timing.step])
        found[f"path_{side}"] = [[float(moment), float(np.interp(moment, t, v))] for moment in moments]
        found[f"in_bar_end_{side}_v"] = float(np.interp(moments[-1], time, waves["xdut.in_bar"]))
        found[f"preset_end_{side}_v"] = float(np.interp(moments[-1], time, waves[f"xdut.preset_{side}"]))
    return found


# CAPACITANCE BENCHES
CAPACITOR_OF = {"n": "C1", "p": "C2"}
NODE_OF = {"n": "boost_n", "p": "boost_p"}


def element_line(elements, name):
    found = [element for element in elements if element.name == name]
    if len(found) != 1:
        raise BoostError(f"{len(found)} devices named {name} in the cell")
    return found[0]


def capacitor_deck(element, corner, kit, start, end, ramp, label):
    """One MOS capacitor, its gate swept from start to end across it against its tied drain, source and body."""
    drain, gate, source, body = element.nodes
    if not (drain == source == body) or gate == body:
        raise BoostError(f"{element.name} is not a MOS capacitor: drain, source and body must be one net apart from the gate")
    words = element.line.split()
    line = " ".join([words[0], "plate", "gate", "plate", "plate", *words[5:]])
    return spice.render("boost_capacitor.sp.j2", dict(capacitor=element.name, label=label, corner=corner,
                                                      model_lib=kit.model_lib, temp=f"{corner.temp:g}", line=line,
                                                      start=start, end=end, ramp=ramp), [])


def capacitance(element, corner, kit, start, end, ramp, folder, cache, label):
    """Charge over voltage across one swing, F."""
    deck = capacitor_deck(element, corner, kit, start, end, ramp, label)
    key = cache.key(deck, [], kit.model_lib)
    stored = cache.get(key)
    if stored is None:
        name = f"cap_{element.name}_{label}"
        text = _run(deck, folder, name)
        stored = _values(text, Path(folder) / name)
        if "charge" not in stored:
            raise BoostError(f"{folder}/{name}.sp: no charge measured")
        cache.put(key, stored)
    # the source's branch current flows into its plus node, so the charge into the gate is its negative
    return -stored["charge"] / (end - start)


def node_netlist(netlist, side, cell=owncells.BOOST):
    """The cell without its boost capacitor, with the boosted node as a port, written beside the bench."""
    text = Path(netlist).read_text()
    capacitor = CAPACITOR_OF[side]
    lines, removed = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            line = f".subckt kw_node_{side} {' '.join(words[2:])} {NODE_OF[side]}"
        elif words[:1] == [".ends"] or (len(words) == 2 and words[0] == ".ends"):
            line = f".ends kw_node_{side}"
        elif words and words[0].upper() == f"X{capacitor}":
            removed += 1
            continue
        lines.append(line)
    if removed != 1:
        raise BoostError(f"{netlist}: {removed} lines of {capacitor}")
    return "\n".join(lines) + "\n"


def node_deck(netlist, node_file, wire, corner, timing, kit, side, path, cell=owncells.BOOST):
    """The probe run with the boost capacitor taken out and the boosted node driven along its probe path."""
    vdd = corner.vdd
    other = NODE_OF["p" if side == "n" else "n"]
    preset = f"v(xdut.{other})={vdd if owncells.PRESET[other] == 'vdd' else 0.0:.6g} " + preset_levels(vdd, ("xrcv",))
    return spice.render("boost_node.sp.j2", dict(
        node=NODE_OF[side], side=side, cell=cell, corner=corner, model_lib=kit.model_lib, netlist=netlist,
        node_file=node_file, wire=wire, temp=f"{corner.temp:g}", wave=input_wave(vdd, timing),
        driven=" ".join(f"{time:.9g} {level:.6g}" for time, level in path), preset=preset, points_cap=POINTS_CAP,
        timing=timing, start=f"{path[0][0]:.9g}", end=f"{path[-1][0]:.9g}"), [])


def node_capacitance(netlist, wire, corner, timing, kit, side, path, folder, cache):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    node_file = folder / f"node_{side}.sp"
    node_file.write_text(node_netlist(netlist, side))
    deck = node_deck(netlist, node_file.resolve(), wire, corner, timing, kit, side, path)
    key = cache.key(deck, [netlist, wire, node_file], kit.model_lib)
    stored = cache.get(key)
    if stored is None:
        name = f"node_bench_{side}"
        text = _run(deck, folder, name)
        stored = _values(text, folder / name)
        if "charge" not in stored or stored.get("npts", POINTS_CAP) >= POINTS_CAP:
            raise BoostError(f"{folder}/{name}.sp: no charge measured, or the run reached the cap of {POINTS_CAP} points")
        cache.put(key, stored)
    swing = path[-1][1] - path[0][1]
    if swing == 0:
        raise BoostError(f"{corner.name}: {NODE_OF[side]} did not move at its boost edge")
    return -stored["charge"] / swing


def efficiency(netlist, wire, corner, kit, figures, folder, cache):
    """Capacitance method on each side: C_boost of the capacitor alone across the gate-to-plate swing it sees,
    and C_node of everything else on the node across the node's own swing, both from the probe run."""
    elements = read_cell(netlist)
    timing = Timing(figures["edge_s"])
    found = {}
    for side in ("n", "p"):
        path = figures[f"path_{side}"]
        node_start, node_end = path[0][1], path[-1][1]
        edge_at = timing.fall_at if side == "n" else timing.rise_at
        in_start = figures[f"in_bar_before_{side}_v"]
        in_end = figures[f"in_bar_end_{side}_v"]
        element = element_line(elements, CAPACITOR_OF[side])
        ramp = max(path[-1][0] - edge_at, timing.step)
        boost = capacitance(element, corner, kit, node_start - in_start, node_end - in_end, ramp, folder, cache,
                            f"operation_{side}")
        node_c = node_capacitance(netlist, wire, corner, timing, kit, side, path, folder, cache)
        found[f"c_boost_{side}_f"] = boost
        found[f"c_node_{side}_f"] = node_c
        found[f"eta_cap_{side}"] = boost / (boost + node_c)
        found[f"eta_gap_{side}"] = abs(found[f"eta_cap_{side}"] - figures[f"eta_probe_{side}"])
    return found


# OXIDE CAPACITANCE
def kit_models_path(kit):
    return kit.base / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


def oxide_capacitance(kit, model, path=None):
    """Cox of a device from the single toxe and epsrox of its subcircuit in the kit's model file, F/m2."""
    path = Path(path or kit_models_path(kit))
    if not path.is_file():
        raise BoostError(f"{path}: the kit's transistor models are missing")
    inside, thickness, permittivity = False, set(), set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = len(words) > 1 and words[1] == model
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside:
            for name, value in re.findall(r"\b(toxe|epsrox)\s*=\s*([-+\d.eE]+)", line, re.IGNORECASE):
                (thickness if name.lower() == "toxe" else permittivity).add(float(value))
    if len(thickness) != 1 or len(permittivity) != 1:
        raise BoostError(f"{path}: .subckt {model} gives toxe {sorted(thickness)} and epsrox {sorted(permittivity)}; "
                         "kurowire needs one of each")
    return permittivity.pop() * EPSILON_0 / thickness.pop()


COX_BIAS = 1.8             # V across the capacitor, in the sense it sees in operation
COX_STEP = 0.1
COX_CORNER = corners.Corner("tt", 1.8, 25.0)


def capacitor_size(element):
    values = dict(re.findall(r"\b(w|l|nf)=([-+\d.eE]+)", element.line))
    try:
        return float(values["w"]) * 1e-6, float(values["l"]) * 1e-6
    except KeyError:
        raise BoostError(f"{element.name}: no w or l in {element.line.strip()}") from None


def cox_check(netlist, kit, folder, cache):
    """C_boost at 1.8 V across each boost capacitor, 25 C, over W L Cox from the kit's oxide thickness."""
    found = {}
    for side in ("n", "p"):
        element = element_line(read_cell(netlist), CAPACITOR_OF[side])
        sense = 1.0 if element.kind == "pfet" else -1.0        # accumulation on either side
        model = owncells.PFET if element.kind == "pfet" else owncells.NFET
        middle = sense * COX_BIAS
        measured = capacitance(element, COX_CORNER, kit, middle - 0.5 * sense * COX_STEP,
                               middle + 0.5 * sense * COX_STEP, 1e-6, folder, cache, f"cox_{side}")
        width, length = capacitor_size(element)
        drawn = width * length * oxide_capacitance(kit, model)
        found[f"c_boost_{side}_cox_f"] = measured
        found[f"wlcox_{side}_f"] = drawn
        found[f"cox_ratio_{side}"] = measured / drawn
    return found


# ONE CORNER
def corner_figures(netlist, build, corner, kit, coefficients, folder, cache, held=False):
    """Range at the corner, and the efficiency two ways where the corner lies inside the range; with held, the
    held input levels and the ring's start as well."""
    folder = Path(folder)
    wire = wire_subckt(build, corner, folder, coefficients)
    figures = probe(netlist, wire, corner, kit, folder, cache)
    failed = inside_range(figures)
    if not figures["switched"]:
        failed.append("the far end did not cross mid-rail after both input edges")
    figures["outside"] = failed
    if not failed:
        figures.update(efficiency(netlist, wire, corner, kit, figures, folder, cache))
    if held:
        from . import startup

        figures.update(startup.corner_figures(netlist, build, corner, kit, wire, figures, folder, cache))
        figures["held_failed"] = startup.failures(figures)
    return figures


def run(build="build", corner_list=None, jobs=None, netlist=None, held=()):
    """Range and efficiency at each corner, and the held levels and the ring's start at the corners named in held."""
    kit = Kit.open()
    coefficients = thermal.kit_coefficients(kit)
    netlist = Path(netlist or owncells.netlist_path(owncells.BOOST)).resolve()
    corner_list = list(dict.fromkeys(corner_list or (*ladder_corners(), *window_corners())))
    cache = spice.Cache(Path(build) / "cache")
    folder = Path(build) / "boost"
    folder.mkdir(parents=True, exist_ok=True)
    counter = Progress("boost", len(corner_list), "corners")

    def one(corner):
        return corner_figures(netlist, build, corner, kit, coefficients, (folder / corner.name).resolve(), cache,
                              held=corner.name in held)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        rows = list(pool.map(counter.each(one, lambda corner: corner.name), corner_list))
    cox = cox_check(netlist, kit, (folder / "cox").resolve(), cache)
    for row in rows:
        row.pop("path_n", None)
        row.pop("path_p", None)
    (folder / "figures.json").write_text(json.dumps(dict(rows=rows, cox=cox), indent=1) + "\n")
    write_csv(rows, folder / "range_efficiency.csv")
    return rows, cox


CSV_FIELDS = ("corner", "vdd", "temp", "extrapolated", "boost_n_high_v", "boost_p_low_v", "forward_bias_v",
              "forward_junction", "device_v", "device_pair", "x_low_v", "x_high_v", "delay_fall_s", "delay_rise_s",
              "eta_probe_n", "eta_probe_p", "eta_cap_n", "eta_cap_p", "c_boost_n_f", "c_node_n_f", "c_boost_p_f",
              "c_node_p_f", "outside", "hold_low_off_rail", "hold_high_off_rail", "ring_start_dc_rises",
              "ring_start_ramp_rises", "ring_start_dc_period_s", "ring_start_ramp_period_s", "held_failed")


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow(dict(row, outside="; ".join(row["outside"]),
                                 held_failed="; ".join(row.get("held_failed", ()))))


# REPORT
def _percent(value, vdd):
    return f"{100 * value / vdd:.1f}"


def _pair(row, first, second, digits=3):
    if first not in row:
        return ""
    return f"{row[first]:.{digits}f}, {row[second]:.{digits}f}"


def corner_set(name):
    ladder = name in {corner.name for corner in ladder_corners()}
    window = name in {corner.name for corner in window_corners()}
    return "both" if ladder and window else "ladder" if ladder else "window" if window else "other"


def table(rows):
    lines = ["| Corner | Set | Extrapolated | V_BOOST_N high (V) | V_BOOST_P low (V) | Worst forward bias (V) | "
             "Greatest device voltage (V) | Idle X low, high (% of VDD) | η probe N, P | η capacitance N, P | "
             "C1, C2 in operation (fF) | Fall, rise delay (ns) | Inside the range |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        vdd = row["vdd"]
        capacitance = (f"{row['c_boost_n_f'] * 1e15:.1f}, {row['c_boost_p_f'] * 1e15:.1f}"
                       if "c_boost_n_f" in row else "")
        delays = ", ".join("" if not math.isfinite(row[key]) else f"{row[key] * 1e9:.4g}"
                           for key in ("delay_fall_s", "delay_rise_s"))
        lines.append(f"| {row['corner']} | {corner_set(row['corner'])} | {'yes' if row['extrapolated'] else 'no'} | {row['boost_n_high_v']:.3f} | "
                     f"{row['boost_p_low_v']:.3f} | {row['forward_bias_v']:.3f} ({row['forward_junction']}) | "
                     f"{row['device_v']:.3f} ({row['device_pair']}) | {_percent(row['x_low_v'], vdd)}, "
                     f"{_percent(row['x_high_v'], vdd)} | {_pair(row, 'eta_probe_n', 'eta_probe_p')} | "
                     f"{_pair(row, 'eta_cap_n', 'eta_cap_p')} | {capacitance} | {delays} | "
                     f"{'yes' if not row['outside'] else 'no: ' + '; '.join(row['outside'])} |")
    return "\n".join(lines) + "\n"


def cox_table(cox):
    lines = ["| Capacitor | C at 1.8 V, 25 C (fF) | W L Cox (fF) | Ratio |", "|---|---|---|---|"]
    for side in ("n", "p"):
        lines.append(f"| {CAPACITOR_OF[side]} | {cox[f'c_boost_{side}_cox_f'] * 1e15:.2f} | "
                     f"{cox[f'wlcox_{side}_f'] * 1e15:.2f} | {cox[f'cox_ratio_{side}']:.3f} |")
    return "\n".join(lines) + "\n"


# SIGN-OFF BENCH
BENCH_FIGURES = ("eta_probe_n", "eta_probe_p", "eta_cap_n", "eta_cap_p", "eta_gap_n", "eta_gap_p",
                 "forward_bias_v", "device_v", "x_low_v", "x_high_v", "boost_n_high_v", "boost_p_low_v",
                 "hold_low_off_rail", "hold_high_off_rail", "ring_start_dc_rises", "ring_start_ramp_rises")


def bench(build="build", environment=None):
    """One corner for signoff's [[bench]] command: the netlist signoff hands over, its corner, figures printed as
    name = value. A corner outside the range prints its range figures and no efficiency."""
    environment = environment or os.environ
    try:
        corner = corners.Corner(environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
                                float(environment["SIGNOFF_TEMP"]))
        netlist = Path(environment["SIGNOFF_NETLIST"])
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
    except (KeyError, ValueError) as error:
        raise BoostError(f"signoff's bench environment is incomplete or garbled: {error}") from None
    kit = Kit.open()
    netlist = defining_file(netlist)
    figures = corner_figures(netlist, build, corner, kit, thermal.kit_coefficients(kit), folder,
                             spice.Cache(Path(build) / "cache"), held=True)
    lines = [f"{name} = {figures[name]:.6g}" for name in BENCH_FIGURES if name in figures]
    lines += [f"outside_range = {len(figures['outside'])}"]
    return lines, figures
