import csv
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .cells import cell_def

ROOT = Path(__file__).resolve().parent.parent
MAGIC = ROOT / "magic"
GRID = 0.005                 # Magic internal unit for sky130A, um
RUN_LABELS = 60              # nodes along each run; the run gets one more segment than labels
STACK = {                    # via stack from li1 up to each run layer: (type, square size in um)
    "met2": (("mcon", 0.17), ("metal1", 0.32), ("via1", 0.26), ("metal2", 0.32)),
    "met4": (("mcon", 0.17), ("metal1", 0.32), ("via1", 0.26), ("metal2", 0.32), ("via2", 0.28),
             ("metal3", 0.40), ("via3", 0.32), ("metal4", 0.40)),
}
MAGIC_LAYER = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4", "li1": "locali"}
LAYER_WIDTH = {"met2": 0.14, "met4": 0.30}


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class WireCell:
    name: str
    layer: str
    length_mm: float
    repeater: str
    use: str

    @property
    def length_um(self):
        return self.length_mm * 1000.0


def read_wire_cells(path=MAGIC / "wire_cells.csv"):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"wire-cell table {path} is missing")
    cells = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                cell = WireCell(row["name"], row["layer"], float(row["length_mm"]), row["repeater"], row["use"])
            except (KeyError, TypeError, ValueError):
                raise LayoutError(f"{path}: row {number} is not name, layer, length_mm, repeater, use: {row}") from None
            if cell.layer not in STACK or cell.length_mm <= 0 or cell.use not in ("fit", "playback"):
                raise LayoutError(f"{path}: row {number} has an unknown layer, use or a length that is not positive")
            cells.append(cell)
    return cells


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float
    type: str
    name: str = ""


def square(cx, cy, size, kind, name=""):
    half = size / 2
    return Box(snap(cx - half), snap(cy - half), snap(cx + half), snap(cy + half), kind, name)


# CELL PINS
def mag_path(kit, cell):
    return kit.base / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"


def _mag_lines(kit, cell):
    path = mag_path(kit, cell)
    if not path.is_file():
        raise LayoutError(f"{path} is missing from the kit")
    return path.read_text().splitlines()


def pin_rects(kit, cell, pin):
    """li1 label rectangles of one pin in the kit's .mag view, in um."""
    path = mag_path(kit, cell)
    scale = None
    rects = []
    for line in _mag_lines(kit, cell):
        words = line.split()
        if words[:1] == ["magscale"]:
            scale = int(words[1]) / int(words[2]) * 0.01
        if words[:2] == ["flabel", "locali"] and words[-1] == pin:
            rects.append(tuple(int(value) for value in words[3:7]))
    if scale is None or not rects:
        raise LayoutError(f"{path}: no magscale line or no li1 label for pin {pin}")
    return [tuple(value * scale for value in rect) for rect in rects]


def middle_pin(kit, cell, pin, height=2.72):
    """The pin's label rectangle nearest mid-height, away from the rails."""
    rects = pin_rects(kit, cell, pin)
    rect = min(rects, key=lambda r: (abs((r[1] + r[3]) / 2 - height / 2), r[0]))
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


LI_CONTACTS = ("viali", "ndiffc", "pdiffc", "polycont")
LANDING = 34                 # mcon square in .mag units
SEARCH = 120                 # how far from the pin label a landing is sought, in .mag units


def _mag_rects(lines):
    rects, layer, scale = {}, None, None
    for line in lines:
        words = line.split()
        if words[:1] == ["magscale"]:
            scale = int(words[1]) / int(words[2]) * 0.01
        elif words[:1] == ["<<"]:
            layer = words[1]
        elif words[:1] == ["rect"] and layer:
            rects.setdefault(layer, []).append(tuple(int(value) for value in words[1:5]))
    return rects, scale


