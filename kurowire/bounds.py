import csv
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import grid, htree, spice, thermal
from .cells import CELLS, VARIANT_CELLS, cell_def
from .characterize import Job, netlist_for, open_session, pin_capacitance, probe, session_folder
from .htree_runs import ROOT_RAMP
from .kit import Kit, short_name, wire_rc_per_um
from .liberty import read_header
from .progress import Progress
from .structures import LAYERS, TreeEdge, edges

BOUND_MARGIN = 1.5       # largest index over the largest load or slew met in any chain or ring
INDEX_SPAN = 100.0       # largest over smallest index value, before rounding
STEP_SLEW = 1e-12        # the first probe's input is close to a step
PROBE_LOAD = 10e-15


# DISTRIBUTED LINE
def _far_end(t):
    """Far-end step response of an open uniform RC line, t in units of R*C."""
    n = np.arange(0, 200)
    terms = ((-1.0) ** n / (2 * n + 1)) * np.exp(-((2 * n + 1) ** 2) * math.pi ** 2 * t / 4.0)
    return 1.0 - 4.0 / math.pi * terms.sum()


def line_slew(resistance, capacitance, lower=0.2, upper=0.8):
    """lower-to-upper time at the far end of a uniform RC line driven by an ideal step."""
    t_low = brentq(lambda t: _far_end(t) - lower, 1e-6, 10.0)
    t_high = brentq(lambda t: _far_end(t) - upper, 1e-6, 10.0)
    return (t_high - t_low) * resistance * capacitance


def wire(kit, layer, length_mm, temp):
    resistance, capacitance = wire_rc_per_um(kit.tech_lef("nom"), layer, LAYERS[layer])
    tc = thermal.metal_tc(kit, layer)
    delta = temp - tc["tref"]
    resistance *= 1 + tc["tc1"] * delta + tc["tc2"] * delta * delta
    return resistance * length_mm * 1e3, capacitance * length_mm * 1e3


def tree_wire(temp, path=htree.WIRE_TABLE):
    """Ohms per metre at temp and farads per metre of the H nets, from the wire cell the trees take."""
    rc = htree.read_wire_rc(path)
    return rc.ohms_per_m * htree.wire_card().factor(temp), rc.farads_per_m


def edge_wire(kit, edge, temp, per_metre=None):
    """Driver-to-receiver R and whole C of an edge's wire, and the count of receiver pins on it.
    per_metre: the tree_wire figures, which a tree edge needs."""
    if isinstance(edge, TreeEdge):
        if per_metre is None:
            raise grid.BoundsError(f"the {edge.tree} tree's level {edge.level} needs the H nets' wire per length")
        ohms, farads = per_metre
        return ohms * edge.tip_mm * 1e-3, farads * edge.net_mm * 1e-3, edge.receivers
    resistance, capacitance = wire(kit, edge.layer, edge.length_mm, temp)
    return resistance, capacitance, 1


# BOUNDS
def load_bound(driven):
    """driven: (wire capacitance, receiver pin capacitance) pairs of every wire the cell drives."""
    largest = max(BOUND_MARGIN * wire_c + pin_c for wire_c, pin_c in driven)
    return grid.round_up_125(largest)


def slew_bound(own_slew_at_load_bound, input_slews):
    return grid.round_up_125(BOUND_MARGIN * max([own_slew_at_load_bound, *input_slews]))


def lower_bound(upper, least_met):
    """The smaller of the span below the upper bound and the least value met, over the margin."""
    return grid.round_down_125(min(upper / INDEX_SPAN, least_met / BOUND_MARGIN))


def least_pin_load(driven):
    """The smallest receiver pin capacitance over the (wire capacitance, pin capacitance) pairs a cell drives."""
    return min(pin_c for _, pin_c in driven)


def input_slew(driver_slew, wire_slew):
    return math.hypot(driver_slew, wire_slew)


def clock_slew(lower, upper):
    """The tree clock's lower-to-upper slew at the root driver's input."""
    return ROOT_RAMP * (upper - lower)


def tip_slew(resistance, capacitance, lower=0.2, upper=0.8):
    """The wire's own lower-to-upper slew at the receiver."""
    return line_slew(resistance, capacitance, lower, upper) if resistance > 0 else 0.0


# STRUCTURES AT ONE CORNER
def structure_wires(kit, structure, temp):
    """{edge: (driver-to-receiver R, whole C, receiver pins)} of every edge."""
    per_metre = tree_wire(temp) if any(isinstance(edge, TreeEdge) for edge in structure) else None
    return {edge: edge_wire(kit, edge, temp, per_metre) for edge in structure}


