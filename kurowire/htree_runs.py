import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, htree, htree_stats, owncells, spice, variation
from .cells import is_own
from .kit import Kit
from .progress import Progress
from .ring_sta import pin_capacitance
from .spice import Point

TREES = htree.TREES
CORNER = htree.CORNER
SINK_CELL = htree.SINK_CELL
SAMPLES = 200
SESSION_SAMPLES = 40
CI_SAMPLES = 8
BASE_SEED = 20261221
SWING = 0.98                # a driver output reaches this share of its supply before the next edge
SETTLE_FACTOR = 3.0         # the root's half period over the latest 98% settling of the nominal tree
EDGE_STEPS = 10             # the largest step is this share of the tree's fastest 20 to 80% edge
ROOT_RAMP = 1e-6            # the clock's own 0 to 100% ramp at the root input
SLEW_SHARE = 0.6            # of a ramp between the libraries' 20 and 80% slew thresholds
FIRST_HALF = 5e-6           # the first guess at the half period, doubled until the nominal tree settles
GUESS_DOUBLINGS = 10
SAMPLE_RERUNS = 2
POINTS_CAP = 400000
PATH_BOUND = 0.10           # OpenSTA's insertion delay against the nominal ngspice tree
# a class of paths (tree, edge, corner) whose ramp comparison alone misses half the path bound takes a measured
# wider bound, written with its run into the design review before the OpenSTA comparison
WIDER_BOUNDS = {
    # the ramp sum of a clkbuf_4 path is 10.13% fast falling at 0.40 V (run HT2 of reports/htree.md), and the
    # path bound's 10% goes on top of it, so the class takes the specification's widest bound (design review row 49)
    ("clkbuf", "fall", "tt_025C_0v40"): 0.20,
}


class HtreeRunError(RuntimeError):
    pass


# TIMING
@dataclass(frozen=True)
class Clock:
    """The root clock: a first falling edge that leaves the preset state, then the measured rise and fall.
    ramp and fall_ramp are the 0 to 100% ramps of the rising and the falling edges."""
    half: float
    tmax: float
    ramp: float = ROOT_RAMP
    fall_ramp: float = None

    @property
    def falling(self):
        return self.ramp if self.fall_ramp is None else self.fall_ramp

    @property
    def first(self):
        return 2 * max(self.ramp, self.falling)

    @property
    def release(self):
        return self.first / 4

    @property
    def rise(self):
        return self.first + self.half

    @property
    def fall(self):
        return self.rise + self.half

    @property
    def stop(self):
        return self.fall + self.half

    def starts(self):
        """The input's 50% crossing of the measured rise and fall."""
        return {"rise": self.rise + self.ramp / 2, "fall": self.fall + self.falling / 2}

    def doubled(self):
        return Clock(2 * self.half, self.tmax, self.ramp, self.fall_ramp)

    def params(self):
        return dict(first=self.first, release=self.release, rise=self.rise, fall=self.fall, ramp=self.ramp,
                    fall_ramp=self.falling)


# SETUP
@dataclass
class Setup:
    """One tree at one corner: its drivers, nets, deck and the names its runs measure."""
    name: str
    cell: str
    variant: str
    corner: object
    tree: object
    nets: dict
    netlist: Path
    liberty: Path
    sink_farads: float
    deck: str
    sinks: list
    drivers: list
    devices: dict = field(default_factory=dict)

    def folder(self, build):
        """Each tree's runs, apart from a smaller tree of the same drivers."""
        tag = self.name if self.tree.levels == htree.LEVELS else f"{self.name}_{self.tree.levels}levels"
        return Path(build) / "htree" / tag


def liberty_path(build, variant, corner_name=CORNER):
    return Path(build) / "lib" / variant / corner_name / f"kurowire_{variant}__{corner_name}.lib"


def setup(name, build="build", levels=htree.LEVELS, side=htree.SIDE, corner_name=CORNER, kit=None):
    if name not in TREES:
        raise HtreeRunError(f"no tree {name!r}; the trees are {', '.join(TREES)}")
    kit = kit or Kit.open()
    cell, variant = TREES[name]
    corner = corners.parse(corner_name)
    liberty = liberty_path(build, variant, corner_name)
    if not liberty.is_file():
        raise HtreeRunError(f"{liberty} is missing; the {name} tree takes its sink load from it")
    sink_farads = pin_capacitance(liberty, SINK_CELL, "A") * 1e-12
    tree = htree.build_tree(levels, side)
    return _setup(name, cell, variant, corner, tree, liberty, sink_farads, sink_farads, build, kit)


