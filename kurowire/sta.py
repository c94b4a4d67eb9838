import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "read_check.tcl"


class StaError(RuntimeError):
    pass


LOAD_MATCH = 0.02             # the driver's load in the path report against the net's total capacitance


def read_check(liberty, verilog, top, spef, folder, input_transition=0.05, annotated_driver="drv/X", net="w"):
    """OpenSTA reads the set with no warning or error, annotates the wire's driver, and times it with
    the net's whole capacitance; returns the report.

    A SPEF that has lost a resistor line or its *RES keyword still parses without a warning, but the
    driver then sees part of the net or reads resistors as capacitors, so the load is compared too."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{top}.tcl"
    wrapper.write_text("".join(f"set {name} {{{value}}}\n" for name, value in (
        ("liberty", Path(liberty).resolve()), ("verilog", Path(verilog).resolve()), ("top", top),
        ("spef", Path(spef).resolve()), ("net", net), ("input_transition", input_transition)))
        + f"source {{{SCRIPT}}}\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", wrapper.name], cwd=folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not finish {wrapper} within its time-out") from None
    text = result.stdout + result.stderr
    (folder / f"{top}.sta.log").write_text(text)
    complaints = [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if result.returncode != 0 or complaints:
        raise StaError(f"OpenSTA on {spef}: exit {result.returncode}; "
                       f"{complaints[0] if complaints else text.strip()[-300:]}")
    unannotated = re.split(r"Found \d+ unannotated drivers\.", text)
    listed = unannotated[1].split("Found")[0].split() if len(unannotated) > 1 else None
    if listed is None:
        raise StaError(f"OpenSTA on {spef}: no parasitic annotation report")
    if annotated_driver in listed:
        raise StaError(f"OpenSTA on {spef}: the wire's driver {annotated_driver} is not annotated")

    total = re.search(r"Total capacitance:\s*(\S+)", text)
    wire = re.search(r"Wire capacitance:\s*(\S+)", text)
    driver = re.search(rf"^\s*([0-9.eE+-]+)\s+[0-9.eE+-]+\s+[0-9.eE+-]+\s+[0-9.eE+-]+\s+[v^]\s+"
                       rf"{re.escape(annotated_driver)}\s", text, re.MULTILINE)
    if not total or not wire or not driver:
        raise StaError(f"OpenSTA on {spef}: no capacitance of net {net} or no load at {annotated_driver}")
    try:
        # a range (rise-fall) is printed as two numbers joined by a dash
        pins = max(float(part) for part in re.split(r"(?<=\d)-(?=\d)", total.group(1))) - \
            max(float(part) for part in re.split(r"(?<=\d)-(?=\d)", wire.group(1)))
        seen = float(driver.group(1))
    except ValueError:
        raise StaError(f"OpenSTA on {spef}: unparsed capacitance in the report of net {net}") from None
    whole = spef_total(spef, net) + pins
    if abs(seen - whole) > LOAD_MATCH * whole:
        raise StaError(f"OpenSTA on {spef}: {annotated_driver} drives {seen:.6g} pF, but net {net} holds "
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
