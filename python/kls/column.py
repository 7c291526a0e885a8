# =============================================================================
# column.py    bitline margins and kick at sense enable
# =============================================================================

from dataclasses import dataclass, field

import numpy as np

from . import wave

KICK_WINDOW = 100e-12


@dataclass
class Read:
    start: float
    stop: float
    data: int
    columns: tuple = tuple(range(16))


@dataclass
class ColumnResult:
    margin_one_v: float = float("inf")
    margin_zero_v: float = float("inf")
    line_kick_v: float = 0.0
    enable_times: list = field(default_factory=list)

    @property
    def margin_v(self):
        return min(self.margin_one_v, self.margin_zero_v)


def measure(waves, reads, vdd, sae="v(sae)", ref="v(ref)", rbl="v(rbl{bit})"):
    """Margins and line kick of each listed column at the sense-enable edge.

    The line kick is the change of ref - rbl over the 100 ps after sae less
    its change over the 100 ps before, so that the steady discharge drops out.
    """
    time = wave.signal(waves, "time")
    enable_wave = wave.signal(waves, sae)
    reference = wave.signal(waves, ref)
    result = ColumnResult()
    ones = zeros = 0
    for read in reads:
        enable = wave.crossing(time, enable_wave, vdd / 2, "rise", read.start, read.stop)
        result.enable_times.append(enable)
        for bit in read.columns:
            line = wave.signal(waves, rbl.format(bit=bit))

            def difference(moment):
                return wave.value_at(time, reference, moment) - wave.value_at(time, line, moment)

            before = difference(enable - KICK_WINDOW)
            at = difference(enable)
            after = difference(enable + KICK_WINDOW)
            kick = (after - at) - (at - before)
            if abs(kick) > abs(result.line_kick_v):
                result.line_kick_v = kick
            if (read.data >> bit) & 1:
                result.margin_one_v = min(result.margin_one_v, at)
                ones += 1
            else:
                result.margin_zero_v = min(result.margin_zero_v, -at)
                zeros += 1
    if ones == 0 or zeros == 0:
        raise wave.WaveError("the reads did not cover both stored values")
    return result


def sampled_margin(waves, reads, enable_times, rbl, ref, delay=KICK_WINDOW):
    """Smaller difference that the latches hold on their private nodes.

    rbl and ref are formats with {bit}, taken delay after each sae edge.
    """
    time = wave.signal(waves, "time")
    worst = float("inf")
    for read, enable in zip(reads, enable_times, strict=True):
        moment = enable + delay
        for bit in read.columns:
            held_rbl = wave.value_at(time, wave.signal(waves, rbl.format(bit=bit)), moment)
            held_ref = wave.value_at(time, wave.signal(waves, ref.format(bit=bit)), moment)
            difference = held_ref - held_rbl if (read.data >> bit) & 1 else held_rbl - held_ref
            worst = min(worst, difference)
    if worst == float("inf"):
        raise wave.WaveError("no column was sampled")
    return worst


def private_kick(waves, reads, enable_times, rbl, ref, vdd, outputs=None,
                 window=KICK_WINDOW):
    """Largest change of the latch's input difference after sae, before it decides.

    rbl and ref are formats with {bit} naming the isolated private nodes. The
    window runs from sae for 100 ps, or until the latch outputs named by the
    pair of formats in outputs first differ by a tenth of vdd, whichever is
    earlier: a change after the decision can no longer turn it.
    """
    time = wave.signal(waves, "time")
    worst = None
    for read, enable in zip(reads, enable_times, strict=True):
        for bit in read.columns:
            held_rbl = wave.signal(waves, rbl.format(bit=bit))
            held_ref = wave.signal(waves, ref.format(bit=bit))
            end = enable + window
            if outputs is not None:
                split = np.abs(wave.signal(waves, outputs[0].format(bit=bit))
                               - wave.signal(waves, outputs[1].format(bit=bit)))
                decided = wave.crossings(time, split, vdd / 10, "rise")
                decided = decided[decided > enable]
                if decided.size == 0:
                    raise wave.WaveError(f"column {bit} did not decide after sae at {enable:g} s")
                end = min(end, float(decided[0]))

            def difference(moment):
                return (wave.value_at(time, held_ref, moment)
                        - wave.value_at(time, held_rbl, moment))

            change = difference(end) - difference(enable)
            if worst is None or abs(change) > abs(worst):
                worst = change
    if worst is None:
        raise wave.WaveError("no column was sampled")
    return worst
