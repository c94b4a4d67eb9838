import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "read_check.tcl"


class StaError(RuntimeError):
    pass


def read_check(liberty, verilog, top, spef, folder, input_transition=0.05, annotated_driver="drv/X"):
    """OpenSTA reads the set with no warning or error and annotates every net; returns the report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{top}.tcl"
    wrapper.write_text("".join(f"set {name} {{{value}}}\n" for name, value in (
        ("liberty", Path(liberty).resolve()), ("verilog", Path(verilog).resolve()), ("top", top),
        ("spef", Path(spef).resolve()), ("input_transition", input_transition))) + f"source {{{SCRIPT}}}\n")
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
    return text