def _setup(name, cell, variant, corner, tree, liberty, sink_farads, deck_farads, build, kit):
    nets = htree.build_nets(tree, corner.temp)
    netlist = htree.driver_netlist(cell, build).resolve()
    lines = htree.spice_lines(tree, nets, cell, deck_farads, vdd=corner.vdd, netlist=netlist, build=build)
    preset = []
    if cell == owncells.BOOST:
        for driver in tree:
            for node, level in owncells.PRESET.items():
                rail = f"vdd_{driver.name}" if level == "vdd" else "0"
                preset.append((f"{driver.name}_{node}", f"x{driver.name}.{node}", rail))
    deck = spice.render("htree.sp.j2", dict(
        tree=name, cell=cell, corner=corner, levels=tree.levels, side_mm=f"{tree.side * 1e3:g}",
        temp=f"{corner.temp:g}", model_lib=kit.model_lib, netlist=netlist, own=is_own(cell), lines=lines,
        preset=preset), [])
    drivers = [driver.name for driver in tree]
    return Setup(name, cell, variant, corner, tree, nets, netlist, liberty, sink_farads, deck,
                 [sink.name for sink in htree.sinks(tree)], drivers,
                 {driver: variation.devices(netlist, cell) for driver in drivers})


def stage_setup(tree_setup, level, build="build", kit=None):
    """The bench of one level: its driver (named d) with its H net and the next level's four drivers with
    their nets, whose tips are loaded as in the tree by the next drivers' or the sinks' pins. At the last
    level the driver's H net carries the sinks."""
    kit = kit or Kit.open()
    levels, side = tree_setup.tree.levels, tree_setup.tree.side
    if not 1 <= level <= levels:
        raise HtreeRunError(f"{tree_setup.name}: no level {level} in a tree of {levels}")
    depth = 2 if level < levels else 1
    tree = htree.build_tree(depth, side / 2 ** (level - 1))
    tip_farads = tree_setup.sink_farads if level + depth - 1 >= levels else \
        pin_capacitance(tree_setup.liberty, tree_setup.cell, "A") * 1e-12
    found = _setup(f"{tree_setup.name} level {level}", tree_setup.cell, tree_setup.variant, tree_setup.corner, tree,
                   tree_setup.liberty, tree_setup.sink_farads, tip_farads, build, kit)
    return found


def stage_targets(stage):
    """The nodes a level's delay runs to: the next drivers' inputs and outputs, or the sinks."""
    if stage.tree.levels == 1:
        return list(stage.sinks)
    children = [driver for driver in stage.drivers if driver != htree.ROOT_DRIVER]
    return [f"a_{child}" for child in children] + [f"y_{child}" for child in children]


# POINTS
class TreePoint(Point):
    """One run of the tree; its every driver output must reach 98% of its own supply before the next edge."""

    def __init__(self, tag, clock, alters, supplies, expects):
        super().__init__(tag, clock.params(), clock.stop, clock.tmax, expects)
        self.clock = clock
        self.alters = alters
        self.supplies = supplies

    def refusal(self, values):
        short = swing_misses(values, self.supplies)
        if short:
            worst = min(short, key=short.get)
            return (f"{len(short)} driver outputs short of {100 * SWING:.0f}% of their supply before the next edge, "
                    f"worst {worst} at {100 * short[worst]:.1f}%")
        return ""


def swing_misses(values, supplies):
    """{driver: share of its supply} of each driver whose low, high or last level is short of the swing."""
    levels = {}
    for driver, vdd in supplies.items():
        lowest = max(values[f"low_{driver}"], values[f"end_{driver}"])
        levels[driver] = (lowest, values[f"high_{driver}"])
    return htree_stats.swing_misses(levels, supplies, SWING)


def expects(setup_, nominal):
    names = [f"{edge}_{sink}" for sink in setup_.sinks for edge in ("rise", "fall")]
    names += [f"{what}_{driver}" for driver in setup_.drivers for what in ("low", "high", "end")]
    if nominal:
        names += [f"{what}_{driver}" for driver in setup_.drivers
                  for what in ("settlerise", "settlefall", "sloperise", "slopefall", "inrise", "infall",
                               "inslewrise", "inslewfall")]
    return tuple(names) + ("npts",)


