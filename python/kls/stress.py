# =============================================================================
# stress.py    largest voltage across the thin-oxide devices of a block
# =============================================================================

from dataclasses import dataclass
from itertools import combinations

import numpy as np

from kls import wave

THIN_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
               "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
               "sky130_fd_pr__pfet_01v8_hvt")
TERMINALS = ("d", "g", "s", "b")
GROUND_NETS = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    path: str             # flattened instance name, for example xdec.xrow0.xp1
    model: str
    nets: tuple           # drain, gate, source and body, as flattened net names


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    pair: str
    time: float


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def _logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise wave.WaveError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subcircuits(text):
    """{name: (ports, [(instance, nets, master)])} for every .subckt in text."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise wave.WaveError(f"subcircuit {current[0]} is not closed")
            if len(tokens) < 2:
                raise wave.WaveError("a .subckt line has no name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise wave.WaveError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and tokens[0].startswith("x"):
            fields = [token for token in tokens[1:] if "=" not in token]
            if len(fields) < 2:
                raise wave.WaveError(f"instance {tokens[0]} has no master")
            current[2].append((tokens[0], fields[:-1], fields[-1]))
    if current is not None:
        raise wave.WaveError(f"subcircuit {current[0]} is not closed")
    return subcircuits


def thin_devices(subcircuits, master, path, nets):
    """Every thin-oxide device under an instance of master, with flattened nets.

    nets maps the master's ports, in order, to the nets they meet outside.
    """
    if master not in subcircuits:
        raise wave.WaveError(f"subcircuit {master} is not in the netlist")
    ports, instances = subcircuits[master]
    if len(nets) != len(ports):
        raise wave.WaveError(f"{path} has {len(nets)} nets for {len(ports)} ports of {master}")
    outside = dict(zip(ports, nets))

    def flat(net):
        return outside.get(net, f"{path}.{net}")

    found = []
    for instance, inner, child in instances:
        name = f"{path}.{instance}"
        if child in THIN_MODELS:
            if len(inner) != 4:
                raise wave.WaveError(f"{name} has {len(inner)} terminals, not 4")
            found.append(Device(name, child, tuple(flat(net) for net in inner)))
        elif child in subcircuits:
            found += thin_devices(subcircuits, child, name, [flat(net) for net in inner])
    return found


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def _voltage(waves, net):
    if net in GROUND_NETS:
        return np.zeros_like(waves["time"])
    return wave.signal(waves, f"v({net})")


def largest(waves, devices):
    """The largest voltage between any two terminals of any device, over the run."""
    if not devices:
        raise wave.WaveError("no thin-oxide device to judge")
    time = wave.signal(waves, "time")
    worst = None
    for device in devices:
        for (first, a), (second, b) in combinations(zip(TERMINALS, device.nets), 2):
            if a == b:
                continue
            difference = np.abs(_voltage(waves, a) - _voltage(waves, b))
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.volts:
                worst = Stress(float(difference[index]), device.path, first + second,
                               float(time[index]))
    if worst is None:
        raise wave.WaveError("every device has all its terminals on one net")
    return worst


def top_instance(text, name):
    """Nets and master of a top-level instance of a deck."""
    depth = 0
    for line in _logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif depth == 0 and tokens[0] == name.lower():
            fields = [token for token in tokens[1:] if "=" not in token]
            if len(fields) < 2:
                raise wave.WaveError(f"instance {name} has no master")
            return fields[:-1], fields[-1]
    raise wave.WaveError(f"instance {name} is not in the deck")
