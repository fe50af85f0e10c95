# ==============================================================================
# trim_refusals.py -- exact refusal odds of the trim search
# ==============================================================================

import math

import numpy as np

from model.estimate import gaussian_tail
from model.receiver import TRIM_CENTRE, TRIM_MAX
from model.training import CAL_BAND_SIGMAS, CAL_WALK_STEPS, TRIM_BITS


def crossing_chance(crossing, slope, samples):
    """Chance of a one at each trim code for a threshold that crosses zero at the code crossing.

    slope is the move of the count's mean in binomial sigmas of the count per code at the crossing,
    and the count falls as the code rises.
    """
    if slope <= 0 or samples <= 0:
        raise ValueError(f"slope {slope} and samples {samples} must be positive")
    per_code = slope * math.sqrt(2 * math.pi) / (2 * math.sqrt(samples))
    return lambda trim: float(gaussian_tail((trim - crossing) * per_code))


def binomial(samples, chance):
    """Probabilities of 0 to samples ones."""
    if not 0.0 <= chance <= 1.0:
        raise ValueError(f"chance {chance} is not a probability")
    counts = np.arange(samples + 1)
    if chance <= 0.0 or chance >= 1.0:
        return (counts == (samples if chance >= 1.0 else 0)).astype(float)
    log_factorial = np.concatenate([[0.0], np.cumsum(np.log(np.arange(1, samples + 1)))])
    log_pmf = (log_factorial[samples] - log_factorial - log_factorial[::-1] +
               counts * math.log(chance) + (samples - counts) * math.log1p(-chance))
    return np.exp(log_pmf)


def refusal_probability(chance, samples, walk_steps=CAL_WALK_STEPS, floor=1e-20):
    """Probability that the search refuses a slicer whose chance of a one at each code is chance(code).

    The rule is the one of the step unit and of model.training.search: successive approximation,
    the other code of the final pair, then up to walk_steps moves of a one-sided pair toward half.
    Every count is a fresh binomial draw. Paths of the search less likely than floor are dropped.
    """
    half = samples // 2
    band = math.floor(CAL_BAND_SIGMAS * math.sqrt(samples) / 2)
    values = np.arange(samples + 1)
    above = values > half
    high = values > half + band
    low = values < half - band
    cache = {}

    def counts(trim):
        if trim not in cache:
            cache[trim] = binomial(samples, chance(trim))
        return cache[trim]

    # successive approximation: each state is the code to count next and the held count's weights
    states = {}

    def search(step, trim, weight):
        if weight < floor:
            return
        found = counts(trim)
        bit = 1 << (TRIM_BITS - step)
        for kept, share in ((True, found[above].sum()), (False, found[~above].sum())):
            code = trim if kept else trim & ~bit
            if step < TRIM_BITS:
                search(step + 1, code | bit >> 1, weight * share)
            else:
                following = code + 1 if kept and code != TRIM_MAX else code
                states.setdefault(following, np.zeros(samples + 1))
                states[following] += found * (above if kept else ~above) * weight

    search(1, TRIM_CENTRE, 1.0)

    # The held count and the new count are independent, so each one-sided region is a product.
    refused = 0.0
    moves = 0
    first = True
    while states:
        following = {}
        for trim, held in states.items():
            found = counts(trim)
            if first and trim == TRIM_MAX:
                # the top code counted twice: the held count lay above half
                rising = held[above].sum() * found * high
                falling = held[above].sum() * found * low
            else:
                rising = held[high].sum() * found * high
                falling = held[low].sum() * found * low
            for up, weights in ((True, rising), (False, falling)):
                if not weights.any():
                    continue
                if moves >= walk_steps or trim == (TRIM_MAX if up else 0):
                    refused += weights.sum()
                else:
                    code = trim + 1 if up else trim - 1
                    following.setdefault(code, np.zeros(samples + 1))
                    following[code] += weights
        states = following
        moves += 1
        first = False
    return float(refused)


def refusal_count_tail(expected, searches, limit):
    """Distribution of the number of refusals over points with searches[i] searches each refused
    with probability expected[i], as the probabilities of 0 to limit refusals."""
    total = np.zeros(limit + 1)
    total[0] = 1.0
    for probability, count in zip(expected, searches):
        point = binomial(count, probability)[:limit + 1]
        total = np.convolve(total, point)[:limit + 1]
    return total
