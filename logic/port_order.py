#!/usr/bin/env python3
# =============================================================================
# port_order.py    routed kls_ctrl subcircuit in the macro's port order
# =============================================================================

import argparse
import sys
from pathlib import Path

TOP = "kls_ctrl"

# kls_macro.sp connects kls_ctrl by position in this order
PORTS = (["clk", "rst_n", "csb", "web"]
         + [f"addr{bit}" for bit in range(4)]
         + [f"din{bit}" for bit in range(16)]
         + ["rd", "wr", "rep", "ready"]
         + [f"addr_q{bit}" for bit in range(4)]
         + [f"din_q{bit}" for bit in range(16)]
         + ["vdd", "vss"])

RULE = "* " + "=" * 77
HEADER = [
    RULE,
    "* kls_ctrl.sp    kls_ctrl as routed by the stock flow, in sky130_fd_sc_hd cells",
    RULE,
    "* Generated from rtl/kls_ctrl.sv by make build/logic/kls_ctrl.sp: the OpenROAD",
    "* flow of benches/flow.py with flow/, Yosys write_spice in logic/spice.tcl on",
    "* its final Verilog, the port order of logic/port_order.py and the routed",
    "* wire capacitance of logic/wire_caps.py.",
    "* Edit the sources and rebuild, never this file.",
]


class PortError(Exception):
    pass


def reorder(text, source="netlist"):
    """The netlist with its subcircuit line in PORTS order and the routed header."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise PortError(f"{source}: {len(starts)} .SUBCKT lines, not one")
    start = starts[0]
    if any(line.strip() and not line.startswith("*") for line in lines[:start]):
        raise PortError(f"{source}: lines other than comments ahead of the .SUBCKT line")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    words = " ".join(line.lstrip("+") for line in lines[start:end]).split()
    if len(words) < 2 or words[1] != TOP:
        raise PortError(f"{source}: the subcircuit is not {TOP}")
    if not any(line.lower().split()[:2] == [".ends", TOP] for line in lines[end:]):
        raise PortError(f"{source}: no .ENDS {TOP}")

    ports = words[2:]
    if any("=" in port for port in ports):
        raise PortError(f"{source}: the subcircuit has parameters")
    doubled = sorted({port for port in ports if ports.count(port) > 1})
    missing = [port for port in PORTS if port not in ports]
    extra = [port for port in ports if port not in PORTS]
    if doubled or missing or extra:
        problems = [f"{name} {', '.join(found)}" for name, found in
                    (("doubled", doubled), ("missing", missing), ("extra", extra)) if found]
        raise PortError(f"{source}: ports differ from the macro's: {'; '.join(problems)}")

    body = lines[end:]
    while body and not body[0].strip():
        body = body[1:]
    subcircuit = " ".join([".SUBCKT", TOP] + PORTS)
    return "\n".join(HEADER + ["", subcircuit] + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Put the ports of a kls_ctrl subcircuit "
                                                 "into the order of kls_macro.sp.")
    parser.add_argument("netlist", help="subcircuit written by logic/spice.tcl")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    source = Path(arguments.netlist)
    try:
        if not source.is_file():
            raise PortError(f"no such file: {source}")
        text = reorder(source.read_text(), str(source))
    except PortError as error:
        print(f"port_order.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
