import math
import os
import sys
from dataclasses import replace

from arrcyc import blocks, loopgain, model
from arrcyc.codes import LSB, VR, RecordError, conversions, read_table
from arrcyc.measure import MeasureError, linearity, missing_codes, sndr_db, transitions, worst

SAMPLES = 4096
SINE_CYCLES = 67
LEVEL_DBFS = -0.5
SEED = 1
RAMP_SPAN = 0.83
HITS = 32
ENDS = (0.75, -0.75)
EDGE_SEARCH = 256
LOOPGAIN_TRIALS = 1000


def sine_inputs():
    amplitude = VR * 10 ** (LEVEL_DBFS / 20)
    return [amplitude * math.sin(2 * math.pi * SINE_CYCLES * index / SAMPLES + 0.1) for index in range(SAMPLES)]


def ramp_inputs():
    step = LSB / HITS
    count = int(2 * RAMP_SPAN / step) + 1
    return -RAMP_SPAN, step, [-RAMP_SPAN + step * index for index in range(count)]


def figures_of(loop, folder=None):
    # sine with the seeded noise estimate; the linearity ramp without noise, so that nothing hides a missing code
    found = model.codes(sine_inputs(), loop, seed=SEED)
    start, step, ramp = ramp_inputs()
    quiet = replace(loop, input_noise=0.0, cycle_noise=0.0)
    levels = model.codes(ramp, quiet)
    inl, dnl = linearity(transitions(levels, start, step))
    if folder is not None:
        write_records(folder, found, inl, dnl)
    return {"sndr_db": sndr_db(found, SINE_CYCLES), "inl_lsb": worst(inl), "dnl_lsb": worst(dnl),
            "missing_codes": missing_codes(levels)}


def write_records(folder, sine, inl, dnl):
    # for the datasheet's plots; code k, inl of its lower transition, dnl of its width
    with open(os.path.join(folder, "sine.dat"), "w") as handle:
        handle.writelines(f"{index} {code}\n" for index, code in enumerate(sine))
    with open(os.path.join(folder, "linearity.dat"), "w") as handle:
        handle.writelines(f"{code} {inl[code - 1]:.5f} {dnl[code - 1]:.5f}\n" for code in range(1, len(dnl) + 1))


def loopgain_spread(loop):
    # the estimate's spread at the routine's count of test conversions, with this corner's noise
    return loopgain.spread(loopgain.INPUTS, loopgain.REPEATS, loop, LOOPGAIN_TRIALS, SEED)


def edge(vin, loop, direction):
    # walk a quarter lsb at a time until the code changes, then halve the step onto the transition
    found = model.code(vin, loop)
    inside = vin
    for _ in range(EDGE_SEARCH):
        outside = inside + direction * LSB / 4
        if model.code(outside, loop) != found:
            break
        inside = outside
    else:
        raise MeasureError(f"the code at {vin:+.4f} V does not end within {EDGE_SEARCH // 4} lsb")
    for _ in range(40):
        middle = (inside + outside) / 2
        if model.code(middle, loop) == found:
            inside = middle
        else:
            outside = middle
    return inside


def middle_of_code(vin, loop):
    return (edge(vin, loop, -1) + edge(vin, loop, 1)) / 2


def agree_inputs(loop):
    # one input near each end of the range and one on the +vr/4 threshold of the first decision,
    # each moved to the middle of the model's code there
    threshold = (loop.threshold_high - loop.input_offset) / loop.input_gain
    return [middle_of_code(vin, loop) for vin in (ENDS[0], threshold, ENDS[1])]


def print_parameters(parameters, thresholds, noise=None):
    print(f"gain = {parameters['gain']:.6f}")
    print(f"offset_mv = {1000 * parameters['offset']:.4f}")
    print(f"input_gain = {parameters['input_gain']:.6f}")
    print(f"input_offset_mv = {1000 * parameters['input_offset']:.4f}")
    print(f"input_bow_per_v = {parameters['input_bow']:.3e}")
    print(f"reference = {parameters['reference']:.6f}")
    if "gain_uncorrected" in parameters:
        print(f"gain_uncorrected = {parameters['gain_uncorrected']:.6f}")
        print(f"offset_uncorrected_mv = {1000 * parameters['offset_uncorrected']:.4f}")
    print(f"threshold_high_mv = {1000 * thresholds[0]:.2f}")
    print(f"threshold_low_mv = {1000 * thresholds[1]:.2f}")
    if noise is not None:
        print(f"input_noise_uv = {1e6 * noise[0]:.1f}")
        print(f"cycle_noise_uv = {1e6 * noise[1]:.1f}")