def context(setup_, nominal):
    return dict(vdd=setup_.corner.vdd, sinks=setup_.sinks, drivers=setup_.drivers, nominal=nominal,
                swing=SWING, preset=setup_.cell == owncells.BOOST)


def open_session(setup_, folder, cache, kit, label):
    saved = ["v(a_d)"] + [f"v({sink})" for sink in setup_.sinks]
    saved += [f"v(y_{driver})" for driver in setup_.drivers] + [f"v(a_{driver})" for driver in setup_.drivers]
    return spice.Session(setup_.deck, folder, cache, kit.model_lib, includes=[str(setup_.netlist)],
                         saved=sorted(set(saved)), label=label, points_cap=POINTS_CAP)


def arrivals(values, setup_, clock):
    """{sink: {"rise": s, "fall": s}} from the root input's 50% crossing."""
    start = clock.starts()
    return {sink: {edge: values[f"{edge}_{sink}"] - start[edge] for edge in ("rise", "fall")} for sink in setup_.sinks}


# NOMINAL
def nominal(setup_, session):
    """The tree without variation: the half period doubles from FIRST_HALF until every driver settles, then is
    set to three times the latest 98% settling after a root edge, with the step a share of the fastest edge."""
    supplies = {driver: setup_.corner.vdd for driver in setup_.drivers}
    half = FIRST_HALF
    for doubling in range(GUESS_DOUBLINGS + 1):
        guess = Clock(half, half / 400)
        point = TreePoint(f"g{doubling}", guess, [], supplies, expects(setup_, True))
        session.run("htree_sample.cmd.j2", context(setup_, True), [point], f"{setup_.name} nominal guess")
        if not point.error:
            break
        half *= 2
    else:
        raise HtreeRunError(f"{setup_.name}: the nominal tree did not settle within a half period of {half / 2:.4g} s: "
                            f"{point.error}")
    values = point.values
    settle = max(max(values[f"settlerise_{d}"] - guess.rise, values[f"settlefall_{d}"] - guess.fall)
                 for d in setup_.drivers)
    fastest = min(min(values[f"sloperise_{d}"], values[f"slopefall_{d}"]) for d in setup_.drivers)
    clock = Clock(max(SETTLE_FACTOR * settle, 4 * ROOT_RAMP), fastest / EDGE_STEPS)
    point = TreePoint("nominal", clock, [], supplies, expects(setup_, True))
    session.run("htree_sample.cmd.j2", context(setup_, True), [point], f"{setup_.name} nominal")
    if point.error:
        raise HtreeRunError(f"{setup_.name}: the nominal run at a half period of {clock.half:.4g} s failed: {point.error}")
    return clock, point.values, dict(settle_s=settle, fastest_edge_s=fastest, guess_half_s=guess.half,
                                      npts=point.values["npts"])


# SAMPLES
def sample_point(setup_, clock, index, loaded, thresholds, base_seed, reruns=0):
    drawn = variation.draws(setup_.drivers, setup_.devices, base_seed, index)
    values = variation.settings(drawn, setup_.corner.vdd, loaded, thresholds)
    alters = variation.alter_commands(values)
    supplies = dict(values["supply"])
    for _ in range(reruns):
        clock = clock.doubled()
    return TreePoint(f"s{index}r{reruns}", clock, alters, supplies, expects(setup_, False))


def run_sample(setup_, session, clock, index, loaded, thresholds, base_seed):
    """One sample, rerun with every edge time doubled while a driver falls short or a sink does not cross."""
    for reruns in range(SAMPLE_RERUNS + 1):
        point = sample_point(setup_, clock, index, loaded, thresholds, base_seed, reruns)
        session.run("htree_sample.cmd.j2", context(setup_, False), [point], f"{setup_.name} sample {index}")
        if not point.error:
            return point, reruns
    raise HtreeRunError(f"{setup_.name}: sample {index} failed after {SAMPLE_RERUNS} reruns with doubled edge times: "
                        f"{point.error}")


def loaded_delvto(setup_, session):
    names = [variation.instance(driver, device.name, device.model)
             for driver in setup_.drivers for device in setup_.devices[driver]]
    lines, _ = session.send(variation.read_loaded_commands(names))
    return variation.parse_loaded("\n".join(lines), names)


# SLICES
def thresholds(setups, kit, folder):
    """|V_T| of every device model in any of the trees."""
    models = sorted({device.model for setup_ in setups for devices in setup_.devices.values() for device in devices})
    return {model: variation.threshold(model, kit, Path(folder) / model) for model in models}


