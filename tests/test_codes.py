import os
import tempfile
import unittest

from arrcyc import codes
from tests import recording


class CodesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "convert.dat")

    def convert(self, conversions):
        recording.write_record(self.path, conversions)
        return codes.conversions(codes.read_table(self.path), recording.VDD)

    def test_known_code(self):
        result = self.convert([recording.ideal(0.3)])
        self.assertEqual(result[0]["code"], 704)
        self.assertEqual(codes.ideal_code(0.3), 704)
        self.assertAlmostEqual(result[0]["vin"], 0.3)

    def test_negative_input(self):
        result = self.convert([recording.ideal(-0.5)])
        self.assertEqual(result[0]["code"], 192)

    def test_over_range_clamps(self):
        self.assertEqual(codes.ideal_code(0.9), 1023)
        self.assertEqual(codes.ideal_code(-0.9), 0)
        self.assertEqual(codes.code_of_sum(2047), 1023)
        self.assertEqual(codes.code_of_sum(-2047), 0)

    def test_worst_error_either_order(self):
        one = recording.shifted(0.1, 1)
        three = recording.shifted(-0.2, -3)
        self.assertEqual(codes.max_code_error(self.convert([one, three])), 3)
        self.assertEqual(codes.max_code_error(self.convert([three, one])), 3)

    def test_early_offset_known(self):
        table = recording.residue_table(0.0, 1e-3, 2e-3)
        figures = codes.early_offset(table, recording.VDD)
        self.assertAlmostEqual(figures["offset_lsb"], 3e-3 / codes.LSB, delta=0.01)
        self.assertAlmostEqual(figures["tail_lsb"], 2e-3 / 8 / codes.LSB, delta=0.01)

    def test_early_offset_with_decisions_and_sign(self):
        table = recording.residue_table(0.25, -1.5e-3, 0.8e-3)
        figures = codes.early_offset(table, recording.VDD)
        self.assertAlmostEqual(figures["offset_lsb"], -0.7e-3 / codes.LSB, delta=0.01)

    def test_early_offset_short_record_fails(self):
        table = recording.residue_table(0.0, 0.0, 0.0, cycles=2)
        with self.assertRaises(codes.RecordError):
            codes.early_offset(table, recording.VDD)

    def test_early_offset_without_residue_column_fails(self):
        with open(self.path, "w") as handle:
            handle.write("time vin x_in_r stb_r dh dl clk\n0 0 0 0 0 0 0\n1 0 0 0 0 0 0\n")
        with self.assertRaises(codes.RecordError):
            codes.read_columns(self.path, codes.RESIDUE_COLUMNS)

    def test_swapped_comparators_fail(self):
        vin, decisions, _ = recording.ideal(0.3)
        code = codes.code_of_sum(codes.rsd_sum(decisions))
        swapped = [-value for value in decisions]
        with self.assertRaises(codes.RecordError):
            self.convert([(vin, swapped, code)])

    def test_wake_difference(self):
        figures = codes.report("wake", self.convert([recording.shifted(0.7, 2), recording.ideal(0.7),
                                                     recording.ideal(0.7)]), 3)
        self.assertAlmostEqual(figures["err_lsb"], 2.0, delta=0.3)

    def test_too_few_conversions_fail(self):
        with self.assertRaises(codes.RecordError):
            codes.report("convert", self.convert([recording.ideal(0.1)]), 3)

    def test_missing_file_fails(self):
        with self.assertRaises(codes.RecordError):
            codes.read_table(os.path.join(self.folder, "absent.dat"))

    def test_garbled_file_fails(self):
        case = os.path.join(os.path.dirname(__file__), "cases", "garbled.dat")
        with self.assertRaises(codes.RecordError):
            codes.read_table(case)

    def test_missing_column_fails(self):
        with open(self.path, "w") as handle:
            handle.write("time vin\n0 0\n1 0\n")
        with self.assertRaises(codes.RecordError):
            codes.read_table(self.path)

    def test_lost_decision_fails(self):
        recording.write_record(self.path, [recording.ideal(0.3)])
        with open(self.path) as handle:
            lines = handle.readlines()
        column = codes.COLUMNS.index("stb_r")
        kept = [lines[0]]
        for line in lines[1:]:
            fields = line.split()
            if 1e-6 + 2.9e-6 < float(fields[0]) < 1e-6 + 3.3e-6:
                fields[column] = "0"
            kept.append(" ".join(fields) + "\n")
        with open(self.path, "w") as handle:
            handle.writelines(kept)
        with self.assertRaises(codes.RecordError):
            codes.conversions(codes.read_table(self.path), recording.VDD)


if __name__ == "__main__":
    unittest.main()