def run_model(folder, header, netlist):
    parameters, loop_seconds = blocks.simulate_loop(folder, header, netlist)
    transfer, input_seconds = blocks.simulate_input(folder, header, netlist)
    parameters.update(transfer)
    thresholds, cmp_seconds = blocks.simulate_thresholds(folder, header, netlist)
    noise, noise_seconds = blocks.simulate_noise(folder, header, netlist)
    loop = blocks.corrected_loop(parameters, thresholds, noise)
    figures = figures_of(loop, folder)
    uncorrected = figures_of(blocks.uncorrected_loop(loop, parameters))

    # a loop that the routine refuses leaves its row without a figure, and the model's rows stand
    try:
        spread = loopgain_spread(loop)
    except loopgain.Rejected as error:
        spread = None
        print(f"loop-gain estimate refused for this loop: {error}")
    print("noise is an estimate from .noise of each sampling configuration, since ngspice has no periodic noise analysis")
    print("inl is end-point, from the transitions of a noise-free ramp of 32 samples an lsb")
    print(f"cpu seconds: loop {loop_seconds:.0f}, input {input_seconds:.0f}, comparators {cmp_seconds:.0f}, noise {noise_seconds:.0f}")
    print_parameters(parameters, thresholds, noise)
    print(f"noise_uv = {1e6 * model.input_referred_noise(loop):.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in uncorrected.items():
        print(f"uncorrected_{name} = {value:.4g}")
    print(f"loopgain_conversions = {len(loopgain.INPUTS) * loopgain.REPEATS}")
    if spread is not None:
        print(f"loopgain_rejected = {spread['rejected']}")
        print(f"loopgain_sigma_pct = {spread['sigma_gain_pct']:.4f}")
        print(f"loopgain_bias_pct = {spread['bias_gain_pct']:.4f}")
        print(f"loopgain_error_pct = {math.hypot(spread['sigma_gain_pct'], spread['bias_gain_pct']):.4f}")


def run_agree(folder, header, netlist, vdd):
    parameters, loop_seconds = blocks.simulate_loop(folder, header, netlist, len(blocks.CORRECTED))
    transfer, input_seconds = blocks.simulate_input(folder, header, netlist)
    parameters.update(transfer)
    thresholds, cmp_seconds = blocks.simulate_thresholds(folder, header, netlist)
    loop = blocks.corrected_loop(parameters, thresholds)
    inputs = agree_inputs(loop)
    params = [(f"vin{index}", f"{vin:.7f}") for index, vin in enumerate(inputs, start=1)]
    _, converter_seconds = blocks.simulate("converter", "tb/agree.spice", folder, header, netlist, params)
    results = conversions(read_table(os.path.join(folder, "record.dat")), vdd)
    if len(results) != len(inputs):
        raise RecordError(f"{len(results)} conversions recorded, {len(inputs)} expected")
    print(f"cpu seconds: loop {loop_seconds:.0f}, input {input_seconds:.0f}, comparators {cmp_seconds:.0f}, converter {converter_seconds:.0f}")
    print_parameters(parameters, thresholds)
    differences = []
    for index, (vin, result) in enumerate(zip(inputs, results), start=1):
        if abs(result["vin"] - vin) > LSB / 8:
            raise RecordError(f"conversion {index} converted {result['vin']:+.5f} V, not {vin:+.5f} V")
        expected = model.code(vin, loop)
        differences.append(result["code"] - expected)
        print(f"input_{index}_mv = {1000 * vin:.3f}")
        print(f"code_transistor_{index} = {result['code']}")
        print(f"code_model_{index} = {expected}")
    print(f"code_diff_lsb = {worst(differences):g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "agree"):
        print("usage: python3 -m arrcyc.bench {model|agree}", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"bench: {error.args[0]} is not set; run the bench through signoff", file=sys.stderr)
        return 2
    try:
        if argv[1] == "model":
            run_model(folder, header, netlist)
        else:
            vdd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "")))
            run_agree(folder, header, netlist, vdd)
    except (blocks.BlockError, MeasureError, RecordError, ValueError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
