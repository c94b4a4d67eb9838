"""Delay spread of the boosted and the conventional driver over the boost window, one stage each: a driver of
the same kind shapes the input edge, then the driver under test, the 10 mm met4 run and a second driver as the
far-end load."""
import csv
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import boost, corners, owncells, spice, thermal
from .chain_sta import sta_delay
from .kit import Kit, short_name
from .liberty import read_library
from .progress import Progress
from .rcnet import Network, reduce
from .reduce import load_network

DRIVERS = (owncells.BOOST, owncells.CONV)
SAVED = ("in", "a", "rcv")
EXTREMES = tuple(corners.Corner("tt", vdd, temp) for temp in (0.0, 40.0) for vdd in (0.38, 0.42))
CENTRE = corners.Corner("tt", 0.40, 25.0)
EDGES = ("rise", "fall")
STA_BOUND = 0.10           # OpenSTA's stage delay against ngspice's, the path bound; reported, not a gate here
STA_FORM = "npi5"

# the capacitive boosting paper, section 2.4 and Figure 7, over 0.4 V +-5% and 0 to 40 C; printed, never a limit
PAPER = dict(spread_conv_rise_ns=167.5, spread_boost_rise_ns=50.2, spread_conv_fall_ns=161.2,
             spread_boost_fall_ns=45.1, speedup=2.6)


class SpreadError(RuntimeError):
    pass


# ONE STAGE
def stage_deck(cell, netlist, wire, corner, kit):
    preset = boost.preset_levels(corner.vdd, ("xshape", "xdut", "xrcv")) if cell == owncells.BOOST else ""
    return spice.render("boost_stage.sp.j2", dict(cell=cell, corner=corner, model_lib=kit.model_lib, netlist=netlist,
                                                  wire=wire, temp=f"{corner.temp:g}", preset=preset), [])


def stage_delays(waves, corner, timing):
    """Delay from 50% at the driver's input to 50% at the far end, at the second (rising) and third (falling)
    input edges; the first leaves the power-up state. The 20 to 80% slew at the driver's input beside each."""
    vdd = corner.vdd
    time = waves["time"]
    figures = {}
    for edge, start in (("rise", timing.rise_at), ("fall", timing.fall_again_at)):
        falling = edge == "fall"
        figures[f"delay_{edge}_s"] = boost._delay(time, waves["a"], waves["rcv"], vdd, start, falling)
        low = boost.crossing(time, waves["a"], 0.2 * vdd, start, falling)
        high = boost.crossing(time, waves["a"], 0.8 * vdd, start, falling)
        figures[f"input_slew_{edge}_s"] = abs(high - low) if low is not None and high is not None else float("nan")
    return figures


def settled(figures, timing):
    """Both far-end crossings came after their input's, early enough to leave most of the hold idle."""
    limit = boost.CROSSING_SHARE * boost.HOLD_EDGES * timing.edge
    return all(math.isfinite(figures[f"delay_{edge}_s"]) and 0 < figures[f"delay_{edge}_s"] < limit
               for edge in EDGES)


def stage(cell, netlist, wire, corner, kit, folder, cache):
    """The stage in windows that grow by four, in one session, until the far end follows both measured edges."""
    folder = Path(folder)
    session = spice.Session(stage_deck(cell, netlist, wire, corner, kit), folder, cache, kit.model_lib,
                            includes=[netlist, wire], saved=[f"v({vector})" for vector in SAVED],
                            label=f"spread {cell} {corner.name}", points_cap=boost.POINTS_CAP)
    def commands_of(k, timing):
        return spice.render("boost_probe.cmd.j2", dict(wave=boost.input_wave(corner.vdd, timing), timing=timing,
                                                       name=f"stage{k}.txt", saved=SAVED), [])

    try:
        for _, figures in boost.cached_windows(session, cache, commands_of,
                                               lambda k, lines, timing: _window(lines, folder / f"stage{k}.txt",
                                                                                corner, timing)):
            if figures["settled"]:
                return figures
    finally:
        session.close()
    raise SpreadError(f"{cell} at {corner.name}: the far end did not follow both edges within "
                      f"{boost.FIRST_EDGE * 4 ** (boost.WINDOWS - 1):.3g} s edges")


def _window(lines, path, corner, timing):
    figures = stage_delays(boost.window_waves(lines, path, SAVED), corner, timing)
    figures.update(edge_s=timing.edge, ramp_s=timing.ramp, settled=settled(figures, timing))
    return figures


# SPREAD
def spread(rows, corner_names):
    """Max less min delay over the named corners, per driver and edge; a missing corner or delay fails."""
    found = {}
    for cell in DRIVERS:
        for edge in EDGES:
            values = []
            for name in corner_names:
                row = next((row for row in rows if row["cell"] == cell and row["corner"] == name), None)
                if row is None or not math.isfinite(row.get(f"delay_{edge}_s", float("nan"))):
                    raise SpreadError(f"no {edge} delay of {cell} at {name}")
                values.append(row[f"delay_{edge}_s"])
            found[(cell, edge)] = max(values) - min(values)
    return found


