import csv
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import corners, grid, spice
from .cells import cell_def
from .characterize import library_path, netlist_for
from .extract import WireNet
from .kit import Kit, short_name, subckt_ports
from .layout import read_wire_cells
from .liberty import read_header, read_library, read_table
from .rcnet import FORMS, Network, ReductionError, path_resistance, reduce
from .spef import write_spef, write_spice, write_verilog
from .pending import pending_rows
from .spice import Point
from .sta import read_check

ROOT = Path(__file__).resolve().parent.parent
SLEWS_PER_CELL = 4
SEED = 1481
INDEX_CLEARANCE = 0.01        # a drawn slew lies at least this fraction away from every index value
QUANTITIES = ("delayrise", "slewrise", "delayfall", "slewfall")
SPEF_NOTE = ("R is at the extraction's temperature: the metal temperature coefficients are not applied yet.")


class PlaybackError(RuntimeError):
    pass


# NETS
def load_network(build, name):
    path = Path(build) / "wires" / name / f"{name}.rc.json"
    if not path.is_file():
        raise PlaybackError(f"{path} is missing; run kurowire wires first")
    return Network.from_wire(WireNet.from_json(json.loads(path.read_text())))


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
    """Half a period of the input: the ramp and three times the slowest edge the driver's index allows
    plus the wire's RC. The step is a two-thousandth of it."""
    half = slew / ramp_fraction + 3 * (bounds[1] + resistance * capacitance)
    return half, half / 2000


# PLAYBACK
def playback_levels(header, vdd):
    """Input and slew thresholds in volts, and the share of the ramp between the two slew thresholds."""
    mid = header.threshold("input_threshold_pct_rise") * vdd
    low = header.threshold("slew_lower_threshold_pct_rise") * vdd
    high = header.threshold("slew_upper_threshold_pct_rise") * vdd
    ramp_fraction = (header.threshold("slew_upper_threshold_pct_rise")
                     - header.threshold("slew_lower_threshold_pct_rise"))
    return mid, low, high, ramp_fraction


def playback_run(kit, header, corner, wire, form, network, bounds, slews, folder, cache, build, variant="rc"):
    driver = receiver = wire.repeater
    netlist = Path(netlist_for(driver, variant, kit, build)).resolve()
    subckt = f"{wire.name}_{form}"
    wire_file = write_spice(Path(folder) / f"{subckt}.sp", network, subckt)
    vdd = corner.vdd
    mid, low, high, ramp_fraction = playback_levels(header, vdd)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    output = cell_def(driver).output
    driver_ports = [dict(nodes, A="in", **{output: "drv_out"})[port] for port in subckt_ports(netlist, driver)]
    receiver_ports = [dict(nodes, A="rcv_in", **{output: "rcv_out"})[port] for port in subckt_ports(netlist, receiver)]
    resistance = path_resistance(network)
    capacitance = network.total_capacitance
    points = []
    for slew in slews:
        half, tmax = window(bounds, slew, resistance, capacitance, ramp_fraction)
        points.append(Point(f"s{slew:.4g}".replace(".", "p").replace("-", "m"), dict(tslew=slew, tstart=2 * tmax, thalf=half),
                            2 * tmax + 2 * half, tmax, QUANTITIES + ("npts",)))
    context = dict(wire=wire.name, form=form, corner=corner, model_lib=str(kit.model_lib),
                   includes=[str(netlist), str(Path(wire_file).resolve())], vdd=vdd, ramp_fraction=ramp_fraction,
                   driver=driver, receiver=receiver, driver_ports=driver_ports, receiver_ports=receiver_ports,
                   subckt=subckt, mid=mid, low=low, high=high)
    points, _ = spice.simulate_with_retry("playback.sp.j2", context, points, folder, cache, name="playback")
    return [dict(wire=wire.name, layer=wire.layer, corner=corner.name, form=form, slew=point.params["tslew"],
                 netlist=str(netlist), **{name: point.values[name] for name in QUANTITIES}) for point in points]


def errors(rows):
    """Each form's error against the full RC at the same point, and its ratio to the bound there."""
    full = {(r["wire"], r["corner"], r["slew"]): r for r in rows if r["form"] == "full"}
    found = []
    for row in rows:
        if row["form"] == "full":
            continue
        reference = full[(row["wire"], row["corner"], row["slew"])]
        for quantity in QUANTITIES:
            error = row[quantity] - reference[quantity]
            bound = grid.allowed(reference[quantity])
            found.append(dict(wire=row["wire"], layer=row["layer"], corner=row["corner"], form=row["form"],
                              slew=row["slew"], quantity=quantity, full=reference[quantity], value=row[quantity],
                              error_pct=100.0 * error / reference[quantity], ratio=abs(error) / bound))
    return found


