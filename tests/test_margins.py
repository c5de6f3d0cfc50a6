import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

from arrcyc import margins

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def frequencies(points=281):
    return [10 ** (4 + 7 * k / (points - 1)) for k in range(points)]


def two_pole(gain, first, second):
    # amplifier admittance ya, load yb and transconductance g with g / (ya + yb) the loop gain
    def sides(frequency):
        s = 2j * math.pi * frequency
        loop = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
        ya = 1e-4 + s * 1e-12
        yb = 3e-4 + s * 2e-12
        return loop * (ya + yb), ya, yb
    return sides


def analytic_margin(gain, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if value > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def write_loop(folder, name, sides, flip=1):
    # the voltage and current injections of margins.loop_gain, written as the bench writes them
    rows_v, rows_i = [], []
    for frequency in frequencies():
        g, ya, yb = sides(frequency)
        g *= flip
        vb = 1 / (1 + (g + yb) / ya)
        va = vb - 1
        iab = -(g + ya) / (g + ya + yb)
        iload = 1 + iab
        rows_v.append((frequency, va, vb))
        rows_i.append((frequency, iab, iload))
    for suffix, rows, names in (("v", rows_v, "va vb"), ("i", rows_i, "iab iload")):
        with open(os.path.join(folder, f"{name}_{suffix}.dat"), "w") as handle:
            first, second = names.split()
            handle.write(f" frequency {first} {first} {second} {second}\n")
            for frequency, a, b in rows:
                handle.write(f" {frequency:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}\n")


class MarginsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_loop(self):
        write_loop(self.folder, "loop_x_5_0_diff", two_pole(3000, 2e3, 30e6))
        frequency, gain = margins.loop_gain(*(os.path.join(self.folder, f"loop_x_5_0_diff_{k}.dat") for k in "vi"))
        margin, at = margins.phase_margin(frequency, gain)
        self.assertAlmostEqual(margin, analytic_margin(3000, 2e3, 30e6), delta=0.2)
        index = min(range(len(frequency)), key=lambda k: abs(frequency[k] - 1e6))
        s = 1j * frequency[index]
        expected = 3000 / abs((1 + s / 2e3) * (1 + s / 30e6))
        self.assertAlmostEqual(abs(gain[index]) / expected, 1, delta=0.01)

    def test_worst_in_either_order(self):
        for low, high in (("x", "s"), ("s", "x")):
            folder = tempfile.mkdtemp()
            write_loop(folder, f"loop_{low}_5_0_diff", two_pole(3000, 2e3, 10e6))
            write_loop(folder, f"loop_{high}_6_0_diff", two_pole(3000, 2e3, 100e6))
            write_loop(folder, f"loop_{low}_5_0_cm", two_pole(3000, 2e3, 100e6))
            write_loop(folder, f"loop_{high}_6_0_cm", two_pole(3000, 2e3, 10e6))
            worst, _ = margins.margins(folder)
            self.assertAlmostEqual(worst["diff"][0], analytic_margin(3000, 2e3, 10e6), delta=0.2)
            self.assertAlmostEqual(worst["cm"][0], analytic_margin(3000, 2e3, 10e6), delta=0.2)
            self.assertTrue(worst["diff"][1].startswith(margins.AMPLIFIERS[low] + " P1"), worst["diff"][1])
            self.assertTrue(worst["cm"][1].startswith(margins.AMPLIFIERS[high] + " P2"), worst["cm"][1])

    def test_positive_feedback_fails(self):
        write_loop(self.folder, "loop_x_5_0_diff", two_pole(3000, 2e3, 30e6), flip=-1)
        frequency, gain = margins.loop_gain(*(os.path.join(self.folder, f"loop_x_5_0_diff_{k}.dat") for k in "vi"))
        with self.assertRaises(margins.MarginError):
            margins.phase_margin(frequency, gain)

    def test_gain_above_unity_at_the_end_fails(self):
        write_loop(self.folder, "loop_x_5_0_diff", two_pole(1e9, 2e3, 1e12))
        frequency, gain = margins.loop_gain(*(os.path.join(self.folder, f"loop_x_5_0_diff_{k}.dat") for k in "vi"))
        with self.assertRaises(margins.MarginError):
            margins.phase_margin(frequency, gain)

    def test_feedback_phase_without_crossing_fails(self):
        write_loop(self.folder, "loop_x_5_0_diff", two_pole(0.5, 2e3, 30e6))
        write_loop(self.folder, "loop_x_5_0_cm", two_pole(3000, 2e3, 30e6))
        with self.assertRaises(margins.MarginError):
            margins.margins(self.folder)

    def test_reset_phase_without_crossing_is_no_loop(self):
        write_loop(self.folder, "loop_x_3_0_diff", two_pole(0.5, 2e3, 30e6))
        write_loop(self.folder, "loop_x_3_0_cm", two_pole(3000, 2e3, 30e6))
        write_loop(self.folder, "loop_x_5_0_diff", two_pole(3000, 2e3, 30e6))
        write_loop(self.folder, "loop_x_5_0_cm", two_pole(3000, 2e3, 30e6))
        worst, lines = margins.margins(self.folder)
        self.assertEqual(len(lines), 3)

    def test_missing_current_record_fails(self):
        write_loop(self.folder, "loop_x_5_0_diff", two_pole(3000, 2e3, 30e6))
        os.remove(os.path.join(self.folder, "loop_x_5_0_diff_i.dat"))
        with self.assertRaises(margins.MarginError):
            margins.margins(self.folder)

    def test_garbled_record_fails(self):
        write_loop(self.folder, "loop_x_5_0_diff", two_pole(3000, 2e3, 30e6))
        with open(os.path.join(self.folder, "loop_x_5_0_diff_v.dat"), "a") as handle:
            handle.write(" 2e10 abc 0 1 0\n")
        run = subprocess.run([sys.executable, "-m", "arrcyc.margins"], cwd=ROOT, capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=self.folder))
        self.assertNotEqual(run.returncode, 0)

    def test_every_phase_is_needed(self):
        for case in [1, 2, 3, 4, 5, 6, 7, 8, 11, 12, 13, 14, 15, 16, 17, 18]:
            for refresh in "01":
                for amplifier in "xs":
                    write_loop(self.folder, f"loop_{amplifier}_{case}_{refresh}_cm", two_pole(3000, 2e3, 30e6))
                    if margins.PHASES[(case - 1) % 10] in margins.FEEDBACK[amplifier]:
                        write_loop(self.folder, f"loop_{amplifier}_{case}_{refresh}_diff", two_pole(3000, 2e3, 30e6))
            for refresh in "01":
                with open(os.path.join(self.folder, f"op_{case}_{refresh}.txt"), "w") as handle:
                    handle.write("0.002 -0.001 1e-6 -2e-6 -0.015 0.01\n")
        margins.complete(self.folder)
        os.remove(os.path.join(self.folder, "loop_s_17_1_diff_i.dat"))
        with self.assertRaises(margins.MarginError):
            margins.complete(self.folder)

    def test_operating_point_off_its_level_fails(self):
        path = os.path.join(self.folder, "op_5_0.txt")
        for text in ("0.002 -0.001 1e-6 -2e-6 -0.015 0.01", "-0.002 0.001 -1e-6 2e-6 0.015 -0.01"):
            with open(path, "w") as handle:
                handle.write(text)
            margins.check_operating_point(path)
        for text in ("0.002 -0.001 1e-6 -2e-6 -0.015 0.03", "0.02 0.001 1e-6 2e-6 0.015 0.01",
                     "0.002 -0.001 0.02 -2e-6 -0.04", "0.002 -0.001 nan -2e-6 -0.04 0.01",
                     "0.002 -0.001 x -2e-6 -0.04 0.01"):
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(margins.MarginError):
                margins.check_operating_point(path)

    def test_empty_folder_fails(self):
        run = subprocess.run([sys.executable, "-m", "arrcyc.margins"], cwd=ROOT, capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=self.folder))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("pm_deg", run.stdout)


if __name__ == "__main__":
    unittest.main()