def landing(kit, cell, pin, clearance=0):
    """Centre of an mcon square on plain li1 of the pin's own shape, nearest the pin's middle label, and at
    least clearance .mag units from any contact under the li1.

    An mcon over a diffusion contact can be merged with the li1 into one resistor by extresist, and
    then the contact's layer can no longer be told, so plain li1 is taken where the pin has it."""
    import numpy as np

    rects, scale = _mag_rects(_mag_lines(kit, cell))
    label = min(((r[0], r[1], r[2], r[3]) for r in (tuple(round(v / scale) for v in rect) for rect in pin_rects(kit, cell, pin))),
                key=lambda r: (abs((r[1] + r[3]) / 2 - 272), r[0]))
    x0, y0 = label[0] - SEARCH, label[1] - SEARCH
    size = (label[2] - label[0]) + 2 * SEARCH
    plain = np.zeros((size, size), bool)
    joined = np.zeros((size, size), bool)
    near_contact = np.zeros((size, size), bool)
    for layer in ("locali",) + LI_CONTACTS:
        for rx1, ry1, rx2, ry2 in rects.get(layer, ()):
            xa, xb = max(rx1 - x0, 0), min(rx2 - x0, size)
            ya, yb = max(ry1 - y0, 0), min(ry2 - y0, size)
            if xa < xb and ya < yb:
                joined[xa:xb, ya:yb] = True
                if layer == "locali":
                    plain[xa:xb, ya:yb] = True
            if layer != "locali":
                xa, xb = max(rx1 - clearance - x0, 0), min(rx2 + clearance - x0, size)
                ya, yb = max(ry1 - clearance - y0, 0), min(ry2 + clearance - y0, size)
                if xa < xb and ya < yb:
                    near_contact[xa:xb, ya:yb] = True

    from scipy.ndimage import label as components
    parts, _ = components(joined)
    seeds = set(parts[label[0] - x0:label[2] - x0, label[1] - y0:label[3] - y0].ravel()) - {0}
    if not seeds:
        raise LayoutError(f"{cell}: no li1 under the {pin} label")
    own = np.isin(parts, list(seeds)) & plain & ~near_contact
    best = None
    centre = ((label[0] + label[2]) / 2 - x0, (label[1] + label[3]) / 2 - y0)
    for i in range(0, size - LANDING + 1):
        for j in range(0, size - LANDING + 1):
            if own[i, j] and own[i + LANDING - 1, j + LANDING - 1] and own[i:i + LANDING, j:j + LANDING].all():
                distance = (i + LANDING / 2 - centre[0]) ** 2 + (j + LANDING / 2 - centre[1]) ** 2
                if best is None or distance < best[0]:
                    best = (distance, i, j)
    if best is None:
        # a pin that is only a pad around its poly contact takes the mcon on the label
        return (label[0] + label[2]) / 2 * scale, (label[1] + label[3]) / 2 * scale
    _, i, j = best
    return (x0 + i + LANDING / 2) * scale, (y0 + j + LANDING / 2) * scale