def edge_loads(wires, pin):
    """{edge: (wire capacitance, capacitance of all its receiver pins)}. pin: {cell: input pin capacitance}."""
    return {edge: (capacitance, receivers * pin[edge.receiver])
            for edge, (_, capacitance, receivers) in wires.items()}


def arriving_slews(wires, edge_load, slews, lower, upper):
    """{cell: every input slew it meets}. slews: {driver: {load: output slew}} at each edge's load."""
    arriving = {}
    for edge, (resistance, capacitance, _) in wires.items():
        if isinstance(edge, TreeEdge) and edge.level == 1:
            arriving.setdefault(edge.driver, []).append(clock_slew(lower, upper))
        # a tree's sinks are capacitors, so their slews reach no cell
        if isinstance(edge, TreeEdge) and edge.into_sinks:
            continue
        # an H net takes the straight wire's Elmore-like estimate, its root-to-tip R carrying the whole net's C
        wire_slew = tip_slew(resistance, capacitance, lower, upper)
        arriving.setdefault(edge.receiver, []).append(input_slew(slews[edge.driver][edge_load[edge]], wire_slew))
    return arriving


# PROBES AT ONE CORNER
def _output_slews(job, slew, loads):
    """Worst output slew over every arc and edge, at each load, for one input slew."""
    worst = {load: 0.0 for load in loads}
    for arc in cell_def(job.cell).arcs:
        for out_edge in ("rise", "fall"):
            context = job.context(arc.related_pin, out_edge, arc.side_inputs)
            found = probe(job, context, [(slew, load) for load in loads])
            for load in loads:
                worst[load] = max(worst[load], found[(slew, load)]["slew"])
    return worst


def _scale_and_pin(job):
    scale = _output_slews(job, STEP_SLEW, [PROBE_LOAD])[PROBE_LOAD]
    slew = float(f"{scale:.3g}")
    models = [pin_capacitance(job, name, None, slew=slew, load=PROBE_LOAD) for name in cell_def(job.cell).inputs]
    return slew, max(max(model.rise_capacitance, model.fall_capacitance) for model in models)


def corner_bounds(corner, cells, jobs, pool, progress=None, variant="rc"):
    """jobs: a Job of every cell in the variant's structures at this corner, each in a session of its own.
    progress, where given, counts each cell of cells as its last probes return."""
    kit = next(iter(jobs.values())).kit
    header = next(iter(jobs.values())).header
    first = dict(zip(jobs, pool.map(_scale_and_pin, jobs.values())))
    scale = {cell: value[0] for cell, value in first.items()}
    pin = {cell: value[1] for cell, value in first.items()}

    structure = edges(variant, corner.name)
    wires = structure_wires(kit, structure, corner.temp)
    loads = edge_loads(wires, pin)
    edge_load = {edge: float(f"{sum(loads[edge]):.4g}") for edge in structure}
    load_max = {}
    for cell in cells:
        driven = [loads[edge] for edge in structure if edge.driver == cell]
        if not driven:
            raise grid.BoundsError(f"{cell} drives no wire in any chain or ring")
        load_max[cell] = load_bound(driven)

    def loads_of(cell):
        loads = {edge_load[edge] for edge in structure if edge.driver == cell}
        if cell in load_max:
            loads.add(load_max[cell])
        return sorted(loads)

    def slews_of(cell):
        found = _output_slews(jobs[cell], scale[cell], loads_of(cell))
        if progress and cell in cells:
            progress.done(f"{short_name(cell)} {corner.name}")
        return found

    drivers = sorted({edge.driver for edge in structure} | set(cells))
    slews = dict(zip(drivers, pool.map(slews_of, drivers)))
    lower = header.threshold("slew_lower_threshold_pct_rise")
    upper = header.threshold("slew_upper_threshold_pct_rise")
    arriving = arriving_slews(wires, edge_load, slews, lower, upper)

    rows = []
    for cell in cells:
        own = slews[cell][load_max[cell]]
        met = arriving.get(cell, [])
        slew_max = slew_bound(own, met)
        driven = [loads[edge] for edge in structure if edge.driver == cell]
        least_load = least_pin_load(driven)
        rows.append(dict(cell=short_name(cell), corner=corner.name,
                         slew_min_ns=f"{lower_bound(slew_max, min(met or [slew_max])) * 1e9:.6g}",
                         slew_max_ns=f"{slew_max * 1e9:.6g}",
                         load_min_pf=f"{lower_bound(load_max[cell], least_load) * 1e12:.6g}",
                         load_max_pf=f"{load_max[cell] * 1e12:.6g}",
                         load_met_pf=f"{max(BOUND_MARGIN * w + p for w, p in driven) * 1e12:.6g}",
                         slew_met_ns=f"{BOUND_MARGIN * max([own, *met]) * 1e9:.6g}",
                         own_slew_ns=f"{own * 1e9:.6g}",
                         arriving_slew_ns=f"{max(met or [0.0]) * 1e9:.6g}"))
    return rows


