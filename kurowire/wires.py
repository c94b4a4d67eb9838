import csv
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import extract, layout, spice
from .cells import cell_def
from .kit import Kit, wire_rc_per_um
from .layout import LAYER_WIDTH, read_wire_cells
from .rcnet import Network
from .spef import write_spice
from .spice import Point

FINDING_PCT = 2.0            # a difference above this share of the nominal value is a finding
CARDS = {"met2": "sky130_fd_pr__res_generic_m2", "met4": "sky130_fd_pr__res_generic_m4"}
LEFS = ("nom", "min", "max")
CARD_LENGTH_UM = 1000.0


class WireError(RuntimeError):
    pass


# ONE WIRE CELL
def build_wire(kit, wire, folder, contacts):
    started = time.time()
    context = layout.geometry(kit, wire)
    layout.run_magic(kit, layout.render(context), folder)
    net = extract.build_net(wire.name, wire.layer, Path(folder) / f"{wire.name}.res.ext",
                            Path(folder) / f"{wire.name}.ext", "run_0", f"drv/{cell_def(wire.repeater).output}",
                            "rcv/A", contacts, context["drv_pin"], context["rcv_pin"])
    write_spice(Path(folder) / f"{wire.name}.rc.sp", Network.from_wire(net), wire.name)
    extract.write_json(net, Path(folder) / f"{wire.name}.rc.json")
    run_um = wire.length_um + abs(context["drv_pin"][1] - context["rcv_pin"][1])
    return dict(name=wire.name, layer=wire.layer, length_mm=wire.length_mm, use=wire.use, repeater=wire.repeater,
                run_um=run_um, run_ohms=net.total_ohms([wire.layer]), path_ohms=net.total_ohms(),
                farads=net.total_farads, segments=sum(1 for e in net.elements if e.layer == wire.layer),
                seconds=time.time() - started)


# SOURCES
def lef_values(kit, layer):
    values = {}
    for which in LEFS:
        path = kit.tech_lef(which)
        if not path.is_file():
            raise WireError(f"tech LEF {path} is missing")
        resistance, capacitance = wire_rc_per_um(path, layer, LAYER_WIDTH[layer])
        values[f"lef_{which}"] = dict(r_ohm_per_um=resistance, c_ff_per_um=capacitance * 1e15)
    return values


NGSPICE_TNOM = 27.0


def card_value(kit, layer, folder, cache):
    """r of the kit's resistor card, sheet resistance and width bias, from an ngspice operating point.

    ngspice takes the card's coefficients from its own TNOM of 27 C and ignores the card's tref of
    30 C, so the card is read at 27 C, where no coefficient applies."""
    card = CARDS[layer]
    context = dict(model_lib=str(kit.model_lib), card=card, temp=NGSPICE_TNOM, width=LAYER_WIDTH[layer],
                   length=CARD_LENGTH_UM)
    point = Point("card", {}, 0, 0, ("ohms",))
    points, _ = spice.simulate("res_card.sp.j2", context, [point], Path(folder) / f"card_{layer}", cache, name="card")
    if points[0].error:
        raise WireError(f"resistor card {card}: {points[0].error}")
    return points[0].values["ohms"] / CARD_LENGTH_UM


# FINDINGS
def per_unit_length(row):
    """r over the drawn run, and c of the whole net over the nominal length, so c keeps the stacks."""
    return dict(r_ohm_per_um=row["run_ohms"] / row["run_um"], c_ff_per_um=row["farads"] * 1e15 / (row["length_mm"] * 1e3))


def findings(rows, sources):
    found = []
    for row in rows:
        extracted = per_unit_length(row)
        nominal = sources[row["layer"]]["lef_nom"]
        for source, values in sources[row["layer"]].items():
            for quantity, value in values.items():
                difference = 100.0 * (extracted[quantity] - value) / nominal[quantity]
                if abs(difference) > FINDING_PCT:
                    found.append(dict(layer=row["layer"], length_mm=row["length_mm"], quantity=quantity,
                                      extracted=f"{extracted[quantity]:.6g}", source=source, source_value=f"{value:.6g}",
                                      difference_pct=f"{difference:+.2f}"))
    return found


def write_csv(path, rows, fields):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


FINDING_FIELDS = ("layer", "length_mm", "quantity", "extracted", "source", "source_value", "difference_pct")
TABLE_FIELDS = ("name", "layer", "length_mm", "use", "repeater", "segments", "run_ohms", "path_ohms", "farads",
                "r_ohm_per_um", "c_ff_per_um", "seconds")