# GEOMETRY
def geometry(kit, wire):
    driver = receiver = wire.repeater
    output = cell_def(driver).output
    drv_x, drv_y = landing(kit, driver, output)
    rcv_pin_x, rcv_y = landing(kit, receiver, "A")
    rcv_origin_x = snap(drv_x + wire.length_um - rcv_pin_x)
    rcv_x = rcv_origin_x + rcv_pin_x
    layer = MAGIC_LAYER[wire.layer]
    width = LAYER_WIDTH[wire.layer]

    stack_boxes, labels = [], []
    for side, (x, y) in (("drv", (drv_x, drv_y)), ("rcv", (rcv_x, rcv_y))):
        for kind, size in STACK[wire.layer]:
            stack_boxes.append(square(x, y, size, kind))
        # one label a layer keeps each contact of the stack a resistor of its own
        for kind in ["locali"] + [kind for kind, _ in STACK[wire.layer] if kind.startswith("metal")]:
            labels.append(square(x, y, 2 * GRID, kind, f"{side}_{kind}"))

    run_boxes = [Box(snap(drv_x - width / 2), snap(drv_y - width / 2), snap(rcv_x + width / 2), snap(drv_y + width / 2), layer)]
    if abs(rcv_y - drv_y) > 1e-9:
        low, high = sorted((drv_y, rcv_y))
        run_boxes.append(Box(snap(rcv_x - width / 2), snap(low - width / 2), snap(rcv_x + width / 2), snap(high + width / 2), layer))
    step = (rcv_x - drv_x) / (RUN_LABELS + 1)
    run_labels = []
    for k in range(RUN_LABELS):
        x = drv_x + (k + 1) * step
        run_labels.append(Box(snap(x - GRID), snap(drv_y - GRID), snap(x + GRID), snap(drv_y + GRID), layer, f"run_{k}"))
    labels = run_labels + labels
    return dict(name=wire.name, driver=driver, receiver=receiver, layer=wire.layer, length_um=wire.length_um,
                drv_origin=(0.0, 0.0), rcv_origin=(rcv_origin_x, 0.0), stack_boxes=stack_boxes, run_boxes=run_boxes,
                labels=labels, drv_pin=(drv_x, drv_y), rcv_pin=(rcv_x, rcv_y))


def _render(template, context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(MAGIC)), undefined=jinja2.StrictUndefined)
    return environment.get_template(template).render(**context)


def render(context):
    return _render("wire_cell.tcl.j2", context)


def run_magic(kit, script, folder, log_name="magic.log"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "script.tcl").write_text(script)
    rcfile = kit.base / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "script.tcl"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, PDK_ROOT=str(kit.root)))
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    (folder / log_name).write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"magic exited {result.returncode} in {folder}; see {log_name}")
    return result.stdout


# RINGS
PITCH = {"met2": 25.0, "met4": 45.0}          # a wire's own parallel runs, centre to centre, um
GAP = {"met2": 80.0, "met4": 150.0}           # runs of two different wires, centre to centre, um
MIN_SPACING = {"met2": 20.0, "met4": 40.0}    # any two parallel runs, edge to edge, um
HALO_SHARE = 1.2                              # the coupling extraction's side halo over the gap between wires
STRAP = "metal1"                              # the enable NAND's output to the first stage
STRAP_STACK = (("mcon", 0.17), ("metal1", 0.32))
STRAP_WIDTH = 0.17
# kurowire's own drivers have no layout, so a ring of them is drawn with a kit cell's pins in their place
STAND_IN = {"kurowire__boost_drv": "sky130_fd_sc_hd__buf_8"}
# extresist merged the mcon on clkbuf_4's A, two units from its poly contact, with the li1 into one resistor
RING_CLEARANCE = 12          # .mag units between the mcon on a stage's input and any contact under its li1


def cell_width(kit, cell):
    lines = _mag_lines(kit, cell)
    _, scale = _mag_rects(lines)
    for line in lines:
        words = line.split()
        if words[:2] == ["string", "FIXED_BBOX"]:
            return (int(words[4]) - int(words[2])) * scale
    raise LayoutError(f"{cell}: no FIXED_BBOX in its .mag view")


def polyline_length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def polyline_boxes(points, width, kind):
    """One box a Manhattan segment, each reaching half a width past its ends so that corners are filled."""
    half = width / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise LayoutError(f"segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        boxes.append(Box(snap(min(x1, x2) - half), snap(min(y1, y2) - half), snap(max(x1, x2) + half),
                         snap(max(y1, y2) + half), kind))
    return boxes


def along(points, fraction):
    """The point at a share of the polyline's length from its start."""
    goal = fraction * polyline_length(points)
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        step = abs(x2 - x1) + abs(y2 - y1)
        if goal <= step and step > 0:
            share = goal / step
            return x1 + share * (x2 - x1), y1 + share * (y2 - y1)
        goal -= step
    return points[-1]


