import csv
import json
import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import corners, grid, spice, thermal
from .cells import cell_def
from .characterize import library_path, netlist_for
from .extract import WireNet
from .kit import Kit, short_name, subckt_ports
from .layout import read_wire_cells
from .liberty import read_header, read_library, read_table
from .rcnet import FORMS, Network, ReductionError, path_resistance, reduce
from .spef import write_spef, write_spice, write_verilog
from .pending import pending_rows
from .progress import Progress
from .spice import Point
from .sta import SETS_PER_PROCESS, ReadSet, StaError, read_checks

ROOT = Path(__file__).resolve().parent.parent
SLEWS_PER_CELL = 4
SEED = 1481
INDEX_CLEARANCE = 0.01        # a drawn slew lies at least this fraction away from every index value
QUANTITIES = ("delayrise", "slewrise", "delayfall", "slewfall")
EDGE_POINTS = 10              # accepted time points inside each 20 to 80% edge at a receiver's input
STEPS_PER_EDGE = 20           # a refined window's largest step is the fastest edge over this
SETTLE = 3                    # a transient's tail after the input ramp, in slowest edges


class PlaybackError(RuntimeError):
    pass


# NETS
def load_network(build, name):
    path = Path(build) / "wires" / name / f"{name}.rc.json"
    if not path.is_file():
        raise PlaybackError(f"{path} is missing; run kurowire wires first")
    return Network.from_wire(WireNet.from_json(json.loads(path.read_text())))


def corner_networks(extracted, corner, coefficients):
    """Every wire's network with each R element at the corner's temperature, by its own layer's card."""
    return {name: thermal.scale(network, corner.temp, coefficients) for name, network in extracted.items()}


def fit_forms(networks, corner):
    """Every form of every wire, fitted on the wire's R at the corner. A refused fit is listed with its corner."""
    fitted, refused = {}, []
    for name, network in networks.items():
        for form in FORMS:
            try:
                fitted[(name, form)] = reduce(network, form)
            except ReductionError as error:
                refused.append(dict(wire=name, form=form, corner=corner.name, extrapolated=corner.extrapolated,
                                    reason=str(error)))
    return fitted, refused


def temperature_note(corner):
    low, high = corners.MODEL_TEMP_RANGE
    text = (f"R is at {corner.temp:g} C, each element scaled from the extraction with tc1, tc2 and tref "
            "of its layer's resistor model card in the kit.")
    if corner.extrapolated:
        text += f" {corner.temp:g} C lies outside {low:g} to {high:g} C, so the corner is extrapolated."
    return text


# SLEWS AND WINDOWS
def draw_slews(bounds, seed, index=()):
    """Input slews drawn log-uniformly inside the driver's index bounds, none within 1% of a grid value."""
    rng = np.random.default_rng(seed)
    index = np.asarray(sorted(set(index) | set(grid.initial_grid(bounds)[0])), dtype=float)
    drawn = []
    while len(drawn) < SLEWS_PER_CELL:
        value = float(f"{math.exp(rng.uniform(math.log(bounds[0]), math.log(bounds[1]))):.4g}")
        if np.min(np.abs(index - value) / index) > INDEX_CLEARANCE:
            drawn.append(value)
    return drawn


def liberty_index(path, cell):
    """Every input-slew index value of a cell's tables in a written library, empty when it is not there."""
    if not Path(path).is_file():
        return []
    values = []
    for group in read_library(path).get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for name in ("cell_rise", "cell_fall"):
                    values.extend(read_table(timing.get_groups(name)[0]).index_1)
    return values


def window(bounds, slew, resistance, capacitance, ramp_fraction):
    """The span of one edge's transient: the ramp and three times the slowest edge the driver's index allows
    plus the wire's RC. The step is a two-thousandth of it."""
    span = slew / ramp_fraction + SETTLE * (bounds[1] + resistance * capacitance)
    return span, span / 2000


