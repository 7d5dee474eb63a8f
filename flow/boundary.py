#!/usr/bin/env python3
"""Clezta sequencer boundary cells: the routed netlist's port cells against the co-simulation's.

The whole-channel decks run the sequencer's logic co-simulated (spice/seq_cosim.spice) with real
cells at its ports. Those cells must be the ones that the flow puts on the ports of the routed
netlist (6_final.v): each port must reach the same cell types on the same pins in both.

    python3 flow/boundary.py ROUTED.v spice/seq_cosim.spice

Prints one line a port and exits 1 on any difference or on a netlist it cannot read.
"""

import re
import sys
from pathlib import Path

# The co-simulated logic makes its own 100 MHz clock (benches/seq_cosim.v): its CLK port is left
# unconnected, and the routed clock tree has no counterpart there.
UNMODELLED = {"clk": "the clock is made inside the co-simulated logic"}
SUPPLY_PORTS = {"vddd", "vssd"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class BoundaryError(Exception):
    pass


def strip_verilog_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def routed_ports(text):
    """Map each port of a flat structural Verilog module to the (cell, pin) pairs on its net."""
    text = strip_verilog_comments(text)
    modules = re.findall(r"^\s*module\s+(\w+)", text, flags=re.M)
    if len(modules) != 1:
        raise BoundaryError(f"expected one module in the routed netlist, found {modules or 'none'}")
    body = text[text.index("module"):]
    if "endmodule" not in body:
        raise BoundaryError("the routed netlist has no endmodule")

    directions = {}
    for direction, declared in re.findall(r"^\s*(input|output|inout)\s+([^;]*);", body, flags=re.M):
        if direction == "inout" or "[" in declared:
            raise BoundaryError(f"port declaration '{direction} {declared}' is not a one-bit input or output")
        for name in declared.split(","):
            directions[name.strip()] = direction
    if not directions:
        raise BoundaryError("the routed netlist declares no ports")

    connections = {port: [] for port in directions}
    instances = 0
    for cell, pins in re.findall(r"\b(" + CELL_PREFIX + r"\w+)\s+(?:\\\S+|\w+)\s*\((.*?)\)\s*;", body, flags=re.S):
        instances += 1
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins):
            if net in connections:
                connections[net].append((cell[len(CELL_PREFIX):], pin))
    if instances == 0:
        raise BoundaryError(f"the routed netlist holds no {CELL_PREFIX} cell")
    return directions, connections


def spice_lines(text):
    """Logical lines of a SPICE file: continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BoundaryError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def cosim_ports(text, top="seq"):
    """Map each port of the co-simulation's subcircuit to the (cell, pin) pairs on its node."""
    lines = spice_lines(text)
    definitions = {}
    top_ports = None
    body = []
    inside = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise BoundaryError(f"subcircuit {fields[1]} opens inside {inside}")
            inside = fields[1]
            pins = [field for field in fields[2:] if "=" not in field]
            if inside == top:
                top_ports = [pin.lower() for pin in pins]
            else:
                definitions[inside.lower()] = pins
        elif keyword == ".ends":
            if inside is None:
                raise BoundaryError(".ends without a subcircuit")
            inside = None
        elif inside == top:
            body.append(fields)
    if inside is not None:
        raise BoundaryError(f"subcircuit {inside} has no .ends")
    if top_ports is None:
        raise BoundaryError(f"no subcircuit {top} in the co-simulation's netlist")

    connections = {port: [] for port in top_ports if port not in SUPPLY_PORTS}
    for fields in body:
        if not fields[0].upper().startswith("X"):
            continue
        cell = fields[-1].lower()
        if cell not in definitions:
            raise BoundaryError(f"instance {fields[0]} uses {fields[-1]}, which the file does not define")
        nodes = [node.lower() for node in fields[1:-1]]
        pins = definitions[cell]
        if len(nodes) != len(pins):
            raise BoundaryError(f"instance {fields[0]} has {len(nodes)} nodes for the {len(pins)} pins of {cell}")
        if not cell.startswith(CELL_PREFIX):
            raise BoundaryError(f"instance {fields[0]} is not a {CELL_PREFIX} cell")
        for pin, node in zip(pins, nodes):
            if node in connections:
                connections[node].append((cell[len(CELL_PREFIX):], pin))
    return connections


def compare(routed_text, cosim_text):
    """Return the report lines and the number of ports whose cells differ."""
    directions, routed = routed_ports(routed_text)
    cosim = cosim_ports(cosim_text)
    routed = {port.lower(): pairs for port, pairs in routed.items()}
    directions = {port.lower(): direction for port, direction in directions.items()}
    if set(routed) != set(cosim):
        raise BoundaryError(f"ports differ: routed {sorted(routed)}, co-simulation {sorted(cosim)}")

    def shown(pairs):
        return ", ".join(f"{cell}/{pin}" for cell, pin in sorted(pairs)) or "nothing"

    report = []
    differences = 0
    for port in sorted(routed):
        if port in UNMODELLED:
            if cosim[port]:
                report.append(f"{port}: routed {shown(routed[port])}; co-simulation {shown(cosim[port])}: "
                              f"expected nothing ({UNMODELLED[port]})")
                differences += 1
            else:
                report.append(f"{port}: routed {shown(routed[port])}, not modelled: {UNMODELLED[port]}")
            continue
        if not routed[port]:
            raise BoundaryError(f"port {port} reaches no cell in the routed netlist")
        if sorted(routed[port]) == sorted(cosim[port]):
            report.append(f"{port} ({directions[port]}): {shown(routed[port])} in both")
        else:
            report.append(f"{port} ({directions[port]}): routed {shown(routed[port])}, "
                          f"co-simulation {shown(cosim[port])}: DIFFERENT")
            differences += 1
    return report, differences


def main(arguments):
    if len(arguments) != 2:
        print("usage: boundary.py ROUTED.v COSIM.spice", file=sys.stderr)
        return 1
    texts = []
    for name in arguments:
        path = Path(name)
        if not path.is_file():
            print(f"error: missing {path}", file=sys.stderr)
            return 1
        texts.append(path.read_text())
    try:
        report, differences = compare(*texts)
    except BoundaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(f"boundary: {line}")
    if differences:
        print(f"error: {differences} port(s) of {arguments[1]} differ from the routed netlist {arguments[0]}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
