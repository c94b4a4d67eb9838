import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy

from . import spice

SIGMA = 0.05 / 3             # one sigma of each supply and each |V_T|, as a share of its nominal value
THRESHOLD_CURRENT = 100e-9   # |I_D| at |V_T|, per unit W/L
THRESHOLD_DRAIN = 0.05       # |V_DS| of the threshold sweep
THRESHOLD_SPAN = 1.8         # the pfet's rail, and the end of the gate sweep for both types
THRESHOLD_STEP = 0.005
BENCH_WIDTH = 1
BENCH_LENGTH = 0.15
BENCH_DRIVER = "d"           # the one-device bench's device is m.xd.xm.m<model>
BENCH_DEVICE = "xm"

_MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
_WORD = re.compile(r"^\w+$")
_INSTANCE = re.compile(r"^m\.x(\w+)\.(\w+)\.m(\w+)$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LOADED = re.compile(rf"^\s*@(\S+)\[delvto\]\s*=\s*({_NUMBER})\s*$", re.IGNORECASE)
_LOADED_START = re.compile(r"^\s*@(\S+?)\[delvto\]", re.IGNORECASE)
_NO_NAME = re.compile(r"Error:\s*no such device or model name\s+(\S+)", re.IGNORECASE)
_ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class VariationError(RuntimeError):
    pass


class Device(NamedTuple):
    name: str
    model: str
    width: float
    length: float


def _lines(text):
    return text.splitlines() if isinstance(text, str) else [str(line) for line in text]


# DEVICES
def _subckt_lines(netlist, cell):
    """The lines of the cell's subcircuit, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise VariationError(f"netlist {path} of {cell} is missing")
    joined = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    inside, found = False, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if not inside and keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and keyword == ".ends":
            return found
        elif inside:
            found.append(line)
    if inside:
        raise VariationError(f"{path}: .subckt {cell} has no .ends")
    raise VariationError(f"{path}: no .subckt {cell}")


def _size(words, key, name, where):
    for word in words:
        if word.lower().startswith(key + "="):
            try:
                return float(word.split("=", 1)[1])
            except ValueError:
                raise VariationError(f"{where}: device {name} has an unreadable {key} ({word})") from None
    raise VariationError(f"{where}: device {name} has no {key}")


def devices(netlist, cell):
    """Every MOS device of the cell in netlist order, MOS capacitors and preset devices included."""
    where = f"{netlist} ({cell})"
    found = []
    for line in _subckt_lines(netlist, cell):
        words = line.split()
        kind = words[0][0].lower()
        if kind not in "xm":
            continue
        name = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        if not _MOS_MODEL.match(model):
            raise VariationError(f"{where}: device {name} has no MOS model"
                                 + (f" ({positional[-1]!r} in its place)" if positional else ""))
        if len(positional) != 5:
            raise VariationError(f"{where}: device {name} has {len(positional) - 1} nodes, not 4")
        found.append(Device(name, model, _size(words, "w", name, where), _size(words, "l", name, where)))
    if not found:
        raise VariationError(f"{where}: no MOS device")
    return found


def instance(driver, device, model):
    for what, value in (("driver", driver), ("device", device), ("model", model)):
        if not _WORD.match(str(value)):
            raise VariationError(f"{what} {value!r} is not a single word")
    return f"m.x{driver}.{device}.m{model}".lower()


def polarity(model):
    """+1 for an nfet model and -1 for a pfet model."""
    match = _MOS_MODEL.match(str(model))
    if not match:
        raise VariationError(f"{model!r} is not a sky130 nfet or pfet model")
    return 1 if match.group(1) == "n" else -1


# THRESHOLDS
def device_deck(model, kit, data=""):
    """One device of the model at the threshold bench's size and bias. With a data file the deck sweeps the
    gate source and writes |I_D| against |V_GS| into it."""
    nfet = polarity(model) > 0
    rail = 0.0 if nfet else THRESHOLD_SPAN
    return spice.render("variation_device.sp.j2",
                        dict(model=model, model_lib=str(kit.model_lib), nfet=nfet, rail=rail,
                             drain=rail + THRESHOLD_DRAIN if nfet else rail - THRESHOLD_DRAIN,
                             width=BENCH_WIDTH, length=BENCH_LENGTH, driver=BENCH_DRIVER, device=BENCH_DEVICE,
                             data=data, span=THRESHOLD_SPAN, step=THRESHOLD_STEP), [])


def log_crossing(gates, currents, target):
    """The gate voltage of the first rising crossing of target, with log current linear between points."""
    if len(gates) != len(currents) or len(gates) < 2:
        raise VariationError(f"{len(gates)} gate voltages and {len(currents)} currents; a crossing needs two "
                             f"points or more of each")
    if currents[0] >= target:
        raise VariationError(f"the current is {currents[0]:.4g} A at {gates[0]:.4g} V, already at or over "
                             f"{target:.4g} A")
    for k in range(len(gates) - 1):
        low, high = currents[k], currents[k + 1]
        if low < target <= high:
            if low <= 0:
                raise VariationError(f"the current is {low:.4g} A at {gates[k]:.4g} V, so its log is undefined")
            share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return gates[k] + share * (gates[k + 1] - gates[k])
    raise VariationError(f"the current does not reach {target:.4g} A up to {gates[-1]:.4g} V")


def read_sweep(path):
    if not path.is_file():
        raise VariationError(f"{path} is missing, so ngspice wrote no sweep")
    gates, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            gate, current = float(words[0]), float(words[1])
        except ValueError:
            raise VariationError(f"{path}, line {number}: unparsed line {line.strip()!r}") from None
        gates.append(gate)
        currents.append(current)
    expected = round(THRESHOLD_SPAN / THRESHOLD_STEP) + 1
    if len(gates) != expected:
        raise VariationError(f"{path}: {len(gates)} sweep points, not {expected}")
    return gates, currents


def threshold(model, kit, folder):
    """|V_T| of the model at tt and 25 C: |V_GS| at which |I_D| = THRESHOLD_CURRENT x W/L with |V_DS| at
    THRESHOLD_DRAIN."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{model}.sp"
    data = folder / f"{model}.txt"
    data.unlink(missing_ok=True)
    deck_path.write_text(device_deck(model, kit, data.name))
    code, text = spice.run_ngspice(deck_path, folder / f"{model}.log")
    errors = spice.fatal_lines(text) + [line for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise VariationError(f"threshold of {model}: ngspice printed {errors[0].strip()!r}; see {folder / model}.log")
    if code != 0:
        raise VariationError(f"threshold of {model}: ngspice exited {code}; see {folder / model}.log")
    gates, currents = read_sweep(data)
    target = THRESHOLD_CURRENT * BENCH_WIDTH / BENCH_LENGTH
    try:
        return log_crossing(gates, currents, target)
    except VariationError as error:
        raise VariationError(f"threshold of {model}: {error}") from None


# DRAWS
def draws(drivers, device_lists, base_seed, sample):
    """Standard normal z of one sample: drivers by name, each with its supply z first and then one z per device
    in netlist order. Each sample has a generator of its own, seeded with base_seed + sample, so a sample draws
    the same values alone or in any slice of a run."""
    for what, value in (("base seed", base_seed), ("sample", sample)):
        if not isinstance(value, (int, numpy.integer)) or isinstance(value, bool) or value < 0:
            raise VariationError(f"the {what} must be a whole number of at least 0, not {value!r}")
    if len(set(drivers)) != len(drivers):
        raise VariationError(f"a driver is named twice among {', '.join(sorted(drivers))}")
    generator = numpy.random.Generator(numpy.random.PCG64(int(base_seed) + int(sample)))
    found = {}
    for driver in sorted(drivers):
        if driver not in device_lists:
            raise VariationError(f"driver {driver} has no device list")
        names = [device.name for device in device_lists[driver]]
        if "supply" in names or len(set(names)) != len(names):
            raise VariationError(f"driver {driver}: a device is named twice or named supply")
        values = generator.standard_normal(1 + len(names))
        found[driver] = {"supply": float(values[0])}
        found[driver].update(zip(names, (float(value) for value in values[1:])))
    return found


def settings(draws, vdd, loaded, vt):
    """Each driver's supply and each device's delvto for one sample. loaded maps each instance name to its
    loaded delvto, vt each model to its |V_T|."""
    if not vdd > 0:
        raise VariationError(f"the nominal supply must be above 0 V, not {vdd!r}")
    by_device = {}
    for name in loaded:
        match = _INSTANCE.match(name)
        if not match:
            raise VariationError(f"loaded delvto of {name!r}, which is not a driver's device instance")
        driver, device, model = match.groups()
        if (driver, device) in by_device:
            raise VariationError(f"{by_device[driver, device][0]} and {name} are both device {device} of "
                                 f"driver {driver}")
        by_device[driver, device] = (name, model)

    supplies, shifted = {}, {}
    for driver, values in draws.items():
        if "supply" not in values:
            raise VariationError(f"driver {driver} has no supply z")
        supplies[driver] = vdd * (1 + SIGMA * values["supply"])
        for device, z in values.items():
            if device == "supply":
                continue
            if (driver, device) not in by_device:
                raise VariationError(f"device {device} of driver {driver} has no loaded delvto")
            name, model = by_device.pop((driver, device))
            if model not in vt:
                raise VariationError(f"no |V_T| for model {model} of {name}")
            # ngspice adds delvto to the signed vth0, so a positive value raises an nfet's |V_T| and lowers a
            # pfet's. The shift takes the model's sign so that z > 0 raises |V_T| for both.
            shifted[name] = loaded[name] + polarity(model) * SIGMA * abs(vt[model]) * z
    if by_device:
        names = sorted(name for name, _ in by_device.values())
        raise VariationError(f"loaded delvto without a draw: {', '.join(names)}")
    return dict(supply=supplies, delvto=shifted)


# SESSION COMMANDS
def read_loaded_commands(names):
    if not names:
        raise VariationError("no instance to read delvto from")
    for name in names:
        if not _INSTANCE.match(name):
            raise VariationError(f"{name!r} is not a driver's device instance")
    # print keeps six digits unless numdgt is raised, which is too few for a sample at z = 0 to repeat the
    # nominal run to 1e-6. The default of six is set back afterwards.
    return ["set numdgt=15"] + [f"print @{name}[delvto]" for name in names] + ["set numdgt=6"]


def parse_loaded(text, names):
    """The loaded delvto of each name from the output of read_loaded_commands."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in _lines(text):
        missing = _NO_NAME.search(line)
        if missing and missing.group(1).lower() in wanted:
            raise VariationError(f"no delvto read for {wanted[missing.group(1).lower()]}: {line.strip()}")
        start = _LOADED_START.match(line)
        if not start or start.group(1).lower() not in wanted:
            continue
        name = wanted[start.group(1).lower()]
        match = _LOADED.match(line)
        if not match:
            raise VariationError(f"garbled delvto of {name}: {line.strip()!r}")
        value = float(match.group(2))
        if name in found and found[name] != value:
            raise VariationError(f"delvto of {name} read twice, {found[name]!r} and {value!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise VariationError(f"no delvto read for {', '.join(missing)}")
    return {name: found[name] for name in names}


def _number(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise VariationError(f"{what} is {value!r}")
    return repr(value)


def alter_commands(settings):
    lines = [f"alter @v{driver}[dc]={_number(volts, f'supply of {driver}')}"
             for driver, volts in sorted(settings["supply"].items())]
    lines += [f"alter @{name}[delvto]={_number(volts, f'delvto of {name}')}"
              for name, volts in settings["delvto"].items()]
    return lines


def check_alters(text):
    """ngspice goes on after an alter of a name it does not know, so every error line of the output fails."""
    for line in _lines(text):
        missing = _NO_NAME.search(line)
        if missing:
            raise VariationError(f"alter of {missing.group(1)}: no such device or model in the session")
        if _ERROR.search(line):
            raise VariationError(f"alter failed: {line.strip()}")
