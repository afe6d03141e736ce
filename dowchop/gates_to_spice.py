# =============================================================================
# dowchop/gates_to_spice.py
# Gate-level Verilog to a SPICE subcircuit of kit cells
# =============================================================================

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

# dfxtp, dfrtn, edfxtp, sdfrtp, sedfxbp and the other kit flops
FLOP_CELL = re.compile(r"__(s?e?df)", re.IGNORECASE)


class NetlistError(ValueError):
    """A gate netlist or cell library that cannot be turned into SPICE."""


# -----------------------------------------------------------------------------
# Verilog tokens
# -----------------------------------------------------------------------------

_TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<number>\d+\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+ | \d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{},;.=:\#])
    """,
    re.VERBOSE,
)


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def _tokens(text):
    result = []
    position = 0
    text = _strip_comments(text)
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            result.append((kind, value))
        position = match.end()
    return result


class _Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"netlist ends early, expected {expected or 'more'}")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected '{expected}', found '{value}'")
        self.index += 1
        return value

    def take_name(self):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early, expected a name")
        kind, value = self.tokens[self.index]
        if kind != "name":
            raise NetlistError(f"expected a name, found '{value}'")
        self.index += 1
        return value

    def take_integer(self):
        value = self.take()
        if not value.isdigit():
            raise NetlistError(f"expected an integer, found '{value}'")
        return int(value)


# -----------------------------------------------------------------------------
# Module
# -----------------------------------------------------------------------------

# A bit is (net, index) with index None for a scalar, or ("'", 0 or 1).
CONSTANT = "'"


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)

    def bits(self, net):
        if net not in self.ranges:
            raise NetlistError(f"module {self.name}: net '{net}' is not declared")
        span = self.ranges[net]
        if span is None:
            return [(net, None)]
        high, low = span
        step = -1 if high >= low else 1
        return [(net, index) for index in range(high, low + step, step)]


def _constant_bits(text):
    match = re.fullmatch(r"(\d+)\s*'\s*[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    if match is None:
        raise NetlistError(f"unsized constant '{text}'")
    width = int(match.group(1))
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"constant '{text}' has unknown bits")
    value = int(digits, base)
    if width == 0 or value >= 1 << width:
        raise NetlistError(f"constant '{text}' does not fit its width")
    return [(CONSTANT, (value >> bit) & 1) for bit in range(width - 1, -1, -1)]


def _expression(reader, module):
    token = reader.peek()
    if token == "{":
        reader.take("{")
        bits = _expression(reader, module)
        while reader.peek() == ",":
            reader.take(",")
            bits += _expression(reader, module)
        reader.take("}")
        return bits
    if token is not None and token[0].isdigit():
        return _constant_bits(reader.take())

    net = reader.take_name()
    if reader.peek() != "[":
        return module.bits(net)
    reader.take("[")
    high = reader.take_integer()
    low = high
    if reader.peek() == ":":
        reader.take(":")
        low = reader.take_integer()
    reader.take("]")

    declared = module.bits(net)
    available = {index for _, index in declared}
    step = -1 if high >= low else 1
    selected = [(net, index) for index in range(high, low + step, step)]
    for _, index in selected:
        if index not in available:
            raise NetlistError(f"module {module.name}: '{net}[{index}]' is out of range")
    return selected


def _declaration(reader, module, keyword):
    span = None
    if reader.peek() == "[":
        reader.take("[")
        high = reader.take_integer()
        reader.take(":")
        low = reader.take_integer()
        reader.take("]")
        span = (high, low)

    while True:
        net = reader.take_name()
        if net in module.ranges and module.ranges[net] != span:
            raise NetlistError(f"module {module.name}: '{net}' declared with two widths")
        module.ranges[net] = span
        if keyword != "wire":
            if net not in module.ports:
                raise NetlistError(f"module {module.name}: '{net}' is not in the port list")
            module.directions[net] = keyword
        if reader.take() == ";":
            return
        reader.index -= 1
        reader.take(",")


def _instance(reader, module, cell):
    if reader.peek() == "#":
        raise NetlistError(f"module {module.name}: parameters on cell {cell} are not supported")
    name = reader.take_name()
    pins = {}
    reader.take("(")
    while reader.peek() != ")":
        reader.take(".")
        pin = reader.take_name()
        if pin in pins:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        reader.take("(")
        bits = [] if reader.peek() == ")" else _expression(reader, module)
        reader.take(")")
        if len(bits) > 1:
            raise NetlistError(f"instance {name}: pin {pin} takes {len(bits)} bits")
        pins[pin] = bits[0] if bits else None
        if reader.peek() != ")":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    module.instances.append(Instance(cell, name, pins))


def _module(reader):
    reader.take("module")
    name = reader.take_name()
    ports = []
    reader.take("(")
    while reader.peek() != ")":
        ports.append(reader.take_name())
        if reader.peek() != ")":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    module = Module(name, ports)

    while True:
        keyword = reader.peek()
        if keyword is None:
            raise NetlistError(f"module {name} has no endmodule")
        if keyword == "endmodule":
            reader.take()
            break
        if keyword in ("input", "output", "inout", "wire"):
            reader.take()
            _declaration(reader, module, keyword)
        elif keyword == "assign":
            reader.take()
            target = _expression(reader, module)
            reader.take("=")
            source = _expression(reader, module)
            reader.take(";")
            if len(target) != len(source):
                raise NetlistError(
                    f"module {name}: assign of {len(source)} bits to {len(target)}")
            module.assigns.extend(zip(target, source))
        elif keyword in ("reg", "always", "initial", "parameter", "localparam", "generate"):
            raise NetlistError(f"module {name}: '{keyword}' is not a gate netlist")
        else:
            _instance(reader, module, reader.take_name())

    for port in ports:
        if port not in module.directions:
            raise NetlistError(f"module {name}: port '{port}' has no direction")
    return module


def parse_netlist(text, top=None):
    """Read the module top (or the only module) of a gate-level netlist."""
    reader = _Reader(_tokens(text))
    modules = {}
    while reader.peek() is not None:
        module = _module(reader)
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module in the netlist")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"several modules ({', '.join(modules)}), name the top")
        return next(iter(modules.values()))
    if top not in modules:
        raise NetlistError(f"no module '{top}' in the netlist")
    return modules[top]


# -----------------------------------------------------------------------------
# Cell library
# -----------------------------------------------------------------------------

def read_cell_pins(text):
    """Map each subcircuit name (lower case) to its pin list, in order."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1].lower()] = pins
    if not cells:
        raise NetlistError("no subcircuit in the cell library")
    return cells


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------