def refined_window(values, forms, edge, ramp):
    """An edge's span from the delays and slews of its first run, with STEPS_PER_EDGE steps on the fastest
    of its receiver edges. A slow input ramp can give a negative delay, so its size is taken."""
    try:
        slowest = max(abs(values[f"delay{edge}_{form}"]) + values[f"slew{edge}_{form}"] for form in forms)
        fastest = min(values[f"slew{edge}_{form}"] for form in forms)
    except KeyError as error:
        raise PlaybackError(f"no measured {error.args[0]} to size a refined window") from None
    if not fastest > 0:
        raise PlaybackError(f"a measured {edge} slew of {fastest:.4g} s cannot size a refined window")
    return ramp + SETTLE * slowest, fastest / STEPS_PER_EDGE


def unresolved(values, forms, edge):
    """Every receiver edge of the transient that holds fewer than EDGE_POINTS accepted time points."""
    found = []
    for form in forms:
        key = f"edge{edge}_{form}"
        if key not in values:
            raise PlaybackError(f"no time point count {key} in the playback values")
        if values[key] < EDGE_POINTS:
            found.append(f"{form} {edge} edge holds {values[key]:g} time points, fewer than {EDGE_POINTS}")
    return found


def edge_point(slew, edge, span, tmax, forms):
    """One transient with one input edge, the rising or the falling one, starting from its settled level."""
    tag = f"s{slew:.4g}{edge[0]}".replace(".", "p").replace("-", "m").replace("+", "")
    expects = tuple(f"{name}{edge}_{form}" for form in forms for name in ("delay", "slew", "edge")) + ("npts",)
    return Point(tag, dict(tslew=slew, tstart=2 * tmax, rising=1.0 if edge == "rise" else 0.0), 2 * tmax + span,
                 tmax, expects)


# PLAYBACK
def playback_levels(header, vdd):
    """Input and slew thresholds in volts, and the share of the ramp between the two slew thresholds."""
    mid = header.threshold("input_threshold_pct_rise") * vdd
    low = header.threshold("slew_lower_threshold_pct_rise") * vdd
    high = header.threshold("slew_upper_threshold_pct_rise") * vdd
    ramp_fraction = (header.threshold("slew_upper_threshold_pct_rise")
                     - header.threshold("slew_lower_threshold_pct_rise"))
    return mid, low, high, ramp_fraction


