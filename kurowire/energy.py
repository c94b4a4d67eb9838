"""The own cells' energy check, tighter than signoff's rough one: two full cycles of A from signoff's start state
(A low, V_BOOST_N boosted, V_BOOST_P at ground) at one slew and load, with each level held until X and in_bar
have settled. The supply charge over the second cycle times VDD, less the leakage that the library gives for
the time in each state and the load's CV^2, is held to the table's rise plus fall energy at that slew and load:
the second cycle starts from the state that the cell's own edges leave, as each table point's edge does. The
first cycle, from signoff's start, is printed beside it."""
from dataclasses import dataclass
from pathlib import Path

from . import owncells, spice
from .characterize import SETTLED
from .kit import Kit
from .liberty import LibertyError, bilinear, read_header, read_library, read_table

BOUND = 0.05            # the check's bound on the cycle energy against the table's rise plus fall
START_BOOST_N = 1.75    # V_BOOST_N at the start over VDD: the probe run's level at tt_025C_0v40 (run E4 of
                        # reports/boost.md), the level at which signoff/boost_cells.toml starts the cell
PROBE_HOLDS = 20        # the first run holds each level this many times the slower edge's delay plus transition
HOLD_MARGIN = 2.0       # the cycle holds each level this many times the latest settling of X or in_bar
HOLD_DOUBLINGS = 2      # a hold in which a boosted node still moves is doubled at most this often
BOOSTED_DRIFT = 0.005   # a boosted node moves at most this share of VDD over the last quarter of a hold
STEPS_PER_HOLD = 400
EDGE_STEPS = 20         # the largest step is at most this share of the faster output transition
SLEW = 1e-6             # the point that signoff's energy run takes in the boost window: 1 us and 1 fF
LOAD = 1e-15


class EnergyError(RuntimeError):
    pass


@dataclass
class CellTables:
    """What the library says of one cell at its corner, in SI units."""
    leak_low: float       # W, with A low
    leak_high: float      # W, with A high
    tables: dict          # cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
    ramp_fraction: float  # share of a rising input ramp between the library's slew thresholds

    def at(self, name, slew, load):
        table = self.tables[name]
        return bilinear(table.index_1, table.index_2, table.values, slew, load)


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def read_cell(liberty, cell=owncells.BOOST):
    """Leakage by state and the A to X tables of cell; a missing cell, state or table fails by name."""
    header = read_header(liberty)
    time_scale = header.scale("time_unit")
    cap_scale = header.scale("capacitive_load_unit")
    energy_scale = cap_scale * header.scale("voltage_unit") ** 2
    power_scale = header.scale("leakage_power_unit")
    group = next((found for found in read_library(liberty).get_groups("cell")
                  if str(found.args[0]).strip('"') == cell), None)
    if group is None:
        raise EnergyError(f"{liberty} holds no {cell}")
    leak = {}
    for state in group.get_groups("leakage_power"):
        leak[str(state["when"]).strip('"')] = float(state["value"]) * power_scale
    missing = [when for when in ("!A", "A") if when not in leak]
    if missing:
        raise EnergyError(f"{liberty}: {cell} has no leakage_power when {', '.join(missing)}")
    tables = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name in TABLES:
                    tables[table.group_name] = read_table(table, time_scale, cap_scale, time_scale)
        for power in pin.get_groups("internal_power"):
            for table in power.groups:
                if table.group_name in TABLES:
                    tables[table.group_name] = read_table(table, time_scale, cap_scale, energy_scale)
    missing = [name for name in TABLES if name not in tables]
    if missing:
        raise EnergyError(f"{liberty}: {cell} has no {', '.join(missing)} table, so its cycle energy is not "
                          f"checked")
    fraction = header.threshold("slew_upper_threshold_pct_rise") - header.threshold("slew_lower_threshold_pct_rise")
    return CellTables(leak["!A"], leak["A"], tables, fraction)


# RUNS
@dataclass
class Cycle:
    """Two cycles of A: it rises at edges[0] and edges[2] and falls at edges[1] and edges[3], each level held hold,
    and the run stops a hold after the last edge."""
    hold: float
    ramp: float
    tmax: float

    @property
    def edges(self):
        return [self.hold * (k + 1) for k in range(4)]

    @property
    def stop(self):
        return 5 * self.hold


