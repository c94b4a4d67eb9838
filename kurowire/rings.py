import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, ring_sta, spice, thermal, wires
from .cells import cell_def, is_own
from .characterize import library_path, netlist_for
from .kit import Kit, subckt_ports
from .pending import pending_rows
from .progress import Progress
from .spef import write_spice
from .spice import Point, PointFailed
from .structures import ENABLE, RINGS

DROPPED = 2                  # periods after the enable that are not averaged
AVERAGED = 6
CROSSINGS = DROPPED + AVERAGED + 1
STOP_DOUBLINGS = 3           # a run short of periods is repeated with twice the stop time, at most this often
STOP_PERIODS = 12            # first stop time, in periods estimated from the one-stage runs
STEP_SHARE = 0.1             # largest time step over the fastest 20 to 80% edge of the one-stage runs
RING_POINTS_CAP = 200000
STAGE_WINDOWS = 14           # one-stage half-windows grow by four from FIRST_HALF
FIRST_HALF = 1e-9
STAGE_STEPS = 1000
FINAL_MARGIN = 3.0           # the measured one-stage half-window over the slowest stage delay
RAIL_SHARE = 0.10            # every stage output settles within this share of its rail
SECOND_BOUND = 0.10          # the period against twice the summed loop delay of the one-stage runs
SECOND_CORNER = "tt_025C_1v80"  # where that bound is a gate; elsewhere the figure is reported


class RingError(RuntimeError):
    pass


# CELLS
def ring_by_name(name):
    for ring in RINGS:
        if ring.name == name:
            return ring
    raise RingError(f"no ring named {name}; rings: {', '.join(ring.name for ring in RINGS)}")


def ring_netlists(ring, kit, build):
    """The netlist of each cell of the ring, the same files its Liberty was characterised from."""
    return {cell: Path(netlist_for(cell, ring.variant, kit, build)).resolve() for cell in (ENABLE, ring.chain)}