def playback_run(kit, header, corner, wire, shapes, bounds, slews, folder, cache, build, variant="rc"):
    """The full RC and each form of one wire at one corner, each between its own copies of the driver and
    receiver netlists, in one deck so the models load once. Each input edge is a transient of its own, and
    one whose receiver edges hold too few time points is run again with a window sized from its first run."""
    if "full" not in shapes:
        raise PlaybackError(f"{wire.name} at {corner.name}: playback needs the full RC beside the forms")
    driver = receiver = wire.repeater
    netlist = Path(netlist_for(driver, variant, kit, build)).resolve()
    folder = Path(folder)
    vdd = corner.vdd
    mid, low, high, ramp_fraction = playback_levels(header, vdd)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    output = cell_def(driver).output
    driver_pins, receiver_pins = subckt_ports(netlist, driver), subckt_ports(netlist, receiver)

    forms, includes = [], [str(netlist)]
    for form, network in shapes.items():
        subckt = f"{wire.name}_{form}"
        includes.append(str(Path(write_spice(folder / f"{subckt}.sp", network, subckt)).resolve()))
        forms.append(dict(name=form, subckt=subckt,
                          driver_ports=[dict(nodes, A="in", **{output: f"drv_{form}"})[port] for port in driver_pins],
                          receiver_ports=[dict(nodes, A=f"rcv_{form}", **{output: f"out_{form}"})[port]
                                          for port in receiver_pins]))
    context = dict(wire=wire.name, forms=forms, corner=corner, model_lib=str(kit.model_lib), includes=includes,
                   vdd=vdd, ramp_fraction=ramp_fraction, driver=driver, receiver=receiver, mid=mid, low=low, high=high)

    # FIRST RUN
    resistance, capacitance = path_resistance(shapes["full"]), shapes["full"].total_capacitance
    points = [edge_point(slew, edge, *window(bounds, slew, resistance, capacitance, ramp_fraction), shapes)
              for slew in slews for edge in ("rise", "fall")]
    points, _ = spice.simulate_with_retry("playback.sp.j2", context, points, folder, cache, name="playback")

    # REFINED WINDOWS
    coarse = [point for point in points if unresolved(point.values, shapes, _edge(point))]
    refined = {}
    if coarse:
        again = [edge_point(point.params["tslew"], _edge(point),
                            *refined_window(point.values, shapes, _edge(point), point.params["tslew"] / ramp_fraction),
                            shapes) for point in coarse]
        again, _ = spice.simulate_with_retry("playback.sp.j2", context, again, folder, cache, name="playback_refined")
        refined = {point.tag: point for point in again}
        points = [refined.get(point.tag, point) for point in points]

    by_edge = {}
    for point in points:
        missing = unresolved(point.values, shapes, _edge(point))
        if missing:
            raise PlaybackError(f"{wire.name} at {corner.name}, input slew {point.params['tslew']:.4g} s, largest step "
                                f"{point.tmax:.4g} s: {'; '.join(missing)}")
        by_edge[(point.params["tslew"], _edge(point))] = point
    rows = []
    for slew in slews:
        edges = (("rise", by_edge[(slew, "rise")]), ("fall", by_edge[(slew, "fall")]))
        for form in shapes:
            row = dict(wire=wire.name, layer=wire.layer, corner=corner.name, extrapolated=corner.extrapolated,
                       form=form, slew=slew, netlist=str(netlist))
            for edge, point in edges:
                row[f"delay{edge}"] = point.values[f"delay{edge}_{form}"]
                row[f"slew{edge}"] = point.values[f"slew{edge}_{form}"]
            for edge, point in edges:
                row[f"points_{edge}"] = int(point.values[f"edge{edge}_{form}"])
                row[f"step_{edge}"] = point.tmax
                row[f"window_{edge}"] = "refined" if point.tag in refined else "first"
            rows.append(row)
    return rows


def _edge(point):
    return "rise" if point.params["rising"] else "fall"


def errors(rows):
    """Each form's error against the full RC at the same point, and its ratio to the bound there."""
    full = {(r["wire"], r["corner"], r["slew"]): r for r in rows if r["form"] == "full"}
    found = []
    for row in rows:
        if row["form"] == "full":
            continue
        reference = full[(row["wire"], row["corner"], row["slew"])]
        extrapolated = corners.parse(row["corner"]).extrapolated
        for quantity in QUANTITIES:
            error = row[quantity] - reference[quantity]
            bound = grid.allowed(reference[quantity])
            found.append(dict(wire=row["wire"], layer=row["layer"], corner=row["corner"], extrapolated=extrapolated,
                              form=row["form"], slew=row["slew"], quantity=quantity, full=reference[quantity],
                              value=row[quantity], error_pct=100.0 * error / reference[quantity],
                              ratio=abs(error) / bound))
    return found


def worst(found, by=("form", "layer")):
    """The point with the largest ratio to the bound, per form and layer or per any other key."""
    result = {}
    for entry in found:
        key = tuple(entry[name] for name in by)
        if key not in result or entry["ratio"] > result[key]["ratio"]:
            result[key] = entry
    return result


def form_verdict(form, layer, worst_entry, refused, wires):
    """A form is written on a layer when its worst point meets the bound and no wire on that layer refused it."""
    refused_here = [r for r in refused if r["form"] == form and any(w.name == r["wire"] and w.layer == layer for w in wires)]
    return worst_entry is not None and worst_entry["ratio"] <= 1.0 and not refused_here


# PENDING LIST
def check_pending(verdicts, rows):
    """A missed form stands on the list by name, and a form that passes does not."""
    problems = []
    for (form, layer), passed in sorted(verdicts.items()):
        key = f"reduce:{form}/{layer}"
        if not passed and key not in rows:
            problems.append(f"{key} misses its bound and is not on signoff/pending")
        if passed and key in rows:
            problems.append(f"{key} meets its bound but still stands on signoff/pending")
    return problems


