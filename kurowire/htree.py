import csv
import itertools
import json
import math
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from . import corners, extract, layout, owncells, spef
from .cells import cell_def, is_own
from .kit import Kit, subckt_ports
from .rcnet import Network, path_resistance
from .thermal import kit_coefficients

ROOT = Path(__file__).resolve().parent.parent
LEVELS = 4
SIDE = 8e-3                  # m
CI_LEVELS = 2
CI_SIDE = 2e-3
SEGMENT = 250e-6             # longest wire segment of an H net, m
LAYER = "met4"
WIRE_TABLE = ROOT / "reports" / "wire_table.csv"
WIRE_ROW = "w_met4_10mm"
CORNER = "tt_025C_0v40"
# tree: (driver cell, variant of its netlist and Liberty)
TREES = {
    "boost": (owncells.BOOST, "boost"),
    "conv": (owncells.CONV, "boost"),
    "clkbuf": ("sky130_fd_sc_hd__clkbuf_4", "rc"),
}
SINK_CELL = "sky130_fd_sc_hd__inv_4"   # each sink is a capacitor of this cell's A pin
DESIGN = "htree"
CLOCK = "clk"
OUTPUT = "X"
ROOT_DRIVER = "d"
SIGNS = ((-1, 1), (1, 1), (-1, -1), (1, -1))   # tip of child digit k, relative to its parent
MAGIC_BOUND = 0.02           # Magic's H against the generated net, R and C


class HtreeError(RuntimeError):
    pass


# GEOMETRY
@dataclass(frozen=True)
class Driver:
    name: str
    level: int
    x: float                 # m
    y: float
    parent: str | None


@dataclass(frozen=True)
class Sink:
    name: str
    x: float
    y: float
    driver: str              # the last-level driver whose tip it hangs on


@dataclass(frozen=True)
class Tree:
    """Drivers in order of level, then name. A tree iterates as its drivers."""
    levels: int
    side: float
    drivers: tuple

    def __iter__(self):
        return iter(self.drivers)

    def __len__(self):
        return len(self.drivers)

    def __getitem__(self, index):
        return self.drivers[index]

    def driver(self, name):
        for driver in self.drivers:
            if driver.name == name:
                return driver
        raise HtreeError(f"the tree of {self.levels} levels has no driver {name}")

    def level(self, level):
        return [driver for driver in self.drivers if driver.level == level]


def _check_shape(levels, side):
    if isinstance(levels, bool) or not isinstance(levels, int) or levels < 1:
        raise HtreeError(f"a tree needs a whole number of levels of at least 1, not {levels!r}")
    if not isinstance(side, (int, float)) or not math.isfinite(side) or side <= 0:
        raise HtreeError(f"a tree's square side must be a positive length in metres, not {side!r}")


def arm(level, side=SIDE):
    """The H arm of a level, a quarter of its square's side."""
    _check_shape(level, side)
    return side / 2 ** (level - 1) / 4


def tip(driver, k, side):
    sx, sy = SIGNS[k]
    length = arm(driver.level, side)
    return driver.x + sx * length, driver.y + sy * length


def build_tree(levels=LEVELS, side=SIDE):
    _check_shape(levels, side)
    drivers = [Driver(ROOT_DRIVER, 1, side / 2, side / 2, None)]
    previous = drivers
    for level in range(2, levels + 1):
        current = []
        for parent in previous:
            for k in range(4):
                x, y = tip(parent, k, side)
                current.append(Driver(f"{parent.name}{k}", level, x, y, parent.name))
        drivers += current
        previous = current
    return Tree(levels, side, tuple(drivers))


def sinks(tree):
    found = []
    for driver in tree.level(tree.levels):
        for k in range(4):
            x, y = tip(driver, k, tree.side)
            found.append(Sink(f"s{driver.name[1:]}{k}", x, y, driver.name))
    return found


def input_node(name):
    return f"a_{name}"


