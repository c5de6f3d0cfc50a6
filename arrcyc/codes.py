import math
import os
import sys

VR = 0.8
LSB = 2 * VR / 1024
DECISIONS = 11
BITS = [f"c{i}" for i in range(9, -1, -1)]
COLUMNS = ["time", "vin", "x_in_r", "stb_r", "dh", "dl", "done"] + BITS
RESIDUE_COLUMNS = ["time", "vin", "x_in_r", "stb_r", "dh", "dl", "clk", "sh_out"]
CLOCK = 200e-9
OFFSET_CYCLES = 1


class RecordError(Exception):
    pass


def read_table(path):
    return read_columns(path, COLUMNS)


def read_columns(path, required):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines:
        raise RecordError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in required if name not in header]
    if missing:
        raise RecordError(f"{path} lacks the columns {' '.join(missing)}")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path} line {number} is not numeric") from error
        if any(math.isnan(value) for value in values):
            raise RecordError(f"{path} line {number} holds nan")
        for name, value in zip(header, values):
            table[name].append(value)
    time = table["time"]
    if len(time) < 2 or any(b < a for a, b in zip(time, time[1:])):
        raise RecordError(f"{path} has no rising time axis")
    return table


def crossings(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if moment <= time[0]:
        return values[0]
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def decision(high, low):
    if high and low:
        return 1
    if not high and not low:
        return -1
    return 0


def rsd_sum(decisions):
    total = 0
    for value in decisions:
        total = 2 * total + value
    return total


def code_of_sum(total):
    return min(max((total + 2048) // 4, 0), 1023)


def ideal_code(vin):
    return min(max(math.floor(vin / LSB + 512), 0), 1023)


def conversions(table, vdd):
    time = table["time"]
    half = vdd / 2
    ends_of_tracking = crossings(time, table["x_in_r"], half, rising=False)
    strobe_ends = crossings(time, table["stb_r"], half, rising=False)
    dones = crossings(time, table["done"], half, rising=True)
    done_falls = crossings(time, table["done"], half, rising=False)
    results = []
    for done in dones:
        starts = [moment for moment in ends_of_tracking if moment < done]
        if not starts:
            continue
        start = starts[-1]
        ends = [moment for moment in done_falls if moment > done]
        middle = (done + ends[0]) / 2 if ends else done + 1e-9
        code = 0
        for name in BITS:
            code = 2 * code + (value_at(time, table[name], middle) > half)
        picks = [moment for moment in strobe_ends if start < moment < done]
        if len(picks) != DECISIONS:
            raise RecordError(f"conversion ending at {done:.4g} s has {len(picks)} decisions, not {DECISIONS}")
        decisions = []
        for moment in picks:
            before = moment - 0.2e-9
            decisions.append(decision(value_at(time, table["dh"], before) > half,
                                      value_at(time, table["dl"], before) > half))
        total = rsd_sum(decisions)
        if code_of_sum(total) != code:
            raise RecordError(f"conversion ending at {done:.4g} s: code {code}, decisions give {code_of_sum(total)}")
        vin = value_at(time, table["vin"], start)
        results.append({"done": done, "vin": vin, "code": code, "sum": total, "decisions": decisions})
    return results


def residue_estimate(table, vdd, conversion=0, cycles=OFFSET_CYCLES):
    time = table["time"]
    half = vdd / 2
    ends_of_tracking = crossings(time, table["x_in_r"], half, rising=False)
    if len(ends_of_tracking) <= conversion:
        raise RecordError(f"{len(ends_of_tracking)} conversions started, conversion {conversion + 1} needed")
    start = ends_of_tracking[conversion]
    strobe_ends = [moment for moment in crossings(time, table["stb_r"], half, rising=False) if moment > start]
    if len(strobe_ends) < cycles + 1:
        raise RecordError(f"{len(strobe_ends)} decisions after the start, {cycles + 1} needed")
    rises = crossings(time, table["clk"], half, rising=True)

    # decisions d0 (t3) to d(n-1), and the residues x0 to xn as the s&h holds them
    decisions = []
    residues = []
    for index in range(cycles + 1):
        moment = strobe_ends[index]
        if index < cycles:
            before = moment - 0.2e-9
            decisions.append(decision(value_at(time, table["dh"], before) > half,
                                      value_at(time, table["dl"], before) > half))
        edges = [rise for rise in rises if rise < moment]
        if not edges:
            raise RecordError(f"no clock edge before the decision at {moment:.4g} s")
        late = edges[-1] + 2 * CLOCK - 3e-9
        if late > time[-1]:
            raise RecordError(f"the record ends before the s&h has held residue {index}")
        early = edges[-1] + CLOCK - 3e-9
        residues.append((value_at(time, table["sh_out"], early) + value_at(time, table["sh_out"], late)) / 2)

    # x0 = sum of d_k vr 2^-(k+1) + xn 2^-n; the later cycles would add the last cycle's offset
    # c = xn - 2 x(n-1) + d(n-1) vr once more, weighted 2^-n
    estimate = sum(value * VR / 2 ** (k + 1) for k, value in enumerate(decisions))
    estimate += residues[cycles] / 2 ** cycles
    tail = (residues[cycles] - 2 * residues[cycles - 1] + decisions[cycles - 1] * VR) / 2 ** cycles
    return {"estimate": estimate + tail, "tail": tail, "vin": value_at(time, table["vin"], start)}


def early_offset(table, vdd):
    first = residue_estimate(table, vdd)
    return {"offset_lsb": (first["estimate"] - first["vin"]) / LSB, "tail_lsb": first["tail"] / LSB}


def early_wake(table, vdd):
    first = residue_estimate(table, vdd, 0)
    third = residue_estimate(table, vdd, 2)
    return {"err_lsb": (first["estimate"] - third["estimate"]) / LSB}


def max_code_error(results):
    return max(abs(item["code"] - ideal_code(item["vin"])) for item in results)


def report(mode, results, expected):
    if len(results) < expected:
        raise RecordError(f"{len(results)} conversions recorded, {expected} expected")
    if mode in ("convert", "sweep"):
        for item in results:
            print(f"code {item['code']} at {item['vin']:+.4f} V, ideal {ideal_code(item['vin'])}")
        return {"max_err_lsb": max_code_error(results)}
    raise RecordError(f"unknown mode {mode}")


EXPECTED = {"convert": 3, "sweep": 5}
RESIDUE_MODES = {"offset": early_offset, "wake": early_wake}


def main(argv):
    modes = list(EXPECTED) + list(RESIDUE_MODES)
    if len(argv) != 2 or argv[1] not in modes:
        print(f"usage: codes.py {{{'|'.join(modes)}}}", file=sys.stderr)
        return 2
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.8")))
    try:
        if mode in RESIDUE_MODES:
            table = read_columns(os.path.join(folder, "record.dat"), RESIDUE_COLUMNS)
            figures = RESIDUE_MODES[mode](table, vdd)
        else:
            figures = report(mode, conversions(read_table(os.path.join(folder, "record.dat")), vdd),
                             EXPECTED[mode])
    except RecordError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
