#!/usr/bin/env python3
"""Generates the SPICE cell netlist of the sequencer from its routed netlist.

The output is a subcircuit of kit cells, filler included, with vdd and vss ahead of the logic's
ports in the order of the co-simulation view. It is a build product and is never edited by hand.
"""

import argparse
import re
import sys
from pathlib import Path

TIE = {0: ("sg13g2_tielo", "L_LO"), 1: ("sg13g2_tiehi", "L_HI")}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+|\S")


class NetlistError(Exception):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


class Reader:
    def __init__(self, words):
        self.words = words
        self.place = 0

    def peek(self):
        if self.place >= len(self.words):
            raise NetlistError("the netlist ends inside a module")
        return self.words[self.place]

    def take(self, expected=None):
        word = self.peek()
        if expected is not None and word != expected:
            raise NetlistError(f"expected '{expected}', found '{word}' at token {self.place}")
        self.place += 1
        return word

    def name(self):
        word = self.take()
        if word.startswith("\\"):
            return word[1:]
        if not re.fullmatch(r"[A-Za-z_][\w$]*", word):
            raise NetlistError(f"expected a name, found '{word}' at token {self.place - 1}")
        return word

    def skip_range(self):
        if self.peek() == "[":
            while self.take() != "]":
                pass
            return True
        return False

    def net(self):
        """A scalar net, a bit of a vector, or a one-bit constant (returned as 0 or 1)."""
        word = self.peek()
        match = re.fullmatch(r"(\d+)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", word)
        if match:
            self.take()
            digits = match[3].replace("_", "")
            if match[1] != "1" or digits not in ("0", "1"):
                raise NetlistError(f"constant {word} is not a single 0 or 1")
            return int(digits)
        if word == "{":
            raise NetlistError("a concatenation reaches a cell pin or an assign")
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            index = self.take()
            if self.peek() == ":":
                raise NetlistError(f"a part-select of {base} reaches a cell pin or an assign")
            self.take("]")
            return f"{base}[{index}]"
        return base


def read_module(path):
    """The module's name, its ports with directions, its cell instances and its assigns."""
    reader = Reader(tokens(path.read_text()))
    reader.take("module")
    module = reader.name()
    order = []
    if reader.peek() == "(":
        reader.take("(")
        while reader.peek() != ")":
            order.append(reader.name())
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    directions, instances, assigns = {}, [], []
    while (word := reader.peek()) != "endmodule":
        if word in ("input", "output", "inout"):
            reader.take()
            if reader.peek() == "wire":
                reader.take()
            if reader.skip_range():
                raise NetlistError(f"a vector port in {path}: split the ports before writing the netlist")
            while True:
                directions[reader.name()] = word
                if reader.take() == ";":
                    break
        elif word == "wire":
            reader.take()
            reader.skip_range()
            while reader.take() != ";":
                pass
        elif word == "assign":
            reader.take()
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            assigns.append((left, right))
        else:
            cell = reader.name()
            if reader.peek() == "#":
                raise NetlistError(f"cell {cell} has parameters, which a kit cell never takes")
            instance = reader.name()
            pins = {}
            reader.take("(")
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                pins[pin] = None if reader.peek() == ")" else reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, instance, pins))
    reader.take("endmodule")

    if missing := [port for port in order if port not in directions]:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    if inouts := [port for port in order if directions[port] == "inout"]:
        raise NetlistError(f"inout ports are not supported: {' '.join(inouts)}")
    return module, [(port, directions[port]) for port in order], instances, assigns


def kit_ports(path):
    """The port order of every subcircuit in the kit's SPICE library."""
    ports = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def liberty_outputs(path):
    """The output pins of every cell in a Liberty file."""
    outputs, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        if match := re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
            cell, pin = match[1], None
            outputs[cell] = set()
        elif match := re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line):
            pin = match[1]
        elif cell and pin and re.match(r"\s*direction\s*:\s*\"?output\"?\s*;", line):
            outputs[cell].add(pin)
    return outputs


class Nets:
    """Nets joined by assigns, each named once for SPICE."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(second)] = self.find(first)


def spice_name(net):
    if match := re.fullmatch(r"_(\d+)_", net):
        return f"n{match[1]}"
    name = re.sub(r"\W+", "_", net).strip("_")
    if not name:
        raise NetlistError(f"net '{net}' has no usable name")
    return name if re.match(r"[A-Za-z]", name) else f"n{name}"


def instance_name(instance):
    if match := re.fullmatch(r"_(\d+)_", instance):
        return f"x{match[1]}"
    return f"x{spice_name(instance)}"


def subcircuit_ports(path, module):
    """The port order of the module's subcircuit in another SPICE file."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == module:
            if words[2:4] != list(SUPPLIES.values()):
                raise NetlistError(f"{path} does not begin the ports of {module} with vdd vss")
            return words[4:]
    raise NetlistError(f"{path} has no subcircuit {module}")


def reorder(ports, order):
    """The ports in the given order, which must name each exactly once."""
    directions = dict(ports)
    if sorted(order) != sorted(directions):
        raise NetlistError(f"the ports {' '.join(sorted(directions))} differ from {' '.join(order)}")
    return [(port, directions[port]) for port in order]


