# =============================================================================
# storage.py    storage-node elements of the core netlist
# =============================================================================

import re
from dataclasses import dataclass

from kls import aging

KIT_PREFIX = "sky130_fd_pr__"


class StorageError(Exception):
    """A core netlist whose storage nodes cannot be found or copied."""


@dataclass(frozen=True)
class Element:
    name:   str
    nodes:  tuple
    rest:   str           # model and parameters, or the capacitor's value


# -----------------------------------------------------------------------------
# Node names
# -----------------------------------------------------------------------------

def extracted(core_block):
    """True when kls_core is Magic's flat extraction, False for the schematic."""
    return re.search(r"\sxarray_xc0_0_sn(\s|$)", core_block, re.MULTILINE) is not None


def storage_node(row, column, flat):
    """Net of a data cell's storage node inside kls_core."""
    return f"xarray_xc{row}_{column}_sn" if flat else f"xarray.xc{row}_{column}.sn"


def replica_node(flat):
    return "xreplica_xref0_sn" if flat else "xreplica.xref0.sn"


# -----------------------------------------------------------------------------
# Elements
# -----------------------------------------------------------------------------

def _split(line):
    fields = line.split()
    name = fields[0]
    if name[0].lower() == "c":
        if len(fields) < 4:
            raise StorageError(f"capacitor {name} is cut short")
        return Element(name, tuple(fields[1:3]), " ".join(fields[3:]))
    if name[0].lower() == "x":
        model = next((i for i, f in enumerate(fields) if f.startswith(KIT_PREFIX)), None)
        if model is None or model < 2:
            raise StorageError(f"instance {name} has no kit model")
        return Element(name, tuple(fields[1:model]), " ".join(fields[model:]))
    raise StorageError(f"element {name} is neither a capacitor nor a kit device")


def around(core_block, nets):
    """Every element of the flat core that touches one of nets, each once."""
    found = {}
    for line in core_block.splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if any(field in nets for field in fields[1:]):
            element = _split(line)
            if any(node in nets for node in element.nodes):
                found.setdefault(element.name, element)
    for net in nets:
        if not any(net in element.nodes for element in found.values()):
            raise StorageError(f"no element touches {net}")
    return list(found.values())


def bitcell(netlist_text, schematic_text, nets):
    """Elements of one schematic kls_bitcell, its nodes renamed by nets.

    nets maps every port (wwl, wbl, rwl_b, rbl and vss) to the net the cell
    meets outside, and may rename the inner storage node sn too.
    """
    try:
        block = aging.subckt_text(netlist_text, "kls_bitcell")
    except aging.AgingError:
        block = aging.subckt_text(schematic_text, "kls_bitcell")
    header = block.splitlines()[0].split()
    order = header[2:]
    missing = [port for port in order if port not in nets]
    if missing:
        raise StorageError(f"kls_bitcell ports {missing} are not mapped")
    ports = nets
    elements = []
    for line in block.splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        element = _split(line)
        elements.append(Element(element.name, tuple(ports.get(node, node) for node in element.nodes),
                                element.rest))
    return elements


def copy(elements, rename, prefix):
    """Element lines with nets renamed and a prefix on each element name."""
    lines = []
    for element in elements:
        kind = element.name[0].lower()
        nodes = " ".join(rename(node) for node in element.nodes)
        lines.append(f"{kind}{prefix}{element.name[1:]}  {nodes}  {element.rest}")
    return "\n".join(lines)
