#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py : flow's gate netlist to kit-cell SPICE
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

TOP = "vaslo_logic"
PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"

PORT_ORDER = ([f"t{k}" for k in range(1, 16)] + ["tm"]
              + [f"sel{k}" for k in range(4)] + ["ck", "rst_n", "pd"]
              + [f"d{k}" for k in range(4)] + ["rdy", "wake"])

# Escaped names run to the next white space; plain ones may carry a bit.
NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\d+\])?)"


class MappingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------------
def read_kit_ports(path):
    """{cell: [pins]} from the .subckt lines of the kit's cell SPICE."""
    if not os.path.isfile(path):
        raise MappingError(f"kit cell SPICE not found: {path}")

    ports = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                current = None
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = [w for w in words[2:] if "=" not in w]
            elif words[0] == "+" and current is not None:
                ports[current] += [w for w in words[1:] if "=" not in w]
            elif not words[0].startswith("+"):
                current = None

    if not ports:
        raise MappingError(f"no .subckt found in {path}")
    return ports


def read_directions(path, cells):
    """{cell: {pin: direction}} from the kit's Liberty, for the cells asked."""
    if not os.path.isfile(path):
        raise MappingError(f"kit Liberty not found: {path}")

    directions = {}
    cell = pin = None
    cell_line = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_line = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    direction_line = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?\s*;')
    with open(path) as handle:
        for line in handle:
            found = cell_line.match(line)
            if found:
                cell = found.group(1) if found.group(1) in cells else None
                pin = None
                continue
            if cell is None:
                continue
            found = pin_line.match(line)
            if found:
                pin = found.group(1)
                continue
            found = direction_line.match(line)
            if found and pin is not None:
                directions.setdefault(cell, {})[pin] = found.group(1)
                pin = None

    missing = sorted(set(cells) - set(directions))
    if missing:
        raise MappingError(f"no Liberty cell for {', '.join(missing)}")
    return directions


# ----------------------------------------------------------------------------
# Verilog reading
# ----------------------------------------------------------------------------
def flat(name):
    """t[3] -> t3, an escaped name without its backslash."""
    name = re.sub(r"\s+", "", name.lstrip("\\"))
    return re.sub(r"\[(\d+)\]$", r"\1", name)


