import csv
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import corners, spice, thermal
from .cells import cell_def
from .characterize import netlist_for
from .kit import Kit, short_name, subckt_ports
from .reduce import load_network
from .spef import write_spice
from .spice import Point, PointFailed
from .structures import RINGS

WINDOWS = 14          # probe half-windows grow by 4 from the first guess
FIRST_HALF = 1e-9
STEPS = 1000          # largest step is this fraction of the half-window
FINAL_MARGIN = 3.0    # the measured run's half-window over the slower chain delay
CHAIN_POINTS_CAP = 50000


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Chain:
    name: str
    cell: str
    layer: str
    stage_mm: float
    stages: int

    @property
    def wire(self):
        length = f"{self.stage_mm:g}".replace(".", "p")
        return f"w_{self.layer}_{length}mm"

    @property
    def inverting(self):
        return cell_def(self.cell).arcs[0].timing_sense == "negative_unate"


def ring_chains():
    """The repeated part of each ring of the rc variant: its cell, stage wire and stage count."""
    return tuple(Chain("c_" + ring.name[2:], ring.chain, ring.layer, ring.stage_mm, ring.stages)
                 for ring in RINGS if ring.variant == "rc")


# 10 mm on met2 has no ring, but the gradient study covers both layers at both lengths
GRADIENT_CHAINS = ring_chains() + (Chain("c_buf8_m2_10mm", "sky130_fd_sc_hd__buf_8", "met2", 10.0, 8),)


# DECK
def stage_nodes(chain, netlist):
    """Stage 0 drives the first stage through a wire of its own, so the first stage sees a real slew;
    stages 1 to n are the chain, and a last cell loads the far end of stage n's wire."""
    definition = cell_def(chain.cell)
    ports = subckt_ports(netlist, chain.cell)
    stages = []
    for index in range(chain.stages + 2):
        load = index == chain.stages + 1
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "A": f"a{index}",
                 definition.output: "open" if load else f"y{index}"}
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise ChainError(f"{chain.cell}: ports {missing} of {netlist} have no connection")
        stages.append(dict(name="load" if load else f"s{index}", ports=[nodes[port] for port in ports],
                           output=f"y{index}", next=f"a{index + 1}", wire="" if load else f"seg{index}"))
    return stages


def chain_context(chain, folder, networks, kit, build, process, temp, note, variant="rc"):
    """Writes each segment's wire as a subcircuit of its own and returns the deck context; networks[0] is
    stage 0's wire and networks[i] that of stage i."""
    if len(networks) != chain.stages + 1:
        raise ChainError(f"{chain.name}: {len(networks)} wire networks for {chain.stages} stages and the driver")
    netlist = Path(netlist_for(chain.cell, variant, kit, build)).resolve()
    folder = Path(folder)
    wires = [write_spice(folder / "wires" / f"seg{index}.sp", network, f"seg{index}").resolve()
             for index, network in enumerate(networks)]
    return dict(chain=chain.name, variant=variant, process=process, temp=temp, note=note,
                model_lib=str(kit.model_lib), includes=[str(netlist)] + [str(path) for path in wires],
                cell=chain.cell, stages=stage_nodes(chain, netlist))


def measure_context(chain, vdd):
    """The edge at the first stage's input, and the same edge at the far end of the last wire."""
    first, second = ("fall", "rise") if chain.inverting else ("rise", "fall")
    flipped = chain.inverting and chain.stages % 2 == 1
    return dict(vdd=vdd, mid=0.5 * vdd, start="a1", end=f"a{chain.stages + 1}", first=first, second=second,
                end_first=second if flipped else first, end_second=first if flipped else second)


def open_chain_session(context, folder, cache, kit):
    deck = spice.render("chain.sp.j2", context, [])
    return spice.Session(deck, folder, cache, kit.model_lib, includes=spice.includes_outside_kit(context),
                         saved=["v(a1)", f"v(a{len(context['stages']) - 1})"],
                         label=f"{context['chain']} {context['process']} {context['temp']:g} C",
                         points_cap=CHAIN_POINTS_CAP)


def _point(tag, half, ramp):
    tstart = half / 20
    return Point(tag, dict(tstart=tstart, ramp=ramp, half=half), tstart + 2 * half, half / STEPS,
                 ("delayrise", "delayfall", "npts"))


def chain_delay(session, chain, vdd, tag, guess=None):
    """Rising and falling delay of the chain at one supply: half-windows grow by four from the guess until
    both edges are measured, then one run sized by the slower delay gives the figures."""
    context = measure_context(chain, vdd)
    where = f"{chain.name} at {vdd:.3f} V"
    half = guess or FIRST_HALF
    for k in range(WINDOWS):
        point = _point(f"{tag}_w{k}", half, half / 100)
        session.run("chain.cmd.j2", context, [point], where)
        if not point.error:
            break
        half *= 4
    else:
        raise PointFailed(f"{session.label} {where}: no edge through the chain within a half-window of {half / 4:.3g} s")
    slower = max(abs(point.values["delayrise"]), abs(point.values["delayfall"]))
    ramp = slower / (10 * chain.stages)
    final = _point(f"{tag}_m", ramp + FINAL_MARGIN * slower, ramp)
    (final,), _ = session.run_with_retry("chain.cmd.j2", context, [final], where)
    return dict(rise=final.values["delayrise"], fall=final.values["delayfall"],
                mean=0.5 * (final.values["delayrise"] + final.values["delayfall"]), half=final.params["half"])


