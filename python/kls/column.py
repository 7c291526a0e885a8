# =============================================================================
# column.py    bitline margins and kick at sense enable
# =============================================================================

from dataclasses import dataclass, field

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
    kick_v: float = 0.0
    enable_times: list = field(default_factory=list)

    @property
    def margin_v(self):
        return min(self.margin_one_v, self.margin_zero_v)


def measure(waves, reads, vdd, sae="v(sae)", ref="v(ref)", rbl="v(rbl{bit})"):
    """Margins and kick of each listed column at the sense-enable edge.

    The kick is the change of ref - rbl over the 100 ps after sae less its
    change over the 100 ps before, so that the steady discharge drops out.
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
            if abs(kick) > abs(result.kick_v):
                result.kick_v = kick
            if (read.data >> bit) & 1:
                result.margin_one_v = min(result.margin_one_v, at)
                ones += 1
            else:
                result.margin_zero_v = min(result.margin_zero_v, -at)
                zeros += 1
    if ones == 0 or zeros == 0:
        raise wave.WaveError("the reads did not cover both stored values")
    return result