# WRITING AND READING
def write_wire(folder, wire, corner, form, network):
    """A wire's full RC or one of its forms as a SPICE subcircuit and as SPEF, in folders named by the corner."""
    output = cell_def(wire.repeater).output
    note = f"{wire.name}, form {form}, corner {corner.name}, written by kurowire reduce.\n{temperature_note(corner)}"
    spice_path = write_spice(Path(folder) / "spice" / corner.name / wire.name / f"{form}.sp", network,
                             f"{wire.name}_{form}", note)
    spef_path = write_spef(Path(folder) / "spef" / corner.name / wire.name / f"{form}.spef", wire.name, network,
                           pins=("drv:" + output, "rcv:A"), comment=note)
    return spice_path, spef_path


def write_rings(build, folder, corner_list, verdicts, coefficients):
    """Each drawn ring's cut Verilog, and its SPEF in the cut netlist's names at every corner of its set, for the
    full RC and each form written on its layer. OpenSTA reads these where the rings are timed."""
    from .ring_sta import write_cut_spef, write_cut_verilog
    from .structures import RINGS
    from .wires import load_ring

    written = []
    for ring in RINGS:
        if not (Path(build) / "wires" / ring.name / "ring.json").is_file():
            continue
        record, networks = load_ring(build, ring.name)
        write_cut_verilog(Path(folder) / "verilog" / f"{ring.name}.v", ring)
        ring_corners = corner_list if ring.variant == "rc" else corners.variant_corners(ring.variant)
        for corner in ring_corners:
            scaled = [thermal.scale(network, corner.temp, coefficients) for network in networks]
            for form in ("full",) + tuple(form for form in FORMS if verdicts.get((form, ring.layer))):
                shaped = scaled if form == "full" else [reduce(network, form) for network in scaled]
                note = f"{ring.name}, form {form}, corner {corner.name}, written by kurowire reduce.\n" \
                       f"{temperature_note(corner)}"
                path = write_cut_spef(Path(folder) / "spef" / corner.name / ring.name / f"{form}.spef", ring, shaped,
                                      record["strap"]["farads"], note)
                written.append(dict(wire=ring.name, layer=ring.layer, form=form, corner=corner.name,
                                    extrapolated=corner.extrapolated, temp=corner.temp, spef=str(path),
                                    spice="", liberty="", own_library=""))
    return written


def reading_library(build, corner, cell, holds):
    """The library that OpenSTA reads a wire's SPEF with at a corner, and whether it is the corner's own.
    holds keeps the cell names of each library file read so far."""
    # OpenSTA cannot link a wire cell without a Liberty that holds its repeater. Where the corner has no
    # built rc library with it (tt_n40C_0v50 has none at all), the first sample library that holds the
    # repeater is used instead. The check is on the SPEF, whose R is the corner's own either way.
    def cells_of(path):
        if path not in holds:
            holds[path] = frozenset(str(group.args[0]).strip('"') for group in read_library(path).get_groups("cell")) \
                if path.is_file() else frozenset()
        return holds[path]

    own = library_path(build, "rc", corner)
    if cell in cells_of(own):
        return own, True
    for sample in corners.SAMPLE:
        path = library_path(build, "rc", sample)
        if cell in cells_of(path):
            return path, False
    raise PlaybackError(f"neither {own} nor a sample rc library under {build} holds {cell}, so SPEF at "
                        f"{corner.name} cannot be read")


def read_all(sets_by_library, folder, jobs):
    """Each library's sets in groups of SETS_PER_PROCESS, one OpenSTA process a group; every failed group is
    reported."""
    groups = []
    for liberty, sets in sets_by_library.items():
        for start in range(0, len(sets), SETS_PER_PROCESS):
            groups.append((liberty, sets[start:start + SETS_PER_PROCESS],
                           Path(folder) / f"{Path(liberty).parent.name}_{start // SETS_PER_PROCESS:03d}"))

    def one(group):
        liberty, sets, where = group
        try:
            read_checks(liberty, sets, where, name="read")
            return ""
        except StaError as error:
            return str(error)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        failures = [failure for failure in pool.map(one, groups) if failure]
    if failures:
        raise StaError("\n".join(failures))
    return len(groups)


