import os
import tempfile
import unittest

from arrcyc import bench, blocks, loopgain, model
from arrcyc.codes import LSB, VR
from arrcyc.measure import MeasureError

KNOWN = {"gain": 1.9993, "offset": 0.3e-3, "reference": 0.998, "input_gain": 0.9995, "input_offset": -0.4e-3,
         "gain_uncorrected": 1.996, "offset_uncorrected": 1.2e-3}
INPUTS = (0.09, -0.09, 0.09)


def printed_figures(known=KNOWN):
    figures = {}
    for conversion, vin in enumerate(INPUTS):
        corrected = conversion in blocks.CORRECTED
        gain = known["gain"] if corrected else known["gain_uncorrected"]
        offset = known["offset"] if corrected else known["offset_uncorrected"]
        residue = known["input_gain"] * vin + known["input_offset"]
        for cycle in range(blocks.CYCLES):
            figures[f"residue{conversion}{cycle}"] = residue
            step = blocks.STEPS[conversion] if cycle == blocks.CYCLES - 1 else 0
            residue = gain * residue - step * known["reference"] * VR + offset
        figures[f"output{conversion}"] = residue
    return figures


class LoopParametersTest(unittest.TestCase):
    def test_known_loop(self):
        found = blocks.loop_parameters(printed_figures())
        for name in ("gain", "offset", "reference", "gain_uncorrected", "offset_uncorrected"):
            self.assertAlmostEqual(found[name], KNOWN[name], delta=1e-9, msg=name)

    def test_reference_sign(self):
        figures = printed_figures(dict(KNOWN, reference=-0.998))
        self.assertAlmostEqual(blocks.loop_parameters(figures)["reference"], -0.998, delta=1e-9)

    def test_flat_residues_fail(self):
        figures = printed_figures()
        for cycle in range(blocks.CYCLES):
            figures[f"residue2{cycle}"] = 0.1
        with self.assertRaises(MeasureError):
            blocks.loop_parameters(figures)

    def test_missing_residue_fails(self):
        figures = printed_figures()
        del figures["residue13"]
        with self.assertRaises(KeyError):
            blocks.loop_parameters(figures)

    def test_corrected_only(self):
        figures = {name: value for name, value in printed_figures().items()
                   if name != "output2" and not name.startswith("residue2")}
        found = blocks.loop_parameters(figures)
        self.assertNotIn("gain_uncorrected", found)
        self.assertAlmostEqual(found["gain"], KNOWN["gain"], delta=1e-9)

    def test_loops(self):
        corrected = blocks.corrected_loop(dict(KNOWN, input_bow=6e-4), (0.21, -0.19), (4e-4, 3e-4))
        uncorrected = blocks.uncorrected_loop(corrected, KNOWN)
        self.assertEqual(corrected.gain, KNOWN["gain"])
        self.assertEqual(corrected.threshold_low, -0.19)
        self.assertEqual(uncorrected.gain, KNOWN["gain_uncorrected"])
        self.assertEqual(uncorrected.offset, KNOWN["offset_uncorrected"])
        self.assertEqual(uncorrected.reference, KNOWN["reference"])


class InputTransferTest(unittest.TestCase):
    def transfer(self, levels, gain, bow, offset):
        figures = {}
        for index, vin in enumerate(levels):
            figures[f"level{index}"] = vin
            figures[f"first{index}"] = gain * vin + bow * vin ** 2 + offset
        return blocks.input_transfer(figures)

    def test_known_bow_either_order(self):
        for levels in ((-0.75, 0.0, 0.75), (0.75, -0.02, -0.7)):
            found = self.transfer(levels, 1.0008, 1.1e-3, -1.5e-4)
            self.assertAlmostEqual(found["input_gain"], 1.0008, delta=1e-9)
            self.assertAlmostEqual(found["input_bow"], 1.1e-3, delta=1e-9)
            self.assertAlmostEqual(found["input_offset"], -1.5e-4, delta=1e-12)

    def test_bow_sign(self):
        self.assertAlmostEqual(self.transfer((-0.75, 0.0, 0.75), 1.0, -2e-3, 0.0)["input_bow"], -2e-3, delta=1e-9)

    def test_repeated_level_fails(self):
        with self.assertRaises(MeasureError):
            self.transfer((0.75, 0.75, -0.75), 1.0, 0.0, 0.0)


