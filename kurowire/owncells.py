import csv
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
TABLE = CELLS_DIR / "kurowire__boost_drv.csv"
BOOST = "kurowire__boost_drv"
CONV = "kurowire__conv_drv"
PORTS = ("A", "X", "VPWR", "VGND", "VPB", "VNB")
PRESET = {"boost_n": "vdd", "boost_p": "0"}      # power-up levels of the boosted nodes
# static inner nodes of both own cells and the input each is the complement of: the input inverter's output,
# which charges the boost capacitors through a near-threshold pfet and settles long after X does
INNER = {"in_bar": "A"}
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MODELS = {"n": NFET, "n_lvt": NFET_LVT, "p": PFET}

# GEOMETRY ESTIMATES, um
DIFFUSION = 0.29         # source and drain length beyond the gate
ENCLOSURE = 0.18         # well around its diffusion
DEVICE_SPACING = 0.27    # between devices that share a well
DEEP_NWELL_MARGIN = 1.5  # deep n-well beyond the isolated p-wells it holds

# CONNECTIONS
# device: (type, drain, gate, source, body); the design table gives only sizes
BOOST_DEVICES = {
    "N1": ("n", "in_bar", "A", "VGND", "VNB"),
    "P1": ("p", "in_bar", "A", "VPWR", "VPB"),
    "N5": ("n", "X", "boost_n", "VGND", "VNB"),
    "P5": ("p", "X", "boost_p", "VPWR", "VPB"),
    # At the preset levels N5 and P5 both conduct, and a boosted node decays to its preset level within
    # milliseconds, after which X would follow their ratio. NH and PH hold X at A's level from V_IN_BAR. NH is an
    # lvt device because the preset P5 carries nine times N5's current at 0.40 V and 25 C.
    "NH": ("n_lvt", "X", "in_bar", "VGND", "VNB"),
    "PH": ("p", "X", "in_bar", "VPWR", "VPB"),
    "C1": ("p", "in_bar", "boost_n", "in_bar", "in_bar"),
    "P4": ("p", "boost_n", "preset_n", "VPWR", "boost_n"),
    "P3": ("p", "preset_n", "A", "boost_n", "boost_n"),
    "N2": ("n", "preset_n", "A", "VGND", "VNB"),
    "C4": ("p", "in_bar", "preset_n", "in_bar", "in_bar"),
    "C2": ("n", "in_bar", "boost_p", "in_bar", "in_bar"),
    "N4": ("n", "boost_p", "preset_p", "VGND", "boost_p"),
    "N3": ("n", "preset_p", "A", "boost_p", "boost_p"),
    "P2": ("p", "preset_p", "A", "VPWR", "VPB"),
    "C3": ("n", "in_bar", "preset_p", "in_bar", "in_bar"),
}
CONV_DEVICES = {
    "N1": BOOST_DEVICES["N1"],
    "P1": BOOST_DEVICES["P1"],
    "N5": ("n", "X", "in_bar", "VGND", "VNB"),
    "P5": ("p", "X", "in_bar", "VPWR", "VPB"),
}
CAPACITORS = ("C1", "C2", "C3", "C4")

# name, kit diode, anode, cathode, devices inside the well
WELLS = (
    ("DW1", "pd2nw", "VNB", "in_bar", ("C1", "C4")),      # n-well of the N-side capacitors
    ("DW2", "pd2nw", "VNB", "boost_n", ("P4", "P3")),     # n-well of the N-side preset devices
    ("DW3", "pw2dn", "in_bar", "VPWR", ("C2", "C3")),     # isolated p-well of the P-side capacitors
    ("DW4", "pw2dn", "boost_p", "VPWR", ("N4", "N3")),    # isolated p-well of the P-side preset devices
)
DEEP_NWELL = ("DW5", "ps2dn", "VNB", "VPWR", ("DW3", "DW4"))
KIT_DIODES = {
    "pd2nw": "sky130_fd_pr__model__parasitic__diode_pd2nw",
    "pw2dn": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn",
}
# The kit's cards give each diode a series resistance of about 9e-10 ohm on its anode side, whose
# conductance swamps the nanoampere currents of a 0.4 V cell in ngspice's matrix: a pw2dn whose p-well
# is fed from 0.4 V through 1 Mohm at zero bias reads 0.21 V, and at other sizes ngspice finds no
# operating point. The cards are copied without it.
DROPPED = ("rs", "trs")


class CellTableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    w: float          # um, all fingers together
    l: float          # um
    fingers: int


