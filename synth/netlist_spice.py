#!/usr/bin/env python3
# ============================================================================
# netlist_spice.py   Yosys JSON gate netlist to a SPICE subcircuit
# ============================================================================

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": 0, "VPB": 0, "VGND": 1, "VNB": 1}
TIE_CELL = ("sky130_fd_sc_hd__conb_1", "HI", "LO")
BUFFER_CELL = ("sky130_fd_sc_hd__buf_2", "A", "X")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_cell_ports(text):
    """Port order of every .subckt in a SPICE cell library."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError("no .subckt found in the cell library")
    return cells


def read_module(text, top):
    """The top module, and the pin directions of the cells that the file defines."""
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist is not valid JSON: {error}") from error
    try:
        module = design["modules"][top]
        module["ports"], module["cells"]
        directions = {
            name: {pin: port["direction"] for pin, port in cell.get("ports", {}).items()}
            for name, cell in design["modules"].items() if name != top
        }
    except (KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"module {top} with ports and cells not found") from error
    return module, directions


# ----------------------------------------------------------------------------
# Port bits
# ----------------------------------------------------------------------------

def port_bits(module):
    """Bit names of every port (trim[4] becomes trim4), with their nets."""
    bits = {}
    for name, port in module["ports"].items():
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name} has direction {port.get('direction')}")
        nets = port["bits"]
        offset = port.get("offset", 0)
        upto = port.get("upto", 0)
        for position, net in enumerate(nets):
            if len(nets) == 1:
                bit = name
            else:
                index = offset + (len(nets) - 1 - position if upto else position)
                bit = f"{name}{index}"
            bits[bit.lower()] = (port["direction"], net)
    return bits


def sanitize(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower()).strip("_") or "net"


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(module, cell_ports, subckt, order, supplies, wire_base=0.0, wire_per_load=0.0, library=None):
    """Returns the subcircuit text and the number of kit cells."""
    bits = port_bits(module)
    ordered = [name.lower() for name in order]
    if sorted(ordered) != sorted(bits):
        missing = sorted(set(bits) - set(ordered))
        extra = sorted(set(ordered) - set(bits))
        raise NetlistError(f"port list does not match the module: missing {missing}, unknown {extra}")

    names = {}
    used = set(ordered) | {name.lower() for name in supplies}
    instances = []
    loads = {}

    def unique(name):
        candidate = name
        suffix = 1
        while candidate in used:
            candidate = f"{name}_{suffix}"
            suffix += 1
        used.add(candidate)
        return candidate

    # Port nets, inputs first, so a net shared by two ports is named once
    aliases = []
    for direction in ("input", "output"):
        for name in ordered:
            port_direction, net = bits[name]
            if port_direction != direction:
                continue
            if isinstance(net, str):
                aliases.append((net, name))
            elif net in names:
                aliases.append((net, name))
            else:
                names[net] = name

    # Readable names for the remaining nets
    for netname, entry in module.get("netnames", {}).items():
        if entry.get("hide_name", 1):
            continue
        for position, net in enumerate(entry["bits"]):
            if isinstance(net, int) and net not in names:
                label = netname if len(entry["bits"]) == 1 else f"{netname}_{position}"
                names[net] = unique(sanitize(label))

    tie = {}

    def net_name(net, where):
        if isinstance(net, str):
            if net not in ("0", "1"):
                raise NetlistError(f"{where} is driven by the undefined value {net!r}")
            if not tie:
                tie["1"] = unique("tie_hi")
                tie["0"] = unique("tie_lo")
            return tie[net]
        if not isinstance(net, int):
            raise NetlistError(f"{where} has a malformed bit {net!r}")
        if net not in names:
            names[net] = unique(f"n{net}")
        return names[net]

    # Kit cells
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell.get("type", "")
        if kind not in cell_ports:
            raise NetlistError(f"cell {cell_name} has type {kind!r}, which the kit library lacks")
        connections = cell.get("connections", {})
        directions = dict((library or {}).get(kind, {}))
        directions.update(cell.get("port_directions", {}))
        for pin in connections:
            if pin not in cell_ports[kind]:
                raise NetlistError(f"cell {cell_name} ({kind}) has no pin {pin}")
        pins = []
        for pin in cell_ports[kind]:
            if pin in POWER_PINS:
                pins.append(supplies[POWER_PINS[pin]])
            elif pin in connections:
                net = connections[pin]
                if len(net) != 1:
                    raise NetlistError(f"cell {cell_name} pin {pin} has {len(net)} bits")
                pins.append(net_name(net[0], f"cell {cell_name} pin {pin}"))
                if directions.get(pin) != "output":
                    loads[pins[-1]] = loads.get(pins[-1], 0) + 1
            elif directions.get(pin) == "output":
                pins.append(unique(f"open_{index}_{pin.lower()}"))
            else:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is not connected")
        instances.append((kind, pins))

    # Buffers for ports that share a net or carry a constant
    for net, name in aliases:
        source = net_name(net, f"port {name}")
        buffer_kind, buffer_in, buffer_out = BUFFER_CELL
        if buffer_kind not in cell_ports:
            raise NetlistError(f"{buffer_kind} is needed for port {name} but not in the kit library")
        pins = []
        for pin in cell_ports[buffer_kind]:
            if pin in POWER_PINS:
                pins.append(supplies[POWER_PINS[pin]])
            else:
                pins.append({buffer_in: source, buffer_out: name}[pin])
        loads[source] = loads.get(source, 0) + 1
        instances.append((buffer_kind, pins))

    # Tie cell for constants
    if tie:
        tie_kind, high, low = TIE_CELL
        if tie_kind not in cell_ports:
            raise NetlistError(f"{tie_kind} is needed for constants but not in the kit library")
        pins = []
        for pin in cell_ports[tie_kind]:
            if pin in POWER_PINS:
                pins.append(supplies[POWER_PINS[pin]])
            else:
                pins.append({high: tie["1"], low: tie["0"]}[pin])
        instances.append((tie_kind, pins))

    # Text
    lines = [f".subckt {subckt} " + " ".join(ordered + list(supplies))]
    for number, (kind, pins) in enumerate(instances):
        lines.append(f"x{number} " + " ".join(pins) + f" {kind}")
    if wire_base > 0.0 or wire_per_load > 0.0:
        lines.append("* estimated wire loads")
        for number, net in enumerate(sorted(loads)):
            farads = (wire_base + wire_per_load * loads[net]) * 1e-15
            lines.append(f"cw{number} {net} {supplies[1]} {farads:.3g}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n", len(instances)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON gate netlist to a SPICE subcircuit")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--cells", required=True, help="SPICE library of the kit cells")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--ports", required=True, help="signal port bits in subcircuit order")
    parser.add_argument("--supplies", default="vddd vss", help="power and ground port names")
    parser.add_argument("--wire-base", type=float, default=0.0, help="wire load of every net, fF")
    parser.add_argument("--wire-per-load", type=float, default=0.0, help="wire load per input pin, fF")
    parser.add_argument("--title", default="", help="description for the banner")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    supplies = args.supplies.split()
    if len(supplies) != 2:
        parser.error("--supplies takes a power and a ground name")
    try:
        with open(args.cells) as handle:
            cell_ports = read_cell_ports(handle.read())
        with open(args.netlist) as handle:
            module, library = read_module(handle.read(), args.top)
        text, count = convert(module, cell_ports, args.name, args.ports.split(), supplies,
                              args.wire_base, args.wire_per_load, library)
    except (OSError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    file_name = args.output.rsplit("/", 1)[-1]
    rule = "* " + "=" * 76
    banner = [rule, f"* {file_name}   {args.title or 'Gate netlist of kit cells'}", rule, ""]
    with open(args.output, "w") as handle:
        handle.write("\n".join(banner) + "\n" + text)
    print(f"{args.name}: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