@dataclass(frozen=True)
class RingNet:
    name: str                # s0 is the strap; sK is the wire that stage K drives
    driver: str              # instance/pin
    receiver: str
    points: tuple            # centreline from driver pin to receiver pin, um

    @property
    def length_um(self):
        return polyline_length(self.points)


def _hairpin(shape, length, near, name):
    """Sets the far x of a hairpin so that its centreline is the stage length; shape(far) gives the points."""
    first = polyline_length(shape(near))
    far = near + (length - first) / 2 * (1 if near >= 0 else -1)
    points = shape(far)
    if abs(polyline_length(points) - length) > 1e-6 or abs(far) <= abs(near):
        raise LayoutError(f"{name}: a stage of {length:g} um is too short for the hairpins of the ring")
    return tuple((round(x, 4), round(y, 4)) for x, y in points)


def ring_nets(ring, pins, nand_width, chain_width):
    """Centrelines of a ring drawn as two serpentines of hairpins that close at the NAND.

    The first half of the stages climbs a right-hand column, each wire a hairpin to the right; the rest
    come down a left-hand column, each a hairpin to the left, and the last enters the NAND's B input from
    below. Each wire is the stage length from pin to pin; a wire's own runs are PITCH apart and two
    wires' runs GAP apart."""
    pitch, gap, length = PITCH[ring.layer], GAP[ring.layer], ring.stage_mm * 1000.0
    output = cell_def(ring.chain).output
    (ax, ay), (xx, xy) = pins[ring.chain]["A"], pins[ring.chain][output]
    bx, by = pins["nand"]["B"][0] - nand_width, pins["nand"]["B"][1]
    yx, yy = pins["nand"]["Y"][0] - nand_width, pins["nand"]["Y"][1]
    shift = -round(chain_width + gap)                              # the left column's x
    climb = gap + pitch
    up = (ring.stages + 1) // 2
    down = ring.stages - up
    fall = up * climb / down
    origin = [(0.0, k * climb) for k in range(up)] + [(shift, up * climb - j * fall) for j in range(down)]

    nets = [RingNet("s0", "nand/Y", "c1/A", ((yx, yy), (ax, yy)) + (((ax, ay),) if abs(ay - yy) > 1e-9 else ()))]
    for k in range(ring.stages):
        (x0, y0) = origin[k]
        name = f"s{k + 1}"
        driver = f"c{k + 1}/{output}"
        if k < up - 1:
            receiver = f"c{k + 2}/A"
            shape = lambda far, x0=x0, y0=y0: (
                (x0 + xx, y0 + xy), (x0 + xx, y0 + gap / 2), (far, y0 + gap / 2), (far, y0 + climb - gap / 2),
                (ax, y0 + climb - gap / 2), (ax, y0 + climb + ay))
        elif k == up - 1:
            receiver = f"c{k + 2}/A"
            shape = lambda far, x0=x0, y0=y0: (
                (x0 + xx, y0 + xy), (x0 + xx, y0 + gap / 2), (far, y0 + gap / 2), (far, y0 + climb + gap / 2),
                (shift + ax, y0 + climb + gap / 2), (shift + ax, y0 + climb + ay))
        elif k < ring.stages - 1:
            receiver = f"c{k + 2}/A"
            shape = lambda far, x0=x0, y0=y0: (
                (x0 + xx, y0 + xy), (x0 + xx, y0 - gap / 2), (far, y0 - gap / 2), (far, y0 - gap / 2 - pitch),
                (shift + ax, y0 - gap / 2 - pitch), (shift + ax, y0 - fall + ay))
        else:
            receiver = "nand/B"
            shape = lambda far, x0=x0, y0=y0: (
                (x0 + xx, y0 + xy), (x0 + xx, y0 - gap / 2), (far, y0 - gap / 2), (far, -gap / 2),
                (bx, -gap / 2), (bx, by))
        near = x0 + max(xx, ax) + pitch if k < up else x0 - pitch
        nets.append(RingNet(name, driver, receiver, _hairpin(shape, length, near, f"{ring.name} {name}")))
    return nets, origin


