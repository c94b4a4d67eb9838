import math
import re
from pathlib import Path

from . import htree, ring_sta
from .liberty import LibertyError, read_header
from .ring_sta import RingStaError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "htree.tcl"
EDGES = ("rise", "fall")
PATH_BOUND = ring_sta.PATH_BOUND
WIDEST_BOUND = 0.20          # a class of paths may take a measured bound up to this
NS = 1e-9                    # the script sets its command units to ns and pF
PF = 1e-12


class HtreeStaError(RuntimeError):
    pass


def _positive(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HtreeStaError(f"the {what} must be a positive number, not {value!r}")
    return float(value)


# ANNOTATION
def _listed(text, header):
    """Lines under one 'Found N ... drivers.' header of report_parasitic_annotation, up to the next header."""
    match = re.search(rf"^Found (\d+) {header} drivers\.$", text, re.MULTILINE)
    if not match:
        raise HtreeStaError(f"the OpenSTA log has no count of {header} drivers")
    lines = []
    for line in text[match.end():].splitlines()[1:]:
        if not line.startswith(" "):
            break
        lines.append(line)
    return int(match.group(1)), lines


def annotation_gaps(text):
    """Drivers that the SPEF leaves unannotated, less the clock input, and drivers it leaves partly annotated."""
    count, lines = _listed(text, "unannotated")
    if count != len(lines):
        raise HtreeStaError(f"OpenSTA counts {count} unannotated drivers and lists {len(lines)}")
    missing = [line.strip() for line in lines if line.strip() != htree.CLOCK]

    # a partly annotated driver is listed with one space, each load it misses with two
    count, lines = _listed(text, "partially unannotated")
    partial = [line.strip() for line in lines if not line.startswith("  ")]
    if count != len(partial):
        raise HtreeStaError(f"OpenSTA counts {count} partially unannotated drivers and lists {len(partial)}")
    return missing, partial


# PATH REPORTS
_MARKER = re.compile(r"^kurowire path (\S+) (\S+)$")
_NUMBER = r"(-?\d+\.\d+)"
_ROW = re.compile(rf"^\s*(?:{_NUMBER}\s+)?{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+([v^])\s+(\S+)\s+\((\S+)\)$")
_EXTERNAL = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER}\s+[v^]\s+input external delay$")
_ARRIVAL = re.compile(rf"^\s*{_NUMBER}\s+data arrival time$")
_HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
_RULE = re.compile(r"^-+$")


def expected_pins(tree):
    """{sink: every pin from the clock port to the sink port, in path order}."""
    return {sink: [htree.CLOCK] + [f"{driver}/{pin}" for driver in path for pin in ("A", htree.OUTPUT)] + [sink]
            for sink, path in htree.sink_paths(tree).items()}


def _path(sink, edge, lines):
    known = {"", f"Startpoint: {htree.CLOCK} (input port)", f"Endpoint: {sink} (output port)",
             "Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)"}
    pins, arrival = [], None
    for line in lines:
        row = _ROW.match(line)
        if row:
            cap, slew, delay, time, sense, pin, kind = row.groups()
            pins.append(dict(pin=pin, kind=kind, cap=float(cap) if cap else None, slew=float(slew),
                             delay=float(delay), time=float(time), edge="rise" if sense == "^" else "fall"))
            continue
        found = _ARRIVAL.match(line)
        if found:
            arrival = float(found.group(1))
            continue
        if line.strip() == "No paths found.":
            raise HtreeStaError(f"OpenSTA found no {edge} path to {sink}")
        if line.strip() not in known and not (_EXTERNAL.match(line) or _HEADER.match(line) or _RULE.match(line)):
            raise HtreeStaError(f"the {edge} path report to {sink} has the unparsed line {line.strip()!r}")
    if arrival is None or not pins:
        raise HtreeStaError(f"the {edge} path report to {sink} has no data arrival time")
    if pins[-1]["time"] != arrival:
        raise HtreeStaError(f"the {edge} path report to {sink} ends at {pins[-1]['time']} ns and gives the arrival "
                            f"{arrival} ns")
    if pins[-1]["edge"] != edge:
        raise HtreeStaError(f"the {edge} path report to {sink} reaches it {pins[-1]['edge']}")
    return dict(sink=sink, edge=edge, arrival=arrival, pins=pins)


