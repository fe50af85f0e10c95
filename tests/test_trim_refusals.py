# ==============================================================================
# test_trim_refusals.py -- exact refusal odds of the trim search
# ==============================================================================

import math
import unittest
from unittest import mock

import numpy as np

from model import training
from tests.trim_refusals import binomial, crossing_chance, refusal_count_tail, refusal_probability

SLOPES = (0.5, 1.0, 2.0, 4.0)
FRACTIONS = (0.0, 0.25, 0.5, 0.75)


def one_uncertain_code(code):
    """Every count certain except at code, where a one is as likely as a zero."""
    return lambda trim: 1.0 if trim < code else 0.0 if trim > code else 0.5


class KnownAnswers(unittest.TestCase):

    def test_uncertain_even_code_without_walk(self):
        # Code 100 is counted in the search and again by the ninth step, whose count alone decides:
        # a first count above half leaves the pair (100, 101), refused when the second falls below
        # the band, and one at or below half leaves (99, 100), refused when the second lies above it.
        samples, half, band = 512, 256, 33
        weights = [math.comb(samples, ones) / 2 ** samples for ones in range(samples + 1)]
        above = sum(weights[half + 1:])
        expected = above * sum(weights[:half - band]) + (1 - above) * sum(weights[half + band + 1:])
        found = refusal_probability(one_uncertain_code(100), samples, walk_steps=0)
        self.assertAlmostEqual(found, expected, delta=expected * 1e-6)
        self.assertGreater(found, 1e-3)

    def test_uncertain_even_code_with_walk(self):
        # one code toward half meets a certain count on the other side
        self.assertEqual(refusal_probability(one_uncertain_code(100), 512, walk_steps=1), 0.0)

    def test_uncertain_odd_code_never_refused(self):
        # the eighth step counts code 101 and the ninth a certain neighbour on the other side
        self.assertEqual(refusal_probability(one_uncertain_code(101), 512, walk_steps=0), 0.0)

    def test_against_the_model_search(self):
        # the model's own search on binomial draws, without the walk as the first rule had it
        samples, trials = 512, 20000
        chance = crossing_chance(100.5, 2.0, samples)
        chances = {}
        generator = np.random.default_rng(5)

        def count(code):
            if code not in chances:
                chances[code] = chance(code)
            return generator.binomial(samples, chances[code])

        with mock.patch.object(training, "CAL_WALK_STEPS", 0):
            refused = sum(not training.search(count, samples)["accepted"] for _ in range(trials))
        expected = refusal_probability(chance, samples, walk_steps=0)
        self.assertGreater(expected, 2e-3)
        self.assertAlmostEqual(refused / trials, expected, delta=3 * math.sqrt(expected / trials))

    def test_walk_bound_figure(self):
        # the sequencer's comment gives below 5e-7 for slopes of 0.5 to 4 sigma a code
        worst = max(refusal_probability(crossing_chance(100 + fraction, slope, samples), samples)
                    for samples in (2048, 512) for slope in SLOPES for fraction in FRACTIONS)
        self.assertLess(worst, 5e-7)
        self.assertGreater(worst, 1e-7)

    def test_without_walk_as_the_review_found(self):
        # with no walk a few healthy slicers in a thousand are refused at the worst point, as in the review
        for samples in (2048, 512):
            worst = max(refusal_probability(crossing_chance(100 + fraction, slope, samples), samples, walk_steps=0)
                        for slope in SLOPES for fraction in FRACTIONS)
            with self.subTest(samples=samples):
                self.assertGreater(worst, 1.2e-3)
                self.assertLess(worst, 6e-3)


class Tail(unittest.TestCase):

    def test_two_even_chances(self):
        np.testing.assert_allclose(refusal_count_tail([0.5, 0.5], [1, 1], 2), [0.25, 0.5, 0.25])

    def test_unequal_points_in_both_orders(self):
        for chances, searches in (([0.1, 0.3], [1, 2]), ([0.3, 0.1], [2, 1])):
            found = refusal_count_tail(chances, searches, 3)
            expected = np.convolve([0.9, 0.1], [0.49, 0.42, 0.09])
            np.testing.assert_allclose(found, expected)


class Garbled(unittest.TestCase):

    def test_bad_slope(self):
        for slope in (0.0, -1.0):
            with self.assertRaises(ValueError):
                crossing_chance(100.0, slope, 512)

    def test_bad_chance(self):
        for chance in (float("nan"), 1.5, -0.1):
            with self.assertRaises(ValueError):
                binomial(512, chance)
        with self.assertRaises(ValueError):
            refusal_probability(lambda trim: float("nan"), 512)

    def test_binomial_sums_to_one(self):
        self.assertAlmostEqual(binomial(2048, 0.3).sum(), 1.0, places=9)
        self.assertEqual(binomial(4, 0.0).tolist(), [1, 0, 0, 0, 0])
        self.assertEqual(binomial(4, 1.0).tolist(), [0, 0, 0, 0, 1])


if __name__ == "__main__":
    unittest.main()