# STAGE
def run(build="build", corner_list=None, playback_corners=corners.PLAYBACK, jobs=None, kit=None,
        pending=ROOT / "signoff" / "pending"):
    kit = kit or Kit.open()
    corner_list = tuple(corner_list or corners.variant_corners("rc"))
    outside = [corner.name for corner in playback_corners if corner not in corner_list]
    if outside:
        raise PlaybackError(f"playback corners {', '.join(outside)} are not among the corners written")
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    coefficients = thermal.kit_coefficients(kit)
    build = Path(build)
    folder = build / "reduce"
    cache = spice.Cache(build / "cache")
    wires = [wire for wire in read_wire_cells() if (build / "wires" / wire.name / f"{wire.name}.rc.json").is_file()]
    if not wires:
        raise PlaybackError(f"no wire cell is built under {build / 'wires'}")
    extracted = {wire.name: load_network(build, wire.name) for wire in wires}
    # a form that is no longer written leaves no file of an earlier run behind
    for stale in ("playback", "spice", "spef", "sta", "verilog"):
        shutil.rmtree(folder / stale, ignore_errors=True)

    # R AND FORMS AT EACH CORNER
    scaled, fitted, refused = {}, {}, []
    for corner in corner_list:
        scaled[corner] = corner_networks(extracted, corner, coefficients)
        found, refused_here = fit_forms(scaled[corner], corner)
        fitted[corner] = found
        refused += refused_here

    # PLAYBACK
    bounds_table = grid.read_bounds(ROOT / "lib" / "index_bounds.csv")
    # a corner with no written library draws its slews clear of the initial grid alone
    indices = {(corner.name, repeater): liberty_index(library_path(build, "rc", corner), repeater)
               for corner in playback_corners for repeater in {wire.repeater for wire in wires}}
    held_out = [wire for wire in wires if wire.use == "playback"]
    tasks = []
    for wire_index, wire in enumerate(held_out):
        for corner_index, corner in enumerate(playback_corners):
            key = (short_name(wire.repeater), corner.name)
            if key not in bounds_table:
                raise PlaybackError(f"lib/index_bounds.csv has no row for {key[0]} at {key[1]}")
            bounds = bounds_table[key]
            slews = draw_slews(bounds, [SEED, wire_index, corner_index], indices[(corner.name, wire.repeater)])
            shapes = {"full": scaled[corner][wire.name]}
            shapes.update({form: fitted[corner][(wire.name, form)] for form in FORMS
                           if (wire.name, form) in fitted[corner]})
            tasks.append((corner, wire, shapes, bounds, slews))

    def play(task):
        corner, wire, shapes, bounds, slews = task
        return playback_run(kit, header, corner, wire, shapes, bounds, slews,
                            (folder / "playback" / wire.name / corner.name).resolve(), cache, build)

    # a build without the playback wires plays nothing back, and a count needs at least one unit
    if tasks:
        progress = Progress("reduce playback", len(tasks), "wires at corners")
        play = progress.each(play, lambda task: f"{task[1].name} {task[0].name}")
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(play, tasks))
    rows = [row for result in results for row in result]
    found = errors(rows)
    worst_of = worst(found)
    worst_by_corner = worst(found, ("form", "layer", "corner"))
    layers = sorted({wire.layer for wire in held_out})
    verdicts = {(form, layer): form_verdict(form, layer, worst_of.get((form, layer)), refused, wires)
                for form in FORMS for layer in layers}

    # SPICE AND SPEF AT EVERY CORNER
    holds, sets_by_library, written = {}, {}, []
    verilogs = {wire.name: write_verilog(folder / "verilog" / f"{wire.name}.v", wire.name, wire.repeater,
                                         wire.repeater, cell_def(wire.repeater).output, cell_def(wire.repeater).output)
                for wire in wires}
    for corner in corner_list:
        for wire in wires:
            liberty, own = reading_library(build, corner, wire.repeater, holds)
            for form in ("full",) + tuple(form for form in FORMS if verdicts.get((form, wire.layer))):
                network = scaled[corner][wire.name] if form == "full" else fitted[corner][(wire.name, form)]
                spice_path, spef_path = write_wire(folder, wire, corner, form, network)
                sets_by_library.setdefault(liberty, []).append(ReadSet(
                    verilogs[wire.name], wire.name, spef_path, "drv/" + cell_def(wire.repeater).output))
                written.append(dict(wire=wire.name, layer=wire.layer, form=form, corner=corner.name,
                                    extrapolated=corner.extrapolated, temp=corner.temp, spef=str(spef_path),
                                    spice=str(spice_path), liberty=str(liberty), own_library=own))
    processes = read_all(sets_by_library, folder / "sta", jobs)
    written += write_rings(build, folder, corner_list, verdicts, coefficients)

    # TABLES
    _write(folder / "playback.csv", rows)
    _write(folder / "errors.csv", found)
    forms_table = []
    for form in FORMS:
        for layer in layers:
            entry = worst_of.get((form, layer))
            forms_table.append(dict(form=form, layer=layer, written=verdicts[(form, layer)],
                                    **_summary([e for e in found if (e["form"], e["layer"]) == (form, layer)], entry),
                                    worst_corner=entry["corner"] if entry else "",
                                    extrapolated=entry["extrapolated"] if entry else ""))
    _write(folder / "forms.csv", forms_table)
    by_corner = []
    for form in FORMS:
        for layer in layers:
            for corner in playback_corners:
                key = (form, layer, corner.name)
                by_corner.append(dict(form=form, layer=layer, corner=corner.name, extrapolated=corner.extrapolated,
                                      **_summary([e for e in found if (e["form"], e["layer"], e["corner"]) == key],
                                                 worst_by_corner.get(key))))
    _write(folder / "forms_by_corner.csv", by_corner)
    _write(folder / "spef.csv", written)
    _write(folder / "refused.csv", refused)
    histogram(found, folder)
    problems = check_pending(verdicts, pending_rows(pending))
    return dict(rows=rows, errors=found, worst=worst_of, worst_by_corner=worst_by_corner, verdicts=verdicts,
                written=written, refused=refused, processes=processes, problems=problems)


