"""Cycle model of the modulator RTL (spread profile and pipelined MASH 1-1-1)."""

from dataclasses import dataclass

FRACTION_BITS = 24
ONE = 1 << FRACTION_BITS


@dataclass
class SpreadSettings:
    enable: bool = True
    step: int = 419
    half_period: int = 2400
    start_count: int = 0
    start_down: bool = True


def spread_depths(settings, cycles):
    """Depth of the spread (fraction units) in force at each divider cycle."""
    step, half = settings.step, settings.half_period
    count, down = settings.start_count, settings.start_down
    if not settings.enable:
        return [0] * cycles
    depth = count * step if down else (half - count) * step
    depths = []
    for _ in range(cycles):
        depths.append(depth)
        depth = depth + step if down else depth - step
        if count == half - 1:
            count, down = 0, not down
        else:
            count += 1
    return depths


def commanded_ratios(ratio_int, ratio_frac, settings, cycles):
    """Fractional ratio that the modulator is asked for at each cycle."""
    base = ratio_int * ONE + ratio_frac
    return [(base - depth) / ONE for depth in spread_depths(settings, cycles)]


def mash_ratios(ratio_int, ratio_frac, settings, cycles):
    """Integer ratio at the modulator output after each div_clk edge.

    Element n is the value that the RTL's `ratio` register holds after the
    (n+1)-th rising edge following reset, and the commanded ratio that it
    realises on average is that of cycle n - 2.
    """
    base = ratio_int * ONE + ratio_frac
    depths = spread_depths(settings, cycles)
    acc1 = acc2 = acc3 = 0
    c1 = [0, 0]   # c1_d1, c1_d2
    c2 = [0, 0]
    c3 = [0, 0]
    int_d = [ratio_int, ratio_int]
    out = []
    for n in range(cycles):
        target = base - depths[n]
        integer, frac = target >> FRACTION_BITS, target & (ONE - 1)
        sum1 = acc1 + frac
        sum2 = acc2 + acc1
        sum3 = acc3 + acc2
        carry1, carry2, carry3 = sum1 >> FRACTION_BITS, sum2 >> FRACTION_BITS, sum3 >> FRACTION_BITS
        total = int_d[1] + c1[1] + (c2[0] - c2[1]) + (carry3 - 2 * c3[0] + c3[1])
        out.append(total & 0x1F)
        acc1, acc2, acc3 = sum1 & (ONE - 1), sum2 & (ONE - 1), sum3 & (ONE - 1)
        c1 = [carry1, c1[0]]
        c2 = [carry2, c2[0]]
        c3 = [carry3, c3[0]]
        int_d = [integer, int_d[0]]
    return out
