import os
import tempfile
import unittest

from arrcyc import run_times


def make_run(root, bench, run, seconds, log="run.log"):
    folder = os.path.join(root, bench, run)
    os.makedirs(folder)
    for name in (log + ".cmd", log):
        open(os.path.join(folder, name), "w").close()
    os.utime(os.path.join(folder, log + ".cmd"), (1000, 1000))
    os.utime(os.path.join(folder, log), (1000 + seconds, 1000 + seconds))


class RunTimesTest(unittest.TestCase):
    def test_known_times(self):
        root = tempfile.mkdtemp()
        make_run(root, "offset", "tt_sample_1", 120)
        make_run(root, "offset", "tt_sample_2", 300)
        make_run(root, "x2gain", "ss_cold_temp_85", 60)
        times = run_times.run_times(root)
        self.assertEqual(sorted(times[("offset", "tt")]), [120, 300])
        self.assertEqual(times[("x2gain", "ss_cold")], [60])
        lines = run_times.table(times)
        self.assertIn("| offset | tt | 2 | 5.0 | 7.0 |", lines)

    def test_longest_either_order(self):
        root = tempfile.mkdtemp()
        make_run(root, "wake", "tt_sample_1", 600)
        make_run(root, "wake", "tt_sample_2", 60)
        self.assertIn("| wake | tt | 2 | 10.0 | 11.0 |", run_times.table(run_times.run_times(root)))
        root = tempfile.mkdtemp()
        make_run(root, "wake", "tt_sample_1", 60)
        make_run(root, "wake", "tt_sample_2", 600)
        self.assertIn("| wake | tt | 2 | 10.0 | 11.0 |", run_times.table(run_times.run_times(root)))

    def test_command_runs_counted(self):
        root = tempfile.mkdtemp()
        make_run(root, "model", "ff_hot", 240, log="command.log")
        make_run(root, "convert", "ff_hot", 360)
        lines = run_times.table(run_times.run_times(root))
        self.assertIn("| model | ff_hot | 1 | 4.0 | 4.0 |", lines)
        self.assertIn("| convert | ff_hot | 1 | 6.0 | 6.0 |", lines)

    def test_missing_folder_fails(self):
        with self.assertRaises(run_times.RunTimesError):
            run_times.run_times(os.path.join(tempfile.mkdtemp(), "absent"))

    def test_empty_folder_fails(self):
        with self.assertRaises(run_times.RunTimesError):
            run_times.run_times(tempfile.mkdtemp())


if __name__ == "__main__":
    unittest.main()
