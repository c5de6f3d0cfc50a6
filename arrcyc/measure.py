import cmath
import math
import re

CODES = 1024
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a bin beside the sine may stand this far above the mean of the noise bins, 13 dB, which white
# noise exceeds with a chance of e^-20 a bin
LEAKAGE = 20


class MeasureError(Exception):
    pass


def sndr_db(samples, cycles):
    # coherent record: the sine is the single bin at cycles, every other bin but dc is noise and distortion
    count = len(samples)
    if count < 16 or count & (count - 1):
        raise MeasureError(f"{count} samples is not a power of two of 16 or more")
    if int(cycles) != cycles or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent record")
    if any(not math.isfinite(value) for value in samples):
        raise MeasureError("the record holds a value that is not a number")
    cycles = int(cycles)
    mean = sum(samples) / count
    total = sum((value - mean) ** 2 for value in samples)
    bins = transform([value - mean for value in samples])
    power = {index: 2 * abs(bins[index]) ** 2 / count for index in range(1, count // 2)}
    power[count // 2] = abs(bins[count // 2]) ** 2 / count
    signal = power[cycles]
    rest = total - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the record has no signal or no noise to compare")

    # a sine told the wrong bin, or not whole cycles, leaves its power in other bins, where it counts as noise
    largest = max(power, key=power.get)
    if largest != cycles:
        raise MeasureError(f"the largest bin is {largest}, not the {cycles} of the sine")
    beside = [index for index in (cycles - 1, cycles + 1) if index in power]
    floor = (rest - sum(power[index] for index in beside)) / (len(power) - 1 - len(beside))
    for index in beside:
        if power[index] > LEAKAGE * floor:
            raise MeasureError(f"bin {index} beside the sine stands {10 * math.log10(power[index] / floor):.1f} dB "
                               "above the noise floor, so the record is not coherent")
    return 10 * math.log10(signal / rest)


def histogram(codes):
    counts = [0] * CODES
    for code in codes:
        if int(code) != code or not 0 <= code < CODES:
            raise MeasureError(f"{code} is not a code of {CODES}")
        counts[int(code)] += 1
    return counts


def transitions(codes, start, step):
    # transition k, from code k-1 to k, of a linear ramp: midway between the last sample below code k
    # and the next
    if step <= 0:
        raise MeasureError("the ramp must rise")
    counts = histogram(codes)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasureError("the ramp does not reach both end codes")
    levels = []
    below = 0
    for code in range(1, CODES):
        below += counts[code - 1]
        levels.append(start + step * (below - 0.5))
    return levels


def linearity(levels):
    # end-point line through the first and last transitions; inl and dnl in its own lsb
    if len(levels) != CODES - 1:
        raise MeasureError(f"{len(levels)} transitions, not {CODES - 1}")
    width = (levels[-1] - levels[0]) / (CODES - 2)
    if width <= 0:
        raise MeasureError("the transitions do not rise")
    inl = [(level - levels[0]) / width - index for index, level in enumerate(levels)]
    dnl = [(upper - lower) / width - 1 for lower, upper in zip(levels, levels[1:])]
    return inl, dnl


def worst(values):
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(abs(value) for value in values)


def missing_codes(codes):
    return sum(1 for count in histogram(codes) if count == 0)


def read_figures(text, names):
    # the "name = number" lines that ngspice echoes; each name once, and a number
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{match[1]} is printed twice")
            if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
                raise MeasureError(f"{match[1]} is {match[2]}, not a number")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {' '.join(missing)}")
    return found


def transform(values):
    # radix-2 fft
    size = len(values)
    bits = size.bit_length() - 1
    found = [complex(values[int(format(index, f"0{bits}b")[::-1], 2)]) for index in range(size)]
    width = 2
    while width <= size:
        turn = cmath.exp(-2j * math.pi / width)
        for start in range(0, size, width):
            factor = 1
            for offset in range(width // 2):
                top = found[start + offset]
                bottom = found[start + offset + width // 2] * factor
                found[start + offset] = top + bottom
                found[start + offset + width // 2] = top - bottom
                factor *= turn
        width *= 2
    return found


def spectrum_dbfs(codes):
    # power of each bin up to half the rate, in dB against a full-scale sine
    size = len(codes)
    if size < 16 or size & (size - 1):
        raise MeasureError(f"{size} samples is not a power of two of 16 or more")
    mean = sum(codes) / size
    values = transform([code - mean for code in codes])
    full = CODES / 2 * size / 2
    return [20 * math.log10(max(abs(value), 1e-12) / full) for value in values[:size // 2]]
