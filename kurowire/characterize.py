import json
import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import grid, owncells, spice
from .corners import Corner
from .cells import cell_def, is_own
from .kit import Kit, cell_area, file_digest, full_name, short_name, subckt_ports
from .liberty import Arc, CellModel, InputPin, Table, bilinear, read_header, write_library
from .progress import Progress
from .spice import RETRY_WINDOW, Point, PointFailed, SpiceError

ROOT = Path(__file__).resolve().parent.parent
PROBE_WINDOWS = 16         # probe windows grow by 4 from PROBE_START, to 1 s: at -40 C and 0.50 V buf_2 takes over 17 ms into 0.5 pF
PROBE_START = 1e-9
STEPS_PER_WINDOW = 400
WINDOW_MARGIN = 3.0
EDGE_STEPS = 20            # largest step is at most this fraction of the expected output slew
SETTLED = 0.02             # an own cell's output lies this fraction of VDD from its level before it is measured
FIRST_SWITCH_SHARE = 0.1   # an own cell's switch out of the preset state, as a share of the fastest slew index
INNER_MARGIN = 1.5         # an own cell's wait before its measured edge over the time its inner node takes to settle
PRESET_RAILS = {"vdd": "vpwr", "0": "0"}
ARC_EXPECTS = ("delay", "slew", "charge", "npts")


class CharacterisationError(RuntimeError):
    pass


# NETLISTS
def netlist_for(cell, variant, kit, build):
    if is_own(cell):
        if variant != "boost":
            raise CharacterisationError(f"{cell} is one of kurowire's own cells, characterised in variant boost "
                                        f"only, not {variant}")
        path = owncells.netlist_path(cell)
        if not path.is_file():
            raise CharacterisationError(f"{path}, the netlist of {cell}, is missing; generate it from "
                                        f"cells/{owncells.TABLE.name}")
        return path
    if variant == "plain":
        return kit.cell_spice
    if variant in ("rc", "boost"):
        path = Path(build) / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing; run kurowire extract first")
        return path
    raise CharacterisationError(f"variant {variant!r} has no netlist rule")