class _Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        root = bit
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[bit] != root:
            self.parent[bit], bit = root, self.parent[bit]
        return root

    def join(self, first, second):
        first_root = self.find(first)
        second_root = self.find(second)
        if first_root != second_root:
            self.parent[second_root] = first_root

    def classes(self):
        groups = {}
        for bit in list(self.parent):
            groups.setdefault(self.find(bit), []).append(bit)
        return list(groups.values())


def _bit_text(bit):
    net, index = bit
    if net == CONSTANT:
        return f"1'b{index}"
    return net if index is None else f"{net}[{index}]"


def _node_name(bit):
    net, index = bit
    text = net if index is None else f"{net}_{index}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text if text[0].isalpha() else "n" + text


# -----------------------------------------------------------------------------
# SPICE
# -----------------------------------------------------------------------------

@dataclass
class Conversion:
    text: str
    cells: int
    flops: int


def to_spice(module, cells, subckt, ports, power, ground, source="the gate netlist"):
    """Write module as .subckt subckt, pins mapped by name to cells.

    ports is a list of (spice_pin, verilog_port) in the order of the
    subcircuit. power and ground close the pin list and feed every cell.
    """
    mapped = {}
    for spice_pin, verilog_port in ports:
        if verilog_port not in module.directions:
            raise NetlistError(f"module {module.name} has no port '{verilog_port}'")
        if module.ranges[verilog_port] is not None:
            raise NetlistError(f"port '{verilog_port}' is a vector, map its bits one by one")
        if verilog_port in mapped:
            raise NetlistError(f"port '{verilog_port}' mapped twice")
        mapped[verilog_port] = spice_pin
    missing = [port for port in module.ports if port not in mapped]
    if missing:
        raise NetlistError(f"ports without a SPICE pin: {', '.join(missing)}")

    pin_names = [spice_pin for spice_pin, _ in ports] + [power, ground]
    if len({pin.lower() for pin in pin_names}) != len(pin_names):
        raise NetlistError("subcircuit pins repeat (SPICE ignores case)")

    # nets joined by assigns
    nets = _Nets()
    for net in module.ranges:
        for bit in module.bits(net):
            nets.find(bit)
    nets.find((CONSTANT, 0))
    nets.find((CONSTANT, 1))
    for target, source_bit in module.assigns:
        nets.join(target, source_bit)

    node = {}
    taken = {pin.lower() for pin in pin_names}
    for group in sorted(nets.classes(), key=lambda bits: sorted(map(_bit_text, bits))):
        port_bits = [bit for bit in group if bit[1] is None and bit[0] in mapped]
        constants = [bit for bit in group if bit[0] == CONSTANT]
        if len(constants) > 1:
            raise NetlistError("constant 0 and constant 1 are joined")
        if len(port_bits) > 1:
            names = ", ".join(_bit_text(bit) for bit in port_bits)
            raise NetlistError(f"ports {names} are one net, a cell must drive each")
        if port_bits and constants:
            raise NetlistError(
                f"port '{port_bits[0][0]}' is tied to a constant, a cell must drive it")

        if port_bits:
            name = mapped[port_bits[0][0]]
        elif constants:
            name = power if constants[0][1] else ground
        else:
            public = [bit for bit in group if not bit[0].startswith("_")]
            chosen = sorted(public or group, key=_bit_text)[0]
            base = _node_name(chosen)
            name = base
            suffix = 1
            while name.lower() in taken:
                name = f"{base}_{suffix}"
                suffix += 1
            taken.add(name.lower())
        for bit in group:
            node[bit] = name

    # cells
    lines = []
    flops = 0
    instance_names = set()
    for instance in module.instances:
        pins = cells.get(instance.cell.lower())
        if pins is None:
            raise NetlistError(f"cell {instance.cell} is not in the cell library")
        by_upper = {pin.upper(): pin for pin in pins}
        connected = {}
        for pin, bit in instance.pins.items():
            spice_pin = by_upper.get(pin.upper())
            if spice_pin is None:
                raise NetlistError(f"instance {instance.name}: {instance.cell} has no pin {pin}")
            if spice_pin.upper() in POWER_PINS + GROUND_PINS:
                raise NetlistError(
                    f"instance {instance.name}: supply pin {pin} is connected in the netlist")
            connected[spice_pin] = bit

        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name)
        if name.lower() in instance_names:
            raise NetlistError(f"instance name {name} repeats")
        instance_names.add(name.lower())

        nodes = []
        for pin in pins:
            if pin.upper() in POWER_PINS:
                nodes.append(power)
            elif pin.upper() in GROUND_PINS:
                nodes.append(ground)
            elif connected.get(pin) is not None:
                nodes.append(node[connected[pin]])
            else:
                open_node = f"{name}_{pin}_open"
                if open_node.lower() in taken:
                    raise NetlistError(f"node {open_node} is already a net")
                nodes.append(open_node)
        lines.append(" ".join([name] + nodes + [instance.cell]))
        if FLOP_CELL.search(instance.cell):
            flops += 1

    if not lines:
        raise NetlistError(f"module {module.name} has no cells")

    rule = "* " + "=" * 76
    header = [
        rule,
        f"* {subckt}.spice : {module.name} as kit cells, generated",
        rule,
        f"* Generated by python3 -m dowchop.gates_to_spice from {source}; do not edit.",
        "",
    ]
    body = _wrap(f".subckt {subckt} " + " ".join(pin_names))
    text = "\n".join(header + body + lines + [f".ends {subckt}", ""])
    return Conversion(text, len(lines), flops)


def _wrap(line, width=78):
    words = line.split()
    wrapped = [words[0]]
    for word in words[1:]:
        if len(wrapped[-1]) + 1 + len(word) > width:
            wrapped.append("+ " + word)
        else:
            wrapped[-1] += " " + word
    return wrapped


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def _port_pair(text):
    spice_pin, separator, verilog_port = text.partition("=")
    if not separator or not spice_pin or not verilog_port:
        raise argparse.ArgumentTypeError(f"expected SPICE=verilog, got '{text}'")
    return spice_pin, verilog_port


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dowchop.gates_to_spice")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cells", type=Path, required=True, help="kit cell SPICE library")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--port", type=_port_pair, action="append", required=True,
                        metavar="SPICE=verilog", help="subcircuit pin, in order")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSSD")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        module = parse_netlist(arguments.netlist.read_text(), arguments.top)
        cells = read_cell_pins(arguments.cells.read_text())
        result = to_spice(module, cells, arguments.subckt, arguments.port,
                          arguments.power, arguments.ground, str(arguments.netlist))
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(result.text)
    print(f"synth.flops = {result.flops}")
    print(f"synth.cells = {result.cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
