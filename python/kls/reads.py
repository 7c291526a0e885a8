# =============================================================================
# reads.py    per-cycle read measures of the macro bench
# =============================================================================

from dataclasses import dataclass, field

from . import sequence, wave

SAMPLE_BEFORE_EDGE = 0.1e-9


@dataclass
class ReadResult:
    bits_correct: int = 0
    access_s: float = 0.0
    margin_one_v: float = float("inf")
    margin_zero_v: float = float("inf")
    problems: list = field(default_factory=list)


def measure(waves, cycles, vdd, names):
    """Judge every measured read in its own cycle window.

    names maps 'dout', 'rbl' and 'rwl_b' to a format with {bit} or {row},
    and 'sae' and 'ref' to signal names.
    """
    time = wave.signal(waves, "time")
    half = vdd / 2
    sae = wave.signal(waves, names["sae"])
    ref = wave.signal(waves, names["ref"])
    result = ReadResult()
    worst_access = None
    reads = 0

    for index, cycle in enumerate(cycles):
        if cycle.kind != "read" or not cycle.measured:
            continue
        reads += 1
        start = sequence.edge(index)
        stop = sequence.edge(index + 1)

        # values at the end of the window
        for bit in range(sequence.BITS):
            dout = wave.signal(waves, names["dout"].format(bit=bit))
            expected = (cycle.data >> bit) & 1
            seen = wave.value_at(time, dout, stop - SAMPLE_BEFORE_EDGE) > half
            if seen == bool(expected):
                result.bits_correct += 1

        # access from the read wordline to each output edge
        rwl = wave.signal(waves, names["rwl_b"].format(row=cycle.address))
        try:
            wordline = wave.crossing(time, rwl, half, "fall", start, stop)
        except wave.WaveError as error:
            result.problems.append(f"cycle {index}: rwl_b{cycle.address}: {error}")
            continue
        for bit in range(sequence.BITS):
            dout = wave.signal(waves, names["dout"].format(bit=bit))
            direction = "rise" if (cycle.data >> bit) & 1 else "fall"
            try:
                output = wave.crossing(time, dout, half, direction, wordline, stop)
            except wave.WaveError as error:
                result.problems.append(f"cycle {index}: dout{bit}: {error}")
                continue
            access = output - wordline
            if worst_access is None or access > worst_access:
                worst_access = access

        # bitline against reference at sense enable
        try:
            enable = wave.crossing(time, sae, half, "rise", start, stop)
        except wave.WaveError as error:
            result.problems.append(f"cycle {index}: sae: {error}")
            continue
        reference = wave.value_at(time, ref, enable)
        for bit in range(sequence.BITS):
            rbl = wave.value_at(time, wave.signal(waves, names["rbl"].format(bit=bit)), enable)
            if (cycle.data >> bit) & 1:
                result.margin_one_v = min(result.margin_one_v, reference - rbl)
            else:
                result.margin_zero_v = min(result.margin_zero_v, rbl - reference)

    if reads == 0:
        result.problems.append("the sequence holds no measured read")
    if result.margin_one_v == float("inf") or result.margin_zero_v == float("inf"):
        result.problems.append("the reads did not cover both stored values")
    if worst_access is None:
        result.problems.append("no read access was measured")
    else:
        result.access_s = worst_access
    return result
