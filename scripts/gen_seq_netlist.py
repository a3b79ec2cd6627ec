#!/usr/bin/env python3
"""Sequencer gate netlist writer

Types out the sequencer that Yosys mapped to sky130_fd_sc_hd cells as one
subcircuit of the kit's cells, each instance written by port name from the
kit's .subckt line, with an estimated wire load on every net.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCIRCUIT = "bearf_seq_gates"
TOP = "bearf_seq"
RAILS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Wire load rule
# A net is taken as about 6 um of met1 and 3 um more for each cell input it
# drives, and a net on a port of the block as 12 um more for the run to its
# edge, in the flow's 40 by 40 um core. The flow's sky130hd layer RC gives
# met1 0.172 fF/um and met2 0.136 fF/um, so 0.17 fF/um is used.
WIRE_FIXED_FF = 1.0
WIRE_PER_LOAD_FF = 0.5
WIRE_PORT_FF = 2.0


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Port order of every subcircuit in the kit's cell netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"can't read the kit's cell netlist: {error}") from None
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+[^\s]+)*)[ \t]*$", text):
        ports[match[1]] = match[2].split()
    if not ports:
        raise NetlistError(f"{path} holds no .subckt line")
    return ports


def spice_name(name):
    return re.sub(r"\W+", "_", name).strip("_")


class Nets:
    """SPICE names of the mapped netlist's bits, ports first, then the design's own names."""

    def __init__(self, module):
        self.names = {}
        taken = {"vdd", "vss", "0", "gnd"}
        for port, entry in module["ports"].items():
            if len(entry["bits"]) != 1:
                raise NetlistError(f"port {port} has {len(entry['bits'])} bits; the subcircuit takes single-bit ports")
            self._name(entry["bits"][0], port.upper(), taken, f"port {port}")
        for name, entry in sorted(module.get("netnames", {}).items()):
            if entry.get("hide_name"):
                continue
            bits = entry["bits"]
            for index, bit in enumerate(bits):
                word = spice_name(name if len(bits) == 1 else f"{name}_{index}").lower()
                self._name(bit, word, taken, f"net {name}")
        self.taken = taken

    def _name(self, bit, name, taken, what):
        if not isinstance(bit, int) or bit in self.names:
            return
        if not name or name.lower() in taken:
            raise NetlistError(f"{what} gives the SPICE name {name!r}, which is empty or already taken")
        taken.add(name.lower())
        self.names[bit] = name

    def of(self, bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant {bit!r}; Yosys must map ties to conb_1")
        if bit not in self.names:
            name = f"n{bit}"
            if name in self.taken:
                raise NetlistError(f"the SPICE name {name} of bit {bit} is already taken")
            self.taken.add(name)
            self.names[bit] = name
        return self.names[bit]


def instance_name(name, number, taken):
    plain = spice_name(name).lower() if not name.startswith("$") else ""
    word = f"x{plain}" if plain else f"xg{number}"
    if word in taken:
        raise NetlistError(f"two instances would both be called {word}")
    taken.add(word)
    return word


def gate_lines(module, kit_ports):
    """Instance lines in the kit's port order, and the loads and drivers of each net."""
    nets = Nets(module)
    lines, loads, drivers, taken = [], {}, {}, set()
    for number, (name, cell) in enumerate(module.get("cells", {}).items(), 1):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's netlist does not have")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        order = kit_ports[kind]
        if unknown := [pin for pin in connections if pin not in order]:
            raise NetlistError(f"cell {name} ({kind}) connects {', '.join(unknown)}, which is no port of the kit's {kind}")
        words = [instance_name(name, number, taken)]
        for pin in order:
            if pin in RAILS:
                words.append(RAILS[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is unconnected" if not bits
                                   else f"pin {pin} of cell {name} ({kind}) has {len(bits)} bits")
            net = nets.of(bits[0], f"pin {pin} of cell {name}")
            direction = directions.get(pin)
            if direction == "input":
                loads[net] = loads.get(net, 0) + 1
            elif direction == "output":
                drivers.setdefault(net, []).append(name)
            else:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) has no input or output direction")
            words.append(net)
        words.append(kind)
        lines.append(" ".join(words) + " $ drive chosen by synthesis")
    return lines, loads, drivers


