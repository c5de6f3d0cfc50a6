import math
import random
from dataclasses import dataclass, replace

from arrcyc.codes import VR, code_of_sum, rsd_sum

BIT_CYCLES = 10
TEST_CYCLES = 20


@dataclass(frozen=True)
class Loop:
    gain: float = 2.0
    reference: float = 1.0
    offset: float = 0.0
    input_gain: float = 1.0
    input_offset: float = 0.0
    input_bow: float = 0.0
    threshold_high: float = VR / 4
    threshold_low: float = -VR / 4
    input_noise: float = 0.0
    cycle_noise: float = 0.0


IDEAL = Loop()


def decide(residue, loop):
    if residue > loop.threshold_high:
        return 1
    if residue < loop.threshold_low:
        return -1
    return 0


def decisions(vin, loop, cycles=BIT_CYCLES, rng=None):
    # x0 = gi vin + bi vin^2 + ci, then x(k+1) = G x(k) - d(k) R VR + c; noise is gaussian, an estimate from .noise
    residue = loop.input_gain * vin + loop.input_bow * vin ** 2 + loop.input_offset
    if rng is not None and loop.input_noise:
        residue += rng.gauss(0.0, loop.input_noise)
    found = [decide(residue, loop)]
    for _ in range(cycles):
        residue = loop.gain * residue - found[-1] * loop.reference * VR + loop.offset
        if rng is not None and loop.cycle_noise:
            residue += rng.gauss(0.0, loop.cycle_noise)
        found.append(decide(residue, loop))
    return found


def code(vin, loop, rng=None):
    return code_of_sum(rsd_sum(decisions(vin, loop, BIT_CYCLES, rng)))


def codes(inputs, loop, seed=None):
    rng = random.Random(seed) if seed is not None else None
    return [code(vin, loop, rng) for vin in inputs]


def input_referred_noise(loop):
    # the cycle noise of cycle k reaches the input divided by G^k
    share = sum(loop.gain ** (-2 * k) for k in range(1, BIT_CYCLES + 1))
    return math.sqrt(loop.input_noise ** 2 + share * loop.cycle_noise ** 2)


def with_noise(loop, total, cycle_share):
    # split a total input-referred rms between the input sample and the bit cycles
    share = sum(loop.gain ** (-2 * k) for k in range(1, BIT_CYCLES + 1))
    cycle = total * math.sqrt(cycle_share / share)
    return replace(loop, input_noise=total * math.sqrt(1.0 - cycle_share), cycle_noise=cycle)


PAIRS = {1: (1, 1), 0: (0, 1), -1: (0, 0)}


def frame(found, corrected):
    # start bit, correction flag, (cH, cL) of each decision, even parity over the whole frame
    bits = [1, 1 if corrected else 0]
    for value in found:
        bits.extend(PAIRS[value])
    bits.append(sum(bits) % 2)
    return bits