def run_slice(setup_, build, first, last, vt, base_seed=BASE_SEED, jobs=None, kit=None, progress=None):
    """Samples first to last - 1 of one tree in sessions of SESSION_SAMPLES, each session in a folder of its own
    that first runs the nominal tree (from the cache after the first) and reads the loaded delvto."""
    kit = kit or Kit.open()
    cache = spice.Cache(Path(build) / "cache")
    folder = setup_.folder(build)
    starts = list(range(first, last, SESSION_SAMPLES))

    def session_of(start):
        stop = min(start + SESSION_SAMPLES, last)
        with open_session(setup_, folder / f"run_{start}", cache, kit, f"htree {setup_.name} {start}") as session:
            clock, _, _ = nominal(setup_, session)
            loaded = loaded_delvto(setup_, session)
            rows = []
            for index in range(start, stop):
                point, reruns = run_sample(setup_, session, clock, index, loaded, vt, base_seed)
                delays = arrivals(point.values, setup_, point.clock)
                rows += htree_stats.sample_rows(setup_.name, index, base_seed + index, reruns, delays)
            if progress:
                progress.done(f"{setup_.name} samples {start} to {stop - 1}")
            return rows, session.load_cpu, session.point_cpu

    with ThreadPoolExecutor(max_workers=max(1, min(jobs or len(starts), len(starts)))) as pool:
        found = list(pool.map(session_of, starts))
    rows = [row for part, _, _ in found for row in part]
    path = folder / f"samples_{first}_{last}.csv"
    htree_stats.write_samples(path, rows)
    return path, dict(load_cpu_s=sum(part[1] for part in found), sample_cpu_s=sum(part[2] for part in found))


# STAGES
def stage_context(stage):
    return dict(vdd=stage.corner.vdd, targets=stage_targets(stage), drivers=stage.drivers,
                preset=stage.cell == owncells.BOOST)


def stage_expects(stage):
    names = [f"{edge}_{node}" for node in stage_targets(stage) for edge in ("rise", "fall")]
    names += [f"{what}_{driver}" for driver in stage.drivers for what in ("low", "high", "end")]
    return tuple(names) + ("npts",)


def stage_point(stage, tag, clock, alters=(), supplies=None):
    supplies = supplies or {driver: stage.corner.vdd for driver in stage.drivers}
    return TreePoint(tag, clock, list(alters), supplies, stage_expects(stage))