def output_node(name):
    return f"y_{name}"


def net_name(driver):
    return f"h_{driver}"


def tip_nodes(tree, driver):
    """The four tip nodes of a driver's H in child order: the children's inputs, or sinks at the last level."""
    if driver.level < tree.levels:
        return [input_node(f"{driver.name}{k}") for k in range(4)]
    return [f"s{driver.name[1:]}{k}" for k in range(4)]


def sink_paths(tree):
    """{sink: drivers from the root down to the one it hangs on}."""
    found = {}
    for sink in sinks(tree):
        path = [tree.driver(sink.driver)]
        while path[0].parent is not None:
            path.insert(0, tree.driver(path[0].parent))
        found[sink.name] = [driver.name for driver in path]
    return found


def root_only_pairs(tree):
    """Every pair of sinks whose paths share no driver but the root, in name order."""
    paths = {name: set(path) for name, path in sink_paths(tree).items()}
    names = sorted(paths)
    return [(first, second) for i, first in enumerate(names) for second in names[i + 1:]
            if paths[first] & paths[second] == {ROOT_DRIVER}]


def sink_wire_lengths(tree):
    """Root-to-sink wire of each sink, summed hop by hop from each driver to the point it feeds, m."""
    points = {driver.name: (driver.x, driver.y) for driver in tree}
    points.update({sink.name: (sink.x, sink.y) for sink in sinks(tree)})
    found = {}
    for name, path in sink_paths(tree).items():
        hops = path + [name]
        found[name] = sum(abs(points[b][0] - points[a][0]) + abs(points[b][1] - points[a][1])
                          for a, b in zip(hops, hops[1:]))
    return found


# WIRE PER LENGTH
@dataclass(frozen=True)
class WireRC:
    ohms_per_m: float
    farads_per_m: float
    source: str


def read_wire_rc(path=WIRE_TABLE, row=WIRE_ROW):
    """r and c per length of one wire cell of the wires stage's table, as extracted (no temperature)."""
    path = Path(path)
    if not path.is_file():
        raise HtreeError(f"{path}: the wire table is missing; run kurowire wires --report")
    with open(path, newline="") as handle:
        rows = [entry for entry in csv.DictReader(handle) if entry.get("name") == row]
    if not rows:
        raise HtreeError(f"{path}: no row {row}")
    if len(rows) > 1:
        raise HtreeError(f"{path}: row {row} appears {len(rows)} times")
    values = {}
    for column in ("r_ohm_per_um", "c_ff_per_um"):
        text = rows[0].get(column)
        try:
            value = float(text)
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise HtreeError(f"{path}: row {row} has {column} {text!r}, not a positive number")
        values[column] = value
    return WireRC(values["r_ohm_per_um"] * 1e6, values["c_ff_per_um"] * 1e-9, f"{path} row {row}")


def wire_card(layer=LAYER):
    return kit_coefficients(Kit.open(), [layer])[layer]


# H NETS
@dataclass
class HNet:
    name: str
    driver: str              # the driver's output node
    tips: tuple              # in child order
    resistors: list          # (node, node, ohms)
    capacitance: dict        # node: F, the wire's own
    positions: dict          # node: (x, y) m
    temp: float              # C, of every R

    def nodes(self):
        return list(self.positions)


def _bar(net, start, end, inner, wire, factor):
    """Pi sections of at most SEGMENT from node start to end, and the end node. End is a node, or a point
    for a junction still to be named."""
    x0, y0 = net.positions[start]
    x1, y1 = net.positions[end] if isinstance(end, str) else end
    length = abs(x1 - x0) + abs(y1 - y0)
    # a length of exactly SEGMENT stays one segment after rounding
    count = math.ceil(length / SEGMENT * (1 - 1e-9))
    ohms = wire.ohms_per_m * length / count * factor
    farads = wire.farads_per_m * length / count
    previous = start
    for index in range(1, count + 1):
        share = index / count
        if index == count and isinstance(end, str):
            node = end
        else:
            node = inner((x0 + share * (x1 - x0), y0 + share * (y1 - y0)))
        net.resistors.append((previous, node, ohms))
        for each in (previous, node):
            net.capacitance[each] = net.capacitance.get(each, 0.0) + farads / 2
        previous = node
    return previous