def extract(cells, config, build):
    """Writes BUILD/extracted/CELL.spice with signoff extract, the netlist signoff simulates for parasitics = "c".
    Every kit cell is extracted each time, so the netlists of one build come from one extraction; own cells
    have no layout and are passed over."""
    from .cells import CELLS

    cells = sorted(set(CELLS) | {cell for cell in cells if not is_own(cell)})
    out = Path(build).resolve() / "extracted"
    command = ["signoff", "extract", str(config), *cells, "--to", str(out),
               "--out", str(Path(build).resolve() / "signoff" / "extract")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise CharacterisationError(f"{' '.join(command)} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    for cell in cells:
        if not (out / f"{cell}.spice").is_file():
            raise CharacterisationError(f"signoff extract wrote no {out / (cell + '.spice')}")
    return out


# BENCH
def input_node(pin):
    return f"in_{pin.lower()}"


def input_source(pin):
    return f"vin_{pin.lower()}"


def presets(cell):
    """(node, rail) of each dynamic node that an own cell holds at its power-up level until released."""
    if full_name(cell) != owncells.BOOST:
        return []
    found = []
    for node, level in owncells.PRESET.items():
        if level not in PRESET_RAILS:
            raise CharacterisationError(f"{cell}: power-up level {level!r} of {node} is not one of "
                                        f"{', '.join(PRESET_RAILS)}")
        found.append((node, PRESET_RAILS[level]))
    return found


def inner_nodes(cell):
    """(node, input) of each static inner node of an own cell that must settle before a point measures: the node
    is the complement of the input."""
    if not is_own(cell):
        return []
    definition = cell_def(cell)
    for node, pin in owncells.INNER.items():
        if pin not in definition.inputs:
            raise CharacterisationError(f"{cell}: inner node {node} follows {pin}, which is not an input")
    return list(owncells.INNER.items())


def own_area(cell):
    """Estimated area of an own cell from its design table, since no layout exists, um2."""
    found = owncells.areas(owncells.read_table())
    return found["boost_um2"] if full_name(cell) == owncells.BOOST else found["conv_um2"]


def bench_context(cell, variant, netlist, kit, process, temp):
    """One cell on a load with every input driven by its own PWL source, so that one circuit serves every
    arc, edge, supply, pin capacitance and leakage state at this process and temperature."""
    definition = cell_def(cell)
    ports = subckt_ports(netlist, cell)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", definition.output: "out"}
    nodes.update({pin: input_node(pin) for pin in definition.inputs})
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise CharacterisationError(f"{cell}: ports {missing} of {netlist} have no connection")
    inputs = [(input_source(pin), input_node(pin)) for pin in definition.inputs]
    saved = [f"v({node})" for _, node in inputs] + ["v(out)", "vpwr#branch"] + [f"{source}#branch" for source, _ in inputs]
    saved += [f"v(xdut.{node})" for node, _ in inner_nodes(cell)]
    return dict(cell=cell, variant=variant, process=process, temp=temp, model_lib=str(kit.model_lib),
                includes=[str(netlist)], ports=[nodes[port] for port in ports], inputs=inputs, saved=saved,
                preset=presets(cell), own=is_own(cell), points_cap=spice.POINTS_CAP, control="")


def open_session(cell, variant, netlist, kit, process, temp, folder, cache):
    context = bench_context(cell, variant, netlist, kit, process, temp)
    return spice.Session(spice.render("bench.sp.j2", context, []), folder, cache, kit.model_lib,
                         includes=spice.includes_outside_kit(context), saved=context["saved"],
                         label=f"{short_name(cell)} {variant} {process} {temp:g} C")


def session_folder(build, variant, cell, process, temp):
    group = Corner(process, 0.0, temp).name.rsplit("_", 1)[0]
    return (Path(build) / "run" / variant / group / short_name(cell)).resolve()


@dataclass
class Job:
    """One cell at one corner, run in the session of its process and temperature."""
    cell: str
    variant: str
    corner: object
    netlist: Path
    kit: Kit
    header: object
    session: spice.Session
    transients: int = 0
    notes: list = field(default_factory=list)
    first_slew: float = 0.0       # an own cell's switch out of the preset state, s; 0 takes the measured edge's

    @property
    def own(self):
        return is_own(self.cell)

    def template(self, name):
        """An own cell's points switch the input once before they measure, so they have commands of their own."""
        return f"{name}_switched.cmd.j2" if self.own else f"{name}.cmd.j2"

    def levels(self, held=()):
        """Supply and held inputs; every point sets them, so none relies on the point before."""
        return dict(vdd=self.corner.vdd, held=[(input_source(pin), level) for pin, level in held],
                    preset=presets(self.cell))

    def context(self, related_pin, out_edge, side=()):
        definition = cell_def(self.cell)
        vdd = self.corner.vdd
        side = dict(side)
        held = [(pin, vdd if side.get(pin, 0) else 0.0) for pin in definition.inputs if pin != related_pin]
        header = self.header
        rising_in = out_edge == "rise" if self.sense(related_pin) == "positive_unate" else out_edge == "fall"
        in_edge = "rise" if rising_in else "fall"
        lower = header.threshold(f"slew_lower_threshold_pct_{out_edge}")
        upper = header.threshold(f"slew_upper_threshold_pct_{out_edge}")
        in_lower = header.threshold(f"slew_lower_threshold_pct_{in_edge}")
        in_upper = header.threshold(f"slew_upper_threshold_pct_{in_edge}")
        before = {pin: 1 if level else 0 for pin, level in held}
        before[related_pin] = 0 if rising_in else 1
        return dict(self.levels(held), before=before,
                    related_pin=related_pin, output=definition.output, driven=input_source(related_pin),
                    in_node=input_node(related_pin), out_edge=out_edge, in_edge=in_edge,
                    in_from=0.0 if rising_in else vdd, in_to=vdd if rising_in else 0.0,
                    ramp_fraction=in_upper - in_lower,
                    in_mid=header.threshold(f"input_threshold_pct_{in_edge}") * vdd,
                    out_mid=header.threshold(f"output_threshold_pct_{out_edge}") * vdd,
                    slew_from=(lower if out_edge == "rise" else upper) * vdd,
                    slew_to=(upper if out_edge == "rise" else lower) * vdd)

    def where(self, context=None):
        if not context:
            return self.corner.name
        return f"{self.corner.name} {context['related_pin']}->{context['output']} {context['out_edge']}"

    def sense(self, related_pin):
        for arc in cell_def(self.cell).arcs:
            if arc.related_pin == related_pin:
                return arc.timing_sense
        raise CharacterisationError(f"{self.cell} has no arc from {related_pin}")

    def switched(self, context, tag, params, lead, settle, window, tmax, expects):
        """An own cell's point whose output must have settled at the level its measured edge leaves."""
        rest = 0.0 if context["out_edge"] == "rise" else self.corner.vdd
        if self.first_slew:
            params = dict(params, tfirstramp=self.first_slew / context["ramp_fraction"])
        return _switched(tag, params, lead, settle, window, tmax, expects + ("settled",), rest, self.corner.vdd,
                         inner_rest=inner_rest(self.cell, context["before"], self.corner.vdd))

    def arc_point(self, context, tag, slew, load, stop, tmax, settle=None):
        """The point of one input edge; an own cell's waits settle after its first edge, by default the
        measured window."""
        if not self.own:
            return _point(tag, slew, load, stop, tmax)
        return self.switched(context, tag, dict(tslew=slew, cload=load), 2 * tmax, settle or stop, stop, tmax,
                             ARC_EXPECTS)


def _tag(prefix, slew, load):
    return f"{prefix}_{slew:.6g}_{load:.6g}".replace(".", "p").replace("-", "m").replace("+", "")


def _point(tag, slew, load, stop, tmax):
    return Point(tag, dict(tslew=slew, cload=load, tstart=2 * tmax), stop + 2 * tmax, tmax, ARC_EXPECTS)


# OWN CELL POINTS
@dataclass
class SwitchedPoint(Point):
    """The input leaves the preset state at tfirst, and the measured edge or hold starts at tstart. Each
    watched output level must lie within band of rest, the level that the cell settles to, and each inner
    node at tstart within band of its own rest."""
    rest: float = 0.0
    band: float = 0.0
    watched: tuple = ("settled",)
    inner_rest: dict = field(default_factory=dict)

    @property
    def inner_level(self):
        """The level at which each inner node enters its band after the first switch."""
        return {node: rest - self.band if rest > 0 else rest + self.band for node, rest in self.inner_rest.items()}

    def widened(self):
        # the wait before the measured edge grows with the window
        shift = (RETRY_WINDOW - 1) * (self.params["tstart"] - self.params["tfirst"])
        params = dict(self.params, tstart=self.params["tstart"] + shift, tcharge=self.params["tcharge"] + shift)
        return replace(self, params=params, stop=self.stop * RETRY_WINDOW, tmax=self.tmax * RETRY_WINDOW,
                       window_scale=self.window_scale * RETRY_WINDOW, values={}, error="")

    def refusal(self, values):
        for name in self.watched:
            if abs(values[name] - self.rest) > self.band:
                return (f"output at {values[name]:.4g} V ({name}), more than {self.band:.3g} V from "
                        f"{self.rest:.4g} V, so the cell had not settled")
        for node, rest in self.inner_rest.items():
            if abs(values[f"inner_{node}"] - rest) > self.band:
                return (f"{node} at {values[f'inner_{node}']:.4g} V when the point starts, more than {self.band:.3g} V "
                        f"from {rest:.4g} V, so the cell had not settled")
        return ""

    def inner_wait(self):
        """Time from the first switch until the last inner node entered its band, s."""
        return max((self.values[f"innerat_{node}"] - self.params["tfirst"] for node in self.inner_rest), default=0.0)


def _switched(tag, params, lead, settle, window, tmax, expects, rest, vdd, watched=("settled",), inner_rest=None):
    """A point that waits lead before the first input edge and settle from it to the measured edge or hold,
    then runs for window. The supply charge is integrated from lead before the measured edge, as a kit
    cell's is from lead before its only edge. inner_rest: {node: level} that each inner node settles to."""
    tstart = lead + settle
    inner_rest = dict(inner_rest or {})
    expects = tuple(expects) + tuple(name for node in inner_rest for name in (f"inner_{node}", f"innerat_{node}"))
    return SwitchedPoint(tag, dict(params, trelease=lead / 4, tfirst=lead, tstart=tstart, tcharge=tstart - lead),
                         tstart + window, tmax, expects, rest=rest, band=SETTLED * vdd, watched=watched,
                         inner_rest=inner_rest)


def inner_rest(cell, levels, vdd):
    """{node: level} of an own cell's inner nodes, with levels {input: 0 or 1} held before the point measures."""
    return {node: (1 - levels[pin]) * vdd for node, pin in inner_nodes(cell)}


# PROBE
def first_measured(job, context, points):
    """Runs the points one at a time until one is measured, and gives its values, with an own cell's
    inner_wait; None when none is."""
    for point in points:
        job.session.run(job.template("arc"), context, [point], job.where(context))
        job.transients += 1
        if not point.error:
            if isinstance(point, SwitchedPoint):
                return dict(point.values, inner_wait=point.inner_wait())
            return point.values
    return None


def probe(job, context, pairs):
    """Delay and slew at each (slew, load), in windows that grow by four until the measures succeed."""
    found = {}
    for slew, load in pairs:
        windows = (slew / context["ramp_fraction"] + PROBE_START * 4 ** k for k in range(PROBE_WINDOWS))
        found[(slew, load)] = first_measured(job, context, (
            job.arc_point(context, _tag(f"w{k}", slew, load), slew, load, window, window / STEPS_PER_WINDOW)
            for k, window in enumerate(windows)))
        if found[(slew, load)] is None:
            raise PointFailed(f"{short_name(job.cell)} {job.where(context)}: probe found no output edge at slew "
                              f"{slew:.4g} s and load {load:.4g} F within {PROBE_START * 4 ** (PROBE_WINDOWS - 1):.3g} s")
    return found


def corner_probe(job, context, slews, loads):
    """The grid's four corners, in a window that the largest slew index bounds: it is 1.5 times the
    slowest edge met at this corner, rounded up."""
    if job.own and job.first_slew:
        return held_corner_probe(job, context, slews, loads)
    points = []
    for slew in (slews[0], slews[-1]):
        for load in (loads[0], loads[-1]):
            window = slew / context["ramp_fraction"] + 4 * slews[-1]
            points.append(job.arc_point(context, _tag("q", slew, load), slew, load, window, window / STEPS_PER_WINDOW))
    points, _ = job.session.run_with_retry(job.template("arc"), context, points, job.where(context))
    job.transients += len(points)
    return {(point.params["tslew"], point.params["cload"]): point.values for point in points}


def held_corner_probe(job, context, slews, loads):
    """An own cell's corner probes: the wait after the first switch grows by four from four times that switch's
    slew until the output and the inner nodes have settled, because a boosted node decays while it holds and
    a wait as long as the window would measure a cell that has lost its state (design review row 36). Each
    probe's values give inner_wait, the time from the first switch until its inner nodes entered their band."""
    found = {}
    for slew in (slews[0], slews[-1]):
        for load in (loads[0], loads[-1]):
            window = slew / context["ramp_fraction"] + 4 * slews[-1]
            found[(slew, load)] = first_measured(job, context, (
                job.arc_point(context, _tag(f"q{k}", slew, load), slew, load, window, window / STEPS_PER_WINDOW,
                              settle=4 * job.first_slew * 4 ** k) for k in range(PROBE_WINDOWS)))
            if found[(slew, load)] is None:
                raise PointFailed(f"{short_name(job.cell)} {job.where(context)}: the output did not settle after the "
                                  f"first switch, or the measured edge was not found, at slew {slew:.4g} s and load "
                                  f"{load:.4g} F within a wait of {4 * job.first_slew * 4 ** (PROBE_WINDOWS - 1):.3g} s")
    return found


class Estimator:
    def __init__(self, found, slews, loads):
        self.index_1 = np.array([slews[0], slews[-1]])
        self.index_2 = np.array([loads[0], loads[-1]])
        self.delay = np.array([[found[(s, c)]["delay"] for c in self.index_2] for s in self.index_1])
        self.slew = np.array([[found[(s, c)]["slew"] for c in self.index_2] for s in self.index_1])

    def window(self, slew, load, ramp_fraction):
        """Stop time covers the ramp and three times the expected edge; the step resolves the output edge."""
        delay = abs(bilinear(self.index_1, self.index_2, self.delay, slew, load))
        out_slew = abs(bilinear(self.index_1, self.index_2, self.slew, slew, load))
        ramp = slew / ramp_fraction
        stop = ramp + WINDOW_MARGIN * (delay + out_slew)
        tmax = min(stop / STEPS_PER_WINDOW, out_slew / EDGE_STEPS)
        return stop, tmax


# ARC TABLES
def characterise_arc(job, related_pin, out_edge, bounds):
    definition = cell_def(job.cell)
    side = next(arc.side_inputs for arc in definition.arcs if arc.related_pin == related_pin)
    context = job.context(related_pin, out_edge, side)
    slews, loads = grid.initial_grid(bounds)
    found = corner_probe(job, context, slews, loads)
    estimator = Estimator(found, slews, loads)
    opposite = opposite_edge(job, related_pin, out_edge, side, slews, loads) if job.own else None
    results = {}

    def s_ramp(point):
        return point.params["tslew"] / context["ramp_fraction"]

    # an own cell's inner node settles long after its output near threshold, and an edge measured before it
    # has settled starts from another state than a cell that has held its input (design review row 45)
    inner = INNER_MARGIN * max(found_values.get("inner_wait", 0.0) for found_values in found.values())

    def make(s, c):
        # a boosted node decays while it holds, so the measured edge follows the first switch as soon as that
        # switch's own edge, at its slew and this load, and the inner nodes have settled (design review row 38)
        settle = max(opposite[0].window(max(job.first_slew, slews[0]) if job.first_slew else s, c,
                                        opposite[1])[0], inner) if opposite else None
        return job.arc_point(context, _tag("p", s, c), s, c, *estimator.window(s, c, context["ramp_fraction"]),
                             settle=settle)

    def run(pairs):
        wanted = [(s, c) for s, c in pairs if (s, c) not in results]
        if not wanted:
            return
        if job.transients + len(wanted) > grid.MAX_TRANSIENTS:
            raise RefinementCap(len(wanted))
        points = [make(s, c) for s, c in wanted]
        points, _ = job.session.run_with_retry(job.template("arc"), context, points, job.where(context))
        job.transients += len(wanted)
        for point in points:
            # an own cell's supply charge is integrated from tcharge, a kit cell's from 0
            origin = point.params.get("tcharge", 0.0)
            results[(point.params["tslew"], point.params["cload"])] = dict(
                point.values, stop=point.stop - origin, tswitch=point.params["tstart"] + 0.5 * s_ramp(point) - origin)

    run([(s, c) for s in slews for c in loads])
    worst = 0.0
    worst_bound = float("inf")
    converged = False
    midpoints = {"delay": [], "slew": []}
    for refinement in range(grid.MAX_PASSES + 1):
        centres = {(i, j): (grid.midpoint(slews[i], slews[i + 1]), grid.midpoint(loads[j], loads[j + 1]))
                   for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
        try:
            run(list(centres.values()))
        except RefinementCap:
            worst_bound = float("inf")
            job.notes.append(f"{related_pin}->{definition.output} {out_edge}: transient cap reached before the "
                             f"midpoints of pass {refinement}, so the table is unchecked")
            break
        worst = 0.0
        worst_bound = 0.0
        candidates = {}
        midpoints = {"delay": [], "slew": []}
        for (i, j), (s, c) in centres.items():
            for quantity in ("delay", "slew"):
                values = [[results[(a, b)][quantity] for b in loads] for a in slews]
                midpoints[quantity].append(100.0 * grid.centre_error(slews, loads, values, i, j, results[(s, c)][quantity]))
                miss = grid.centre_miss(slews, loads, values, i, j, results[(s, c)][quantity])
                ratio = grid.bound_ratio(slews, loads, values, i, j, results[(s, c)][quantity])
                worst = max(worst, miss)
                worst_bound = max(worst_bound, ratio)
                if miss > grid.MISS_FRACTION:
                    # splits are ranked by the miss over the specification's bound, which near a delay of
                    # zero is the 2 ps floor rather than a percentage
                    for axis in grid.split_axes(slews, loads, values, i, j):
                        key = (axis, i if axis == "slew" else j)
                        candidates[key] = max(candidates.get(key, 0.0), ratio)
        if not candidates:
            converged = True
            break
        if refinement == grid.MAX_PASSES:
            break
        # each pass spends at most half of what is left, so later passes can still reach the worst cells
        left = grid.MAX_TRANSIENTS - job.transients
        new_slews, new_loads = grid.choose_splits(slews, loads, candidates, results,
                                                  left // 2 if refinement < grid.MAX_PASSES - 1 else left)
        if (new_slews, new_loads) == (slews, loads):
            job.notes.append(f"{related_pin}->{definition.output} {out_edge}: no split fits the transient "
                             f"and axis caps after pass {refinement}")
            break
        run([(s, c) for s in new_slews for c in new_loads])
        slews, loads = new_slews, new_loads

    def table(quantity, transform=lambda value, s, c: value):
        return Table(slews, loads, [[transform(results[(s, c)][quantity], s, c) for c in loads] for s in slews])

    return dict(slews=slews, loads=loads, results=results, converged=converged, worst_midpoint=worst, midpoints=midpoints,
                worst_bound_ratio=worst_bound, accepted=worst_bound <= 1.0,
                delay=table("delay"), transition=table("slew"), charge=table("charge"),
                stop=table("stop"), tswitch=table("tswitch"), inner_wait=inner)


class RefinementCap(Exception):
    pass


def opposite_edge(job, related_pin, out_edge, side, slews, loads):
    """An estimator of the edge that an own cell's input makes first, and its ramp fraction: each point waits
    that edge's window before its measured edge. Its corner probes are counted in the opposite arc, which
    reads them back from the cache."""
    context = job.context(related_pin, "fall" if out_edge == "rise" else "rise", side)
    found = corner_probe(replace(job, transients=0, notes=[]), context, slews, loads)
    return Estimator(found, slews, loads), context["ramp_fraction"]


# PIN CAPACITANCE AND LEAKAGE
def pin_capacitance(job, pin, bounds, slew=None, load=None):
    """Charge into the pin over the swing, rising and falling, at the middle of the index."""
    definition = cell_def(job.cell)
    side = tuple((other, 1) for other in definition.inputs if other != pin)
    for arc in definition.arcs:
        if arc.related_pin == pin:
            side = arc.side_inputs
    slew = slew or math.sqrt(bounds[0] * bounds[1])
    load = load or math.sqrt(bounds[2] * bounds[3])
    values = {}
    for in_edge in ("rise", "fall"):
        sense = job.sense(pin)
        out_edge = in_edge if sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
        context = job.context(pin, out_edge, side)
        stop = 20 * slew / context["ramp_fraction"] + 20 * slew
        tag = _tag(f"c{in_edge[0]}", slew, load)
        if job.own:
            point = job.switched(context, tag, dict(tslew=slew, cload=load), stop / 100, stop, stop, stop / 400,
                                 ("charge", "npts"))
        else:
            point = Point(tag, dict(tslew=slew, cload=load, tstart=stop / 100), stop, stop / 400, ("charge", "npts"))
        points, _ = job.session.run_with_retry(job.template("pincap"), context, [point],
                                               f"{job.where()} pin {pin} {in_edge}")
        job.transients += 1
        values[in_edge] = abs(points[0].values["charge"]) / job.corner.vdd
    return InputPin(pin, values["rise"], values["fall"])


def leakage(job):
    definition = cell_def(job.cell)
    found = []
    for n, state in enumerate(definition.states()):
        context = job.levels([(pin, level * job.corner.vdd) for pin, level in state.items()])
        point = Point(f"s{n}", dict(state), 0, 0, ("power",))
        job.session.run("leakage.cmd.j2", context, [point], f"{job.where()} leakage")
        job.transients += 1
        if point.error:
            raise PointFailed(f"{short_name(job.cell)} {job.where()} leakage in state {definition.when(state)}: {point.error}")
        found.append((definition.when(state), point.values["power"]))
    return found


def held_leakage(job, bounds, wait):
    """An own cell's leakage in each input state: the mean supply power over a hold, after the input has
    switched into that state from the preset state and the output has settled. An operating point would
    give the contended preset state instead. The wait and the hold are each the window of the cell's own
    edge at the fastest slew and the smallest load, because a boosted node decays while it holds."""
    definition = cell_def(job.cell)
    vdd = job.corner.vdd
    slew_min, _, load_min, _ = bounds
    found = []
    for n, state in enumerate(definition.states()):
        switched = []
        for pin, level in state.items():
            edge = "rise" if level else "fall"
            fraction = (job.header.threshold(f"slew_upper_threshold_pct_{edge}") -
                        job.header.threshold(f"slew_lower_threshold_pct_{edge}"))
            switched.append((input_source(pin), (1 - level) * vdd, level * vdd, slew_min / fraction))
        rest = vdd if definition.output_high(state) else 0.0
        point = _switched(f"h{n}", dict(cload=load_min), wait / 100, wait, wait, wait / STEPS_PER_WINDOW,
                          ("power", "settled", "held", "npts"), rest, vdd, watched=("settled", "held"),
                          inner_rest=inner_rest(job.cell, state, vdd))
        context = dict(job.levels(), switched=switched)
        points, _ = job.session.run_with_retry(job.template("leakage"), context, [point],
                                               f"{job.where()} leakage in state {definition.when(state)}")
        job.transients += 1
        found.append((definition.when(state), points[0].values["power"]))
    return found


def fastest_window(measured, ramp_fraction):
    """The longest window of any measured edge at its table's fastest slew and smallest load: the ramp and
    three times the delay and slew."""
    windows = []
    for result in measured:
        slew, load = result["slews"][0], result["loads"][0]
        found = result["results"][(slew, load)]
        windows.append(slew / ramp_fraction + WINDOW_MARGIN * (abs(found["delay"]) + abs(found["slew"])))
    if not windows:
        raise CharacterisationError("no arc measured to time the held states")
    return max(windows)


# ENERGY
def internal_energy(charge, stop, tswitch, vdd, out_edge, leak_before, leak_after):
    """Supply charge times VDD, less leakage over the window and, for a rising output, the load's CV^2."""
    loads = charge.index_2[np.newaxis, :]
    supplied = -charge.values * vdd
    leak = leak_before * tswitch.values + leak_after * (stop.values - tswitch.values)
    load_share = loads * vdd * vdd if out_edge == "rise" else 0.0
    return Table(charge.index_1, charge.index_2, supplied - leak - load_share)


# ONE CELL AT ONE CORNER
def arc_name(arc_def, definition, out_edge):
    return f"{arc_def.related_pin}-{definition.output}/{out_edge}"


def characterise_cell(job, bounds, listed_edges=None):
    """Leakage, pin capacitance and every arc of one cell at one corner, in the session of its group.
    listed_edges: {arc: reason} of edges that stand on the pending list and stay out even where they pass."""
    listed_edges = listed_edges or {}
    cell, corner = job.cell, job.corner
    definition = cell_def(cell)
    started = time.time()
    failures = []
    if job.own:
        # the switch out of the preset state is ten times faster than the fastest edge of the index, so the
        # cell starts each measured edge from its most strongly boosted state, as signoff's runs do
        job.first_slew = FIRST_SWITCH_SHARE * bounds[0]
    try:
        leak = [] if job.own else leakage(job)
        inputs = [pin_capacitance(job, pin, bounds) for pin in definition.inputs]
    except PointFailed as error:
        leak, inputs = None, []
        failures.append(f"leakage or pin capacitance: {error}")

    measured, record_arcs, left_out = [], [], []
    for arc_def in definition.arcs:
        for out_edge in ("rise", "fall"):
            arc_job = Job(cell, job.variant, corner, job.netlist, job.kit, job.header, job.session,
                          first_slew=job.first_slew)
            try:
                result = characterise_arc(arc_job, arc_def.related_pin, out_edge, bounds)
            except PointFailed as error:
                failures.append(f"{arc_def.related_pin} {out_edge}: {error}")
                continue
            finally:
                job.transients += arc_job.transients
                job.notes.extend(arc_job.notes)
            record_arcs.append(dict(related_pin=arc_def.related_pin, out_edge=out_edge, transients=arc_job.transients,
                                    slews=len(result["slews"]), loads=len(result["loads"]),
                                    converged=result["converged"], worst_midpoint_pct=100 * result["worst_midpoint"],
                                    worst_bound_ratio=result["worst_bound_ratio"],
                                    midpoint_errors_pct={key: [round(value, 4) for value in found]
                                                         for key, found in result["midpoints"].items()}))
            # an edge that misses, or that the list holds, is left out alone, and the cell keeps its other tables
            name = arc_name(arc_def, definition, out_edge)
            if not result["accepted"]:
                left_out.append(dict(arc=name, reason=f"a midpoint misses the bound of 5% or 2 ps by "
                                                      f"{result['worst_bound_ratio']:.2f} times after "
                                                      f"{arc_job.transients} transients (worst midpoint "
                                                      f"{100 * result['worst_midpoint']:.2f}%)"))
            elif name in listed_edges:
                left_out.append(dict(arc=name, reason=f"listed on signoff/pending ({listed_edges[name]})"))
            measured.append((arc_def, out_edge, result))

    # an own cell's held states come after its arcs, whose fastest edges time the hold
    if job.own and leak is not None:
        try:
            if len(measured) != 2 * len(definition.arcs):
                raise PointFailed("not every arc was measured, so the held states have no wait")
            wait = max(fastest_window([result for _, _, result in measured],
                                      job.context(definition.arcs[0].related_pin, "rise")["ramp_fraction"]),
                       max(result.get("inner_wait", 0.0) for _, _, result in measured))
            leak = held_leakage(job, bounds, wait)
        except PointFailed as error:
            leak = None
            failures.append(f"leakage: {error}")

    arcs = []
    dropped = {entry["arc"] for entry in left_out}
    for arc_def in definition.arcs:
        tables, power = {}, {}
        for found_def, out_edge, result in measured:
            if found_def is not arc_def or not leak or arc_name(arc_def, definition, out_edge) in dropped:
                continue
            leak_of = dict(leak)
            tables[f"cell_{out_edge}"] = result["delay"]
            tables[f"{out_edge}_transition"] = result["transition"]
            before, after = _states_around(definition, arc_def, out_edge)
            power[f"{out_edge}_power"] = internal_energy(result["charge"], result["stop"], result["tswitch"],
                                                         corner.vdd, out_edge, leak_of[before], leak_of[after])
        if tables:
            arcs.append(Arc(arc_def.related_pin, arc_def.timing_sense, tables, power))
        elif leak and all(arc_name(arc_def, definition, edge) in dropped for edge in ("rise", "fall")):
            failures.append(f"{arc_def.related_pin}: both edges left out")

    record = dict(cell=cell, variant=job.variant, corner=corner.name, netlist=str(job.netlist),
                  netlist_sha256=file_digest(job.netlist), transients=job.transients,
                  seconds=round(time.time() - started, 1), arcs=record_arcs, failures=failures, notes=job.notes,
                  left_out_arcs=left_out)
    if failures or len(arcs) != len(definition.arcs):
        return None, record
    area = own_area(cell) if job.own else cell_area(job.kit.cell_lef, cell)
    model = CellModel(cell, area, definition.output, _liberty_function(definition.function),
                      inputs, arcs, leak, max_capacitance=bounds[3], max_transition=bounds[1])
    return model, record


def listed_edges(listed, cell, corner_name):
    """{arc: reason} of the cell's edges at the corner that stand on the list."""
    return {key[2]: reason for key, reason in listed.items() if len(key) == 3 and key[:2] == (cell, corner_name)}


def characterise_group(cell, variant, corner_list, kit, header, bounds_table, build, cache, listed=None):
    """Every corner of one cell at one process and temperature, in one ngspice session. listed: as characterise's."""
    listed = listed or {}
    cell = full_name(cell)
    netlist = Path(netlist_for(cell, variant, kit, build)).resolve()
    process, temp = corner_list[0].process, corner_list[0].temp
    if any((corner.process, corner.temp) != (process, temp) for corner in corner_list):
        raise CharacterisationError(f"{cell}: one session serves one process and temperature, not {corner_list}")
    for corner in corner_list:
        if (short_name(cell), corner.name) not in bounds_table:
            raise CharacterisationError(f"{grid.bounds_path(variant).name} has no row for {short_name(cell)} at "
                                        f"{corner.name}; run kurowire bounds --variant {variant}")
    outcomes = []
    session = open_session(cell, variant, netlist, kit, process, temp,
                           session_folder(build, variant, cell, process, temp), cache)
    with session:
        for corner in corner_list:
            job = Job(cell, variant, corner, netlist, kit, header, session)
            sent, point_cpu = session.simulated, session.point_cpu
            try:
                model, record = characterise_cell(job, bounds_table[(short_name(cell), corner.name)],
                                                  listed_edges(listed, cell, corner.name))
            except SpiceError as error:
                model, record = None, dict(cell=cell, variant=variant, corner=corner.name, netlist=str(netlist),
                                           netlist_sha256=file_digest(netlist), transients=job.transients,
                                           seconds=0.0, arcs=[], failures=[f"session: {error}"], notes=job.notes)
            record.update(simulated=session.simulated - sent, point_cpu_s=round(session.point_cpu - point_cpu, 3),
                          session_load_cpu_s=0.0)
            outcomes.append((corner, model, record))
    # the model load is counted once, on the group's first corner
    outcomes[0][2]["session_load_cpu_s"] = round(session.load_cpu, 3)
    return outcomes


def _liberty_function(function):
    return f"({function})" if not function.startswith("(") else function


def _states_around(definition, arc_def, out_edge):
    side = dict(arc_def.side_inputs)
    low = dict(side, **{arc_def.related_pin: 0})
    high = dict(side, **{arc_def.related_pin: 1})
    order = [pin for pin in definition.inputs]
    low = {pin: low.get(pin, 0) for pin in order}
    high = {pin: high.get(pin, 0) for pin in order}
    rising_in = (out_edge == "rise") == (arc_def.timing_sense == "positive_unate")
    before, after = (low, high) if rising_in else (high, low)
    return definition.when(before), definition.when(after)


# LIBRARY
def library_path(build, variant, corner):
    return Path(build) / "lib" / variant / corner.name / f"kurowire_{variant}__{corner.name}.lib"


def session_groups(cells, corner_list):
    """(cell, corners) for each cell, process and temperature, the largest first so the pool drains evenly."""
    groups = {}
    for corner in corner_list:
        for cell in cells:
            groups.setdefault((cell, corner.process, corner.temp), []).append(corner)
    weight = {cell: len(cell_def(cell).arcs) for cell in cells}
    return sorted(((cell, tuple(found)) for (cell, _, _), found in groups.items()),
                  key=lambda item: -weight[item[0]] * len(item[1]))


def characterise(cells, variant, corners, build="build", bounds_path=None, jobs=None, kit=None, listed=None):
    """listed: {(cell, corner name): reason} of cells, and {(cell, corner name, arc): reason} of edges, that stand on
    the pending list and stay out of the library even where the characteriser's own bound holds."""
    listed = listed or {}
    kit = kit or Kit.open()
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    bounds_table = grid.read_bounds(bounds_path or grid.bounds_path(variant))
    cache = spice.Cache(Path(build) / "cache")
    cells = [full_name(cell) for cell in cells]
    groups = session_groups(cells, corners)
    progress = Progress(f"characterize {variant}", len(groups), "sessions")

    def run_group(group):
        return characterise_group(group[0], variant, list(group[1]), kit, header, bounds_table, build, cache, listed)

    def group_name(group):
        return f"{short_name(group[0])} {group[1][0].process} {group[1][0].temp:g} C"

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as workers:
        done = list(workers.map(progress.each(run_group, group_name), groups))
    outcome = {(record["cell"], corner): (model, record) for found in done for corner, model, record in found}
    work = [(cell, corner) for corner in corners for cell in cells]
    written = []
    for corner in corners:
        for cell in cells:
            model, record = outcome[(cell, corner)]
            reason = listed.get((cell, corner.name))
            record["listed"] = reason or ""
            if reason and model is not None:
                outcome[(cell, corner)] = (None, record)
        models = [outcome[(cell, corner)][0] for cell in cells if outcome[(cell, corner)][0] is not None]
        records = [outcome[(cell, corner)][1] for cell in cells]
        path = library_path(build, variant, corner)
        left_out = [f"{short_name(r['cell'])}: {'; '.join(r['failures'])}" for r in records if r["failures"]]
        left_out += [f"{short_name(r['cell'])}: listed on signoff/pending ({r['listed']})"
                     for r in records if r["listed"] and not r["failures"]]
        if models:
            write_library(path, header, corner, variant, models,
                          comments=[f"left out {entry}" for entry in left_out])
            written.append(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        (path.parent / "record.json").write_text(json.dumps(
            dict(variant=variant, corner=corner.name, kit_models=str(kit.model_lib), ngspice=spice.ngspice_version(),
                 header=header.source, library=str(path) if models else None, cells=records), indent=2) + "\n")
    return written, [outcome[item][1] for item in work]