def ring_geometry(kit, ring):
    """Instances, boxes and labels of one ring, and its nets' centrelines."""
    from .structures import ENABLE

    output = cell_def(ring.chain).output
    drawn = STAND_IN.get(ring.chain, ring.chain)
    if cell_def(drawn).output != output:
        raise LayoutError(f"{drawn} cannot stand in for {ring.chain}: its output is not {output}")
    pins = {ring.chain: {"A": landing(kit, drawn, "A", RING_CLEARANCE), output: landing(kit, drawn, output)},
            "nand": {pin: landing(kit, ENABLE, pin) for pin in ("A", "B", "Y")}}
    nand_width = cell_width(kit, ENABLE)
    nets, origin = ring_nets(ring, pins, nand_width, cell_width(kit, drawn))
    layer, width = MAGIC_LAYER[ring.layer], LAYER_WIDTH[ring.layer]
    instances = [dict(name="nand", cell=ENABLE, x=-nand_width, y=0.0)]
    instances += [dict(name=f"c{k + 1}", cell=drawn, x=x, y=y) for k, (x, y) in enumerate(origin)]

    boxes, run_labels, stack_labels = [], [], []
    for net in nets:
        strap = net.name == "s0"
        stack = STRAP_STACK if strap else STACK[ring.layer]
        for side, (x, y) in (("drv", net.points[0]), ("rcv", net.points[-1])):
            for kind, size in stack:
                boxes.append(square(x, y, size, kind))
            for kind in ["locali"] + [kind for kind, _ in stack if kind.startswith("metal")]:
                stack_labels.append(square(x, y, 2 * GRID, kind, f"{net.name}_{side}_{kind}"))
        kind = STRAP if strap else layer
        boxes += polyline_boxes(net.points, STRAP_WIDTH if strap else width, kind)
        count = 1 if strap else RUN_LABELS
        for index in range(count):
            x, y = along(net.points, (index + 1) / (count + 1))
            run_labels.append(Box(snap(x - GRID), snap(y - GRID), snap(x + GRID), snap(y + GRID), kind,
                                  f"{net.name}_{index}"))
    enable = pins["nand"]["A"]
    stack_labels.append(square(enable[0] - nand_width, enable[1], 2 * GRID, "locali", "enable"))
    return dict(name=ring.name, ring=ring, layer=ring.layer, instances=instances, boxes=boxes,
                labels=run_labels + stack_labels, nets=nets, ports=[f"{net.name}_0" for net in nets],
                halo=round(HALO_SHARE * (GAP[ring.layer] - width), 1))


def facing_runs(nets, width):
    """Every pair of parallel segments that face each other over some length: (edge-to-edge spacing,
    facing length, first net, second net)."""
    segments = []
    for net in nets:
        for (x1, y1), (x2, y2) in zip(net.points, net.points[1:]):
            if (x1, y1) != (x2, y2):
                segments.append((net.name, abs(y1 - y2) < 1e-9, min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)))
    found = []
    for i, (name_1, flat_1, xa, xb, ya, yb) in enumerate(segments):
        for name_2, flat_2, xc, xd, yc, yd in segments[i + 1:]:
            if flat_1 != flat_2:
                continue
            if flat_1:
                facing, spacing = min(xb, xd) - max(xa, xc), abs(ya - yc) - width
            else:
                facing, spacing = min(yb, yd) - max(ya, yc), abs(xa - xc) - width
            if facing > 0:
                found.append((spacing, facing, name_1, name_2))
    return found


def render_ring(context):
    return _render("ring_cell.tcl.j2", context)


def render_coupling(context, folder):
    return _render("ring_coupling.tcl.j2", dict(context, folder=folder))
