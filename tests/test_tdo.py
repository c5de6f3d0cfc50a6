import os
import subprocess
import sys
import tempfile
import unittest

from arrcyc import codes, loopgain, model, tdo

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
CLOCK = codes.CLOCK
LOOP = model.Loop(gain=2 * (1 - 3e-4), offset=0.4e-3)
INPUTS = (-0.308, 0.308, 0.72)
LEAD = 6
START = LEAD + loopgain.START_CLOCK
SPACING = loopgain.CONVERSION_BITS


def record(inputs, loop=LOOP, corrected=True):
    # sampled as the testmode bench samples: clock rising at 100 ns and every 200 ns, sleep and wake
    # for six clocks, test conversions of 90 clocks back to back, each input changing in the closing
    # reset before its conversion, and the record stopping after the last parity bit
    frames = [loopgain.Frame(corrected, tuple(model.decisions(vin, loop, model.TEST_CYCLES))) for vin in inputs]
    stream = [0] * LEAD + [int(bit) for bit in loopgain.stream(frames)]
    stream = stream[:START + SPACING * (len(inputs) - 1) + loopgain.FRAME_BITS]
    rows = []
    for clock, bit in enumerate(stream):
        begin = 100e-9 + clock * CLOCK
        conversion = max(0, (clock - LEAD + 5) // SPACING)
        vin = inputs[min(conversion, len(inputs) - 1)]
        tracking = VDD if clock >= LEAD and (clock - LEAD) % SPACING == 0 else 0.0
        rows.append([begin + 1e-9, vin, tracking, VDD, VDD * bit])
        rows.append([begin + CLOCK / 2 + 1e-9, vin, tracking, 0.0, VDD * bit])
    return rows


def write(path, rows, columns=tdo.COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


class TdoTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "record.dat")

    def table(self, rows):
        write(self.path, rows)
        return codes.read_columns(self.path, tdo.COLUMNS)

    def test_bits_follow_tdo(self):
        table = self.table(record(INPUTS[:1]))
        frame = model.frame(model.decisions(INPUTS[0], LOOP, model.TEST_CYCLES), True)
        self.assertEqual(tdo.bits(table, VDD), "0" * START + "".join(map(str, frame)))

    def test_known_gain_from_record(self):
        result, known = tdo.estimate(self.table(record(INPUTS)), VDD)
        self.assertEqual(known, list(INPUTS))
        self.assertEqual(result.conversions, 3)
        self.assertAlmostEqual(result.gain / LOOP.gain, 1.0, delta=1e-4)
        self.assertTrue(result.corrected)

    def test_inputs_in_either_order(self):
        forward, _ = tdo.estimate(self.table(record(INPUTS)), VDD)
        backward, known = tdo.estimate(self.table(record(INPUTS[::-1])), VDD)
        self.assertEqual(known, list(INPUTS[::-1]))
        self.assertAlmostEqual(forward.gain, backward.gain, delta=1e-6)

    def test_flipped_parity_fails(self):
        rows = record(INPUTS)
        flipped = 2 * (START + 10)
        rows[flipped][4] = VDD - rows[flipped][4]
        rows[flipped + 1][4] = rows[flipped][4]
        with self.assertRaisesRegex(loopgain.StreamError, "parity"):
            tdo.estimate(self.table(rows), VDD)

    def test_missing_clock_fails(self):
        # a clock lost between the first two frames moves the second start bit one bit early
        rows = record(INPUTS)
        lost = 2 * (START + SPACING - 1)
        rows = rows[:lost] + [[row[0] - CLOCK] + row[1:] for row in rows[lost + 2:]]
        with self.assertRaisesRegex(loopgain.StreamError, "idle"):
            tdo.estimate(self.table(rows), VDD)

    def test_no_frame_fails(self):
        rows = [[row[0], row[1], row[2], row[3], 0.0] for row in record(INPUTS)]
        with self.assertRaises(loopgain.StreamError):
            tdo.estimate(self.table(rows), VDD)

    def test_missing_column_fails(self):
        write(self.path, [row[:4] for row in record(INPUTS)], tdo.COLUMNS[:4])
        with self.assertRaises(codes.RecordError):
            codes.read_columns(self.path, tdo.COLUMNS)

    def test_command_prints_gain(self):
        write(self.path, record(INPUTS))
        run = subprocess.run([sys.executable, "-m", "arrcyc.tdo"], cwd=ROOT, capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_VDDD=str(VDD)))
        self.assertEqual(run.returncode, 0, run.stderr)
        gain = [line for line in run.stdout.splitlines() if line.startswith("gain = ")]
        self.assertAlmostEqual(float(gain[0].split()[-1]) / LOOP.gain, 1.0, delta=1e-4)

    def test_compare_gives_signed_difference(self):
        low = os.path.join(self.folder, "low.log")
        high = os.path.join(self.folder, "high.log")
        with open(low, "w") as handle:
            handle.write("frames = 3\ngain = 1.9990\n")
        with open(high, "w") as handle:
            handle.write("gain = 2.0000\n")
        for first, second, sign in ((low, high, "-"), (high, low, "+")):
            run = subprocess.run([sys.executable, "-m", "arrcyc.tdo", "compare", first, second], cwd=ROOT,
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn(f"difference_pct = {sign}0.05", run.stdout)

    def test_compare_fails_on_missing_gain(self):
        empty = os.path.join(self.folder, "empty.log")
        with open(empty, "w") as handle:
            handle.write("frames = 3\n")
        run = subprocess.run([sys.executable, "-m", "arrcyc.tdo", "compare", empty, empty], cwd=ROOT,
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
