import json
import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import grid, spice
from .cells import cell_def
from .kit import Kit, cell_area, file_digest, full_name, short_name, subckt_ports
from .liberty import Arc, CellModel, InputPin, Table, bilinear, read_header, write_library
from .spice import Point, PointFailed, SpiceError

ROOT = Path(__file__).resolve().parent.parent
PROBE_WINDOWS = 8          # probe windows grow by 4 from PROBE_START
PROBE_START = 1e-9
STEPS_PER_WINDOW = 400
WINDOW_MARGIN = 3.0
EDGE_STEPS = 20            # largest step is at most this fraction of the expected output slew


class CharacterisationError(RuntimeError):
    pass


# NETLISTS
def netlist_for(cell, variant, kit, build):
    if variant == "plain":
        return kit.cell_spice
    if variant == "rc":
        path = Path(build) / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing; run kurowire extract first")
        return path
    raise CharacterisationError(f"variant {variant!r} has no netlist rule")


def extract(cells, config, build):
    """Writes build/extracted/CELL.spice with signoff extract, the netlist signoff simulates for parasitics = "c".
    Every kit cell is extracted each time, because signoff extract keeps only what its last call wrote."""
    from .cells import CELLS

    cells = sorted(set(CELLS) | set(cells))
    out = Path(build).resolve() / "extracted"
    command = ["signoff", "extract", str(config), *cells, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise CharacterisationError(f"{' '.join(command)} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    for cell in cells:
        if not (out / f"{cell}.spice").is_file():
            raise CharacterisationError(f"signoff extract wrote no {out / (cell + '.spice')}")
    return out


# DECK CONTEXT
@dataclass
class Job:
    cell: str
    variant: str
    corner: object
    netlist: Path
    kit: Kit
    header: object
    folder: Path
    cache: spice.Cache
    transients: int = 0
    notes: list = field(default_factory=list)

    def context(self, related_pin=None, out_edge=None, side=()):
        definition = cell_def(self.cell)
        vdd = self.corner.vdd
        ports = subckt_ports(self.netlist, self.cell)
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", definition.output: "out"}
        side_nodes = {}
        for pin in definition.inputs:
            if pin == related_pin:
                nodes[pin] = "in"
            else:
                nodes[pin] = f"side_{pin.lower()}"
                side_nodes[nodes[pin]] = vdd if dict(side).get(pin, 0) else 0.0
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise CharacterisationError(f"{self.cell}: ports {missing} of {self.netlist} have no connection")
        header = self.header
        context = dict(cell=self.cell, corner=self.corner, vdd=vdd, model_lib=str(self.kit.model_lib),
                       includes=[str(self.netlist)], ports=[nodes[port] for port in ports], output=definition.output,
                       side_inputs=side_nodes, related_pin=related_pin or "")
        if out_edge:
            rising_in = out_edge == "rise" if self.sense(related_pin) == "positive_unate" else out_edge == "fall"
            in_edge = "rise" if rising_in else "fall"
            lower = header.threshold(f"slew_lower_threshold_pct_{out_edge}")
            upper = header.threshold(f"slew_upper_threshold_pct_{out_edge}")
            in_lower = header.threshold(f"slew_lower_threshold_pct_{in_edge}")
            in_upper = header.threshold(f"slew_upper_threshold_pct_{in_edge}")
            context.update(
                out_edge=out_edge, in_edge=in_edge,
                in_from=0.0 if rising_in else vdd, in_to=vdd if rising_in else 0.0,
                ramp_fraction=in_upper - in_lower,
                in_mid=header.threshold(f"input_threshold_pct_{in_edge}") * vdd,
                out_mid=header.threshold(f"output_threshold_pct_{out_edge}") * vdd,
                slew_from=(lower if out_edge == "rise" else upper) * vdd,
                slew_to=(upper if out_edge == "rise" else lower) * vdd)
        return context

    def sense(self, related_pin):
        for arc in cell_def(self.cell).arcs:
            if arc.related_pin == related_pin:
                return arc.timing_sense
        raise CharacterisationError(f"{self.cell} has no arc from {related_pin}")


def _tag(prefix, slew, load):
    return f"{prefix}_{slew:.6g}_{load:.6g}".replace(".", "p").replace("-", "m").replace("+", "")


def _point(tag, slew, load, stop, tmax):
    return Point(tag, dict(tslew=slew, cload=load, tstart=2 * tmax), stop + 2 * tmax, tmax, ("delay", "slew", "charge", "npts"))


# PROBE
def probe(job, context, pairs, name="probe"):
    """Delay and slew at each (slew, load), with windows that grow by four until the measures succeed."""
    points = []
    for slew, load in pairs:
        for k in range(PROBE_WINDOWS):
            window = slew / context["ramp_fraction"] + PROBE_START * 4 ** k
            points.append(_point(_tag(f"w{k}", slew, load), slew, load, window, window / STEPS_PER_WINDOW))
    spice.simulate("arc.sp.j2", context, points, job.folder, job.cache, name=name)
    job.transients += len(points)
    found = {}
    for point in points:
        pair = (point.params["tslew"], point.params["cload"])
        if pair not in found and not point.error:
            found[pair] = point.values
    missing = [pair for pair in pairs if pair not in found]
    if missing:
        raise PointFailed(f"{job.cell} {context['related_pin']} {context['out_edge']}: probe found no output edge "
                          f"at slew, load {missing} within {PROBE_START * 4 ** (PROBE_WINDOWS - 1):.3g} s")
    return found


def corner_probe(job, context, slews, loads):
    """The grid's four corners, in a window that the largest slew index bounds: it is 1.5 times the
    slowest edge met at this corner, rounded up."""
    points = []
    for slew in (slews[0], slews[-1]):
        for load in (loads[0], loads[-1]):
            window = slew / context["ramp_fraction"] + 4 * slews[-1]
            points.append(_point(_tag("q", slew, load), slew, load, window, window / STEPS_PER_WINDOW))
    points, _ = spice.simulate_with_retry("arc.sp.j2", context, points, job.folder, job.cache, name="probe")
    job.transients += len(points)
    return {(point.params["tslew"], point.params["cload"]): point.values for point in points}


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
    results = {}

    def s_ramp(point):
        return point.params["tslew"] / context["ramp_fraction"]

    def run(pairs, name):
        wanted = [(s, c) for s, c in pairs if (s, c) not in results]
        if not wanted:
            return
        if job.transients + len(wanted) > grid.MAX_TRANSIENTS:
            raise RefinementCap(len(wanted))
        points = [_point(_tag("p", s, c), s, c, *estimator.window(s, c, context["ramp_fraction"])) for s, c in wanted]
        points, _ = spice.simulate_with_retry("arc.sp.j2", context, points, job.folder, job.cache, name=name)
        job.transients += len(wanted)
        for point in points:
            results[(point.params["tslew"], point.params["cload"])] = dict(
                point.values, stop=point.stop, tswitch=point.params["tstart"] + 0.5 * s_ramp(point))

    run([(s, c) for s in slews for c in loads], "grid")
    worst = 0.0
    worst_bound = float("inf")
    converged = False
    for refinement in range(grid.MAX_PASSES + 1):
        centres = {(i, j): (grid.midpoint(slews[i], slews[i + 1]), grid.midpoint(loads[j], loads[j + 1]))
                   for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
        try:
            run(list(centres.values()), f"centres{refinement}")
        except RefinementCap:
            worst_bound = float("inf")
            job.notes.append(f"{related_pin}->{definition.output} {out_edge}: transient cap reached before the "
                             f"midpoints of pass {refinement}, so the table is unchecked")
            break
        worst = 0.0
        worst_bound = 0.0
        candidates = {}
        for (i, j), (s, c) in centres.items():
            for quantity in ("delay", "slew"):
                values = [[results[(a, b)][quantity] for b in loads] for a in slews]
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
        run([(s, c) for s in new_slews for c in new_loads], f"grid{refinement + 1}")
        slews, loads = new_slews, new_loads

    def table(quantity, transform=lambda value, s, c: value):
        return Table(slews, loads, [[transform(results[(s, c)][quantity], s, c) for c in loads] for s in slews])

    return dict(slews=slews, loads=loads, results=results, converged=converged, worst_midpoint=worst,
                worst_bound_ratio=worst_bound, accepted=worst_bound <= 1.0,
                delay=table("delay"), transition=table("slew"), charge=table("charge"),
                stop=table("stop"), tswitch=table("tswitch"))


class RefinementCap(Exception):
    pass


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
        context["in_edge"] = in_edge
        stop = 20 * slew / context["ramp_fraction"] + 20 * slew
        point = Point(_tag("c", slew, load), dict(tslew=slew, cload=load, tstart=stop / 100), stop, stop / 400,
                      ("charge", "npts"))
        points, _ = spice.simulate_with_retry("pincap.sp.j2", context, [point], job.folder, job.cache,
                                              name=f"pincap_{pin}_{in_edge}")
        job.transients += 1
        values[in_edge] = abs(points[0].values["charge"]) / job.corner.vdd
    return InputPin(pin, values["rise"], values["fall"])


def leakage(job):
    definition = cell_def(job.cell)
    context = job.context()
    states = list(definition.states())
    context["inputs"] = [pin for pin in definition.inputs]
    points = [Point(f"s{n}", {pin: level * job.corner.vdd for pin, level in state.items()}, 0, 0, ("power",))
              for n, state in enumerate(states)]
    points, _ = spice.simulate("leakage.sp.j2", context, points, job.folder, job.cache, name="leakage")
    failed = [point for point in points if point.error]
    if failed:
        raise PointFailed(f"{job.cell} leakage: {failed[0].tag} {failed[0].error}")
    job.transients += len(points)
    return [(definition.when(state), point.values["power"]) for state, point in zip(states, points)]


# ENERGY
def internal_energy(charge, stop, tswitch, vdd, out_edge, leak_before, leak_after):
    """Supply charge times VDD, less leakage over the window and, for a rising output, the load's CV^2."""
    loads = charge.index_2[np.newaxis, :]
    supplied = -charge.values * vdd
    leak = leak_before * tswitch.values + leak_after * (stop.values - tswitch.values)
    load_share = loads * vdd * vdd if out_edge == "rise" else 0.0
    return Table(charge.index_1, charge.index_2, supplied - leak - load_share)


# ONE CELL AT ONE CORNER
def characterise_cell(cell, variant, corner, kit, header, bounds_table, build, cache, workers):
    """workers runs every ngspice task; this thread only waits on them."""
    cell = full_name(cell)
    definition = cell_def(cell)
    netlist = Path(netlist_for(cell, variant, kit, build)).resolve()
    key = (short_name(cell), corner.name)
    if key not in bounds_table:
        raise CharacterisationError(f"lib/index_bounds.csv has no row for {key[0]} at {key[1]}; run kurowire bounds")
    bounds = bounds_table[key]
    folder = (Path(build) / "run" / variant / corner.name / short_name(cell)).resolve()
    started = time.time()
    job = Job(cell, variant, corner, Path(netlist), kit, header, folder, cache)

    leak_job = Job(cell, variant, corner, Path(netlist), kit, header, folder / "leakage", cache)
    pin_jobs = [Job(cell, variant, corner, Path(netlist), kit, header, folder / f"pin_{pin}", cache)
                for pin in definition.inputs]
    leak_task = workers.submit(leakage, leak_job)
    pin_tasks = [workers.submit(pin_capacitance, pin_job, pin, bounds)
                 for pin_job, pin in zip(pin_jobs, definition.inputs)]
    arc_tasks = {}
    for arc_def in definition.arcs:
        for out_edge in ("rise", "fall"):
            arc_job = Job(cell, variant, corner, Path(netlist), kit, header, folder / f"{arc_def.related_pin}_{out_edge}", cache)
            arc_tasks[(arc_def.related_pin, out_edge)] = (arc_job, workers.submit(
                characterise_arc, arc_job, arc_def.related_pin, out_edge, bounds))
    leak = leak_task.result()
    leak_of = {when: watts for when, watts in leak}
    inputs = [task.result() for task in pin_tasks]
    job.transients += leak_job.transients + sum(pin_job.transients for pin_job in pin_jobs)
    arcs, record_arcs, failures = [], [], []
    for arc_def in definition.arcs:
        tables, power = {}, {}
        for out_edge in ("rise", "fall"):
            arc_job, task = arc_tasks[(arc_def.related_pin, out_edge)]
            try:
                result = task.result()
            except (PointFailed, SpiceError) as error:
                failures.append(f"{arc_def.related_pin} {out_edge}: {error}")
                continue
            finally:
                job.transients += arc_job.transients
                job.notes.extend(arc_job.notes)
            record_arcs.append(dict(related_pin=arc_def.related_pin, out_edge=out_edge, transients=arc_job.transients,
                                    slews=len(result["slews"]), loads=len(result["loads"]),
                                    converged=result["converged"], worst_midpoint_pct=100 * result["worst_midpoint"],
                                    worst_bound_ratio=result["worst_bound_ratio"]))
            if not result["accepted"]:
                failures.append(f"{arc_def.related_pin} {out_edge}: a midpoint misses the bound of 5% or 2 ps by "
                                f"{result['worst_bound_ratio']:.2f} times after refinement "
                                f"(worst midpoint {100 * result['worst_midpoint']:.2f}%)")
                continue
            tables[f"cell_{out_edge}"] = result["delay"]
            tables[f"{out_edge}_transition"] = result["transition"]
            before, after = _states_around(definition, arc_def, out_edge)
            power[f"{out_edge}_power"] = internal_energy(result["charge"], result["stop"], result["tswitch"],
                                                         corner.vdd, out_edge, leak_of[before], leak_of[after])
        if len(tables) == 4:
            arcs.append(Arc(arc_def.related_pin, arc_def.timing_sense, tables, power))

    record = dict(cell=cell, variant=variant, corner=corner.name, netlist=str(netlist), netlist_sha256=file_digest(netlist),
                  transients=job.transients, seconds=round(time.time() - started, 1), arcs=record_arcs,
                  failures=failures, notes=job.notes)
    if failures or len(arcs) != len(definition.arcs):
        return None, record
    model = CellModel(cell, cell_area(kit.cell_lef, cell), definition.output, _liberty_function(definition.function),
                      inputs, arcs, leak, max_capacitance=bounds[3], max_transition=bounds[1])
    return model, record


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


def characterise(cells, variant, corners, build="build", bounds_path=None, jobs=None, kit=None):
    kit = kit or Kit.open()
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    bounds_table = grid.read_bounds(bounds_path or ROOT / "lib" / "index_bounds.csv")
    cache = spice.Cache(Path(build) / "cache")
    cells = [full_name(cell) for cell in cells]
    work = [(cell, corner) for corner in corners for cell in cells]
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as workers, \
            ThreadPoolExecutor(max_workers=len(work)) as waiters:
        outcomes = list(waiters.map(lambda item: characterise_cell(item[0], variant, item[1], kit, header,
                                                                   bounds_table, build, cache, workers), work))
    written = []
    for corner in corners:
        models = [model for (cell, c), (model, _) in zip(work, outcomes) if c == corner and model is not None]
        records = [record for (cell, c), (_, record) in zip(work, outcomes) if c == corner]
        path = library_path(build, variant, corner)
        left_out = [f"{short_name(r['cell'])}: {'; '.join(r['failures'])}" for r in records if r["failures"]]
        if models:
            write_library(path, header, corner, variant, models,
                          comments=[f"left out {entry}" for entry in left_out])
            written.append(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        (path.parent / "record.json").write_text(json.dumps(
            dict(variant=variant, corner=corner.name, kit_models=str(kit.model_lib), ngspice=spice.ngspice_version(),
                 header=header.source, library=str(path) if models else None, cells=records), indent=2) + "\n")
    return written, [record for _, record in outcomes]