class DeckTest(unittest.TestCase):
    def test_cells_dropped_and_levels_kept(self):
        folder = tempfile.mkdtemp()
        with open(os.path.join(folder, "part.spice"), "w") as handle:
            handle.write(".subckt leaf a b\nr1 a b 1k\n.ends\n.subckt level a b\nxleaf a b leaf\n.ends\n")
        deck = os.path.join(folder, "deck.spice")
        with open(deck, "w") as handle:
            handle.write("title line\n.include part.spice\nxtop 1 0 level\n.end\n")
        lines = [line for line in blocks.deck_lines(deck, {"leaf"}) if line]
        self.assertEqual(lines, ["title line", ".subckt level a b", "xleaf a b leaf", ".ends", "xtop 1 0 level"])

    def test_missing_include_fails(self):
        folder = tempfile.mkdtemp()
        deck = os.path.join(folder, "deck.spice")
        with open(deck, "w") as handle:
            handle.write("title line\n.include nowhere.spice\n")
        with self.assertRaises(blocks.BlockError):
            list(blocks.deck_lines(deck, set()))


class FailureTest(unittest.TestCase):
    def test_clean_log(self):
        self.assertIsNone(blocks.failure("No. of Data Rows : 12306\nresidue00 = 8.98e-02\n"))

    def test_failed_logs(self):
        for text in ("Error: measure  mx  find(AT) : out of interval\n",
                     " meas tran mx find vo at=5e-05 failed!\n",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
                     "Error on line 12 :\n"):
            self.assertIsNotNone(blocks.failure(text), text)

    def test_bench_needs_the_signoff_files(self):
        saved = {name: os.environ.pop(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                 if name in os.environ}
        try:
            self.assertNotEqual(bench.main(["bench", "model"]), 0)
            self.assertNotEqual(bench.main(["bench", "other"]), 0)
        finally:
            os.environ.update(saved)


class AgreeInputsTest(unittest.TestCase):
    def test_inputs_in_the_middle_of_codes(self):
        loop = model.Loop(gain=1.999, input_offset=0.6e-3, threshold_high=0.21)
        for vin in bench.agree_inputs(loop):
            low = bench.edge(vin, loop, -1)
            high = bench.edge(vin, loop, 1)
            self.assertAlmostEqual(vin - low, high - vin, delta=1e-9)
            self.assertGreater(high - low, 0.5 * LSB)
            self.assertEqual(model.code(vin - 0.4 * (high - low), loop), model.code(vin, loop))

    def test_inputs_near_the_ends_and_threshold(self):
        inputs = bench.agree_inputs(model.IDEAL)
        self.assertAlmostEqual(inputs[0], 0.75, delta=LSB)
        self.assertAlmostEqual(inputs[1], VR / 4, delta=LSB)
        self.assertAlmostEqual(inputs[2], -0.75, delta=LSB)

    def test_ideal_figures(self):
        figures = bench.figures_of(model.IDEAL)
        self.assertAlmostEqual(figures["sndr_db"], 61.96 - 0.5, delta=0.1)
        self.assertLess(figures["inl_lsb"], 0.05)
        self.assertEqual(figures["missing_codes"], 0)

    def test_low_gain_misses_codes(self):
        # a loop gain of 1.99 leaves the last codes of each major step unreached
        figures = bench.figures_of(model.Loop(gain=1.99))
        self.assertGreater(figures["missing_codes"], 0)
        self.assertGreater(figures["inl_lsb"], 1.0)

    def test_records_for_the_plots(self):
        folder = tempfile.mkdtemp()
        bench.figures_of(model.Loop(gain=1.99), folder)
        with open(os.path.join(folder, "sine.dat")) as handle:
            sine = [line.split() for line in handle]
        with open(os.path.join(folder, "linearity.dat")) as handle:
            rows = [[float(value) for value in line.split()] for line in handle]
        self.assertEqual(len(sine), bench.SAMPLES)
        self.assertEqual([row[0] for row in rows], list(range(1, 1023)))
        self.assertGreater(max(abs(row[1]) for row in rows), 1.0)
        self.assertLess(min(row[2] for row in rows), -0.9)


class LoopgainSpreadTest(unittest.TestCase):
    def test_spread_grows_with_noise(self):
        quiet = bench.loopgain_spread(model.Loop(gain=1.9994, input_noise=0.2e-3))
        loud = bench.loopgain_spread(model.Loop(gain=1.9994, input_noise=0.6e-3))
        self.assertAlmostEqual(loud["sigma_gain_pct"] / quiet["sigma_gain_pct"], 3.0, delta=0.45)
        self.assertLess(loud["sigma_gain_pct"], 0.03)

    def test_refused_loop_raises(self):
        with self.assertRaises(loopgain.Rejected):
            bench.loopgain_spread(model.Loop(gain=1.9994, reference=0.5, input_noise=0.4e-3))