def run(build="build", names=None, jobs=None, kit=None):
    kit = kit or Kit.open()
    wires = read_wire_cells()
    if names:
        unknown = set(names) - {wire.name for wire in wires}
        if unknown:
            raise WireError(f"no wire cell named {', '.join(sorted(unknown))} in the wire-cell table")
        wires = [wire for wire in wires if wire.name in names]
    folder = Path(build) / "wires"
    contacts = extract.tech_contacts(kit.base / "libs.tech" / "magic" / f"{kit.name}.tech")
    layers = sorted({wire.layer for wire in wires})
    cache = spice.Cache(Path(build) / "cache")
    sources = {layer: dict(lef_values(kit, layer), card=dict(r_ohm_per_um=card_value(kit, layer, folder, cache)))
               for layer in layers}
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        rows = list(pool.map(lambda wire: build_wire(kit, wire, (folder / wire.name).resolve(), contacts), wires))
    for row in rows:
        row.update(per_unit_length(row))
    found = findings(rows, sources)
    write_csv(folder / "wire_table.csv", [{k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()
                                           if k in TABLE_FIELDS} for row in rows], TABLE_FIELDS)
    write_csv(folder / "wire_findings.csv", found, FINDING_FIELDS)
    (folder / "sources.json").write_text(json.dumps(sources, indent=1) + "\n")
    return rows, found, sources


# RINGS
COUPLING_LIMIT = 0.01        # a wire's coupling to the ring's other wires over its capacitance
COUPLING = "coupling"        # folder of the second extraction, with the wide halo


