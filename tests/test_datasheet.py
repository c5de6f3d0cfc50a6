import os
import subprocess
import sys
import tempfile
import unittest

from arrcyc import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSET = {"name": "offset", "min": -4.0, "max": 4.0, "unit": "LSB", "figure": "offset.offset_lsb"}
SNDR = {"name": "sndr", "min": 56.0, "unit": "dB", "figure": "model.sndr_db"}


def value(row, where, number, netlist="schematic"):
    return {"row": row, "where": where, "value": number, "netlist": netlist}


def lines(rows, values, commands=None):
    return datasheet.figure_lines("arrcyc", rows, values, {}, {}, commands or {}, "a run")


class DatasheetTest(unittest.TestCase):
    def test_corners_spread_and_margin(self):
        values = [value("offset", "tt sample 1", -1.5), value("offset", "tt sample 2", 2.5),
                  value("offset", "ff_hot sample 1", 0.5), value("offset", "ss_cold sample 1", -3.0)]
        row = lines([OFFSET], values)[-1]
        self.assertEqual(row, "| arrcyc: offset | -4 to 4 LSB | -1.5 to 2.5 | -3 | 0.5 | 1 | schematic |")

    def test_statistic_sits_in_its_corner(self):
        row = dict(OFFSET, name="offset_3sigma", statistic="3sigma")
        values = [value("offset_3sigma", "ff_hot, 3sigma of 30 samples", -0.77),
                  value("offset_3sigma", "ff_hot, 3sigma of 30 samples", 0.64),
                  value("offset_3sigma", "tt, 3sigma of 30 samples", 1.5)]
        line = lines([row], values)[-1]
        self.assertEqual(line, "| arrcyc: offset_3sigma | -4 to 4 LSB | 1.5 |  | -0.77 to 0.64 | 2.5 | schematic |")

    def test_worst_in_either_order(self):
        low = value("sndr", "tt", 57.0, "configured")
        high = value("sndr", "ff_hot", 58.5, "configured")
        for values in ([low, high], [high, low]):
            row = lines([SNDR], values, {"model": "model"})[-1]
            self.assertTrue(row.endswith("| 57 |  | 58.5 | 1 | model |"), row)

    def test_missed_row_has_negative_margin(self):
        row = lines([SNDR], [value("sndr", "tt", 55.0, "configured")], {"model": "model"})[-1]
        self.assertIn("| -1 |", row)

    def test_row_without_figure_says_not_built(self):
        self.assertIn("not built", lines([SNDR], [])[-1])

    def test_missing_values_fail(self):
        folder = tempfile.mkdtemp()
        sheet = os.path.join(folder, "datasheet.md")
        with open(sheet, "w") as handle:
            handle.write(f"{datasheet.BEGIN}\n{datasheet.END}\n")
        run = subprocess.run([sys.executable, "-m", "arrcyc.datasheet", os.path.join(folder, "none.csv"),
                              os.path.join(folder, "none.csv"), sheet], cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)

    def test_garbled_values_fail(self):
        folder = tempfile.mkdtemp()
        garbled = os.path.join(folder, "values.csv")
        with open(garbled, "w") as handle:
            handle.write("row,where,value\noffset,tt,abc\n")
        sheet = os.path.join(folder, "datasheet.md")
        with open(sheet, "w") as handle:
            handle.write(f"{datasheet.BEGIN}\n{datasheet.END}\n")
        run = subprocess.run([sys.executable, "-m", "arrcyc.datasheet", garbled, garbled, sheet], cwd=ROOT,
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
