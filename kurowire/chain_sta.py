import re
import subprocess
from pathlib import Path

from .cells import cell_def
from .rcnet import reduce
from . import spef
from .spef import NET

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "chain_delay.tcl"


class ChainStaError(RuntimeError):
    pass


def net(index):
    return f"{NET}{index}"


def write_chain_verilog(path, chain):
    """Stage 0 drives the chain's first stage through wire net 0; a further cell loads the last wire."""
    output = cell_def(chain.cell).output
    names = [f"s{index}" for index in range(chain.stages + 1)] + ["load"]
    lines = [f"module {chain.name} (in, out);", "  input in;", "  output out;",
             "  wire " + ", ".join(net(index) for index in range(chain.stages + 1)) + ";"]
    for index, name in enumerate(names):
        source = "in" if index == 0 else net(index - 1)
        target = "out" if name == "load" else net(index)
        lines.append(f"  {chain.cell} {name} (.A({source}), .{output}({target}));")
    lines.append("endmodule")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def write_chain_spef(path, chain, networks, comment=""):
    """One *D_NET a stage wire, named as the chain's Verilog."""
    output = cell_def(chain.cell).output
    lines = spef.header(chain.name, "kurowire chains", comment)
    for index, network in enumerate(networks):
        receiver = "load:A" if index == chain.stages else f"s{index + 1}:A"
        lines += spef.net_lines(net(index), network, f"s{index}:{output}", receiver)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return path


_TIME = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s")  # slew, delay, time, edge, pin


def parse_report(text, first, last, edges=("rise", "fall")):
    """Chain delay of each edge: the arrival at the last wire's far end less that at the first stage's input."""
    found = {}
    for block in text.split("kurowire edge ")[1:]:
        edge = block.split()[0]
        if edge not in edges:
            continue
        times = {}
        for line in block.splitlines():
            match = _TIME.match(line)
            if match and match.group(5) in (first, last) and match.group(5) not in times:
                times[match.group(5)] = (float(match.group(3)), match.group(4))
        if first not in times or last not in times:
            raise ChainStaError(f"the {edge} path report has no arrival at {first} or {last}")
        if times[first][1] != ("^" if edge == "rise" else "v"):
            raise ChainStaError(f"the {edge} path reaches {first} on the other edge")
        found[edge] = times[last][0] - times[first][0]
    if set(found) != set(edges):
        raise ChainStaError(f"path reports for {sorted(found)} only")
    return found


def chain_sta_delay(chain, networks, liberty, folder, input_transition, form="npi5"):
    """Chain delay in seconds from OpenSTA with each wire in its reduced form."""
    return sta_delay(chain, [reduce(network, form) for network in networks], liberty, folder, input_transition, form)


def sta_delay(chain, reduced, liberty, folder, input_transition, form, edges=("rise", "fall")):
    """Delay in seconds from the first stage's input to the last wire's far end, each net as given."""
    folder = Path(folder)
    verilog = write_chain_verilog(folder / f"{chain.name}.v", chain)
    spef = write_chain_spef(folder / f"{chain.name}.{form}.spef", chain, reduced, f"{chain.name}, form {form}")
    first, last = "s1/A", "load/A"
    wrapper = folder / f"{chain.name}.tcl"
    wrapper.write_text("".join(f"set {name} {{{value}}}\n" for name, value in (
        ("liberty", Path(liberty).resolve()), ("verilog", Path(verilog).resolve()), ("top", chain.name),
        ("spef", Path(spef).resolve()), ("input_transition", input_transition), ("first", first),
        ("last", last))) + f"source {{{SCRIPT}}}\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", wrapper.name], cwd=folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ChainStaError("sta is not on PATH") from None
    text = result.stdout + result.stderr
    (folder / f"{chain.name}.sta.log").write_text(text)
    complaints = [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if result.returncode != 0 or complaints:
        raise ChainStaError(f"OpenSTA on {spef}: exit {result.returncode}; "
                            f"{complaints[0] if complaints else text.strip()[-300:]}")
    unannotated = re.split(r"Found \d+ unannotated drivers\.", text)
    if len(unannotated) < 2:
        raise ChainStaError(f"OpenSTA on {spef}: no parasitic annotation report")
    listed = unannotated[1].split("Found")[0].split()
    stages = [driver for driver in listed if driver not in ("in", f"load/{cell_def(chain.cell).output}")]
    if stages:
        raise ChainStaError(f"OpenSTA on {spef}: stage wires driven by {', '.join(stages)} are not annotated")
    delays = parse_report(text, first, last, edges)
    return {edge: value * 1e-9 for edge, value in delays.items()}