def parse_report(text, tree, edges=EDGES):
    """{(sink, edge): path} of every path report after its marker, each pin's cap, slew and time in ns and pF.
    Every sink needs each edge timed, and each path must run through exactly the drivers above its sink."""
    if not re.search(r"^kurowire end$", text, re.MULTILINE):
        raise HtreeStaError("the OpenSTA log stops before the last path report")
    body = text.split("\nkurowire end", 1)[0]
    blocks = re.split(r"^(?=kurowire path )", body, flags=re.MULTILINE)[1:]
    expected = expected_pins(tree)
    paths = {}
    for block in blocks:
        first, *lines = block.splitlines()
        marker = _MARKER.match(first)
        if not marker or marker.group(1) not in expected or marker.group(2) not in edges:
            raise HtreeStaError(f"the OpenSTA log has the unknown marker {first!r}")
        key = marker.groups()
        if key in paths:
            raise HtreeStaError(f"the OpenSTA log reports the {key[1]} path to {key[0]} twice")
        path = _path(*key, lines)
        route = [pin["pin"] for pin in path["pins"]]
        if route != expected[key[0]]:
            raise HtreeStaError(f"the {key[1]} path to {key[0]} runs through {' '.join(route)}, not "
                                f"{' '.join(expected[key[0]])}")
        paths[key] = path

    missing = [sink for sink in expected if not all((sink, edge) in paths for edge in edges)]
    if missing:
        raise HtreeStaError(f"no {' and '.join(edges)} arrival at {', '.join(missing)}")
    return paths


def pin_figures(paths):
    """{pin: {edge at the pin: {"slew": s, "load": F or None}}} of every cell pin on any path. Each pin takes
    the same figures on every path through it, so a pin that differs between paths fails."""
    found = {}
    for path in paths.values():
        for pin in path["pins"]:
            if "/" not in pin["pin"]:
                continue
            figures = dict(slew=pin["slew"] * NS, load=None if pin["cap"] is None else pin["cap"] * PF)
            known = found.setdefault(pin["pin"], {}).setdefault(pin["edge"], figures)
            if known != figures:
                raise HtreeStaError(f"{pin['pin']} has {pin['edge']} slew and load {known} on one path and "
                                    f"{figures} on another")
    return found


# TIMING
def time_tree(tree, nets, cell, liberty, folder, sink_farads, input_transition, name="htree", edges=EDGES):
    """Every sink's rising and falling arrival from clk in OpenSTA, every sink port loaded with sink_farads
    and clk driven with input_transition (s). Returns arrivals {sink: {"rise": s, "fall": s}}, the pins' slews
    and loads, and the paths as reported (ns and pF) for the index range check."""
    sink_farads = _positive("sink capacitance", sink_farads)
    input_transition = _positive("input transition", input_transition)
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise HtreeStaError(f"{liberty} is missing")
    folder = Path(folder).resolve()
    verilog = htree.write_verilog(folder / f"{name}.v", tree, cell)
    temps = ", ".join(f"{temp:g}" for temp in sorted({net.temp for net in nets.values()}))
    spef = htree.write_spef(folder / f"{name}.spef", tree, nets, f"{name}, every R at {temps} C")
    sinks = [sink.name for sink in htree.sinks(tree)]
    unknown = [edge for edge in edges if edge not in EDGES]
    if unknown or not edges:
        raise HtreeStaError(f"{name}: the edges to time are rise and fall, not {edges!r}")
    settings = dict(liberty=liberty, verilog=verilog, top=htree.DESIGN, spef=spef, sinks=" ".join(sinks),
                    edges=" ".join(edges),
                    sink_load=f"{sink_farads / PF:.10g}", input_transition=f"{input_transition / NS:.10g}")
    try:
        text = ring_sta.run_sta(folder, name, settings, SCRIPT)
    except RingStaError as error:
        raise HtreeStaError(f"{name}: {error}") from None

    missing, partial = annotation_gaps(text)
    if missing:
        raise HtreeStaError(f"{name}: the SPEF leaves {', '.join(missing)} unannotated")
    if partial:
        raise HtreeStaError(f"{name}: the SPEF leaves loads of {', '.join(partial)} unannotated")
    paths = parse_report(text, tree, edges)
    early = sorted({sink for (sink, edge), path in paths.items() if path["arrival"] <= 0})
    if early:
        raise HtreeStaError(f"{name}: OpenSTA gives no positive arrival at {', '.join(early)}")
    arrivals = {sink: {edge: paths[(sink, edge)]["arrival"] * NS for edge in edges} for sink in sinks}
    return dict(arrivals=arrivals, pins=pin_figures(paths), paths=paths, cell=cell, liberty=str(liberty),
                cells_of={driver.name: cell for driver in tree}, settings=settings, text=text)


