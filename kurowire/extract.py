import json
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SHORT_OHMS = 0.01            # label ties inside a tile; merged into one node
CONTACT_MATCH = 0.02         # a contact's resistance is the tech value within this fraction
PAD_ELEMENTS = 2             # metal resistors between two contacts of one stack
STACK_ORDER = {
    "met2": ("li1", "mcon", "met1", "via", "met2"),
    "met4": ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"),
}
TECH_CONTACT = {"mcon": "mcon", "via": "m2c", "via2": "m3c", "via3": "via3"}
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5", "mcon", "via", "via2", "via3", "via4")


class ExtractionError(RuntimeError):
    pass


@dataclass
class Element:
    node_1: str
    node_2: str
    ohms: float
    layer: str = ""


@dataclass
class WireNet:
    name: str
    layer: str
    driver_pin: str
    receiver_pin: str
    elements: list
    capacitance: dict = field(default_factory=dict)   # node -> F
    positions: dict = field(default_factory=dict)     # node -> (x, y) um

    def total_ohms(self, layers=None):
        return sum(e.ohms for e in self.elements if layers is None or e.layer in layers)

    @property
    def total_farads(self):
        return sum(self.capacitance.values())

    def to_json(self):
        return dict(name=self.name, layer=self.layer, driver_pin=self.driver_pin, receiver_pin=self.receiver_pin,
                    elements=[[e.node_1, e.node_2, e.ohms, e.layer] for e in self.elements],
                    capacitance=self.capacitance, positions={k: list(v) for k, v in self.positions.items()})

    @classmethod
    def from_json(cls, data):
        elements = [Element(a, b, float(r), layer) for a, b, r, layer in data["elements"]]
        for element in elements:
            if element.layer not in LAYERS:
                raise ExtractionError(f"{data['name']}: element {element.node_1}-{element.node_2} "
                                      f"has the unknown layer {element.layer!r}")
        return cls(data["name"], data["layer"], data["driver_pin"], data["receiver_pin"], elements,
                   {k: float(v) for k, v in data["capacitance"].items()},
                   {k: tuple(v) for k, v in data["positions"].items()})


