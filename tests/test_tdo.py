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


def record(inputs, loop=LOOP, corrected=True, gap=3):
    # a clock a row pair, tdo set after the rising edge, tracking ending at each frame's conversion start
    stream = []
    starts = []
    for vin in inputs:
        starts.append(len(stream))
        stream += [0] * gap + model.frame(model.decisions(vin, loop, model.TEST_CYCLES), corrected)
    stream += [0] * gap
    rows = []
    for clock, bit in enumerate(stream):
        begin = 1e-6 + clock * CLOCK
        vin = inputs[max(index for index, start in enumerate(starts) if start <= clock)]
        tracking = VDD if clock in starts else 0.0
        rows.append([begin + 1e-9, vin, tracking, VDD, VDD * bit])
        rows.append([begin + CLOCK / 2 + 1e-9, vin, 0.0, 0.0, VDD * bit])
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
        expected = "000" + "".join(map(str, model.frame(model.decisions(INPUTS[0], LOOP, model.TEST_CYCLES), True))) + "000"
        self.assertEqual(tdo.bits(table, VDD), expected)

    def test_known_gain_from_record(self):
        result, known = tdo.estimate(self.table(record(INPUTS)), VDD)
        self.assertEqual(known, list(INPUTS))
        self.assertAlmostEqual(result.gain / LOOP.gain, 1.0, delta=1e-4)
        self.assertTrue(result.corrected)

    def test_inputs_in_either_order(self):
        forward, _ = tdo.estimate(self.table(record(INPUTS)), VDD)
        backward, known = tdo.estimate(self.table(record(INPUTS[::-1])), VDD)
        self.assertEqual(known, list(INPUTS[::-1]))
        self.assertAlmostEqual(forward.gain, backward.gain, delta=1e-6)

    def test_flipped_parity_fails(self):
        rows = record(INPUTS)
        rows[2 * 10][4] = VDD - rows[2 * 10][4]
        rows[2 * 10 + 1][4] = rows[2 * 10][4]
        with self.assertRaises(loopgain.StreamError):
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
