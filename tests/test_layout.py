import importlib.util
import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "x2_core.spice")
GDS = os.path.join(ROOT, "build", "gds", "x2_core.gds")
SWAPPED = os.path.join(ROOT, "tests", "cases", "swapped_cx_unit.patch")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load("x2_core_layout", os.path.join(ROOT, "layout", "x2_core.py"))
centroids = load("x2_core_centroids", os.path.join(ROOT, "layout", "centroids.py"))


def draw(script, folder):
    gds = os.path.join(folder, "x2_core.gds")
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), script, NETLIST, gds], check=True,
                   capture_output=True)
    return gds


class MatrixTest(unittest.TestCase):
    def test_side_n_mirrors_side_p(self):
        for line in layout.MATRIX:
            self.assertEqual(line[::-1].swapcase(), line)

    def test_counts_match_netlist(self):
        _, caps, _ = layout.read_netlist(NETLIST)
        self.assertEqual({key: count for key, (_, count) in caps.items()}, layout.matrix_counts())
        self.assertEqual(layout.matrix_counts()[("cex", "p")], 6)
        self.assertEqual(layout.matrix_counts()[("cer", "n")], 4)

    def test_ring_and_centre_column_are_dummies(self):
        rows, cols = len(layout.MATRIX), len(layout.MATRIX[0])
        ring = [layout.MATRIX[r][c] for r in range(rows) for c in range(cols)
                if r in (0, rows - 1) or c in (0, cols - 1, cols // 2)]
        self.assertEqual(set(ring), {"."})

    def assert_netlist_refused(self, old, new):
        with open(NETLIST) as f:
            text = f.read().replace(old, new)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "x2_core.spice")
            with open(path, "w") as f:
                f.write(text)
            with self.assertRaises(SystemExit):
                layout.read_netlist(path)

    def test_unit_count_unlike_matrix_fails(self):
        self.assert_netlist_refused("xcx_p3 cxp_t cxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03\n", "")

    def test_other_unit_size_fails(self):
        self.assert_netlist_refused("w=11.03 l=11.03", "w=12 l=12")


class CentroidTest(unittest.TestCase):
    def test_built_layout_shares_centroids(self):
        self.assertTrue(os.path.exists(GDS), "build/gds/x2_core.gds is not built: make layout")
        apart = centroids.offsets(GDS, NETLIST)
        self.assertEqual(len(apart), 9)
        self.assertLess(max(apart.values()), centroids.LIMIT)
        self.assertEqual(centroids.main([GDS, NETLIST]), 0)

    def test_group_centres_on_array_centre(self):
        found = centroids.centroids(GDS, NETLIST)
        dummies = [centre for nets, centre in centroids.units(GDS) if nets == ("vssa", "vssa")]
        centre_x = sum(x for x, _ in dummies) / len(dummies)
        rows = sorted({round(y, 3) for _, y in dummies})
        for key, (x, y) in found.items():
            self.assertAlmostEqual(x, centre_x, delta=0.01, msg=key)
            self.assertAlmostEqual(y, (rows[0] + rows[-1]) / 2, delta=0.01, msg=key)

    def test_swapped_unit_fails(self):
        # the patch swaps the two cx units beside the centre column, which moves each side's
        # centroid by a third of their distance
        units = [centre for nets, centre in centroids.units(GDS) if nets[0] in ("cxp_t", "cxn_t")]
        middle = sum(x for x, _ in units) / len(units)
        inner = sorted(units, key=lambda centre: abs(centre[0] - middle))[:2]
        self.assertAlmostEqual(inner[0][1], inner[1][1], delta=0.01)
        expected = 2 / 3 * abs(inner[0][0] - inner[1][0])
        with tempfile.TemporaryDirectory() as folder:
            script = os.path.join(folder, "layout", "x2_core.py")
            os.makedirs(os.path.dirname(script))
            shutil.copy(os.path.join(ROOT, "layout", "x2_core.py"), script)
            with open(SWAPPED) as patch:
                subprocess.run(["patch", "-s", "-p1", "-d", folder], stdin=patch, check=True)
            gds = draw(script, folder)
            apart = centroids.offsets(gds, NETLIST)
            self.assertEqual(centroids.farthest(apart)[0], "cx")
            self.assertAlmostEqual(apart["cx"], expected, delta=0.01)
            self.assertEqual(centroids.main([gds, NETLIST]), 1)

    def test_farthest_in_either_order(self):
        self.assertEqual(centroids.farthest({"cx": 0.2, "cr": 3.0}), ("cr", 3.0))
        self.assertEqual(centroids.farthest({"cx": 3.0, "cr": 0.2}), ("cx", 3.0))

    def test_missing_layout_fails(self):
        with self.assertRaises(centroids.LayoutError):
            centroids.offsets(os.path.join(ROOT, "build", "no.gds"), NETLIST)

    def test_garbled_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "x2_core.gds")
            with open(path, "w") as f:
                f.write("not a layout\n")
            with self.assertRaises(centroids.LayoutError):
                centroids.offsets(path, NETLIST)
            self.assertEqual(centroids.main([path, NETLIST]), 1)


if __name__ == "__main__":
    unittest.main()
