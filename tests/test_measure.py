import math
import random
import unittest

from arrcyc import measure
from arrcyc.codes import LSB, VR

SAMPLES = 4096
CYCLES = 67


def sine(amplitude, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * CYCLES * index / SAMPLES + phase) for index in range(SAMPLES)]


def quantised(values):
    return [min(max(math.floor(value / LSB + 512), 0), 1023) for value in values]


def ramp_codes(transfer, span=0.82, hits=20):
    step = LSB / hits
    count = int(2 * span / step) + 1
    inputs = [-span + step * index for index in range(count)]
    return -span, step, [min(max(math.floor(transfer(vin) / LSB + 512), 0), 1023) for vin in inputs]


class SndrTest(unittest.TestCase):
    def test_ideal_quantiser(self):
        # 6.02 N + 1.76 dB at full scale, less the 0.5 dB below it
        amplitude = VR * 10 ** (-0.5 / 20)
        found = measure.sndr_db(quantised(sine(amplitude)), CYCLES)
        self.assertAlmostEqual(found, 61.96 - 0.5, delta=0.1)

    def test_known_noise(self):
        rng = random.Random(3)
        noise = 1e-3
        values = [value + rng.gauss(0.0, noise) for value in sine(0.5)]
        expected = 20 * math.log10(0.5 / math.sqrt(2) / noise)
        self.assertAlmostEqual(measure.sndr_db(values, CYCLES), expected, delta=0.15)

    def test_distortion_counts(self):
        clean = sine(0.5)
        third = [value + 0.005 * math.sin(3 * (2 * math.pi * CYCLES * index / SAMPLES + 0.3))
                 for index, value in enumerate(clean)]
        self.assertAlmostEqual(measure.sndr_db(third, CYCLES), 40.0, delta=0.01)

    def test_incoherent_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db(sine(0.5), 64)
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db(sine(0.5), 66.5)

    def test_wrong_bin_fails(self):
        amplitude = VR * 10 ** (-0.5 / 20)
        values = quantised(sine(amplitude))
        for told in (65, 69):
            with self.assertRaisesRegex(measure.MeasureError, "largest bin is 67"):
                measure.sndr_db(values, told)

    def test_leakage_beside_the_sine_fails(self):
        amplitude = VR * 10 ** (-0.5 / 20)
        for cycles in (67.01, 66.99):
            values = quantised([amplitude * math.sin(2 * math.pi * cycles * index / SAMPLES + 0.3)
                                for index in range(SAMPLES)])
            with self.assertRaisesRegex(measure.MeasureError, "beside the sine"):
                measure.sndr_db(values, CYCLES)

    def test_garbled_record_fails(self):
        values = sine(0.5)
        values[100] = math.nan
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db(values, CYCLES)
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db([], CYCLES)
        with self.assertRaises(measure.MeasureError):
            measure.sndr_db(sine(0.5)[:4000], CYCLES)


class LinearityTest(unittest.TestCase):
    def test_ideal_ramp(self):
        start, step, codes = ramp_codes(lambda vin: vin)
        inl, dnl = measure.linearity(measure.transitions(codes, start, step))
        self.assertLess(measure.worst(inl), 0.06)
        self.assertLess(measure.worst(dnl), 0.06)
        self.assertEqual(measure.missing_codes(codes), 0)

    def test_transition_levels(self):
        start, step, codes = ramp_codes(lambda vin: vin)
        levels = measure.transitions(codes, start, step)
        self.assertAlmostEqual(levels[512 - 1], 0.0, delta=LSB / 20)
        self.assertAlmostEqual(levels[600 - 1], 88 * LSB, delta=LSB / 20)

    def test_known_bow(self):
        # a parabola raising the middle by 0.75 lsb moves the middle transitions 0.75 lsb earlier
        bow = 0.75 * LSB
        start, step, codes = ramp_codes(lambda vin: vin + bow * (1 - (vin / VR) ** 2))
        inl, _ = measure.linearity(measure.transitions(codes, start, step))
        self.assertAlmostEqual(measure.worst(inl), 0.75, delta=0.06)
        self.assertAlmostEqual(inl[511], -0.75, delta=0.06)

    def test_missing_code(self):
        start, step, codes = ramp_codes(lambda vin: vin)
        codes = [code + 1 if code >= 300 and code < 1023 else code for code in codes]
        inl, dnl = measure.linearity(measure.transitions(codes, start, step))
        self.assertEqual(measure.missing_codes(codes), 1)
        self.assertAlmostEqual(min(dnl), -1.0, delta=0.06)
        self.assertAlmostEqual(dnl[300 - 1], -1.0, delta=0.06)

    def test_worst_either_order(self):
        self.assertEqual(measure.worst([0.3, -0.6, 0.1]), 0.6)
        self.assertEqual(measure.worst([-0.1, 0.6, -0.3]), 0.6)
        self.assertEqual(measure.worst([0.6, -0.3]), 0.6)
        self.assertEqual(measure.worst([-0.3, -0.6]), 0.6)

    def test_ramp_short_of_an_end_fails(self):
        start, step, codes = ramp_codes(lambda vin: vin, span=0.7)
        with self.assertRaises(measure.MeasureError):
            measure.transitions(codes, start, step)

    def test_garbled_codes_fail(self):
        start, step, codes = ramp_codes(lambda vin: vin)
        with self.assertRaises(measure.MeasureError):
            measure.transitions(codes + [1024], start, step)
        with self.assertRaises(measure.MeasureError):
            measure.transitions(codes[:10] + [12.5] + codes[10:], start, step)
        with self.assertRaises(measure.MeasureError):
            measure.transitions(codes, start, -step)
        with self.assertRaises(measure.MeasureError):
            measure.linearity([0.0] * 1023)
        with self.assertRaises(measure.MeasureError):
            measure.worst([])


class FiguresTest(unittest.TestCase):
    def test_reads_figures(self):
        text = "Circuit: x\nNo. of Data Rows : 12\ngain = 1.99963\noffset = -2.5e-05\n"
        self.assertEqual(measure.read_figures(text, ["gain", "offset"]), {"gain": 1.99963, "offset": -2.5e-05})

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figures("gain = 1.99963\n", ["gain", "offset"])

    def test_garbled_figure_fails(self):
        for text in ("gain = nan\n", "gain = 1.9x\n", "gain = \n", "gain = 1.99\ngain = 1.98\n"):
            with self.assertRaises(measure.MeasureError):
                measure.read_figures(text, ["gain"])