def stage_delays(values, stage, clock):
    """{edge: delay} from the bench input's 50% to the first tip and to the first next driver's output, or
    to the first sink at the last level."""
    start = clock.starts()
    targets = stage_targets(stage)
    tip = targets[0]
    out = targets[len(targets) // 2] if stage.tree.levels > 1 else targets[0]
    return {edge: dict(tip=values[f"{edge}_{tip}"] - start[edge], out=values[f"{edge}_{out}"] - start[edge])
            for edge in ("rise", "fall")}


def path_drivers(tree_setup):
    """The drivers from the root to the first sink, one a level."""
    return [htree.ROOT_DRIVER + "0" * k for k in range(tree_setup.tree.levels)]


def input_slews(values, tree_setup):
    """{level: {edge: 20 to 80% slew at that level's driver input on the first sink's path}} of a nominal run."""
    return {level: {edge: values[f"inslew{edge}_{driver}"] for edge in ("rise", "fall")}
            for level, driver in enumerate(path_drivers(tree_setup), start=1)}


def stage_clock(tree_clock, slews):
    """The tree's half period and step, with input ramps of the rising and falling 20 to 80% slews."""
    return Clock(tree_clock.half, tree_clock.tmax, slews["rise"] / SLEW_SHARE, slews["fall"] / SLEW_SHARE)


def ramp_comparison(tree_setup, tree_clock, nominal_values, build, cache, kit):
    """Each level's nominal stage driven by a straight ramp of the tree's own input slew at that level, summed
    along the path, against the tree's nominal insertion delay of the first sink."""
    slews = input_slews(nominal_values, tree_setup)
    real = arrivals(nominal_values, tree_setup, tree_clock)[tree_setup.sinks[0]]
    stages = {}
    for level in range(1, tree_setup.tree.levels + 1):
        stage = stage_setup(tree_setup, level, build, kit)
        folder = tree_setup.folder(build) / f"ramp_level{level}"
        with open_session(stage, folder, cache, kit, f"{stage.name} ramp") as session:
            clock = stage_clock(tree_clock, slews[level])
            point = stage_point(stage, "ramp", clock)
            session.run("htree_stage.cmd.j2", stage_context(stage), [point], f"{stage.name} ramp")
            if point.error:
                raise HtreeRunError(f"{stage.name}: the ramp run failed: {point.error}")
            found = stage_delays(point.values, stage, clock)
            stages[level] = {edge: found[edge]["tip"] for edge in found}
    rows = {}
    for edge in ("rise", "fall"):
        total = sum(stages[level][edge] for level in stages)
        rows[edge] = dict(stages={level: stages[level][edge] for level in stages}, ramp_sum=total,
                          real=real[edge], error=total / real[edge] - 1,
                          slews={level: slews[level][edge] for level in slews})
    return rows


def level_sigma(tree_setup, tree_clock, nominal_values, level, vt, samples, build, cache, kit, base_seed=BASE_SEED,
                jobs=None):
    """The second computation of one level: only the bench's own driver varies, over samples draws, and the
    sigma is that of the delay from its input to the next drivers' outputs (or the sinks)."""
    stage = stage_setup(tree_setup, level, build, kit)
    slews = input_slews(nominal_values, tree_setup)[level]
    own = {htree.ROOT_DRIVER: stage.devices[htree.ROOT_DRIVER]}
    starts = list(range(0, samples, SESSION_SAMPLES))

    def session_of(start):
        folder = tree_setup.folder(build) / f"level{level}_{start}"
        found = {"rise": [], "fall": []}
        with open_session(stage, folder, cache, kit, f"{stage.name} samples {start}") as session:
            names = [variation.instance(htree.ROOT_DRIVER, device.name, device.model) for device in own["d"]]
            lines, _ = session.send(variation.read_loaded_commands(names))
            loaded = variation.parse_loaded("\n".join(lines), names)
            for index in range(start, min(start + SESSION_SAMPLES, samples)):
                drawn = variation.draws([htree.ROOT_DRIVER], own, base_seed + 1000 * level, index)
                values = variation.settings(drawn, stage.corner.vdd, loaded, vt)
                supplies = {driver: stage.corner.vdd for driver in stage.drivers}
                supplies.update(values["supply"])
                clock = stage_clock(tree_clock, slews)
                point = stage_point(stage, f"l{level}_{index}", clock, variation.alter_commands(values), supplies)
                session.run("htree_stage.cmd.j2", stage_context(stage), [point], f"{stage.name} sample {index}")
                if point.error:
                    raise HtreeRunError(f"{stage.name}: sample {index} failed: {point.error}")
                delays = stage_delays(point.values, stage, clock)
                for edge in found:
                    found[edge].append(delays[edge]["out"])
        return found

    with ThreadPoolExecutor(max_workers=max(1, min(jobs or len(starts), len(starts)))) as pool:
        parts = list(pool.map(session_of, starts))
    delays = {edge: [value for part in parts for value in part[edge]] for edge in ("rise", "fall")}
    return {edge: htree_stats.sigma(delays[edge]) for edge in delays}


def predicted_sigmas(levels):
    """{edge: (sink-delay sigma, pair-skew sigma)} from the level sigmas: the root-sum-square over every level,
    and sqrt(2) times that over every level but the root's, which two sinks sharing only the root do not share."""
    found = {}
    for edge in ("rise", "fall"):
        variances = {level: levels[level][edge] ** 2 for level in levels}
        found[edge] = (math.sqrt(sum(variances.values())),
                       math.sqrt(2 * sum(value for level, value in variances.items() if level > 1)))
    return found


# STUDY
def nominal_run(setup_, build, cache, kit):
    folder = setup_.folder(build) / "nominal"
    started = time.time()
    with open_session(setup_, folder, cache, kit, f"htree {setup_.name} nominal") as session:
        clock, values, info = nominal(setup_, session)
        info.update(load_cpu_s=session.load_cpu, run_cpu_s=session.point_cpu, seconds=time.time() - started)
    return clock, values, info


def timed_edges(setup_):
    """The edges whose tables the tree's library holds for its cell; a left-out edge is not timed."""
    from .spread import written_edges

    return written_edges(setup_.liberty, setup_.cell)


def timed_path(setup_, clock, values, build):
    """OpenSTA's insertion delay of every sink against the nominal ngspice tree, after the index range check,
    on the edges that the library holds."""
    from . import htree_sta

    edges = timed_edges(setup_)
    if not edges:
        raise HtreeRunError(f"{setup_.liberty} holds no edge of {setup_.cell}")
    folder = setup_.folder(build) / "sta"
    timed = htree_sta.time_tree(setup_.tree, setup_.nets, setup_.cell, setup_.liberty, folder, setup_.sink_farads,
                                SLEW_SHARE * clock.ramp, edges=edges)
    htree_sta.range_check(timed, setup_.liberty, setup_.cell)
    bound = {edge: WIDER_BOUNDS.get((setup_.name, edge, setup_.corner.name), PATH_BOUND) for edge in ("rise", "fall")}
    found = htree_sta.compare(timed["arrivals"], arrivals(values, setup_, clock), bound, edges)
    found.update(edges=edges, sta=timed["arrivals"][setup_.sinks[0]])
    return found


def hold_history(setup_, clock, values):
    """The hold before each level's falling input edge on the first sink's path: the time from the driver
    input's rising 50% crossing to its falling one."""
    return {level: values[f"infall_{driver}"] - values[f"inrise_{driver}"]
            for level, driver in enumerate(path_drivers(setup_), start=1)}


def nominal_summary(setup_, clock, values, info):
    delays = arrivals(values, setup_, clock)
    first = delays[setup_.sinks[0]]
    spread = {edge: max(d[edge] for d in delays.values()) - min(d[edge] for d in delays.values())
              for edge in ("rise", "fall")}
    return dict(tree=setup_.name, half_period_s=clock.half, step_s=clock.tmax, rise_s=first["rise"],
                fall_s=first["fall"], sink_spread_s=spread, holds_s=hold_history(setup_, clock, values), **info)


def slices(build, names, first, last, jobs=None, kit=None, levels=htree.LEVELS, side=htree.SIDE):
    """Samples first to last - 1 of each named tree, each tree's slice into a CSV of its own."""
    kit = kit or Kit.open()
    setups = [setup(name, build, levels, side, kit=kit) for name in names]
    vt = thresholds(setups, kit, Path(build) / "htree" / "thresholds")
    sessions = sum(len(range(first, last, SESSION_SAMPLES)) for _ in setups)
    progress = Progress("htree", sessions, "sessions")
    found = {}
    with ThreadPoolExecutor(max_workers=max(1, len(setups))) as pool:
        share = max(1, (jobs or 1) // max(1, len(setups)))
        for setup_, result in zip(setups, pool.map(
                lambda s: run_slice(s, build, first, last, vt, jobs=share, kit=kit, progress=progress), setups)):
            found[setup_.name] = result
    return found, vt


def merged_figures(build, names):
    """Joins each tree's slices and gives the figures of every tree and edge."""
    rows = []
    for name in names:
        folder = Path(build) / "htree" / name
        parts = sorted(folder.glob("samples_*_*.csv"))
        if not parts:
            raise HtreeRunError(f"{folder} holds no sample slice of the {name} tree")
        path = htree_stats.merge(parts, folder / "samples.csv")
        rows += htree_stats.read_samples(path)
    return htree_stats.tree_figures(rows)


def ci(build="build", jobs=None, kit=None):
    """The two-level boost tree of make test: the nominal run, CI_SAMPLES samples and the timed path."""
    kit = kit or Kit.open()
    setup_ = setup("boost", build, htree.CI_LEVELS, htree.CI_SIDE, kit=kit)
    cache = spice.Cache(Path(build) / "cache")
    clock, values, info = nominal_run(setup_, build, cache, kit)
    comparison = timed_path(setup_, clock, values, build)
    vt = thresholds([setup_], kit, Path(build) / "htree" / "thresholds")
    path, cost = run_slice(setup_, build, 0, CI_SAMPLES, vt, jobs=jobs, kit=kit)
    figures = htree_stats.tree_figures(htree_stats.read_samples(path))
    return dict(nominal=nominal_summary(setup_, clock, values, info), timed=comparison, figures=figures,
                thresholds=vt, cost=cost, samples=str(path))


def sample_range(text):
    try:
        first, last = (int(part) for part in text.split(":"))
    except ValueError:
        raise HtreeRunError(f"--samples takes A:B, two whole numbers, not {text!r}") from None
    if not 0 <= first < last:
        raise HtreeRunError(f"--samples {text}: A must be at least 0 and below B")
    return first, last


# TABLES
def _us(seconds):
    return f"{seconds * 1e6:.4g}"


def figures_table(figures):
    lines = ["tree    edge  samples  delay mean us  sigma us  pair-skew sigma us  global skew mean us  sigma us  "
             "mean+3sigma us  largest us  reruns"]
    for name, edges in figures.items():
        for edge, found in edges.items():
            lines.append(f"{name:7s} {edge:5s} {found['samples']:7d}  {_us(found['delay_mean']):>13s}  "
                         f"{_us(found['delay_sigma']):>8s}  {_us(found['pair_sigma']):>18s}  "
                         f"{_us(found['skew_mean']):>19s}  {_us(found['skew_sigma']):>8s}  "
                         f"{_us(found['skew_bound']):>14s}  {_us(found['skew_largest']):>10s}  "
                         f"{found['rerun_samples']:6d}")
    return "\n".join(lines) + "\n"


def ci_table(outcome):
    nominal_ = outcome["nominal"]
    timed = outcome["timed"]
    sink, edge, error = (timed["worst"][key] for key in ("sink", "edge", "error"))
    lines = [f"htree ci: boost tree of {htree.CI_LEVELS} levels at {CORNER}, half period "
             f"{_us(nominal_['half_period_s'])} us, nominal insertion delay {_us(nominal_['rise_s'])} us rising and "
             f"{_us(nominal_['fall_s'])} us falling",
             f"OpenSTA against ngspice: worst {100 * error:+.2f}% at {sink} {edge}, "
             f"{'within' if timed['passed'] else 'PAST'} the path bound of {100 * PATH_BOUND:.0f}%",
             figures_table(outcome["figures"]).rstrip("\n"),
             f"wrote {outcome['samples']}"]
    return "\n".join(lines) + "\n"


def study(build, names, jobs=None, samples=SAMPLES, level_samples=SAMPLES, kit=None):
    """The whole study: each tree's nominal run, ramp comparison and timed path, its Monte Carlo in sessions
    of SESSION_SAMPLES and the second computation of each level, every session on a worker of its own."""
    kit = kit or Kit.open()
    cache = spice.Cache(Path(build) / "cache")
    setups = {name: setup(name, build, kit=kit) for name in names}
    vt = thresholds(setups.values(), kit, Path(build) / "htree" / "thresholds")
    workers = max(1, jobs or 1)
    outcome = dict(thresholds=vt, trees={})

    with ThreadPoolExecutor(max_workers=workers) as pool:
        nominals = dict(zip(names, pool.map(lambda name: nominal_run(setups[name], build, cache, kit), names)))
        for name in names:
            clock, values, info = nominals[name]
            found = outcome["trees"][name] = dict(nominal=nominal_summary(setups[name], clock, values, info))
            found["ramp"] = ramp_comparison(setups[name], clock, values, build, cache, kit)
            try:
                found["timed"] = timed_path(setups[name], clock, values, build)
            except Exception as error:
                found["timed"] = dict(passed=False, error=str(error))

        progress = Progress("htree", len(names) * (len(range(0, samples, SESSION_SAMPLES)) + 4), "sessions")
        # the Monte Carlo sessions of the trees in turn, then the level benches
        tasks = [("samples", name, start) for start in range(0, samples, SESSION_SAMPLES) for name in names]
        tasks += [("level", name, level) for name in names for level in range(1, setups[name].tree.levels + 1)]

        def run(task):
            kind, name, which = task
            clock, values, _ = nominals[name]
            started = time.time()
            if kind == "samples":
                path, cost = run_slice(setups[name], build, which, min(which + SESSION_SAMPLES, samples), vt, jobs=1,
                                       kit=kit)
                result = (path, cost)
            else:
                result = level_sigma(setups[name], clock, values, which, vt, level_samples, build, cache, kit, jobs=1)
            progress.done(f"{name} {kind} {which} in {time.time() - started:.0f} s")
            return task, result

        results = list(pool.map(run, tasks))

    for name in names:
        found = outcome["trees"][name]
        parts = [result[0] for (kind, tree, _), result in results if kind == "samples" and tree == name]
        found["sample_cpu_s"] = sum(result[1]["sample_cpu_s"] for (kind, tree, _), result in results
                                    if kind == "samples" and tree == name)
        merged = htree_stats.merge(parts, setups[name].folder(build) / "samples.csv")
        found["figures"] = htree_stats.tree_figures(htree_stats.read_samples(merged))[name]
        levels = {which: result for (kind, tree, which), result in results if kind == "level" and tree == name}
        found["levels"] = levels
        predicted = predicted_sigmas(levels)
        found["second"] = {edge: dict(delay_sigma=predicted[edge][0], pair_sigma=predicted[edge][1],
                                      delay_error=predicted[edge][0] / found["figures"][edge]["delay_sigma"] - 1,
                                      pair_error=predicted[edge][1] / found["figures"][edge]["pair_sigma"] - 1)
                           for edge in ("rise", "fall")}
    Path(build, "htree").mkdir(parents=True, exist_ok=True)
    Path(build, "htree", "study.json").write_text(json.dumps(outcome, indent=1, default=str))
    if set(names) == set(TREES):
        figures = {name: outcome["trees"][name]["figures"] for name in names}
        outcome["report"] = htree_stats.report(figures, "the study")
        outcome["histogram"] = str(htree_stats.histogram(figures, Path(build) / "report"))
    return outcome


SECOND_BOUND = 0.20         # the level benches' sigma against the tree Monte Carlo's


def study_passed(outcome):
    for found in outcome["trees"].values():
        if not found["timed"].get("passed"):
            return False
        if any(abs(second[key]) > SECOND_BOUND for second in found["second"].values()
               for key in ("delay_error", "pair_error")):
            return False
    return True


def study_table(outcome):
    lines = ["|V_T| " + ", ".join(f"{model} {volts:.4f} V" for model, volts in outcome["thresholds"].items())]
    for name, found in outcome["trees"].items():
        nominal_ = found["nominal"]
        lines.append(f"{name}: half period {_us(nominal_['half_period_s'])} us, step {nominal_['step_s'] * 1e9:.3g} ns, "
                     f"nominal {_us(nominal_['rise_s'])} us rising and {_us(nominal_['fall_s'])} us falling")
        for edge, row in found["ramp"].items():
            lines.append(f"  ramp {edge}: sum {_us(row['ramp_sum'])} us against {_us(row['real'])} us "
                         f"({100 * row['error']:+.2f}%)")
        timed = found["timed"]
        if "error" in timed:
            lines.append(f"  timed path FAILED: {timed['error']}")
        else:
            lines.append(f"  timed path ({', '.join(timed['edges'])}): worst {100 * timed['worst']['error']:+.2f}% at "
                         f"{timed['worst']['sink']} {timed['worst']['edge']}, {'pass' if timed['passed'] else 'MISS'}")
        for edge, second in found["second"].items():
            lines.append(f"  second computation {edge}: delay sigma {100 * second['delay_error']:+.1f}%, pair-skew "
                         f"sigma {100 * second['pair_error']:+.1f}%")
    lines.append(figures_table({name: found["figures"] for name, found in outcome["trees"].items()}).rstrip("\n"))
    if "report" in outcome:
        lines += [outcome["report"].rstrip("\n"), f"histograms in {outcome['histogram']}"]
    return "\n".join(lines) + "\n"


def hold_effect(tree_setup, tree_clock, nominal_values, level, holds, build, cache, kit):
    """{hold: falling delay} of one level's bench, from its input to its first tip, with the input held high
    for each hold before it falls, at the tree's own input slews."""
    stage = stage_setup(tree_setup, level, build, kit)
    slews = input_slews(nominal_values, tree_setup)[level]
    found = {}
    folder = tree_setup.folder(build) / f"hold_level{level}"
    with open_session(stage, folder, cache, kit, f"{stage.name} hold") as session:
        for hold in holds:
            base = stage_clock(tree_clock, slews)
            # the fall follows the rise by the hold, and the run still stops a whole half period after it
            clock = HeldClock(max(hold, tree_clock.half), base.tmax, base.ramp, base.fall_ramp, hold)
            point = stage_point(stage, f"hold_{hold:.6g}".replace(".", "p").replace("-", "m"), clock)
            session.run("htree_stage.cmd.j2", stage_context(stage), [point], f"{stage.name} hold {hold:.4g} s")
            if point.error:
                raise HtreeRunError(f"{stage.name}: the run with a hold of {hold:.4g} s failed: {point.error}")
            found[hold] = stage_delays(point.values, stage, clock)["fall"]["tip"]
    return found


@dataclass(frozen=True)
class HeldClock(Clock):
    """A clock whose falling edge follows the rising one by hold rather than by the half period."""
    hold: float = 0.0

    @property
    def fall(self):
        return self.rise + self.hold
