import argparse
import math
import random
import statistics
import sys
from dataclasses import dataclass, replace

from arrcyc import model
from arrcyc.codes import LSB, VR

DECISIONS = model.TEST_CYCLES + 1
FRAME_BITS = 2 + 2 * DECISIONS + 1
PAIRS = {(1, 1): 1, (0, 1): 0, (0, 0): -1}

# tdo sends one bit a clock, each frame on clocks 43 to 87 of its 90-clock test conversion
CONVERSION_BITS = 90
START_CLOCK = 43

NOISE = 0.53e-3
REFERENCE_TOLERANCE = 0.02

# allow 50 mV with correction off, since the x2 ota offset then reaches the input about 4.4 times over
OFFSET_LIMITS = {True: 4 * LSB, False: 50e-3}

# keep the inputs off symmetric sets, which leave G undetermined with R free
INPUTS = (-0.385 * VR, 0.385 * VR, 0.9 * VR)
REPEATS = 50


class StreamError(Exception):
    pass


class Rejected(Exception):
    def __init__(self, reasons):
        super().__init__("; ".join(reasons))
        self.reasons = reasons


@dataclass(frozen=True)
class Frame:
    corrected: bool
    decisions: tuple


@dataclass(frozen=True)
class Estimate:
    gain: float
    reference: float
    offset: float
    residual: float
    conversions: int
    corrected: bool


def parse(text):
    bits = []
    for character in text:
        if character in "01":
            bits.append(int(character))
        elif not character.isspace():
            raise StreamError(f"character {character!r} in the stream")
    if 1 not in bits:
        raise StreamError("no start bit in the stream")

    # frames are found by the spacing of their start bits, since a frame two bits short with even
    # parity would otherwise take the idle zeros after it for its last pair and parity
    frames = []
    start = bits.index(1)
    while start < len(bits) and bits[start]:
        number = len(frames) + 1
        chunk = bits[start:start + FRAME_BITS]
        if len(chunk) < FRAME_BITS:
            raise StreamError(f"frame {number} is truncated at {len(chunk)} bits of {FRAME_BITS}")
        if sum(chunk) % 2:
            raise StreamError(f"frame {number} fails its parity")
        decisions = []
        for position in range(2, 2 + 2 * DECISIONS, 2):
            pair = (chunk[position], chunk[position + 1])
            if pair not in PAIRS:
                raise StreamError(f"frame {number} holds the illegal pair 10 at decision {(position - 2) // 2}")
            decisions.append(PAIRS[pair])

        # a longer frame, or a start bit that comes early, shows up as a one where the idle must be
        idle = bits[start + FRAME_BITS:start + CONVERSION_BITS]
        if any(idle):
            raise StreamError(f"frame {number} is followed by a one {FRAME_BITS + idle.index(1)} bits after its "
                              "start bit, where the idle must be")
        frames.append(Frame(bool(chunk[1]), tuple(decisions)))
        start += CONVERSION_BITS
    if any(bits[start:]):
        raise StreamError(f"a start bit after frame {len(frames)} breaks the spacing of {CONVERSION_BITS} bits")
    return frames


