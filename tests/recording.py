from arrcyc import codes

CLOCK = codes.CLOCK
VDD = 1.8


def ideal_decisions(vin, vr=codes.VR):
    residue = vin
    decisions = []
    for _ in range(codes.DECISIONS):
        decision = 1 if residue > vr / 4 else -1 if residue < -vr / 4 else 0
        decisions.append(decision)
        residue = 2 * residue - decision * vr
    return decisions


def conversion_rows(start, vin, decisions, code=None):
    total = codes.rsd_sum(decisions)
    if code is None:
        code = codes.code_of_sum(total)
    rows = []
    strobe_clocks = [3] + [4 * cycle + 3 for cycle in range(1, 11)]
    levels = {name: 0.0 for name in codes.COLUMNS}
    levels["vin"] = vin

    def put(moment):
        rows.append([moment] + [levels[name] for name in codes.COLUMNS[1:]])

    for clock in range(50):
        begin = start + clock * CLOCK
        levels["x_in_r"] = VDD if clock == 0 else 0.0
        levels["stb_r"] = VDD if clock in strobe_clocks else 0.0
        levels["done"] = VDD if clock == 45 else 0.0
        if clock == 45:
            for index, name in enumerate(codes.BITS):
                levels[name] = VDD if (code >> (9 - index)) & 1 else 0.0
        put(begin + 3e-9)
        if clock in strobe_clocks:
            value = decisions[strobe_clocks.index(clock)]
            levels["dh"] = VDD if value == 1 else 0.0
            levels["dl"] = VDD if value >= 0 else 0.0
            put(begin + CLOCK / 2 + 1e-9)
        put(begin + CLOCK)
    return rows


def write_record(path, conversions):
    rows = []
    start = 1e-6
    for vin, decisions, code in conversions:
        rows += conversion_rows(start, vin, decisions, code)
        start += 50 * CLOCK
    with open(path, "w") as handle:
        handle.write(" ".join(codes.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def ideal(vin):
    return (vin, ideal_decisions(vin), None)


def shifted(vin, lsb_shift):
    decisions = ideal_decisions(vin)
    total = codes.rsd_sum(decisions) + 4 * lsb_shift
    return (vin, decisions_for_sum(total), None)


def decisions_for_sum(total):
    digits = []
    for weight in range(codes.DECISIONS - 1, -1, -1):
        place = 2 ** weight
        digit = max(-1, min(1, round(total / place)))
        digits.append(digit)
        total -= digit * place
    return digits



def residue_table(vin, input_offset, cycle_offset, cycles=4, vr=codes.VR):
    residue = vin + input_offset
    held = []
    decisions = []
    for _ in range(cycles + 2):
        decision = 1 if residue > vr / 4 else -1 if residue < -vr / 4 else 0
        held.append(residue)
        decisions.append(decision)
        residue = 2 * residue - decision * vr + cycle_offset
    table = {name: [] for name in codes.RESIDUE_COLUMNS}
    levels = {"x_in_r": 0.0, "stb_r": 0.0, "dh": 0.0, "dl": 0.0, "sh_out": 0.0}

    def put(moment, clock_level):
        table["time"].append(moment)
        table["vin"].append(vin)
        table["clk"].append(clock_level)
        for name, value in levels.items():
            table[name].append(value)

    first = 1.1e-6
    for clock in range(4 + 4 * (cycles + 1)):
        rise = first + clock * CLOCK
        put(rise, 0.0)
        put(rise + 1e-9, VDD)
        cycle, slot = divmod(clock - 4, 4)
        levels["x_in_r"] = VDD if clock == 0 else 0.0
        levels["stb_r"] = VDD if clock == 3 or (clock >= 4 and slot == 3) else 0.0
        levels["sh_out"] = held[cycle] if clock >= 4 and slot in (0, 1) else 0.0
        put(rise + 5e-9, VDD)
        if levels["stb_r"]:
            value = decisions[0 if clock == 3 else cycle + 1]
            levels["dh"] = VDD if value == 1 else 0.0
            levels["dl"] = VDD if value >= 0 else 0.0
        put(rise + CLOCK / 2, VDD)
        put(rise + CLOCK / 2 + 1e-9, 0.0)
    put(first + (4 + 4 * (cycles + 1)) * CLOCK, 0.0)
    return table
