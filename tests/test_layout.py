import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "x2_core.spice")

spec = importlib.util.spec_from_file_location("x2_core_layout", os.path.join(ROOT, "layout", "x2_core.py"))
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


class LayoutPlanTest(unittest.TestCase):
    def test_grid_holds_every_unit(self):
        self.assertEqual(layout.grid_size(60), (7, 9))
        self.assertEqual(layout.grid_size(9), (3, 3))

    def test_sides_share_their_centroid(self):
        _, caps, _ = layout.read_netlist(NETLIST)
        rows, cols, units = layout.assign(caps)
        for name, count in layout.CAPS:
            cells = {side: [rc for rc, (key, _) in units.items() if key == (name, side)] for side in "pn"}
            self.assertEqual(len(cells["p"]), count)
            self.assertEqual(len(cells["n"]), count)
            centre = {side: [sum(rc[i] for rc in cells[side]) for i in (0, 1)] for side in "pn"}
            self.assertEqual(centre["p"], centre["n"])
            self.assertNotEqual(sorted(cells["p"]), sorted(cells["n"]))

    def test_ring_is_dummies(self):
        _, caps, _ = layout.read_netlist(NETLIST)
        rows, cols, units = layout.assign(caps)
        ring = [rc for rc in units if rc[0] in (0, rows - 1) or rc[1] in (0, cols - 1)]
        self.assertEqual(len(ring), 2 * (rows + cols) - 4)
        self.assertTrue(all(units[rc] == (None, ("vssa", "vssa")) for rc in ring))

    def assert_netlist_refused(self, old, new):
        with open(NETLIST) as f:
            text = f.read().replace(old, new)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "x2_core.spice")
            with open(path, "w") as f:
                f.write(text)
            with self.assertRaises(SystemExit):
                layout.read_netlist(path)

    def test_unit_count_unlike_table_fails(self):
        self.assert_netlist_refused("xcx_p3 cxp_t cxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03\n", "")

    def test_other_unit_size_fails(self):
        self.assert_netlist_refused("w=11.03 l=11.03", "w=12 l=12")


if __name__ == "__main__":
    unittest.main()