# INDEX RANGE
def _edge_pins(paths):
    """{sink edge: {"pins": every cell pin on the paths of that edge once}}. A driver's input and output pins
    first appear together, so each output still follows its own input, as outside_range reads them."""
    found = {edge: {"pins": []} for edge in {edge for _, edge in paths}}
    for (sink, edge), path in paths.items():
        seen = {pin["pin"] for pin in found[edge]["pins"]}
        found[edge]["pins"] += [pin for pin in path["pins"] if "/" in pin["pin"] and pin["pin"] not in seen]
    return found


def range_check(timed, liberty=None, cell=None):
    """Every driver pin's input slew and output load on every timed path, held against the index range of the
    delay tables of the arc OpenSTA took. Returns the count of pins checked and fails naming every pin outside."""
    liberty = Path(liberty or timed["liberty"])
    cell = cell or timed["cell"]
    try:
        header = read_header(liberty)
    except LibertyError as error:
        raise HtreeStaError(str(error)) from None

    # the tables are in the library's units and the path reports in ns and pF
    time_scale, load_scale = header.scale("time_unit") / NS, header.scale("capacitive_load_unit") / PF
    try:
        ranges = {arc: (low_slew * time_scale, high_slew * time_scale, low_load * load_scale, high_load * load_scale)
                  for arc, (low_slew, high_slew, low_load, high_load) in ring_sta.table_ranges(liberty, {cell}).items()}
        outside = ring_sta.outside_range(_edge_pins(timed["paths"]), ranges, timed["cells_of"])
    except RingStaError as error:
        raise HtreeStaError(str(error)) from None
    if outside:
        raise HtreeStaError(f"the {cell} tree has {len(outside)} pin figures outside the index range of {liberty}: "
                            + "; ".join(outside))
    return len({pin["pin"] for path in timed["paths"].values() for pin in path["pins"] if "/" in pin["pin"]})


# AGAINST NGSPICE
def _bounds(bound):
    bounds = bound if isinstance(bound, dict) else {edge: bound for edge in EDGES}
    if set(bounds) != set(EDGES):
        raise HtreeStaError(f"a path bound needs the edges {', '.join(EDGES)}, not {', '.join(map(str, bounds))}")
    bounds = {edge: _positive(f"{edge} path bound", value) for edge, value in bounds.items()}
    wide = [edge for edge in EDGES if bounds[edge] > WIDEST_BOUND]
    if wide:
        raise HtreeStaError(f"the {wide[0]} path bound {bounds[wide[0]]:.0%} is wider than {WIDEST_BOUND:.0%}")
    return bounds


def _arrival(source, where, sink, edge):
    try:
        value = source[sink][edge]
    except (KeyError, TypeError):
        raise HtreeStaError(f"{where} has no {edge} arrival at {sink}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HtreeStaError(f"{where} gives {sink} the {edge} arrival {value!r}, not a positive number")
    return float(value)


def compare(sta, spice, bound=PATH_BOUND, edges=EDGES):
    """Each sink's error sta / spice - 1 per edge, the worst by magnitude, and the sinks past the bound. bound is
    one share, or {edge: share} where a class of paths carries a measured wider bound."""
    bounds = _bounds(bound)
    extra = sorted(set(sta) ^ set(spice))
    if extra:
        raise HtreeStaError(f"OpenSTA and ngspice time different sinks: {', '.join(extra)} in only one")
    if not sta:
        raise HtreeStaError("no sink to compare")

    errors, worst, over = {}, None, []
    for sink in sorted(sta):
        errors[sink] = {}
        for edge in edges:
            error = _arrival(sta, "OpenSTA", sink, edge) / _arrival(spice, "ngspice", sink, edge) - 1.0
            errors[sink][edge] = error
            if worst is None or abs(error) > abs(worst[2]):
                worst = (sink, edge, error)
            if abs(error) > bounds[edge]:
                over.append((sink, edge, error))
    return dict(errors=errors, worst=dict(sink=worst[0], edge=worst[1], error=worst[2]), over=over, bounds=bounds,
                passed=not over)
