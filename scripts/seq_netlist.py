#!/usr/bin/env python3
"""Clezta sequencer gate netlist.

Synthesises rtl/seq.sv with Yosys on the hd cells and writes build/seq.spice, the sequencer on
transistors, which feeds benches/idle.spice (the channel's idle supply current with its sequencer
switching). The whole-channel decks run the logic co-simulated (spice/seq_cosim.spice), and the
flow bench simulates its own routed netlist, not this one; the Verilog written beside it
(build/seq_gates.v) is for reading only.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["clk", "rst_n", "whi", "wlo", "disc", "pol", "rst", "hold", "hit", "busy"]
SUPPLIES = {"VGND": "VSSD", "VNB": "VSSD", "VPB": "VDDD", "VPWR": "VDDD"}
MAX_FLIP_FLOPS = 20
BUFFER = ("sky130_fd_sc_hd__buf_1", "A", "X")
# the pins that leave the channel get a strong driver: a flip-flop's own output reaches only half
# the swing in one clock at the slow corner with 1 pF on the pin; RST and HOLD stay inside, each
# on a switch driver's gate and its wire
OUTPUT_DRIVER = ("sky130_fd_sc_hd__buf_4", "A", "X")
DRIVEN_PORTS = ["hit", "busy"]

# kit views of the hd library
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"

YOSYS_SCRIPT = """\
read_slang {rtl}
synth -top seq -flatten
dfflibmap -liberty {lib} -dont_use *lpflow* -dont_use *probe*
abc -liberty {lib} -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
write_json {json}
write_verilog -noattr {verilog}
"""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def synthesise(rtl, work, verilog):
    """Run Yosys on the RTL and return its JSON netlist."""
    json_path = work / "seq.json"
    script = work / "seq.ys"
    script.write_text(YOSYS_SCRIPT.format(rtl=rtl, lib=LIBERTY, json=json_path, verilog=verilog))
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("TERM", "xterm")
    log = work / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail("yosys failed")
    version = subprocess.run(["yosys", "-V"], capture_output=True, text=True).stdout.strip()
    return json.loads(json_path.read_text())["modules"]["seq"], version


def read_cell_library(path):
    """Map each subcircuit name of the kit's cell file to its text lines."""
    cells = {}
    current = None
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            current = line.split()[1]
            cells[current] = [line]
        elif current is not None:
            cells[current].append(line)
            if line.lower().startswith(".ends"):
                current = None
    return cells


def micrometres(value):
    """Convert a kit size such as 420000u or 1e+06u (scaled by 1e-6) to micrometres."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        fail(f"unexpected size {value} in the kit's cell file")
    return Decimal(match.group(1)) * Decimal("1e-6")


def with_junctions(lines, name):
    """Return a cell's lines with sizes in micrometres and junction areas on every FET."""
    result = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            result.append(line)
            continue
        model = fields[5] if len(fields) > 5 else ""
        if "fet" not in model:
            fail(f"cell {name} holds a device other than a FET: {line}")
        parameters = dict(field.split("=", 1) for field in fields[6:])
        if set(parameters) != {"w", "l"}:
            fail(f"cell {name}: unexpected parameters in {line}")
        width = micrometres(parameters["w"])
        length = micrometres(parameters["l"])
        area = (Decimal("0.29") * width).normalize()
        perimeter = (2 * width + Decimal("0.58")).normalize()
        result.append(" ".join(fields[:6]) +
                      f" w={width.normalize()} l={length.normalize()}"
                      f" ad={area} as={area} pd={perimeter} ps={perimeter}")
    return result


