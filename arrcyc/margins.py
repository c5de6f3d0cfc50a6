import cmath
import glob
import math
import os
import re
import sys

from arrcyc.lines import OFF, PHASES, case_number as case_of

# phases in which each amplifier has its feedback capacitor around it; its differential loop must
# cross unity there, while in the others the node is reset and the outputs shorted
FEEDBACK = {"x": {"t1", "t3", "p1", "p2", "p4"}, "s": {"t2", "p1", "p2", "p3"}}
AMPLIFIERS = {"x": "x2", "s": "s&h"}
NAME = re.compile(r"loop_([xs])_(\d+)_([01])_(diff|cm)_v\.dat$")
# operating point of each configuration against vcm and vicm: output common modes, differential
# outputs and summing-node common modes of the x2 and the s&h, in volts, and the largest each may be
OPERATING = [("x2 output common mode", 0.01), ("s&h output common mode", 0.01),
             ("x2 differential output", 0.01), ("s&h differential output", 0.01),
             ("x2 summing-node common mode", 0.02), ("s&h summing-node common mode", 0.02)]


class MarginError(Exception):
    pass


def read_complex(path, columns):
    # wrdata: frequency, then the real and imaginary part of each vector
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MarginError(f"{path} holds no sweep")
    width = 1 + 2 * columns
    frequency, values = [], [[] for _ in range(columns)]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MarginError(f"{path} line {number} has {len(fields)} fields, not {width}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise MarginError(f"{path} line {number} is not numeric") from error
        if any(math.isnan(number) for number in numbers):
            raise MarginError(f"{path} line {number} holds nan")
        frequency.append(numbers[0])
        for column in range(columns):
            values[column].append(complex(numbers[1 + 2 * column], numbers[2 + 2 * column]))
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MarginError(f"{path} has no rising frequency axis")
    return frequency, values


def loop_gain(voltage_path, current_path):
    # voltage injection gives Tv = -va/vb, current injection Ti = -iab/iload, and the loop gain is
    # (Tv Ti - 1) / (Tv + Ti + 2) whatever the impedances on either side of the break
    frequency, (va, vb) = read_complex(voltage_path, 2)
    other, (iab, iload) = read_complex(current_path, 2)
    if len(other) != len(frequency) or any(abs(a - b) > 1e-6 * a for a, b in zip(frequency, other)):
        raise MarginError(f"{voltage_path} and {current_path} have different frequencies")
    gain = []
    for a, b, c, d in zip(va, vb, iab, iload):
        if b == 0 or d == 0:
            raise MarginError(f"{voltage_path}: the injection reached neither side")
        tv, ti = -a / b, -c / d
        if tv + ti + 2 == 0:
            raise MarginError(f"{voltage_path}: the injections cancel")
        gain.append((tv * ti - 1) / (tv + ti + 2))
    return frequency, gain


def phase_margin(frequency, gain):
    # least margin over every unity crossing from above, the phase unwrapped from the start of the
    # sweep, where a negative feedback lags by less than 180 deg; None where the loop never reaches unity
    magnitude = [abs(value) for value in gain]
    if magnitude[-1] >= 1:
        raise MarginError(f"the loop gain is {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the end of the sweep")
    start = math.degrees(cmath.phase(gain[0]))
    if magnitude[0] >= 1 and not -180 < start < 30:
        raise MarginError(f"the loop gain at {frequency[0]:.3g} Hz has a phase of {start:.0f} deg: not a negative feedback")
    phase, last = [], None
    for value in gain:
        angle = math.degrees(cmath.phase(value))
        if last is not None:
            angle -= 360 * round((angle - last) / 360)
        phase.append(angle)
        last = angle
    found = None
    for index in range(1, len(gain)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            lower, upper = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = lower / (lower - upper)
            at = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margin = 180 + angle
            if margin > 180:
                margin = 360 - margin
            if found is None or margin < found[0]:
                found = (margin, at)
    return found


def describe(amplifier, case, refresh):
    corr = "on" if case < OFF else "off"
    phase = PHASES[(case - 1) % OFF]
    state = "on the outputs" if refresh == "0" else "off the outputs"
    return f"{AMPLIFIERS[amplifier]} {phase.upper()}, correction {corr}, refresh capacitors {state}", phase


def margins(folder):
    found = sorted(glob.glob(os.path.join(folder, "loop_*_v.dat")))
    if not found:
        raise MarginError(f"{folder} holds no loop records")
    worst = {"diff": None, "cm": None}
    lines = []
    for path in found:
        match = NAME.search(os.path.basename(path))
        if not match:
            raise MarginError(f"{path} is not named as a loop record")
        amplifier, case, refresh, mode = match.group(1), int(match.group(2)), match.group(3), match.group(4)
        if (case - 1) % OFF >= len(PHASES):
            raise MarginError(f"{path}: case {case} is no phase")
        label, phase = describe(amplifier, case, refresh)
        result = phase_margin(*loop_gain(path, path[:-len("_v.dat")] + "_i.dat"))
        if result is None:
            if mode == "cm" or phase in FEEDBACK[amplifier]:
                raise MarginError(f"{label}: the {mode} loop never reaches unity gain")
            continue
        margin, at = result
        lines.append(f"{label}, {mode}: {margin:.1f} deg at {at / 1e6:.3g} MHz")
        if worst[mode] is None or margin < worst[mode][0]:
            worst[mode] = (margin, f"{label}")
    for mode in worst:
        if worst[mode] is None:
            raise MarginError(f"no {mode} loop was found")
    return worst, lines


def check_operating_point(path):
    # the bench's servos hold every configuration near the working point; a stepping or transient
    # fallback that left a node elsewhere would make the loop gain that of another circuit
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}") from error
    if len(fields) != len(OPERATING):
        raise MarginError(f"{path} holds {len(fields)} values, not {len(OPERATING)}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MarginError(f"{path} is not numeric") from error
    for (name, bound), value in zip(OPERATING, values):
        if not abs(value) <= bound:
            raise MarginError(f"{path}: {name} {value * 1000:.1f} mV from its level, more than {bound * 1000:.0f} mV")


def complete(folder):
    # every phase in both modes and both refresh states: the common-mode loop of each amplifier,
    # and its differential loop where it has feedback
    missing = []
    for case in [case_of(phase, corr) for corr in (True, False) for phase in PHASES]:
        phase = PHASES[(case - 1) % OFF]
        for refresh in "01":
            point = os.path.join(folder, f"op_{case}_{refresh}.txt")
            if not os.path.exists(point):
                missing.append(os.path.basename(point))
            else:
                check_operating_point(point)
            for amplifier in AMPLIFIERS:
                modes = ["cm"] + (["diff"] if phase in FEEDBACK[amplifier] else [])
                for mode in modes:
                    for injection in "vi":
                        name = f"loop_{amplifier}_{case}_{refresh}_{mode}_{injection}.dat"
                        if not os.path.exists(os.path.join(folder, name)):
                            missing.append(name)
    if missing:
        raise MarginError(f"{len(missing)} loop records are missing, {missing[0]} first")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        complete(folder)
        worst, lines = margins(folder)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"least differential margin: {worst['diff'][1]}")
    print(f"least common-mode margin: {worst['cm'][1]}")
    print(f"pm_deg = {worst['diff'][0]:.4g}")
    print(f"cm_pm_deg = {worst['cm'][0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
