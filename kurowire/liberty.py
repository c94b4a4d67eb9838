import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class LibertyError(RuntimeError):
    pass


# SHIPPED HEADER
HEADER_STRINGS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_SCALE = {
    "time_unit": {"1ns": 1e-9, "1ps": 1e-12},
    "voltage_unit": {"1V": 1.0, "1mV": 1e-3},
    "current_unit": {"1mA": 1e-3, "1uA": 1e-6, "1A": 1.0},
    "leakage_power_unit": {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3},
    "pulling_resistance_unit": {"1kohm": 1e3, "1ohm": 1.0},
    "capacitive_load_unit": {"pf": 1e-12, "ff": 1e-15},
}


@dataclass(frozen=True)
class Header:
    source: str
    strings: dict
    numbers: dict
    capacitive_load_unit: tuple

    def threshold(self, name):
        return self.numbers[name] / 100.0

    def scale(self, unit):
        if unit == "capacitive_load_unit":
            size, name = self.capacitive_load_unit
            return size * UNIT_SCALE[unit][name]
        return UNIT_SCALE[unit][self.strings[unit]]


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"shipped Liberty {path} is missing")
    text = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            text.append(line)
    header = "".join(text)
    if not re.match(r"\s*library\s*\(", header):
        raise LibertyError(f"{path} does not begin with a library group")

    strings = {}
    for name in HEADER_STRINGS:
        match = re.search(rf"^\s*{name}\s*:\s*\"([^\"]+)\"\s*;", header, re.MULTILINE)
        if not match:
            raise LibertyError(f"{path}: header has no {name}")
        if match.group(1) not in UNIT_SCALE[name]:
            raise LibertyError(f"{path}: {name} {match.group(1)!r} is not a unit kurowire knows")
        strings[name] = match.group(1)

    numbers = {}
    for name in HEADER_NUMBERS:
        match = re.search(rf"^\s*{name}\s*:\s*([^;\s]+)\s*;", header, re.MULTILINE)
        if not match:
            raise LibertyError(f"{path}: header has no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise LibertyError(f"{path}: {name} has the unparsed value {match.group(1)!r}") from None
        if name.endswith("derate_from_library"):
            if not 0.0 < value <= 1.0:
                raise LibertyError(f"{path}: {name} {value} lies outside (0, 1]")
        elif not 0.0 < value < 100.0:
            raise LibertyError(f"{path}: {name} {value} lies outside (0, 100)")
        numbers[name] = value

    match = re.search(r"^\s*capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*\"?(\w+)\"?\s*\)\s*;", header, re.MULTILINE)
    if not match:
        raise LibertyError(f"{path}: header has no capacitive_load_unit")
    try:
        size = float(match.group(1))
    except ValueError:
        raise LibertyError(f"{path}: capacitive_load_unit has the unparsed size {match.group(1)!r}") from None
    if match.group(2) not in UNIT_SCALE["capacitive_load_unit"]:
        raise LibertyError(f"{path}: capacitive_load_unit {match.group(2)!r} is not a unit kurowire knows")
    if numbers["slew_lower_threshold_pct_rise"] >= numbers["slew_upper_threshold_pct_rise"] or \
            numbers["slew_lower_threshold_pct_fall"] >= numbers["slew_upper_threshold_pct_fall"]:
        raise LibertyError(f"{path}: slew lower threshold is not below the upper one")
    return Header(str(path), strings, numbers, (size, match.group(2)))


# TABLES
@dataclass
class Table:
    index_1: np.ndarray  # input transition, s
    index_2: np.ndarray  # output load, F
    values: np.ndarray   # [slew, load]

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise LibertyError(f"table values {self.values.shape} do not match indices "
                               f"{len(self.index_1)} x {len(self.index_2)}")
        for index in (self.index_1, self.index_2):
            if len(index) < 2 or np.any(np.diff(index) <= 0):
                raise LibertyError("table index must hold two or more rising values")
        if not np.all(np.isfinite(self.values)):
            raise LibertyError("table holds a value that is not finite")

    def lookup(self, slew, load):
        return bilinear(self.index_1, self.index_2, self.values, slew, load)


def _interval(index, x):
    position = int(np.searchsorted(index, x, side="right")) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Bilinear inside the grid, linear beyond its edges, as OpenSTA extrapolates."""
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


# CELL MODELS
@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    tables: dict                       # cell_rise, rise_transition, cell_fall, fall_transition
    power: dict = field(default_factory=dict)  # rise_power, fall_power; values in J


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float

    @property
    def capacitance(self):
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class CellModel:
    name: str
    area: float
    output: str
    function: str
    inputs: list
    arcs: list
    leakage: list                      # (when, watts)
    max_capacitance: float
    max_transition: float


# WRITER
def _number(value):
    return f"{value:.10g}"


def _row(values):
    return ", ".join(_number(value) for value in values)


def _table_text(name, table, time_scale, cap_scale, value_scale, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("kurowire_table") {{',
             f'{pad}    index_1 ("{_row(table.index_1 / time_scale)}");',
             f'{pad}    index_2 ("{_row(table.index_2 / cap_scale)}");']
    rows = [f'"{_row(row / value_scale)}"' for row in table.values]
    joint = ", \\\n" + pad + "            "
    lines.append(f"{pad}    values ({joint.join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def write_library(path, header, corner, variant, cells, comments=()):
    time_scale = header.scale("time_unit")
    cap_scale = header.scale("capacitive_load_unit")
    power_scale = header.scale("leakage_power_unit")
    energy_scale = cap_scale * header.scale("voltage_unit") ** 2
    size, cap_name = header.capacitive_load_unit
    name = f"kurowire_{variant}__{corner.name}"

    notes = [f"generated by kurowire characterize from ngspice runs on {variant} netlists"]
    if corner.extrapolated:
        notes.append(f"EXTRAPOLATED: {corner.temp:g} C lies outside the models' -40 to 125 C")
    notes.extend(comments)

    out = [f'library ("{name}") {{',
           '    technology ("cmos");',
           '    delay_model : "table_lookup";',
           f'    comment : "{"; ".join(notes)}";']
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        out.append(f'    {key} : "{header.strings[key]}";')
    out.append(f'    capacitive_load_unit ({_number(size)}, "{cap_name}");')
    for key in HEADER_NUMBERS:
        out.append(f"    {key} : {_number(header.numbers[key])};")
    out += [f"    nom_process : 1.0;",
            f"    nom_temperature : {_number(corner.temp)};",
            f"    nom_voltage : {_number(corner.vdd)};",
            f'    operating_conditions ("{corner.name}") {{',
            f"        process : 1.0;",
            f"        temperature : {_number(corner.temp)};",
            f"        voltage : {_number(corner.vdd)};",
            '        tree_type : "balanced_tree";',
            "    }",
            f'    default_operating_conditions : "{corner.name}";',
            f'    voltage_map ("VPWR", {_number(corner.vdd)});',
            '    voltage_map ("VGND", 0.0);',
            f'    voltage_map ("VPB", {_number(corner.vdd)});',
            '    voltage_map ("VNB", 0.0);',
            '    lu_table_template ("kurowire_table") {',
            '        variable_1 : input_net_transition;',
            '        variable_2 : total_output_net_capacitance;',
            '        index_1 ("1, 2");',
            '        index_2 ("1, 2");',
            "    }",
            '    power_lut_template ("kurowire_table") {',
            '        variable_1 : input_transition_time;',
            '        variable_2 : total_output_net_capacitance;',
            '        index_1 ("1, 2");',
            '        index_2 ("1, 2");',
            "    }"]

    for cell in cells:
        out.append(f'    cell ("{cell.name}") {{')
        out.append(f"        area : {_number(cell.area)};")
        leak = [watts for _, watts in cell.leakage]
        out.append(f"        cell_leakage_power : {_number(sum(leak) / len(leak) / power_scale)};")
        for when, watts in cell.leakage:
            out += ["        leakage_power () {",
                    f"            value : {_number(watts / power_scale)};",
                    f'            when : "{when}";',
                    "        }"]
        for pg, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                               ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
            out.append(f'        pg_pin ("{pg}") {{')
            out.append(f'            pg_type : "{kind}";')
            out.append(f'            voltage_name : "{pg}";')
            if bias:
                out.append(f'            related_bias_pin : "{bias}";')
            else:
                out.append('            physical_connection : "device_layer";')
            out.append("        }")
        for pin in cell.inputs:
            out += [f'        pin ("{pin.name}") {{',
                    "            direction : input;",
                    f"            capacitance : {_number(pin.capacitance / cap_scale)};",
                    f"            rise_capacitance : {_number(pin.rise_capacitance / cap_scale)};",
                    f"            fall_capacitance : {_number(pin.fall_capacitance / cap_scale)};",
                    f"            max_transition : {_number(cell.max_transition / time_scale)};",
                    '            related_power_pin : "VPWR";',
                    '            related_ground_pin : "VGND";',
                    "        }"]
        out += [f'        pin ("{cell.output}") {{',
                "            direction : output;",
                f'            function : "{cell.function}";',
                f"            max_capacitance : {_number(cell.max_capacitance / cap_scale)};",
                f"            max_transition : {_number(cell.max_transition / time_scale)};",
                '            related_power_pin : "VPWR";',
                '            related_ground_pin : "VGND";']
        for arc in cell.arcs:
            out += ["            timing () {",
                    f'                related_pin : "{arc.related_pin}";',
                    f"                timing_sense : {arc.timing_sense};",
                    "                timing_type : combinational;"]
            # an edge whose table missed is left out alone
            for table_name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if table_name in arc.tables:
                    out += _table_text(table_name, arc.tables[table_name], time_scale, cap_scale, time_scale, 16)
            out.append("            }")
            if arc.power:
                out += ["            internal_power () {",
                        f'                related_pin : "{arc.related_pin}";']
                for table_name in ("rise_power", "fall_power"):
                    if table_name in arc.power:
                        out += _table_text(table_name, arc.power[table_name], time_scale, cap_scale, energy_scale, 16)
                out.append("            }")
        out += ["        }", "    }"]
    out.append("}")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


# READER
def read_library(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path} does not parse: {error}") from None


def read_table(group, time_scale=1e-9, cap_scale=1e-12, value_scale=1e-9):
    index_1 = np.asarray(group.get_array("index_1"), dtype=float).ravel() * time_scale
    index_2 = np.asarray(group.get_array("index_2"), dtype=float).ravel() * cap_scale
    values = np.asarray(group.get_array("values"), dtype=float) * value_scale
    return Table(index_1, index_2, values)
