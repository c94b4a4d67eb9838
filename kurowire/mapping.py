import itertools
import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .liberty import LibertyError, read_library

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "yosys" / "parity_mux.v"
TOP = "parity_mux"

TIMEOUT = 120                 # s, a guard only; a run that reaches it fails
ABC_CLASSES = 3               # ABC refuses a library with fewer function classes
NAND2 = (2, (1, 1, 1, 0))     # function class: inputs and truth table
INV = (1, (1, 0))
ABC_TEMPLATE_TABLES = re.compile(r'\b(\w+)\s*\(\s*"?[\w.]+"?\s*\)\s*\{(?=\s*index_1\b)')

# ABC's scorr runs on every netlist, sequential or not, and says so
EXPLAINED = (re.compile(r'^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$'),)
_COMPLAINT = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
_PAIRED = re.compile(r"^\s*Unproven \$equiv \S+: \\(\S+)_gold(?: \[(\d+)\])? ", re.MULTILINE)


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Function:
    cell: str
    inputs: tuple
    output: str
    text: str
    truth: tuple              # output for each input combination, first input most significant


@dataclass(frozen=True)
class Mapping:
    library: Path
    route: str                # "abc" or "techmap"
    cells: dict               # cell type -> count
    log: Path
    netlist: Path


# FUNCTION STRINGS
_OPERAND = re.compile(r"[A-Za-z_][\w\[\]\.]*|[01]")
_TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]\.]*|[01]|[!'&*|+^()])")


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise ValueError(f"unexpected {text[position:].strip()[:1]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def evaluate(text, levels):
    """The value of a Liberty function string; | and + bind loosest, then & and *, then ^, then ! and '.
    Two operands side by side are an AND."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise ValueError("the function ends early")
        position += 1
        return token

    def starts_operand(token):
        return token is not None and (token in ("(", "!") or _OPERAND.fullmatch(token) is not None)

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() | value
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            value = exclusive() & value
        return value

    def exclusive():
        value = unary()
        while peek() == "^":
            take()
            value = unary() ^ value
        return value

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        value = atom()
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def atom():
        token = take()
        if token == "(":
            value = either()
            if take() != ")":
                raise ValueError("unbalanced parentheses")
            return value
        if token in ("0", "1"):
            return int(token)
        if not _OPERAND.fullmatch(token):
            raise ValueError(f"operand expected, found {token!r}")
        if token not in levels:
            raise ValueError(f"{token} is not an input pin")
        return levels[token]

    value = either()
    if peek() is not None:
        raise ValueError(f"unexpected {peek()!r}")
    return value


def read_functions(liberty):
    """Each cell of one output with a function, as the Liberty writes it; a cell with a flop, a latch or a
    second output is left out."""
    try:
        library = read_library(liberty)
    except LibertyError as error:
        raise MappingError(str(error)) from None
    functions = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if group.get_groups("ff") or group.get_groups("latch"):
            continue
        inputs, outputs = [], []
        for pin in group.get_groups("pin"):
            direction = str(pin["direction"]).strip('"')
            for pin_name in pin.args:
                pin_name = str(pin_name).strip('"')
                if direction == "input":
                    inputs.append(pin_name)
                elif direction == "output":
                    outputs.append((pin_name, pin["function"]))
        if len(outputs) != 1 or outputs[0][1] is None:
            continue
        output, text = outputs[0][0], str(outputs[0][1]).strip('"')
        try:
            truth = tuple(evaluate(text, dict(zip(inputs, levels)))
                          for levels in itertools.product((0, 1), repeat=len(inputs)))
        except ValueError as error:
            raise MappingError(f"{liberty}: cell {name} has the unreadable function {text!r}: {error}") from None
        functions[name] = Function(name, tuple(inputs), output, text, truth)
    return functions


def function_classes(functions):
    """Cells grouped by function: the number of inputs and the truth table in pin order."""
    classes = {}
    for function in functions.values():
        classes.setdefault((len(function.inputs), function.truth), []).append(function)
    return classes


def describe(classes):
    return "; ".join(f"{members[0].text} ({', '.join(member.cell for member in members)})"
                     for members in classes.values()) or "none"


# TECHMAP FROM NAND AND INV
def techmap_text(nand, inverter=None):
    """Yosys's generic gates built from the two-input NAND and the inverter; without an inverter the NAND
    inverts with its inputs tied."""
    first, second = nand.inputs

    def nand_gate(name, a, b, y):
        return f"    {nand.cell} {name} (.{first}({a}), .{second}({b}), .{nand.output}({y}));"

    def inverter_gate(name, a, y):
        if inverter is None:
            return nand_gate(name, a, a, y)
        return f"    {inverter.cell} {name} (.{inverter.inputs[0]}({a}), .{inverter.output}({y}));"

    def module(kind, ports, wires, body):
        lines = [f"module \\$_{kind}_ ({', '.join(ports)});"]
        lines += [f"    input {port};" for port in ports[:-1]] + [f"    output {ports[-1]};"]
        lines += [f"    wire {wire};" for wire in wires]
        return "\n".join(lines + body + ["endmodule", ""])

    two = ["A", "B", "Y"]
    parts = [
        module("BUF", ["A", "Y"], [], ["    assign Y = A;"]),
        module("NOT", ["A", "Y"], [], [inverter_gate("not_0", "A", "Y")]),
        module("NAND", two, [], [nand_gate("nand_0", "A", "B", "Y")]),
        module("AND", two, ["n"], [nand_gate("nand_0", "A", "B", "n"), inverter_gate("not_0", "n", "Y")]),
        module("OR", two, ["a", "b"], [inverter_gate("not_0", "A", "a"), inverter_gate("not_1", "B", "b"),
                                       nand_gate("nand_0", "a", "b", "Y")]),
        module("NOR", two, ["a", "b", "n"], [inverter_gate("not_0", "A", "a"), inverter_gate("not_1", "B", "b"),
                                             nand_gate("nand_0", "a", "b", "n"), inverter_gate("not_2", "n", "Y")]),
        module("ANDNOT", two, ["b", "n"], [inverter_gate("not_0", "B", "b"), nand_gate("nand_0", "A", "b", "n"),
                                           inverter_gate("not_1", "n", "Y")]),
        module("ORNOT", two, ["a"], [inverter_gate("not_0", "A", "a"), nand_gate("nand_0", "a", "B", "Y")]),
        module("XOR", two, ["n", "a", "b"], [nand_gate("nand_0", "A", "B", "n"), nand_gate("nand_1", "A", "n", "a"),
                                             nand_gate("nand_2", "B", "n", "b"), nand_gate("nand_3", "a", "b", "Y")]),
        module("XNOR", two, ["n", "a", "b", "x"], [nand_gate("nand_0", "A", "B", "n"),
                                                   nand_gate("nand_1", "A", "n", "a"),
                                                   nand_gate("nand_2", "B", "n", "b"),
                                                   nand_gate("nand_3", "a", "b", "x"),
                                                   inverter_gate("not_0", "x", "Y")]),
        module("MUX", ["A", "B", "S", "Y"], ["s", "a", "b"], [inverter_gate("not_0", "S", "s"),
                                                            nand_gate("nand_0", "A", "s", "a"),
                                                            nand_gate("nand_1", "B", "S", "b"),
                                                            nand_gate("nand_2", "a", "b", "Y")]),
    ]
    return "\n".join(parts)


# YOSYS
def _quoted(path):
    return '"' + str(Path(path).resolve()) + '"'


def abc_copy(liberty, folder):
    """The Liberty as ABC can read it.

    ABC asserts when a table's own index differs in length from its template's, and kurowire writes every
    table with its own grid under one 2 x 2 template. The copy names no template on a table that carries
    its own index, so ABC reads the table's grid; nothing else in the copy changes."""
    text = Path(liberty).read_text()
    copy = Path(folder) / f"{Path(liberty).stem}.abc.lib"
    copy.write_text(ABC_TEMPLATE_TABLES.sub(r"\1 () {", text))
    return copy


def proof_commands(netlist, liberty):
    return [f"read_verilog {_quoted(RTL)}",
            "proc",
            "opt_clean",
            "write_json rtl.json",
            f"rename {TOP} gold",
            f"read_liberty {_quoted(liberty)}",
            f"read_verilog {_quoted(netlist)}",
            f"rename {TOP} gate",
            "hierarchy -check",
            "flatten gate",
            "equiv_make gold gate equiv",
            "hierarchy -top equiv",
            "equiv_status",
            "equiv_simple",
            "equiv_status -assert"]


def run_yosys(commands, folder, name):
    folder = Path(folder)
    script = folder / f"{name}.ys"
    script.write_text("\n".join(commands) + "\n")
    log = folder / f"{name}.yosys.log"

    # Yosys caches ABC's conversion of each Liberty under TMPDIR, shared by every run of the machine; a
    # run keeps its own so that it reads no file another run wrote
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = {**os.environ, "TMPDIR": str(scratch.resolve())}
    # ABC hangs where TERM is unset or dumb and TMPDIR is long, as in a CI run under env -i with a run's own
    # TMPDIR, so Yosys is given a terminal type
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    try:
        result = subprocess.run(["yosys", "-s", script.name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT,
                                env=environment)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired as expired:
        log.write_text(expired.stdout.decode(errors="replace") if isinstance(expired.stdout, bytes)
                       else expired.stdout or "")
        raise MappingError(f"Yosys did not finish {script} within {TIMEOUT} s; log {log}") from None
    log.write_text(result.stdout)

    lines = result.stdout.splitlines()
    if result.returncode != 0:
        errors = [line for line in lines if "ERROR" in line] or lines[-1:] or ["no output"]
        raise MappingError(f"Yosys {script} exited {result.returncode}: {errors[0].strip()}; log {log}")
    # a path in an echoed command may hold the word, so paths are left out of the search
    found = [line for line in lines if _COMPLAINT.search(re.sub(r"\S*/\S*", "", line))
             and not any(pattern.match(line.strip()) for pattern in EXPLAINED)]
    if found:
        raise MappingError(f"Yosys {script}: {found[0].strip()}; log {log}")
    return log, result.stdout


def _output_bits(path, top):
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
    except (OSError, ValueError, KeyError):
        raise MappingError(f"{path} holds no module {top}") from None
    bits = set()
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        if len(port["bits"]) == 1:
            bits.add((name, None))
        else:
            offset = port.get("offset", 0)
            bits.update((name, offset + index) for index in range(len(port["bits"])))
    return bits


def check_proof(text, folder, liberty, log):
    """Every output bit of the RTL was paired with the netlist's and proved."""
    outputs = _output_bits(Path(folder) / "rtl.json", TOP)
    paired = {(match.group(1), int(match.group(2)) if match.group(2) else None)
              for match in _PAIRED.finditer(text)}
    missing = sorted(f"{name}[{bit}]" if bit is not None else name for name, bit in outputs - paired)
    if missing:
        raise MappingError(f"{liberty}: outputs {', '.join(missing)} have no counterpart in the netlist; log {log}")
    if "Equivalence successfully proven!" not in text:
        raise MappingError(f"{liberty}: no equivalence result in {log}")


def prove(netlist, liberty, folder):
    """Yosys proves a mapped netlist equal to the RTL, each cell taking its function from the Liberty."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (netlist, liberty):
        if not Path(path).is_file():
            raise MappingError(f"{path} is missing")
    try:
        log, text = run_yosys(proof_commands(netlist, liberty), folder, "prove")
    except MappingError as error:
        raise MappingError(f"proof of {netlist} against {liberty} fails: {error}") from None
    check_proof(text, folder, liberty, log)
    return log


# MAPPING
def map_liberty(liberty, folder):
    """Maps the RTL onto the cells of one Liberty and proves the netlist equal to the RTL, in one Yosys
    run. ABC maps a library of three or more function classes; a smaller one is mapped by a techmap built
    from its two-input NAND."""
    liberty, folder = Path(liberty), Path(folder)
    if not liberty.is_file():
        raise MappingError(f"Liberty {liberty} is missing")
    if not RTL.is_file():
        raise MappingError(f"RTL {RTL} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    functions = read_functions(liberty)
    classes = function_classes(functions)
    if len(classes) >= ABC_CLASSES:
        route = "abc"
        mapper = [f"abc -liberty {_quoted(abc_copy(liberty, folder))}"]
    elif NAND2 in classes:
        route = "techmap"
        gates = folder / "nand_gates.v"
        inverter = classes[INV][0] if INV in classes else None
        gates.write_text(techmap_text(classes[NAND2][0], inverter))
        mapper = [f"techmap -map {_quoted(gates)}"]
    else:
        raise MappingError(f"{liberty} cannot implement {TOP}: its cells fall in {len(classes)} function "
                           f"class{'es' if len(classes) != 1 else ''}: {describe(classes)}; ABC needs "
                           f"{ABC_CLASSES} and the techmap needs a two-input NAND")

    netlist = folder / f"{TOP}.mapped.v"
    mapped_json = folder / f"{TOP}.mapped.json"
    commands = [f"read_liberty -lib {_quoted(liberty)}",
                f"read_verilog {_quoted(RTL)}",
                f"hierarchy -check -top {TOP}",
                "proc",
                "opt",
                "techmap",
                "opt",
                *mapper,
                "opt_clean",
                "select -assert-none t:$_*",
                "hierarchy -check",
                "stat",
                f"write_verilog -noattr -noexpr {_quoted(netlist)}",
                f"write_json {_quoted(mapped_json)}",
                "design -reset",
                *proof_commands(netlist, liberty)]
    try:
        log, text = run_yosys(commands, folder, "map")
    except MappingError as error:
        raise MappingError(f"mapping {liberty} fails: {error}") from None

    for written in (netlist, mapped_json):
        if not written.is_file():
            raise MappingError(f"Yosys wrote no {written}; log {log}")
    module = json.loads(mapped_json.read_text())["modules"][TOP]
    cells = {}
    for cell in module["cells"].values():
        cells[cell["type"]] = cells.get(cell["type"], 0) + 1
    strangers = sorted(kind for kind in cells if kind not in functions)
    if strangers:
        raise MappingError(f"{liberty}: the mapped netlist holds {', '.join(strangers)}, not cells of the "
                           f"library; log {log}")
    if not cells:
        raise MappingError(f"{liberty}: the mapped netlist holds no cell; log {log}")

    # Yosys writes a constant or undefined bit as a string where a net would be a number
    tied = sorted({name for name, port in module["ports"].items() if any(isinstance(bit, str) for bit in port["bits"])}
                  | {name for name, cell in module["cells"].items()
                     for bits in cell["connections"].values() if any(isinstance(bit, str) for bit in bits)})
    if tied:
        raise MappingError(f"{liberty}: the mapped netlist ties {', '.join(tied)} to a constant, and the library "
                           f"has no tie cell; log {log}")
    check_proof(text, folder, liberty, log)
    return Mapping(liberty, route, dict(sorted(cells.items())), log, netlist)


def map_all(paths, folder):
    """Each Liberty mapped and proved in its own folder; every failure is named in one error."""
    folder, paths = Path(folder), list(paths)
    records, failures, taken = [], [], set()
    for liberty in paths:
        name = Path(liberty).stem
        while name in taken:
            name = f"{name}_{len(taken)}"
        taken.add(name)
        try:
            records.append(map_liberty(liberty, folder / name))
        except MappingError as error:
            failures.append(str(error) if str(liberty) in str(error) else f"{liberty}: {error}")
    if failures:
        raise MappingError(f"mapping {TOP} failed for {len(failures)} of {len(paths)} libraries:\n"
                           + "\n".join(failures))
    return records