def cycle_deck(netlist, corner, kit, cycle, load, cell=owncells.BOOST):
    return spice.render("energy_cycle.sp.j2", dict(
        cell=cell, corner=corner, model_lib=kit.model_lib, netlist=netlist, temp=f"{corner.temp:g}",
        load=load, cycle=cycle, band=SETTLED * corner.vdd,
        start=[("boost_n", START_BOOST_N * corner.vdd), ("boost_p", 0.0)],
        watched=["in_bar", "boost_n", "boost_p"], boosted=["boost_n", "boost_p"]), [])


def run_deck(deck, folder, name, cache, kit):
    """The kw_ values of one deck, from the cache or from ngspice; any error line or failed measure fails."""
    from .boost import BoostError, _run, _values

    key = cache.key(deck, [], kit.model_lib)
    stored = cache.get(key)
    if stored is not None:
        return stored
    path = Path(folder) / name
    try:
        values = _values(_run(deck, folder, name), path)
    except BoostError as error:
        raise EnergyError(f"{error}; a failed measure means X or in_bar did not settle within the hold") from None
    needed = ("charge_first", "charge", "current_high", "current_low", "npts") + \
        tuple(f"{node}_{k}" for k in range(4) for node in ("x", "inbar"))
    missing = [name for name in needed if name not in values]
    if missing:
        raise EnergyError(f"{path}: no value for {', '.join(missing)}")
    cache.put(key, values)
    return values


def settling(values, cycle):
    """The latest time after any edge at which X or in_bar entered its band, s."""
    return max(max(values[f"x_{k}"], values[f"inbar_{k}"]) - edge for k, edge in enumerate(cycle.edges))


def drift(values, vdd):
    """The largest move of a boosted node over the last quarter of a hold, as a share of VDD."""
    moves = [abs(values[f"{node}_{level}_b"] - values[f"{node}_{level}_a"]) / vdd
             for node in ("boost_n", "boost_p") for level in ("high", "low")]
    return max(moves)


def figures(values, cycle, model, vdd, slew, load):
    """The second cycle's energy beyond leakage and CV^2 (error is its ratio to the table's rise plus fall,
    less 1), the first cycle's, from signoff's start state, and the second's less the run's own held power in
    place of the library's leakage."""
    # the writer takes each state's leakage up to the middle of the input ramp, so A is low for half a ramp
    # and a hold less half a ramp in each cycle, and high for a hold
    low_time = cycle.ramp / 2 + (cycle.hold - cycle.ramp / 2)
    high_time = cycle.hold
    load_share = load * vdd * vdd

    def beyond(charge, leak_low, leak_high):
        return -charge * vdd - leak_low * low_time - leak_high * high_time - load_share

    held_low, held_high = -values["current_low"] * vdd, -values["current_high"] * vdd
    cycle_energy = beyond(values["charge"], model.leak_low, model.leak_high)
    table = model.at("rise_power", slew, load) + model.at("fall_power", slew, load)
    return dict(supplied_j=-values["charge"] * vdd, cycle_j=cycle_energy, table_j=table,
                first_cycle_j=beyond(values["charge_first"], model.leak_low, model.leak_high),
                own_leakage_j=beyond(values["charge"], held_low, held_high),
                error=cycle_energy / table - 1.0, held_low_w=held_low, held_high_w=held_high,
                leak_low_w=model.leak_low, leak_high_w=model.leak_high, hold_s=cycle.hold,
                settling_s=settling(values, cycle), drift=drift(values, vdd), npts=values["npts"])


