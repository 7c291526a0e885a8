# =============================================================================
# sequence.py    cycle sequences of the macro and power benches
# =============================================================================

from dataclasses import dataclass

PERIOD = 10e-9
FIRST_EDGE = 2e-9
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    kind: str             # reset, idle, write or read
    address: int = 0
    data: int = 0         # written word, or the word a read must return
    measured: bool = False


def checkerboard(word):
    return 0xAAAA if word % 2 == 0 else 0x5555


def edge(index):
    """Time of the rising clock edge that starts cycle index."""
    return FIRST_EDGE + index * PERIOD


# -----------------------------------------------------------------------------
# Sequences
# -----------------------------------------------------------------------------

def macro_cycles():
    """Checkerboard up, priming read, reads up; inverse up, reads down."""
    cycles = [Cycle("reset"), Cycle("reset")]
    cycles += [Cycle("write", word, checkerboard(word)) for word in range(WORDS)]
    cycles.append(Cycle("read", 1, checkerboard(1)))
    cycles += [Cycle("read", word, checkerboard(word), True) for word in range(WORDS)]
    cycles += [Cycle("write", word, checkerboard(word) ^ MASK) for word in range(WORDS)]
    cycles += [Cycle("read", word, checkerboard(word) ^ MASK, True)
               for word in reversed(range(WORDS))]
    cycles.append(Cycle("idle"))
    return cycles


def power_cycles():
    """Two set-up writes, then 16 cycles of writes and reads alternating."""
    cycles = [Cycle("reset"), Cycle("write", 0, 0xAAAA), Cycle("write", 1, 0x5555)]
    for step in range(8):
        data = 0xAAAA if step % 2 == 0 else 0x5555
        cycles.append(Cycle("write", 2 + step, data, True))
        cycles.append(Cycle("read", step % 2, checkerboard(step % 2), True))
    cycles.append(Cycle("idle"))
    return cycles