def worst(found):
    """The point with the largest ratio to the bound, per form and layer."""
    result = {}
    for entry in found:
        key = (entry["form"], entry["layer"])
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


# STAGE
def run(build="build", corner_list=corners.SAMPLE, jobs=None, kit=None, pending=ROOT / "signoff" / "pending"):
    kit = kit or Kit.open()
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    build = Path(build)
    folder = build / "reduce"
    cache = spice.Cache(build / "cache")
    wires = [wire for wire in read_wire_cells() if (build / "wires" / wire.name / f"{wire.name}.rc.json").is_file()]
    if not wires:
        raise PlaybackError(f"no wire cell is built under {build / 'wires'}")
    networks = {wire.name: load_network(build, wire.name) for wire in wires}

    reduced, refused = {}, []
    for wire in wires:
        for form in FORMS:
            try:
                reduced[(wire.name, form)] = reduce(networks[wire.name], form)
            except ReductionError as error:
                refused.append(dict(wire=wire.name, form=form, reason=str(error)))

    bounds_table = grid.read_bounds(ROOT / "lib" / "index_bounds.csv")
    indices = {(corner.name, repeater): liberty_index(library_path(build, "rc", corner), repeater)
               for corner in corner_list for repeater in {wire.repeater for wire in wires}}
    held_out = [wire for wire in wires if wire.use == "playback"]
    tasks = []
    for wire_index, wire in enumerate(held_out):
        for corner_index, corner in enumerate(corner_list):
            key = (short_name(wire.repeater), corner.name)
            if key not in bounds_table:
                raise PlaybackError(f"lib/index_bounds.csv has no row for {key[0]} at {key[1]}")
            bounds = bounds_table[key]
            slews = draw_slews(bounds, [SEED, wire_index, corner_index], indices[(corner.name, wire.repeater)])
            for form in ("full",) + FORMS:
                network = networks[wire.name] if form == "full" else reduced.get((wire.name, form))
                if network is not None:
                    tasks.append((corner, wire, form, network, bounds, slews))
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(lambda task: playback_run(
            kit, header, task[0], task[1], task[2], task[3], task[4], task[5],
            (folder / "playback" / task[1].name / task[0].name / task[2]).resolve(), cache, build), tasks))
    rows = [row for result in results for row in result]
    found = errors(rows)
    worst_of = worst(found)
    layers = sorted({wire.layer for wire in held_out})
    verdicts = {}
    for form in FORMS:
        for layer in layers:
            verdicts[(form, layer)] = form_verdict(form, layer, worst_of.get((form, layer)), refused, wires)

    # SPEF AND READING
    written = []
    for wire in wires:
        libraries = [library_path(build, "rc", corner) for corner in corner_list
                     if indices[(corner.name, wire.repeater)]]
        if not libraries:
            raise PlaybackError(f"no written library holds {wire.repeater}, so {wire.name} cannot be read")
        liberty = libraries[0]
        verilog = write_verilog(folder / "verilog" / f"{wire.name}.v", wire.name, wire.repeater, wire.repeater,
                                cell_def(wire.repeater).output, cell_def(wire.repeater).output)
        for form in ("full",) + FORMS:
            if form != "full" and not verdicts.get((form, wire.layer)):
                continue
            network = networks[wire.name] if form == "full" else reduced[(wire.name, form)]
            path = write_spef(folder / "spef" / wire.name / f"{form}.spef", wire.name, network,
                              pins=("drv:" + cell_def(wire.repeater).output, "rcv:A"),
                              comment=f"{wire.name}, form {form}, written by kurowire reduce. {SPEF_NOTE}")
            read_check(liberty, verilog, wire.name, path, folder / "sta" / wire.name / form,
                       annotated_driver="drv/" + cell_def(wire.repeater).output)
            written.append(str(path))

    _write(folder / "playback.csv", rows)
    _write(folder / "errors.csv", found)
    _write(folder / "forms.csv", [dict(form=form, layer=layer, written=verdicts[(form, layer)],
                                       worst_ratio=f"{worst_of[(form, layer)]['ratio']:.4f}" if (form, layer) in worst_of else "",
                                       worst_error_pct=f"{worst_of[(form, layer)]['error_pct']:+.3f}" if (form, layer) in worst_of else "",
                                       worst_at=_where(worst_of.get((form, layer))))
                                  for form in FORMS for layer in layers])
    if refused:
        _write(folder / "refused.csv", refused)
    histogram(found, folder)
    problems = check_pending(verdicts, pending_rows(pending))
    return dict(rows=rows, errors=found, worst=worst_of, verdicts=verdicts, written=written, refused=refused,
                problems=problems)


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
