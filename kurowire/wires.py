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
