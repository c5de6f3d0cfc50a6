import os
import unittest

from arrcyc import lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def dump(changes=None, drop=None):
    # every phase in both modes, a request high in t1 and p1 with correction on only
    text = []
    for corr in ("1", "0"):
        for phase in lines.PHASES:
            if (phase, corr) == drop:
                continue
            high = corr == "1" and phase in ("t1", "p1")
            level = (changes or {}).get((phase, corr), int(high))
            text.append(f"{phase} {corr} x_cea={level} x_osh={int(phase in ('t0', 't2', 'p3'))}")
    return "\n".join(text) + "\n"


class LinesTest(unittest.TestCase):
    def test_committed_lines_follow_the_decode(self):
        with open(os.path.join(ROOT, "tb/stability_lines.spice")) as handle:
            self.assertEqual(handle.read(), lines.generate())

    def test_windows_hold_their_cases(self):
        text = lines.netlist(lines.read_dump(dump()), {"x_osh"})
        self.assertIn("bx_cea x_cea vssa v = v(vdda, vssa)*((v(case) > 1.5 && v(case) < 2.5) || "
                      "(v(case) > 4.5 && v(case) < 5.5) ? 1 : 0)", text)
        self.assertIn("(v(case) > 0.5 && v(case) < 1.5) || (v(case) > 2.5 && v(case) < 3.5) || "
                      "(v(case) > 6.5 && v(case) < 7.5) || (v(case) > 10.5 && v(case) < 11.5)", text)
        self.assertIn("bx_osh_b x_osh_b vssa v = v(vdda, vssa) - v(x_osh, vssa)", text)
        self.assertNotIn("bx_cea_b", text)

    def test_two_decodes_of_one_phase_fail(self):
        text = dump() + "t1 1 x_cea=0 x_osh=0\n"
        with self.assertRaises(lines.LinesError):
            lines.read_dump(text)

    def test_missing_phase_fails(self):
        with self.assertRaises(lines.LinesError):
            lines.read_dump(dump(drop=("p3", "0")))

    def test_garbled_dump_fails(self):
        with self.assertRaises(lines.LinesError):
            lines.read_dump(dump().replace("x_osh=1", "x_osh=z", 1))


if __name__ == "__main__":
    unittest.main()
