#!/usr/bin/env python3
# Yosys JSON to SPICE netlister

import argparse
import json
import os
import re
import sys
from pathlib import Path

PROG = "netlist_spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
SUPPLY_PORTS = ["vdd", "vss"]
PARAMETER = re.compile(r"^\w+=")
TRANSISTOR_MODEL = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def report(message):
    print(f"{PROG}: {message}", file=sys.stderr, flush=True)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{what} not found: {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {what} {path}: {error}")


def spice_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell_library(path):
    """Return {cell: (pins, devices)} from a SPICE cell library."""
    cells = {}
    current = None
    for line in spice_lines(read_text(path, "cell library")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path}: malformed .subckt line: {line}")
            pins = [word for word in words[2:] if not PARAMETER.match(word)]
            current = words[1]
            cells[current] = (pins, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            nodes = [word for word in words[1:] if not PARAMETER.match(word)]
            if len(nodes) < (2 if keyword[0] == "x" else 5):
                raise NetlistError(f"{path}: malformed device line: {line}")
            model = nodes[-1] if keyword[0] == "x" else nodes[4]
            cells[current][1].append(model)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def count_transistors(cell, library, seen=()):
    if cell in seen:
        raise NetlistError(f"cell {cell} instantiates itself")
    total = 0
    for model in library[cell][1]:
        if TRANSISTOR_MODEL.match(model):
            total += 1
        elif model in library:
            total += count_transistors(model, library, seen + (cell,))
    return total


def read_design(path):
    try:
        design = json.loads(read_text(path, "netlist"))
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no modules, so it is not a Yosys JSON netlist")
    return design["modules"]


def is_blackbox(module):
    attributes = module.get("attributes", {})
    return isinstance(attributes, dict) and "blackbox" in attributes


def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} not found")
        return top
    candidates = [name for name, module in modules.items() if not is_blackbox(module)]
    marked = [name for name in candidates if "top" in modules[name].get("attributes", {})]
    if len(marked) == 1:
        return marked[0]
    if len(candidates) == 1:
        return candidates[0]
    raise NetlistError(f"cannot tell the top module among {candidates}, give --top")


def spice_safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def single_bit(bits, where):
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"{where} is not a single bit: {bits}")
    bit = bits[0]
    if isinstance(bit, str):
        raise NetlistError(f"{where} is tied to constant '{bit}', map constants to tie cells")
    if not isinstance(bit, int):
        raise NetlistError(f"{where} has a bad bit {bit!r}")
    return bit


def port_nets(module):
    """Return the subcircuit port list and a bit-to-name map for the ports."""
    names = {}
    ports = []
    for port, details in module["ports"].items():
        bits = details["bits"]
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}[{index}]"
            name = spice_safe(port if len(bits) == 1 else f"{port}_{index}")
            bit = single_bit([bit], f"port {label}")
            if name.lower() in SUPPLY_PORTS:
                raise NetlistError(f"port {label} clashes with the supply port {name}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} are the same net")
            if name.lower() in (taken.lower() for taken in ports):
                raise NetlistError(f"port {label} clashes with another port named {name}")
            names[bit] = name
            ports.append(name)
    return ports + SUPPLY_PORTS, names


def internal_nets(module, names):
    """Name the remaining nets after their wires where the name is free."""
    taken = {name.lower() for name in names.values()} | set(SUPPLY_PORTS)
    for wire, details in module.get("netnames", {}).items():
        bits = details["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = f"n{bit}"
            if not details.get("hide_name", 1):
                candidate = spice_safe(wire if len(bits) == 1 else f"{wire}_{index}")
                if candidate.lower() not in taken and not re.fullmatch(r"n\d+", candidate):
                    name = candidate
            names[bit] = name
            taken.add(name.lower())
    return names


def net_name(names, bit):
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def output_pins(modules, cell):
    """Pins known to be outputs, from the cell or from its black-box module."""
    directions = dict(cell.get("port_directions", {}))
    box = modules.get(cell["type"])
    if isinstance(box, dict):
        for pin, details in box.get("ports", {}).items():
            directions.setdefault(pin, details.get("direction"))
    return {pin for pin, direction in directions.items() if direction == "output"}


def instance_lines(modules, module, library, names):
    lines = []
    transistors = 0
    used = set()
    hidden = 0
    for cell_name, cell in module.get("cells", {}).items():
        cell_type = cell["type"]
        if cell_type not in library:
            raise NetlistError(f"cell {cell_name} has unknown type {cell_type}")
        pins = library[cell_type][0]
        connections = cell["connections"]
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no connection list")

        # Name the instance
        if cell.get("hide_name", 1):
            hidden += 1
            instance = f"Xu{hidden}"
        else:
            instance = "X" + spice_safe(cell_name)
        if instance.lower() in used:
            raise NetlistError(f"instance name {instance} is used twice")
        used.add(instance.lower())

        # Check pins against the cell
        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has no pin {', '.join(extra)}")
        outputs = output_pins(modules, cell)

        # Place every pin
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                where = f"pin {pin} of cell {cell_name} ({cell_type})"
                nodes.append(net_name(names, single_bit(connections[pin], where)))
            elif pin in outputs:
                nodes.append(f"{instance[1:]}_{pin}_open")
            else:
                raise NetlistError(f"cannot place pin {pin} of cell {cell_name} ({cell_type}): "
                                   "it is not connected and not known to be an output")
        lines.append(" ".join([instance] + nodes + [cell_type]))
        transistors += count_transistors(cell_type, library)
    if not lines:
        raise NetlistError("the module contains no cells")
    return lines, transistors


def source_files(module):
    source = module.get("attributes", {}).get("src", "")
    return sorted({part.split(":")[0] for part in source.split("|") if part})


def build(netlist_path, library_path, top=None):
    modules = read_design(netlist_path)
    library = read_cell_library(library_path)
    try:
        top = pick_top(modules, top)
        module = modules[top]
        ports, names = port_nets(module)
        names = internal_nets(module, names)
        lines, transistors = instance_lines(modules, module, library, names)
        sources = ", ".join(source_files(module)) or "unknown RTL"
    except (KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"{netlist_path}: malformed netlist: {error!r}")

    text = [
        f"* {top}: generated by scripts/netlist_spice.py from {netlist_path} ({sources})",
        "* Do not edit. The sky130_fd_sc_hd cells must be loaded by the simulator.",
        f"* {len(lines)} cells, {transistors} transistors",
        f".subckt {top} {' '.join(ports)}",
        *lines,
        f".ends {top}",
    ]
    return "\n".join(text) + "\n", len(lines), transistors


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells was given")
    return str(Path(root) / KIT_CELLS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn a Yosys JSON netlist of hd cells into a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", help="SPICE file to write (default: standard output)")
    parser.add_argument("--cells", help="SPICE cell library (default: the hd library under $PDK_ROOT)")
    parser.add_argument("--top", help="module to write (default: the top module)")
    arguments = parser.parse_args(argv)

    try:
        library = arguments.cells or default_library()
        report(f"reading {arguments.netlist} with cells from {library}")
        text, cells, transistors = build(arguments.netlist, library, arguments.top)

        # Write the subcircuit
        if arguments.output:
            output = Path(arguments.output)
            output.parent.mkdir(parents=True, exist_ok=True)
            partial = output.with_name(output.name + ".partial")
            partial.write_text(text)
            partial.replace(output)
            report(f"wrote {output}: {cells} cells, {transistors} transistors")
        else:
            sys.stdout.write(text)
    except (NetlistError, OSError) as error:
        report(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
