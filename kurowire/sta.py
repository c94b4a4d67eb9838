import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "read_check.tcl"

LOAD_MATCH = 0.02             # the driver's load in the path report against the net's total capacitance
SETS_PER_PROCESS = 200
_MARKER = re.compile(r"^kurowire set (\d+) (begin|end)$")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class ReadSet:
    verilog: Path
    top: str
    spef: Path
    annotated_driver: str = "drv/X"
    net: str = "w"


def read_check(liberty, verilog, top, spef, folder, input_transition=0.05, annotated_driver="drv/X", net="w"):
    """OpenSTA reads the set with no warning or error, annotates the wire's driver, and times it with
    the net's whole capacitance; returns the report."""
    return read_checks(liberty, [ReadSet(Path(verilog), top, Path(spef), annotated_driver, net)], folder,
                       input_transition, name=top)[0]


def read_checks(liberty, sets, folder, input_transition=0.05, name="read"):
    """One OpenSTA process reads the Liberty once and then every set in turn, each on a fresh link, and each
    set is held to the checks of a lone read. Returns each set's report in order. Every set that fails is
    named in one error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not sets:
        raise StaError(f"no SPEF to read with {liberty}")
    wrapper = folder / f"{name}.tcl"
    listed = "".join(f"lappend sets {{{Path(one.verilog).resolve()}}} {{{one.top}}} {{{Path(one.spef).resolve()}}} "
                     f"{{{one.net}}}\n" for one in sets)
    wrapper.write_text(f"set liberty {{{Path(liberty).resolve()}}}\nset input_transition {input_transition}\n"
                       f"set sets {{}}\n{listed}source {{{SCRIPT}}}\n")
    try:
        # one stream keeps each warning between the markers of the set that caused it
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", wrapper.name], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                stdin=subprocess.DEVNULL, timeout=300)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not finish {wrapper} within its time-out") from None
    text = result.stdout
    (folder / f"{name}.sta.log").write_text(text)

    chunks, outside = split_sets(text, len(sets))
    found = complaints(outside)
    if found:
        raise StaError(f"OpenSTA with {liberty}, outside every SPEF: {found[0].strip()}")
    reports, failures = [], []
    if result.returncode != 0:
        failures.append(f"OpenSTA with {liberty} exited {result.returncode}: {text.strip()[-300:]}")
    for chunk, one in zip(chunks, sets):
        try:
            reports.append(check_report(chunk, one))
        except StaError as error:
            failures.append(str(error))
    if failures:
        shown = "\n".join(failures[:10])
        more = f"\n... and {len(failures) - 10} more" if len(failures) > 10 else ""
        raise StaError(f"OpenSTA reading check with {liberty} on {len(sets)} SPEF files:\n{shown}{more}")
    return reports


# SPLITTING THE LOG
def split_sets(text, count):
    """Each set's own lines, None for a set whose end marker never came, and the lines outside every set."""
    chunks = [None] * count
    outside, current, lines = [], None, []
    for line in text.splitlines():
        marker = _MARKER.match(line.strip())
        if marker:
            index, edge = int(marker.group(1)), marker.group(2)
            if edge == "begin":
                current, lines = index, []
            elif current == index and index < count:
                chunks[index] = "\n".join(lines)
                current = None
            continue
        (lines if current is not None else outside).append(line)
    return chunks, outside


def complaints(lines):
    return [line for line in lines if re.search(r"\b(Warning|Error)\b", line)]


# CHECKS OF ONE SET
def check_report(text, one):
    """A set's report holds no warning or error, annotates the driver and loads it with the SPEF's total
    plus the pins.

    A SPEF that has lost a resistor line or its *RES keyword still parses without a warning, but the
    driver then sees part of the net or reads resistors as capacitors, so the load is compared too."""
    spef, net, driver_pin = one.spef, one.net, one.annotated_driver
    if text is None:
        raise StaError(f"OpenSTA on {spef}: the set was not read to its end")
    found = complaints(text.splitlines())
    if found:
        raise StaError(f"OpenSTA on {spef}: {found[0].strip()}")
    unannotated = re.split(r"Found \d+ unannotated drivers\.", text)
    listed = unannotated[1].split("Found")[0].split() if len(unannotated) > 1 else None
    if listed is None:
        raise StaError(f"OpenSTA on {spef}: no parasitic annotation report")
    if driver_pin in listed:
        raise StaError(f"OpenSTA on {spef}: the wire's driver {driver_pin} is not annotated")

    total = re.search(r"Total capacitance:\s*(\S+)", text)
    wire = re.search(r"Wire capacitance:\s*(\S+)", text)
    driver = re.search(rf"^\s*([0-9.eE+-]+)\s+[0-9.eE+-]+\s+[0-9.eE+-]+\s+[0-9.eE+-]+\s+[v^]\s+"
                       rf"{re.escape(driver_pin)}\s", text, re.MULTILINE)
    if not total or not wire or not driver:
        raise StaError(f"OpenSTA on {spef}: no capacitance of net {net} or no load at {driver_pin}")
    try:
        # a range (rise-fall) is printed as two numbers joined by a dash
        pins = max(float(part) for part in re.split(r"(?<=\d)-(?=\d)", total.group(1))) - \
            max(float(part) for part in re.split(r"(?<=\d)-(?=\d)", wire.group(1)))
        seen = float(driver.group(1))
    except ValueError:
        raise StaError(f"OpenSTA on {spef}: unparsed capacitance in the report of net {net}") from None
    whole = spef_total(spef, net) + pins
    if abs(seen - whole) > LOAD_MATCH * whole:
        raise StaError(f"OpenSTA on {spef}: {driver_pin} drives {seen:.6g} pF, but net {net} holds "
                       f"{whole:.6g} pF with its pins")
    return text


def spef_total(path, net):
    """The *D_NET total of one net, in pF."""
    scale = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["*C_UNIT"] and len(words) == 3:
            scale = float(words[1]) * {"FF": 1e-3, "PF": 1.0}.get(words[2].upper(), float("nan"))
        if words[:2] == ["*D_NET", net] and len(words) == 3 and scale is not None:
            return float(words[2]) * scale
    raise StaError(f"{path}: no *C_UNIT or no *D_NET {net}")
