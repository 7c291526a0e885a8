#!/usr/bin/env python3
# =============================================================================
# verilog_to_spice.py    gate-level Verilog to a kit-cell SPICE subcircuit
# =============================================================================

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
TIE_CELL = "conb_1"
TIE_PINS = {"1": "HI", "0": "LO"}


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------

def read_kit(pdk_root, pdk, library):
    folder = os.path.join(pdk_root, pdk, "libs.ref", library)
    if not os.path.isdir(folder):
        raise NetlistError(f"kit folder not found: {folder}")
    path = os.path.join(folder, "spice", library + ".spice")
    if not os.path.isfile(path):
        raise NetlistError(f"kit cell netlist not found: {path}")

    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    # Join continuation lines first, because some .subckt lines wrap.
    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    cells = {}
    for statement in statements:
        tokens = statement.split()
        if len(tokens) < 2 or tokens[0].lower() != ".subckt":
            continue
        pins = [token for token in tokens[2:] if "=" not in token]
        cells[tokens[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


# -----------------------------------------------------------------------------
# Verilog tokens
# -----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBhHdDoO]\s*[0-9a-fA-FxXzZ?_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.{}=\#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"line {line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return None

    def line(self):
        token = self.peek() or (self.tokens[-1] if self.tokens else None)
        return token[2] if token else 0

    def next(self):
        token = self.peek()
        if token is None:
            raise NetlistError(f"line {self.line()}: unexpected end of file "
                               "(truncated netlist?)")
        self.index += 1
        return token

    def expect(self, value):
        kind, text, line = self.next()
        if text != value:
            raise NetlistError(f"line {line}: expected '{value}', found '{text}'")

    def name(self):
        kind, text, line = self.next()
        if kind != "name":
            raise NetlistError(f"line {line}: expected a name, found '{text}'")
        return text

    def number(self):
        kind, text, line = self.next()
        if kind != "number":
            raise NetlistError(f"line {line}: expected a number, found '{text}'")
        return int(text)

    def accept(self, value):
        token = self.peek()
        if token is not None and token[1] == value:
            self.index += 1
            return True
        return False


# -----------------------------------------------------------------------------
# Verilog module
# -----------------------------------------------------------------------------

def constant_bits(text, line):
    size, _, rest = text.replace(" ", "").partition("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(f"line {line}: constant {text} cannot be tied")
        bits = bin(int(digits))[2:]
    else:
        width = {"b": 1, "o": 3, "h": 4}[base]
        bits = ""
        for digit in digits:
            if digit in "xz?":
                bits += digit * width
            else:
                bits += format(int(digit, 16 if base == "h" else 8 if base == "o" else 2),
                               f"0{width}b")
    if size:
        size = int(size)
        bits = bits[-size:].rjust(size, bits[0] if bits[0] in "xz?" else "0")
    return [("const", bit) for bit in bits]


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name, line):
        if name not in self.ranges:
            raise NetlistError(f"line {line}: net '{name}' is not declared")
        bounds = self.ranges[name]
        if bounds is None:
            return [(name, None)]
        msb, lsb = bounds
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


def parse_range(reader):
    if not reader.accept("["):
        return None
    msb = reader.number()
    reader.expect(":")
    lsb = reader.number()
    reader.expect("]")
    return msb, lsb


def parse_expression(reader, module):
    kind, text, line = reader.next()
    if kind == "constant":
        return constant_bits(text, line)
    if text == "{":
        bits = []
        while True:
            if reader.peek() and reader.peek()[0] == "number":
                raise NetlistError(f"line {line}: replication is not supported")
            bits += parse_expression(reader, module)
            if reader.accept("}"):
                return bits
            reader.expect(",")
    if kind != "name":
        raise NetlistError(f"line {line}: unexpected '{text}' in a connection")

    every = module.bits(text, line)
    if not reader.accept("["):
        return every
    high = reader.number()
    low = reader.number() if reader.accept(":") else high
    reader.expect("]")
    step = -1 if high >= low else 1
    selected = [(text, index) for index in range(high, low + step, step)]
    for bit in selected:
        if bit not in every:
            raise NetlistError(f"line {line}: {text}[{bit[1]}] is out of range")
    return selected


def parse_instance(reader, module, cell, line):
    if reader.accept("#"):
        raise NetlistError(f"line {line}: parameters on instance of {cell} "
                           "are not supported")
    name = reader.name()
    reader.expect("(")
    pins = {}
    if not reader.accept(")"):
        while True:
            reader.expect(".")
            pin = reader.name()
            if pin in pins:
                raise NetlistError(f"line {line}: pin {pin} of {name} is "
                                   "connected twice")
            reader.expect("(")
            if reader.accept(")"):
                pins[pin] = []
            else:
                pins[pin] = parse_expression(reader, module)
                reader.expect(")")
            if reader.accept(")"):
                break
            reader.expect(",")
    reader.expect(";")
    module.instances.append((name, cell, pins, line))


def parse_module(text, top):
    reader = Reader(tokenize(text))
    modules = []

    while reader.peek() is not None:
        kind, word, line = reader.next()
        if word != "module":
            raise NetlistError(f"line {line}: expected 'module', found '{word}'")
        module = Module()
        module.name = reader.name()
        reader.expect("(")
        if not reader.accept(")"):
            while True:
                if reader.peek() and reader.peek()[1] in ("input", "output", "inout"):
                    raise NetlistError(f"line {reader.line()}: ANSI port lists "
                                       "are not supported")
                module.ports.append(reader.name())
                if reader.accept(")"):
                    break
                reader.expect(",")
        reader.expect(";")

        while True:
            kind, word, line = reader.next()
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                bounds = parse_range(reader)
                while True:
                    name = reader.name()
                    if word == "inout":
                        raise NetlistError(f"line {line}: inout port {name} "
                                           "is not supported")
                    if word != "wire":
                        module.directions[name] = word
                    if name in module.ranges and module.ranges[name] != bounds:
                        raise NetlistError(f"line {line}: {name} is declared "
                                           "with two widths")
                    module.ranges[name] = bounds
                    if reader.accept(";"):
                        break
                    reader.expect(",")
            elif word == "assign":
                left = parse_expression(reader, module)
                reader.expect("=")
                right = parse_expression(reader, module)
                reader.expect(";")
                if len(left) != len(right):
                    raise NetlistError(f"line {line}: assign of {len(right)} "
                                       f"bits to {len(left)} bits")
                module.assigns += list(zip(left, right))
            elif kind == "name":
                parse_instance(reader, module, word, line)
            else:
                raise NetlistError(f"line {line}: unexpected '{word}'")
        modules.append(module)

    if not modules:
        raise NetlistError("no module found (empty or truncated netlist?)")
    chosen = [module for module in modules if module.name == top]
    if len(modules) != 1 or not chosen:
        names = ", ".join(module.name for module in modules)
        raise NetlistError(f"expected exactly one module {top}, found: {names}")
    module = chosen[0]
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no input or output declaration")
    return module


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------

def spice_name(bit):
    name, index = bit
    if index is not None:
        name = f"{name}{index}"
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def natural(text):
    return [int(part) if part.isdigit() else part
            for part in re.split(r"(\d+)", text)]


# -----------------------------------------------------------------------------
# Conversion
# -----------------------------------------------------------------------------

def convert(module, kit, library, source, command):
    port_bits = []
    for port in module.ports:
        bits = module.bits(port, 0)
        port_bits += sorted(bits, key=lambda bit: -1 if bit[1] is None else bit[1])

    nets = Nets()
    for left, right in module.assigns:
        nets.join(left, right)

    # Name each group of joined bits after its port, then after its tie level.
    every = list(nets.parent) + port_bits
    for _, _, pins, _ in module.instances:
        for bits in pins.values():
            every += bits
    groups = {}
    for bit in every:
        groups.setdefault(nets.find(bit), set()).add(bit)

    ports = set(port_bits)
    names = {}
    for root, members in groups.items():
        on_port = sorted((bit for bit in members if bit in ports),
                         key=port_bits.index)
        levels = {bit[1] for bit in members if bit[0] == "const"}
        wires = sorted(spice_name(bit) for bit in members if bit[0] != "const")
        undefined = sorted(levels - set(TIE_PINS))
        if undefined:
            raise NetlistError(f"constant '{undefined[0]}' on "
                               f"{' '.join(wires) or 'a pin'} cannot be tied")
        if len(levels) > 1:
            raise NetlistError(f"{' '.join(wires)} is assigned both 0 and 1")
        if len(on_port) > 1:
            joined = " and ".join(spice_name(bit) for bit in on_port)
            raise NetlistError(f"ports {joined} are one net, which a subcircuit "
                               "cannot express")
        if on_port:
            name = spice_name(on_port[0])
        elif levels:
            name = "tie_hi" if levels == {"1"} else "tie_lo"
        else:
            name = min(wires, key=natural)
        names[root] = name

    used = {}
    for root, name in names.items():
        key = name.lower()
        if key in ("vdd", "vss"):
            raise NetlistError(f"net {name} clashes with a supply name")
        if key in used and used[key] != root:
            raise NetlistError(f"two nets map to the SPICE name {name}")
        used[key] = root

    # Instances
    terminals = {}
    lines_by_cell = {}
    instance_names = {}
    for name, cell, pins, line in module.instances:
        if cell not in kit:
            raise NetlistError(f"line {line}: unknown cell {cell} (instance {name}) "
                               f"in the {library} kit")
        order = kit[cell]
        signals = [pin for pin in order if pin not in SUPPLY_PINS]
        if not signals:
            raise NetlistError(f"line {line}: {cell} (instance {name}) has no "
                               "signal pin; fill, tap and decap cells do not "
                               "belong in a logic netlist")
        for pin in pins:
            if pin in SUPPLY_PINS:
                raise NetlistError(f"line {line}: supply pin {pin} of {name} is "
                                   "connected in the Verilog")
            if pin not in order:
                raise NetlistError(f"line {line}: extra pin {pin} on {name}; "
                                   f"{cell} has {' '.join(order)}")

        label = "x" + spice_name((name, None)).lower()
        if label in instance_names:
            raise NetlistError(f"line {line}: instances {instance_names[label]} "
                               f"and {name} map to the SPICE name {label}")
        instance_names[label] = name

        connections = []
        for pin in order:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
                continue
            bits = pins.get(pin)
            if not bits:
                raise NetlistError(f"line {line}: missing pin {pin} on {name} "
                                   f"({cell})")
            if len(bits) != 1:
                raise NetlistError(f"line {line}: pin {pin} of {name} is given "
                                   f"{len(bits)} bits")
            net = names[nets.find(bits[0])]
            terminals.setdefault(net, []).append(f"{label}.{pin}")
            connections.append(net)
        lines_by_cell.setdefault(cell, []).append((label, connections))

    # Tie cell
    port_names = [spice_name(bit) for bit in port_bits]
    tie_nets = {}
    for level, pin in TIE_PINS.items():
        bit = ("const", level)
        net = names[nets.find(bit)] if bit in nets.parent else None
        if net in terminals or net in port_names:
            tie_nets[pin] = net
    if tie_nets:
        cell = f"{library}__{TIE_CELL}"
        if cell not in kit:
            raise NetlistError(f"a constant needs a tie cell, but {cell} is not "
                               "in the kit")
        if "xtie" in instance_names:
            raise NetlistError("an instance already maps to the SPICE name xtie")
        connections = []
        for pin in kit[cell]:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
            elif pin in tie_nets:
                connections.append(tie_nets[pin])
                terminals.setdefault(tie_nets[pin], []).append(f"xtie.{pin}")
            else:
                connections.append(f"tie_{pin.lower()}_open")
        lines_by_cell.setdefault(cell, []).append(("xtie", connections))

    # Connectivity
    for port in port_names:
        if port not in terminals:
            raise NetlistError(f"port {port} is not connected to any cell")
    for net, pins in sorted(terminals.items()):
        if len(pins) == 1 and net not in port_names:
            raise NetlistError(f"net {net} is connected only to {pins[0]}")

    # Text
    rule = "* " + "=" * 77
    out = [rule,
           f"* {module.name}.sp    {module.name} synthesised to {library} cells",
           rule,
           f"* Generated by `{command}` from {source}.",
           "* Edit the source and rebuild, never this file.",
           ""]
    header = [module.name] + port_names + ["vdd", "vss"]
    out += wrap(".subckt", header)
    for cell in sorted(lines_by_cell):
        rows = sorted(lines_by_cell[cell], key=lambda row: natural(row[0]))
        out += ["",
                "* " + "-" * 77,
                f"* {cell.removeprefix(library + '__')} ({len(rows)})",
                "* " + "-" * 77,
                ""]
        widths = [max(len(row[0]) for row in rows)]
        for column in range(len(rows[0][1])):
            widths.append(max(len(row[1][column]) for row in rows))
        for label, connections in rows:
            fields = [label] + connections
            out.append("  ".join(field.ljust(width) for field, width
                                 in zip(fields, widths)) + "  " + cell)
    out += ["", f".ends {module.name}", ""]
    return "\n".join(out)


def wrap(first, words, limit=80):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > limit:
            lines.append("+")
        lines[-1] += " " + word
    return lines


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a synthesised Verilog netlist as a SPICE subcircuit "
                    "of the kit's standard cells.")
    parser.add_argument("verilog", help="gate-level netlist from Yosys")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--pdk", default="sky130A")
    parser.add_argument("--library", default="sky130_fd_sc_hd")
    parser.add_argument("--source", required=True,
                        help="what the header names as the origin")
    parser.add_argument("--command", required=True,
                        help="what the header names as the command")
    args = parser.parse_args(argv)

    try:
        if not args.pdk_root:
            raise NetlistError("PDK_ROOT is not set and --pdk-root is not given")
        kit = read_kit(args.pdk_root, args.pdk, args.library)
        if not os.path.isfile(args.verilog):
            raise NetlistError(f"no such netlist: {args.verilog}")
        with open(args.verilog, encoding="utf-8") as handle:
            module = parse_module(handle.read(), args.top)
        text = convert(module, kit, args.library, args.source, args.command)
    except NetlistError as error:
        print(f"verilog_to_spice: {args.verilog}: {error}", file=sys.stderr)
        return 1

    # Write in one step so that a failed run leaves no partial file.
    temporary = args.output + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