def speedups(rows):
    """Conventional over boosted delay at each corner that has both, per edge."""
    found = {}
    for row in rows:
        if row["cell"] != owncells.CONV:
            continue
        partner = next((other for other in rows if other["cell"] == owncells.BOOST and other["corner"] == row["corner"]),
                       None)
        if partner is None:
            continue
        for edge in EDGES:
            found[(row["corner"], edge)] = row[f"delay_{edge}_s"] / partner[f"delay_{edge}_s"]
    return found


# SECOND COMPUTATION
@dataclass(frozen=True)
class StageChain:
    """The stage in the chain netlist's names: s0 shapes the edge, s1 drives the wire, load is the far end."""
    name: str
    cell: str
    stages: int = 1


JOINT_OHMS = 1e-3          # the shaping driver's output joins the driver's input directly


def joint(cell):
    return Network(f"{cell}_joint", "d", "r", [("d", "r", JOINT_OHMS, "li1")], {})


def sta_stage(cell, wire_network, liberty, folder, input_transition, edges=EDGES):
    """Stage delay of each edge from OpenSTA: the Liberty of the boost variant and the wire in its 5-pi form."""
    chain = StageChain(f"stage_{short_name(cell)}", cell)
    return sta_delay(chain, [joint(cell), reduce(wire_network, STA_FORM)], liberty, folder, input_transition,
                     STA_FORM, edges)


def written_edges(liberty, cell):
    """The output edges whose delay tables the library holds for the cell; none when the cell is not in it."""
    for group in read_library(liberty).get_groups("cell"):
        if group.args[0] == cell:
            names = {table.group_name for pin in group.get_groups("pin") for timing in pin.get_groups("timing")
                     for table in timing.groups}
            return tuple(edge for edge in EDGES if f"cell_{edge}" in names)
    return ()


# RUN
def window_corners(names=None):
    window = {corner.name: corner for corner in corners.variant_corners("boost")}
    if not names:
        return list(window.values())
    unknown = [name for name in names if name not in window]
    if unknown:
        raise SpreadError(f"{', '.join(unknown)} not a corner of the boost window")
    return [window[name] for name in names]


def run(build="build", corner_list=None, jobs=None, liberty=None):
    kit = Kit.open()
    coefficients = thermal.kit_coefficients(kit)
    corner_list = corner_list or window_corners()
    cache = spice.Cache(Path(build) / "cache")
    folder = Path(build) / "spread"
    folder.mkdir(parents=True, exist_ok=True)
    work = [(cell, corner) for corner in corner_list for cell in DRIVERS]
    counter = Progress("spread", len(work), "stages")

    def one(item):
        cell, corner = item
        where = (folder / corner.name).resolve()
        wire = boost.wire_subckt(build, corner, where, coefficients)
        netlist = Path(owncells.netlist_path(cell)).resolve()
        figures = stage(cell, netlist, wire, corner, kit, where / cell, cache)
        return dict(figures, cell=cell, corner=corner.name, vdd=corner.vdd, temp=corner.temp)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        rows = list(pool.map(counter.each(one, lambda item: f"{item[0]} {item[1].name}"), work))
    outcome = dict(rows=rows)
    names = {corner.name for corner in corner_list}
    if all(corner.name in names for corner in EXTREMES):
        outcome["spread"] = {f"{cell} {edge}": value for (cell, edge), value in
                             spread(rows, [corner.name for corner in EXTREMES]).items()}
    outcome["speedup"] = {f"{corner} {edge}": value for (corner, edge), value in speedups(rows).items()}
    if CENTRE.name in names:
        outcome["sta"] = second_computation(build, rows, liberty, coefficients, folder / "sta")
    (folder / "spread.json").write_text(json.dumps(outcome, indent=1) + "\n")
    write_csv(rows, folder / "spread.csv")
    return outcome


def second_computation(build, rows, liberty, coefficients, folder):
    """OpenSTA's stage delay at the centre corner beside ngspice's, for each driver in the Liberty."""
    from .characterize import library_path

    liberty = Path(liberty or library_path(build, "boost", CENTRE))
    network = thermal.scale(load_network(build, boost.WIRE), CENTRE.temp, coefficients)
    found = []
    for cell in DRIVERS:
        row = next(row for row in rows if row["cell"] == cell and row["corner"] == CENTRE.name)
        entry = dict(cell=cell, liberty=str(liberty))
        edges = written_edges(liberty, cell) if liberty.is_file() else ()
        if not liberty.is_file():
            entry["missing"] = f"{liberty} is not built"
        elif not edges:
            entry["missing"] = f"{cell} is left out of {liberty}"
        else:
            # the ngspice ramp's 20 to 80% share of its full swing
            transition = 0.6 * row["ramp_s"] * 1e9
            delays = sta_stage(cell, network, liberty, folder / cell, f"{transition:.6g}", edges)
            for edge in edges:
                entry[f"sta_{edge}_s"] = delays[edge]
                entry[f"error_{edge}"] = delays[edge] / row[f"delay_{edge}_s"] - 1
            entry["left_out"] = [edge for edge in EDGES if edge not in edges]
        found.append(entry)
    return found


