import os
import tempfile
import unittest

from arrcyc import table

GAIN = {"name": "residue_gain", "min": 1.998, "max": 2.002}
POWER = {"name": "power", "max": 1.0, "unit": "mW"}
MARGIN = {"name": "stability", "min": 60.0, "unit": "deg"}


def item(value, where="tt"):
    return {"row": "x", "where": where, "value": value, "netlist": "schematic"}


class TableTest(unittest.TestCase):
    def test_two_sided_worst_either_order(self):
        low, high = item(1.9985, "ss_cold"), item(2.0030, "ff_hot")
        self.assertEqual(table.worst(GAIN, [low, high])["where"], "ff_hot")
        self.assertEqual(table.worst(GAIN, [high, low])["where"], "ff_hot")

    def test_one_sided_worst_either_order(self):
        self.assertEqual(table.worst(POWER, [item(0.8), item(0.95)])["value"], 0.95)
        self.assertEqual(table.worst(POWER, [item(0.95), item(0.8)])["value"], 0.95)
        self.assertEqual(table.worst(MARGIN, [item(72.0), item(61.0)])["value"], 61.0)
        self.assertEqual(table.worst(MARGIN, [item(61.0), item(72.0)])["value"], 61.0)

    def test_margin_known_answer(self):
        self.assertAlmostEqual(table.margin(GAIN, 2.001), 0.001)
        self.assertAlmostEqual(table.margin(GAIN, 1.997), -0.001)
        self.assertAlmostEqual(table.margin(POWER, 0.87), 0.13)

    def test_status_in_table(self):
        values = [dict(item(1.2), row="power")]
        lines = table.table([POWER], values, {})
        self.assertIn("missed, pending", lines[-1])
        self.assertIn("at most 1 mW", lines[-1])
        values = [dict(item(0.5), row="power")]
        self.assertIn("| met |", table.table([POWER], values, {})[-1])

    def test_row_without_limit_is_reported(self):
        row = {"name": "seq_power", "unit": "uW", "stretch": True}
        self.assertIn("| reported |", table.table([row], [dict(item(16.4), row="seq_power")], {})[-1])

    def test_missing_bench_is_not_built(self):
        self.assertIn("not built", table.table([POWER], [], {})[-1])

    def assert_rejected(self, text):
        path = os.path.join(tempfile.mkdtemp(), "values.csv")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaises(table.TableError):
            table.read_values(path)

    def test_garbled_values_fail(self):
        self.assert_rejected("row,where,value,unit,netlist\npower,tt,fast,mW,schematic\n")

    def test_missing_values_fail(self):
        with self.assertRaises(table.TableError):
            table.read_values(os.path.join(tempfile.mkdtemp(), "absent.csv"))

    def test_pending_of_its_own_configuration(self):
        path = os.path.join(tempfile.mkdtemp(), "pending")
        with open(path, "w") as handle:
            handle.write("arrcyc:spec:sndr     no model yet\nx2_core:spec:residue_gain     over-corrected\n")
        self.assertEqual(table.read_pending(path, "x2_core"), {"residue_gain": "pending"})
        self.assertEqual(table.read_pending(path, "arrcyc"), {"sndr": "pending"})

    def test_markers_name_the_configuration(self):
        text = table.render("x2_core", [GAIN], [], {}, "Run: test.")
        self.assertTrue(text.startswith(table.markers("x2_core")[0]))
        self.assertNotIn(table.markers("arrcyc")[0], text)

    def run_folder(self, header):
        spec = tempfile.mkdtemp()
        os.makedirs(os.path.join(spec, "x2gain", "tt_temp_85"))
        with open(os.path.join(spec, "x2gain", "tt_temp_85", "cells.spice"), "w") as handle:
            handle.write(header + ".subckt x2_core a b\n.ends x2_core\n")
        return spec

    def test_extracted_cell_named_in_source(self):
        spec = self.run_folder("* x2_core, extracted by Magic\n")
        self.assertEqual(table.extracted_cells(spec, "x2gain"), ["x2_core"])
        values = [dict(item(2.0001), row="residue_gain")]
        line = table.table([GAIN], values, {}, {"residue_gain": ["x2_core"]})[-1]
        self.assertIn("| schematic, x2_core extracted |", line)

    def test_schematic_stays_schematic(self):
        spec = self.run_folder("* x2_core schematic\n")
        self.assertEqual(table.extracted_cells(spec, "x2gain"), [])
        values = [dict(item(2.0001), row="residue_gain")]
        self.assertIn("| schematic |", table.table([GAIN], values, {}, {"residue_gain": []})[-1])

    def test_missing_run_folder_fails(self):
        with self.assertRaises(table.TableError):
            table.extracted_cells(tempfile.mkdtemp(), "x2gain")

    def test_configured_deck_is_schematic_and_command_is_logic(self):
        ron = {"name": "switch_ron", "max": 10.0, "figure": "switch.ron_kohm"}
        delay = {"name": "request_delay", "max": 5.4, "figure": "seq_flow.request_delay_ns"}
        values = [dict(item(3.74), row="switch_ron", netlist="configured"),
                  dict(item(5.37), row="request_delay", netlist="configured")]
        lines = table.table([ron, delay], values, {}, {"switch_ron": ["x2_core"]}, {"seq_flow": "logic (RTL)"})
        self.assertIn("| schematic |", lines[-2])
        self.assertIn("| logic (RTL) |", lines[-1])

    def test_model_command_is_model(self):
        sndr = {"name": "sndr", "min": 56.0, "figure": "model.sndr_db"}
        values = [dict(item(57.2), row="sndr", netlist="schematic")]
        line = table.table([sndr], values, {}, {"sndr": ["x2_core"]}, {"model": "model"})[-1]
        self.assertIn("| model, x2_core extracted |", line)

    def test_commands_read_from_configuration(self):
        path = os.path.join(tempfile.mkdtemp(), "a.toml")
        with open(path, "w") as handle:
            handle.write('[[bench]]\nname = "switch"\ndeck = "tb/switch.spice"\n'
                         '[[bench]]\nname = "seq_flow"\ncommand = "bash flow/run.sh"\nno_corners = "one run"\n'
                         '[[bench]]\nname = "model"\ncommand = "python3 -m arrcyc.bench model"\n')
        self.assertEqual(table.read_commands(path), {"seq_flow": "logic (RTL)", "model": "model"})

    def test_wrong_columns_fail(self):
        self.assert_rejected("name,figure\npower,1\n")


if __name__ == "__main__":
    unittest.main()
