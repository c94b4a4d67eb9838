import re
import subprocess
from functools import lru_cache
from pathlib import Path

from . import spef
from .cells import cell_def
from .liberty import read_library, read_table
from .structures import ENABLE

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "ring_period.tcl"
READ_SCRIPT = ROOT / "sta" / "sdf_read.tcl"
PASSES = 8                   # input transition at the cut, at most this many passes
SETTLED = 0.01               # a pass settles when neither edge's transition moves by this share
PATH_BOUND = 0.10            # the STA period against the ngspice period
SDF_MATCH = 1e-5             # c1's IOPATH in the SDF against report_dcalc, a share of the delay
CUT = "loop_in"
LOOP = "loop_out"


class RingStaError(RuntimeError):
    pass


# CUT NETLIST
def net_name(ring, k):
    """The net that stage k drives; the last stage drives the output port."""
    return LOOP if k == ring.stages else f"s{k}"


def write_cut_verilog(path, ring):
    """The ring cut at the NAND's B input: the cut net is an input port and the last stage drives loop_out."""
    output = cell_def(ring.chain).output
    nets = ["y"] + [net_name(ring, k) for k in range(1, ring.stages)]
    lines = [f"module {ring.name} (en, {CUT}, {LOOP});", "  input en;", f"  input {CUT};", f"  output {LOOP};",
             "  wire " + ", ".join(nets) + ";",
             f"  {ENABLE} nand (.A(en), .B({CUT}), .Y(y));"]
    for k in range(1, ring.stages + 1):
        source = "y" if k == 1 else net_name(ring, k - 1)
        lines.append(f"  {ring.chain} c{k} (.A({source}), .{output}({net_name(ring, k)}));")
    lines.append("endmodule")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


STRAP_OHMS = 0.001           # joins the strap's two pins; the ngspice ring takes the strap as one node


def strap_lines(farads):
    """The strap from the NAND's output to the first stage, its capacitance at the NAND's pin."""
    return ["*D_NET y " + f"{farads * 1e15:.6g}", "*CONN", "*I nand:Y O", "*I c1:A I", "*CAP",
            f"1 nand:Y {farads * 1e15:.6g}", "*RES", f"1 nand:Y c1:A {STRAP_OHMS:g}", "*END", ""]


def write_cut_spef(path, ring, networks, strap_farads, comment=""):
    """Every net of the cut ring in its names: the strap, each stage wire, and the loop net with the output port
    as its sink."""
    output = cell_def(ring.chain).output
    if len(networks) != ring.stages:
        raise RingStaError(f"{ring.name}: {len(networks)} stage wires for {ring.stages} stages")
    lines = spef.header(ring.name, "kurowire reduce", comment)
    lines[lines.index("*L_UNIT 1 HENRY") + 1:] = ["*PORTS", f"{CUT} I", f"{LOOP} O", "en I", ""]
    lines += strap_lines(strap_farads)
    for k, network in enumerate(networks, start=1):
        receiver = f"c{k + 1}:A" if k < ring.stages else LOOP
        lines += spef.net_lines(net_name(ring, k), network, f"c{k}:{output}", receiver)
    text = "\n".join(lines)
    # the loop net's sink is the output port, which SPEF names without an instance
    text = text.replace(f"*I {LOOP} I", f"*P {LOOP} O")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path


# OPENSTA
_PATH_LINE = re.compile(r"^\s*(?:(-?[\d.]+)\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")


def parse_paths(text):
    """For each launch edge at the cut, the arrival at loop_out and every pin's load, slew and edge in order."""
    found = {}
    for block in text.split("kurowire edge ")[1:]:
        edge = block.split()[0]
        pins = []
        for line in block.splitlines():
            match = _PATH_LINE.match(line)
            if match:
                cap, slew, delay, time, sense, pin, kind = match.groups()
                pins.append(dict(pin=pin, kind=kind, cap=float(cap) if cap else None, slew=float(slew),
                                 time=float(time), edge="rise" if sense == "^" else "fall"))
        start = next((pin for pin in pins if pin["pin"] == CUT), None)
        end = next((pin for pin in reversed(pins) if pin["pin"] == LOOP), None)
        if start is None or end is None:
            raise RingStaError(f"the {edge} path report has no arrival at {CUT} or {LOOP}")
        if start["edge"] != edge:
            raise RingStaError(f"the {edge} path starts with a {start['edge']} edge at {CUT}")
        found[edge] = dict(delay=end["time"] - start["time"], end_edge=end["edge"], end_slew=end["slew"], pins=pins)
    if set(found) != {"rise", "fall"}:
        raise RingStaError(f"path reports for {sorted(found)} only")
    return found