# STEPPED GRADIENT STUDY
GRADIENT_BASE = 70.0       # repeaters and the driving stage's wire, C
GRADIENT_STEP = 10.0       # C per repeater and wire pair
GRADIENT_SUPPLY = ("tt", 1.80)
DEVICE_NOTE = "devices at the base temperature: the kit's device subcircuits take no instance temperature"


@dataclass(frozen=True)
class Configuration:
    name: str
    devices: float           # C, the deck's .temp
    wires: tuple             # C, stage 0's wire first

    @property
    def hottest(self):
        return max((self.devices,) + self.wires)


def gradient_configurations(chain, base=GRADIENT_BASE, step=GRADIENT_STEP):
    """The stepped gradient (stage i's wire at base + i step, devices at base), the uniform base and the
    uniform mean of the segment temperatures (devices and every wire at that temperature)."""
    segments = thermal.segment_temperatures(base, step, chain.stages)
    mean = sum(segments) / len(segments)
    return (Configuration("gradient", base, (base,) + tuple(segments)),
            Configuration("uniform_base", base, (base,) * (chain.stages + 1)),
            Configuration("uniform_mean", mean, (mean,) * (chain.stages + 1)))


def configuration_networks(network, configuration, coefficients):
    """Stage 0's wire at its own temperature, then each segment's wire scaled by the gradient."""
    driver = thermal.scale(network, configuration.wires[0], coefficients)
    segments = thermal.gradient([network] * (len(configuration.wires) - 1), list(configuration.wires[1:]),
                                coefficients)
    return [driver] + segments


def gradient_run(chain, configuration, build, folder, cache, kit, coefficients):
    process, vdd = GRADIENT_SUPPLY
    network = load_network(build, chain.wire)
    networks = configuration_networks(network, configuration, coefficients)
    note = f"{configuration.name}, wires at " + " ".join(f"{temp:g}" for temp in configuration.wires) + " C"
    context = chain_context(chain, folder, networks, kit, build, process, configuration.devices, note)
    with open_chain_session(context, Path(folder) / "session", cache, kit) as session:
        found = chain_delay(session, chain, vdd, "d")
    return dict(chain=chain.name, cell=short_name(chain.cell), layer=chain.layer, stage_mm=chain.stage_mm,
                stages=chain.stages, configuration=configuration.name, process=process, vdd=vdd,
                devices_c=configuration.devices, wires_c=" ".join(f"{temp:g}" for temp in configuration.wires),
                extrapolated=corners.is_extrapolated(configuration.hottest),
                delay_rise_ns=found["rise"] * 1e9, delay_fall_ns=found["fall"] * 1e9,
                delay_mean_ns=found["mean"] * 1e9)


def gradient_study(build="build", chain_list=GRADIENT_CHAINS, jobs=None, kit=None):
    kit = kit or Kit.open()
    coefficients = thermal.kit_coefficients(kit)
    folder = Path(build) / "thermal"
    cache = spice.Cache(Path(build) / "cache")
    work = [(chain, configuration) for chain in chain_list for configuration in gradient_configurations(chain)]
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        rows = list(pool.map(lambda item: gradient_run(item[0], item[1], build,
                                                       (folder / item[0].name / item[1].name).resolve(),
                                                       cache, kit, coefficients), work))
    path = folder / "gradient.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return rows, path


def gradient_table(rows):
    """One line per chain: the delay under the gradient beside the uniform base and uniform mean."""
    by_chain = {}
    for row in rows:
        by_chain.setdefault(row["chain"], {})[row["configuration"]] = row
    lines = ["| Chain | Layer | Stage (mm) | Stages | Gradient (ns) | Uniform base (ns) | Uniform mean (ns) | "
             "Gradient over base | Gradient over mean |", "|---|---|---|---|---|---|---|---|---|"]
    for name, found in by_chain.items():
        gradient, base, mean = (found[key]["delay_mean_ns"] for key in ("gradient", "uniform_base", "uniform_mean"))
        first = found["gradient"]
        lines.append(f"| {name} | {first['layer']} | {first['stage_mm']:g} | {first['stages']} | {gradient:.4f} | "
                     f"{base:.4f} | {mean:.4f} | {gradient / base - 1:+.2%} | {gradient / mean - 1:+.2%} |")
    return "\n".join(lines) + "\n"
