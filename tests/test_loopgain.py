import contextlib
import io
import os
import random
import tempfile
import unittest
from dataclasses import replace

from arrcyc import loopgain, model
from arrcyc.codes import VR

GAIN = 2 * (1 - 3e-4)
LOOP = replace(model.IDEAL, gain=GAIN, offset=1.5e-3, input_offset=-1e-3)
INPUTS = loopgain.INPUTS
START = loopgain.START_CLOCK
SPACING = loopgain.CONVERSION_BITS


def frames_at(inputs, loop, repeats=2, corrected=True):
    return [loopgain.Frame(corrected, tuple(model.decisions(vin, loop, model.TEST_CYCLES)))
            for vin in inputs for _ in range(repeats)]


def expected_offset(loop):
    cycles = sum(loop.gain ** -(k + 1) for k in range(model.TEST_CYCLES + 1))
    return loop.input_offset + loop.offset * cycles


def bits(frames):
    return [int(bit) for bit in loopgain.stream(frames)]


def text(bit_list):
    return "".join(str(bit) for bit in bit_list)


class ParseTest(unittest.TestCase):
    def setUp(self):
        self.frames = frames_at(INPUTS, LOOP, repeats=1)
        self.bits = bits(self.frames)

    def test_round_trip(self):
        self.assertEqual(loopgain.parse(text(self.bits)), self.frames)
        self.assertEqual(loopgain.parse("000\n" + text(self.bits) + "\n"), self.frames)

    def test_frame_layout(self):
        frame = model.frame([1, 0, -1] + [0] * 18, True)
        self.assertEqual(len(frame), loopgain.FRAME_BITS)
        found = loopgain.parse(text(frame))[0]
        self.assertEqual(found.decisions[:3], (1, 0, -1))
        self.assertTrue(found.corrected)

    def test_bad_parity_fails(self):
        self.bits[START + 10] ^= 1
        with self.assertRaisesRegex(loopgain.StreamError, "parity"):
            loopgain.parse(text(self.bits))

    def test_illegal_pair_fails(self):
        frame = model.frame([0] * 21, True)
        frame[2:4] = [1, 0]
        frame[-1] = sum(frame[:-1]) % 2
        with self.assertRaisesRegex(loopgain.StreamError, "illegal pair"):
            loopgain.parse(text(frame + [0]))

    def test_long_frame_fails(self):
        frame = model.frame([1] + [0] * 21, True)
        with self.assertRaises(loopgain.StreamError):
            loopgain.parse(text(frame + [0, 0, 0] + self.bits))

    def test_short_frame_fails(self):
        frame = model.frame([1] + [0] * 19, True)
        self.assertEqual(frame[-1], 1)
        with self.assertRaises(loopgain.StreamError):
            loopgain.parse(text(frame + [0, 0, 0] + self.bits))

    def test_frame_two_bits_short_with_even_parity_fails(self):
        # the middle frame loses the pair 11 of d0 and keeps its parity bit of 0, so that the two idle
        # bits after it would pass for its last pair and its parity
        conversions = [bits([frame]) for frame in self.frames]
        middle = conversions[1]
        self.assertEqual(middle[START + loopgain.FRAME_BITS - 1], 0)
        self.assertEqual(middle[START + 2:START + 4], [1, 1])
        conversions[1] = middle[:START + 2] + middle[START + 4:]
        with self.assertRaisesRegex(loopgain.StreamError, "idle"):
            loopgain.parse(text(sum(conversions, [])))

    def test_broken_spacing_fails(self):
        late = self.bits[:2 * SPACING] + [0] + self.bits[2 * SPACING:]
        with self.assertRaisesRegex(loopgain.StreamError, "spacing"):
            loopgain.parse(text(late))
        early = self.bits[:SPACING - 1] + self.bits[SPACING:]
        with self.assertRaisesRegex(loopgain.StreamError, "idle"):
            loopgain.parse(text(early))

    def test_stream_from_any_clock_to_the_last_parity_bit(self):
        idle = SPACING - START - loopgain.FRAME_BITS
        self.assertEqual(loopgain.parse(text([0] * 7 + self.bits[:len(self.bits) - idle])), self.frames)

    def test_no_start_bit_fails(self):
        with self.assertRaisesRegex(loopgain.StreamError, "no start bit"):
            loopgain.parse("0" * 200)
        with self.assertRaises(loopgain.StreamError):
            loopgain.parse(text(self.bits[:START] + self.bits[START + 1:]))

    def test_truncated_frame_fails(self):
        with self.assertRaisesRegex(loopgain.StreamError, "truncated"):
            loopgain.parse(text(self.bits[:-10]))

    def test_other_characters_fail(self):
        with self.assertRaises(loopgain.StreamError):
            loopgain.parse(text(self.bits).replace("0", "x", 1))

    def test_missing_file_fails(self):
        with self.assertRaises(loopgain.StreamError):
            loopgain.read_stream(os.path.join(tempfile.mkdtemp(), "none.txt"))


