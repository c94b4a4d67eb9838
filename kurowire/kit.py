import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
HEADER_CORNER = "tt_025C_1v80"
# the release characterises on the combined set; the other serves the study of the kit's own tables only
MODEL_SETS = {"combined": ("libs.tech", "combined", "sky130.lib.spice"),
              "ngspice": ("libs.tech", "ngspice", "sky130.lib.spice")}
models = "combined"           # the set that Kit.open gives, chosen once by the command line


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    return Path(root)


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str = KIT
    models: str = "combined"

    @classmethod
    def open(cls, name=None, root=None, model_set=None):
        name = name or os.environ.get("PDK", KIT)
        if name != KIT:
            raise KitError(f"kit {name!r} is not supported; kurowire characterises {KIT} only")
        model_set = model_set or models
        if model_set not in MODEL_SETS:
            raise KitError(f"model set {model_set!r} is not one of {', '.join(MODEL_SETS)}")
        root = Path(root) if root else pdk_root()
        kit = cls(root=root, name=name, models=model_set)
        for path in (kit.model_lib, kit.cell_spice, kit.shipped_liberty(HEADER_CORNER), kit.cell_lef):
            if not path.is_file():
                raise KitError(f"{path} is missing from the kit")
        return kit

    @property
    def base(self):
        return self.root / self.name

    @property
    def model_lib(self):
        return self.base.joinpath(*MODEL_SETS[self.models])

    @property
    def cell_spice(self):
        return self.base / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    @property
    def cell_lef(self):
        return self.base / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    def tech_lef(self, which="nom"):
        return self.base / "libs.ref" / LIBRARY / "techlef" / f"{LIBRARY}__{which}.tlef"

    def shipped_liberty(self, corner_name):
        return self.base / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner_name}.lib"


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") or cell.startswith("kurowire__") else f"{LIBRARY}__{cell}"


def short_name(cell):
    return cell.split("__", 1)[1] if "__" in cell else cell


# SUBCIRCUIT PORTS
def subckt_ports(netlist, cell):
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
    with open(netlist) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and match.group(1) == cell:
                return [port for port in match.group(2).split() if "=" not in port]
    raise KitError(f"no .subckt {cell} in {netlist}")


# LEF BLOCKS
def lef_block(path, keyword, name):
    """The lines of the first LEF block KEYWORD NAME ... END NAME, each with its words."""
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [keyword, name]:
                inside = True
            elif inside and words[:2] == ["END", name]:
                return
            elif inside and words:
                yield line, words


def cell_area(lef_path, cell):
    for line, words in lef_block(lef_path, "MACRO", cell):
        if words[0] == "SIZE":
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]) * float(words[3].rstrip(";"))
            except ValueError:
                raise KitError(f"unparsed SIZE line for {cell} in {lef_path}: {line.strip()}") from None
    raise KitError(f"no SIZE for MACRO {cell} in {lef_path}")


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# TECH LEF
def lef_layer(path, layer):
    """RPERSQ, CPERSQDIST and EDGECAPACITANCE of one routing layer, in ohm/sq, pF/um2 and pF/um."""
    wanted = {"RESISTANCE": None, "CAPACITANCE": None, "EDGECAPACITANCE": None, "WIDTH": None}
    for line, words in lef_block(path, "LAYER", layer):
        try:
            if words[0] == "RESISTANCE" and words[1] == "RPERSQ":
                wanted["RESISTANCE"] = float(words[2])
            elif words[0] == "CAPACITANCE" and words[1] == "CPERSQDIST":
                wanted["CAPACITANCE"] = float(words[2])
            elif words[0] == "EDGECAPACITANCE":
                wanted["EDGECAPACITANCE"] = float(words[1])
            elif words[0] == "WIDTH" and wanted["WIDTH"] is None and len(words) >= 2 and words[1] != "0":
                wanted["WIDTH"] = float(words[1])
        except (IndexError, ValueError):
            raise KitError(f"{path}: unparsed line in LAYER {layer}: {line.strip()}") from None
    missing = [name for name, value in wanted.items() if value is None]
    if missing:
        raise KitError(f"{path}: LAYER {layer} has no {', '.join(missing)}")
    return wanted


def wire_rc_per_um(path, layer, width):
    values = lef_layer(path, layer)
    resistance = values["RESISTANCE"] / width
    capacitance = (values["CAPACITANCE"] * width + 2 * values["EDGECAPACITANCE"]) * 1e-12
    return resistance, capacitance