def check(liberty, corner, folder, cache, kit=None, netlist=None, slew=SLEW, load=LOAD, cell=owncells.BOOST):
    """Runs the cycle at one corner and gives its figures; error is the cycle energy over the table's, less 1."""
    kit = kit or Kit.open()
    netlist = Path(netlist or owncells.CELLS_DIR / f"{cell}.sp")
    try:
        model = read_cell(liberty, cell)
    except LibertyError as error:
        raise EnergyError(str(error)) from None
    vdd = corner.vdd
    ramp = slew / model.ramp_fraction
    slowest = max(model.at("cell_rise", slew, load) + model.at("rise_transition", slew, load),
                  model.at("cell_fall", slew, load) + model.at("fall_transition", slew, load))
    fastest = min(model.at("rise_transition", slew, load), model.at("fall_transition", slew, load))
    if slowest <= 0 or fastest <= 0:
        raise EnergyError(f"{liberty}: {cell} has a delay plus transition of {slowest:.4g} s and a transition of "
                          f"{fastest:.4g} s at {slew:.4g} s and {load:.4g} F, so no hold can be set")

    def timing(hold):
        return Cycle(hold, ramp, min(hold / STEPS_PER_HOLD, fastest / EDGE_STEPS))

    # the first run only finds the settling, so its step need not resolve the output edge
    probe = Cycle(ramp + PROBE_HOLDS * slowest, ramp, (ramp + PROBE_HOLDS * slowest) / STEPS_PER_HOLD)
    values = run_deck(cycle_deck(netlist, corner, kit, probe, load, cell), folder, f"probe_{corner.name}", cache, kit)
    hold = max(HOLD_MARGIN * settling(values, probe), ramp + HOLD_MARGIN * slowest)
    # a boosted node relaxes after in_bar has settled, so a hold in which one still moves is doubled
    for attempt in range(HOLD_DOUBLINGS + 1):
        cycle = timing(hold * 2 ** attempt)
        values = run_deck(cycle_deck(netlist, corner, kit, cycle, load, cell), folder,
                          f"cycle_{corner.name}_{attempt}", cache, kit)
        found = figures(values, cycle, model, vdd, slew, load)
        if found["settling_s"] > cycle.hold / HOLD_MARGIN * 1.01:
            raise EnergyError(f"{corner.name}: X or in_bar settled {found['settling_s']:.4g} s after an edge, past "
                              f"half the hold of {cycle.hold:.4g} s")
        if found["drift"] <= BOOSTED_DRIFT:
            return found
    raise EnergyError(f"{corner.name}: a boosted node moved {100 * found['drift']:.2f}% of VDD over the last quarter "
                      f"of a hold of {cycle.hold:.4g} s, more than {100 * BOOSTED_DRIFT:.1f}%, so the cycle had not "
                      f"settled after {HOLD_DOUBLINGS} doublings")


def line(corner_name, found):
    verdict = "pass" if abs(found["error"]) <= BOUND else "MISS"
    return (f"{corner_name:14s} table {1e15 * found['table_j']:7.3f} fJ  cycle {1e15 * found['cycle_j']:7.3f} fJ "
            f"({100 * found['error']:+6.2f}%)  first cycle {1e15 * found['first_cycle_j']:7.3f} fJ  "
            f"less the run's own held power {1e15 * found['own_leakage_j']:7.3f} fJ  "
            f"leakage !A {1e9 * found['leak_low_w']:.4g} nW (held {1e9 * found['held_low_w']:.4g}), "
            f"A {1e9 * found['leak_high_w']:.4g} nW (held {1e9 * found['held_high_w']:.4g})  "
            f"hold {1e6 * found['hold_s']:.3g} us  {verdict}")


# RUN
def library_path(build, corner_name):
    return Path(build) / "lib" / "boost" / corner_name / f"kurowire_boost__{corner_name}.lib"


def run(build, corner_list, jobs=None, liberty=None):
    """The check at each corner, one ngspice run at a time a worker; gives {corner: figures or error text}."""
    from concurrent.futures import ThreadPoolExecutor

    kit = Kit.open()
    cache = spice.Cache(Path(build) / "cache")
    folder = Path(build) / "energy"

    def one(corner):
        try:
            return corner.name, check(liberty or library_path(build, corner.name), corner, folder / corner.name,
                                      cache, kit)
        except EnergyError as error:
            return corner.name, str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs or len(corner_list), len(corner_list)))) as pool:
        return dict(pool.map(one, corner_list))


def table(outcome):
    lines = [f"own energy check of {owncells.BOOST}: the second of two cycles of A at {SLEW:.3g} s and {LOAD:.3g} F "
             f"from A low, bound {100 * BOUND:.0f}%"]
    for name, found in outcome.items():
        lines.append(line(name, found) if isinstance(found, dict) else f"{name:14s} FAILED: {found}")
    return "\n".join(lines) + "\n"


def passed(outcome):
    return all(isinstance(found, dict) and abs(found["error"]) <= BOUND for found in outcome.values())