class EstimateTest(unittest.TestCase):
    def test_known_gain_recovered(self):
        frames = loopgain.parse(loopgain.stream(frames_at(INPUTS, LOOP)))
        found = loopgain.estimate(INPUTS, frames)
        self.assertAlmostEqual(found.gain / GAIN, 1, delta=1e-4)
        self.assertAlmostEqual(found.reference, 1, delta=1e-4)
        self.assertAlmostEqual(found.offset, expected_offset(LOOP), delta=20e-6)
        self.assertEqual(found.conversions, 6)

    def test_known_gain_with_tied_and_held_reference(self):
        tied = replace(LOOP, reference=GAIN / 2)
        found = loopgain.estimate(INPUTS, frames_at(INPUTS, tied), transfer=1.0)
        self.assertAlmostEqual(found.gain / GAIN, 1, delta=1e-4)
        found = loopgain.estimate(INPUTS, frames_at(INPUTS, LOOP), reference=1.0)
        self.assertAlmostEqual(found.gain / GAIN, 1, delta=1e-4)

    def test_gain_above_two_and_scaled_reference(self):
        loop = replace(LOOP, gain=2.003, reference=1.012)
        found = loopgain.estimate(INPUTS, frames_at(INPUTS, loop))
        self.assertAlmostEqual(found.gain / 2.003, 1, delta=1e-4)
        self.assertAlmostEqual(found.reference, 1.012, delta=1e-4)

    def test_noisy_gain_within_its_spread(self):
        noisy = model.with_noise(LOOP, loopgain.NOISE, 0.0)
        frames = [loopgain.Frame(True, tuple(decisions)) for decisions in
                  self.noisy_decisions(noisy, loopgain.REPEATS)]
        found = loopgain.estimate(INPUTS, frames)
        self.assertAlmostEqual(found.gain / GAIN, 1, delta=3 * 0.02e-2)
        self.assertLess(found.residual, 2 * loopgain.NOISE)
        self.assertGreater(found.residual, 0.5 * loopgain.NOISE)

    def noisy_decisions(self, loop, repeats):
        rng = random.Random(7)
        return [model.decisions(vin, loop, model.TEST_CYCLES, rng) for vin in INPUTS for _ in range(repeats)]

    def test_reversed_stream_rejected(self):
        frames = [replace(frame, decisions=frame.decisions[::-1]) for frame in frames_at(INPUTS, LOOP)]
        frames = loopgain.parse(loopgain.stream(frames))
        with self.assertRaises(loopgain.Rejected):
            loopgain.estimate(INPUTS, frames)

    def test_one_reversed_frame_rejected_anywhere(self):
        frames = frames_at(INPUTS, LOOP, repeats=4)
        for index in range(len(frames)):
            changed = list(frames)
            changed[index] = replace(frames[index], decisions=frames[index].decisions[::-1])
            with self.assertRaisesRegex(loopgain.Rejected, "residue"):
                loopgain.estimate(INPUTS, changed)

    def test_negated_decisions_rejected(self):
        frames = [replace(frame, decisions=tuple(-value for value in frame.decisions))
                  for frame in frames_at(INPUTS, LOOP)]
        with self.assertRaises(loopgain.Rejected):
            loopgain.estimate(INPUTS, frames)

    def test_inputs_in_either_order(self):
        unequal = (-0.3, 0.2, 0.7)
        forward = loopgain.estimate(unequal, frames_at(unequal, LOOP))
        backward = loopgain.estimate(unequal[::-1], frames_at(unequal[::-1], LOOP))
        self.assertAlmostEqual(forward.gain, backward.gain, delta=1e-9)
        self.assertAlmostEqual(forward.offset, backward.offset, delta=1e-9)

    def test_inputs_swapped_against_frames_rejected(self):
        frames = frames_at(INPUTS, LOOP)
        with self.assertRaises(loopgain.Rejected):
            loopgain.estimate((INPUTS[1], INPUTS[0], INPUTS[2]), frames)

    def test_uncorrected_frames_with_offset_accepted(self):
        loop = replace(LOOP, gain=1.9987, offset=25e-3, input_offset=5e-3)
        found = loopgain.estimate(INPUTS, frames_at(INPUTS, loop, corrected=False))
        self.assertFalse(found.corrected)
        self.assertAlmostEqual(found.gain / 1.9987, 1, delta=1e-4)
        self.assertAlmostEqual(found.offset, expected_offset(loop), delta=20e-6)
        with self.assertRaisesRegex(loopgain.Rejected, "offset"):
            loopgain.estimate(INPUTS, frames_at(INPUTS, loop, corrected=True))

    def test_offset_limits_either_sign(self):
        for sign in (1, -1):
            loop = replace(LOOP, offset=0.0, input_offset=sign * 8e-3)
            with self.assertRaisesRegex(loopgain.Rejected, "offset"):
                loopgain.estimate(INPUTS, frames_at(INPUTS, loop))
            loop = replace(LOOP, offset=0.0, input_offset=sign * 60e-3)
            with self.assertRaisesRegex(loopgain.Rejected, "offset"):
                loopgain.estimate(INPUTS, frames_at(INPUTS, loop, corrected=False))

    def test_reference_beyond_tolerance_rejected(self):
        loop = replace(LOOP, reference=1.03)
        with self.assertRaisesRegex(loopgain.Rejected, "reference"):
            loopgain.estimate(INPUTS, frames_at(INPUTS, loop))

    def test_residual_beyond_noise_rejected(self):
        noisy = model.with_noise(LOOP, 4 * loopgain.NOISE, 0.0)
        frames = [loopgain.Frame(True, tuple(decisions)) for decisions in self.noisy_decisions(noisy, 10)]
        with self.assertRaisesRegex(loopgain.Rejected, "residual"):
            loopgain.estimate(INPUTS, frames)

    def test_inputs_without_room_for_the_offset_refused(self):
        inputs = (-0.385 * VR, 0.385 * VR, 0.95 * VR)
        loop = replace(LOOP, offset=0.0, input_offset=0.0)
        loopgain.estimate(inputs, frames_at(inputs, loop))
        with self.assertRaises(ValueError):
            loopgain.estimate(inputs, frames_at(inputs, loop, corrected=False))

    def test_mixed_correction_rejected(self):
        frames = frames_at(INPUTS, LOOP)
        frames[0] = replace(frames[0], corrected=False)
        with self.assertRaises(loopgain.Rejected):
            loopgain.estimate(INPUTS, frames)

    def test_unequal_blocks_fail(self):
        with self.assertRaises(loopgain.StreamError):
            loopgain.estimate(INPUTS, frames_at(INPUTS, LOOP)[:-1])