def net_names(module):
    """Name every bit of the netlist: ports first, then readable wire names."""
    names = {}
    for port in PORTS:
        for bit in module["ports"][port]["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = port
    used = set(names.values())
    for netname, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            if net["hide_name"]:
                name = f"n{bit}"
            else:
                base = re.sub(r"[^A-Za-z0-9_]", "_", netname)
                name = base if len(net["bits"]) == 1 else f"{base}_{index}"
                name = name if name not in used else f"{name}_n{bit}"
            names[bit] = name
            used.add(name)
    return names


def build(rtl, output, verilog):
    """Write the transistor netlist of the sequencer."""
    with tempfile.TemporaryDirectory(dir="/tmp", prefix="clezta_seq_") as folder:
        module, version = synthesise(rtl, Path(folder), verilog)

    # ports exactly as the channel expects them
    if list(module["ports"]) != PORTS:
        fail(f"seq ports are {list(module['ports'])}, expected {PORTS}")
    for port in PORTS:
        if len(module["ports"][port]["bits"]) != 1:
            fail(f"port {port} is not one bit wide")

    names = net_names(module)
    for port in DRIVEN_PORTS:
        names[module["ports"][port]["bits"][0]] = f"{port}_drive"
    library = read_cell_library(CELL_SPICE)
    instances = []
    used_cells = {}
    flip_flops = 0

    # cell instances with their supplies
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        cell_type = cell["type"]
        if cell_type not in library:
            fail(f"cell {cell_type} ({cell_name}) is not in {CELL_SPICE}")
        pins = library[cell_type][0].split()[2:]
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if not isinstance(bit, int):
                    fail(f"constant {bit} on {cell_type} pin {pin}: no tie cell")
                nodes.append(names[bit])
            else:
                nodes.append(f"open_{index}_{pin}")
        instances.append(f"X{index} {' '.join(nodes)} {cell_type}")
        used_cells[cell_type] = used_cells.get(cell_type, 0) + 1
        if "__df" in cell_type or "__sdf" in cell_type or "__dl" in cell_type:
            flip_flops += 1

    # an output that shares its net with another port gets a buffer of its own
    claimed = {}
    for port in PORTS:
        bit = module["ports"][port]["bits"][0]
        if not isinstance(bit, int):
            fail(f"port {port} sits on the constant {bit}")
        if bit in claimed:
            cell_type, input_pin, output_pin = BUFFER
            pins = library[cell_type][0].split()[2:]
            nodes = [SUPPLIES.get(pin, {input_pin: names[bit], output_pin: port}.get(pin))
                     for pin in pins]
            instances.append(f"X{len(instances)} {' '.join(nodes)} {cell_type}")
            used_cells[cell_type] = used_cells.get(cell_type, 0) + 1
        else:
            claimed[bit] = port

    # output drivers
    for port in DRIVEN_PORTS:
        cell_type, input_pin, output_pin = OUTPUT_DRIVER
        if cell_type not in library:
            fail(f"cell {cell_type} is not in {CELL_SPICE}")
        pins = library[cell_type][0].split()[2:]
        nodes = [SUPPLIES.get(pin, {input_pin: f"{port}_drive", output_pin: port}.get(pin)) for pin in pins]
        if None in nodes:
            fail(f"{cell_type} has pins other than {input_pin}, {output_pin} and supplies")
        instances.append(f"X{len(instances)} {' '.join(nodes)} {cell_type}")
        used_cells[cell_type] = used_cells.get(cell_type, 0) + 1

    if flip_flops > MAX_FLIP_FLOPS:
        fail(f"{flip_flops} flip-flops, at most {MAX_FLIP_FLOPS} allowed")

    # generated file
    lines = [
        "* Clezta sequencer, generated by scripts/seq_netlist.py from rtl/seq.sv",
        f"* {version}, sky130_fd_sc_hd at {LIBERTY.name}",
        f"* {len(instances)} cells, {flip_flops} flip-flops; cell subcircuits from the kit's "
        "sky130_fd_sc_hd.spice",
        "* The kit's cell file gives no junction areas: ad, as, pd and ps are added here as",
        "* 0.29 W and 2 W + 0.58 (um) on every transistor.",
        "* The idle deck (benches/idle.spice) runs these cells in the channel for its supply current;",
        "* the other whole-channel decks run the logic co-simulated (spice/seq_cosim.spice).",
        "",
        f".subckt seq_cells {' '.join(PORTS)} VDDD VSSD",
        *instances,
        ".ends seq_cells",
        "",
    ]
    for cell_type in sorted(used_cells):
        lines.extend(with_junctions(library[cell_type], cell_type))
        lines.append("")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))

    print(f"seq: {len(instances)} cells, {flip_flops} flip-flops, "
          f"{len(used_cells)} cell types, written to {output}")
    for cell_type, count in sorted(used_cells.items()):
        print(f"  {count:3d} {cell_type}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "seq.sv")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "seq.spice")
    parser.add_argument("--verilog", type=Path, default=ROOT / "build" / "seq_gates.v",
                        help="gate-level Verilog written beside the netlist")
    arguments = parser.parse_args()
    for path in (arguments.rtl, LIBERTY, CELL_SPICE):
        if not path.is_file():
            fail(f"missing {path}")
    arguments.verilog.parent.mkdir(parents=True, exist_ok=True)
    build(arguments.rtl.resolve(), arguments.output, arguments.verilog.resolve())


if __name__ == "__main__":
    main()