def h_net(tree, driver, wire, factor, temp):
    """One driver's H as pi sections, half of each segment's C at either end."""
    name = net_name(driver.name)
    tips = tuple(tip_nodes(tree, driver))
    centre = output_node(driver.name)
    length = arm(driver.level, tree.side)
    net = HNet(name, centre, tips, [], {}, {centre: (driver.x, driver.y)}, temp)
    for k, node in enumerate(tips):
        net.positions[node] = tip(driver, k, tree.side)
    numbers = itertools.count(1)

    def inner(point):
        node = f"{name}_{next(numbers)}"
        net.positions[node] = point
        return node

    # left half feeds tips 0 and 2, right half tips 1 and 3
    for sx, top, bottom in ((-1, tips[0], tips[2]), (1, tips[1], tips[3])):
        end = _bar(net, centre, (driver.x + sx * length, driver.y), inner, wire, factor)
        _bar(net, end, top, inner, wire, factor)
        _bar(net, end, bottom, inner, wire, factor)
    return net


def build_nets(tree, temp, wire=None, coefficients=None):
    """{driver: H net} with every R at temp by the met4 resistor card."""
    wire = wire or read_wire_rc()
    coefficients = coefficients or wire_card()
    factor = coefficients.factor(temp)
    return {driver.name: h_net(tree, driver, wire, factor, temp) for driver in tree}


def total_capacitance(net):
    return sum(net.capacitance.values())


def total_resistance(net):
    return sum(ohms for _, _, ohms in net.resistors)


def total_resistance_to_tip(net, tip_node):
    """Series resistance from the driver node to one tip along the net's tree."""
    if tip_node not in net.tips:
        raise HtreeError(f"{net.name} has no tip {tip_node}; its tips are {', '.join(net.tips)}")
    onward = {}
    for first, second, ohms in net.resistors:
        onward.setdefault(first, []).append((second, ohms))
        onward.setdefault(second, []).append((first, ohms))
    reached = {net.driver: 0.0}
    queue = deque([net.driver])
    while queue:
        node = queue.popleft()
        for following, ohms in onward.get(node, ()):
            if following not in reached:
                reached[following] = reached[node] + ohms
                queue.append(following)
    if tip_node not in reached:
        raise HtreeError(f"{net.name}: tip {tip_node} is not joined to {net.driver}")
    return reached[tip_node]


def sink_resistances(tree, nets):
    """Wire resistance from the root's output to each sink, net by net along its path."""
    found = {}
    for name, path in sink_paths(tree).items():
        feeds = [input_node(child) for child in path[1:]] + [name]
        found[name] = sum(total_resistance_to_tip(nets[driver], node) for driver, node in zip(path, feeds))
    return found


# SPICE
def driver_netlist(cell, build="build"):
    """The netlist a tree of the cell takes: the own cells' schematics, a kit cell's extraction."""
    path = owncells.netlist_path(cell) if is_own(cell) else Path(build) / "extracted" / f"{cell}.spice"
    if not Path(path).is_file():
        raise HtreeError(f"{path}, the netlist of {cell}, is missing")
    return Path(path)


def _number(value):
    return f"{value:.10g}"


def driver_ports(netlist, cell, driver):
    pins = {"A": input_node(driver), cell_def(cell).output: output_node(driver), "VPWR": f"vdd_{driver}",
            "VPB": f"vdd_{driver}", "VGND": "0", "VNB": "0"}
    ports = subckt_ports(netlist, cell)
    unknown = [port for port in ports if port not in pins]
    if unknown:
        raise HtreeError(f"{netlist}: {cell} has ports {', '.join(unknown)}, which a tree driver cannot connect")
    return [pins[port] for port in ports]