def complaints(text):
    return [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]


def unannotated(text, ports=("en", CUT)):
    """Drivers that the SPEF leaves unannotated, less the input ports."""
    parts = re.split(r"Found \d+ unannotated drivers\.", text)
    if len(parts) < 2:
        raise RingStaError("no parasitic annotation report")
    listed = parts[1].split("Found")[0].split()
    return [driver for driver in listed if driver not in ports]


def run_sta(folder, name, settings, script=SCRIPT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{name}.tcl"
    wrapper.write_text("".join(f"set {key} {{{value}}}\n" for key, value in settings.items()) + f"source {{{script}}}\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", wrapper.name], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RingStaError("sta is not on PATH") from None
    text = result.stdout
    (folder / f"{name}.sta.log").write_text(text)
    found = complaints(text)
    if result.returncode != 0 or found:
        raise RingStaError(f"OpenSTA in {folder / name}.tcl: exit {result.returncode}; "
                           f"{found[0] if found else text.strip()[-300:]}")
    return text


def time_ring(ring, liberty, verilog, spef_path, folder, load, start_transition, name="ring"):
    """Rising and falling path delay round the cut ring, with the input transition at the cut set to the one
    at loop_out until neither edge's moves by SETTLED; returns the figures of the settled pass."""
    transition = dict(rise=start_transition, fall=start_transition)
    history = []
    for count in range(1, PASSES + 1):
        settings = dict(liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(), top=ring.name,
                        spef=Path(spef_path).resolve(), load=load, rise_transition=transition["rise"],
                        fall_transition=transition["fall"], sdf="", output=cell_def(ring.chain).output)
        text = run_sta(folder, f"{name}_pass{count}", settings)
        left = unannotated(text)
        if left:
            raise RingStaError(f"{ring.name}: the SPEF leaves {', '.join(left)} unannotated")
        paths = parse_paths(text)
        # an edge that launches rising at the cut returns falling at loop_out, and sets the falling transition
        reached = {paths[edge]["end_edge"]: paths[edge]["end_slew"] for edge in paths}
        if set(reached) != {"rise", "fall"}:
            raise RingStaError(f"{ring.name}: both launch edges reach loop_out on the same edge, so the loop does not "
                               f"invert")
        moved = max(abs(reached[edge] / transition[edge] - 1) for edge in reached)
        history.append(dict(rise=transition["rise"], fall=transition["fall"], moved=moved))
        transition = dict(reached)
        if moved < SETTLED:
            return dict(rise=paths["rise"]["delay"] * 1e-9, fall=paths["fall"]["delay"] * 1e-9,
                        period=(paths["rise"]["delay"] + paths["fall"]["delay"]) * 1e-9, passes=count,
                        transition=history[-1], paths=paths, settings=settings, text=text)
    raise RingStaError(f"{ring.name}: the input transition at the cut still moved {moved:.2%} after {PASSES} passes")


# LIBRARY
@lru_cache(maxsize=64)
def _parsed(path, stamp):
    return read_library(path)


def parsed(liberty):
    """The parsed library, read once a run for every ring and corner that uses it."""
    path = Path(liberty).resolve()
    if not path.is_file():
        return read_library(path)
    return _parsed(path, path.stat().st_mtime_ns)


# INDEX RANGE
def table_ranges(liberty, cells):
    """The index range of each arc's delay tables: {(cell, related pin): (slew low, slew high, load low, load high)}
    in ns and pF."""
    found, seen = {}, set()
    for group in parsed(liberty).get_groups("cell"):
        cell = str(group.args[0]).strip('"')
        if cell not in cells:
            continue
        seen.add(cell)
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin")).strip('"')
                slews, loads = [], []
                for table in ("cell_rise", "cell_fall"):
                    for entry in timing.get_groups(table):
                        values = read_table(entry, 1.0, 1.0, 1.0)
                        slews += list(values.index_1)
                        loads += list(values.index_2)
                if slews:
                    found[(cell, related)] = (min(slews), max(slews), min(loads), max(loads))
    missing = sorted(set(cells) - seen)
    if missing:
        raise RingStaError(f"{liberty} holds no {', '.join(missing)}")
    return found


def outside_range(paths, ranges, cells_of):
    """Each cell pin on either path whose input slew, or whose output load, lies outside the index range of the
    arc that OpenSTA took through it."""
    found = []
    for edge, path in paths.items():
        pins = path["pins"]
        for index, pin in enumerate(pins):
            instance, _, name = pin["pin"].partition("/")
            if not name or instance not in cells_of:
                continue
            if pin["cap"] is None:
                arc, value, what = (cells_of[instance], name), pin["slew"], "slew"
            else:
                before = pins[index - 1]["pin"].partition("/")
                arc, value, what = (cells_of[instance], before[2]), pin["cap"], "load"
            if arc not in ranges:
                raise RingStaError(f"{pin['pin']}: no delay table of {arc[0]} from pin {arc[1]}")
            low_slew, high_slew, low_load, high_load = ranges[arc]
            low, high = (low_slew, high_slew) if what == "slew" else (low_load, high_load)
            if not low <= value <= high:
                unit = "ns" if what == "slew" else "pF"
                found.append(f"{pin['pin']} {what} {value:.4g} {unit} on the {edge} path, index {low:.4g} to {high:.4g}")
    return sorted(set(found))


# SDF
_IOPATH = re.compile(r"\(IOPATH\s+A\s+\S+\s+\(([-\d.:]+)\)\s+\(([-\d.:]+)\)\)")
_ARC = re.compile(r"^A ([v^]) -> \S+ ([v^])\s*$")
_DELAY = re.compile(r"^Delay = (-?[\d.]+)\s*$")


def sdf_iopath(text, instance):
    """Rising and falling output delay of the A IOPATH of one instance in an SDF text, the max of each
    triple, in ns."""
    for cell in text.split("(CELL")[1:]:
        if re.search(rf"\(INSTANCE\s+{re.escape(instance)}\s*\)", cell):
            match = _IOPATH.search(cell)
            if not match:
                raise RingStaError(f"the SDF holds no A IOPATH for {instance}")
            rise, fall = (float(value.split(":")[-1]) for value in match.group(1, 2))
            return dict(rise=rise, fall=fall)
    raise RingStaError(f"the SDF holds no cell for instance {instance}")


def dcalc_delays(text):
    """The delay of each output edge that report_dcalc prints after the marker, in ns."""
    block = text.split("kurowire dcalc", 1)
    if len(block) < 2:
        raise RingStaError("no report_dcalc in the OpenSTA log")
    found, edge = {}, None
    for line in block[1].splitlines():
        arc = _ARC.match(line.strip())
        if arc:
            edge = "rise" if arc.group(2) == "^" else "fall"
            continue
        delay = _DELAY.match(line.strip())
        if delay and edge is not None and edge not in found:
            found[edge] = float(delay.group(1))
    if set(found) != {"rise", "fall"}:
        raise RingStaError(f"report_dcalc gave delays for {sorted(found)} only")
    return found


def pin_capacitance(liberty, cell, pin):
    """A pin's capacitance in the library's units (pF)."""
    for group in parsed(liberty).get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for entry in group.get_groups("pin"):
            if str(entry.args[0]).strip('"') == pin:
                value = entry.get("capacitance")
                if value is None:
                    raise RingStaError(f"{liberty}: {cell} pin {pin} has no capacitance")
                return float(value)
    raise RingStaError(f"{liberty}: no pin {pin} of {cell}")


def sdf_check(ring, timed, folder):
    """Writes the SDF of the settled pass, reads it back with no warning, and holds c1's IOPATH to report_dcalc
    of the same arc within SDF_MATCH, which leaves only the rounding of six digits."""
    folder = Path(folder)
    sdf = (folder / f"{ring.name}.sdf").resolve()
    settings = dict(timed["settings"], sdf=sdf)
    text = run_sta(folder, "sdf_write", settings)
    dcalc = dcalc_delays(text)
    iopath = sdf_iopath(sdf.read_text(), "c1")
    run_sta(folder, "sdf_read", {key: settings[key] for key in ("liberty", "verilog", "top", "sdf")}, READ_SCRIPT)
    differ = {edge: (iopath[edge], dcalc[edge]) for edge in ("rise", "fall")
              if abs(iopath[edge] - dcalc[edge]) > SDF_MATCH * abs(dcalc[edge])}
    if differ:
        raise RingStaError(f"{sdf}: c1's IOPATH differs from report_dcalc: " +
                           ", ".join(f"{edge} {a:.6f} against {b:.6f} ns" for edge, (a, b) in differ.items()))
    return dict(sdf=str(sdf), iopath=iopath, dcalc=dcalc)


# EVERY RING AND CORNER
CONFIGS = {"rc": "chains", "plain": "chains_plain", "boost": "boost"}
FORM = "npi5"


def written_forms(build):
    """(form, layer) of every form the reduce stage wrote."""
    path = Path(build) / "reduce" / "forms.csv"
    if not path.is_file():
        raise RingStaError(f"{path} is missing; run kurowire reduce before timing the rings")
    import csv

    with open(path, newline="") as handle:
        return {(row["form"], row["layer"]) for row in csv.DictReader(handle) if row["written"] == "True"}


def library_cells(liberty):
    """{cell: (related pin, output edge) of each delay table} of a written library, None when there is none."""
    if not Path(liberty).is_file():
        return None
    found = {}
    for group in parsed(liberty).get_groups("cell"):
        tables = set()
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin")).strip('"')
                tables |= {(related, edge) for edge in ("rise", "fall") if timing.get_groups(f"cell_{edge}")}
        found[str(group.args[0]).strip('"')] = tables
    return found


def timing_gap(ring, corner, cells, forms, config=None, listed=()):
    """Why a ring cannot be timed at a corner, and the pending row that must explain it; None when it can. A
    library, cell or edge that stands on the pending list is left out of the release, even where a build
    wrote it."""
    config = config or CONFIGS[ring.variant]
    corner_key = f"{config}:liberty:{corner.name}/present"
    if cells is None:
        return f"no {ring.variant} library at {corner.name}", corner_key
    if corner_key in listed:
        return f"the {ring.variant} library at {corner.name} is left out of the release", corner_key
    for cell in (ENABLE, ring.chain):
        if f"{config}:liberty:{cell}/{corner.name}/present" in listed:
            return (f"{cell} is left out of the {ring.variant} library at {corner.name}",
                    f"{config}:liberty:{cell}/{corner.name}/present")
        if cell not in cells:
            return (f"{cell} is not in the {ring.variant} library at {corner.name}",
                    f"{config}:liberty:{cell}/{corner.name}/present")
        arc = ("B", "Y") if cell == ENABLE else ("A", cell_def(cell).output)
        for edge in ("rise", "fall"):
            if (arc[0], edge) not in cells[cell]:
                return (f"{cell}'s {arc[0]}-{arc[1]} {edge} edge is left out of the {ring.variant} library at "
                        f"{corner.name}", f"characterize:{cell}/{corner.name}/{arc[0]}-{arc[1]}/{edge}")
    if (FORM, ring.layer) not in forms:
        return f"the 5-pi form is not written on {ring.layer}", f"reduce:{FORM}/{ring.layer}"
    return None


def explained(gap, rows, corner, config):
    """A gap stands explained by its own row, or a gap in the corner's library by the row of its whole corner."""
    reason, key = gap
    in_library = key.startswith((f"{config}:liberty:", "characterize:"))
    return key in rows or (in_library and f"{config}:liberty:{corner.name}/present" in rows)


def time_row(ring, corner, row, build, folder):
    """The ring at one corner in OpenSTA: the period with the 5-pi SPEF and with the full RC, the index range
    check, and the SDF written and read back."""
    from .characterize import library_path

    liberty = library_path(build, ring.variant, corner)
    reduce_folder = Path(build) / "reduce"
    verilog = reduce_folder / "verilog" / f"{ring.name}.v"
    spefs = {form: reduce_folder / "spef" / corner.name / ring.name / f"{form}.spef" for form in (FORM, "full")}
    for path in [verilog, *spefs.values()]:
        if not path.is_file():
            raise RingStaError(f"{path} is missing; run kurowire reduce after kurowire wires --rings {ring.name}")
    load = pin_capacitance(liberty, ENABLE, "B")
    last = row["stages"][f"st{ring.stages}"]
    start = 0.5 * (last["slewrise"] + last["slewfall"]) * 1e9
    timed = time_ring(ring, liberty, verilog, spefs[FORM], folder, load, start, name=FORM)
    full = time_ring(ring, liberty, verilog, spefs["full"], folder, load, start, name="full")
    cells_of = {"nand": ENABLE, **{f"c{k}": ring.chain for k in range(1, ring.stages + 1)}}
    outside = outside_range(timed["paths"], table_ranges(liberty, {ENABLE, ring.chain}), cells_of)
    sdf = sdf_check(ring, timed, folder)
    error = timed["period"] / row["period_s"] - 1.0
    return dict(sta_period_s=timed["period"], sta_rise_s=timed["rise"], sta_fall_s=timed["fall"],
                sta_passes=timed["passes"], sta_full_period_s=full["period"], sta_error=error,
                sta_passed=abs(error) <= PATH_BOUND, index_outside=outside, sdf=sdf, liberty=str(liberty))


def time_all(build, rows, pending, jobs=None):
    """Times every measured row that can be timed; the others carry their gap. Returns the problems: a timed
    corner past the path bound, a failed timing, or a gap that no pending row explains."""
    import os
    from concurrent.futures import ThreadPoolExecutor

    from . import corners
    from .characterize import library_path
    from .structures import RINGS

    rings = {ring.name: ring for ring in RINGS}
    forms = written_forms(build)
    holds = {}
    work, problems = [], []
    for row in rows:
        if row["status"] != "measured":
            continue
        ring, corner = rings[row["ring"]], corners.parse(row["corner"])
        liberty = library_path(build, ring.variant, corner)
        if liberty not in holds:
            holds[liberty] = library_cells(liberty)
        gap = timing_gap(ring, corner, holds[liberty], forms, listed=pending)
        if gap:
            row.update(timed=False, gap=gap[0], gap_key=gap[1])
            if not explained(gap, pending, corner, CONFIGS[ring.variant]):
                problems.append(f"{ring.name} at {corner.name} is not timed ({gap[0]}) and signoff/pending has no "
                                f"row {gap[1]}")
            continue
        work.append((ring, corner, row))

    def one(item):
        ring, corner, row = item
        folder = (Path(build) / "rings" / ring.name / "sta" / corner.name).resolve()
        try:
            row.update(timed=True, gap="", gap_key="", **time_row(ring, corner, row, build, folder))
            return ""
        except (RingStaError, RuntimeError) as error:
            row.update(timed=False, gap=f"timing failed: {error}", gap_key="")
            return f"{ring.name} at {corner.name}: {error}"

    if work:
        with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
            problems += [found for found in pool.map(one, work) if found]
    for row in rows:
        if row.get("timed") and not row["sta_passed"]:
            problems.append(f"{row['ring']} at {row['corner']}: the OpenSTA period {row['sta_period_s'] * 1e9:.5g} ns "
                            f"is {row['sta_error']:+.2%} from ngspice's {row['period_s'] * 1e9:.5g} ns, past the path "
                            f"bound of {PATH_BOUND:.0%}")
    return problems