def check_record(ring, corner, netlists, build):
    """Each cell's netlist against the characterisation record of the ring's variant at the corner, where one
    exists; returns the cells that differ, and whether a record was read."""
    path = library_path(build, ring.variant, corner).parent / "record.json"
    if not path.is_file():
        return [], False
    try:
        cells = {entry["cell"]: entry["netlist"] for entry in json.loads(path.read_text())["cells"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RingError(f"{path}: unreadable characterisation record ({error})") from None
    differ = [f"{cell}: ring {netlists[cell]}, record {cells[cell]}" for cell in netlists
              if cell in cells and Path(cells[cell]).resolve() != Path(netlists[cell])]
    return differ, True


def ports(netlist, cell, pins):
    """The subcircuit's ports in order, each from pins or from the rails."""
    rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    found = []
    for port in subckt_ports(netlist, cell):
        if port in pins:
            found.append(pins[port])
        elif port in rails:
            found.append(rails[port])
        else:
            raise RingError(f"{cell}: port {port} of {netlist} has no connection")
    return found


def inverting(cell):
    return cell == ENABLE or cell_def(cell).arcs[0].timing_sense == "negative_unate"


# WIRES AT A TEMPERATURE
def write_wires(ring, networks, temp, coefficients, folder):
    """Each stage wire with every R at temp, as a subcircuit file of its own."""
    paths = []
    for index, network in enumerate(networks, start=1):
        scaled = thermal.scale(network, temp, coefficients)
        paths.append(write_spice(Path(folder) / f"s{index}.sp", scaled, f"{ring.name}_s{index}",
                                 comment=f"every R at {temp:g} C").resolve())
    return paths


# RING CIRCUIT
def ring_circuit(ring, netlists, record):
    """The ring of the layout: the NAND's B input closes the loop, and the enable is the input source."""
    output = cell_def(ring.chain).output
    n = ring.stages
    node = lambda k: "y" if k == 1 else ("b" if k == n + 1 else f"a{k}")
    instances = [dict(name="nand", cell=ENABLE, ports=ports(netlists[ENABLE], ENABLE, {"A": "en", "B": "b", "Y": "y"}))]
    instances += [dict(name=f"c{k}", cell=ring.chain, ports=ports(netlists[ring.chain], ring.chain,
                                                                  {"A": node(k), output: f"x{k}"}))
                  for k in range(1, n + 1)]
    wire_list = [dict(name=f"s{k}", driver=f"x{k}", receiver=node(k + 1), subckt=f"{ring.name}_s{k}")
                 for k in range(1, n + 1)]
    caps = [dict(name="strap", node="y", farads=record["strap"]["farads"])]
    return dict(input="en", instances=instances, wires=wire_list, caps=caps)


def stage_circuit(ring, netlists, record):
    """One bench a stage, all driven from one input: a shaping cell and the wire before the stage, the
    stage's cell and its wire, and the next cell's input with its output open. Stage 0 is the NAND."""
    output = cell_def(ring.chain).output
    n = ring.stages
    instances, wire_list, caps, stages = [], [], [], []

    def cell_pins(cell, data_in, data_out):
        if cell == ENABLE:
            return ports(netlists[ENABLE], ENABLE, {"A": "vpwr", "B": data_in, "Y": data_out})
        return ports(netlists[cell], cell, {"A": data_in, output: data_out})

    for k in range(n + 1):
        cell = ENABLE if k == 0 else ring.chain
        shaper = ring.chain if k in (0,) or k > 1 else ENABLE
        receiver = ENABLE if k == n else ring.chain
        before = f"{ring.name}_s{n}" if k == 0 else (f"{ring.name}_s{k - 1}" if k > 1 else "")
        after = f"{ring.name}_s{k}" if k > 0 else ""
        names = dict(shaped=f"p{k}", input=f"i{k}", driven=f"q{k}", output=f"o{k}")
        instances.append(dict(name=f"shape{k}", cell=shaper, ports=cell_pins(shaper, "in", names["shaped"] if before else names["input"])))
        if before:
            wire_list.append(dict(name=f"before{k}", driver=names["shaped"], receiver=names["input"], subckt=before))
        else:
            caps.append(dict(name=f"strap{k}", node=names["input"], farads=record["strap"]["farads"]))
        instances.append(dict(name=f"stage{k}", cell=cell, ports=cell_pins(cell, names["input"], names["driven"] if after else names["output"])))
        if after:
            wire_list.append(dict(name=f"after{k}", driver=names["driven"], receiver=names["output"], subckt=after))
        else:
            caps.append(dict(name=f"strapout{k}", node=names["output"], farads=record["strap"]["farads"]))
        instances.append(dict(name=f"load{k}", cell=receiver, ports=cell_pins(receiver, names["output"], f"open{k}")))
        flips = inverting(cell)
        stages.append(dict(name=f"st{k}", cell=cell, input=names["input"], output=names["output"],
                           input_inverted=inverting(shaper), inverting=flips,
                           after_rise="fall" if flips else "rise", after_fall="rise" if flips else "fall"))
    return dict(input="in", instances=instances, wires=wire_list, caps=caps, lead=is_own(ring.chain), stages=stages)


def deck_context(title, ring, circuit, corner_temp, process, includes, kit):
    return dict(title=title, variant=ring.variant, process=process, temp=f"{corner_temp:g}", model_lib=str(kit.model_lib),
                includes=[str(path) for path in includes], own=is_own(ring.chain), **circuit)


def open_session(context, folder, cache, kit, label, saved):
    deck = spice.render("ring.sp.j2", context, [])
    return spice.Session(deck, folder, cache, kit.model_lib, includes=spice.includes_outside_kit(context),
                         saved=saved, label=label, points_cap=RING_POINTS_CAP)


# ONE-STAGE RUNS
def stage_levels(session, circuit, vdd, tag):
    """Each stage's output with the input held low and high; the failures of the 10% rail rule."""
    nodes = [stage["output"] for stage in circuit["stages"]]
    failed = []
    for name, level in (("low", 0.0), ("high", vdd)):
        point = Point(f"{tag}_{name}", dict(level=level), 0, 0, tuple(nodes))
        session.run("ring_levels.cmd.j2", dict(vdd=vdd, nodes=nodes), [point],
                    f"at {vdd:.3f} V")
        if point.error:
            raise PointFailed(f"{session.label} at {vdd:.3f} V: stage levels with the input {name}: {point.error}")
        for stage in circuit["stages"]:
            high_in = (level > 0) != stage["input_inverted"]
            expected = vdd if high_in != stage["inverting"] else 0.0
            value = point.values[stage["output"]]
            if abs(value - expected) > RAIL_SHARE * vdd:
                failed.append(f"stage {stage['name'][2:]} ({stage['cell'].split('__')[-1]}) output at "
                              f"{value / vdd:.0%} of VDD with the input {name}")
    return failed


def _stage_point(tag, circuit, half, ramp):
    tstart = half / 20
    expects = tuple(f"{stage['name']}{kind}" for stage in circuit["stages"]
                    for kind in ("rise", "fall", "slewrise", "slewfall")) + ("npts",)
    edges = 3 if circuit["lead"] else 2
    return Point(tag, dict(tstart=tstart, ramp=ramp, half=half), tstart + edges * half, half / STAGE_STEPS, expects)


def stage_delays(session, circuit, vdd, tag):
    """Every stage's rising and falling delay and output slew at one supply: half-windows grow by four until
    every edge is measured, then one run sized by the slowest stage gives the figures."""
    context = dict(vdd=vdd, mid=0.5 * vdd, low=0.2 * vdd, high=0.8 * vdd, stages=circuit["stages"],
                   lead=circuit["lead"])
    where = f"at {vdd:.3f} V"
    half = FIRST_HALF
    for k in range(STAGE_WINDOWS):
        point = _stage_point(f"{tag}_w{k}", circuit, half, half / 100)
        session.run("ring_stages.cmd.j2", context, [point], where)
        if not point.error:
            break
        half *= 4
    else:
        raise PointFailed(f"{session.label} {where}: a stage did not switch within a half-window of {half / 4:.3g} s")
    slowest = max(abs(point.values[f"{stage['name']}{edge}"]) for stage in circuit["stages"] for edge in ("rise", "fall"))
    final = _stage_point(f"{tag}_m", circuit, FINAL_MARGIN * slowest + slowest / 10, slowest / 10)
    (final,), _ = session.run_with_retry("ring_stages.cmd.j2", context, [final], where)
    found = {stage["name"]: {key: final.values[f"{stage['name']}{key}"] for key in ("rise", "fall", "slewrise", "slewfall")}
             for stage in circuit["stages"]}
    for name, figures in found.items():
        if not (figures["slewrise"] > 0 and figures["slewfall"] > 0):
            raise RingError(f"{session.label} {where}: stage {name[2:]} measured a slew of {figures['slewrise']:.4g} s "
                            f"rising and {figures['slewfall']:.4g} s falling, so its edges were not the measured ones")
    return found


def loop_estimate(stages):
    """Twice the loop delay: each stage's rising and falling delay, summed round the loop."""
    return sum(figures["rise"] + figures["fall"] for figures in stages.values())


def timing_from_stages(stages):
    """Stop time and largest step of the ring run, from the one-stage runs."""
    period = loop_estimate(stages)
    fastest = min(min(figures["slewrise"], figures["slewfall"]) for figures in stages.values())
    if not (period > 0 and fastest > 0):
        raise RingError(f"one-stage runs give a period of {period:.3g} s and a fastest edge of {fastest:.3g} s")
    return dict(period_s=period, stop_s=STOP_PERIODS * period, step_s=STEP_SHARE * fastest)


# RING RUN
def period_figures(values):
    """The period as the mean of periods DROPPED+1 to DROPPED+AVERAGED between rising crossings of the loop
    input, and the share of it from a rising crossing to the next falling one."""
    rises = [values[f"rise{k}"] for k in range(1, CROSSINGS + 1)]
    falls = [values[f"fall{k}"] for k in range(1, CROSSINGS + 1)]
    if any(b <= a for a, b in zip(rises, rises[1:])) or any(b <= a for a, b in zip(falls, falls[1:])):
        raise RingError("crossing times out of order")
    first = DROPPED
    period = (rises[first + AVERAGED] - rises[first]) / AVERAGED
    highs = []
    for start in rises[first:first + AVERAGED]:
        following = [fall for fall in falls if fall > start]
        if not following:
            raise RingError(f"no falling crossing after the rising one at {start:.6g} s")
        highs.append(following[0] - start)
    rise_share = sum(highs) / len(highs) / period
    return dict(period_s=period, rise_share=rise_share, fall_share=1.0 - rise_share,
                periods=[b - a for a, b in zip(rises, rises[1:])])


def ring_period(session, vdd, timing, tag, where):
    """The ring from the enable edge; a run short of periods is repeated with twice the stop time."""
    context = dict(vdd=vdd, mid=0.5 * vdd, node="b", crossings=CROSSINGS)
    expects = tuple(f"{edge}{k}" for k in range(1, CROSSINGS + 1) for edge in ("rise", "fall")) + ("npts",)
    stop = timing["stop_s"]
    for doubling in range(STOP_DOUBLINGS + 1):
        point = Point(f"{tag}_p{doubling}", dict(ramp=timing["step_s"]), stop, timing["step_s"], expects)
        session.run("ring_period.cmd.j2", context, [point], where)
        if not point.error:
            figures = period_figures(point.values)
            figures.update(stop_s=point.stop, step_s=point.tmax, doublings=doubling, npts=point.values["npts"])
            return figures
        if "measure" not in point.error:
            raise PointFailed(f"{session.label} {where}: {point.error}")
        stop *= 2
    raise RingError(f"{session.label} {where}: fewer than {DROPPED + AVERAGED} periods after {STOP_DOUBLINGS} "
                    f"doublings of the stop time, to {stop / 2:.4g} s")


# ONE GROUP: RING, PROCESS AND TEMPERATURE
def run_group(ring, process, temp, supplies, build, folder, cache, kit, coefficients):
    record, networks = wires.load_ring(build, ring.name)
    folder = Path(folder)
    netlists = ring_netlists(ring, kit, build)
    wire_paths = write_wires(ring, networks, temp, coefficients, folder / "wires")
    includes = [netlists[ENABLE], netlists[ring.chain]] + wire_paths
    stage = stage_circuit(ring, netlists, record)
    loop = ring_circuit(ring, netlists, record)
    stage_context = deck_context(f"ring {ring.name} one-stage runs", ring, stage, temp, process, includes, kit)
    ring_context = deck_context(f"ring {ring.name}", ring, loop, temp, process, includes, kit)
    rows = []
    label = f"{ring.name} {process} {temp:g} C"
    with open_session(stage_context, folder / "stages", cache, kit, f"{label} stages",
                      [f"v({s['input']})" for s in stage["stages"]] + [f"v({s['output']})" for s in stage["stages"]]) as benches:
        found = {}
        for vdd in sorted(supplies, reverse=True):
            corner = corners.Corner(process, vdd, temp)
            differ, has_record = check_record(ring, corner, netlists, build)
            if differ:
                raise RingError(f"{ring.name} at {corner.name}: the ring's cell netlists are not those of the "
                                f"characterisation record: {'; '.join(differ)}")
            row = dict(ring=ring.name, corner=corner.name, process=process, vdd=vdd, temp=temp,
                       extrapolated=corner.extrapolated, record_checked=has_record)
            tag = f"v{round(vdd * 1000)}"
            failed = stage_levels(benches, stage, vdd, tag)
            if failed:
                rows.append(dict(row, status="outside the working range: " + "; ".join(failed)))
                continue
            stages = stage_delays(benches, stage, vdd, tag)
            found[vdd] = (row, stages)
    with open_session(ring_context, folder / "ring", cache, kit, label, ["v(b)", "v(y)"]) as session:
        for vdd, (row, stages) in found.items():
            timing = timing_from_stages(stages)
            figures = ring_period(session, vdd, timing, f"v{round(vdd * 1000)}", f"at {vdd:.3f} V")
            estimate = timing["period_s"]
            rows.append(dict(row, status="measured", period_s=figures["period_s"], rise_share=figures["rise_share"],
                             fall_share=figures["fall_share"], stop_s=figures["stop_s"], step_s=figures["step_s"],
                             doublings=figures["doublings"], npts=figures["npts"], loop_estimate_s=estimate,
                             second_error=estimate / figures["period_s"] - 1.0, stages=stages))
    return rows


# CORNERS OF A RING
def ring_corners(ring, build, jobs, names=None):
    """The ring's corners: the locked rc table for kit-cell rings, the boost window inside the boosted
    driver's measured range for the boost ring. Returns the corners to run and those outside the range."""
    if ring.variant == "rc":
        corner_list = list(corners.variant_corners("rc"))
        outside = {}
    else:
        from . import boost

        corner_list = list(corners.variant_corners("boost"))
        figures, _ = boost.run(build, corner_list, jobs)
        outside = {row["corner"]: "outside the boosted driver's working range: " + "; ".join(row["outside"])
                   for row in figures if row["outside"]}
    if names:
        unknown = sorted(set(names) - {corner.name for corner in corner_list})
        if unknown:
            raise RingError(f"{ring.name}: {', '.join(unknown)} not among its corners")
        corner_list = [corner for corner in corner_list if corner.name in names]
    return [corner for corner in corner_list if corner.name not in outside], \
        {name: reason for name, reason in outside.items() if not names or name in names}


def groups(corner_list):
    found = {}
    for corner in corner_list:
        found.setdefault((corner.process, corner.temp), []).append(corner.vdd)
    return found


# STAGE
def run(build="build", ring_names=None, corner_names=None, jobs=None, kit=None, timing=True):
    kit = kit or Kit.open()
    coefficients = thermal.kit_coefficients(kit)
    chosen = [ring_by_name(name) for name in ring_names] if ring_names else list(RINGS)
    cache = spice.Cache(Path(build) / "cache")
    folder = Path(build) / "rings"
    work, rows = [], []
    for ring in chosen:
        corner_list, outside = ring_corners(ring, build, jobs, corner_names)
        for name, reason in outside.items():
            corner = corners.parse(name)
            rows.append(dict(ring=ring.name, corner=name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                             extrapolated=corner.extrapolated, record_checked=False, status=reason))
        for (process, temp), supplies in groups(corner_list).items():
            work.append((ring, process, temp, supplies))
    if not work:
        raise RingError("no ring corner to run")
    progress = Progress("rings", len(work), "sessions")

    def one(item):
        ring, process, temp, supplies = item
        return run_group(ring, process, temp, supplies, build,
                         (folder / ring.name / f"{process}_{temp:g}C").resolve(), cache, kit, coefficients)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        done = list(pool.map(progress.each(one, lambda item: f"{item[0].name} {item[1]} {item[2]:g} C"), work))
    rows += [row for found in done for row in found]
    problems = ring_sta.time_all(build, rows, pending_rows(), jobs) if timing else []
    kept = keep_earlier(folder / "rings.json", rows)
    rows += kept
    order = {ring.name: index for index, ring in enumerate(RINGS)}
    rows.sort(key=lambda row: (order[row["ring"]], row["process"], row["temp"], row["vdd"]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rings.json").write_text(json.dumps(rows, indent=1) + "\n")
    return rows, len(kept), problems


def keep_earlier(path, rows):
    """The rows of an earlier run of the same build whose ring and corner this run did not cover."""
    path = Path(path)
    if not path.is_file():
        return []
    try:
        earlier = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RingError(f"{path}: unreadable ({error}); remove it to start the table afresh") from None
    covered = {(row["ring"], row["corner"]) for row in rows}
    return [row for row in earlier if (row["ring"], row["corner"]) not in covered]


def second_computation(row):
    """The ring period against twice the loop delay summed from the one-stage runs."""
    error = row["loop_estimate_s"] / row["period_s"] - 1.0
    return dict(error=error, passed=abs(error) <= SECOND_BOUND)


def table(rows):
    lines = ["| Ring | Corner | Extrapolated | Period (ns) | Rise share | Twice the loop delay (ns) | Against the period | "
             "Stop (ns) | Step (ps) | Doublings |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        flag = "yes" if row["extrapolated"] else "no"
        if row["status"] != "measured":
            lines.append(f"| {row['ring']} | {row['corner']} | {flag} | {row['status']} | | | | | | |")
            continue
        lines.append(f"| {row['ring']} | {row['corner']} | {flag} | {row['period_s'] * 1e9:.4f} | {row['rise_share']:.3f} | "
                     f"{row['loop_estimate_s'] * 1e9:.4f} | {row['second_error']:+.2%} | {row['stop_s'] * 1e9:.4g} | "
                     f"{row['step_s'] * 1e12:.4g} | {row['doublings']} |")
    return "\n".join(lines) + "\n"


def lab_results(rows):
    """The rows as the lab CSV takes them."""
    return [dict(ring=row["ring"], corner=row["corner"], status=row["status"],
                 period_s=row.get("period_s") if row["status"] == "measured" else None,
                 sta_period_s=row.get("sta_period_s") if row.get("timed") else None) for row in rows]


def sta_table(rows):
    lines = ["| Ring | Corner | ngspice (ns) | OpenSTA, 5-pi (ns) | Error | OpenSTA, full RC (ns) | Passes | "
             "Outside the index range, or why not timed |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["status"] != "measured":
            continue
        if not row.get("timed"):
            lines.append(f"| {row['ring']} | {row['corner']} | {row['period_s'] * 1e9:.5g} | | | | | "
                         f"{row.get('gap') or 'not timed'} |")
            continue
        lines.append(f"| {row['ring']} | {row['corner']} | {row['period_s'] * 1e9:.5g} | {row['sta_period_s'] * 1e9:.5g} | "
                     f"{row['sta_error']:+.2%} | {row['sta_full_period_s'] * 1e9:.5g} | {row['sta_passes']} | "
                     f"{'; '.join(row['index_outside']) or 'none'} |")
    return "\n".join(lines) + "\n"


def problems(rows):
    """A measured row at the gated corner whose second computation misses its bound."""
    found = []
    for row in rows:
        if row["status"] != "measured" or row["corner"] != SECOND_CORNER:
            continue
        check = second_computation(row)
        if not check["passed"]:
            found.append(f"{row['ring']} at {row['corner']}: twice the loop delay of the one-stage runs is "
                         f"{check['error']:+.2%} from the ring period, past {SECOND_BOUND:.0%}")
    return found


def matrix(rows):
    """Periods in ns with a corner a line and a ring a column; a corner outside a ring's set is blank and one
    outside its working range is marked."""
    names = [ring.name for ring in RINGS if any(row["ring"] == ring.name for row in rows)]
    corner_names = []
    for row in rows:
        if row["corner"] not in corner_names:
            corner_names.append(row["corner"])
    found = {(row["ring"], row["corner"]): row for row in rows}
    lines = ["| Corner | Extrapolated | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for name in corner_names:
        corner = corners.parse(name)
        cells = []
        for ring in names:
            row = found.get((ring, name))
            if row is None:
                cells.append("")
            elif row["status"] == "measured":
                cells.append(f"{row['period_s'] * 1e9:.5g}")
            else:
                cells.append("outside")
        lines.append(f"| {name} | {'yes' if corner.extrapolated else 'no'} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def ring_table(rows):
    """Corner, OpenSTA period, ngspice period and their error, a line each."""
    lines = ["| Ring | Corner | OpenSTA period (ns) | ngspice period (ns) | Error |", "|---|---|---|---|---|"]
    for row in rows:
        if row["status"] != "measured":
            lines.append(f"| {row['ring']} | {row['corner']} | | | {row['status']} |")
        elif not row.get("timed"):
            lines.append(f"| {row['ring']} | {row['corner']} | not timed: {row.get('gap') or 'no timing run'} | "
                         f"{row['period_s'] * 1e9:.5g} | |")
        else:
            lines.append(f"| {row['ring']} | {row['corner']} | {row['sta_period_s'] * 1e9:.5g} | "
                         f"{row['period_s'] * 1e9:.5g} | {row['sta_error']:+.2%} |")
    return "\n".join(lines) + "\n"


def plot(rows, folder):
    """Frequency against supply for each ring, ngspice and OpenSTA, a line a process and temperature."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for ring in RINGS:
        mine = [row for row in rows if row["ring"] == ring.name and row["status"] == "measured"]
        if not mine:
            continue
        figure, axis = plt.subplots(figsize=(7, 4.5))
        for index, (process, temp) in enumerate(sorted({(row["process"], row["temp"]) for row in mine})):
            colour = f"C{index % 10}"
            group = sorted((row for row in mine if (row["process"], row["temp"]) == (process, temp)),
                           key=lambda row: row["vdd"])
            axis.plot([row["vdd"] for row in group], [1e-6 / row["period_s"] for row in group], "o-", color=colour,
                      label=f"{process} {temp:g} C, ngspice")
            timed = [row for row in group if row.get("timed")]
            if timed:
                axis.plot([row["vdd"] for row in timed], [1e-6 / row["sta_period_s"] for row in timed], "x--",
                          color=colour, label=f"{process} {temp:g} C, OpenSTA")
        axis.set_title(f"{ring.name}: {ring.stages} stages of {ring.chain.split('__')[-1]} on {ring.stage_mm:g} mm of "
                       f"{ring.layer}")
        axis.set_xlabel("VDD (V)")
        axis.set_ylabel("frequency (MHz)")
        axis.set_yscale("log")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, ncol=2)
        figure.tight_layout()
        path = folder / f"{ring.name}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        paths.append(path)
    return paths


def error_matrix(rows):
    """OpenSTA's error against ngspice in percent, a corner a line and a ring a column; a corner that is not timed
    names why in one word."""
    names = [ring.name for ring in RINGS if any(row["ring"] == ring.name for row in rows)]
    corner_names = []
    for row in rows:
        if row["corner"] not in corner_names:
            corner_names.append(row["corner"])
    found = {(row["ring"], row["corner"]): row for row in rows}
    lines = ["| Corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for name in corner_names:
        cells = []
        for ring in names:
            row = found.get((ring, name))
            if row is None:
                cells.append("")
            elif row["status"] != "measured":
                cells.append("outside")
            elif not row.get("timed"):
                cells.append("listed" if row.get("gap_key") else "not timed")
            else:
                cells.append(f"{row['sta_error'] * 100:+.2f}" + ("" if row["sta_passed"] else " miss"))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