def spice_lines(tree, nets, driver_cell, sink_farads, vdd=None, netlist=None, build="build"):
    """Supplies, drivers, H nets and sink capacitors of a tree. The caller adds the clock source and control."""
    vdd = corners.parse(CORNER).vdd if vdd is None else vdd
    for what, value in (("supply", vdd), ("sink capacitance", sink_farads)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HtreeError(f"a tree's {what} must be a positive number, not {value!r}")
    netlist = Path(netlist) if netlist else driver_netlist(driver_cell, build)
    missing = [driver.name for driver in tree if driver.name not in nets]
    if missing:
        raise HtreeError(f"no H net for driver {', '.join(missing)}")

    lines = ["* SUPPLIES"]
    lines += [f"v{driver.name} vdd_{driver.name} 0 {_number(vdd)}" for driver in tree]
    lines.append("* DRIVERS")
    lines += [f"x{driver.name} {' '.join(driver_ports(netlist, driver_cell, driver.name))} {driver_cell}"
              for driver in tree]
    lines.append("* H NETS")
    for driver in tree:
        net = nets[driver.name]
        lines += [f"r{net.name}_{index} {first} {second} {_number(ohms)}"
                  for index, (first, second, ohms) in enumerate(net.resistors, start=1)]
        lines += [f"c{net.name}_{index} {node} 0 {_number(farads)}"
                  for index, (node, farads) in enumerate(net.capacitance.items(), start=1)]
    lines.append("* SINKS")
    lines += [f"c{sink.name} {sink.name} 0 {_number(sink_farads)}" for sink in sinks(tree)]
    return lines


# OPENSTA
def write_verilog(path, tree, cell):
    """The tree as one module. An assign joins each sink port to its last-level net, and OpenSTA merges the two."""
    if cell_def(cell).output != OUTPUT:
        raise HtreeError(f"{cell} drives {cell_def(cell).output}, not the {OUTPUT} that a tree driver needs")
    names = [sink.name for sink in sinks(tree)]
    lines = [f"module {DESIGN} ({', '.join([CLOCK] + names)});", f"  input {CLOCK};"]
    lines += [f"  output {name};" for name in names]
    lines.append("  wire " + ", ".join(net_name(driver.name) for driver in tree) + ";")
    for driver in tree:
        source = CLOCK if driver.parent is None else net_name(driver.parent)
        lines.append(f"  {cell} {driver.name} (.A({source}), .{OUTPUT}({net_name(driver.name)}));")
    for sink in sinks(tree):
        lines.append(f"  assign {sink.name} = {net_name(sink.driver)};")
    lines.append("endmodule")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def spef_net_lines(tree, driver, net):
    last = driver.level == tree.levels
    names = {net.driver: f"{driver.name}:{OUTPUT}"}
    for k, node in enumerate(net.tips):
        names[node] = node if last else f"{driver.name}{k}:A"
    for node in net.positions:
        if node not in names:
            names[node] = f"{net.name}:{node.rsplit('_', 1)[1]}"
    lines = [f"*D_NET {net.name} {total_capacitance(net) * 1e15:.6g}", "*CONN", f"*I {names[net.driver]} O"]
    lines += [f"*P {node} O" if last else f"*I {names[node]} I" for node in net.tips]
    lines.append("*CAP")
    lines += [f"{index} {names[node]} {farads * 1e15:.6g}"
              for index, (node, farads) in enumerate(net.capacitance.items(), start=1)]
    lines.append("*RES")
    lines += [f"{index} {names[first]} {names[second]} {ohms:.6g}"
              for index, (first, second, ohms) in enumerate(net.resistors, start=1)]
    return lines + ["*END", ""]


def write_spef(path, tree, nets, comment=""):
    lines = spef.header(DESIGN, "kurowire htree", comment)
    lines += ["*PORTS", f"{CLOCK} I"] + [f"{sink.name} O" for sink in sinks(tree)] + [""]
    for driver in tree:
        if driver.name not in nets:
            raise HtreeError(f"no H net for driver {driver.name}")
        lines += spef_net_lines(tree, driver, nets[driver.name])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return Path(path)


# MAGIC
MAGIC_CELL = "htree_h"


def magic_h_context(net):
    """Boxes of one H at the wire cells' met4 width, with a label on every node of the generated net."""
    layer, width = layout.MAGIC_LAYER[LAYER], layout.LAYER_WIDTH[LAYER]
    um = {node: (x * 1e6, y * 1e6) for node, (x, y) in net.positions.items()}
    (cx, cy), (left, top), (right, bottom) = um[net.driver], um[net.tips[0]], um[net.tips[3]]
    bars = [((left, cy), (right, cy)), ((left, bottom), (left, top)), ((right, bottom), (right, top))]
    boxes = [box for points in bars for box in layout.polyline_boxes(points, width, layer)]
    order = [net.driver] + [node for node in um if node != net.driver]
    labels = [layout.square(*um[node], 2 * layout.GRID, layer, node) for node in order]
    return dict(name=MAGIC_CELL, layer=LAYER, arm_um=round(cx - left, 3), width=width, boxes=boxes, labels=labels)


def magic_h_check(build, corner_temp=25):
    """Draws the full tree's level-1 H with Magic, extracts it, and holds its total R and C against the
    generated net, both at the corner temperature."""
    coefficients = wire_card()
    factor = coefficients.factor(corner_temp)
    tree = build_tree(1, SIDE)
    net = build_nets(tree, corner_temp, coefficients=coefficients)[ROOT_DRIVER]
    folder = (Path(build) / "htree" / "magic_h").resolve()
    layout.run_magic(Kit.open(), layout._render("htree_h.tcl.j2", magic_h_context(net)), folder)

    # Magic's R is at its tech file's sheet resistance, as the wire table's is, so it takes the same factor
    _, resistors = extract.read_res_ext(folder / f"{MAGIC_CELL}.res.ext")
    merged, union = extract.merge_shorts(resistors)
    nodes = {union.find(e.node_1) for e in merged} | {union.find(e.node_2) for e in merged}
    missing = [node for node in (net.driver, *net.tips) if union.find(node) not in nodes]
    if missing:
        raise HtreeError(f"{folder}: Magic's extraction of the H has no node {', '.join(missing)}")
    magic_ohms = sum(e.ohms for e in resistors) * factor
    magic_farads = extract.read_net_capacitance(folder / f"{MAGIC_CELL}.ext", net.driver)

    # driver to each tip, in child order
    magic_tips, net_tips = [], []
    for node in net.tips:
        network = Network(MAGIC_CELL, union.find(net.driver), union.find(node),
                          [(e.node_1, e.node_2, e.ohms * factor, LAYER) for e in merged])
        magic_tips.append(path_resistance(network))
        net_tips.append(total_resistance_to_tip(net, node))

    net_ohms, net_farads = total_resistance(net), total_capacitance(net)
    found = dict(temp=corner_temp, magic_ohms=magic_ohms, net_ohms=net_ohms, ohms_error=magic_ohms / net_ohms - 1,
                 magic_farads=magic_farads, net_farads=net_farads, farads_error=magic_farads / net_farads - 1,
                 magic_tip_ohms=magic_tips, net_tip_ohms=net_tips,
                 tip_errors=[magic / generated - 1 for magic, generated in zip(magic_tips, net_tips)],
                 folder=str(folder))
    found["passed"] = abs(found["ohms_error"]) <= MAGIC_BOUND and abs(found["farads_error"]) <= MAGIC_BOUND
    (folder / "check.json").write_text(json.dumps(found, indent=1) + "\n")
    return found