def read_stream(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StreamError(f"cannot read {path}: {error}") from error
    return parse(text)


def stream(frames):
    # the tdo bits of consecutive test conversions, each from its first clock
    bits = []
    for frame in frames:
        bits.extend([0] * START_CLOCK)
        bits.extend(model.frame(list(frame.decisions), frame.corrected))
        bits.extend([0] * (CONVERSION_BITS - START_CLOCK - FRAME_BITS))
    return "".join(str(bit) for bit in bits)


def blocks(inputs, frames):
    # frames come in equal blocks, one block for each input in the order given
    if not frames or len(frames) % len(inputs):
        raise StreamError(f"{len(frames)} frames do not split into {len(inputs)} equal blocks")
    repeats = len(frames) // len(inputs)
    return [(vin, [frame.decisions for frame in frames[index * repeats:(index + 1) * repeats]])
            for index, vin in enumerate(inputs)]


def weighted_sum(decisions, gain):
    # S = VR sum d_k G^-(k+1) and dS/dG, by Horner from the last decision
    total = 0.0
    slope = 0.0
    for value in reversed(decisions):
        total = (total + value) / gain
        slope = (slope - total) / gain
    return VR * total, VR * slope


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise Rejected(["the fit is singular"])
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            rows[row] = [a - share * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][j] * result[j] for j in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit(grouped, reference=None, transfer=None):
    # least squares on x + c = R mean(VR sum d_k G^-(k+1)) over each input's block; fitting the
    # conversions one by one would bias G upward, since a larger G shrinks the spread that the noise leaves
    gain, offset = 2.0, 0.0
    scale = 1.0 if reference is None else reference
    for _ in range(50):
        if transfer is not None:
            scale = gain / (2 * transfer)
        rows = []
        errors = []
        for vin, block in grouped:
            sums = [weighted_sum(decisions, gain) for decisions in block]
            total = statistics.fmean(value for value, _ in sums)
            slope = statistics.fmean(value for _, value in sums)
            errors.append(scale * total - vin - offset)
            if transfer is not None:
                rows.append((total / (2 * transfer) + scale * slope, -1.0))
            elif reference is not None:
                rows.append((scale * slope, -1.0))
            else:
                rows.append((scale * slope, total, -1.0))
        size = len(rows[0])
        normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
        target = [-sum(row[i] * error for row, error in zip(rows, errors)) for i in range(size)]
        step = solve(normal, target)
        gain += step[0]
        offset += step[-1]
        if size == 3:
            scale += step[1]
        if not 1.5 < gain < 2.5:
            raise Rejected([f"the fit leaves the range of G at {gain:.4f}"])
        if abs(step[0]) < 1e-13:
            break
    else:
        raise Rejected(["the fit does not converge"])
    if transfer is not None:
        scale = gain / (2 * transfer)

    squares = 0.0
    count = 0
    for vin, block in grouped:
        for decisions in block:
            total, _ = weighted_sum(decisions, gain)
            squares += (scale * total - vin - offset) ** 2
            count += 1
    return gain, scale, offset, math.sqrt(squares / count)


def residues(vin, decisions, gain, reference, offset):
    found = [vin + offset]
    for value in decisions[:-1]:
        found.append(gain * found[-1] - value * reference * VR)
    return found


def check_inputs(inputs, corrected):
    room = (1 - REFERENCE_TOLERANCE) * VR - OFFSET_LIMITS[corrected]
    outside = [vin for vin in inputs if abs(vin) > room]
    if outside:
        raise ValueError(f"inputs {outside} leave less than the offset limit inside VR (at most {room:.4f} V)")
    if len(set(inputs)) < 3:
        raise ValueError("three distinct inputs are needed")


def estimate(inputs, frames, noise=NOISE, reference=None, transfer=None):
    flags = {frame.corrected for frame in frames}
    if len(flags) > 1:
        raise Rejected(["frames mix correction on and off"])
    corrected = flags.pop() if flags else True
    check_inputs(inputs, corrected)
    grouped = blocks(inputs, frames)
    gain, scale, offset, residual = fit(grouped, reference, transfer)

    reasons = []
    if residual > 3 * noise:
        reasons.append(f"residual {residual * 1e3:.3f} mV beyond 3 sigma of {noise * 1e3:.3f} mV")
    if abs(scale - 1) > REFERENCE_TOLERANCE:
        reasons.append(f"reference scale {scale:.5f} beyond {REFERENCE_TOLERANCE:.0%}")
    limit = OFFSET_LIMITS[corrected]
    if abs(offset) > limit:
        reasons.append(f"offset {offset * 1e3:.3f} mV beyond {limit * 1e3:.3f} mV")

    # the known input fixes x0 only to the noise, which grows by G each cycle; allow 6 sigma of it,
    # since at 3 sigma the model's good streams of 30 conversions were rejected 8 times in 200
    worst = -math.inf
    for vin, block in grouped:
        for decisions in block:
            for k, value in enumerate(residues(vin, decisions, gain, scale, offset)):
                worst = max(worst, abs(value) - scale * VR - 6 * noise * gain ** k)
    if worst > 0:
        reasons.append(f"a reconstructed residue is {worst * 1e3:.3f} mV beyond VR and its noise")
    if reasons:
        raise Rejected(reasons)
    return Estimate(gain, scale, offset, residual, len(frames), corrected)


def spread(inputs, repeats, loop, trials, seed, corrected=True, reference=None, transfer=None):
    # each trial draws the part's input offset within 80 % of the offset limit
    rng = random.Random(seed)
    limit = 0.8 * OFFSET_LIMITS[corrected]
    errors = []
    rejected = 0
    for _ in range(trials):
        part = replace(loop, input_offset=rng.uniform(-limit, limit))
        frames = [Frame(corrected, tuple(model.decisions(vin, part, model.TEST_CYCLES, rng)))
                  for vin in inputs for _ in range(repeats)]
        try:
            found = estimate(inputs, frames, model.input_referred_noise(loop), reference, transfer)
        except Rejected:
            rejected += 1
            continue
        errors.append(found.gain / loop.gain - 1)
    if len(errors) < 2:
        raise Rejected([f"{rejected} of {trials} trials rejected"])
    return {"sigma_gain_pct": 100 * statistics.pstdev(errors), "bias_gain_pct": 100 * statistics.fmean(errors),
            "rejected": rejected}


def volts(text):
    try:
        return tuple(float(field) for field in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a list of volts: {text}") from error


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m arrcyc.loopgain",
                                     description="loop gain, reference scale and offset from test-mode frames")
    parser.add_argument("stream", nargs="?", help="tdo bits, one a clock, frames 90 apart in equal blocks in the order of --inputs")
    parser.add_argument("--inputs", type=volts, default=INPUTS, help="known dc inputs in volts, comma-separated (--inputs=-0.3,...)")
    parser.add_argument("--noise-mv", type=float, default=NOISE * 1e3, help="input-referred rms noise")
    scale = parser.add_mutually_exclusive_group()
    scale.add_argument("--reference", type=float, help="hold R at this value instead of fitting it")
    scale.add_argument("--transfer", type=float, help="tie R to G as G / (2 transfer)")
    parser.add_argument("--spread", type=int, nargs="?", const=REPEATS, metavar="REPEATS",
                        help="monte carlo of the model instead of a stream")
    parser.add_argument("--trials", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--gain", type=float, default=2 * (1 - 3e-4), help="model loop gain for --spread")
    parser.add_argument("--cycle-share", type=float, default=0.0, help="share of the noise power in the bit cycles")
    parser.add_argument("--uncorrected", action="store_true", help="model frames with correction off")
    arguments = parser.parse_args(argv[1:])
    if (arguments.stream is None) == (arguments.spread is None):
        parser.error("give either a stream or --spread")

    try:
        if arguments.spread is not None:
            loop = model.with_noise(replace(model.IDEAL, gain=arguments.gain), arguments.noise_mv * 1e-3,
                                    arguments.cycle_share)
            if arguments.reference is not None:
                loop = replace(loop, reference=arguments.reference)
            if arguments.transfer is not None:
                loop = replace(loop, reference=arguments.gain / (2 * arguments.transfer))
            figures = spread(arguments.inputs, arguments.spread, loop, arguments.trials, arguments.seed,
                             not arguments.uncorrected, arguments.reference, arguments.transfer)
            print(f"conversions = {arguments.spread * len(arguments.inputs)}")
            print(f"sigma_gain_pct = {figures['sigma_gain_pct']:.4f}")
            print(f"bias_gain_pct = {figures['bias_gain_pct']:.4f}")
            print(f"rejected = {figures['rejected']}")
            return 0
        found = estimate(arguments.inputs, read_stream(arguments.stream), arguments.noise_mv * 1e-3,
                         arguments.reference, arguments.transfer)
    except ValueError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 2
    except (StreamError, Rejected) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"gain = {found.gain:.6f}")
    print(f"reference = {found.reference:.6f}")
    print(f"offset_mv = {found.offset * 1e3:.4f}")
    print(f"residual_mv = {found.residual * 1e3:.4f}")
    print(f"conversions = {found.conversions}")
    print(f"correction = {'on' if found.corrected else 'off'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