# DESIGN TABLE
def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise CellTableError(f"{path}: the design table is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["device", "role", "w", "l", "fingers"]:
            raise CellTableError(f"{path}: the header must be device,role,w,l,fingers, not {reader.fieldnames}")
        devices = {}
        for number, row in enumerate(reader, start=2):
            name = (row["device"] or "").strip()
            if name not in BOOST_DEVICES:
                raise CellTableError(f"{path}, line {number}: {name!r} is not a device of {BOOST}")
            if name in devices:
                raise CellTableError(f"{path}, line {number}: {name} is sized twice")
            try:
                w, l, fingers = float(row["w"]), float(row["l"]), int(row["fingers"])
            except (TypeError, ValueError):
                raise CellTableError(f"{path}, line {number}: {name} has an unreadable size "
                                     f"(w {row['w']!r}, l {row['l']!r}, fingers {row['fingers']!r})") from None
            if not (math.isfinite(w) and math.isfinite(l)) or w <= 0 or l <= 0 or fingers < 1:
                raise CellTableError(f"{path}, line {number}: {name} needs a positive w and l and at least one finger")
            devices[name] = Device(name, row["role"].strip(), w, l, fingers)
    missing = [name for name in BOOST_DEVICES if name not in devices]
    if missing:
        raise CellTableError(f"{path}: no size for {', '.join(missing)}")
    return devices


# GEOMETRY
def footprint(device):
    """Width and height of a device's diffusion inside its well enclosure, um."""
    return (device.w + 2 * ENCLOSURE, device.l + 2 * DIFFUSION + 2 * ENCLOSURE)


def well_box(devices, names):
    sizes = [footprint(devices[name]) for name in names]
    width = sum(size[0] for size in sizes) + DEVICE_SPACING * (len(sizes) - 1)
    return width, max(size[1] for size in sizes)


def well_boxes(devices):
    boxes = {name: well_box(devices, inside) for name, _, _, _, inside in WELLS}
    held = [boxes[name] for name in DEEP_NWELL[4]]
    boxes[DEEP_NWELL[0]] = (sum(box[0] for box in held) + 2 * DEEP_NWELL_MARGIN,
                            max(box[1] for box in held) + 2 * DEEP_NWELL_MARGIN)
    return boxes


def areas(devices):
    """Estimated drawn area of the boosted driver and the share of its four capacitors, um2. No layout
    exists, so the area is the deep n-well, the two other special wells and the other devices' footprints."""
    boxes = well_boxes(devices)
    in_wells = {name for _, _, _, _, inside in WELLS for name in inside}
    total = sum(boxes[name][0] * boxes[name][1] for name in ("DW1", "DW2", "DW5"))
    total += sum(math.prod(footprint(devices[name])) for name in BOOST_DEVICES if name not in in_wells)
    capacitors = sum(math.prod(footprint(devices[name])) for name in CAPACITORS)
    conventional = sum(math.prod(footprint(devices[name])) for name in CONV_DEVICES)
    return dict(boost_um2=total, capacitors_um2=capacitors, capacitor_share=capacitors / total,
                conv_um2=conventional)


# KIT DIODES
def kit_diode_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellTableError("PDK_ROOT is not set, so the kit's diode models cannot be read")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "continuous" / "models_diodes.spice"


def diode_card(short, path=None):
    """The kit's .model card of one parasitic diode, renamed and without its series resistance."""
    path = Path(path or kit_diode_path())
    if not path.is_file():
        raise CellTableError(f"{path}: the kit's diode models are missing")
    lines = path.read_text().splitlines()
    subckt = KIT_DIODES[short]
    start = next((index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{subckt}\s", line)), None)
    if start is None:
        raise CellTableError(f"{path}: no .subckt {subckt}")
    end = next((index for index in range(start, len(lines)) if lines[index].startswith(".ends")), None)
    model = next((index for index in range(start, end or start) if lines[index].startswith(".model")), None)
    if end is None or model is None:
        raise CellTableError(f"{path}: .subckt {subckt} has no .model card before its .ends")
    card = [f".model kurowire_{short} d"]
    for line in lines[model + 1:end]:
        text = line.split("$")[0].strip()
        if not text.startswith("+"):
            continue
        match = re.match(r"\+\s*(\w+)\s*=\s*(.+)$", text)
        if not match:
            raise CellTableError(f"{path}: unparsed line in .subckt {subckt}: {line.strip()}")
        if match.group(1).lower() not in DROPPED:
            card.append(f"+ {match.group(1)} = {match.group(2).strip()}")
    return card


# NETLISTS
def device_line(name, connection, device):
    kind, drain, gate, source, body = connection
    model = MODELS[kind]
    junction = device.w * DIFFUSION
    perimeter = 2 * (device.w + DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {body} {model} w={device.w:g} l={device.l:g} nf={device.fingers} "
            f"ad={junction:.4g} as={junction:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def netlist(cell, devices, diode_path=None):
    connections = BOOST_DEVICES if cell == BOOST else CONV_DEVICES if cell == CONV else None
    if connections is None:
        raise CellTableError(f"{cell} is not one of kurowire's own cells")
    lines = [f"* generated by kurowire cells from cells/{TABLE.name}; edit the table, not this file",
             f".subckt {cell} {' '.join(PORTS)}"]
    lines += [device_line(name, connection, devices[name]) for name, connection in connections.items()]
    if cell == BOOST:
        boxes = well_boxes(devices)
        lines.append("* wells, with areas and perimeters estimated from the devices they hold")
        for name, short, anode, cathode, _ in (*WELLS, DEEP_NWELL):
            width, height = boxes[name]
            lines.append(f"D{name} {anode} {cathode} kurowire_{short} area={width * height:.4g} "
                         f"pj={2 * (width + height):.4g}")
        lines.append("* the kit's parasitic diode cards without their series resistance")
        for short in ("pd2nw", "pw2dn", "ps2dn"):
            lines += diode_card(short, diode_path)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def netlist_path(cell):
    return CELLS_DIR / f"{cell}.sp"


def write(table=TABLE, folder=CELLS_DIR):
    devices = read_table(table)
    written = []
    for cell in (BOOST, CONV):
        path = Path(folder) / f"{cell}.sp"
        path.write_text(netlist(cell, devices))
        written.append(path)
    return written
