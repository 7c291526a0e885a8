#!/usr/bin/env python3
# =============================================================================
# wire_caps.py    routed wire capacitance into the kls_ctrl subcircuit
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

TOP = "kls_ctrl"
GROUND = "vss"
UNITS = {"PF": 1e3, "FF": 1.0}

RULE = "* " + "-" * 77
SECTION = [
    RULE,
    "* Routed wire",
    RULE,
    "",
    "* Total capacitance of each routed net from OpenRCX (6_final.spef), to vss",
]


class WireError(Exception):
    pass


def read_spef(text, source="spef"):
    """{net name as the SPEF gives it: total capacitance in fF}."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit:
        raise WireError(f"{source}: no *C_UNIT line")
    try:
        scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    except (ValueError, KeyError):
        raise WireError(f"{source}: cannot read '*C_UNIT {unit.group(1)} {unit.group(2)}'") \
            from None

    names = {}
    if "*NAME_MAP" in text:
        block = text.split("*NAME_MAP", 1)[1]
        for line in block.splitlines()[1:]:
            if not line.strip():
                continue
            match = re.match(r"^\*(\d+)\s+(\S+)$", line.strip())
            if not match:
                break
            names[f"*{match.group(1)}"] = match.group(2)

    nets = {}
    lines = [line for line in text.splitlines() if line.startswith("*D_NET")]
    if not lines:
        raise WireError(f"{source}: no *D_NET")
    for line in lines:
        words = line.split()
        if len(words) != 3:
            raise WireError(f"{source}: cannot read '{line}'")
        name = names.get(words[1], words[1])
        if name.startswith("*"):
            raise WireError(f"{source}: {words[1]} is not in the name map")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise WireError(f"{source}: capacitance '{words[2]}' of {name} is not a number") \
                from None
        if not 0 <= value < 1e4:
            raise WireError(f"{source}: {name} has {value:.4g} fF")
        if name in nets:
            raise WireError(f"{source}: {name} is given twice")
        nets[name] = value
    return nets


def spice_name(name, ports):
    """The net's name in the netlist of logic/spice.tcl.

    Port bits become addr0, as splitnets writes them, and Yosys turns the
    brackets of an inner bus bit into underscores."""
    plain = name.replace("\\", "")
    bit = re.match(r"^(\w+)\[(\d+)\]$", plain)
    if bit and f"{bit.group(1)}{bit.group(2)}" in ports:
        return f"{bit.group(1)}{bit.group(2)}"
    return re.sub(r"\W", "_", plain)


def add_caps(netlist, nets, source="netlist"):
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt")), None)
    if start is None:
        raise WireError(f"{source}: no .SUBCKT line")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    ports = " ".join(line.lstrip("+") for line in lines[start:end]).split()[2:]
    ends = [index for index, line in enumerate(lines)
            if line.lower().split()[:2] == [".ends", TOP]]
    if len(ends) != 1:
        raise WireError(f"{source}: {len(ends)} .ENDS {TOP} lines, not one")
    used = set(ports)
    for line in lines[end:ends[0]]:
        if line.startswith("X"):
            used.update(line.split()[1:-1])
    if any(line.lower().startswith("cw") for line in lines):
        raise WireError(f"{source}: the netlist already has wire capacitors")

    caps = []
    for name, value in nets.items():
        net = spice_name(name, ports)
        if net not in used:
            raise WireError(f"{source}: the routed net {name} ({net}) is not in the netlist")
        if net in (GROUND, "vdd"):
            raise WireError(f"{source}: the routed net {name} is a supply")
        caps.append((net, value))
    named = [net for net, value in caps]
    doubled = sorted({net for net in named if named.count(net) > 1})
    if doubled:
        raise WireError(f"{source}: several routed nets become {', '.join(doubled)}")

    width = max(len(net) for net, value in caps)
    body = [f"cw_{net:<{width}}  {net:<{width}}  {GROUND}  {value:.2f}f"
            for net, value in sorted(caps)]
    return "\n".join(lines[:ends[0]] + SECTION + body + [""] + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add one capacitor to vss for each routed "
                                                 "net of kls_ctrl, from the flow's SPEF.")
    parser.add_argument("netlist", help="kls_ctrl subcircuit in the macro's port order")
    parser.add_argument("spef", help="the flow's 6_final.spef")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    try:
        for path in (arguments.netlist, arguments.spef):
            if not Path(path).is_file():
                raise WireError(f"no such file: {path}")
        nets = read_spef(Path(arguments.spef).read_text(), arguments.spef)
        text = add_caps(Path(arguments.netlist).read_text(), nets, arguments.netlist)
    except WireError as error:
        print(f"wire_caps.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