def basis_path(path):
    """The margined values met behind a bounds file, beside it."""
    path = Path(path)
    return path.with_name(path.stem + "_basis.csv")


BASIS_FIELDS = ("cell", "corner", "load_met_pf", "slew_met_ns", "own_slew_ns", "arriving_slew_ns")


def structure_cells(variant, cells, corner_names=(None,)):
    """Every cell that drives or receives in the variant's structures at any of the corners, then any other of
    cells."""
    found = [cell for name in corner_names for edge in edges(variant, name) for cell in (edge.driver, edge.receiver)]
    return list(dict.fromkeys(found + list(cells)))


def read_rows(path, fields):
    """The rows of an existing bounds or basis file, in order; none when it does not exist yet."""
    path = Path(path)
    if not path.is_file():
        return []
    with open(path, newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        if tuple(reader.fieldnames or ()) != tuple(fields):
            raise grid.BoundsError(f"{path}: columns {reader.fieldnames} are not {list(fields)}, so its rows "
                                   f"cannot be kept")
        rows = list(reader)
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[name] is None for name in fields):
            raise grid.BoundsError(f"{path}: row {number} does not have the {len(fields)} columns {list(fields)}")
    return rows


def merged(kept, fresh):
    """Kept rows in their order, each replaced by a fresh row of the same cell and corner; other fresh rows follow."""
    fresh_by_key = {(row["cell"], row["corner"]): row for row in fresh}
    rows = [fresh_by_key.pop((row["cell"], row["corner"]), row) for row in kept]
    return rows + list(fresh_by_key.values())


def write_rows(path, note, fields, rows):
    with open(path, "w", newline="") as handle:
        handle.write(note)
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def generate(corners, path=None, build="build", jobs=None, cells=None, variant="rc"):
    """Regenerates the rows of cells at corners in the structures of variant and keeps every other row of the
    variant's table."""
    kit = Kit.open()
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    cache = spice.Cache(Path(build) / "cache")
    cells = cells or list(VARIANT_CELLS[variant])
    path = Path(path or grid.bounds_path(variant))
    kept = read_rows(path, grid.FIELDS)
    kept_basis = read_rows(basis_path(path), BASIS_FIELDS)
    sessions_for = structure_cells(variant, cells, [corner.name for corner in corners])
    groups = {}
    for corner in corners:
        groups.setdefault((corner.process, corner.temp), []).append(corner)
    results = {}
    progress = Progress("bounds", len(corners) * len(cells), "cells at corners")
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        # one session a kit cell at each process and temperature, closed before the next group opens
        for (process, temp), group in groups.items():
            sessions = {cell: open_session(cell, variant, Path(netlist_for(cell, variant, kit, build)).resolve(), kit,
                                           process, temp,
                                           session_folder(Path(build) / "bounds", variant, cell, process, temp),
                                           cache) for cell in sessions_for}
            list(pool.map(lambda session: session.open(), sessions.values()))
            try:
                for corner in group:
                    corner_jobs = {cell: Job(cell, variant, corner,
                                             Path(netlist_for(cell, variant, kit, build)).resolve(),
                                             kit, header, sessions[cell]) for cell in sessions_for}
                    results[corner] = corner_bounds(corner, cells, corner_jobs, pool, progress, variant)
            finally:
                for session in sessions.values():
                    session.close()
    results = [results[corner] for corner in corners]
    fresh = [row for rows in results for row in rows]
    write_rows(path, "# generated by kurowire bounds from ngspice probes; edit the generator, not this file\n",
               grid.FIELDS, merged(kept, fresh))
    write_rows(basis_path(path), "# generated by kurowire bounds: the margined largest load and slew met, before "
               "rounding\n", BASIS_FIELDS, merged(kept_basis, fresh))
    return path