def _summary(entries, entry):
    magnitudes = [abs(e["error_pct"]) for e in entries]
    return dict(figures=len(entries),
                median_error_pct=f"{float(np.median(magnitudes)):.4f}" if magnitudes else "",
                worst_ratio=f"{entry['ratio']:.4f}" if entry else "",
                worst_error_pct=f"{entry['error_pct']:+.3f}" if entry else "",
                worst_wire=entry["wire"] if entry else "",
                worst_slew_ps=f"{entry['slew'] * 1e12:.4g}" if entry else "",
                worst_quantity=entry["quantity"] if entry else "")


def _where(entry):
    if not entry:
        return ""
    return f"{entry['wire']} {entry['corner']} slew {entry['slew'] * 1e12:.4g} ps {entry['quantity']}"


def _write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    if not rows:
        path.write_text("")
        return
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def histogram(found, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for layer in sorted({entry["layer"] for entry in found}):
        figure, axes = plt.subplots(figsize=(6, 4))
        everything = [entry["error_pct"] for entry in found if entry["layer"] == layer]
        bins = np.linspace(min(everything), max(everything), 40) if max(everything) > min(everything) else 10
        for form in FORMS:
            values = [entry["error_pct"] for entry in found if entry["layer"] == layer and entry["form"] == form]
            if values:
                axes.hist(values, bins=bins, alpha=0.6, label=form)
        axes.set_xlabel("error against the full RC (%)")
        axes.set_ylabel("points")
        axes.set_title(f"Reduced forms on {layer}, playback points")
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / f"histogram_{layer}.png", dpi=100)
        plt.close(figure)
