import os
import re
import sys

from arrcyc import codes, loopgain

COLUMNS = ["time", "vin", "x_in_r", "clk", "tdo"]
FIGURE = re.compile(r"^gain = ([-+0-9.eE]+)$")


def bits(table, vdd):
    # tdo changes after the rising edge and is read at the falling edge of the same clock
    half = vdd / 2
    falls = codes.crossings(table["time"], table["clk"], half, rising=False)
    if not falls:
        raise codes.RecordError("no falling clock edge in the record")
    return "".join("1" if codes.value_at(table["time"], table["tdo"], moment) > half else "0"
                   for moment in falls)


def inputs(table, vdd, count):
    # the known inputs are the bench's, read where tracking ends
    ends = codes.crossings(table["time"], table["x_in_r"], vdd / 2, rising=False)
    if len(ends) < count:
        raise codes.RecordError(f"{len(ends)} conversions started, {count} frames sent")
    return [codes.value_at(table["time"], table["vin"], moment) for moment in ends[:count]]


def estimate(table, vdd):
    stream = bits(table, vdd)
    frames = loopgain.parse(stream)
    known = inputs(table, vdd, len(frames))
    corrected = {frame.corrected for frame in frames}
    if len(corrected) != 1:
        raise loopgain.StreamError("frames with correction on and off in one run")
    return loopgain.estimate(known, frames), known


def logged_gain(path):
    try:
        with open(path) as handle:
            found = [FIGURE.match(line.strip()) for line in handle]
    except OSError as error:
        raise codes.RecordError(f"cannot read {path}: {error}") from error
    values = [float(match.group(1)) for match in found if match]
    if len(values) != 1:
        raise codes.RecordError(f"{path} gives {len(values)} loop gains, not one")
    return values[0]


def main(argv):
    if len(argv) == 4 and argv[1] == "compare":
        return compare(argv[2:])
    if len(argv) != 1:
        print("usage: tdo.py [compare TESTMODE_LOG X2GAIN_LOG]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.8")))
    try:
        table = codes.read_columns(os.path.join(folder, "record.dat"), COLUMNS)
        result, known = estimate(table, vdd)
    except (codes.RecordError, loopgain.StreamError, loopgain.Rejected) as error:
        print(f"tdo: {error}", file=sys.stderr)
        return 1
    print("inputs_v = " + " ".join(f"{value:+.4f}" for value in known))
    print(f"frames = {result.conversions}")
    print(f"corrected = {int(result.corrected)}")
    print(f"gain = {result.gain:.6f}")
    print(f"reference = {result.reference:.6f}")
    print(f"offset_mv = {result.offset * 1e3:.4f}")
    return 0


def compare(paths):
    testmode_log, x2gain_log = paths
    try:
        estimated = logged_gain(testmode_log)
        measured = logged_gain(x2gain_log)
    except codes.RecordError as error:
        print(f"tdo: {error}", file=sys.stderr)
        return 1
    print(f"estimate from frames = {estimated:.6f}")
    print(f"x2gain = {measured:.6f}")
    print(f"difference_pct = {(estimated / measured - 1) * 100:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
