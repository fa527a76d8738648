#!/usr/bin/env python3
import re
import sys
import tomllib
from pathlib import Path

USAGE = "usage: cell_netlist.py NETLIST.v KIT_CELLS.spice CONFIG.toml OUTPUT.spice"
SUBCKT = "wake_seq_cells"
# one port a net: bias_on is the net en, and mute is the net fc, in the routed layout
PORTS = ["VDD", "VSS", "clk", "en", "tsel[1]", "tsel[0]", "lin", "lin_trim[2]", "lin_trim[1]", "lin_trim[0]",
         "boost", "fc", "sel_det", "sel_vb", "ready", "lin_on", "lin_code[2]", "lin_code[1]", "lin_code[0]"]
ALIASES = {"bias_on": "en", "mute": "fc"}
SUPPLY_PINS = {"VPWR", "VGND", "VPB", "VNB"}
NO_DEVICES = re.compile(r"sky130_fd_sc_hd__fill_\d+$")


class NetlistError(RuntimeError):
    pass


def kit_pin_orders(path):
    orders = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def identifier(text):
    """A Verilog name, escaped or plain, with the escape's backslash and space taken off."""
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_verilog(text):
    """Module ports, assigns and cell instances of a flat structural netlist."""
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError("no module in the netlist")
    body = module.group(3)

    ports = []
    for direction, width, names in re.findall(r"\b(input|output|inout)\s+(\[\d+:\d+\])?\s*([^;]+);", body):
        for name in (identifier(item) for item in names.split(",")):
            if width:
                high, low = (int(value) for value in width[1:-1].split(":"))
                ports += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
            else:
                ports.append(name)

    assigns = {identifier(left): identifier(right)
               for left, right in re.findall(r"\bassign\s+(\S+(?: )?)\s*=\s*(\S+(?: )?)\s*;", body)}

    instances = []
    for master, name, pins in re.findall(r"\b(sky130_\w+)\s+(\\\S+ |\S+)\s*\((.*?)\);", body, re.S):
        connections = {pin: identifier(net)
                       for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+ |[^()\s]+)\s*\)", pins)}
        instances.append((master, identifier(name), connections))
    if not instances:
        raise NetlistError("no cell instances in the netlist")
    return ports, assigns, instances


def extracted_cells(config):
    data = tomllib.loads(Path(config).read_text())
    return {cell["name"] for cell in data.get("cell", []) if cell.get("parasitics") == "c"}


def write_subckt(ports, assigns, instances, orders, listed):
    if assigns != ALIASES:
        raise NetlistError(f"the netlist joins {assigns}, expected {ALIASES}")
    if sorted(set(ports) - set(ALIASES)) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(ports)} do not match {PORTS} and {sorted(ALIASES)}")

    lines = [f"* {SUBCKT}: the routed sequencer as kit cells, written by flow/cell_netlist.py from the flow's",
             "* netlist. Fill cells hold no device and are left out.",
             f".subckt {SUBCKT} " + " ".join(node(port) for port in PORTS)]
    for master, name, connections in instances:
        if NO_DEVICES.match(master):
            continue
        if master not in orders:
            raise NetlistError(f"{master} is not in the kit's cell netlist")
        if master not in listed:
            raise NetlistError(f"{master} has no [[cell]] entry with parasitics = \"c\" in the configuration")
        # the netlist leaves out a pin that it doesn't use, such as conb_1's LO, so it gets a node of its own
        nets = [node(ALIASES.get(connections[pin], connections[pin])) if pin in connections
                else node(f"{name}_{pin}_open") for pin in orders[master]]
        unpowered = SUPPLY_PINS.intersection(orders[master]) - set(connections)
        if unpowered:
            raise NetlistError(f"{name} ({master}) has no connection on {', '.join(sorted(unpowered))}")
        lines.append(f"x{node(name)} {' '.join(nets)} {master}")
    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 5:
        print(USAGE, file=sys.stderr)
        return 2
    netlist, kit, config, output = argv[1:]
    try:
        ports, assigns, instances = parse_verilog(Path(netlist).read_text())
        text = write_subckt(ports, assigns, instances, kit_pin_orders(kit), extracted_cells(config))
    except (OSError, NetlistError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
