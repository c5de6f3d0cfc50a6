import os
import re
import resource
import subprocess
from dataclasses import replace

from arrcyc.codes import VR
from arrcyc.measure import MeasureError, read_figures
from arrcyc.model import Loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONVERSIONS = 3
CYCLES = 4
STEPS = (1, -1, 1)
CORRECTED = (0, 1)
UNCORRECTED = 2
LEVELS = 3
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector|failed!|^Undefined parameter|"
                    r"^Too (few|many) parameters for subcircuit|is not a valid .* line", re.M)


class BlockError(Exception):
    pass


def subcircuits(path):
    with open(path) as handle:
        return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read())}


def deck_lines(path, given):
    # the deck with its includes read in, less .end and less every subcircuit that the sign-off's
    # netlist already defines, so that the netlist's cells are simulated
    try:
        with open(path) as handle:
            lines = handle.read().replace("$ROOT", ROOT).split("\n")
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    skipping = False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if skipping:
            skipping = first != ".ends"
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in given:
            skipping = True
        elif first in (".include", ".inc"):
            name = words[1].strip("'\"")
            beside = os.path.join(os.path.dirname(path), name)
            yield from deck_lines(beside if os.path.exists(beside) else os.path.join(ROOT, name), given)
        elif first != ".end":
            yield line


def with_cosim_links(text, folder):
    # ngspice lowers the case of a sim_args path: link the file into the run folder
    def link(match):
        place = os.path.join(folder, f"cosim{match.start()}")
        if os.path.lexists(place):
            os.remove(place)
        os.symlink(match[2], place)
        return f"{match[1]}./cosim{match.start()}"

    return re.sub(r'(?im)^(\.model.*sim_args\s*=\s*\[\s*")([^"]+)', link, text)


def simulate(name, deck, folder, header, netlist, params=()):
    lines = list(deck_lines(os.path.join(ROOT, deck), subcircuits(netlist)))
    title, body = lines[0], "\n".join(lines[1:])
    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      *(f".param {key}={value}" for key, value in params), body, ".end", ""])
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(with_cosim_links(text, folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(log) as handle:
        printed = handle.read()
    cause = failure(printed) or (f"exit code {done.returncode}" if done.returncode != 0 else None)
    if cause:
        raise BlockError(f"the {name} run failed ({cause}); see {log}")
    return printed, seconds


def failure(printed):
    # a failed measure keeps its old value in a loop, so any failure voids the run
    problem = ERRORS.search(printed)
    return problem[0].strip() if problem else None


def fit_line(pairs):
    count = len(pairs)
    sum_x = sum(x for x, _ in pairs)
    sum_y = sum(y for _, y in pairs)
    sum_xx = sum(x * x for x, _ in pairs)
    sum_xy = sum(x * y for x, y in pairs)
    spread = count * sum_xx - sum_x * sum_x
    if count < 2 or spread <= 0:
        raise MeasureError("the residues do not spread, so no line fits them")
    slope = (count * sum_xy - sum_x * sum_y) / spread
    return slope, (sum_y - slope * sum_x) / count


def loop_figure_names(conversions):
    names = [f"residue{j}{k}" for j in range(conversions) for k in range(CYCLES)]
    return names + [f"output{j}" for j in range(conversions)]


def loop_parameters(figures):
    # x(k+1) = G x(k) - d R VR + c over the d = 0 cycles, and the fourth cycle's output with d = +1
    # and -1, whose difference leaves c out
    conversions = len([name for name in figures if name.startswith("output")])
    residues = [[figures[f"residue{j}{k}"] for k in range(CYCLES)] for j in range(conversions)]
    outputs = [figures[f"output{j}"] for j in range(conversions)]
    first, second = CORRECTED
    gain, offset = fit_line([(x[k], x[k + 1]) for x in (residues[first], residues[second]) for k in range(CYCLES - 1)])
    last = CYCLES - 1
    reference = (gain * (residues[first][last] - residues[second][last]) - (outputs[first] - outputs[second])) / (
        (STEPS[first] - STEPS[second]) * VR)
    found = {"gain": gain, "offset": offset, "reference": reference}
    if conversions > UNCORRECTED:
        found["gain_uncorrected"], found["offset_uncorrected"] = fit_line(
            [(residues[UNCORRECTED][k], residues[UNCORRECTED][k + 1]) for k in range(CYCLES - 1)])
    return found


def input_transfer(figures):
    # x0 = gi vin + bi vin^2 + ci through the three levels
    points = [(figures[f"level{j}"], figures[f"first{j}"]) for j in range(LEVELS)]
    (v0, x0), (v1, x1), (v2, x2) = sorted(points)
    if not v0 < v1 < v2:
        raise MeasureError("the input transfer needs three different inputs")
    slope01 = (x1 - x0) / (v1 - v0)
    slope12 = (x2 - x1) / (v2 - v1)
    bow = (slope12 - slope01) / (v2 - v0)
    gain = slope01 - bow * (v0 + v1)
    return {"input_gain": gain, "input_bow": bow, "input_offset": x1 - gain * v1 - bow * v1 ** 2}


def corrected_loop(parameters, thresholds, noise=(0.0, 0.0)):
    return Loop(gain=parameters["gain"], reference=parameters["reference"], offset=parameters["offset"],
                input_gain=parameters["input_gain"], input_offset=parameters["input_offset"],
                input_bow=parameters["input_bow"],
                threshold_high=thresholds[0], threshold_low=thresholds[1],
                input_noise=noise[0], cycle_noise=noise[1])


def uncorrected_loop(corrected, parameters):
    # the input transfer and the reference step are taken from the corrected run, whose deck alone
    # converts two inputs and steps the reference both ways
    return replace(corrected, gain=parameters["gain_uncorrected"], offset=parameters["offset_uncorrected"])


def simulate_loop(folder, header, netlist, conversions=CONVERSIONS):
    printed, seconds = simulate("loop", "tb/model_loop.spice", folder, header, netlist, [("conversions", conversions)])
    return loop_parameters(read_figures(printed, loop_figure_names(conversions))), seconds


def simulate_input(folder, header, netlist):
    printed, seconds = simulate("input", "tb/model_input.spice", folder, header, netlist)
    names = [f"{name}{j}" for j in range(LEVELS) for name in ("first", "level")]
    return input_transfer(read_figures(printed, names)), seconds


def simulate_thresholds(folder, header, netlist):
    printed, seconds = simulate("cmp", "tb/model_cmp.spice", folder, header, netlist)
    figures = read_figures(printed, ["threshold_high_mv", "threshold_low_mv"])
    return (figures["threshold_high_mv"] / 1000, figures["threshold_low_mv"] / 1000), seconds


def simulate_noise(folder, header, netlist):
    printed, seconds = simulate("noise", "tb/model_noise.spice", folder, header, netlist)
    figures = read_figures(printed, ["input_noise_uv", "cycle_noise_uv"])
    return (figures["input_noise_uv"] * 1e-6, figures["cycle_noise_uv"] * 1e-6), seconds