def read_module(text):
    """Ports, their directions and the instances of the one module TOP."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"^\s*module\s+(\S+?)\s*\(", text, re.M)
    if modules != [TOP]:
        raise MappingError(f"modules {modules}, not the one module {TOP}")
    body = text[text.index("module"):]
    if "endmodule" not in body:
        raise MappingError("no endmodule")
    body = body[:body.index("endmodule")]
    statements = [s.strip() for s in body.split(";")][1:]

    directions = {}
    instances = []
    for statement in statements:
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "inout"):
            found = re.fullmatch(r"(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)",
                                 statement)
            if not found:
                raise MappingError(f"unread declaration: {statement}")
            kind, high, low, name = found.groups()
            if kind == "inout":
                raise MappingError(f"port {name} is inout")
            if high is None:
                bits = [name]
            else:
                high, low = int(high), int(low)
                if high < low:
                    raise MappingError(f"port {name} is declared ascending")
                bits = [f"{name}{k}" for k in range(low, high + 1)]
            for bit in bits:
                directions[bit] = kind
        elif words[0] == "wire":
            continue
        elif words[0] == "assign":
            raise MappingError(f"assign in the gate netlist: {statement}")
        else:
            instances.append(read_instance(statement))

    if sorted(directions) != sorted(PORT_ORDER):
        missing = sorted(set(PORT_ORDER) - set(directions))
        extra = sorted(set(directions) - set(PORT_ORDER))
        raise MappingError(f"port set differs: missing {missing}, unexpected {extra}")
    return directions, instances


def read_instance(statement):
    found = re.fullmatch(rf"(\S+)\s+({NAME})\s*\((.*)\)", statement, re.S)
    if not found:
        raise MappingError(f"unread statement: {statement[:80]}")
    kind, name, body = found.groups()
    pins = {}
    for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({NAME})?\s*\)", body):
        if pin in pins:
            raise MappingError(f"{name} connects {pin} twice")
        pins[pin] = net
    rest = re.sub(rf"\.(\w+)\s*\(\s*({NAME})?\s*\)", "", body)
    if rest.replace(",", "").strip():
        raise MappingError(f"{name}: unread connection {rest.strip()[:60]}")
    return kind, name.strip(), pins


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------
def build(verilog, kit_spice, kit_liberty):
    directions, instances = read_module(verilog)
    kinds = sorted({kind for kind, _, _ in instances})
    for kind in kinds:
        if not kind.startswith(PREFIX):
            raise MappingError(f"cell type {kind} is not a kit standard cell")
    ports = read_kit_ports(kit_spice)
    for kind in kinds:
        if kind not in ports:
            raise MappingError(f"cell type {kind} has no subckt in the kit SPICE")
    pin_directions = read_directions(kit_liberty, kinds)

    def node(net):
        name = flat(net)
        if name in directions:
            return name
        name = re.sub(r"[^A-Za-z0-9]", "_", name)
        return name if name[0].isalpha() and name not in ("vdd", "vss") else "n" + name

    drivers = {port: [f"port {port}"] for port, kind in directions.items() if kind == "input"}
    loads = {port: 1 for port, kind in directions.items() if kind == "output"}
    origin = {}
    cells = []
    for kind, name, pins in instances:
        instance = "x" + re.sub(r"[^A-Za-z0-9]", "_", name.lstrip("\\").strip())
        if instance in {cell[0] for cell in cells}:
            raise MappingError(f"instances map to one name {instance}")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise MappingError(f"{name} connects supply pin {pin} in the netlist")
                nodes.append(SUPPLY_PINS[pin])
                continue
            direction = pin_directions[kind].get(pin)
            if direction not in ("input", "output"):
                raise MappingError(f"{kind}.{pin} has direction {direction!r}")
            net = pins.get(pin)
            if net is None:
                if direction == "input":
                    raise MappingError(f"{name} ({kind}) leaves input {pin} unconnected")
                nodes.append(f"{instance}_{pin.lower()}_open")
                continue
            spice = node(net)
            if origin.setdefault(spice, flat(net)) != flat(net):
                raise MappingError(f"nets {origin[spice]} and {flat(net)} map to one node")
            if direction == "output":
                drivers.setdefault(spice, []).append(f"{name}.{pin}")
            else:
                loads[spice] = loads.get(spice, 0) + 1
            nodes.append(spice)
        unknown = set(pins) - set(ports[kind])
        if unknown:
            raise MappingError(f"{kind} has no pin {', '.join(sorted(unknown))}")
        cells.append((instance, name, nodes, kind))

    for net in sorted(set(drivers) | set(loads)):
        count = len(drivers.get(net, []))
        if count == 0:
            raise MappingError(f"net {net} has no driver")
        if count > 1:
            raise MappingError(f"net {net} has {count} drivers: {', '.join(drivers[net])}")
    return cells


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def wrap(words, first, width=100):
    lines = []
    line = first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def write(cells, source, out_path):
    lines = [
        "* " + "-" * 76,
        "* vaslo_logic.spice : logic as kit standard cells",
        "* " + "-" * 76,
        "* Generated by rtl/gates_to_spice.py from the flow's final netlist. Do not",
        "* edit. The kit cells are supplied at simulation time, and no wire load is",
        "* added.",
        f"* source: {source}",
        "",
    ]
    lines += wrap(PORT_ORDER + ["vdd", "vss"], f".subckt {TOP}")
    lines.append("")
    for instance, _, nodes, kind in cells:
        lines += wrap(nodes + [kind], instance)
    lines += ["", f".ends {TOP}"]
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the flow's gate netlist as kit-cell SPICE.")
    parser.add_argument("netlist", help="structural Verilog of vaslo_logic")
    parser.add_argument("-o", dest="output", required=True, help="SPICE file to write")
    parser.add_argument("--kit", help="kit cell library folder (default from $PDK_ROOT)")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("gates_to_spice: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 2
        kit = os.path.join(root, KIT)

    try:
        with open(args.netlist) as handle:
            verilog = handle.read()
        cells = build(verilog, os.path.join(kit, "spice", "sky130_fd_sc_hd.spice"),
                      os.path.join(kit, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"))
    except (MappingError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    write(cells, args.netlist, args.output)
    print(f"gates_to_spice: {len(cells)} cells -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
