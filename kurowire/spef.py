from pathlib import Path

from . import __version__

NET = "w"


def header(design, program="kurowire reduce", comment=""):
    """The SPEF header in ps, fF and ohm, with a comment line for each line of comment."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "not recorded"', '*VENDOR "kurowire"',
             f'*PROGRAM "{program}"', f'*VERSION "{__version__}"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    if comment:
        lines[1:1] = [f"// {line}" for line in comment.splitlines()]
    return lines


def net_lines(name, network, driver_pin, receiver_pin):
    """One *D_NET from the driver's pin to the receiver's, its inner nodes named NAME:k."""
    safe = {network.driver: driver_pin, network.sink: receiver_pin}
    for node in network.nodes():
        safe.setdefault(node, f"{name}:{len(safe) - 1}")
    total = network.total_capacitance * 1e15
    lines = [f"*D_NET {name} {total:.6g}", "*CONN", f"*I {driver_pin} O", f"*I {receiver_pin} I", "*CAP"]
    caps = [(safe[node], farads) for node, farads in sorted(network.capacitance.items(), key=lambda item: safe[item[0]])
            if farads > 0]
    for index, (node, farads) in enumerate(caps, start=1):
        lines.append(f"{index} {node} {farads * 1e15:.6g}")
    lines.append("*RES")
    for index, (first, second, ohms, _) in enumerate(network.resistors, start=1):
        lines.append(f"{index} {safe[first]} {safe[second]} {ohms:.6g}")
    return lines + ["*END", ""]


def write_spef(path, design, network, pins=("drv:X", "rcv:A"), comment=""):
    """IEEE 1481 SPEF of one wire net, named as the wire cell's Verilog."""
    lines = header(design, comment=comment) + net_lines(NET, network, *pins)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return path


def write_verilog(path, design, driver, receiver, driver_output="X", receiver_output="X"):
    text = (f"module {design} (in, out);\n"
            "  input in;\n"
            "  output out;\n"
            f"  wire {NET};\n"
            f"  {driver} drv (.A(in), .{driver_output}({NET}));\n"
            f"  {receiver} rcv (.A({NET}), .{receiver_output}(out));\n"
            "endmodule\n")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path


def write_spice(path, network, subckt, comment=""):
    names = {network.driver: "drv", network.sink: "rcv"}
    for node in network.nodes():
        names.setdefault(node, f"n{len(names) - 1}")
    lines = [f"* {network.name} as {subckt}, written by kurowire"]
    lines += [f"* {line}" for line in comment.splitlines()]
    lines.append(f".subckt {subckt} drv rcv")
    for index, (first, second, ohms, layer) in enumerate(network.resistors):
        lines.append(f"R{layer}_{index} {names[first]} {names[second]} {ohms:.6g}")
    for index, (node, farads) in enumerate(sorted(network.capacitance.items(), key=lambda item: names[item[0]])):
        if farads > 0:
            lines.append(f"C{index} {names[node]} 0 {farads:.6g}")
    lines.append(f".ends {subckt}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
