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
def pin_rects(kit, cell, pin):
    """li1 label rectangles of one pin in the kit's .mag view, in um."""
    path = kit.base / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"
    if not path.is_file():
        raise LayoutError(f"{path} is missing from the kit")
    scale = None
    rects = []
    for line in path.read_text().splitlines():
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


def _mag_rects(path):
    rects, layer, scale = {}, None, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["magscale"]:
            scale = int(words[1]) / int(words[2]) * 0.01
        elif words[:1] == ["<<"]:
            layer = words[1]
        elif words[:1] == ["rect"] and layer:
            rects.setdefault(layer, []).append(tuple(int(value) for value in words[1:5]))
    return rects, scale


def landing(kit, cell, pin):
    """Centre of an mcon square on plain li1 of the pin's own shape, nearest the pin's middle label.

    An mcon over a diffusion contact can be merged with the li1 into one resistor by extresist, and
    then the contact's layer can no longer be told, so plain li1 is taken where the pin has it."""
    import numpy as np

    path = kit.base / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"
    rects, scale = _mag_rects(path)
    label = min(((r[0], r[1], r[2], r[3]) for r in (tuple(round(v / scale) for v in rect) for rect in pin_rects(kit, cell, pin))),
                key=lambda r: (abs((r[1] + r[3]) / 2 - 272), r[0]))
    x0, y0 = label[0] - SEARCH, label[1] - SEARCH
    size = (label[2] - label[0]) + 2 * SEARCH
    plain = np.zeros((size, size), bool)
    joined = np.zeros((size, size), bool)
    for layer in ("locali",) + LI_CONTACTS:
        for rx1, ry1, rx2, ry2 in rects.get(layer, ()):
            xa, xb = max(rx1 - x0, 0), min(rx2 - x0, size)
            ya, yb = max(ry1 - y0, 0), min(ry2 - y0, size)
            if xa < xb and ya < yb:
                joined[xa:xb, ya:yb] = True
                if layer == "locali":
                    plain[xa:xb, ya:yb] = True

    from scipy.ndimage import label as components
    parts, _ = components(joined)
    seeds = set(parts[label[0] - x0:label[2] - x0, label[1] - y0:label[3] - y0].ravel()) - {0}
    if not seeds:
        raise LayoutError(f"{cell}: no li1 under the {pin} label")
    own = np.isin(parts, list(seeds)) & plain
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


def render(context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(MAGIC)), undefined=jinja2.StrictUndefined)
    return environment.get_template("wire_cell.tcl.j2").render(**context)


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