def read_ext_caps(path):
    """Ground capacitance of each net and the coupling capacitance of each pair of nets of a top cell's .ext,
    in F. A merge line joins two node names into one net, which takes the name of a wire's port label where
    it holds one. The capacitance on a merge line corrects what the cells' own .ext files count, which this
    reading leaves out, so it is not added."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing; the coupling extraction wrote nothing")
    cscale, ground, pairs, merges = None, {}, [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[:1] == ["scale"]:
                cscale = float(words[2])
            elif words[:1] in (["node"], ["cap"], ["merge"]):
                if cscale is None:
                    raise ValueError("no scale line before it")
                names = extract._QUOTED.findall(line)
                tail = line.rsplit('"', 1)[1].split()
                if words[0] == "node":
                    ground[names[0]] = ground.get(names[0], 0.0) + float(tail[1]) * cscale * 1e-18
                elif words[0] == "cap":
                    pairs.append((names[0], names[1], float(tail[0]) * cscale * 1e-18))
                else:
                    merges.append((names[0], names[1]))
        except (IndexError, ValueError) as error:
            raise WireError(f"{path}:{number}: unparsed line {line.strip()!r} ({error})") from None
    if cscale is None or not ground:
        raise WireError(f"{path}: no scale line or no node")

    union = extract._Union()
    labels = {name for name in ground if name.endswith("_0")}
    for first, second in merges:
        union.join(first, second, labels)
    for first, second, _ in pairs:
        union.find(first), union.find(second)
    nets = {}
    for name, farads in ground.items():
        nets[union.find(name)] = nets.get(union.find(name), 0.0) + farads
    coupling = {}
    for first, second, farads in pairs:
        pair = tuple(sorted((union.find(first), union.find(second))))
        if pair[0] != pair[1]:
            coupling[pair] = coupling.get(pair, 0.0) + farads
    return nets, coupling


def coupling_shares(ground, coupling, wires):
    """Each wire's coupling to the ring's other wires over its whole capacitance (ground and every coupling),
    with the neighbour it couples to most."""
    rows = []
    for wire in wires:
        node = f"{wire}_0"
        if node not in ground:
            raise WireError(f"the coupling extraction has no node {node}")
        mine = {pair: value for pair, value in coupling.items() if node in pair}
        neighbours = {}
        for pair, value in mine.items():
            other = pair[0] if pair[1] == node else pair[1]
            owner = other.rsplit("_", 1)[0]
            if owner in wires and owner != wire:
                neighbours[owner] = neighbours.get(owner, 0.0) + value
        total = ground[node] + sum(mine.values())
        coupled = sum(neighbours.values())
        nearest = max(neighbours, key=neighbours.get) if neighbours else ""
        rows.append(dict(wire=wire, farads=total, coupled_farads=coupled, share=coupled / total, nearest=nearest,
                         nearest_farads=neighbours.get(nearest, 0.0)))
    return rows


def build_ring(kit, ring, folder, contacts):
    """Draws one ring, keeps each stage wire's RC as a wire cell's, and extracts it again with a wide halo."""
    started = time.time()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    context = layout.ring_geometry(kit, ring)
    layout.run_magic(kit, layout.render_ring(context), folder)
    nets = []
    for wire in context["nets"][1:]:
        name = f"{ring.name}_{wire.name}"
        net = extract.build_net(name, ring.layer, folder / f"{ring.name}.res.ext", folder / f"{ring.name}.ext",
                                f"{wire.name}_0", wire.driver, wire.receiver, contacts, wire.points[0], wire.points[-1])
        write_spice(folder / f"{name}.rc.sp", Network.from_wire(net), name)
        extract.write_json(net, folder / f"{name}.rc.json")
        nets.append(dict(wire=wire.name, driver=wire.driver, receiver=wire.receiver, length_um=wire.length_um,
                         run_ohms=net.total_ohms([ring.layer]), path_ohms=net.total_ohms(), farads=net.total_farads,
                         segments=sum(1 for e in net.elements if e.layer == ring.layer)))
    strap = extract.read_net_capacitance(folder / f"{ring.name}.ext", "s0_0")

    (folder / COUPLING).mkdir(exist_ok=True)
    layout.run_magic(kit, layout.render_coupling(context, COUPLING), folder, "coupling.log")
    ground, coupling = read_ext_caps(folder / COUPLING / f"{ring.name}.ext")
    shares = coupling_shares(ground, coupling, [wire.name for wire in context["nets"]])
    record = dict(ring=ring.name, chain=ring.chain, layer=ring.layer, stage_mm=ring.stage_mm, stages=ring.stages,
                  variant=ring.variant, halo_um=context["halo"], strap=dict(driver="nand/Y", receiver="c1/A",
                                                                            farads=strap),
                  nets=nets, coupling=shares, seconds=round(time.time() - started, 2))
    (folder / "ring.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


RING_FIELDS = ("ring", "wire", "farads", "coupled_farads", "share", "nearest", "nearest_farads")


def run_rings(build="build", names=None, jobs=None, kit=None):
    """Draws and extracts the rings by name (default every ring); the coupling rows of all in one table."""
    from .progress import Progress
    from .structures import RINGS

    kit = kit or Kit.open()
    known = {ring.name: ring for ring in RINGS}
    unknown = sorted(set(names or ()) - set(known))
    if unknown:
        raise WireError(f"no ring named {', '.join(unknown)}; rings: {', '.join(known)}")
    chosen = [known[name] for name in names] if names else list(RINGS)
    folder = Path(build) / "wires"
    contacts = extract.tech_contacts(kit.base / "libs.tech" / "magic" / f"{kit.name}.tech")
    progress = Progress("ring layouts", len(chosen), "rings")
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        records = list(pool.map(progress.each(lambda ring: build_ring(kit, ring, (folder / ring.name).resolve(), contacts),
                                              lambda ring: ring.name), chosen))
    rows = [dict(ring=record["ring"], **row) for record in records for row in record["coupling"]]
    write_csv(folder / "ring_coupling.csv", [{k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()}
                                             for row in rows], RING_FIELDS)
    return records


def load_ring(build, name):
    """The record and the stage wires' networks of a drawn ring."""
    folder = Path(build) / "wires" / name
    path = folder / "ring.json"
    if not path.is_file():
        raise WireError(f"{path} is missing; run kurowire wires --rings {name} first")
    record = json.loads(path.read_text())
    networks = []
    for net in record["nets"]:
        data = json.loads((folder / f"{name}_{net['wire']}.rc.json").read_text())
        networks.append(Network.from_wire(extract.WireNet.from_json(data)))
    return record, networks


def coupling_table(records):
    """Each ring's worst stage wire, with its nearest neighbour, and the strap beside it."""
    lines = ["| Ring | Halo (um) | Worst wire | Coupling | Nearest | Strap's coupling (fF) |", "|---|---|---|---|---|---|"]
    for record in records:
        worst = max(record["coupling"][1:], key=lambda row: row["share"])
        strap = record["coupling"][0]
        lines.append(f"| {record['ring']} | {record['halo_um']:g} | {worst['wire']} | {worst['share']:.3%} | "
                     f"{worst['nearest']} | {strap['coupled_farads'] * 1e15:.4f} to {strap['nearest']} |")
    return "\n".join(lines) + "\n"
