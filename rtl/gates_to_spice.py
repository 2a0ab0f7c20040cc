#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py : gate netlist to kit-cell SPICE
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys

TOP = "vaslo_logic"
PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
LOAD_PER_FANOUT_FF = 1.5

PORT_ORDER = ([f"t{k}" for k in range(1, 16)] + ["tm"]
              + [f"sel{k}" for k in range(4)] + ["ck", "rst_n"]
              + [f"d{k}" for k in range(4)])


class MappingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell ports
# ----------------------------------------------------------------------------
def read_kit_ports(path):
    """Return {cell: [pins]} from the .subckt lines of the kit's cell SPICE."""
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


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def port_bit_names(module):
    """Map each port bit to its flat name (t[3] -> t3) and check the set."""
    names = {}
    directions = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        if info.get("upto"):
            raise MappingError(f"port {port} is declared ascending")
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{offset + index}"
            if not isinstance(bit, int):
                raise MappingError(f"port {name} is tied to constant {bit!r}")
            if bit in names:
                raise MappingError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            directions[name] = info["direction"]

    found = sorted(directions)
    if found != sorted(PORT_ORDER):
        missing = sorted(set(PORT_ORDER) - set(found))
        extra = sorted(set(found) - set(PORT_ORDER))
        raise MappingError(f"port set differs: missing {missing}, unexpected {extra}")
    return names, directions


def net_name(bit, port_names):
    if bit in port_names:
        return port_names[bit]
    return f"n{bit}"


def build(netlist_path, kit_path):
    with open(netlist_path) as handle:
        try:
            design = json.load(handle)
        except json.JSONDecodeError as error:
            raise MappingError(f"{netlist_path}: not a Yosys JSON netlist ({error})")

    if TOP not in design.get("modules", {}):
        raise MappingError(f"{netlist_path}: no module {TOP}")
    module = design["modules"][TOP]
    kit = read_kit_ports(kit_path)
    port_names, port_directions = port_bit_names(module)

    # ------------------------------------------------------------------------
    # Instances
    # ------------------------------------------------------------------------
    instances = []
    drivers = {}
    fanout = {}
    for port, direction in port_directions.items():
        if direction == "input":
            drivers[port] = [f"port {port}"]
        elif direction == "output":
            fanout[port] = fanout.get(port, 0) + 1
        else:
            raise MappingError(f"port {port} has direction {direction}")

    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if not kind.startswith(PREFIX):
            raise MappingError(f"cell {cell_name} of type {kind} is not a kit standard cell")
        if kind not in kit:
            raise MappingError(f"cell type {kind} has no subckt in the kit SPICE")
        instance = f"x{number}"

        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise MappingError(f"{cell_name}.{pin} is {len(bits)} bits wide")
            bit = bits[0]
            if not isinstance(bit, int):
                raise MappingError(f"{cell_name}.{pin} is tied to constant {bit!r} "
                                   "(constants must come from tie cells)")
            if pin not in kit[kind]:
                raise MappingError(f"{kind} has no pin {pin}")
            direction = cell.get("port_directions", {}).get(pin)
            if direction not in ("input", "output"):
                raise MappingError(f"{cell_name}.{pin} has unknown direction {direction!r}")
            net = net_name(bit, port_names)
            pins[pin] = net
            if direction == "output":
                drivers.setdefault(net, []).append(f"{instance}.{pin}")
            else:
                fanout[net] = fanout.get(net, 0) + 1

        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise MappingError(f"{cell_name} connects supply pin {pin} in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            elif cell.get("port_directions", {}).get(pin) == "output":
                nodes.append(f"{instance}_{pin.lower()}_open")
            else:
                raise MappingError(f"{cell_name} ({kind}) leaves pin {pin} unconnected")
        instances.append((instance, nodes, kind))

    # ------------------------------------------------------------------------
    # Net checks
    # ------------------------------------------------------------------------
    for net in sorted(set(drivers) | set(fanout)):
        count = len(drivers.get(net, []))
        if count == 0:
            raise MappingError(f"net {net} has no driver")
        if count > 1:
            raise MappingError(f"net {net} has {count} drivers: {', '.join(drivers[net])}")
    return instances, fanout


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


def write(instances, fanout, netlist_path, out_path):
    lines = [
        "* " + "-" * 76,
        "* vaslo_logic.spice : logic as kit standard cells",
        "* " + "-" * 76,
        f"* Generated by rtl/gates_to_spice.py from {netlist_path}. Do not edit.",
        "* The kit cells are supplied at simulation time.",
        "",
    ]
    lines += wrap(PORT_ORDER + ["vdd", "vss"], f".subckt {TOP}")
    lines.append("")

    lines.append("* kit cells")
    for instance, nodes, kind in instances:
        lines += wrap(nodes + [kind], instance)
    lines.append("")

    lines.append(f"* estimated wire loads, {LOAD_PER_FANOUT_FF} fF per fan-out")
    for net in sorted(fanout, key=lambda n: (n.startswith("n"), len(n), n)):
        farads = LOAD_PER_FANOUT_FF * fanout[net]
        lines.append(f"cw_{net} {net} vss {farads:g}f")
    lines.append("")
    lines.append(f".ends {TOP}")

    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic as kit-cell SPICE.")
    parser.add_argument("netlist", help="Yosys JSON gate netlist")
    parser.add_argument("output", nargs="?", help="SPICE file to write")
    parser.add_argument("-o", dest="output_option", help="SPICE file to write")
    parser.add_argument("--kit", help="kit cell SPICE (default from $PDK_ROOT)")
    args = parser.parse_args(argv)
    args.output = args.output or args.output_option
    if not args.output:
        parser.error("no output file given")

    kit_path = args.kit
    if kit_path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("gates_to_spice: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 2
        kit_path = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    try:
        instances, fanout = build(args.netlist, kit_path)
    except (MappingError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    write(instances, fanout, args.netlist, args.output)
    print(f"gates_to_spice: {len(instances)} cells, {len(fanout)} loaded nets -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