# TECH CONTACTS
def tech_contacts(tech_path):
    """Resistance of one cut of each contact in the first ngspice extract style, in ohms."""
    values = {}
    inside = False
    for line in Path(tech_path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["style", "ngspice"]:
            inside = True
        elif inside and words[:1] == ["contact"] and len(words) >= 3:
            for name in words[1].split(","):
                values.setdefault(name, float(words[2]) / 1000.0)
        elif inside and words[:1] == ["style"]:
            break
    missing = [contact for contact, name in TECH_CONTACT.items() if name not in values]
    if missing:
        raise ExtractionError(f"{tech_path}: no contact resistance for {', '.join(missing)}")
    return {contact: values[name] for contact, name in TECH_CONTACT.items()}


# MAGIC FILES
_QUOTED = re.compile(r'"([^"]*)"')


def read_res_ext(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing; extresist wrote nothing")
    unit = None
    positions, resistors = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "scale":
                unit = float(words[3]) / 1e8
            elif words[0] == "rnode":
                name = _QUOTED.findall(line)[0]
                rest = line.rsplit('"', 1)[1].split()
                positions.setdefault(name, (float(rest[2]), float(rest[3])))
            elif words[0] == "resist":
                first, second = _QUOTED.findall(line)[:2]
                resistors.append(Element(first, second, float(line.rsplit('"', 1)[1])))
            else:
                raise ValueError(words[0])
        except (IndexError, ValueError):
            raise ExtractionError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if unit is None or not resistors:
        raise ExtractionError(f"{path}: no scale line or no resistor")
    return {name: (x * unit, y * unit) for name, (x, y) in positions.items()}, resistors


def read_net_capacitance(path, net):
    """Capacitance of one net of the top cell's .ext, in F."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing")
    cscale = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[:1] == ["scale"]:
                cscale = float(words[2])
            elif words[:1] == ["node"] and _QUOTED.findall(line)[0] == net:
                if cscale is None:
                    raise ValueError("no scale")
                return float(line.rsplit('"', 1)[1].split()[1]) * cscale * 1e-18
        except (IndexError, ValueError):
            raise ExtractionError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    raise ExtractionError(f"{path}: no node {net}")


# GRAPH
class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second, keep):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if second in keep:
            first, second = second, first
        self.parent[second] = first


def merge_shorts(resistors):
    union = _Union()
    for element in resistors:
        if element.ohms < SHORT_OHMS:
            union.join(element.node_1, element.node_2, set())
    merged = [Element(union.find(e.node_1), union.find(e.node_2), e.ohms) for e in resistors if e.ohms >= SHORT_OHMS]
    return [e for e in merged if e.node_1 != e.node_2], union


def _neighbours(elements, skip=None):
    table = defaultdict(list)
    for index, element in enumerate(elements):
        if index != skip:
            table[element.node_1].append((element.node_2, index))
            table[element.node_2].append((element.node_1, index))
    return table


def stack_foot(elements, where, pin, centre, mcon_ohms, reach=0.3):
    """The li1 node under the mcon of one via stack: the end of the mcon that the cell's pin reaches."""
    found = [index for index, e in enumerate(elements)
             if abs(e.ohms - mcon_ohms) <= CONTACT_MATCH * mcon_ohms
             and all(node in where and math.dist(where[node], centre) <= reach for node in (e.node_1, e.node_2))]
    if len(found) != 1:
        raise ExtractionError(f"{len(found)} mcon resistors at the stack near {centre}; expected one")
    mcon = elements[found[0]]
    table = _neighbours(elements, skip=found[0])
    seen, queue = {pin}, [pin]
    while queue:
        node = queue.pop()
        for following, _ in table[node]:
            if following not in seen:
                seen.add(following)
                queue.append(following)
    feet = [node for node in (mcon.node_1, mcon.node_2) if node in seen]
    if len(feet) != 1:
        raise ExtractionError(f"the pin {pin} reaches {len(feet)} ends of the mcon at {centre}; expected one")
    return feet[0]


def block_between(elements, first, second):
    """Elements of the biconnected block that joins first and second: every element on a simple path
    between them. The cells' own li1 and poly hang off the two nodes and fall outside."""
    elements = list(elements) + [Element(first, second, 0.0)]
    virtual = len(elements) - 1
    table = _neighbours(elements)
    order, low, stack, blocks = {}, {}, [], []
    counter = [0]

    def visit(node, parent_edge):
        order[node] = low[node] = counter[0]
        counter[0] += 1
        for following, index in table[node]:
            if index == parent_edge:
                continue
            if following not in order:
                stack.append(index)
                visit(following, index)
                low[node] = min(low[node], low[following])
                if low[following] >= order[node]:
                    block = []
                    while True:
                        top = stack.pop()
                        block.append(top)
                        if top == index:
                            break
                    blocks.append(block)
            elif order[following] < order[node]:
                stack.append(index)
                low[node] = min(low[node], order[following])

    import sys
    sys.setrecursionlimit(max(10000, 4 * len(elements)))
    visit(first, None)
    if second not in order:
        raise ExtractionError(f"the stack feet {first} and {second} are not joined by resistors")
    for block in blocks:
        if virtual in block:
            return [elements[index] for index in block if index != virtual]
    raise ExtractionError("no block joins the two stack feet")


def _series_path(elements, start, end):
    """Groups of parallel elements in order from start to end; fails on anything but a chain."""
    between = defaultdict(list)
    for element in elements:
        between[frozenset((element.node_1, element.node_2))].append(element)
    neighbours = defaultdict(set)
    for pair in between:
        first, second = tuple(pair)
        neighbours[first].add(second)
        neighbours[second].add(first)
    path, previous, node = [], None, start
    while node != end:
        onward = neighbours[node] - {previous}
        if len(onward) != 1:
            raise ExtractionError(f"the net is not a chain at node {node}; {len(onward)} ways on")
        following = onward.pop()
        path.append(between[frozenset((node, following))])
        previous, node = node, following
    if len(path) != len(between):
        raise ExtractionError("the net holds resistors off the chain between the pins")
    return path


def assign_layers(path, run_layer, contacts):
    """Walks up the via stack from each pin; a contact is the next expected one within CONTACT_MATCH.
    Between two contacts a stack holds at most PAD_ELEMENTS metal resistors, so a walk that misses a
    contact fails inside its own stack instead of running on into the other one."""
    order = STACK_ORDER[run_layer]
    layers = [None] * len(path)
    for direction in (1, -1):
        level, pads = 0, 0
        indices = range(len(path)) if direction == 1 else range(len(path) - 1, -1, -1)
        for index in indices:
            group = path[index]
            ohms = 1.0 / sum(1.0 / element.ohms for element in group)
            expected = order[level + 1] if level + 1 < len(order) else None
            if expected in contacts and abs(ohms - contacts[expected]) <= CONTACT_MATCH * contacts[expected]:
                layer = expected
                level += 2
                pads = 0
            else:
                layer = order[level]
                pads += 1
            if layers[index] not in (None, layer):
                raise ExtractionError(f"element {index} reads as {layers[index]} going up and {layer} going down")
            if layer == run_layer:
                break
            if pads > PAD_ELEMENTS:
                break
            layers[index] = layer
        if level != len(order) - 1:
            raise ExtractionError(f"the stack {'at the driver' if direction == 1 else 'at the receiver'} "
                                  f"did not reach {run_layer}: a contact's layer cannot be told")
    return [layer if layer is not None else run_layer for layer in layers]


def spread_capacitance(name, total, elements, lengths):
    """The net's capacitance shared over the elements by length, half of each share to either end."""
    if sum(lengths) <= 0:
        raise ExtractionError(f"{name}: the run has no length to spread its capacitance over")
    capacitance = defaultdict(float)
    for element, length in zip(elements, lengths):
        share = total * length / sum(lengths) / 2
        capacitance[element.node_1] += share
        capacitance[element.node_2] += share
    return dict(capacitance)


def build_net(name, run_layer, res_ext, ext, net, driver_pin, receiver_pin, contacts, driver_at, receiver_at):
    """Wire-only RC between the li1 feet of the two via stacks, with the layer of every element."""
    positions, resistors = read_res_ext(res_ext)
    merged, union = merge_shorts(resistors)
    where = {}
    for node, position in positions.items():
        where.setdefault(union.find(node), position)
    start = stack_foot(merged, where, union.find(driver_pin), driver_at, contacts["mcon"])
    end = stack_foot(merged, where, union.find(receiver_pin), receiver_at, contacts["mcon"])
    elements = block_between(merged, start, end)
    path = _series_path(elements, start, end)
    layers = assign_layers(path, run_layer, contacts)

    kept = []
    for group, layer in zip(path, layers):
        for element in group:
            element.layer = layer
            kept.append(element)

    total = read_net_capacitance(ext, net)
    lengths = [math.dist(where[e.node_1], where[e.node_2]) if e.layer == run_layer else 0.0 for e in kept]
    capacitance = spread_capacitance(name, total, kept, lengths)
    nodes = {e.node_1 for e in kept} | {e.node_2 for e in kept}
    return WireNet(name, run_layer, start, end, kept, capacitance,
                   {node: where[node] for node in nodes if node in where})


# OUTPUT
def write_json(net, path):
    Path(path).write_text(json.dumps(net.to_json(), indent=1) + "\n")
    return path