class SpreadTest(unittest.TestCase):
    def test_spread_falls_with_repeats(self):
        noisy = model.with_noise(replace(model.IDEAL, gain=GAIN), loopgain.NOISE, 0.0)
        few = loopgain.spread(INPUTS, 1, noisy, 60, 3)
        many = loopgain.spread(INPUTS, 16, noisy, 60, 3)
        self.assertLess(many["sigma_gain_pct"], few["sigma_gain_pct"] / 2.5)
        self.assertLess(few["sigma_gain_pct"], 0.3)
        self.assertEqual(few["rejected"] + many["rejected"], 0)


class CommandTest(unittest.TestCase):
    def setUp(self):
        self.path = os.path.join(tempfile.mkdtemp(), "tdo.txt")

    def run_command(self, frames, *options):
        with open(self.path, "w") as handle:
            handle.write(loopgain.stream(frames) if isinstance(frames, list) else frames)
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = loopgain.main(["loopgain", self.path, *options])
        return status, dict(line.split(" = ") for line in output.getvalue().splitlines())

    def test_prints_figures(self):
        inputs = ",".join(f"{vin:.4f}" for vin in INPUTS)
        status, figures = self.run_command(frames_at(INPUTS, LOOP), f"--inputs={inputs}")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(figures["gain"]) / GAIN, 1, delta=1e-4)
        self.assertAlmostEqual(float(figures["reference"]), 1, delta=1e-4)
        self.assertAlmostEqual(float(figures["offset_mv"]), expected_offset(LOOP) * 1e3, delta=0.02)

    def test_garbled_and_rejected_exit_non_zero(self):
        status, figures = self.run_command("0" * 100)
        self.assertNotEqual(status, 0)
        self.assertNotIn("gain", figures)
        reversed_frames = [replace(frame, decisions=frame.decisions[::-1]) for frame in frames_at(INPUTS, LOOP)]
        status, figures = self.run_command(reversed_frames)
        self.assertNotEqual(status, 0)
        self.assertNotIn("gain", figures)


if __name__ == "__main__":
    unittest.main()
