from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import splu


class ReductionError(RuntimeError):
    pass


@dataclass
class Network:
    """A wire-only RC network between a driver node and a sink node; capacitors go to ground."""
    name: str
    driver: str
    sink: str
    resistors: list                 # (node, node, ohms, layer)
    capacitance: dict = field(default_factory=dict)

    @classmethod
    def from_wire(cls, net):
        return cls(net.name, net.driver_pin, net.receiver_pin,
                   [(e.node_1, e.node_2, e.ohms, e.layer) for e in net.elements], dict(net.capacitance))

    @property
    def total_capacitance(self):
        return sum(self.capacitance.values())

    def nodes(self):
        found = {self.driver, self.sink}
        for first, second, _, _ in self.resistors:
            found.update((first, second))
        return sorted(found)


# MOMENTS
def _system(network, load=0.0):
    nodes = [node for node in network.nodes() if node != network.driver]
    index = {node: k for k, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for first, second, ohms, _ in network.resistors:
        if ohms <= 0:
            raise ReductionError(f"{network.name}: resistor {first}-{second} of {ohms} ohm")
        conductance = 1.0 / ohms
        for a, b in ((first, second), (second, first)):
            if a in index:
                rows.append(index[a])
                columns.append(index[a])
                values.append(conductance)
                if b in index:
                    rows.append(index[a])
                    columns.append(index[b])
                    values.append(-conductance)
    size = len(nodes)
    matrix = csc_matrix((values, (rows, columns)), shape=(size, size))
    capacitance = np.array([network.capacitance.get(node, 0.0) for node in nodes])
    capacitance[index[network.sink]] += load
    try:
        solver = splu(matrix)
    except RuntimeError as error:
        raise ReductionError(f"{network.name}: the conductance matrix is singular ({error}); "
                             "a node is not joined to the driver") from None
    return solver, capacitance, index


def moments(network, order=2, load=0.0):
    """m1 (Elmore delay) and m2 of the sink's transfer function H(s) = 1 - m1 s + m2 s^2 - ...,
    from the recursion G v[k] = -C v[k-1] with the driver held, by sparse LU."""
    solver, capacitance, index = _system(network, load)
    vector = np.ones(len(capacitance))
    found = []
    for k in range(1, order + 1):
        vector = solver.solve(-capacitance * vector)
        found.append((-1) ** k * vector[index[network.sink]])
    return found


def path_resistance(network):
    """Resistance between driver and sink: the sink's voltage for one ampere in, driver grounded."""
    solver, capacitance, index = _system(network)
    current = np.zeros(len(capacitance))
    current[index[network.sink]] = 1.0
    return float(solver.solve(current)[index[network.sink]])


# FORMS
FORMS = ("elmore", "two_moment", "npi5")
TWO_MOMENT_SPLIT = 0.3        # R1 over R_path, the fifth condition of the two-section ladder
SMALLEST = 1e-6               # a fitted capacitance below this share of the total counts as none
SPLIT_SEARCH = np.round(np.arange(0.20, 0.345, 0.005), 3)


def _ladder(name, driver, sink, resistances, capacitances):
    nodes = [driver] + [f"{name}:{k}" for k in range(1, len(resistances))] + [sink]
    resistors = [(nodes[k], nodes[k + 1], ohms, "reduced") for k, ohms in enumerate(resistances)]
    return Network(name, driver, sink, resistors, {node: c for node, c in zip(nodes, capacitances) if c != 0.0})


def elmore_pi(network):
    resistance = path_resistance(network)
    total = network.total_capacitance
    m1, = moments(network, 1)
    far = m1 / resistance
    near = total - far
    if not (resistance > 0 and far > SMALLEST * total and near > SMALLEST * total):
        raise ReductionError(f"{network.name}: form elmore needs C_near {near:.4g} F, C_far {far:.4g} F and "
                             f"R {resistance:.4g} ohm all positive")
    return _ladder(network.name, network.driver, network.sink, [resistance], [near, far])


def two_moment_ladder(network, split=None):
    """C1, R1, C2, R2, C3 matching R_path, C_total, m1 and m2. The fifth condition fixes R1 = 0.3 R_path and
    takes the smaller root for R1 C2; a net that gives no positive ladder there is searched over R1."""
    resistance = path_resistance(network)
    total = network.total_capacitance
    m1, m2 = moments(network, 2)
    product = m1 * m1 - m2
    splits = [split] if split is not None else [TWO_MOMENT_SPLIT] + sorted(
        (value for value in SPLIT_SEARCH if value != TWO_MOMENT_SPLIT), key=lambda value: abs(value - TWO_MOMENT_SPLIT))
    for fraction in splits:
        r1 = fraction * resistance
        r2 = resistance - r1
        # x = R1 C2 solves x (m1 - x) = (m1^2 - m2) R_path / R2
        discriminant = m1 * m1 - 4.0 * product * resistance / r2
        if discriminant < 0:
            continue
        x = 0.5 * (m1 - np.sqrt(discriminant))
        c2 = x / r1
        c3 = (m1 - x) / resistance
        c1 = total - c2 - c3
        if min(r1, r2) > 0 and min(c1, c2, c3) > SMALLEST * total:
            return _ladder(network.name, network.driver, network.sink, [r1, r2], [c1, c2, c3])
    raise ReductionError(f"{network.name}: form two_moment has no positive ladder for R1 between "
                         f"{min(splits):.2f} and {max(splits):.2f} of R_path")


def n_pi(network, sections=5):
    resistance = path_resistance(network)
    total = network.total_capacitance
    if resistance <= 0 or total <= 0:
        raise ReductionError(f"{network.name}: form npi{sections} needs positive R and C")
    caps = [total / (2 * sections)] + [total / sections] * (sections - 1) + [total / (2 * sections)]
    return _ladder(network.name, network.driver, network.sink, [resistance / sections] * sections, caps)


def reduce(network, form):
    if form == "elmore":
        return elmore_pi(network)
    if form == "two_moment":
        return two_moment_ladder(network)
    if form == "npi5":
        return n_pi(network, 5)
    raise ReductionError(f"unknown form {form!r}; expected one of {', '.join(FORMS)}")
