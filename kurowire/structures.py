from dataclasses import dataclass

from . import htree

LAYERS = {"met2": 0.14, "met4": 0.30}   # drawn width, um
FIT_LENGTHS_MM = (0.5, 1.0, 2.0, 5.0, 10.0)
HELD_OUT_LENGTHS_MM = (3.0, 7.0)
ENABLE = "sky130_fd_sc_hd__nand2_1"
CONV = "kurowire__conv_drv"
BOOST = "kurowire__boost_drv"
CLKBUF = htree.TREES["clkbuf"][0]

# H-trees, as kurowire/htree.py builds them
TREE_CORNER = htree.CORNER
TREE_LEVELS = htree.LEVELS
TREE_SIDE_MM = htree.SIDE * 1e3
TREE_LAYER = htree.LAYER
TREE_SINK = htree.SINK_CELL
TREE_RECEIVERS = 4
VARIANT_TREES = {variant: tuple((tree, cell) for tree, (cell, own) in htree.TREES.items() if own == variant)
                 for variant in ("boost", "rc")}


@dataclass(frozen=True)
class Ring:
    name: str
    chain: str
    layer: str
    stage_mm: float
    stages: int
    variant: str


RINGS = (
    Ring("r_buf2_m2", "sky130_fd_sc_hd__buf_2", "met2", 1.0, 5, "rc"),
    Ring("r_buf8_m2", "sky130_fd_sc_hd__buf_8", "met2", 1.0, 5, "rc"),
    Ring("r_clkbuf4_m2", "sky130_fd_sc_hd__clkbuf_4", "met2", 1.0, 5, "rc"),
    Ring("r_inv4_m2", "sky130_fd_sc_hd__inv_4", "met2", 1.0, 6, "rc"),
    Ring("r_buf2_m4", "sky130_fd_sc_hd__buf_2", "met4", 1.0, 5, "rc"),
    Ring("r_buf8_m4", "sky130_fd_sc_hd__buf_8", "met4", 1.0, 5, "rc"),
    Ring("r_clkbuf4_m4", "sky130_fd_sc_hd__clkbuf_4", "met4", 1.0, 5, "rc"),
    Ring("r_inv4_m4", "sky130_fd_sc_hd__inv_4", "met4", 1.0, 6, "rc"),
    Ring("r_buf8_m4_10mm", "sky130_fd_sc_hd__buf_8", "met4", 10.0, 8, "rc"),
    Ring("r_boost_m4_10mm", "kurowire__boost_drv", "met4", 10.0, 8, "boost"),
)


def wire_cell_driver(length_mm):
    return "sky130_fd_sc_hd__buf_8" if length_mm >= 5.0 else "sky130_fd_sc_hd__buf_2"


@dataclass(frozen=True)
class Edge:
    driver: str
    layer: str
    length_mm: float
    receiver: str


@dataclass(frozen=True)
class TreeEdge:
    """One level of an H-tree: a driver, its H net of six arms and the four receivers at its tips."""
    tree: str
    level: int
    driver: str
    receiver: str
    arm_mm: float
    into_sinks: bool
    layer: str = TREE_LAYER
    receivers: int = TREE_RECEIVERS

    @property
    def net_mm(self):
        return 6 * self.arm_mm

    @property
    def tip_mm(self):
        return 2 * self.arm_mm


def tree_arm_mm(level, side_mm=TREE_SIDE_MM):
    return htree.arm(level, side_mm * 1e-3) * 1e3


def tree_edges(variant):
    """The levels of the variant's H-trees, root first."""
    found = []
    for tree, driver in VARIANT_TREES.get(variant, ()):
        for level in range(1, TREE_LEVELS + 1):
            last = level == TREE_LEVELS
            found.append(TreeEdge(tree, level, driver, TREE_SINK if last else driver, tree_arm_mm(level), last))
    return found


def edges(variant="rc", corner_name=None):
    """Every driver, wire and receiver of the wire cells and rings of one variant, and at the trees' corner
    the levels of its H-trees."""
    found = []
    if variant == "rc":
        for layer in LAYERS:
            for length in FIT_LENGTHS_MM + HELD_OUT_LENGTHS_MM:
                driver = wire_cell_driver(length)
                found.append(Edge(driver, layer, length, driver))
    for ring in RINGS:
        if ring.variant != variant:
            continue
        found.append(Edge(ring.chain, ring.layer, ring.stage_mm, ring.chain))
        found.append(Edge(ring.chain, ring.layer, ring.stage_mm, ENABLE))
        found.append(Edge(ENABLE, ring.layer, 0.0, ring.chain))
    if variant == "boost":
        # the delay spread bench's conventional stage, and inv_4 into a boosted driver's input
        found.append(Edge(CONV, "met4", 10.0, CONV))
        found.append(Edge("sky130_fd_sc_hd__inv_4", "met4", 0.0, BOOST))
    if corner_name == TREE_CORNER:
        found += tree_edges(variant)
    unique = []
    for edge in found:
        if edge not in unique:
            unique.append(edge)
    return unique
