import math
import unittest

from arrcyc.measure import MeasureError, spectrum_dbfs


def sine(amplitude_codes, cycles, size=1024, phase=0.3):
    return [512 + amplitude_codes * math.sin(2 * math.pi * cycles * index / size + phase) for index in range(size)]


class SpectrumTest(unittest.TestCase):
    def test_full_scale_sine_is_zero_dbfs(self):
        power = spectrum_dbfs(sine(512, 31))
        self.assertAlmostEqual(power[31], 0.0, places=6)
        self.assertLess(max(power[:31] + power[32:]), -200)

    def test_half_scale_is_six_db_down(self):
        power = spectrum_dbfs(sine(256, 7))
        self.assertAlmostEqual(power[7], -6.0206, places=3)

    def test_bin_follows_frequency(self):
        power = spectrum_dbfs(sine(100, 45))
        self.assertEqual(power.index(max(power)), 45)

    def test_odd_length_fails(self):
        with self.assertRaises(MeasureError):
            spectrum_dbfs([0.0] * 1000)


if __name__ == "__main__":
    unittest.main()