def check_nets(module, loads, drivers):
    inputs = {port.upper() for port, entry in module["ports"].items() if entry["direction"] == "input"}
    outputs = {port.upper() for port, entry in module["ports"].items() if entry["direction"] == "output"}
    if odd := set(port.upper() for port in module["ports"]) - inputs - outputs:
        raise NetlistError(f"port {', '.join(sorted(odd))} is neither input nor output")
    for net in sorted(set(loads) | set(drivers) | inputs | outputs):
        driven = drivers.get(net, [])
        if net in inputs and driven:
            raise NetlistError(f"input port {net} is also driven by {', '.join(driven)}")
        if net not in inputs and len(driven) != 1:
            raise NetlistError(f"net {net} has {len(driven)} drivers ({', '.join(driven) or 'none'})")
        if net not in outputs and not loads.get(net):
            raise NetlistError(f"net {net} drives no cell input")


def wire_lines(module, loads, drivers):
    ports = [port.upper() for port in module["ports"]]
    inner = [net for net in dict.fromkeys([*drivers, *loads]) if net not in ports]
    lines = []
    for net in ports + inner:
        count = loads.get(net, 0)
        farads = WIRE_FIXED_FF + WIRE_PER_LOAD_FF * count + (WIRE_PORT_FF if net in ports else 0.0)
        inputs = f"{count} cell input{'s' * (count != 1)}" if count else "no cell input"
        lines.append(f"cw_{net.lower()} {net} VSS {farads:g}f $ {'port net' if net in ports else 'net'}, {inputs}")
    return lines


def netlist(design, kit_ports, top=TOP, name=SUBCIRCUIT):
    """The whole subcircuit as text, or NetlistError."""
    module = design.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"the gate netlist has no module {top}")
    instances, loads, drivers = gate_lines(module, kit_ports)
    if not instances:
        raise NetlistError(f"module {top} holds no cell")
    check_nets(module, loads, drivers)
    ports = " ".join(port.upper() for port in module["ports"])
    lines = [
        f"* {name}, the power sequencer in sky130_fd_sc_hd cells",
        "* Generated by scripts/gen_seq_netlist.py from Yosys's mapping of rtl/bearf_seq.sv"
        " (scripts/synth_seq.sh); edit those, not this file.",
        f".subckt {name} {ports} VDD VSS",
        "",
        "* kit cells, ports in the order of the kit's .subckt lines",
        *instances,
        "",
        f"* wire loads, {WIRE_FIXED_FF:g} fF and {WIRE_PER_LOAD_FF:g} fF for each cell input on the net,"
        f" {WIRE_PORT_FF:g} fF more on a port net",
        "* These are about 6 um of met1, 3 um for each load and 12 um to the block's edge, at 0.17 fF/um.",
        *wire_lines(module, loads, drivers),
        "",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gates", help="Yosys JSON netlist of the mapped sequencer")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="the kit's cell netlist (default: under $PDK_ROOT)")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--name", default=SUBCIRCUIT)
    args = parser.parse_args(argv)
    kit = args.kit or str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NETLIST)

    try:
        # Read the kit and the mapped netlist
        kit_ports = read_kit_ports(kit)
        try:
            design = json.loads(Path(args.gates).read_text())
        except (OSError, ValueError) as error:
            raise NetlistError(f"can't read the gate netlist {args.gates}: {error}") from None

        # Write the whole text, or nothing
        text = netlist(design, kit_ports, args.top, args.name)
    except NetlistError as error:
        print(f"gen_seq_netlist: {error}; nothing written", file=sys.stderr)
        return 1
    output = Path(args.output)
    print(f"writing {output}")
    partial = output.with_name(output.name + ".part")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
