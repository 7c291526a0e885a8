# =============================================================================
# stimulus.py    PWL sources for a cycle sequence
# =============================================================================

from . import sequence

EDGE = 100e-12


def _levels(cycles, pick):
    """(time, level) changes of one input, set half a period before its edge."""
    changes = []
    for index, cycle in enumerate(cycles):
        changes.append((sequence.edge(index) - sequence.PERIOD / 2, pick(cycle)))
    return changes


def _din_levels(cycles, bit):
    """din holds the write data, and is complemented at every read edge."""
    changes = []
    level = 0
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            level = (cycle.data >> bit) & 1
            changes.append((sequence.edge(index) - sequence.PERIOD / 2, level))
        elif cycle.kind == "read":
            level ^= 1
            changes.append((sequence.edge(index), level))
    return changes


def _pwl(name, node, changes, stop):
    """Source driving the inverted level, since a kit inverter follows it."""
    points = []
    level = None
    for moment, value in changes:
        source = "0" if value else "{vdd}"
        if level is None:
            points.append(f"0 {source}")
        elif value != level:
            points.append(f"{moment - EDGE / 2:.4e} {previous}")
            points.append(f"{moment + EDGE / 2:.4e} {source}")
        level, previous = value, source
    points.append(f"{stop:.4e} {previous}")
    body = "\n".join(f"+ {point}" for point in points)
    return f"{name} {node} 0 pwl(\n{body})"


def sources(cycles):
    stop = sequence.edge(len(cycles))
    lines = []

    clock = [f"0 {{vdd}}"]
    for index in range(len(cycles) + 1):
        rise = sequence.edge(index)
        fall = rise + sequence.PERIOD / 2
        clock += [f"{rise - EDGE / 2:.4e} {{vdd}}", f"{rise + EDGE / 2:.4e} 0",
                  f"{fall - EDGE / 2:.4e} 0", f"{fall + EDGE / 2:.4e} {{vdd}}"]
    lines.append("vs_clk s_clk 0 pwl(\n" + "\n".join(f"+ {p}" for p in clock) + ")")

    lines.append(_pwl("vs_rst_n", "s_rst_n", _levels(cycles, lambda c: c.kind != "reset"), stop))
    lines.append(_pwl("vs_csb", "s_csb", _levels(cycles, lambda c: c.kind not in ("write", "read")), stop))
    lines.append(_pwl("vs_web", "s_web", _levels(cycles, lambda c: c.kind != "write"), stop))
    for bit in range(4):
        lines.append(_pwl(f"vs_addr{bit}", f"s_addr{bit}",
                          _levels(cycles, lambda c, b=bit: (c.address >> b) & 1), stop))
    for bit in range(sequence.BITS):
        lines.append(_pwl(f"vs_din{bit}", f"s_din{bit}", _din_levels(cycles, bit), stop))
    return "\n\n".join(lines) + "\n"