def build(module, ports, instances, assigns, cells, outputs):
    port_names = [port for port, _ in ports]
    inputs = [port for port, direction in ports if direction == "input"]
    driven = [port for port, direction in ports if direction == "output"]
    rank = {port: place for place, port in enumerate(port_names)}

    # Join assigned nets, named after an input or else an output where the group holds one
    def preference(net):
        return (net not in inputs, net not in driven, rank.get(net, 0), net)

    nets = Nets()
    constants = {}
    for left, right in assigns:
        if isinstance(left, int):
            raise NetlistError("an assign drives a constant")
        if isinstance(right, int):
            constants[left] = right
            nets.find(left)
            continue
        first, second = sorted((left, right), key=preference)
        nets.join(first, second)
    for port in port_names:
        nets.find(port)
    for _, _, pins in instances:
        for net in pins.values():
            if isinstance(net, str):
                nets.find(net)
    constants = {nets.find(net): value for net, value in constants.items()}
    groups = {}
    for net in list(nets.parent):
        groups.setdefault(nets.find(net), []).append(net)
    for root, members in groups.items():
        if len([net for net in members if net in inputs]) > 1:
            raise NetlistError(f"inputs {' '.join(sorted(members))} are shorted by an assign")
        if root in inputs and root in constants:
            raise NetlistError(f"input {root} is tied to a constant")

    # Name every group, after its port where it holds one
    names, taken = {}, set(SUPPLIES.values())
    port_keys = {port.lower() for port in port_names}
    for root in sorted(groups, key=preference):
        name = root if root in port_names else spice_name(root)
        if name.lower() in taken or root not in port_names and name.lower() in port_keys:
            raise NetlistError(f"net '{root}' maps to the name '{name}', which is taken")
        taken.add(name.lower())
        names[root] = name

    ties = {}

    def tie(value):
        net = f"tie_{'high' if value else 'low'}"
        if value not in ties and net in taken:
            raise NetlistError(f"the tie net {net} is taken by a net of the logic")
        ties.setdefault(value, net)
        return ties[value]

    def node(net):
        if isinstance(net, int):
            return tie(net)
        root = nets.find(net)
        return tie(constants[root]) if root in constants else names[root]

    # Type out the cells with the kit's port order
    lines, loaded, instance_names = [], set(), set()
    for cell, instance, pins in instances:
        label = instance_name(instance)
        if label.lower() in instance_names:
            raise NetlistError(f"instance {instance} maps to the name {label}, which is taken")
        instance_names.add(label.lower())
        if cell not in cells:
            raise NetlistError(f"cell {cell} of instance {instance} is not in the kit's SPICE library")
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"instance {instance} ({cell}) has pins that the kit cell lacks: {' '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
                loaded.add(nodes[-1])
            elif pin in outputs.get(cell, ()):
                nodes.append(f"{label[1:]}_{pin.lower()}_open")
            else:
                raise NetlistError(f"input {pin} of instance {instance} ({cell}) is not connected")
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    # Add tie cells for constants that survived synthesis
    for value, net in sorted(ties.items()):
        cell, pin = TIE[value]
        if cell not in cells or cells[cell] != [pin, "VDD", "VSS"]:
            raise NetlistError(f"the kit has no {cell} with ports {pin} VDD VSS")
        if f"x{net}" in instance_names:
            raise NetlistError(f"the tie cell x{net} has the name of a cell of the logic")
        lines.append(f"x{net} {net} vdd vss {cell}")

    # Refuse outputs that no cell drives
    for port in driven:
        if node(port) != port:
            raise NetlistError(f"output {port} shares its net with {node(port)}")
        if port not in loaded:
            raise NetlistError(f"output {port} reaches no cell")

    for port in inputs:
        if port not in loaded and not any(nets.find(port) == nets.find(other) for other in driven):
            print(f"cells_netlist: note: input {port} reaches no cell", file=sys.stderr)
    header = f".subckt {module} vdd vss {' '.join(port_names)}"
    return header, lines, len(instances) + len(ties)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="routed netlist from OpenROAD's write_verilog")
    parser.add_argument("output", type=Path, help="SPICE subcircuit to write")
    parser.add_argument("--spice", type=Path, required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--liberty", type=Path, required=True, help="Liberty file that gives pin directions")
    parser.add_argument("--ports-like", type=Path, required=True, help="SPICE file whose subcircuit sets the port order")
    arguments = parser.parse_args()

    try:
        print(f"cells_netlist: reading {arguments.netlist}")
        module, ports, instances, assigns = read_module(arguments.netlist)
        ports = reorder(ports, subcircuit_ports(arguments.ports_like, module))
        cells = kit_ports(arguments.spice)
        outputs = liberty_outputs(arguments.liberty)
        if not cells or not outputs:
            raise NetlistError("the kit's SPICE library or Liberty file holds no cells")
        header, lines, count = build(module, ports, instances, assigns, cells, outputs)
    except (NetlistError, OSError) as error:
        print(f"cells_netlist: error: {error}", file=sys.stderr)
        return 1

    text = [
        f"* Cell netlist of {module}",
        f"* Generated by scripts/cells_netlist.py from {arguments.netlist}. Do not edit.",
        "",
        header,
        *lines,
        f".ends {module}",
        "",
    ]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(text))
    print(f"cells_netlist: wrote {arguments.output} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