CSV_FIELDS = ("cell", "corner", "vdd", "temp", "delay_rise_s", "delay_fall_s", "input_slew_rise_s",
              "input_slew_fall_s", "edge_s")


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# REPORT
def _ns(value):
    return "" if value is None or not math.isfinite(value) else f"{value * 1e9:.4g}"


def table(outcome):
    rows = outcome["rows"]
    extremes = {corner.name for corner in EXTREMES}
    lines = ["| Corner | Use | Boosted rise (ns) | Boosted fall (ns) | Conventional rise (ns) | Conventional fall (ns) | "
             "Speed-up rise | Speed-up fall |", "|---|---|---|---|---|---|---|---|"]
    for name in dict.fromkeys(row["corner"] for row in rows):
        of = {row["cell"]: row for row in rows if row["corner"] == name}
        use = "extreme" if name in extremes else "centre" if name == CENTRE.name else ""
        delays = [_ns(of[cell][f"delay_{edge}_s"]) if cell in of else "" for cell in DRIVERS for edge in EDGES]
        ups = [f"{outcome['speedup'][f'{name} {edge}']:.2f}" if f"{name} {edge}" in outcome["speedup"] else ""
               for edge in EDGES]
        lines.append(f"| {name} | {use} | " + " | ".join(delays + ups) + " |")
    if "spread" in outcome:
        found = outcome["spread"]
        lines += ["", "| Spread over 0.38 and 0.42 V at 0 and 40 C | Rise (ns) | Fall (ns) | Paper rise (ns) | "
                      "Paper fall (ns) |", "|---|---|---|---|---|"]
        for cell, label, paper in ((owncells.BOOST, "boosted", "boost"), (owncells.CONV, "conventional", "conv")):
            lines.append(f"| {label} | {_ns(found[f'{cell} rise'])} | {_ns(found[f'{cell} fall'])} | "
                         f"{PAPER[f'spread_{paper}_rise_ns']} | {PAPER[f'spread_{paper}_fall_ns']} |")
        ratio = [f"{found[f'{owncells.CONV} {edge}'] / found[f'{owncells.BOOST} {edge}']:.2f}"
                 if found[f"{owncells.BOOST} {edge}"] > 0 else "no boosted spread" for edge in EDGES]
        paper = [PAPER[f"spread_conv_{edge}_ns"] / PAPER[f"spread_boost_{edge}_ns"] for edge in EDGES]
        lines.append(f"| ratio, conventional over boosted | {ratio[0]} | {ratio[1]} | {paper[0]:.2f} | "
                     f"{paper[1]:.2f} |")
    for entry in outcome.get("sta", []):
        if "missing" in entry:
            lines += ["", f"OpenSTA at {CENTRE.name}, {entry['cell']}: not computed, {entry['missing']}."]
            continue
        row = next(row for row in rows if row["cell"] == entry["cell"] and row["corner"] == CENTRE.name)
        parts = [f"{edge} {_ns(entry[f'sta_{edge}_s'])} ns against {_ns(row[f'delay_{edge}_s'])} ns "
                 f"({100 * entry[f'error_{edge}']:+.1f}%{'' if abs(entry[f'error_{edge}']) <= STA_BOUND else ', over 10%'})"
                 if f"sta_{edge}_s" in entry else f"{edge} not timed, its tables are left out of the Liberty"
                 for edge in EDGES]
        lines += ["", f"OpenSTA at {CENTRE.name}, {entry['cell']} ({STA_FORM} wire): " + "; ".join(parts) + "."]
    return "\n".join(lines) + "\n"


def plot(rows, folder):
    """Delay against supply at 0 and 40 C, both drivers and both edges."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, edge in zip(axes, EDGES):
        for cell, label, colour in ((owncells.BOOST, "boosted", "tab:blue"), (owncells.CONV, "conventional", "tab:red")):
            for temp, style in ((0.0, "o-"), (40.0, "s--")):
                points = sorted((row["vdd"], row[f"delay_{edge}_s"] * 1e9) for row in rows
                                if row["cell"] == cell and row["temp"] == temp)
                if points:
                    axis.plot(*zip(*points), style, color=colour, label=f"{label}, {temp:g} C")
        axis.set_title(f"{edge}, 50% at the driver's input to 50% at the far end")
        axis.set_xlabel("VDD (V)")
        axis.set_yscale("log")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("delay (ns)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    path = folder / "boost_spread.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
